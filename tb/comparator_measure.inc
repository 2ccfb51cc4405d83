* Included after the deck's own control block. The deck sets the csparams
* supply, reference, step, t_enable, t_below, t_above, t_ramp and ramp, and
* saves v(vtap), v(cmp), v(xcomp.mirror), v(xcomp.tail), i(vdd_comp), the
* comparator's supply source, and i(vprobe_tap), the probe's tap source.

.control

* INPUTS
* A failed measure would keep an old value, so every input is checked first.
foreach name supply reference step t_enable t_below t_above t_ramp ramp
  let found = 0
  let found = length({$name})
  if found = 0
    echo "comparator: csparam {$name} not set"
    quit 1
  end
end
foreach node vtap cmp xcomp.mirror xcomp.tail
  let found = 0
  let found = length(v({$node}))
  if found = 0
    echo "comparator: v({$node}) not saved"
    quit 1
  end
end
foreach source vdd_comp vprobe_tap
  let found = 0
  let found = length(i({$source}))
  if found = 0
    echo "comparator: i({$source}) not saved"
    quit 1
  end
end
if vecmax(time) < t_ramp + 2 * ramp - 1n
  echo "comparator: the run ends before the second ramp"
  quit 1
end

let half = supply / 2
let ok = 1

* POWER-DOWN
* The tap sits above VREF, so only the clamp holds CMP low.
let t_from = t_enable - 1u
meas tran off_current avg i(vdd_comp) from=$&t_from to=$&t_enable
meas tran off_cmp_max max v(cmp) from=$&t_from to=$&t_enable

* DECISIONS AND LEVELS
let t_from = t_below - 1u
meas tran high_level avg v(cmp) from=$&t_from to=$&t_below
meas tran on_current_high avg i(vdd_comp) from=$&t_from to=$&t_below
let t_from = t_above - 1u
meas tran low_level avg v(cmp) from=$&t_from to=$&t_above
meas tran on_current_low avg i(vdd_comp) from=$&t_from to=$&t_above

* HEADROOM
* With the tap below VREF the mirror node sits lowest and the tail highest.
let gap = v(xcomp.mirror) - v(xcomp.tail)
meas tran headroom min gap from=$&t_from to=$&t_above

* DELAY
* From the tap crossing VREF to CMP at half the supply, both edges.
let t_cross_fall = -1
let t_cross_rise = -1
let t_cmp_fall = -1
let t_cmp_rise = -1
meas tran t_cross_fall when v(vtap)=$&reference fall=1 from=$&t_below
meas tran t_cmp_fall when v(cmp)=$&half fall=1 from=$&t_below
meas tran t_cross_rise when v(vtap)=$&reference rise=1 from=$&t_above
meas tran t_cmp_rise when v(cmp)=$&half rise=1 from=$&t_above
if t_cross_rise < 0 or t_cross_fall < 0
  echo "comparator: the tap step is missing"
  let ok = 0
end

* THRESHOLD
* Ramps of 10 mV/us down and up over 100 mV either side of VREF. The delay
* shifts the two trips apart by about 1 mV, and their mean cancels it.
let t_trip_fall = -1
let t_trip_rise = -1
meas tran t_trip_fall when v(cmp)=$&half fall=1 from=$&t_ramp
let t_from = t_ramp + ramp
meas tran t_trip_rise when v(cmp)=$&half rise=1 from=$&t_from
if t_trip_fall < 0 or t_trip_rise < 0
  echo "comparator: no trip on the slow ramps"
  let ok = 0
else
  meas tran tap_fall find v(vtap) at=$&t_trip_fall
  meas tran tap_rise find v(vtap) at=$&t_trip_rise
  let threshold_mv = 1e3 * ((tap_fall + tap_rise) / 2 - reference)
  echo "threshold_mv = $&threshold_mv"
end

* INPUT CAPACITANCE
let t_to = t_above + 1u
meas tran probe_charge integ i(vprobe_tap) from=$&t_above to=$&t_to

* FIGURES
let cmp_above = 0
if high_level > half
  let cmp_above = 1
end
let cmp_below = 0
if low_level < half
  let cmp_below = 1
end
let off_cmp_low = 0
if off_cmp_max < 0.1 * supply
  let off_cmp_low = 1
end
let high_pct = 100 * high_level / supply
let low_pct = 100 * low_level / supply
let off_current_na = -1e9 * off_current
* The larger of the two states
let on_current_ua = -1e6 * on_current_high
if on_current_low < on_current_high
  let on_current_ua = -1e6 * on_current_low
end
let headroom_mv = 1e3 * headroom
let input_ff = -1e15 * probe_charge / (2 * step)
echo "cmp_above = $&cmp_above"
echo "cmp_below = $&cmp_below"
echo "high_pct = $&high_pct"
echo "low_pct = $&low_pct"
echo "off_current_na = $&off_current_na"
echo "off_cmp_low = $&off_cmp_low"
echo "on_current_ua = $&on_current_ua"
echo "headroom_mv = $&headroom_mv"
echo "input_ff = $&input_ff"
if t_cmp_rise > t_cross_rise
  let delay_ns = 1e9 * (t_cmp_rise - t_cross_rise)
  echo "delay_ns = $&delay_ns"
else
  echo "comparator: CMP did not rise after the tap crossed VREF"
  let ok = 0
end
if t_cmp_fall > t_cross_fall
  let delay_fall_ns = 1e9 * (t_cmp_fall - t_cross_fall)
  echo "delay_fall_ns = $&delay_fall_ns"
else
  echo "comparator: CMP did not fall after the tap crossed VREF"
  let ok = 0
end
if ok = 0
  quit 1
end
.endc
