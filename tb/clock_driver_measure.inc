* Included inside the clock_driver bench's control block after its run. The
* deck sets the csparams tclk, t_stop and supply and the vectors clock (CLKP),
* phase1 and phase2.

* INPUTS
* A failed measure would keep an old value, so every input is checked first.
foreach name tclk t_stop supply clock phase1 phase2
  let found = 0
  let found = length({$name})
  if found = 0
    echo "clock_driver: input {$name} not set"
    quit 1
  end
end
if vecmax(time) < t_stop - 1n
  echo "clock_driver: the run ends before t_stop"
  quit 1
end

* WINDOW
* The last four clock periods, after the start has settled.
let t_end = t_stop
let t_start = t_stop - 4 * tclk

* DEAD TIME
* Both phases low, split by the level of CLKP: with CLKP high the gap runs
* from the fall of phase 2 to the rise of phase 1, with CLKP low the other way.
let half = supply / 2
let both_low = (phase1 lt half) * (phase2 lt half)
let both_high = (phase1 gt half) * (phase2 gt half)
let low_before_1 = both_low * (clock gt half)
let low_before_2 = both_low * (clock le half)
let low_time = -1
let high_time = -1
let low_time_1 = -1
let low_time_2 = -1
meas tran low_time integ both_low from=$&t_start to=$&t_end
meas tran high_time integ both_high from=$&t_start to=$&t_end
meas tran low_time_1 integ low_before_1 from=$&t_start to=$&t_end
meas tran low_time_2 integ low_before_2 from=$&t_start to=$&t_end
if low_time < 0 or high_time < 0 or low_time_1 < 0 or low_time_2 < 0
  echo "clock_driver: a measure failed"
  quit 1
end

* Every period needs both phases high at some point, or the gaps are not
* dead times between phase changes.
let high_1 = -1
let high_2 = -1
meas tran high_1 integ phase1 from=$&t_start to=$&t_end
meas tran high_2 integ phase2 from=$&t_start to=$&t_end
if high_1 < 4 * tclk * supply * 0.2 or high_2 < 4 * tclk * supply * 0.2
  echo "clock_driver: a phase does not switch"
  quit 1
end

* FIGURES
let dead_time = low_time / 8 * 1e9
let dead_before_1 = low_time_1 / 4 * 1e9
let dead_before_2 = low_time_2 / 4 * 1e9
let overlap = high_time / 8 * 1e9
echo "dead_time_ns = $&dead_time"
echo "dead_before_ph1_ns = $&dead_before_1"
echo "dead_before_ph2_ns = $&dead_before_2"
echo "overlap_ns = $&overlap"
