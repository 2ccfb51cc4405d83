open_loop: clock driver and pump, clock always on, 1 uA and 10 pF load, and a copy with HV held at 7 V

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
vdd_held VDDH 0 {vdd}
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

* HELD COPY
* A second clock driver and pump on their own supply, with HV held at 7.0 V,
* for the efficiency at the regulated output.
xclkgen_held CLKP PH1H PH1BH PH2H PH2BH VDDH 0 hv_clkgen
xpump_held PH1H PH1BH PH2H PH2BH HVH VDDH 0 hv_pump
vhold HVH 0 7.0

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
.ic v(xpump_held.s1)={vdd*(1+g1)} v(xpump_held.s2)={vdd*(1+g1+g)} v(xpump_held.s3)={vdd*(1+g1+2*g)}
+ v(xpump_held.s4)={vdd*(1+g1+3*g)} v(xpump_held.s5)={vdd*(1+g1+4*g)}
+ v(xpump_held.a1)={vdd} v(xpump_held.b1)={vdd*(1+g1)}
+ v(xpump_held.a2)={vdd*(1+g1+g)} v(xpump_held.b2)={vdd*(1+g1)}
+ v(xpump_held.a3)={vdd*(1+g1+g)} v(xpump_held.b3)={vdd*(1+g1+2*g)}
+ v(xpump_held.a4)={vdd*(1+g1+3*g)} v(xpump_held.b4)={vdd*(1+g1+2*g)}
+ v(xpump_held.a5)={vdd*(1+g1+3*g)} v(xpump_held.b5)={vdd*(1+g1+4*g)}
+ v(xpump_held.a6)={vdd*(1+g1+5*g)} v(xpump_held.b6)={vdd*(1+g1+4*g)}
+ v(xpump_held.a5m)={vdd*(1+g1+3*g)/2} v(xpump_held.b5m)={vdd*(2+g1+4*g)/2}
+ v(xpump_held.a6m)={vdd*(2+g1+5*g)/2} v(xpump_held.b6m)={vdd*(1+g1+4*g)/2}

.tran 1n {t_stop}

.control
set num_threads=1
save v(hv) i(vdd_macro) v(vdd) v(ph1) v(ph1b) v(ph2) v(ph2b) i(vhold) i(vdd_held)
set pump_path = xpump
.include $ROOT/tb/pump_save.inc
run

* INPUTS OF THE MEASURE
let output = v(hv)
let supply_current = i(vdd_macro)
let held_current = i(vhold)
let held_supply_current = i(vdd_held)
.include $ROOT/tb/open_loop_measure.inc

* STRESS
set pump_ports = ( ph1 ph1b ph2 ph2b hv vdd )
.endc

.include $ROOT/tb/pump_stress.inc

.end
