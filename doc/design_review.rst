Design review
=============

The plan was reviewed before design work began, from the specification and the plan alone. Each reviewer worked concrete cases through it: ordinary operation, limits and mode changes, and budgets. All findings came from reading and hand arithmetic on the kit's model cards, and nothing was simulated then. The plan was fixed before any circuit was drawn, and no requirement was eased. A second reading of the fixed plan found two more cases (rows 14 and 15). Row 16 came up while the clock driver was designed.

The last column gives the bench or run that covers each row and its status in the current tree. The figures come from the whole sign-off run named in the README's results table, at tt, slow_cold and fast_hot with ten mismatch samples at tt, with the pump's extracted layout in every bench.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - 1
     - NMOS transfer switches gated straight from the next stage see about one stage gain of gate drive in the blocking phase and return charge. The PMOS gets too little gate drive, so the pump cannot reach 7 V.
     - serious
     - NMOS switches gated from the next stage through a control inverter, the stage 6 NMOS pair cross-coupled. The PMOS pair, first cross-coupled, now has control inverters too (row 17).
     - open_loop and pump_stage benches, row function_tt. Open loop at slow_cold gives 0.837 of 7 VDD and function_tt is met. The pump_stage row is missed (4.5 to 11.6 % returned) and out of reach after three recorded attempts (row 17).
   * - 2
     - Stage 5 and 6 pump capacitors and the divider's upper capacitor would hold 5.3 to 6.1 V, past the 5.0 V range of the MIM model.
     - serious
     - Two series MIM capacitors of twice the value where a capacitor would see more than 5.0 V, middle node held by a high-value resistor. The divider's upper capacitor is split at the unit-15 node.
     - cycle bench, mim_max_v against the project row mim_stress. Met at every corner, largest 4.50 V at fast_hot.
   * - 3
     - The poly capacitance of the 28 MOhm divider lags the tap by about 3 us on a ramp, adding ripple and moving the mean.
     - serious
     - The capacitive divider dominates: Cup at least three times the upper leg's poly capacitance.
     - divider bench, hv_error_mv on a 0.5 V/us ramp (row divider_ramp), ripple row. Met at every corner, worst -21.3 mV at fast_hot with the wider units of row 24.
   * - 4
     - At slow_cold the OTA output falls only to the tail node, so a standard inverter never outputs 1 and the loop never closes.
     - serious
     - Inverter PMOS an lvt copy of the mirror load, inverter NMOS long-channel at about half the load current.
     - comparator bench, rows comparator_above, comparator_below, comparator_high, comparator_low. Met at every corner, output high at least 98.3 % of VDD.
   * - 5
     - The wake-up budget left out the load line and the charge stored in the stages, so the least-current point takes 42 to 56 us at slow_cold.
     - serious
     - The sizing fits open-circuit voltage and output resistance at three corners from two load points and bounds the slow_cold wake-up estimate to 30 us and the fast_hot ripple estimate to 200 mV.
     - make rsm with its confirmation runs, wakeup row. Run recorded. The chosen points of all three runs missed their confirmation, so the pump keeps the start point (rows 18 and 28). The wakeup row is met at every corner (worst 27.4 us at slow_cold).
   * - 6
     - A falling-edge flop ahead of the clock gate lets the pump run up to a period after the trip, so ripple reaches about 360 mV at fast_hot.
     - serious
     - CMP drives the enable of the kit clock gate directly. The flops serve arming, HV_OK and the fault checks only.
     - cycle bench, gate_latency_ns, ripple row. Ripple met at every corner (worst 143 mV at fast_hot). The gate stops the pump within half a clock period at tt.
   * - 7
     - With no valid trip the pump runs open loop and passes 10.5 V at fast_hot before the 100 us timeout.
     - serious
     - FAULT stops the pump and discharges HV. The exposure window before the timeout is a known limit for the datasheet.
     - timeout_fault bench at fast_hot, rows timeout_time, timeout_stop and timeout_discharge. Met, TIMEOUT at 100.0 us and HV under 1.0 V 0.55 us later. The exposure is in row 22.
   * - 8
     - With VREF at 0 V the sequencer arms and trips near 1 V, then reports HV_OK.
     - minor
     - A trip before the minimum count of cycles is a fault and raises TIMEOUT. The count was 11.5 us (46 periods), since at tt and slow_cold the trip came after the first count of 5 us, and is 10.5 us (42 periods) with the balanced pump. It lies between the latest trip with VREF at 0 V and the earliest valid first trip (rows 26 and 34).
     - early_trip bench at every corner, rows early_trip_count and early_trip_hv_ok, and early_trip_fault at fast_hot. Met in the CI run, TIMEOUT 6.25 us (tt), 10.0 us (slow_cold) and 4.25 us (fast_hot) into wake-up with HV_OK low. Sequencer bench case VREF at 0 V, met.
   * - 9
     - The clock gate loads its enable only while CLK is low, so a clock stopped high leaves CLKP high in OFF.
     - minor
     - A kit and3 with EN and RST_N after the clock gate.
     - powerdown bench with the clock held high and held low. Met in the logic. The powerdown figure is 63.4 nA at fast_hot, met.
   * - 10
     - The clock driver's power was under-budgeted by a factor of about three.
     - minor
     - Budget written as C V f times the duty, about 35 uW in all.
     - power row. Met at tt, 21.4 uW for the whole macro.
   * - 11
     - Sixteen cycle runs of 120 s plus faults exceed the 30-minute aim of CI.
     - serious
     - One cycle run at most 70 s on one thread. Faults aim at short benches.
     - CI wall time printed by the CI script, 966 s. A cycle run on the extracted pump took 108 to 193 s on one thread in that run (from the file times of its run folders, the longer ones beside the model benches), over the 70 s aim, and is pending after three attempts.
   * - 12
     - A mismatch row runs at the typical corner only, so one row could not hold the mean at the other corners.
     - serious
     - Two rows, the mean at every corner and the mean over ten mismatch samples at tt.
     - rows hv_mean and hv_mean_mismatch. Both rows met, the mismatch row at 7.006 to 7.075 V.
   * - 13
     - The g5v0d10v5 models hold the body bias to 5.5 V reverse, so an NMOS on the substrate in stages 5 and 6 is outside the model.
     - serious
     - Isolated p-wells over deep n-well from stage 2, each tied to its stage input, and from stage 1 too since row 23.
     - cycle bench, vbs_reverse_max_v against the project row body_stress. Met at every corner, largest 1.75 V.
   * - 14
     - EN falling while the clock stops in the same instant leaves the sequencer in REGULATE, with HV_OK high and the comparator on. An EN low pulse between two clock edges is never seen.
     - serious
     - EN low or RST_N low clears every sequencer register at once, the EN synchroniser included. The powerdown bench starts each case from regulation and stops the clock together with EN.
     - powerdown bench and enable_restart bench. Fixed in the sequencer. The powerdown bench starts both cases from regulation, and the enable_restart row is met at fast_hot.
   * - 15
     - A lower capacitor of Cup x 29/6 leaves the poly lag in place, so HV first regulates near 7.45 V and the mean over the first 20 us after HV_OK exceeds 7.3 V.
     - serious
     - The lower capacitor is reduced by the lag over the parallel leg resistance, counting the comparator's gate capacitance. The hv_mean_v window starts at HV_OK.
     - divider bench hv_error_mv, cycle bench hv_mean_v. Met. The divider ramp error is 0.4 mV at tt and the mean over the first 20 us after HV_OK is 7.04 V at tt.
   * - 16
     - The plan asks for every phase low with CLKP low. With both plates of a stage low the PMOS pair conducts backwards, so holding that state through a skip would drain HV. A two-phase driver built from inverter chains also cannot tell a held-low clock from its normal low half.
     - minor
     - We keep PH2 and PH2B high while CLKP is low, in skip mode and in power-down. No static current flows from a plate held high.
     - powerdown bench, clock held low. Met at fast_hot, 63.4 nA for the worse of the two held states.

Mode-change benches
-------------------

Rows 7, 8 and 14 now have whole-macro benches with the sequencer in d_cosim, run at fast_hot. The figures below come from one run of each with ``signoff sim signoff/hvgen.toml BENCH --corner fast_hot --samples 0`` on the schematic netlists of the working tree. Times of the sequencer are taken from the start of wake-up, where PUMP_ALLOW rises 0.75 us after EN (two synchroniser flops and the state register).

.. list-table::
   :header-rows: 1
   :widths: 4 18 50 28

   * - #
     - Bench
     - Result at fast_hot
     - Status
   * - 7
     - timeout_fault
     - VREF above the tap's range. TIMEOUT 100.00 us after the start of wake-up (100.75 us after EN), pump clock stopped, HV under 1.0 V 0.47 us later.
     - rows timeout_time, timeout_stop and timeout_discharge met
   * - 8
     - early_trip
     - VREF at 0 V. The comparator trips at HV 2.14 V, 3.52 us into wake-up, TIMEOUT follows at 4.00 us and HV_OK stays low.
     - rows early_trip_fault and early_trip_hv_ok met at fast_hot. At tt and slow_cold HV_OK was raised with the first minimum count of 5 us. With 11.5 us the rows hold at every corner (row 8)
   * - 14
     - enable_restart
     - EN low for one clock period at 5.1 us. HV is 0.03 V when EN returns, the next trip comes at 6.99 V and HV_OK follows 16.4 us after the return, with no TIMEOUT.
     - row enable_restart met

The open-loop run also gives the exposure before the timeout, for the datasheet. None of these figures has a row.

.. list-table::
   :header-rows: 1

   * - Figure
     - Peak
     - Time above the rating
   * - HV
     - 11.21 V
     - 53.9 us above 10.5 V
   * - MIM capacitor
     - 6.65 V
     - 80.9 us above 5.0 V
   * - g5v0d10v5 Vds
     - 2.74 V
     - 0 us above 10.5 V

Review of the first landing
---------------------------

The first landing was read as at a design review, from its netlists, benches and the waveforms of a clean-clone CI run. Each finding below has a fix and a run that covers it. Rows 23 to 25 came up while the fixes were made. The figures name their runs. "CI run" means the whole run named in the README's results table, on the extracted pump.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Finding
     - Severity
     - Fix
     - Covered by, status
   * - 17
     - Charge recirculates in every stage. The pump_stage bench returned 44 to 79 % of the forward charge. While both plates of a stage are low in the dead time, the output PMOS pair conducts backwards with its gates on the low partner node, and the input NMOS of the charged node feeds the node that has just fallen.
     - serious
     - A control inverter on each output switch gate (own node in, rails on the stage output and the partner node), the input switch's control inverter with its low rail on the partner, and a dead time of 0.6 to 1.1 ns in place of 3 ns, since the output switches no longer need it. With both plates high the input switches' control inverters fight and return more charge, which was the cause of the earlier stage 1 collapse. Seven attempts are in the design failures.
     - pump_stage bench (reverse_charge, clock_dead_time), open_loop bench (efficiency_pct). At tt on the schematic the returned charge fell from 60 to 10.4 %, and the efficiency at 7 V rose from 31.8 to 49.7 % (one open_loop run each). reverse_charge stayed missed on the extracted pump (15.8, 12.5 and 24.4 % at tt, slow_cold and fast_hot in the CI run of 5ce1158). With the input switches turned off by their partner (row 29) it is 6.4, 4.5 and 11.6 % in the CI run, out of reach after three recorded attempts (runs/reverse_charge).
   * - 18
     - The sizing's choice was not the pump in cells/, and most of its runs had not settled.
     - serious
     - A second run with Wp 4 to 12 um and Tclk 100 to 250 ns, runs that continue from their own end state and start from the centre's settled state, 1 pF on HV in the open-loop runs, and the wake-up and ripple estimates calibrated against one cycle run each at the centre (factors 1.66 and 0.45). The method is in the document Response-surface sizing of the pump.
     - make rsm (runs/rsm). 144 of 150 design cases settled. The choice (Wn 8, Wp 12 um, 1.23 pF, 228 ns) missed its confirmation again, since ten design cases and the confirmation at tt ran with the pump's two branches unequal (row 25). The pump keeps Wn = Wp = 4 um, 1 pF and 250 ns, which the CI run regulates at every corner. The third run is row 28.
   * - 19
     - The pump carried 12 % of each MIM capacitance as its met3 bottom plate, about ten times the kit's figure.
     - moderate
     - The kit's extraction figures (12.4 aF/um2 and 41 aF/um) until the layout existed, then the extracted layout.
     - Pump layout extraction. The phases carry 47 to 78 fF each to VSS with their tracks, against 360 to 600 fF a phase in the old estimate.
   * - 20
     - HV started at -0.58 V, since the 1 uA load was on before the macro and DISCH was 0 at the operating point.
     - moderate
     - The load follows EN. The buffered sequencer outputs start from their reset values, because the d_cosim outputs read 0 at the operating point.
     - cycle bench, row hv_reset (within 0.1 V of 0). Met at every corner in the CI run, within 0.5 uV of 0.
   * - 21
     - ngspice drops the temperature coefficient of res_xhigh_po, so the comparator's bias current does not move with temperature.
     - moderate
     - The crossings run scales the bias resistor by the kit's coefficient (-2.47e-3 per K at 2 kOhm per square) at both temperature ends. A known limit for the datasheet.
     - make crossings (runs/crossings). With the scaled resistor the comparator gives 64.5 ns at slow_cold and 31.1 ns at fast_hot, off current at most 4.3 nA, output high at least 98 % of VDD. All rows hold.
   * - 22
     - The MIM capacitors hold more than 5.0 V outside regulation, 5.37 V open loop at slow_cold and 5.91 V at tt.
     - moderate
     - The timeout_fault bench prints the exposure before the 100 us timeout. A known limit for the datasheet.
     - timeout_fault bench at fast_hot. In the CI run HV peaks at 10.98 V and stays above 10.5 V for 62.9 us, a MIM capacitor holds up to 6.53 V and stays above 5.0 V for 81.7 us, and no Vds exceeds 10.5 V, before the timeout stops the pump.
   * - 23
     - Stage 1's NMOS sat on the substrate with their sources at VDD. At slow_cold the body effect left the stage in two states, one with half the gain, and the sizing runs there never settled.
     - serious
     - Stage 1 sits in an isolated p-well on VDD like the other stages.
     - One open-loop run at the sizing's centre at slow_cold and 2.25 uA settled at 8.39 V. The body_stress row is met, at most 1.75 V in the CI run.
   * - 24
     - The divider's worst of ten mismatch samples gave a ratio error of +0.54 %.
     - moderate
     - Units 0.69 um wide. The larger poly capacitance needs Cup = 4.0 pF, so HV carries 3.8 pF of divider.
     - divider_ratio_mismatch row, ten samples at tt. Met in the CI run, worst +0.34 % (sample 3). Wake-up at tt is 18.0 us, inside the 20 us stretch row.
   * - 25
     - In open-loop runs from some presets the pump's two branches settle unequal, with HV lower at light load than at heavy load. It showed in ten design runs of the second sizing run (of its 150 design cases), mostly with Wp = 12 um or Wn = 8 um, and at the chosen point at tt, also with 10 pF on HV.
     - serious
     - Found and removed, row 29.
     - branch_balance row, met at every corner in the CI run.

Found while the model and the sequencer's benches were built
------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Finding
     - Severity
     - Fix
     - Covered by, status
   * - 26
     - The minimum count leaves a narrow window. A missing reference trips up to 9.3 us into wake-up (slow_cold), and a valid first trip comes 14.7 us in at fast_hot with 1 uA and 10 pF, but earlier with less load. In the model with the fast_hot parameters, 7 pF and no load current put the first valid trip at 10.8 us, inside the count, and the sequencer raised TIMEOUT.
     - moderate
     - None in the design. The datasheet asks for about 8 pF or more on HV.
     - early_trip rows at every corner, sequencer bench. Model runs with the fast_hot parameters, one for each load capacitance, outside any make target.
   * - 27
     - The pump's load line bends near 8 V. With HV held, the pump delivers 8.8 uA at 1 V and 6.6 uA at 7 V at tt, while the line through the 0.5 and 2 uA points promises up to twice that at low HV. A model built on that line alone woke up in 8.3 us against 18.0 us on transistors. The same line fed the sizing's wake-up estimate, which is why its calibration factor came out at 1.66.
     - moderate
     - The model takes a second line from HV held at half the target and at the target, and pumps the lower of the two.
     - model bench, row model_agreement. Met at every corner in the CI run (worst 0.051 V at slow_cold). The model is refitted in row 34.

Review of the drawn pump, the model and the datasheet
-----------------------------------------------------

The landed tree was read again as at a design review, with a clean-clone CI run, the waveforms of its cycle runs, its sizing tables and its extracted netlists. Each finding has a fix or an explanation and the run that covers it. "CI run" means the whole run named in the README's results table.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Finding
     - Severity
     - Fix
     - Covered by, status
   * - 28
     - The surface chose a degenerate point. The second run's fits of HV at two loads predicted Rout 0.0001 MOhm and a current limit of 15 mA at tt, and only slow_cold's wake-up and fast_hot's ripple were bounded. The leave-one-out error of HV at tt was larger than the difference between the two loads, so even the sign of Rout was not set by the fit.
     - serious
     - Runs screened for settling and branch balance. Voc and the log of the conductance fitted at each corner in Wn, Wp, Cpump and the clock frequency, with the leave-one-out error of every figure. Rout at least 0.3 of the ideal ladder's N / (2 f C) and its leave-one-out error under a third of it. Wake-up at most 20 us and ripple at most 150 mV at every corner, the ripple with half a period more of stop latency (Design failures, No feasible point in the third sizing run).
     - runs/rsm. All 150 design cases settled balanced. The leave-one-out error of Rout is 6, 29 and 7 % of its value at tt, slow_cold and fast_hot. The choice (Wn 2, Wp 12 um, 0.7 pF, 122 ns, fast_hot ripple binding) held 31 of 33 figures within their leave-one-out errors and missed two at tt, so it is not confirmed and the pump keeps the start point. Pending as rsm_third_run.
   * - 29
     - Ten design runs settled with the pump's branches unequal, the cause unknown, and the settle test watched only HV.
     - serious
     - The mechanism is in the design failures (Unequal branches in the sizing runs): a wide input switch held its own node and so its own gate, and the branches, which share only the stage outputs, stayed a stage apart. The input switch's control inverter now takes its input from the stage output and switches by its rails, the output switch's inverter PMOS is railed on the next stage's node, and a 0.5 pF MIM ladder joins the stage outputs. The sizing's runs record the branch difference.
     - branch_balance bench, three copies of the pump core from a symmetric start and 1 V apart either way, project row branch_balance (50 mV) at every corner. Met in the CI run at every corner, at most 0.57 mV (fast_hot). The pump before the change stayed 0.52 and 0.60 V apart from those starts at tt.
   * - 30
     - The extraction counts each MIM twice where metal4 covers metal3, about 44 fF beside each 1 pF MIM, so every extracted figure of the pump is slightly optimistic.
     - moderate
     - A tool row in signoff/pending with the measured effect. The pump_core_no_overlap bench runs the open-loop deck on the extracted netlist with those capacitors removed, with its own row beside open_loop.
     - hv_pump configuration, rows open_loop and open_loop_no_overlap. On the redrawn pump 22 capacitors of 1345 fF in all, and 9.112 V against 9.061 V at slow_cold (hv_pump configuration in the CI run).
   * - 31
     - The layout fault opened every branch at once, so any net count caught it, and no fault guarded the high-voltage spacings.
     - moderate
     - Two more planted faults: crossed_spines moves one branch of stage 1 onto the wrong spines with the same device and net counts, and near_drive_well puts the drive PMOS 3.55 um from their deep n-well.
     - hv_pump configuration, faults. crossed_spines and missing_node_via caught by LVS, near_drive_well by DRC (Magic's nwell.7), in the CI run.
   * - 32
     - About 30 % of the 28 942 um2 floorplan held almost nothing, the four clock tracks carried 46.9 to 77.7 fF to VSS, and the layout script repeated the sizes of the schematic.
     - moderate
     - The pump drawn again. The script reads Wn, Wp, Cpump and the ladder capacitance from the .subckt line, each clock stays on one side of the row, and an n-well on HV under the second pair's tracks evens their loads.
     - 21 522 um2 with the ladder. The four tracks carry 35.5 to 37.1 fF to VSS, project row clock_load_spread (10 %), 4.7 % (hv_pump configuration in the CI run). Drawn clean and matching at six sizes across the sizing's cube, outside any make target.
   * - 33
     - When the discharge switch pulls HV down, the stage nodes hold their charge, so a p-well can stand above its deep n-well and the stage 6 drains above HV, which the extraction cannot show as current.
     - moderate
     - The timeout_fault and cycle benches print the largest forward bias of every well and of the stage 6 drains while HV falls. The ladder pulls each stage node down with HV. What remains is a known limit in the datasheet.
     - timeout_fault bench at fast_hot and cycle bench at every corner, figures forward_max_v. Not mended. In the CI run up to 1.42 V (stage 6 well, timeout at fast_hot) and 1.75 V (stage 6 well, disable at slow_cold), a known limit in the datasheet with every figure.
   * - 34
     - The model assumed the stages' stored charge (2 N Cpump / 3) and used one comparator delay for both edges, its regulated mean could not tell a wrong load line, and its ripple and power were 23 to 27 % and 7 to 10 % under the transistors' with no limit.
     - moderate
     - The model bench measures the stored capacitance from a step of the held HV with the pump stopped, uses the measured falling delay, checks the pump against HV held at 5 V, and prints the model's wake-up, ripple and power against the transistors'. The 8 pF minimum load is confirmed on transistors at fast_hot with no load current.
     - model bench, project rows model_wakeup and model_power (10 %) and model_ripple (25 %) at every corner, met in the CI run (worst -5.4 % wake-up at tt, -9.1 % power at fast_hot, -15.0 % ripple at slow_cold). first_trip bench at fast_hot with 8 pF and no load, rows first_trip_count and first_trip_valid, and runs/model.
   * - 35
     - Stale texts: the reverse_charge reason quoted schematic figures only, the datasheet's model table named a CI run it did not come from, the sizing document and the README gave old counts, and a row judged at one corner read as a worst.
     - minor
     - Each figure corrected and named by its run. Rows judged at one corner say so in the results tables.
     - README, datasheet, runs/ and signoff/pending as of the CI run.

Review of the sequencer, the clock gate and the flow
----------------------------------------------------

The sequencer's RTL, its benches, the flow and the macro's top level were read again, and the sequencer bench, the reset test and the flow were run on a clone. Each finding has a bench or test. Rows 42 and 43 came from the fault state and the level trim added with the fixes, and rows 44 to 46 from the first drawings of the comparator, the clock driver and the discharge switch. "CI run" means the whole run named in the README's results table.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Finding
     - Severity
     - Fix
     - Covered by, status
   * - 36
     - CMP reached the enable of the kit's latch clock gate through the and2b alone. A trip near a rising edge of CLK could leave the latch deciding late and send a late or runt edge into the clock driver, and in skip mode CMP moves every few periods.
     - serious
     - A kit flop on the falling edge of CLK (dfrtn) takes CMP ahead of the and2b, so the latch's enable moves only while the latch is open, with half a period to settle. The gate is its own block, hv_clock_gate. A trip can cost one pump pulse more.
     - gate_window bench at every corner: CMP's edges stepped in 10 ps from 400 ps before to 200 ps after each edge of CLK, with the extracted pump as load. Rows gate_clkp_high, gate_clkp_low, gate_phase_high, gate_phase_low, gate_phase_overlap, gate_settle and gate_settle_added, all met in the CI run: the shortest CLKP pulse was 99.98 % and the shortest phase pulse 99.03 % of the half period, no phases overlapped, and CLKP settled at most 0.40 ns after CLK with 0.64 ps added by the sweeps. The earlier direct path delays CLKP's edge by 46.5 ps at tt in the same bench (planted fault direct_comparator).
   * - 37
     - An EN low pulse inside one CLK-high phase restarted the pump during the discharge, since the and3 after the gate took raw EN and the latch still held 1.
     - serious
     - The gate's output is cut by an and2 with PUMP_ALLOW, which EN or RST_N low clears at once and which is set only on a falling clock edge after the synchroniser. PUMP_ALLOW moves on the falling edge, where the gated clock is low, so it never shortens a pulse.
     - Sequencer bench cases with EN low for 50 ns inside a pump pulse in WAKE and in REGULATE, no pump clock edge until the restart. logic_bench, met in the CI run.
   * - 38
     - The arming rule was untested. A sequencer that tripped on any high sample passed every check, since the model's comparator could never be high at wake-up.
     - serious
     - Bench cases with CMP held high at and after wake-up, from a third model whose comparator reads high from its enable on. They showed that the sequencer armed on the comparator's off state (Design failures, Clock gate, sequencer and level trim), and a sample taken with CMP_EN low now reads high. A second planted sequencer fault breaks the rule.
     - logic_bench, met in the CI run. Fault broken_arming caught by logic_bench in the CI run.
   * - 39
     - The reset test looked for unknown outputs only, so a known but wrong reset value passed.
     - moderate
     - The reset test compares every output with its reset value in reset: pump and comparator off, discharge on, HV_OK and TIMEOUT low, RAISE at code 00.
     - Row logic_reset_values, no wrong value in 576 checks in the CI run.
   * - 40
     - TIMEOUT was cleared by the EN fall with which a controller reacts to it. With CLK stopped and EN high the sequencer waited in wake-up with no timeout, and the datasheet gave neither the clock requirement nor the start delay right.
     - moderate
     - TIMEOUT is held from its rise to the second clock edge after EN rises, or to RST_N low. The fault state still clears on EN low, so the comparator is off and the discharge on in power-down. TIMEOUT rises one period after the sequencer enters FAULT, so an EN fall inside that period leaves it low. The datasheet states that CLK must run while EN is high, gives the counts in clock periods with the clock's tolerance and corrects the start delay.
     - Sequencer bench cases for TIMEOUT held with the clock running and held, cleared at the second edge after EN rises and at once by RST_N low. logic_bench, met in the CI run.
   * - 41
     - The flow does not time the clock gate. Its cells sit outside the hardened sequencer, so the PUMP_ENABLE budget is argued by hand, and the printed worst setup slack is the margin against the constraints' own 10 ns bound on CMP, not a clock path.
     - moderate
     - Open. It closes when the macro is assembled and the gate is placed and timed with the sequencer.
     - None yet.
   * - 42
     - In the timeout fault at fast_hot HV reached 11.08 V and stayed over 10.5 V for 61.8 us, over the discharge switch's drain-source rating, and a pump MIM capacitor held 6.61 V (CI run of 6784a16). The stress rows counted only the pump.
     - serious
     - With no valid trip the sequencer pumps in every other period from 35 us (140 periods), where the open-loop HV at fast_hot turns to settle under 10.5 V, stops the pump at 42.5 us (170 periods, row 47) and turns the discharge on a period later. TIMEOUT still rises at 100 us. The timeout_fault bench runs at every corner and prints the discharge switch's drain-source voltage and the divider's MIM voltages too.
     - timeout_fault bench at every corner, rows timeout_discharge_vds, timeout_divider_mim, timeout_mim, timeout_vds, timeout_vgs, timeout_vgd and timeout_body. In the CI run TIMEOUT rose 99.875 us into wake-up at every corner, HV peaked at 10.37 V at fast_hot, the divider's MIM capacitors at 4.64 V and the pump's drain-source voltages at 2.45 V. A pump MIM capacitor reached 6.21 V and stayed over 5.0 V for 23.7 us at fast_hot, against 80.4 us before. The pump's stage 3 and 4 MIM capacitors pass 5.0 V about 20 us into wake-up at fast_hot, before the latest valid trip, so no stop by time holds them, and timeout_mim stays in signoff/pending with its figures. With no load current and 8 pF HV passes 10.5 V 26.5 us into wake-up at fast_hot, before the half rate (timeout_fault bench by `signoff sim` on commit 82329f7).
   * - 43
     - The level trim moves both ends of the minimum count's window: a trip with VREF at 0 V comes latest at 7.25 V, where the tap is the smallest share of HV, and the first valid trip earliest at 6.5 V.
     - moderate
     - The fixed count of 42 periods (10.5 us) still lies between the two, so the count does not follow the code.
     - early_trip bench at code 01 and first_trip bench at code 10 at slow_cold and fast_hot, rows early_trip_count_high, first_trip_count_low and first_trip_valid_low. In the CI run CMP rose at most 9.65 us into wake-up with VREF at 0 V (TIMEOUT at 10.37 us, code 01, slow_cold), and the first valid trip came at the earliest 11.05 us into wake-up (code 10, fast_hot). A CMP rise counts as valid from 40 periods (10.0 us) after the start of wake-up.
   * - 44
     - The drawn comparator's output node carries 5.2 fF of wiring, and it decides a 10 mV overdrive in 117.7 ns at slow_cold, over the comparator_delay row's 100 ns.
     - moderate
     - Open. The macro's benches simulate the comparator's schematic until it is faster, for example with more bias current, and signoff/pending lists it.
     - hv_comp configuration (SIGNOFF PASS on its own rows) and the comparator bench on the extracted comparator.
   * - 45
     - The drawn clock driver's dead time is about twice the schematic's, from the wiring on its feedback delay nodes, and with it in the macro's benches the model's power at fast_hot came 11.1 % under the transistors'.
     - moderate
     - Open. The macro's benches simulate the driver's schematic, and signoff/pending lists it.
     - hv_clkgen configuration (SIGNOFF PASS, row driver_dead_time) and a model bench run at fast_hot with the drawn driver.
   * - 46
     - The model_power row held at fast_hot with 0.07 point of margin. With the drawn discharge switch in the macro's benches the transistors' power over whole skip cycles moved from 27.16 to 27.53 uW, and the row failed at -11.1 %.
     - moderate
     - Open. The macro's benches keep the switch's schematic until the model carries the rest of the transistors' power between and at the start of bursts.
     - model bench at fast_hot, CI run of f77bdb0, and signoff/pending.
   * - 47
     - At ss, 1.62 V, -20 C with low-value passives the 35 us stop preceded the first trip, so the macro never regulated.
     - serious
     - Pump at half rate from 35 us, stop at 42.5 us.
     - hvgen_crossing rows function and hv_mean.
   * - 48
     - The documented ripple came from the comparator's schematic, but the drawn comparator trips later and lets one more pulse pass in some skip cycles.
     - moderate
     - The documents say so beside each ripple figure.
     - None, documents only.
