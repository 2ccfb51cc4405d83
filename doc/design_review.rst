Design review
=============

The plan was reviewed before design work began, from the specification and the plan alone. Each reviewer worked concrete cases through it: ordinary operation, limits and mode changes, and budgets. All findings came from reading and hand arithmetic on the kit's model cards, and nothing was simulated then. The plan was fixed before any circuit was drawn, and no requirement was eased. A second reading of the fixed plan found two more cases (rows 14 and 15). Row 16 came up while the clock driver was designed.

The last column gives the bench or run that covers each row and its status in the current tree. The figures come from the whole sign-off run named in the README's results table, at tt, slow_cold and fast_hot with ten mismatch samples at tt. Extraction comes later and is listed in the sign-off pending list until then.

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
     - NMOS switches gated from the next stage through a control inverter. PMOS pair cross-coupled in the stage, and the stage 6 NMOS pair too.
     - open_loop and pump_stage benches, row function_tt. Open loop at slow_cold gives 0.768 of 7 VDD and function_tt is met. The pump_stage row is missed (44 to 79 % returned) and pending.
   * - 2
     - Stage 5 and 6 pump capacitors and the divider's upper capacitor would hold 5.3 to 6.1 V, past the 5.0 V range of the MIM model.
     - serious
     - Two series MIM capacitors of twice the value where a capacitor would see more than 5.0 V, middle node held by a high-value resistor. The divider's upper capacitor is split at the unit-15 node.
     - cycle bench, mim_max_v against the project row mim_stress. Met at every corner, largest 4.83 V at slow_cold.
   * - 3
     - The poly capacitance of the 28 MOhm divider lags the tap by about 3 us on a ramp, adding ripple and moving the mean.
     - serious
     - The capacitive divider dominates: Cup at least three times the upper leg's poly capacitance.
     - divider bench, hv_error_mv on a 0.5 V/us ramp (row divider_ramp), ripple row. Met at every corner, worst 11.6 mV at slow_cold.
   * - 4
     - At slow_cold the OTA output falls only to the tail node, so a standard inverter never outputs 1 and the loop never closes.
     - serious
     - Inverter PMOS an lvt copy of the mirror load, inverter NMOS long-channel at about half the load current.
     - comparator bench, rows comparator_above, comparator_below, comparator_high, comparator_low. Met at every corner, output high at least 98.3 % of VDD.
   * - 5
     - The wake-up budget left out the load line and the charge stored in the stages, so the least-current point takes 42 to 56 us at slow_cold.
     - serious
     - The sizing fits open-circuit voltage and output resistance at three corners from two load points and bounds the slow_cold wake-up estimate to 30 us and the fast_hot ripple estimate to 200 mV.
     - make rsm with its confirmation runs, wakeup row. Run recorded. The chosen point missed its own open-loop confirmation at slow_cold, so the pump keeps the start point. The wakeup row is met at every corner (worst 25.9 us).
   * - 6
     - A falling-edge flop ahead of the clock gate lets the pump run up to a period after the trip, so ripple reaches about 360 mV at fast_hot.
     - serious
     - CMP drives the enable of the kit clock gate directly. The flops serve arming, HV_OK and the fault checks only.
     - cycle bench, gate_latency_ns, ripple row. Ripple met at every corner (worst 144 mV at fast_hot). The gate stops the pump within half a clock period at tt.
   * - 7
     - With no valid trip the pump runs open loop and passes 10.5 V at fast_hot before the 100 us timeout.
     - serious
     - FAULT stops the pump and discharges HV. The exposure window before the timeout is a known limit for the datasheet.
     - mode-change bench with the comparator held off at fast_hot. Not built yet, pending.
   * - 8
     - With VREF at 0 V the sequencer arms and trips near 1 V, then reports HV_OK.
     - minor
     - A trip before the minimum count of cycles is a fault and raises TIMEOUT.
     - Sequencer logic in place. The mode-change bench and the sequencer bench are not built yet, pending.
   * - 9
     - The clock gate loads its enable only while CLK is low, so a clock stopped high leaves CLKP high in OFF.
     - minor
     - A kit and3 with EN and RST_N after the clock gate.
     - powerdown bench with the clock held high and held low. Met in the logic. The powerdown figure is 75 nA at fast_hot, met.
   * - 10
     - The clock driver's power was under-budgeted by a factor of about three.
     - minor
     - Budget written as C V f times the duty, about 35 uW in all.
     - power row. Met at tt, 30.7 uW for the whole macro.
   * - 11
     - Sixteen cycle runs of 120 s plus faults exceed the 30-minute aim of CI.
     - serious
     - One cycle run at most 70 s on one thread. Faults aim at short benches.
     - CI wall time printed by the CI script. The cycle run takes 79 to 95 s on one thread at tt, over the 70 s aim, and is pending after three attempts.
   * - 12
     - A mismatch row runs at the typical corner only, so one row could not hold the mean at the other corners.
     - serious
     - Two rows, the mean at every corner and the mean over ten mismatch samples at tt.
     - rows hv_mean and hv_mean_mismatch. Both rows met, the mismatch row at 6.990 to 7.029 V.
   * - 13
     - The g5v0d10v5 models hold the body bias to 5.5 V reverse, so an NMOS on the substrate in stages 5 and 6 is outside the model.
     - serious
     - Isolated p-wells over deep n-well from stage 2, each tied to its stage input.
     - cycle bench, vbs_reverse_max_v against the project row body_stress. Met at every corner, largest 1.98 V.
   * - 14
     - EN falling while the clock stops in the same instant leaves the sequencer in REGULATE, with HV_OK high and the comparator on. An EN low pulse between two clock edges is never seen.
     - serious
     - EN low or RST_N low clears every sequencer register at once, the EN synchroniser included. The powerdown bench starts each case from regulation and stops the clock together with EN.
     - powerdown bench. Fixed in the sequencer. The powerdown bench starts both cases from regulation.
   * - 15
     - A lower capacitor of Cup x 29/6 leaves the poly lag in place, so HV first regulates near 7.45 V and the mean over the first 20 us after HV_OK exceeds 7.3 V.
     - serious
     - The lower capacitor is reduced by the lag over the parallel leg resistance, counting the comparator's gate capacitance. The hv_mean_v window starts at HV_OK.
     - divider bench hv_error_mv, cycle bench hv_mean_v. Met. The divider ramp error is 3.9 mV at tt and the mean over the first 20 us after HV_OK is 7.01 V at tt.
   * - 16
     - The plan asks for every phase low with CLKP low. With both plates of a stage low the PMOS pair conducts backwards, so holding that state through a skip would drain HV. A two-phase driver built from inverter chains also cannot tell a held-low clock from its normal low half.
     - minor
     - We keep PH2 and PH2B high while CLKP is low, in skip mode and in power-down. No static current flows from a plate held high.
     - powerdown bench, clock held low. Met, 64 nA at fast_hot with the clock held low.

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
     - rows early_trip_fault and early_trip_hv_ok met at fast_hot. At tt and slow_cold HV_OK is raised, see the pending list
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
