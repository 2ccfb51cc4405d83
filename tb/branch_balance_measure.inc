* Included in the deck's control block after the run. The deck sets
* balance_starts to the names of its pump copies (instance x<name>, output
* hv_<name>) and t_stop. Each branch is averaged over the last 2 us, a whole
* number of clock periods for any period that divides 1 us.

let balance_to = t_stop
let balance_from = t_stop - 2u
let balance_mv = -1
let balance_found = 0
foreach start $balance_starts
  let start_mv = -1
  foreach k 1 2 3 4 5 6
    * A failed measure keeps the value it had, so each starts at a marker.
    let mean_a = -1e3
    let mean_b = -1e3
    meas tran mean_a avg v(x{$start}.a{$k}) from=$&balance_from to=$&balance_to
    meas tran mean_b avg v(x{$start}.b{$k}) from=$&balance_from to=$&balance_to
    if mean_a < -1e2 or mean_b < -1e2
      echo "branch_balance: a measure of {$start} stage {$k} failed"
      quit 1
    end
    let stage_mv = abs(mean_a - mean_b) * 1e3
    if stage_mv > start_mv
      let start_mv = stage_mv
    end
  end
  let hv_mean = -1e3
  meas tran hv_mean avg v(hv_{$start}) from=$&balance_from to=$&balance_to
  if hv_mean < -1e2
    echo "branch_balance: the output measure of {$start} failed"
    quit 1
  end
  echo "balance_{$start}_mv = $&start_mv"
  echo "hv_{$start}_v = $&hv_mean"
  if start_mv > balance_mv
    let balance_mv = start_mv
  end
  let balance_found = balance_found + 1
end

* FIGURES
if balance_found < 3
  echo "branch_balance: fewer than three starts"
  quit 1
end
echo "balance_mv = $&balance_mv"
