* Included inside the pump_stage bench's control block after its run. The
* deck sets the csparams tclk, t_stop and supply and the vectors n_a, n_b,
* p_a and p_b (switch current magnitudes), stage_in, stage_out, node_a,
* node_b, phase1 and phase2.

* INPUTS
* A failed measure would keep an old value, so every input is checked first.
foreach name tclk t_stop supply n_a n_b p_a p_b stage_in stage_out node_a node_b phase1 phase2
  let found = 0
  let found = length({$name})
  if found = 0
    echo "pump_stage: input {$name} not set"
    quit 1
  end
end
if vecmax(time) < t_stop - 1n
  echo "pump_stage: the run ends before t_stop"
  quit 1
end

* DIRECTIONS
* The sign of the kit's drain current follows the device's own mode, so the
* direction is taken from the terminal voltages. A channel conducts from its
* higher terminal to its lower one, resolved here to 1 uV.
let in_a_difference = stage_in - node_a
let in_a = (1 + in_a_difference / (abs(in_a_difference) + 1e-6)) / 2
let in_b_difference = stage_in - node_b
let in_b = (1 + in_b_difference / (abs(in_b_difference) + 1e-6)) / 2
let out_a_difference = node_a - stage_out
let out_a = (1 + out_a_difference / (abs(out_a_difference) + 1e-6)) / 2
let out_b_difference = node_b - stage_out
let out_b = (1 + out_b_difference / (abs(out_b_difference) + 1e-6)) / 2
let forward = n_a * in_a + n_b * in_b + p_a * out_a + p_b * out_b
let returned = n_a * (1 - in_a) + n_b * (1 - in_b) + p_a * (1 - out_a) + p_b * (1 - out_b)

* WINDOW
* The last four clock periods, after the preset has settled.
let t_end = t_stop
let t_start = t_stop - 4 * tclk
let charge_forward = -1
let charge_returned = -1
meas tran charge_forward integ forward from=$&t_start to=$&t_end
meas tran charge_returned integ returned from=$&t_start to=$&t_end

* DEAD TIME
* Mean time with both phases low, and with both high, over the eight phase
* changes of the window.
let half = supply / 2
let both_low = (phase1 lt half) * (phase2 lt half)
let both_high = (phase1 gt half) * (phase2 gt half)
let low_time = -1
let high_time = -1
meas tran low_time integ both_low from=$&t_start to=$&t_end
meas tran high_time integ both_high from=$&t_start to=$&t_end
if charge_forward <= 0 or charge_returned < 0 or low_time < 0 or high_time < 0
  echo "pump_stage: a measure failed"
  quit 1
end

* FIGURES
let returned_pct = 100 * charge_returned / charge_forward
let forward_pc = charge_forward / 4 * 1e12
let dead_time = low_time / 8 * 1e9
let overlap = high_time / 8 * 1e9
echo "returned_pct = $&returned_pct"
echo "forward_pc_per_cycle = $&forward_pc"
echo "dead_time_ns = $&dead_time"
echo "overlap_ns = $&overlap"
