pump_stage: charge returned through the switches of stage 3

.param tclk=250n
.param t_stop=4u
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

.tran 0.5n {t_stop}

.control
set num_threads=1
save @m.xpump.xmna3.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xpump.xmnb3.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xpump.xmpa3.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xpump.xmpb3.msky130_fd_pr__pfet_g5v0d10v5[id] v(xpump.s2) v(xpump.s3) v(xpump.a3) v(xpump.b3)
run

* SWITCH CURRENTS
* The sign of the kit's drain current follows the device's own mode, so the
* direction is taken from the terminal voltages. A channel conducts from its
* higher terminal to its lower one, resolved here to 1 uV.
let n_a = abs(@m.xpump.xmna3.msky130_fd_pr__nfet_g5v0d10v5[id])
let n_b = abs(@m.xpump.xmnb3.msky130_fd_pr__nfet_g5v0d10v5[id])
let p_a = abs(@m.xpump.xmpa3.msky130_fd_pr__pfet_g5v0d10v5[id])
let p_b = abs(@m.xpump.xmpb3.msky130_fd_pr__pfet_g5v0d10v5[id])
let in_a_difference = v(xpump.s2) - v(xpump.a3)
let in_a = (1 + in_a_difference / (abs(in_a_difference) + 1e-6)) / 2
let in_b_difference = v(xpump.s2) - v(xpump.b3)
let in_b = (1 + in_b_difference / (abs(in_b_difference) + 1e-6)) / 2
let out_a_difference = v(xpump.a3) - v(xpump.s3)
let out_a = (1 + out_a_difference / (abs(out_a_difference) + 1e-6)) / 2
let out_b_difference = v(xpump.b3) - v(xpump.s3)
let out_b = (1 + out_b_difference / (abs(out_b_difference) + 1e-6)) / 2
let forward = n_a * in_a + n_b * in_b + p_a * out_a + p_b * out_b
let returned = n_a * (1 - in_a) + n_b * (1 - in_b) + p_a * (1 - out_a) + p_b * (1 - out_b)

* WINDOW
* The last four clock periods, after the preset has settled.
let t_end = t_stop
let t_start = t_stop - 4 * tclk
let charge_forward = -1
let charge_returned = -1
meas tran charge_forward integ forward from=$&t_start to=$&t_end
meas tran charge_returned integ returned from=$&t_start to=$&t_end
if charge_forward <= 0 or charge_returned < 0
  echo "pump_stage: a measure failed"
  quit 1
end

* FIGURES
let returned_pct = 100 * charge_returned / charge_forward
let forward_pc = charge_forward / 4 * 1e12
echo "returned_pct = $&returned_pct"
echo "forward_pc_per_cycle = $&forward_pc"
.endc

.end
