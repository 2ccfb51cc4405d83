divider: tap on a 0.5 V/us ramp of HV and static ratio of hv_divider

.param ratio={1.2/7.0} slope=0.5e6 hv_top=7.5 hv_set=7.0
.param t_top={hv_top/slope} t_set={t_top+(hv_top-hv_set)/slope} t_stop={t_set+300u}
.param t_probe=20u step=10m edge=20n
.csparam ratio={ratio}
.csparam slope={slope}
.csparam hv_set={hv_set}
.csparam t_stop={t_stop}
.csparam t_probe={t_probe}
.csparam step={step}

.include $ROOT/cells/hv_divider.spice
.include $ROOT/cells/hv_comp.spice

* SUPPLIES
vdd_bench VDD 0 {vdd}

* HV
* A ramp at 0.5 V/us from 0 to 7.5 V, back to 7.0 V, then 300 us at 7.0 V for
* the static ratio.
vhv hv_src 0 pwl(0 0 {t_top} {hv_top} {t_set} {hv_set} {t_stop} {hv_set})
rhv hv_src HV 100

* DEVICE UNDER TEST
xdivider HV VTAP 0 hv_divider

* TAP LOAD
* The comparator, biased and enabled as in regulation
vref_src vref_src 0 {vref}
rref vref_src VREF 20k
xcomp VTAP VREF VDD cmp VDD 0 hv_comp
cwire cmp 0 10f

* TAP LOAD PROBE
* A second comparator whose tap is stepped from 30 to 10 mV below VREF by a
* stiff source. The charge drawn gives the gate load on the tap as HV comes up
* to the trip, which Clow counts.
vprobe_tap probe_tap 0 pwl(0 {vref-3*step} {t_probe} {vref-3*step} {t_probe+edge} {vref-step})
rprobe_ref vref_src probe_ref 20k
xprobe probe_tap probe_ref VDD probe_cmp VDD 0 hv_comp
cprobe_wire probe_cmp 0 10f

* The chain starts at 0 V with HV, so uic skips an operating point that the
* poly resistor model can put at hundreds of volts.
.options method=gear
.tran 10n {t_stop} 0 100n uic

.control
set num_threads=1
save v(hv) v(vtap) i(vhv) i(vprobe_tap)
run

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
.end
