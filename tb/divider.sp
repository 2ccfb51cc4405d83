divider: tap on a 0.5 V/us ramp of HV and static ratio of hv_divider

.param ratio={1.2/7.0} slope=0.5e6 hv_top=7.5 hv_set=7.0
.param t_top={hv_top/slope} t_set={t_top+(hv_top-hv_set)/slope} t_stop={t_set+800u}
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
* A ramp at 0.5 V/us from 0 to 7.5 V, back to 7.0 V, then 800 us at 7.0 V for
* the static ratio. The tap settles from the capacitive to the resistive ratio
* with a time constant of about 100 us at tt, and 300 us left the ratio error
* 0.05 % low.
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
.endc

.include $ROOT/tb/divider_measure.inc
.end
