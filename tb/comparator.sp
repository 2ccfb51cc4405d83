comparator: levels, decision at 10 mV, delay and power-down of hv_comp

.param step=10m span=100m edge=20n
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
.endc

.include $ROOT/tb/comparator_measure.inc
.end
