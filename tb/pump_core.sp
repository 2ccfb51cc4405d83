pump_core: pump core alone, ideal non-overlapping clocks, open loop at 1.25 uA

.param tclk=250n
.param edge=5n
.param dead=2n
.param t_stop=8u
.csparam t_stop={t_stop}

* SUPPLY
vdd_macro VDD 0 {vdd}

* CLOCKS
* Both phase pairs of the clock driver, with its 5 ns edges through about
* the on resistance of its final inverters.
vph1 ph1_source 0 pulse(0 {vdd} {dead} {edge} {edge} {tclk/2-2*edge-2*dead} {tclk})
vph2 ph2_source 0 pulse(0 {vdd} {tclk/2+dead} {edge} {edge} {tclk/2-2*edge-2*dead} {tclk})
rph1 ph1_source PH1 150
rph1b ph1_source PH1B 150
rph2 ph2_source PH2 150
rph2b ph2_source PH2B 150

* DEVICE UNDER TEST
xpump PH1 PH1B PH2 PH2B HV VDD 0 hv_pump

* LOAD
* The EEPROM load and the divider's 0.25 uA. The row is a DC figure, so 1 pF
* on HV in place of the 10 pF load lets HV settle within the run.
iload HV 0 {iload+0.25u}
cload HV 0 1p

* PRESET
* Stage outputs at their settled share of VDD in a 30 us run of the extracted
* pump at tt. Both phases start low, so every pump node starts at its stage
* input, and each series middle at the stage node that ties it.
.param r1=1.75 r2=2.36 r3=2.94 r4=3.61 r5=4.09 r6=4.88
.ic v(xpump.s1)={r1*vdd} v(xpump.s2)={r2*vdd} v(xpump.s3)={r3*vdd}
+ v(xpump.s4)={r4*vdd} v(xpump.s5)={r5*vdd} v(HV)={r6*vdd}
+ v(xpump.a1)={vdd} v(xpump.b1)={vdd} v(xpump.a2)={r1*vdd} v(xpump.b2)={r1*vdd}
+ v(xpump.a3)={r2*vdd} v(xpump.b3)={r2*vdd} v(xpump.a4)={r3*vdd} v(xpump.b4)={r3*vdd}
+ v(xpump.a5)={r4*vdd} v(xpump.b5)={r4*vdd} v(xpump.a6)={r5*vdd} v(xpump.b6)={r5*vdd}
+ v(xpump.a5m)={r2*vdd} v(xpump.b5m)={r2*vdd} v(xpump.a6m)={r3*vdd} v(xpump.b6m)={r3*vdd}

.tran 1n {t_stop}

.control
set num_threads=1
save v(hv)
run

* A failed measure keeps the value it had, so each starts at a marker.
let t_end = t_stop
let t_last = t_stop - 1u
let t_before = t_stop - 2u
let hv_last = -1e3
let hv_before = -1e3
meas tran hv_last avg v(hv) from=$&t_last to=$&t_end
meas tran hv_before avg v(hv) from=$&t_before to=$&t_last
if hv_last < -1e2 or hv_before < -1e2
  echo "pump_core: a measure failed"
  quit 1
end

* FIGURES
let settle_mv_per_us = (hv_last - hv_before) * 1e3
echo "hv_v = $&hv_last"
echo "settle_mv_per_us = $&settle_mv_per_us"
.endc

.end
