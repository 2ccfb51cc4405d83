# antenna-write-pump datasheet

## Design

The macro makes the 7.0 V write voltage of a passive UHF RFID tag's EEPROM from the tag's rectified 1.62 to 1.98 V supply, on SKY130, at -20 to 85 C. A six-stage charge-transfer-switch pump with two branches a stage is clocked in bursts. Each stage's switches are gated through small control inverters, so that they block fully in the off phase. The input switch's inverter switches by its rails, which fall as the partner node falls, so the switch is off before its own node rises, and a MIM ladder between the stage outputs keeps the two branches of every stage balanced from any start. A res_xhigh_po divider with MIM speed-up capacitors and a five-transistor comparator stop the clock when HV is above 7.0 V and restart it below (skip mode). A SystemVerilog sequencer starts the pump on EN, raises HV_OK at the first valid trip, raises TIMEOUT when none comes in 100 us or one comes too early, and discharges HV when EN falls. The kit's latch clock gate passes the clock to the pump's driver, with CMP taken by a flop on the falling clock edge ahead of it, so a trip at any instant gives the driver only whole pulses. A two-bit TRIM input sets the level from 6.5 to 7.25 V in steps of 0.25 V, 7.0 V with TRIM low. At the typical corner the macro draws about 22.5 uW while it holds 7.0 V into 1 uA.

```
 CLK ──> hv_clock_gate ──CLKP──> hv_clkgen ──PH1,PH1B,PH2,PH2B──> hv_pump ──HV──┬──> HV (1 uA, 10 pF)
          ^ CMP, PUMP_ALLOW                                                    │
 EN, RST_N, TRIM ──> hv_seq ──DISCH──> hv_discharge ───────────────────────────┤
              │  ^  ├──RAISE1..3──> hv_divider <───────────────────────────────┘
              │  │  └──CMP_EN──> hv_comp <──VTAP── hv_divider
              │  └──────CMP───── hv_comp <──VREF (1.2 V)
              └──> HV_OK, TIMEOUT
```

## Pins

| pin | direction | level | function |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | rectified supply, also the logic supply |
| CLK | input | VDD | pump clock, 250 ns period, 50 % duty, running whenever EN is high |
| RST_N | input | VDD | power-on reset, low active, asynchronous |
| EN | input | VDD | 1 requests HV, 0 is power-down, asynchronous clear |
| TRIM1, TRIM0 | input | VDD | level code, read as a signed two-bit number: 00 7.0 V, 01 7.25 V, 10 6.5 V, 11 6.75 V, taken while EN is low and held from EN's rise |
| VREF | input | 1.2 V | bandgap reference, gate load only |
| HV | output | 0 to 7.3 V | regulated write voltage |
| HV_OK | output | VDD | raised at the first valid trip, cleared on disable |
| TIMEOUT | output | VDD | raised when no valid trip came within 100 us of wake-up, or a trip came within the minimum count of 10.5 us, held until the second clock edge after EN rises or RST_N low |

## Operating conditions

| quantity | value |
|---|---|
| supply | 1.62 to 1.98 V |
| temperature | -20 to 85 C |
| reference | 1.2 V through up to 20 kOhm |
| load | 1 uA and 10 pF for every figure below, 0 to 2 uA in the model's records |
| clock | 250 ns period from a kit buffer, running while EN is high |

## Operation

After EN rises, two synchroniser flops and the state register take three rising clock edges, and PUMP_ALLOW follows on the next falling edge, 2.5 to 3.5 clock periods after EN. The first pump pulse comes at the next rising edge, 3 to 4 periods (0.75 to 1.0 us) after EN. The comparator is ignored until the enabled comparator has reported CMP low once. The first rise of CMP after the minimum count of 42 clock periods (10.5 us) raises HV_OK. From then on CMP gates the clock through the clock gate: a flop takes CMP on each falling edge of CLK, and the latch passes or holds the next rising edge, so the pump stops within one and a half periods of a trip and every pulse it lets through is whole.

EN or RST_N low clears the sequencer's state at once, clears PUMP_ALLOW, which cuts the pump clock after the gate even with CLK held high, and turns the discharge switch on. PUMP_ALLOW is set again only on a falling clock edge after the synchroniser, so an EN glitch cannot restart the pump while it discharges. HV_OK clears on disable. TIMEOUT does not, so a controller that drops EN first still reads the cause.

A trip within the minimum count raises TIMEOUT and discharges HV. This catches a missing reference, with which the comparator trips once the tap passes the threshold of its input device (HV between 2.1 and 3.0 V). With no trip at all the sequencer lets the pump run in every other period from 35 us (140 periods) into wake-up and stops it at 42.5 us (170 periods), turns the discharge on a period later and raises TIMEOUT 100 us into wake-up. At half rate the open-loop HV at fast_hot settles under its value at 35 us, while a slow pump still climbs to its first trip. TIMEOUT rises one clock period after the sequencer enters its fault state, and is held until the second clock edge after EN rises again, or until RST_N falls.

The sequencer counts clock periods, so its times follow the clock, which must run whenever EN is high. With the clock held and EN high the sequencer waits and no timeout comes. The counts are:

| count | periods | at 250 ns | clock range that keeps it in its window |
|---|---|---|---|
| first pump pulse after EN | 3 to 4 | 0.75 to 1.0 us | |
| minimum count, from the state's wake-up edge | 42 | 10.5 us | -3.5 to +10 % (the latest CMP rise with VREF at 0 V, 9.65 us into wake-up at code 01 and slow_cold, and the earliest valid one, 11.05 us at code 10 and fast_hot) |
| half rate without a valid trip | 140 | 35 us | -13 to +7 % (the latest valid first trip at a sign-off corner, about 30.4 us at 7.25 V and slow_cold, and the open-loop HV's 10.5 V crossing at fast_hot at full rate, 37.4 us) |
| pump stop without a valid trip | 170 | 42.5 us | -10 to +9 % (the latest valid first trip, 38.1 us at slow_cold_passives_low, and a pump MIM capacitor at 5.0 V in the timeout fault at slow_cold, about 46.4 us) |
| TIMEOUT, from the start of wake-up | 399.5 | 99.875 us | -0.13 to +0.38 % for the row's one period of 100 us |

The first trip at slow_cold_passives_low comes from the CI run named in the results table. The two other ends of the half rate's and the stop's windows come from timeout_fault runs of copies of the sequencer with a later stop (`signoff sim` on the working tree before the half rate).

## Level trim

An EEPROM is programmed at a level trimmed at test. TRIM1 and TRIM0 set HV to 7.0 + 0.25 x TRIM V, with TRIM read as a signed two-bit number, and every row of the specification holds with both tied low. The sequencer takes the code at each clock edge while EN is low and holds the code present at the synchronised rise of EN, so a change while EN is high takes effect at the next enable, and a change made with the clock held in power-down is taken when EN rises. TRIM has no synchroniser, so it must be steady from EN's rise to the second clock edge after it.

| TRIM1 TRIM0 | level | RAISE3 RAISE2 RAISE1 | divider ratio |
|---|---|---|---|
| 1 0 | 6.5 V | 0 0 0 | 0.184615 |
| 1 1 | 6.75 V | 0 0 1 | 0.177778 |
| 0 0 | 7.0 V | 0 1 1 | 0.171429 |
| 0 1 | 7.25 V | 1 1 1 | 0.165517 |

The divider's lower leg ends in three resistor segments at its ground end, and each RAISE line shorts one more of them to VSS through an nfet_01v8. Those switches sit under 0.16 V, where they have the whole supply as gate drive. Nothing near the 1.2 V tap switches. The lower capacitor grows with the code by three MIM segments of 0.8 pF whose bottom plates the same RAISE lines switch to VSS, so the capacitive ratio follows the resistive one at every code. The wake-up threshold (95 % of the level), the regulating band and the regulated mean's target follow the code in every bench.

The figures below come from the CI run named in the results table. The regulated means are the cycle bench's with 1 uA and 10 pF, the divider's errors are the worst over the three corners, and the mismatch row is the worst of ten samples at tt.

| figure | 6.5 V (10) | 6.75 V (11) | 7.0 V (00) | 7.25 V (01) |
|---|---|---|---|---|
| regulated mean at tt | 6.529 V | 6.783 V | 7.023 V | 7.274 V |
| regulated mean, worst corner | | | 7.060 V, slow_cold | 7.307 V, slow_cold |
| wake-up to 95 % of the level, worst corner | | | 27.4 us, slow_cold | 28.8 us, slow_cold |
| ripple, worst corner, comparator's schematic | | | 143.5 mV, fast_hot | 138.1 mV, fast_hot |
| largest pump MIM voltage in regulation | | | 4.49 V, fast_hot | 4.62 V, fast_hot |
| divider static ratio error | 0.141 % | 0.149 % | 0.156 % | 0.165 % |
| divider ramp error referred to HV | -20.6 mV | -23.0 mV | -25.3 mV | -27.5 mV |
| divider ratio error across mismatch | 0.264 % | | 0.281 % | 0.297 % |
| latest CMP rise with VREF at 0 V | | | 9.28 us, slow_cold | 9.65 us, slow_cold |
| earliest valid first trip, 8 pF, no load | 11.05 us, fast_hot | | 12.17 us, fast_hot | |
| regulated mean at slow_cold_passives_low | | | 6.994 V | fails, no trip before the stop |

The ripple figures come from runs with the comparator's schematic. The drawn comparator trips later, in some skip cycles after the clock gate has sampled CMP, so one more pump pulse passes and the ripple is larger.

Every row at 7.25 V holds at every corner, and the divider's rows hold at every code and corner. At the crossing slow_cold_passives_low (ss, 1.62 V, -20 C, resistors and capacitors low), which the sign-off corners leave out, 7.25 V fails: the first trip comes after the pump's stop 42.5 us into wake-up, with HV at 7.13 V, so the sequencer discharges HV and raises TIMEOUT (configuration hvgen_crossing). The empty cells were not run.

## Specification and results

The figures come from the whole sign-off run (`signoff run signoff/hvgen.toml`) that the CI script made on a clean clone of commit d997090, at tt (1.8 V, 25 C), slow_cold (ss, 1.62 V, -20 C, resistors and capacitors high) and fast_hot (ff, 1.98 V, 85 C, low). Worst is the worst corner, and a row judged at one corner only says so in the where column. A row judged at a TRIM code names it in the where column, and every other row runs at code 00. A mismatch row is the worst of ten fixed-seed samples at tt. The rows from hv_reset on are the project's own.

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

The source column says what gave each figure:

- **extracted** is the whole macro or the clock driver and pump with the pump core as extracted from its layout (Magic, capacitance only), and the other blocks as schematics with estimated wire loads.
- **schematic** is a block bench on its schematic netlist.
- **model** is the real-number model in Icarus with the sequencer's RTL.
- **flow** is the sequencer after the stock OpenROAD flow on sky130_fd_sc_hd, timed with its extracted parasitics.

The configuration hvgen_crossing (`signoff run signoff/hvgen_crossing.toml`, same CI run) holds the cycle bench at the crossing slow_cold_passives_low (ss, 1.62 V, -20 C, resistors and capacitors low) to the limits of the specification's rows. It pairs slow transistors with low-value MIM capacitors, so the pump is slowest to its first trip there. EN stays high to 60 us, so that the window closes before the disable.

| row | limit | figure | source | status |
|---|---|---|---|---|
| function | at least 1 | 1 | extracted | met |
| hv_mean | 6.7 to 7.3 V | 6.994 V | extracted | met |
| wakeup | at most 40 us | 34.02 us | extracted | met |
| ripple | at most 300 mV | 121.6 mV | extracted | met |
| level_high_regulating | at least 1 | none, no trip before the stop | extracted | missed, pending |

## Curves

Wake-up, regulation and discharge at the three corners (cycle bench, extracted pump):

![regulation](datasheet_regulation.png)

Open-loop HV and supply current of the clock driver and pump against the load, with the clock always on (open_loop bench, extracted pump). The runs last 16 us from a preset near the 1 uA state, and HV still rises by up to 25 mV/us at their end, so the light-load points lie a few hundred millivolts under the settled values:

![open loop](datasheet_open_loop.png)

Comparator trip point and delay at 10 mV overdrive (comparator bench, schematic). The falling delay, from a tap falling below VREF to CMP low, restarts the pump and has no row:

![comparator](datasheet_comparator.png)

Pump core layout, 245.3 by 87.7 um:

![pump layout](hv_pump_layout.png)

Four of the five blocks are drawn, each by a Magic script from the kit's device generators and each clean in DRC and LVS in its own configuration (`signoff run signoff/hv_BLOCK.toml`). The macro's benches simulate the pump extracted and the other blocks as schematics, for the reasons in the known limits.

| block | script | size | area | in the macro's benches |
|---|---|---|---|---|
| hv_pump | layout/hv_pump.tcl | 245.3 by 87.7 um | 21 522 um2 | extracted |
| hv_clkgen | layout/hv_clkgen.tcl | 20.37 by 71.78 um | 1 462 um2 | schematic |
| hv_comp | layout/hv_comp.tcl | 85.2 by 29.3 um | 2 512 um2 | schematic |
| hv_discharge | layout/hv_discharge.tcl | 2.78 by 3.77 um | 10.5 um2 | schematic |
| hv_divider | not drawn | | | schematic |

The curves come from `make datasheet`, which runs the benches at the three corners and writes runs/datasheet with the figures of each run. The committed curves and runs/datasheet come from its run on commit 069c127, before the clock gate's flop and the level trim, and we have not run it again since. The open-loop and comparator circuits are those of the CI run above, and the regulation curve's gate lets through up to one more pump pulse at a trip now.

## Model

The real-number model (model/, SystemVerilog, run in Icarus with the sequencer's RTL and the clock gate's logic) describes the pump as the lower of two load lines, each an open-circuit voltage behind an output resistance, with a supply line of its own. At each edge of the gated clock it delivers that line's current for half a period, and it draws Iq + G Iout from the supply while it pumps. HV follows (Cload + Cpump + Cdivider) dHV/dt = Ipump - Iload - HV/Rdivider - Idischarge in 1 ns steps. Cpump is all of the pump's capacitance at HV while the pump runs or the discharge switch is on. While the clock is stopped in skip mode the stages keep their charge and HV carries only the pump's idle share, and the first edge of the next burst shares the stages' charge with HV again. The comparator trips at (VREF + offset)/ratio, after its rising delay when the tap rises through the threshold and its falling delay when it falls. The divider's ratio follows the level code. The clock gate draws a constant current, that of its flop and latch clocked every period. The discharge switch is a resistance.

The model bench of the sign-off run takes every parameter at its corner from short transistor runs with the extracted pump:

- the light-load line from the 0.5 and 2 uA points (plus the divider current) with the clock always on, as the specification asks, and the supply line through the same points,
- the heavy-load line and its supply line from HV held at half the target and at the target,
- the pump's capacitance at HV from a 0.3 V step of the held HV at the target, down for 20 us and back up for 20 us, from the settled state there. The charge that the pump gives or takes beyond its settled current at the new level is its capacitance. With the clock running, the step up gives Cpump, since HV rises while the pump runs. With the clock held low, the step down gives the idle share, since HV falls while the clock is stopped,
- offset, rising and falling delay and supply current from the comparator bench,
- the clock gate's supply current from a run of the gate alone with the clock running and the gate closed,
- the divider's ratio, resistance and 100 kHz capacitance, and the switch's resistance at 1.0 V, from an operating point.

The second line stays because below a knee near 8 V the pump delivers less than the light-load line promises. At tt with HV held at 5 V it delivers 7.53 uA in the CI run, where the light-load line gives 10.4 uA, and a model on that line alone woke up in 8.3 us against 18.0 us (Design failures, Model). In regulation the pump works on the heavy-load line, which runs through the operating point itself, so the agreement of the regulated mean cannot show a wrong line. The bench therefore also holds HV at 5 V, a point on neither line, and prints the model's output and supply current there against the transistors'.

The same bench then runs the transistor cycle deck and the model with the same timing. It compares the regulated means (model_agreement, the specification's row) and, in rows of our own at every corner, the wake-up (model_wakeup, within 10 %), the ripple (model_ripple, within 25 %) and the supply power (model_power, within 10 %). The power of this comparison is the mean over the whole skip cycles in the cycle measure's 20 us window, from the first burst that starts in it after another to the last. The fixed window holds one burst more or less depending on where its ends fall, which moves its mean by up to a tenth, so the bench prints the error over the fixed window as well.

The parameters and results below come from the model bench of the CI run above, one run at each corner. Every row was met.

| | tt | slow_cold | fast_hot |
|---|---|---|---|
| light-load line, Voc and Rout | 11.18 V, 0.592 MOhm | 10.18 V, 0.513 MOhm | 12.07 V, 0.641 MOhm |
| its supply, Iq and gain | 12.96 uA, 6.11 | 11.69 uA, 5.97 | 14.78 uA, 5.86 |
| heavy-load line, Voc and Rout | 21.21 V, 2.17 MOhm | 19.27 V, 2.60 MOhm | 21.11 V, 1.87 MOhm |
| its supply, Iq and gain | 10.73 uA, 6.51 | 13.66 uA, 5.74 | 9.04 uA, 6.79 |
| pump capacitance at HV, running and idle | 4.04, 1.30 pF | 4.83, 1.27 pF | 4.03, 1.43 pF |
| comparator offset, rising and falling delay, current | -1.65 mV, 46.7, 109.9 ns, 1.46 uA | -1.54 mV, 60.4, 107.8 ns, 1.04 uA | -3.33 mV, 33.9, 127.0 ns, 2.04 uA |
| clock gate between bursts | 72 nA | 59 nA | 93 nA |
| divider ratio, resistance, capacitance | 0.171698, 27.9 MOhm, 3.73 pF | 0.171697, 32.1 MOhm, 4.15 pF | 0.171699, 23.8 MOhm, 3.31 pF |
| discharge switch | 7.04 kOhm | 10.30 kOhm | 5.62 kOhm |
| output current at 5 V, model and transistors | 7.47, 7.53 uA (-0.7 %) | 5.50, 5.74 uA (-4.3 %) | 8.62, 8.91 uA (-3.3 %) |
| supply current at 5 V, model and transistors | 59.4, 59.5 uA (-0.3 %) | 45.2, 47.3 uA (-4.5 %) | 67.5, 69.1 uA (-2.3 %) |
| regulated mean, model and transistors | 6.997, 7.023 V | 6.998, 7.060 V | 6.992, 6.993 V |
| model_agreement | 0.026 V | 0.062 V | 0.002 V |
| wake-up, model and transistors (model_wakeup) | 17.6, 18.6 us (-5.4 %) | 26.4, 27.4 us (-3.5 %) | 14.7, 15.3 us (-3.4 %) |
| ripple, model and transistors (model_ripple) | 106, 118 mV (-10.1 %) | 118, 136 mV (-13.2 %) | 161, 143 mV (+12.2 %) |
| power over whole skip cycles (model_power) | 21.1, 21.8 uW (-3.1 %) | 18.6, 19.5 uW (-5.0 %) | 24.5, 27.2 uW (-9.9 %) |
| power over the 20 us window | 20.8, 22.5 uW (-7.7 %) | 18.3, 19.7 uW (-7.0 %) | 23.7, 27.4 uW (-13.6 %) |

The model wakes up 3.4 to 5.4 % early. Its heavy-load line, fitted at 3.5 and 7 V, gives more current at low HV than the pump delivered in the runs of Design failures, Model, and the pump's capacitance is taken at the target only. Its ripple runs 10 and 13 % under at tt and slow_cold and 12 % over at fast_hot, where the model's highest HV in the window is its first trip's overshoot (7.087 V against the transistors' 7.058 V in a run of the model bench at fast_hot on the working tree). Its power runs 3.1 to 9.9 % under, most at fast_hot, where the model_power row has 0.07 point of margin. The model now carries the clock gate's current between bursts, 59 to 93 nA, which moved the fast_hot error from -10.6 to -9.9 %. In the cycle waveforms of an earlier fast_hot run the transistor macro also drew about 0.5 pC more at each burst's first clock edge than the model. We take the rest to be that charge and the comparator near its threshold, which the model does not carry, and did not test it further.

The model's records (make model_records, runs/model, commit 6784a16, before the clock gate's flop, the level trim and the gate's current in the model) regulate over the supply from 1.62 to 1.98 V at tt within 33 mV of the transistors, with every model row met at every supply, over the load from 0 to 2 uA (7.024 to 6.979 V), and through a train of 20 writes, each of which regulates with HV_OK.

## Known limits

- **Exposure in the timeout fault.** With no valid trip (a dead comparator, or VREF above the tap's range) the pump runs open loop, in every other period from 35 us into wake-up, until the sequencer stops it at 42.5 us and discharges HV a period later. In the CI run's timeout_fault bench HV peaked at 10.37 V at fast_hot (9.57 V at tt, 8.26 V at slow_cold), under the discharge switch's 10.5 V, the divider's MIM capacitors held at most 4.64 V, and no pump device saw more than 2.45 V from drain to source. A pump MIM capacitor still reached 6.21 V and stayed over its 5.0 V rating for 23.7 us at fast_hot (5.73 V and 18.3 us at tt, 4.94 V at slow_cold), against 6.61 V for 80.4 us in the CI run of 6784a16, before any stop existed. The pump's stage 3 and 4 MIM capacitors are single devices, and the one of stage 4 holds about 0.6 of HV, so they pass 5.0 V once HV passes about 8 V, about 20 us into wake-up at fast_hot. The latest valid first trip comes 38.1 us into wake-up at slow_cold_passives_low, so a stop by time alone cannot hold them, and the row timeout_mim stays in signoff/pending. With no load current and 8 pF, HV passes 10.5 V 26.5 us into wake-up at fast_hot, before the half rate (timeout_fault bench by `signoff sim` on commit 82329f7, before any stop existed). A user that can detect a missing trip sooner should drop EN.
- **Load and the pump's stop.** The stop at 42.5 us lies 4.4 us above the first trip at 7.0 V with 1 uA and 10 pF at slow_cold_passives_low (38.1 us into wake-up), and at that crossing the first trip at 7.25 V comes after the stop. A heavier load, or 7.25 V, at slow transistors, 1.62 V and -20 C can reach the stop before its first trip, and the sequencer then discharges HV and raises TIMEOUT.
- **TIMEOUT in its first period.** TIMEOUT rises one clock period after the sequencer enters its fault state. If EN falls inside that period, the pump is stopped and discharged but TIMEOUT stays low.
- **Floating capacitor plates.** An off segment of the divider's lower capacitor has its bottom plate floating near the tap's 1.2 V in regulation. Switching it on while HV is up would pull the tap about 44 mV low for about 100 us, which the sequencer avoids by changing the code only at an enable, when HV is discharged. After a long hold the plate leaks toward 0 V, and a discharge then pushes it below ground into its switch's drain junction. Neither case was simulated.
- **Drawn blocks not yet in the macro's benches.** The drawn comparator decides a 10 mV overdrive in 85.0, 117.7 and 56.0 ns at tt, slow_cold and fast_hot, against 46.7, 60.4 and 33.9 ns on its schematic and the comparator_delay row's 100 ns, because its output node carries 5.2 fF of wiring at about 5 ns a fF. The drawn clock driver's dead time is about twice its schematic's (1.42 against 0.65 ns at tt into the same load), mostly from the wiring on its two feedback delay nodes, and with it in the macro's benches the model's power at fast_hot came 11.1 % under the transistors'. With the drawn discharge switch alone in the macro's benches (CI run of f77bdb0) every row held but model_power, at -11.1 % at fast_hot, where the transistors' power over whole skip cycles moved from 27.16 to 27.53 uW and the model's stayed at 24.47 uW. With the drawn comparator the trip comes later, in some skip cycles after the clock gate has sampled CMP, so one more pump pulse passes and the ripple is larger than in the runs with its schematic. The three run as schematics in the macro's benches until they are mended and the model's power has more margin (signoff/pending).
- **Forward bias in a fast discharge.** Every stage of the pump sits in a p-well on its input over a deep n-well on its output, and the stage 6 PMOS drains sit in an n-well on HV. When the discharge switch pulls HV down, the stage nodes follow more slowly through the output switches and the ladder capacitors, so these junctions go forward. The timeout_fault bench prints the largest forward bias of each junction from the pump's stop to the end of its run, and the cycle bench from EN falling to the end of its run. The table gives the CI run's figures. A negative figure is a junction that stayed reverse biased. The extraction carries the well junctions as fixed capacitances, so the simulation shows no current through them. In silicon the forward junctions would conduct, carry part of the stage charge into HV and inject into the substrate, which a design that discharges faster than it must would make worse. The kit's PMOS model does carry the drain junctions, so the stage 6 drains conducted in the runs. A DC sweep of one stage 6 output switch alone at fast_hot, outside any make target, gave 1.8 mA at 1.2 V of forward bias. The discharge row allows 5 us, and HV falls in 0.43 to 0.82 us, so a slower discharge or one that also pulls the stage nodes down would relieve it. We have not built either.

| junction | anode over cathode | timeout, fast_hot | disable, tt | disable, slow_cold | disable, fast_hot |
|---|---|---|---|---|---|
| stage 1 well | VDD over s1 | -0.65 V | -0.72 V | -0.80 V | -0.62 V |
| stage 2 well | s1 over s2 | 0.78 V | 0.16 V | -0.15 V | 0.32 V |
| stage 3 well | s2 over s3 | 0.77 V | 0.00 V | 0.01 V | 0.24 V |
| stage 4 well | s3 over s4 | 1.28 V | 0.94 V | 0.73 V | 1.06 V |
| stage 5 well | s4 over s5 | 0.92 V | 1.00 V | 1.05 V | 0.91 V |
| stage 6 well | s5 over HV | 1.42 V | 1.61 V | 1.75 V | 1.41 V |
| stage 6 PMOS drain, branch a | a6 over HV | 0.92 V | 0.96 V | 1.02 V | 0.87 V |
| stage 6 PMOS drain, branch b | b6 over HV | 0.89 V | 0.96 V | 1.02 V | 0.87 V |

- **Minimum count.** The first valid trip must come after the minimum count of 42 clock periods, and a trip before it raises TIMEOUT. A CMP rise less than 40 periods (10.0 us) after wake-up starts falls inside the count, since CMP is sampled on a falling edge and acted on a rising edge later. The level trim moves both ends of the window. In the CI run a missing reference (VREF at 0 V) made CMP rise at most 9.65 us into wake-up (code 01, slow_cold), and raised TIMEOUT 10.37 us into wake-up, and with 8 pF on HV and no load current the first valid trip came 11.05 us into wake-up at the earliest (code 10, fast_hot). The count sits between the two at every code, and the clock may run from 3.5 % fast to 10 % slow before one end crosses it. Less load capacitance brings the first trip earlier, so HV needs 8 pF or more.
- **Resistor temperature coefficient.** The kit models the body of res_xhigh_po as a resistor whose value depends on its voltage, and ngspice drops the temperature coefficient of such a resistor. The divider ratio does not depend on it, since both legs are the same material, but the comparator's bias resistor keeps its 25 C value at -20 and 85 C. The crossings run (runs/crossings) lengthened that resistor by the kit's coefficients (by 12 % at slow_cold and by -13 % at fast_hot) and every comparator row held, with the delay at 64.5 ns at slow_cold.
- **Noise.** ngspice has no periodic noise analysis. Its devices are silent in a transient, so the noise of the clocked loop is an estimate from .noise (noise bench, run by `make datasheet` on commit 069c127). We first checked that the divider's resistors make noise there. A single divider unit gives 1.5 % of the noise of a plain resistor of its value at every corner, because the kit models its body as a resistor with a voltage-dependent value, which ngspice treats as a noiseless source. The bench therefore feeds the comparator through a plain 4 MOhm resistor, the two legs of the divider in parallel, and leaves the speed-up capacitors out, which overstates the divider's share. With the OTA held at its balance point, its output noise divided by its gain gives 185 uV rms at the tap at tt (187 uV at slow_cold, 202 uV at fast_hot), or 1.08 to 1.18 mV rms referred to HV. That is under 1 % of the ripple, so the regulated mean and ripple rows do not depend on it.
- **Regulation error.** The regulated level is taken untrimmed. It is set by the divider ratio (35 units, 6 in the lower leg, 0.157 % of systematic error from the substrate voltage coefficient), the comparator offset and the ripple's asymmetry. Over the ten mismatch samples at tt the mean lay between 7.006 and 7.075 V, with a comparator offset of at most -7.93 mV at the tap and a ratio error of at most 0.337 %.
- **Charge returned by the pump.** The middle stage returns 6.4 % (tt), 4.5 % (slow_cold) and 11.6 % (fast_hot) of its forward charge in the CI run, against the 5 % that we set as our own limit, mostly at the falling plate, where the output switch of the falling node conducts back until its node is a threshold below the stage output. It costs efficiency, not function, and the efficiency at 7.0 V is 49.4 % at slow_cold. Three recorded attempts are in runs/reverse_charge.
- **Well junctions.** The extraction carries the well junctions as area capacitances only. The kit's diode models put about 30 fF a stage more on the p-well junction, which the simulations leave out.
