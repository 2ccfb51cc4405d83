open_loop: clock driver and pump, clock always on, 1 uA and 10 pF load

.param tclk=250n
.param t_stop=16u
.csparam supply_voltage={vdd}
.csparam tclk={tclk}
.csparam t_stop={t_stop}

.include $ROOT/build/kit/sc_hd_cells.spice
.include $ROOT/cells/hv_clkgen.spice
.include $ROOT/cells/hv_pump.spice

* SUPPLIES
* The blocks have their own source, so that supply_ua counts them alone.
vdd_macro VDD 0 {vdd}
vdd_bench VDDB 0 {vdd}

* CLOCK
vclk clk_src 0 pulse(0 {vdd} 0 2n 2n {tclk/2-2n} {tclk})
xbuf_clk clk_src 0 0 VDDB VDDB CLKP sky130_fd_sc_hd__buf_2
cw_clkp CLKP 0 10f

* DEVICE UNDER TEST
xclkgen CLKP PH1 PH1B PH2 PH2B VDD 0 hv_clkgen
xpump PH1 PH1B PH2 PH2B HV VDD 0 hv_pump

* LOAD
iload HV 0 {iload}
cload HV 0 {cload}

* PRESET
* Stage outputs near their settled values at tt. The clock starts low, so odd
* stages start with node a low and even stages with node a high.
.param g1=0.85 g=0.68
.ic v(xpump.s1)={vdd*(1+g1)} v(xpump.s2)={vdd*(1+g1+g)} v(xpump.s3)={vdd*(1+g1+2*g)}
+ v(xpump.s4)={vdd*(1+g1+3*g)} v(xpump.s5)={vdd*(1+g1+4*g)} v(HV)={vdd*(1+g1+5*g)}
+ v(xpump.a1)={vdd} v(xpump.b1)={vdd*(1+g1)}
+ v(xpump.a2)={vdd*(1+g1+g)} v(xpump.b2)={vdd*(1+g1)}
+ v(xpump.a3)={vdd*(1+g1+g)} v(xpump.b3)={vdd*(1+g1+2*g)}
+ v(xpump.a4)={vdd*(1+g1+3*g)} v(xpump.b4)={vdd*(1+g1+2*g)}
+ v(xpump.a5)={vdd*(1+g1+3*g)} v(xpump.b5)={vdd*(1+g1+4*g)}
+ v(xpump.a6)={vdd*(1+g1+5*g)} v(xpump.b6)={vdd*(1+g1+4*g)}
+ v(xpump.a5m)={vdd*(1+g1+3*g)/2} v(xpump.b5m)={vdd*(2+g1+4*g)/2}
+ v(xpump.a6m)={vdd*(2+g1+5*g)/2} v(xpump.b6m)={vdd*(1+g1+4*g)/2}

.tran 1n {t_stop}

.control
set num_threads=1
save v(hv) i(vdd_macro) v(vdd) v(ph1) v(ph1b) v(ph2) v(ph2b)
save v(xpump.s1) v(xpump.s2) v(xpump.s3) v(xpump.s4) v(xpump.s5) v(xpump.a1) v(xpump.b1) v(xpump.a2) v(xpump.b2) v(xpump.a3) v(xpump.b3) v(xpump.a4) v(xpump.b4) v(xpump.a5) v(xpump.b5) v(xpump.a6) v(xpump.b6) v(xpump.a5m) v(xpump.b5m) v(xpump.a6m) v(xpump.b6m) v(xpump.ga1) v(xpump.gb1) v(xpump.ga2) v(xpump.gb2) v(xpump.ga3) v(xpump.gb3) v(xpump.ga4) v(xpump.gb4) v(xpump.ga5) v(xpump.gb5)
run

* A failed measure keeps the value it had, so each starts at a marker.
let t_end = t_stop
let t_last = t_stop - 1u
let t_before = t_stop - 2u
let hv_last = -1e3
let hv_before = -1e3
let supply = 1e3
meas tran hv_last avg v(hv) from=$&t_last to=$&t_end
meas tran hv_before avg v(hv) from=$&t_before to=$&t_last
meas tran supply avg i(vdd_macro) from=$&t_last to=$&t_end
if hv_last < -1e2 or hv_before < -1e2 or supply > 1e2
  echo "open_loop: a measure failed"
  quit 1
end

* FIGURES
let hv_ratio = hv_last / (7 * supply_voltage)
let settle_mv_per_us = (hv_last - hv_before) * 1e3
let supply_ua = -supply * 1e6
echo "hv_v = $&hv_last"
echo "hv_ratio = $&hv_ratio"
echo "settle_mv_per_us = $&settle_mv_per_us"
echo "supply_ua = $&supply_ua"

* STRESS
set pump_path = xpump
set pump_ports = ( ph1 ph1b ph2 ph2b hv vdd )
.endc

.include $ROOT/tb/pump_stress.inc

.end
