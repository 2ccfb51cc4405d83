Design failures
===============

Each entry gives what failed, its cause and the fix we kept.

Pump and clock driver
---------------------

- **Junction diodes stall the transient.** With the kit's p-well to deep n-well and deep n-well to substrate diode models in the pump, a 1 us run had not finished after 12 minutes, with the timestep near 1e-21 s. We modelled both junctions as fixed capacitances (25 fF and 30 fF a stage) until the layout existed. Magic's extraction now gives both, as area capacitances of 120 aF/um2 with no sidewall and no bias dependence: 14.6 fF of p-well to deep n-well and 31.5 fF of deep n-well to substrate a stage. From the kit's diode model parameters, worked by hand, the p-well junction holds about 44 fF at one stage gain of reverse bias and the deep n-well about 38 to 44 fF at 3 to 6 V. The difference, about 3 % of the pump capacitance a stage, is left out of the simulations and stays a known limit.
- **Both plates high in the dead time.** With an ideal clock, 4 ns of dead time with both plates high gave 8.53 V open loop against 9.38 V with both low, because stage 1 collapses. The clock driver makes non-overlapping highs.
- **Dead time too short.** Feedback inverters of L = 0.8 um gave 1.2 ns of dead time at tt. At L = 2 um it is 3.3 ns at tt and 2.7 ns at fast_hot, which costs 0.4 V of open-loop output at tt.
- **Node name shadowed a control parameter.** Saving v(vdd) turned the parameter vdd into a vector in .control, so a figure became a vector and its echo failed. The bench names the parameter supply_voltage.
- **Control variables with underscores.** ngspice did not substitute them bare or inside an index. The stress include uses the braced form everywhere and index variables without underscores.
- **Stress figures read zero on a missing net.** An early stress include left a figure at 0 V when a pump net it named was absent from the netlist, which read as a pass. It now checks every net it reads and quits with status 1 when one is missing.
- **Stress read against the wrong phase.** The first cycle run at tt gave 5.64 V across a pump capacitor, over the 5.0 V row. The stress include paired the capacitors of stages 4 to 6 with the wrong phase of the second driver pair. From the node waveforms of the same run, the largest voltage is 4.44 V, on stage 4. The map is corrected, and a test with fixed node voltages now catches a swapped phase.
- **Charge returned while both plates are low.** The pump_stage bench returned 60 % of the forward charge of stage 3 at tt. We split each switch current of stage 3 by the phase state in one run at tt. While both plates were low in the 3 ns dead time, the output PMOS pair conducted backwards from the stage output (150 fC a branch a cycle), because its gates sat on the partner node, which was low too. The input NMOS of the node that was about to rise also stayed on, since its control inverter's rail, the next stage's node, sits one stage gain above the stage input when low. So the node that had just fallen drew about 300 fC a cycle from its partner through the stage input. We made these attempts, each a pump_stage run at tt on a copy of the tree.

  - A control inverter on each output switch gate, input on its own node, rails on the stage output and the partner node. The PMOS return fell from 150 to 10 fC a branch, and the total to 43 %. We kept it.
  - The input switch's control inverter with its low rail on the partner node in place of the stage input. No change in the returned charge, but the switch then sees a negative gate voltage while its node is high. We kept it.
  - The kit's bottom-plate figures in place of 12 % of each MIM (review finding of the bottom-plate estimate). The clock edges got faster and the figure fell to 24 %.
  - A 15 or 30 fF capacitor from the partner node to each input switch gate, to pull the gate down when the partner falls: 22.0 and 21.4 %. Not kept.
  - Input switches gated straight from the partner node from stage 2 on. The stage settled into a state with one branch carrying a quarter of the other's charge, and 64 % returned. Not kept.
  - Both plates high in the dead time, with the driver's phases inverted by ideal sources and before the changes above: the input switches returned more than twice as much charge, as their control inverters fight while both nodes are high. Not kept.
  - A shorter dead time, with feedback inverters of L = 0.5 um in place of 2 um: 10.3 % at tt, 13.9 % at fast_hot and 7.6 % at slow_cold, with 0.72, 0.58 and 1.12 ns of dead time and no overlap. We kept it.

  The rest flows through the input switch of the node that is about to rise, in the dead time and in the first part of its rising edge, before its control inverter turns it off. The reverse_charge row stays open. The same changes raised the open-loop output at tt from 9.46 to 10.5 V at 1 uA and cut the supply current there from 41.3 to 19.1 uA.
- **Stage 1 in two states at slow_cold.** The first sizing runs at slow_cold and 2.25 uA never settled at the centre point. HV fell for 10 us with stage 1 at a gain of 0.5 VDD, then rose by 0.9 V in 3 us as stage 1 reached 0.8 VDD. Stage 1's NMOS sat on the substrate with their sources at VDD or above, so the body effect at -20 C left the control inverters' NMOS with about 0.3 V of overdrive. In a run of that deck with stage 1's NMOS in a p-well on VDD, HV settled at 8.39 V with a slope of 0.5 mV/us. Stage 1 now sits in an isolated p-well like the others. Gating stage 1's output switches from the partner node also settled, at 7.97 V.
- **Slow settling of the sizing runs.** The first sizing run settled 130 of 323 tries. With 10 pF on HV the slowest points settle with a time constant near 12 us, and a rerun stretched to the value that the trend extrapolated to overshot in both directions. The open-loop runs now carry 1 pF on HV, since the load line is a DC figure, start from the centre's settled state, and continue from their own end state when they have not settled. The second run settled 144 of its 150 design cases.
- **Unequal branches in the sizing runs.** The second sizing run chose Wn 8 um, Wp 12 um, 1.23 pF and 228 ns, and its confirmation at tt gave 8.49 V at 0.75 uA but 9.53 V at 2.25 uA. In the light-load run the two branches of every stage settled unequal (stage 1's node a fell to 1.06 V, node b to 1.71 V), while the heavy-load run was symmetric. Ten of its 150 design cases had the same rising load line, and the fit took them in, so it predicted an output resistance near zero at the choice. The same run from the same state with 10 pF on HV, and with both control inverters' low rails on the stage input, stayed unequal. We found the cause in open-loop runs of the schematic pump with its clock driver at tt and 0.75 uA, from the sizing's preset with every node a 0.5 V above its level and every node b 0.5 V below, outside any make target.

  - At the second run's choice the input switch of stage 1's node a stayed on through the whole cycle: its gate never fell below 3.75 V while its source sat at VDD. When the node's clock rose, the wide switch held the node near VDD (it peaked at 2.70 V), so the node never rose to the next stage's node a (3.65 V at its low), and the control inverter's PMOS, gated by the node and railed on that next node, stayed on and held the gate high. A switch that holds its own node holds its own gate: a latch. The output switches latch the same way when their node falls, and wide switches make both likely.
  - The stage outputs hold no charge of their own. In one phase s(k) carries node a(k) into a(k+1) and in the other b(k) into b(k+1), so the two branches are two ladders that share only wires. At the kept size from the same start, stage 4's node b sat 0.6 V above node a's low level where it should have stood a stage gain above it. The control inverters, railed on the partner, then never switched, and the branches stayed up to 1.4 V apart for the whole 36 us run (HV 10.47 V against 10.92 V balanced).

  We tried these, each from the unequal start at tt, on scratch copies of the pump.

  - The input switch's control inverter NMOS 2 or 4 um wide in place of 1 um: still unequal.
  - That inverter's gates on the stage output s(k) in place of the node: the latch at stage 1 went, but the branches still settled apart at both sizes.
  - Ideal 0.3 pF capacitors between consecutive stage outputs (a ladder), or 0.5 pF from each stage output to ground: nearer at the kept size, still apart at the choice.
  - Both of these, with a 0.5 pF ladder: balanced at the kept size at every corner and at the cube's centre, but not at Wn 8 um, Wp 12 um, 1.5 pF, 250 ns from one of the two starts.
  - With these, the output switch's control inverter PMOS railed on the next stage's node of its branch in place of the stage output, so that the next node going high turns the output switch off even when the switch holds its node high: balanced at both wide points within 5 mV, and with either of the two changes left out, unequal again. We kept all three.

  The branch_balance bench now starts three copies of the pump core, one symmetric and two with the nodes a 1 V above or below the nodes b, and its row holds the branches within 50 mV at every corner. From 0.5 V apart the pump before the change returned to balance at the kept size, so the bench starts 1 V apart, where that pump stayed 0.52 and 0.60 V apart (one run of the bench at tt on the old pump). The input switch now turns off as its partner falls, before its own node rises, which also cut the charge returned by the middle stage at tt on the schematic from 10.4 to 4.4 % (one pump_stage run). The sizing's runs record the largest branch difference and are screened at the same 50 mV.
- **No feasible point in the third sizing run.** The third run's 150 design cases all settled with balanced branches, and its first fit, a quadratic of the conductance 1 / Rout itself, gave no feasible point. The conductance spans 0.44 to 11.7 uA/V over the cube, and at slow_cold a left-out prediction near zero put the leave-one-out error of Rout at 6.45 MOhm RMS, so the trust bound held nowhere. The fit now takes the log of the conductance, which keeps Rout positive and turns the product 2 f C / N into a sum. The leave-one-out error of Rout came to 6, 29 and 7 % of its value at tt, slow_cold and fast_hot, and the trust bound is now that share, under a third. The same run also showed that the ideal ladder's N / (2 f C) is no floor for this pump, whose load line between the two loads reaches 0.42 of it with Wp = 12 um at 100 ns, so the floor is 0.3 of it.
- **Calibration ate the longer gate latency.** The ripple factor was first taken against the estimate with the longer stop latency, so at the centre the calibrated estimate equalled the ripple of today's gate, and the extra half period counted nowhere. The calibration now compares today's gate with today's latency (100 ns and half a period), and the bound adds the half period after calibration.

Comparator
----------

- **Too slow.** The first cut with a 0.5 uA tail and a full copy of the load in the inverter gave 105 ns at tt and 125 ns at slow_cold, since the output node had to fall about 0.5 V with 70 nA into 10 to 14 fF. The tail is now 1.0 uA, each load is two series units and the inverter PMOS is one unit, so the trip sits above the balanced output. It gives 60 ns at slow_cold.
- **Offset.** The lvt mirror dominates the offset. A larger input pair (2 by 4 um) narrowed the ten-sample spread a little. Larger mirror devices cost up to 17 ns at slow_cold, so we did not use them.
- **Parameter shadowed by a node.** A control parameter named vref took the node vector v(vref), so the crossing measures failed. The bench names it reference.
- **Threshold ramp too narrow.** A ramp of 10 mV either side missed a mismatch sample whose trip lay beyond it. The ramp then spanned 30 mV either side at 3 mV/us.
- **No trip on the ramp with the planted input fault.** With the reference-side input device drawn 1 um wide, the trip lies 53 mV below VREF at tt, beyond the 30 mV ramp, so the deck found no trip and the whole run failed instead of a row. A ramp of 60 mV either side then measured -53.3 mV at tt and -49.0 mV at slow_cold, but the sign-off's fault run found no trip at fast_hot, so that row gave no value there and the fault did not count as caught. At fast_hot the trip lies at -61.3 mV. The ramp now spans 100 mV either side at 10 mV/us.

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

Mode changes
------------

- **Early trip taken as valid at tt and slow_cold.** With VREF at 0 V the comparator trips once the tap passes the threshold of its input device, at HV 2.14 V at fast_hot, 2.53 V at tt and 2.92 V at slow_cold. At fast_hot the trip came 3.5 us into wake-up, inside the minimum count of 5 us, and the sequencer raised TIMEOUT. At tt and slow_cold it came 6.0 and 9.5 us into wake-up, so the sequencer took it as the first valid trip and raised HV_OK with HV near 2.5 to 3 V. The tt and slow_cold figures come from one run each of the early_trip deck lengthened to 20 and 30 us. The minimum count must lie above the slowest of these trips and below the fastest valid first trip (15.3 us into wake-up at fast_hot in the enable_restart run, 14.4 us to 6.65 V in the cycle run). It is now 11.5 us (46 clock periods), near the middle of that window. In one early_trip run at slow_cold on the working tree the trip came 8.7 us into wake-up and TIMEOUT followed at 9.25 us, with HV_OK low. The early_trip rows now run at every corner, and the bench runs 13 us.


Block mismatch
--------------

- **Divider ratio under mismatch.** With units 0.35 um wide, the worst of ten mismatch samples at tt gave a ratio error of +0.54 % against 0.5 %. The kit's model gives each unit 0.75 % of mismatch, and the substrate voltage coefficient adds +0.16 % at every corner. The units are now 0.69 um wide and 253.6 um long, a width that the kit's generator draws, so each unit varies by 0.35 % and the worst sample gives +0.34 %. The poly capacitance of the upper leg grew from 0.45 to 1.31 pF, so Cup is 4.0 pF and Clow is Cup x 29/6 less 1.89 pF, set on the ramp bench at tt (0.4 mV). The divider now loads HV with 3.8 pF instead of 1.4 pF. In one cycle run at tt on a copy of the tree before and after the change, with the committed pump, wake-up went from 19.0 to 21.5 us, so the stretch row of 20 us at tt is missed. The same tree after the change gave 29.4 us at slow_cold against the 40 us row.
- **Static ratio read before the tap settled.** With the larger capacitors the tap settles from the capacitive to the resistive ratio with a time constant of about 100 us. The divider bench held 7.0 V for 300 us and read a ratio error of 0.107 % at tt, against 0.157 % once settled. The bench now holds 7.0 V for 800 us.

Pump layout
-----------

- **Contacts lost under later metal.** Magic replaces a contact where metal of one of its layers is painted over it, so a via under a later wire vanished and LVS found the wire open. The layout script now records every contact and paints them all after the wires.
- **No via cut off the grid.** The jog between stages 4 and 5 sat 2.5 nm off the 5 nm grid, its via1 came out narrower than 0.26 um, and Magic wrote no cut, so the drive PMOS of stage 4 lost its source. Every contact centre is now put on the grid.
- **Drive PMOS too close to the p-well tap.** Magic's full rules found the n-well tap of the output switch's drive PMOS 0.58 um from the input switch's guard ring (diff/tap.20 asks 0.76 um for MV diffusion in an n-well). The PMOS moved right by 0.22 um.
- **Thin substrate ring.** The kit's ring proc draws a tap too narrow for its thick-oxide marker (hvi.1, 0.6 um). The ring is now four bars of the kit's straight tap, 0.42 um wide.
- **Extracted pump 20 times slower.** With the tie resistors drawn as 236 segments of 25 um under each capacitor pair, 1 us at slow_cold took 16 s against about 1 s for the schematic. Each segment is an instance of the kit's behavioural resistor model, and device evaluation took 12 of the 16 s. The resistors now run in 13 segments of 113 um under the capacitors of both stages 5 and 6, with stage 6's pair mirrored so that its middle node lies at the far end. A 30 us run at tt now takes 77 s.
- **Open-loop bench far from steady state.** From the stage-gain preset of the open_loop bench and with 10 pF on HV, the extracted pump still fell by 63 mV/us after 8 us at slow_cold, and a 30 us run at tt settled only after 20 us. The pump_core bench carries 1 pF, since the row is a DC figure, and starts each stage output at its settled share of VDD from a 30 us run at tt. After 10 us it reads within 1 mV of the 30 us value at tt and 21 mV above it at slow_cold.
- **Timestep too small.** A 30 us run at slow_cold of an earlier extraction, with a largest step of 5 ns, stopped at 17 us at the drain of a drive NMOS. The bench keeps the 1 ns step, and the 30 us runs of the final extraction at 1 ns ran through at tt, slow_cold and fast_hot.
- **Segmented ties slowed the extracted benches 3.5 times.** Each of the four tie resistors ran in 13 straight segments joined by local interconnect, so the extracted pump held 52 instances of the kit's behavioural resistor model. The pump_stage bench at tt took 33.5 s, against 9.7 s for the same netlist with plain resistors in place of the segments. Each tie is now one snake of the kit's generator with 13 fingers of 112.86 um, which Magic extracts as one device of l = 1469.94 um. In an ngspice .op at tt it gives 10.842 MOhm, as does the schematic's l = 1470 um. The generator leaves the snake's heads in local interconnect, so the script adds metal1 and contacts, and it flips the snake for branch b.

  The table gives one run of ``signoff sim signoff/hvgen.toml pump_stage --corner tt --samples 0`` before and one after the change. The figures moved by up to 2 % because the kit's model puts half of a device's poly capacitance on each of its terminals. Each series middle node now carries 23 fF of it, where the 13 segments put 1.8 fF. The snake's netlist split back into 13 devices gave figures within 0.15 % of the old ones.

  ========================  ===========  =======
  Figure                    13 segments  Snake
  ========================  ===========  =======
  returned_pct              16.013       15.774
  forward_pc_per_cycle      1.4472       1.4387
  dead_time_ns              0.76722      0.78254
  Wall time                 33.5 s       14.1 s
  ========================  ===========  =======
- **Second-pair clocks too heavy.** With every plate of one clock on one side and an n-well on HV under stage 6's clock halves only, PH1B and PH2B carried 40.0 fF to VSS against 35.5 fF for PH1 and PH2, 12.8 % apart, since their track runs about 140 um from stage 4 to stage 6 against 79 um for PH1. An n-well strip on HV under that track brought the four within 4.7 %, and each of PH1B and PH2B now also carries about 17 fF to HV.
- **Thick-oxide marker corners.** A shield strip 0.34 um from the tie resistors' marker failed hvi.2a at the resistor corners, and at the smallest size resistor 5's marker met stage 4's deep n-well ring marker at a corner. The resistor markers now keep 0.75 um from the ring markers, and the strip sits 0.75 um above them.
- **Strip read as an untapped well.** At the largest size the 126 um strip had its taps at its far end only, and Magic's tap window reported nwell.4 and hvi.5. A tap bar now runs along the strip.
- **Guard rings sharing a bar.** Abutted guard rings of the two tie resistors gave licon.2 and li.3 errors. The rings now stand 0.4 um apart.
- **Overlap capacitance across the MIMs.** Magic extracts the metal4 over metal3 overlap of every MIM as a capacitor between its two terminals, which the top plate shields in silicon, 1058 fF on the earlier layout and 1345 fF with the ladder. It makes the extracted open-loop figure about 60 mV optimistic at slow_cold. The pump_core_no_overlap bench runs the same deck without those capacitors and has its own row, and the extraction stays a tool item in the pending list.

Pump discharge
--------------

- **Forward-biased wells in a fast discharge.** After the timeout at fast_hot the discharge switch took HV from 10.98 V to under 1 V in 0.53 us on the pump before the ladder (timeout_fault run on commit e634375). The stage nodes followed only through the output switches, so each p-well stood up to 1.43 V above its deep n-well (stage 6) and the stage 6 drains up to 1.18 V above HV. The extraction carries the wells as fixed capacitances, so no well current shows. The timeout_fault and cycle benches now print these figures, and the datasheet states them as a known limit. The ladder capacitors pull each stage node down with HV, and the CI run gives the figures of the pump with them.

Model
-----

- **Wake-up too fast in the model.** The first model used one load line through the 0.5 and 2 uA points and left the divider's capacitance out. At tt it woke up in 8.3 us against 18.0 us for the transistors, so with the minimum count at 11.5 us its first trip came about 9 us into wake-up and the sequencer raised TIMEOUT. On a copy of the sequencer with the old count of 5 us it regulated at 7.017 V against 7.038 V. With HV held at 1, 3, 5, 7 and 9 V at tt the pump delivers 8.78, 8.36, 7.61, 6.57 and 3.61 uA, well under the light-load line below about 8 V, and the divider's speed-up capacitors put 3.7 pF on HV. The model now pumps the lower of two lines, the second through HV held at half the target and at the target, and carries the divider capacitance read at 100 kHz. Both are taken at the corner.
- **Model ripple low.** The model's ripple is 14 to 28 % under the transistors' (91 against 122 mV at tt). In a copy of the model that kept the stages' charge apart from HV while the clock is stopped and shared it at the next burst, the ripple came to 115, 77 and 136 mV and the mean errors to 20, 47 and 6 mV (tt, slow_cold, fast_hot). We did not keep it, since the sequencer bench predicts the discharge time from a single node. The comparator's delay on the slow regulation ramp, longer than at its 10 mV step, is a second possible cause that we did not test.

Sequencer bench
---------------

- **Wrong-edge fault hidden by a late trip.** With the model's defaults set to the typical extraction, the first trip lands late in its clock period, where CMP sampled on the rising edge instead of the falling one gives the same HV_OK time. The test that plants this slip stopped failing. A case now steps VREF to 0.6 V at a tenth of a period, eight periods past the minimum count, and checks HV_OK, so the slip shows again.

Clock gate, sequencer and level trim
------------------------------------

- **Arming on the comparator's off state.** The sequencer bench's first case with CMP high at wake-up raised TIMEOUT 0.75 us into wake-up. The comparator holds CMP low while CMP_EN is low, and the sequencer sampled that low in the edges after EN rose, took it for a real low and armed the trip, so the first high sample tripped it inside the minimum count. A sample taken with CMP_EN low now reads high, so only a low of the enabled comparator arms the trip. The same slip was in the sequencer before the level trim, where the model's comparator could never be high at wake-up and no case showed it.
- **Level decoder in a function.** Yosys's Verilog frontend in the stock flow stopped at the first `return` of a SystemVerilog function that decoded the TRIM code, though Icarus and Verilator took it. The decoder is now a case in an always_comb block.
- **Open-loop HV held until the timeout.** The first stop of the pump after 35 us without a valid trip kept HV above 10 V on the devices until the timeout, 65 us later, with a pump MIM capacitor over 5.0 V for 74.9 us at fast_hot (timeout_fault bench, `signoff sim` on the working tree). The sequencer now turns the discharge on a period after the stop, so HV is under 1.0 V about a microsecond later and TIMEOUT still rises at 100 us.
- **Stop before the first trip at a crossing.** The stop 140 periods into a wake-up without a trip was placed above the latest valid first trip at the three sign-off corners only. At ss, 1.62 V and -20 C with low-value resistors and capacitors HV stood at 6.91 V at the stop, and the macro discharged it and raised TIMEOUT instead of regulating (hvgen_crossing configuration, `signoff run` on the working tree). No stop by time alone fits there, since the first trip came 36.7 us after EN in a copy of the sequencer without the stop, and the open-loop HV at fast_hot passed 10.5 V 38.3 us after EN. The sequencer now pumps in every other period from 140 periods, where HV at fast_hot turns to settle near 10.25 V, and stops at 170 periods. A copy that pumped in every third period stalled at 6.87 V at the crossing. The figures of the copies come from `signoff sim` of the cycle and timeout_fault benches on the working tree before the half rate.
- **Stock flow under a parallel make.** With the sign-off configurations run two at a time by `make test`, the flow's make took the jobs and the jobserver of that make from MAKEFLAGS, raced its own steps and stopped on a missing 2_1_floorplan.sdc, so the flow rows gave no value (CI run of 203ab63). The flow script now runs the stock flow without the calling make's settings.
- **Gate window too narrow for the direct path.** The gate_window bench first stepped CMP's edges 200 ps either side of CLK's edges. On a copy of the earlier gate, with CMP straight into the latch's enable, it showed nothing, since that latch decides about 217 ps (CMP rising) and 158 ps (CMP falling) before CLK's rising edge at tt. The sweep now starts 400 ps before each edge. On the same copy it delays CLKP's edge by 46.5 ps over the far run at tt, against 0.6 ps with the falling-edge flop (`signoff sim` of the bench on a copy of the tree with the earlier gate), and the planted fault direct_comparator keeps that case.
- **Kit cell edges unchecked.** With the default charge tolerance of 10 fC the kit cells' internal nodes, which hold a few fC, went unchecked, and CLK's edge moved by up to 0.3 ns from one period to the next with 2 ns source edges. The gate_window bench sets chgtol to 0.01 fC and uses 100 ps source edges, which keeps it within 1 ps.
- **Model power under the transistors' with the new gate.** With the falling-edge flop in the gate the model's power at fast_hot came 10.6 % under the transistors' (model bench, `signoff sim` on the working tree), over the model_power row's 10 %. The transistor macro also draws the clock gate's current between bursts, where its flop and latch are clocked every period, which the model did not carry. The model bench now runs the gate alone with the clock running and the gate closed at each corner, and the model draws that current.

Drawn blocks
------------

- **Tap contacts on shared guard bars.** The clock driver's devices each have a generator guard ring, and neighbouring rings share their side bars. Rings of different heights put their tap contacts on a shared bar closer than 0.17 um (84 licon.2 errors). The side bars now carry no contacts, and the top and bottom bars keep theirs.
- **Long gate lines in the clock driver.** The first drawing put every gate via one level past the tallest device, so each metal2 gate line ran about 35 um, the feedback delay nodes carried 8 fF and the extracted dead time into the full pump capacitance was 4.10 ns at tt. Vias just beyond each column's own rings cut the delay nodes to 4.5 fF and that dead time to 3.55 ns. The delay nodes are driven by the 0.5 um feedback devices, so the drawn driver's dead time stays about twice the schematic's.
- **Comparator output node.** The comparator's output node moves its delay by about 5 ns a fF at tt. The first drawing put 24 fF on it and took 220 ns at tt. The tap drains now face each other in the middle of the input row, the PMOS drains run in the input row's channel and the metal3 spines sit beside each net's terminals, which brought it to 5.2 fF and 85 ns at tt, still 117.7 ns at slow_cold.
- **Metal notches in the comparator.** A ring's contact pad and a via1 pad 0.4 um apart left a metal1 notch (met1.2), and a via1 and a via2 pad 0.465 um apart on one track a metal2 notch (m2.2). The first channel's floor moved up to 0.8 um, and the metal3 spines keep 0.7 um from every via1 of their net.
- **Model power row on the edge.** With the drawn discharge switch in the macro's benches, every row held but model_power at fast_hot, which went from -9.9 % to -11.1 % against 10 % (CI run of f77bdb0). The model did not move, and the transistors' power over whole skip cycles rose from 27.16 to 27.53 uW with their ripple from 143.5 to 149.2 mV, about as much as the skip cycles' phase in the 20 us window moves them. The macro's benches keep the switch's schematic, and signoff/pending lists it.
