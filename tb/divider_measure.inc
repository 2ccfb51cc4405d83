* Included after the deck's own control block. The deck sets the csparams
* trim, supply, slope, hv_set, t_stop, t_probe and step, and saves v(hv),
* v(vtap), v(raise1) to v(raise3), i(vhv), the source that feeds HV, and
* i(vprobe_tap), the probe's tap source.

.control

* INPUTS
* A failed measure would keep an old value, so every input is checked first.
foreach name trim supply slope hv_set t_stop t_probe step
  let found = 0
  let found = length({$name})
  if found = 0
    echo "divider: csparam {$name} not set"
    quit 1
  end
end
foreach node hv vtap raise1 raise2 raise3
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

* CODE
* TRIM read as a signed two-bit number sets the level, 7.0 V plus 0.25 V a
* step, and the ideal ratio is 1.2 V over the level. RAISE1 to RAISE3 are the
* code's thermometer lines, each high from one step over 6.5 V.
let broken = (trim ne floor(trim)) | (trim lt 0) | (trim gt 3)
if broken
  echo "divider: trim is not a code from 0 to 3"
  quit 1
end
let level = 7.0 + 0.25 * (trim - 4 * (trim ge 2))
let ratio = 1.2 / level
let broken = abs(hv_set - level) gt 1m
if broken
  echo "divider: hv_set is not the level of the code"
  quit 1
end
let raised = (level - 6.5) / 0.25
let t_from = t_stop - 10u
foreach line 1 2 3
  let raise{$line}_low = -1
  let raise{$line}_high = 2 * supply
  meas tran raise{$line}_low min v(raise$line) from=$&t_from to=$&t_stop
  meas tran raise{$line}_high max v(raise$line) from=$&t_from to=$&t_stop
  let high = raised ge $line
  let broken = (high & (raise{$line}_low lt 0.9 * supply)) | ((high eq 0) & (raise{$line}_high gt 0.1 * supply))
  if broken
    echo "divider: RAISE$line does not follow the code"
    quit 1
  end
end

* RAMP
let t_level = -1
meas tran t_level when v(hv)=$&hv_set rise=1
if t_level < 0
  echo "divider: HV never reached the level"
  quit 1
end
meas tran hv_ramp find v(hv) at=$&t_level
meas tran tap_ramp find v(vtap) at=$&t_level
meas tran current_ramp find i(vhv) at=$&t_level

* STATIC
meas tran hv_static avg v(hv) from=$&t_from to=$&t_stop
meas tran tap_static avg v(vtap) from=$&t_from to=$&t_stop
meas tran current_static avg i(vhv) from=$&t_from to=$&t_stop

* TAP LOAD
let t_to = t_probe + 1u
meas tran probe_charge integ i(vprobe_tap) from=$&t_probe to=$&t_to

* FIGURES
* The ramp current less the resistive current at the level is the
* capacitance that the divider puts on HV.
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
