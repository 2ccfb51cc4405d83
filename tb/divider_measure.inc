* Included after the deck's own control block. The deck sets the csparams
* ratio, slope, hv_set, t_stop, t_probe and step, and saves v(hv), v(vtap),
* i(vhv), the source that feeds HV, and i(vprobe_tap), the probe's tap source.

.control

* INPUTS
* A failed measure would keep an old value, so every input is checked first.
foreach name ratio slope hv_set t_stop t_probe step
  let found = 0
  let found = length({$name})
  if found = 0
    echo "divider: csparam {$name} not set"
    quit 1
  end
end
foreach node hv vtap
  let found = 0
  let found = length(v({$node}))
  if found = 0
    echo "divider: v({$node}) not saved"
    quit 1
  end
end
foreach source vhv vprobe_tap
  let found = 0
  let found = length(i({$source}))
  if found = 0
    echo "divider: i({$source}) not saved"
    quit 1
  end
end
if vecmax(time) < t_stop - 1n
  echo "divider: the run ends before t_stop"
  quit 1
end

* RAMP
let t_seven = -1
meas tran t_seven when v(hv)=$&hv_set rise=1
if t_seven < 0
  echo "divider: HV never reached 7.0 V"
  quit 1
end
meas tran hv_ramp find v(hv) at=$&t_seven
meas tran tap_ramp find v(vtap) at=$&t_seven
meas tran current_ramp find i(vhv) at=$&t_seven

* STATIC
let t_from = t_stop - 10u
meas tran hv_static avg v(hv) from=$&t_from to=$&t_stop
meas tran tap_static avg v(vtap) from=$&t_from to=$&t_stop
meas tran current_static avg i(vhv) from=$&t_from to=$&t_stop

* TAP LOAD
let t_to = t_probe + 1u
meas tran probe_charge integ i(vprobe_tap) from=$&t_probe to=$&t_to

* FIGURES
* The ramp current less the resistive current at 7.0 V is the capacitance
* that the divider puts on HV.
let ratio_error_pct = 100 * (tap_static / (ratio * hv_static) - 1)
let hv_error_mv = 1e3 * (ratio * hv_ramp - tap_ramp) / ratio
let current_ua = -1e6 * current_static
let hv_cap_pf = -1e12 * (current_ramp - current_static * hv_ramp / hv_static) / slope
let tap_load_ff = -1e15 * probe_charge / (2 * step)
echo "ratio_error_pct = $&ratio_error_pct"
echo "hv_error_mv = $&hv_error_mv"
echo "current_ua = $&current_ua"
echo "hv_cap_pf = $&hv_cap_pf"
echo "tap_load_ff = $&tap_load_ff"
.endc
