# antenna-write-pump

A hard-macro high-voltage generator for the EEPROM of a passive UHF RFID tag, on SKY130. It regulates 7.0 V for row writes from the tag's rectified 1.62 to 1.98 V supply at -20 to 85 C, within 55 uW. A six-stage charge-transfer-switch (CTS) pump is clocked in bursts. A res_xhigh_po divider and a five-transistor comparator stop the clock when HV is above 7.0 V and restart it below (skip mode). A SystemVerilog sequencer starts the pump on enable, raises HV_OK at the first valid trip, flags a timeout and discharges HV on disable. A two-bit TRIM input sets the level from 6.5 to 7.25 V in steps of 0.25 V.

## Block diagram

```
 CLK ──> hv_clock_gate ──CLKP──> hv_clkgen ──PH1,PH1B,PH2,PH2B──> hv_pump ──HV──┬──> HV (1 uA, 10 pF)
          ^ CMP, PUMP_ALLOW                                                    │
 EN, RST_N, TRIM ──> hv_seq ──DISCH──> hv_discharge ───────────────────────────┤
              │  ^  ├──RAISE1..3──> hv_divider <───────────────────────────────┘
              │  │  └──CMP_EN──> hv_comp <──VTAP── hv_divider
              │  └──────CMP───── hv_comp <──VREF (1.2 V)
              └──> HV_OK, TIMEOUT
```

The clock gate takes CMP by a kit flop on the falling edge of CLK, ahead of the and2b and the kit's latch clock gate, so the latch's enable moves only while the latch is open and a trip at any instant gives the clock driver only whole pulses. An and2 with PUMP_ALLOW after the latch stops the clock at once when EN or RST_N falls, also with the clock held high. PUMP_ALLOW moves otherwise only on the falling edge, where the gated clock is low.

| block | file | contents |
|---|---|---|
| hv_clkgen | cells/hv_clkgen.spice, layout/hv_clkgen.tcl | non-overlapping two-phase driver, cross-coupled NAND pair with a dead time of about 1 ns, tapered chains, drawn in Magic |
| hv_pump | cells/hv_pump.spice (typed out by cells/hv_pump.py), layout/hv_pump.tcl | six dual-branch stages, g5v0d10v5 switches each gated through a control inverter switched by its rails, a MIM ladder between the stage outputs, every stage in an isolated p-well over deep n-well, series MIM pairs in stages 5 and 6, drawn in Magic |
| hv_divider | cells/hv_divider.spice (typed out by cells/hv_divider.py) | res_xhigh_po units 0.69 um wide, 29 over a lower leg whose three ground-end segments the RAISE lines short through nfet_01v8 switches, MIM speed-up capacitors with three switched segments of the lower one |
| hv_comp | cells/hv_comp.spice, layout/hv_comp.tcl | NMOS-input five-transistor OTA with lvt mirror load and output inverter, bias off with CMP_EN low, drawn in Magic |
| hv_discharge | cells/hv_discharge.spice, layout/hv_discharge.tcl | one nfet_g5v0d10v5 from HV to VSS in its guard ring, drawn in Magic |
| hv_clock_gate | cells/hv_clock_gate.spice | kit dfrtn, and2b, dlclkp and and2 |
| hv_seq | rtl/hv_seq.sv | sequencer with the level code, run in ngspice through d_cosim and Icarus |
| hv_top | cells/hv_top.spice | the blocks, the sequencer, the clock gate and the kit buffers |
| model | model/*.sv | real-number model of pump, comparator, divider, discharge switch and clock gate around the sequencer's RTL, one module a file |
| flow | flow/ | the sequencer through the stock OpenROAD flow, its constraints and its timing at the slow and fast libraries |

## Ports

| port | direction | level | function |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | rectified supply, also the logic supply |
| CLK | input | VDD | pump clock, 250 ns period, running whenever EN is high |
| RST_N | input | VDD | power-on reset, low active, asynchronous |
| EN | input | VDD | 1 requests HV, 0 is power-down |
| TRIM1, TRIM0 | input | VDD | level code, read as a signed two-bit number: 00 7.0 V, 01 7.25 V, 10 6.5 V, 11 6.75 V, taken while EN is low and held from EN's rise |
| VREF | input | 1.2 V | bandgap reference, gate load only |
| HV | output | 0 to 7.3 V | regulated output |
| HV_OK | output | VDD | raised at the first valid trip, cleared on disable |
| TIMEOUT | output | VDD | raised when no valid trip came within 100 us of wake-up, or a trip came within the minimum count of 10.5 us, held until the second clock edge after EN rises or RST_N low |

## Results

The figures below come from the whole run of `signoff run signoff/hvgen.toml` that the CI script made on a clean clone of commit d997090 (1657 s in all), at the corners tt (1.8 V, 25 C), slow_cold (ss, 1.62 V, -20 C) and fast_hot (ff, 1.98 V, 85 C). The source column says what gave each figure. Every bench marked extracted simulated the pump's extracted layout (Magic, capacitance only), in the mismatch run too, as the netlists in the run folders show, with the other blocks as schematic netlists with estimated wire loads. signoff's own table (values.csv) labels the deck benches' figures as schematic all the same. Model is the real-number model in Icarus, RTL the sequencer alone, and flow the sequencer after the OpenROAD flow. Worst is the worst corner, and a row judged at one corner only says so in the where column. A row judged at a TRIM code names it there (01 is 7.25 V, 10 is 6.5 V and 11 is 6.75 V), and every other row runs at code 00. A mismatch row is the worst of ten fixed-seed samples at tt.

| row | limit | worst | where | source | status |
|---|---|---|---|---|---|
| function_tt | at least 1 | 1 | tt only | extracted | met |
| function | at least 1 | 1 | tt | extracted | met |
| hv_mean | 6.7 to 7.3 V | 7.06 V | slow_cold | extracted | met |
| hv_mean_mismatch | 6.7 to 7.3 V | 7.062 V | tt sample 1 | extracted | met |
| wakeup | at most 40 us | 27.39 us | slow_cold | extracted | met |
| ripple | at most 300 mV | 143.5 mV | fast_hot | extracted | met |
| power | at most 55 uW | 22.53 uW | tt only | extracted | met |
| pd_current | at most 200 nA | 61.75 nA | fast_hot only | extracted | met |
| discharge | at most 5 us | 0.823 us | slow_cold | extracted | met |
| model_agreement | at most 0.15 V | 0.06188 V | slow_cold | model against extracted | met |
| open_loop (stretch) | at least 0.7 | 0.8369 | slow_cold only | extracted | met |
| wakeup_fast (stretch) | at most 20 us | 18.63 us | tt only | extracted | met |
| logic_bench | at most 0 | 0 | no corner | model | met |
| logic_reset | at most 0 | 0 | no corner | RTL | met |
| flow_route | at most 0 | 0 | no corner | flow | met |
| flow_setup_slow | at least 0 ns | 9.058 ns | no corner | flow | met |
| flow_hold_slow | at least 0 ns | 0.7758 ns | no corner | flow | met |
| flow_setup_fast | at least 0 ns | 9.745 ns | no corner | flow | met |
| flow_hold_fast | at least 0 ns | 0.2001 ns | no corner | flow | met |
| logic_reset_values | at most 0 | 0 | no corner | RTL | met |
| hv_reset | -0.1 to 0.1 V | 3.709e-07 V | fast_hot | extracted | met |
| mim_stress | at most 5 V | 4.486 V | fast_hot | extracted | met |
| vds_stress | at most 10.5 V | 2.027 V | tt | extracted | met |
| vgs_stress | at most 5.5 V | 3.13 V | fast_hot | extracted | met |
| vgd_stress | at most 5.5 V | 3.053 V | fast_hot | extracted | met |
| body_stress | at most 5.5 V | 1.737 V | fast_hot | extracted | met |
| level_mean | -0.3 to 0.3 V | 0.03269 V | tt code 11 only | extracted | met |
| level_high_mean | -0.3 to 0.3 V | 0.0572 V | slow_cold code 01 | extracted | met |
| level_high_wakeup | at most 40 us | 28.76 us | slow_cold code 01 | extracted | met |
| level_high_ripple | at most 300 mV | 138.1 mV | fast_hot code 01 | extracted | met |
| level_high_regulating | at least 1 | 1 | tt code 01 | extracted | met |
| level_high_mim | at most 5 V | 4.615 V | fast_hot code 01 | extracted | met |
| level_high_vds | at most 10.5 V | 2.073 V | fast_hot code 01 | extracted | met |
| level_high_vgs | at most 5.5 V | 3.182 V | fast_hot code 01 | extracted | met |
| level_high_vgd | at most 5.5 V | 3.065 V | fast_hot code 01 | extracted | met |
| level_high_body | at most 5.5 V | 1.774 V | fast_hot code 01 | extracted | met |
| comparator_above | at least 1 | 1 | tt | schematic | met |
| comparator_below | at least 1 | 1 | tt | schematic | met |
| comparator_high | at least 90 % | 98.34 % | slow_cold | schematic | met |
| comparator_low | -5 to 10 % | 3.89e-05 % | slow_cold | schematic | met |
| comparator_delay | at most 100 ns | 60.38 ns | slow_cold | schematic | met |
| comparator_off | at most 20 nA | 4.338 nA | fast_hot | schematic | met |
| comparator_off_low | at least 1 | 1 | tt | schematic | met |
| divider_ratio | -0.5 to 0.5 % | 0.156 % | tt | schematic | met |
| divider_ramp | -50 to 50 mV | -25.3 mV | fast_hot | schematic | met |
| divider_ratio_trim | -0.5 to 0.5 % | 0.1648 % | fast_hot code 01 | schematic | met |
| divider_ramp_trim | -50 to 50 mV | -27.5 mV | fast_hot code 01 | schematic | met |
| discharge_sink | at least 50 uA | 97.07 uA | slow_cold | schematic | met |
| clock_dead_time | 0.3 to 5 ns | 0.5761 ns | fast_hot | extracted | met |
| reverse_charge | at most 5 % | 11.57 % | fast_hot | extracted | missed, out of reach |
| branch_balance | at most 50 mV | 0.569 mV | fast_hot | extracted | met |
| gate_clkp_high | 90 to 110 % | 99.98 % | fast_hot | extracted | met |
| gate_clkp_low | 90 to 110 % | 100 % | fast_hot | extracted | met |
| gate_phase_high | 90 to 110 % | 99.03 % | slow_cold | extracted | met |
| gate_phase_low | 90 to 110 % | 100.8 % | slow_cold | extracted | met |
| gate_phase_overlap | at most 0 | 0 | tt | extracted | met |
| gate_settle | at most 1 ns | 0.3962 ns | slow_cold | extracted | met |
| gate_settle_added | -20 to 20 ps | 0.6428 ps | fast_hot | extracted | met |
| timeout_time | 99.75 to 100.25 us | 99.87 us | slow_cold | extracted | met |
| timeout_stop | at least 1 | 1 | tt | extracted | met |
| timeout_discharge | at most 5 us | 1.025 us | slow_cold | extracted | met |
| timeout_discharge_vds | at most 10.5 V | 10.37 V | fast_hot | extracted | met |
| timeout_divider_mim | at most 5 V | 4.637 V | fast_hot | extracted | met |
| timeout_mim | at most 5 V | 6.213 V | fast_hot | extracted | missed, pending |
| timeout_vds | at most 10.5 V | 2.448 V | fast_hot | extracted | met |
| timeout_vgs | at most 5.5 V | 3.433 V | fast_hot | extracted | met |
| timeout_vgd | at most 5.5 V | 3.363 V | fast_hot | extracted | met |
| timeout_body | at most 5.5 V | 1.809 V | fast_hot | extracted | met |
| early_trip_fault | at most 5 us | 4.375 us | fast_hot only | extracted | met |
| early_trip_count | at most 10.5 us | 10.13 us | slow_cold | extracted | met |
| early_trip_hv_ok | at least 1 | 1 | tt | extracted | met |
| first_trip_count | at least 10.5 us | 12.17 us | fast_hot only | extracted | met |
| first_trip_valid | at least 1 | 1 | fast_hot only | extracted | met |
| early_trip_count_high | at most 10.5 us | 10.37 us | slow_cold code 01 | extracted | met |
| first_trip_count_low | at least 10.5 us | 11.05 us | fast_hot code 10 | extracted | met |
| first_trip_valid_low | at least 1 | 1 | slow_cold code 10 | extracted | met |
| enable_restart | at least 1 | 1 | fast_hot only | extracted | met |
| comparator_offset | -10 to 10 mV | -7.934 mV | tt sample 1 | schematic | met |
| divider_ratio_mismatch | -0.5 to 0.5 % | 0.2809 % | tt sample 8 | schematic | met |
| divider_ratio_trim_mismatch | -0.5 to 0.5 % | 0.2966 % | tt code 01 sample 2 | schematic | met |
| model_wakeup | -10 to 10 % | -5.445 % | tt | model against extracted | met |
| model_power | -10 to 10 % | -9.931 % | fast_hot | model against extracted | met |
| model_ripple | -25 to 25 % | -13.2 % | slow_cold | model against extracted | met |

The ripple figures come from runs with the comparator's schematic. The drawn comparator trips later, in some skip cycles after the clock gate has sampled CMP, so one more pump pulse passes and the ripple is larger.

The rows from hv_reset on are the project's own. The pump's own configuration, `signoff run signoff/hv_pump.toml`, passes DRC, LVS and extraction of the drawn pump, its open-loop row (9.11 V at 1.25 uA at slow_cold against 7.94 V), the same without the MIM overlap (9.06 V) and the clock-load row (4.66 %), SIGNOFF PASS in the same CI run, with its three planted layout faults caught. The whole configuration ends SIGNOFF OPEN, since reverse_charge and timeout_mim are missed. reverse_charge is out of reach after three recorded attempts (runs/reverse_charge), and it, timeout_mim and the other open items are listed in signoff/pending with their reasons and best figures. Six more planted faults are caught in the same run: crossed_feedback (clock driver, by clock_dead_time), narrow_reference_input (comparator, by comparator_below, and it moves the model's threshold), synchronous_clear, broken_arming and full_rate_wake (sequencer, by logic_bench) and direct_comparator (clock gate, by gate_settle_added).

The branches of the pump stay within 0.57 mV of each other from a symmetric start and from every node a 1 V above or below its partner (branch_balance). The clock gate gives the clock driver only whole pulses with CMP's edges stepped across every edge of CLK (gate_window, shortest pulse 99.03 % of the half period, no overlap of the phases). The minimum count of 42 clock periods lies between the TIMEOUT with VREF at 0 V (10.37 us at code 01 and slow_cold) and the first valid trip with 8 pF and no load (11.05 us at code 10 and fast_hot). In the same CI run the open_loop bench gives an efficiency of 49.4 % at slow_cold with HV held at 7.0 V (output power over supply power of clock driver and pump). With no valid trip the sequencer pumps in every other period from 35 us into wake-up, stops the pump at 42.5 us and discharges HV a period later. HV then peaks at 10.37 V at fast_hot, but a pump MIM capacitor still holds more than 5.0 V for 23.7 us (timeout_fault bench), and while HV falls a p-well stands up to 1.75 V above its deep n-well (slow_cold). The datasheet (doc/datasheet.md) states these and the other known limits.

The configuration signoff/hvgen_crossing.toml runs the cycle bench at the crossing slow_cold_passives_low (ss, 1.62 V, -20 C, resistors and capacitors low), where the pump is slowest to its first trip, since it pairs the slow_cold transistors with low-value MIM capacitors. EN stays high to 60 us there, so that the 20 us window closes before the disable. In the same CI run the macro regulated there with HV_OK 39.5 us after EN, a mean of 6.994 V, a wake-up of 34.0 us and 121.6 mV of ripple, against the limits of the specification's rows. At 7.25 V its first trip comes after the pump's stop, with HV at 7.13 V, so that row is listed in signoff/pending and the configuration ends SIGNOFF OPEN.

## Level trim

TRIM1 and TRIM0 set HV to 7.0 + 0.25 x TRIM V, TRIM read as a signed two-bit number (00 7.0 V, 01 7.25 V, 10 6.5 V, 11 6.75 V). The sequencer holds the code present at the synchronised rise of EN and drives three thermometer lines, RAISE1 to RAISE3, each of which shorts one resistor segment at the ground end of the divider's lower leg and switches in one segment of its lower capacitor, so the capacitive ratio follows the resistive one at every code. In the CI run the regulated mean at tt lay 23 to 33 mV above each code's level, and at 7.25 V every row of the cycle bench held at every corner (mean 7.307 V, wake-up 28.8 us and ripple 130 mV at slow_cold, largest pump MIM voltage 4.62 V at fast_hot). The divider's static ratio error stayed within 0.165 % and its ramp error within 27.5 mV at every code and corner. At the crossing slow_cold_passives_low 7.25 V fails, since the first trip comes after the pump's stop. The datasheet, Level trim, has the table.

## Model

The real-number model in model/ describes pump, comparator, divider, discharge switch and clock gate in SystemVerilog around the sequencer's RTL and runs in Icarus. The pump is the lower of two load lines, each an open-circuit voltage behind an output resistance, charged in clock half periods, and its capacitance at HV is measured by steps of the held HV. The model bench of the sign-off run (`python3 -m measure.model`) takes the parameters at its corner from short transistor runs with the extracted pump, runs the transistor cycle deck, runs the model with the same timing, and compares the regulated means (model_agreement) and, in rows of our own, the wake-up, ripple and power. The datasheet describes the model and lists its parameters.

In the CI run the model's regulated mean lies 0.026 V (tt), 0.062 V (slow_cold) and 0.002 V (fast_hot) under the transistors', against 0.15 V. Its wake-up is 5.4, 3.5 and 3.4 % early, its ripple 10.1 and 13.2 % under at tt and slow_cold and 12.2 % over at fast_hot, and its power over whole skip cycles 3.1, 5.0 and 9.9 % under, against rows of 10, 25 and 10 % (datasheet, Model). The model carries the level code and the clock gate's current between bursts.

`make model_records` runs the model bench at tt over the supply and the model alone over the load and through a train of 20 writes (runs/model).

## Sequencer

rtl/hv_seq.sv has a self-checking bench around the model (tb/hv_seq_bench.sv) and a reset test (tb/hv_seq_reset.sv), both in Icarus and run by `python3 -m measure.logic bench` and `reset`. The bench drives three copies of the model: one regulates, one has a comparator that never trips and one a comparator that reads high from its enable on. It covers enable and regulation, EN and RST_N low in each state and with the clock held high and low, short EN pulses, EN low for 50 ns inside a pump pulse, VREF at 0 V, the arming rule, the pump's half rate and stop and the timeout, TIMEOUT held through the disable, the capture of the level code and regulation at 6.5 and 7.25 V. In the CI run the bench made 690 checks with no failure. The reset test holds RST_N low and releases it with EN, CMP, TRIM and the clock in each of 48 states, and in the CI run it found no unknown output in 3456 checks and no wrong reset value in 576 checks.

The sequencer goes through the kit's stock OpenROAD flow on sky130hd with `python3 -m flow`, in the run folder or in build/flow. The flow repairs timing at the ss_n40C_1v60 and ff_n40C_1v95 libraries. A separate OpenROAD session then times the routed layout with its extracted parasitics, one library at a time, with 5 % derates. The script prints the detailed router's violation count and the worst setup and hold slack at each library, and exits non-zero on any missing or unreadable report. The constraints (flow/hv_seq.sdc) bound EN, RST_N, CMP and TRIM by maximum delays, since they are asynchronous clears, a synchronised input and a static setting, and budget PUMP_ENABLE, launched on the falling edge, for the clock gate's latch. The gate's cells lie outside the sequencer, so the flow does not time them (design review, row 41). In the CI run the router left no violation, and the worst slacks were 9.06 ns setup and 0.78 ns hold at the slow library, 9.75 ns setup and 0.20 ns hold at the fast one.

## Layout

layout/hv_pump.tcl draws the pump core in Magic from the kit's device generators, with wiring of its own (`make layout`, about a second). It reads Wn, Wp, Cpump and the ladder capacitance from the .subckt line of cells/hv_pump.spice, and draws a clean, matching pump anywhere in the sizing's cube. At the sizes in cells/ the core is 245.3 by 87.7 um, 21 522 um2. The six stages stand in a row, every stage's NMOS in an isolated p-well on the stage input over a deep n-well on the stage output, and each stage's ladder MIM lies over its own devices. The upper pump plates are all on PH1 or PH1B and the lower ones on PH2 or PH2B, so each clock stays on one side. The four tie resistors of the series pairs lie under the capacitors of stages 5 and 6. PH1, PH2 and VDD come in at the left end, PH1B, PH2B and HV at the right, on metal2, and VSS is the metal1 substrate ring.

![pump layout](doc/hv_pump_layout.png)

The picture comes from `make layout_picture`. The four clock tracks carry 35.5, 35.5, 37.1 and 37.1 fF to VSS (PH1, PH2, PH1B, PH2B), within 4.7 % of each other (row clock_load_spread), and an n-well on HV under the second pair's tracks adds about 17 fF to HV on each. Magic's extraction carries the met3 plates, the wiring and both well junctions, the junctions as area capacitances only. The kit's diode models put about 30 fF a stage more on the p-well junction, which the simulations leave out. It also puts the metal4 over metal3 overlap across every MIM, 1345 fF in all, which the MIM's top plate shields in silicon. The pump's configuration therefore runs its open-loop deck a second time without those capacitors (pump_core_no_overlap bench, row open_loop_no_overlap). In `signoff run signoff/hv_pump.toml` on commit 28039b6 the output at slow_cold fell from 9.112 V to 9.061 V, against 7.94 V, and signoff/pending keeps the overlap as a tool row. Three planted layout faults are caught there: missing_node_via and crossed_spines (one branch of stage 1 on the wrong spines, same device and net counts) by LVS, and near_drive_well (drive PMOS 3.55 um from their deep n-well) by DRC.

layout/hv_discharge.tcl draws the discharge switch, one nfet_g5v0d10v5 finger at the schematic's W and L inside the generator's own guard ring, which is its body tap and VSS, with the source tied to the ring in local interconnect (2.78 by 3.77 um, 10.5 um2). Its own configuration, `signoff run signoff/hv_discharge.toml`, passes DRC, LVS, extraction and its sink-current row on the extracted switch, and catches its planted fault open_discharge_source (the source left off the ring) by LVS. Every script reads its sizes through layout/common.tcl.

layout/hv_clkgen.tcl draws the clock driver with phase 1 above an axis and phase 2 below it as its mirror image, so that the dead times of the two edges match (within 2 ps). Each half has an NMOS row near the axis and a PMOS row outside it, in columns in signal order from the feedback inverters to the output inverters, every device in its own guard ring. PH1, PH1B, PH2 and PH2B leave on metal3 at the right edge, CLKP enters at the left (20.37 by 71.78 um, 1462 um2). Its own configuration, `signoff run signoff/hv_clkgen.toml`, passes DRC, LVS, extraction and its row driver_dead_time (0.3 to 5 ns), and catches its planted fault crossed_feedback_tracks by LVS. Into 80 fF a phase the drawn driver's dead time is 1.42, 2.28 and 1.08 ns at tt, slow_cold and fast_hot. The load is the one that gives the schematic driver the 0.65 ns that it has on the extracted pump at tt, since the pump's switches are off through an edge and the full 3.2 pF of its capacitors would overstate it.

layout/hv_comp.tcl draws the comparator in three rows: the tail units round the bias diode, the input pair as ref, tap, tap, ref and the mirror load in the same common-centroid order, each row with dummies at both ends, the bias resistor as a snake in its own substrate ring, a substrate ring round the NMOS rows and an n-tap ring round the load (85.2 by 29.3 um, 2512 um2). Its own configuration, `signoff run signoff/hv_comp.toml`, passes DRC, LVS, extraction and the rows comparator_above and comparator_below on the extracted comparator, and catches its planted fault crossed_input_gates by LVS.

The macro's benches simulate the pump extracted and the other blocks as schematics. The drawn comparator decides a 10 mV overdrive in 117.7 ns at slow_cold, over its row's 100 ns. With the drawn clock driver, and in a CI run with the drawn discharge switch alone, the model's power at fast_hot fell 11.1 % under the transistors', over its row's 10 %, which had 0.07 point of margin. So the three wait in signoff/pending with the divider, which is not drawn yet.

## Sizing

The third and last recorded response-surface run (runs/rsm, method in the document Response-surface sizing of the pump) has its 150 design cases from `make rsm` on commit 22fdcf4 (28 minutes on three ngspice processes), all settled with balanced branches, and its fit, choice and confirmation from `python3 -m sizing confirm`. It fits Voc and the log of the conductance 1 / Rout at each corner and reports the leave-one-out error of every figure. It chose Wn = 2 um, Wp = 12 um, Cpump = 0.7 pF and Tclk = 122 ns, where the fast_hot ripple estimate binds at 150 mV. Its confirmation held 31 of 33 figures within their leave-one-out errors and missed two at tt, so the choice is not confirmed. The pump in cells/ keeps the start point (Wn = Wp = 4 um, Cpump = 1 pF, Tclk = 250 ns), which regulates at every corner and in the mismatch run above, and the item stays in signoff/pending with its figures.

## Commands

The main job runs the whole macro at the typical corner and prints its figures:

    make cycle

The tests run pytest, print the pending list and then run `signoff run` on each configuration in signoff/, two at a time:

    make test

Both need ngspice 45 with XSPICE and d_cosim, Icarus Verilog, Magic, KLayout, Yosys, OpenROAD with its stock flow under `FLOW_HOME`, the SKY130 kit under `PDK_ROOT`, Python 3 with numpy, scipy and pytest, and the sign-off command `signoff`. The project needs `signoff`, which judges every row of the specification. Only a run that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list in signoff/pending. The CI script, which installs what it needs, builds the netlists, the sequencer and the layouts, and then runs `make test`, took 1657 s on a clean clone of commit d997090.

Other targets, none of them part of the tests:

| command | what it does |
|---|---|
| `make layout` | draws the pump core, clock driver, comparator and discharge switch into build/layout (part of `make all`) |
| `make layout_picture` | writes doc/hv_pump_layout.png from that layout |
| `make rsm` | the response-surface sizing, about 41 minutes on three ngspice processes, rewrites runs/rsm |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges, rewrites runs/crossings |
| `make model_records` | the model bench at tt over the supply, then the model over the load and through a train of writes, about 12 minutes, rewrites runs/model |
| `make minimum_load` | the transistor cycle deck at fast_hot with 8 pF and no load current, rewrites runs/model/minimum_load.md |
| `make datasheet` | the regulation, open-loop and comparator benches at the three corners, rewrites runs/datasheet and the datasheet's curves in doc/ (needs matplotlib) |
| `python3 -m flow` | the sequencer through the OpenROAD flow into build/flow, about 100 s on two threads |
