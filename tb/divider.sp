divider: tap on a 0.5 V/us ramp of HV and static ratio of hv_divider at one TRIM code

* CODE
* trim is the TRIM code as a number, 00 = 0, 01 = 1, 10 = 2 and 11 = 3. Read as
* a signed two-bit number it sets the level, 7.0 V plus 0.25 V a step, and the
* sequencer's thermometer lines RAISE1 to RAISE3 each add a step to 6.5 V.
.param trim=0
.param level={7.0+0.25*(trim >= 2 ? trim-4 : trim)}
.param raise1={level > 6.6 ? 1 : 0} raise2={level > 6.9 ? 1 : 0} raise3={level > 7.1 ? 1 : 0}

.param slope=0.5e6 hv_top={level+0.5} hv_set={level}
.param t_top={hv_top/slope} t_set={t_top+(hv_top-hv_set)/slope} t_stop={t_set+800u}
.param t_probe=20u step=10m edge=20n
.csparam trim={trim}
.csparam supply={vdd}
.csparam slope={slope}
.csparam hv_set={hv_set}
.csparam t_stop={t_stop}
.csparam t_probe={t_probe}
.csparam step={step}

.include $ROOT/build/kit/sc_hd_cells.spice
.include $ROOT/cells/hv_divider.spice
.include $ROOT/cells/hv_comp.spice

* SUPPLIES
vdd_bench VDD 0 {vdd}

* RAISE LINES
* From kit buffers, as the sequencer drives them
vraise1 raise1_src 0 {raise1*vdd}
vraise2 raise2_src 0 {raise2*vdd}
vraise3 raise3_src 0 {raise3*vdd}
xbuf_raise1 raise1_src 0 0 VDD VDD RAISE1 sky130_fd_sc_hd__buf_2
xbuf_raise2 raise2_src 0 0 VDD VDD RAISE2 sky130_fd_sc_hd__buf_2
xbuf_raise3 raise3_src 0 0 VDD VDD RAISE3 sky130_fd_sc_hd__buf_2

* HV
* A ramp at 0.5 V/us from 0 to 0.5 V over the level, back to the level, then
* 800 us there for the static ratio. The tap settles from the capacitive to the
* resistive ratio with a time constant of about 100 us at tt, and 300 us left
* the ratio error 0.05 % low.
vhv hv_src 0 pwl(0 0 {t_top} {hv_top} {t_set} {hv_set} {t_stop} {hv_set})
rhv hv_src HV 100

* DEVICE UNDER TEST
xdivider HV VTAP RAISE1 RAISE2 RAISE3 0 hv_divider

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
save v(hv) v(vtap) i(vhv) i(vprobe_tap) v(raise1) v(raise2) v(raise3)
run
.endc

.include $ROOT/tb/divider_measure.inc
.end
