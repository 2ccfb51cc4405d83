Design failures
===============

Each entry gives what failed, its cause and the fix we kept.

Pump and clock driver
---------------------

- **Junction diodes stall the transient.** With the kit's p-well to deep n-well and deep n-well to substrate diode models in the pump, a 1 us run had not finished after 12 minutes, with the timestep near 1e-21 s. We model both junctions as fixed capacitances (25 fF and 30 fF a stage) until the layout gives extracted values.
- **Both plates high in the dead time.** With an ideal clock, 4 ns of dead time with both plates high gave 8.53 V open loop against 9.38 V with both low, because stage 1 collapses. The clock driver makes non-overlapping highs.
- **Dead time too short.** Feedback inverters of L = 0.8 um gave 1.2 ns of dead time at tt. At L = 2 um it is 3.3 ns at tt and 2.7 ns at fast_hot, which costs 0.4 V of open-loop output at tt.
- **Node name shadowed a control parameter.** Saving v(vdd) turned the parameter vdd into a vector in .control, so a figure became a vector and its echo failed. The bench names the parameter supply_voltage.
- **Control variables with underscores.** ngspice did not substitute them bare or inside an index. The stress include uses the braced form everywhere and index variables without underscores.
- **Stress figures read zero on a missing net.** An early stress include left a figure at 0 V when a pump net it named was absent from the netlist, which read as a pass. It now checks every net it reads and quits with status 1 when one is missing.
- **Stress read against the wrong phase.** The first cycle run at tt gave 5.64 V across a pump capacitor, over the 5.0 V row. The stress include paired the capacitors of stages 4 to 6 with the wrong phase of the second driver pair. From the node waveforms of the same run, the largest voltage is 4.44 V, on stage 4. The map is corrected, and a test with fixed node voltages now catches a swapped phase.

Comparator
----------

- **Too slow.** The first cut with a 0.5 uA tail and a full copy of the load in the inverter gave 105 ns at tt and 125 ns at slow_cold, since the output node had to fall about 0.5 V with 70 nA into 10 to 14 fF. The tail is now 1.0 uA, each load is two series units and the inverter PMOS is one unit, so the trip sits above the balanced output. It gives 60 ns at slow_cold.
- **Offset.** The lvt mirror dominates the offset. A larger input pair (2 by 4 um) narrowed the ten-sample spread a little. Larger mirror devices cost up to 17 ns at slow_cold, so we did not use them.
- **Parameter shadowed by a node.** A control parameter named vref took the node vector v(vref), so the crossing measures failed. The bench names it reference.
- **Threshold ramp too narrow.** A ramp of 10 mV either side missed a mismatch sample whose trip lay beyond it. The ramp spans 30 mV either side at 3 mV/us.

Divider
-------

- **Ramp error moved with the corner.** A fixed estimate of the poly edge capacitance left the ramp compensation at -48 mV at slow_cold and +44 mV at fast_hot, because the MIM capacitors follow the kit's corner and the estimate did not. The estimate now scales with the kit's poly capacitance corner, which gives +11.6 and -10.9 mV.
- **Lower capacitor cut too far.** Counting the comparator's charge across its trip (about 120 fF) as tap load gave -32 mV. We count its 30 fF of gate load below the trip.
- **Lag of the matched divider.** Cup x 29/6 as the lower capacitor left the tap 401 mV low (referred to HV) on the 0.5 V/us ramp. The lower capacitor is 0.69 pF smaller.

Discharge switch
----------------

- **Oversized.** At W = 10 um it sank 690 uA at slow_cold and leaked 3.8 nA at fast_hot. At 1.5 um it sinks 97 uA and leaks 1.6 nA.

Whole macro
-----------

- **Power-down current.** The first powerdown run at fast_hot gave 1424 nA against 200 nA. A DC run of the clock driver alone drew 1.36 uA. Its short pfet_01v8 devices leak 57 nA per um of width at fast_hot, and about 24 um of them are off in either held state. The short PMOS of the clock driver are now pfet_01v8_hvt, 1.4 times wider for the same drive, and the driver draws 1.6 nA in the same run. The dead time moved from 2.7 to 2.75 ns at fast_hot.
- **Load on in power-down.** The powerdown bench kept its 1 uA load on HV after EN fell, which the EEPROM does not draw while the generator is off. The load is now a PWL source that is on only while EN is high. This did not move the figure (1425 nA before, 1424 nA after), since the leakage above was the cause.
- **Cycle run too slow.** The first whole-macro run at tt took 4 min 53 s on one thread (14 000 time points in the first 10 us, about 60 at each clock edge even while the pump is gated). Trapezoidal integration and a 20 ns output step brought it to 3 min 32 s with the figures within 3 mV and 2 mV. After the clock driver change it took 200 s. We then made three attempts on copies of the tt deck.

  - reltol 3e-3, abstol 1e-10, vntol 1e-5 and chgtol 1e-13 gave 79 s, with hv_mean_v 3 mV lower, ripple_mv 1 mV lower and wakeup_us 0.12 us shorter. We kept this.
  - reltol 5e-3 and a run 3 us shorter also gave 79 s, since each point then took more iterations, and moved ripple_mv by 12 mV.
  - A largest step of 100 ns instead of 20 ns cut the points by a tenth but gave 82 s.

  The load of the device models takes 80 % of the run, about 0.6 ms a Newton iteration, and the clock edges fix the count of points even while the pump is gated. The row stays open. A later run of `make cycle` took 95 s, against the 70 s aim.
