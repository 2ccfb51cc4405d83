pump_stage: charge returned through the switches of stage 3

.param tclk=250n
.param t_stop=4u
.csparam tclk={tclk}
.csparam t_stop={t_stop}
.csparam supply={vdd}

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

.tran 0.5n {t_stop}

.control
set num_threads=1
save @m.xpump.xmna3.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xpump.xmnb3.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xpump.xmpa3.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xpump.xmpb3.msky130_fd_pr__pfet_g5v0d10v5[id] v(xpump.s2) v(xpump.s3) v(xpump.a3) v(xpump.b3) v(ph1) v(ph2)
run

* INPUTS OF THE MEASURE
* Magnitudes of the four switch currents of stage 3, its input, output and
* node voltages, and the first pair of phases.
let n_a = abs(@m.xpump.xmna3.msky130_fd_pr__nfet_g5v0d10v5[id])
let n_b = abs(@m.xpump.xmnb3.msky130_fd_pr__nfet_g5v0d10v5[id])
let p_a = abs(@m.xpump.xmpa3.msky130_fd_pr__pfet_g5v0d10v5[id])
let p_b = abs(@m.xpump.xmpb3.msky130_fd_pr__pfet_g5v0d10v5[id])
let stage_in = v(xpump.s2)
let stage_out = v(xpump.s3)
let node_a = v(xpump.a3)
let node_b = v(xpump.b3)
let phase1 = v(ph1)
let phase2 = v(ph2)
.include $ROOT/tb/pump_stage_measure.inc
.endc

.end
