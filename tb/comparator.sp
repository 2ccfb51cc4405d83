comparator: levels, decision at 10 mV, delay and power-down of hv_comp

.param step=10m span=30m edge=20n
.param t_enable=2u t_below=6u t_above=9u t_ramp=11u ramp=20u t_stop={t_ramp+2*ramp}
.csparam supply={vdd}
.csparam reference={vref}
.csparam step={step}
.csparam t_enable={t_enable}
.csparam t_below={t_below}
.csparam t_above={t_above}
.csparam t_ramp={t_ramp}
.csparam ramp={ramp}

.include $ROOT/build/kit/sc_hd_cells.spice
.include $ROOT/cells/hv_comp.spice

* SUPPLIES
* The comparator has its own source, so that the current counts it alone.
vdd_comp VDD 0 {vdd}
vdd_bench VDDB 0 {vdd}

* REFERENCE
* Bandgap output impedance
vref_src vref_src 0 {vref}
rref vref_src VREF 20k

* TAP
* The divider as the tap sees it, 4 MOhm of the two legs in parallel and the
* capacitive divider that couples the tap to HV. The 20 ns steps are 1 V/us at
* the tap, faster than HV ever moves it.
vtap_src tap_src 0 pwl(0 {vref+step} {t_below} {vref+step} {t_below+edge} {vref-step}
+ {t_above} {vref-step} {t_above+edge} {vref+step} {t_ramp} {vref+step}
+ {t_ramp+edge} {vref+span} {t_ramp+ramp} {vref-span} {t_ramp+2*ramp} {vref+span})
rtap tap_src VTAP 4meg
ctap tap_src VTAP 6p

* ENABLE
ven en_src 0 pwl(0 0 {t_enable} 0 {t_enable+2n} {vdd})
xbuf_en en_src 0 0 VDDB VDDB CMP_EN sky130_fd_sc_hd__buf_2

* DEVICE UNDER TEST
xcomp VTAP VREF CMP_EN CMP VDD 0 hv_comp

* LOAD
* Clock gate input and 10 fF of wire
xbuf_load CMP 0 0 VDDB VDDB cmp_load sky130_fd_sc_hd__buf_2
cwire CMP 0 10f

* INPUT CAPACITANCE PROBE
* A second comparator whose tap is stepped from 30 to 10 mV below VREF by a
* stiff source. The charge drawn gives the gate load that the divider sees as
* HV comes up to the trip, without the kick of the output swing.
vprobe_tap probe_tap 0 pwl(0 {vref-3*step} {t_above} {vref-3*step} {t_above+edge} {vref-step})
rprobe_ref vref_src probe_ref 20k
xprobe probe_tap probe_ref VDDB probe_cmp VDDB 0 hv_comp
cprobe_wire probe_cmp 0 10f

.options method=gear
.tran 1n {t_stop}

.control
set num_threads=1
save v(vtap) v(vref) v(cmp) i(vdd_comp) i(vprobe_tap) v(xcomp.mirror) v(xcomp.tail)
run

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
* Ramps of 3 mV/us down and up over 30 mV either side of VREF. The delay
* shifts the two trips apart by about 0.3 mV, and their mean cancels it.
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
.end
