gate_window: clock gate and clock driver with CMP's edges stepped across the edges of CLK

* Three runs of one circuit. CMP is a train of pulses one clock period long,
* one every two clock periods and a step, so that each pulse's edges lie one
* step later against CLK than the last. The first run sweeps 61 pulses in
* steps of 10 ps from 400 ps before to 200 ps after the rising edges of CLK,
* the second across the falling edges. The sweep starts early enough to hold
* the point where a latch fed straight from CMP decides, about 220 ps before
* the rising edge at tt. The third puts two pulses a quarter
* period from both edges. A pulse one period long is high at exactly one
* falling edge of CLK, so each pulse stops the pump for one period.

.param tclk=250n
.param edge=100p
.param t_rst=20n
.param centre=0
.param first=-400p
.param step=10p
.param pulses=61
.param t_cmp={(2.5+centre)*tclk+first}
.param t_stop={t_cmp+pulses*(2*tclk+step)+tclk/4}

.include $ROOT/build/kit/sc_hd_cells.spice
.include $ROOT/cells/hv_clock_gate.spice
.include $ROOT/cells/hv_clkgen.spice
.include $ROOT/cells/hv_pump.spice

* SUPPLIES
vdd_macro VDD 0 {vdd}
vdd_bench VDDB 0 {vdd}

* STIMULUS
* CLK and CMP come from equal sources through kit buffers, so that their edges
* at VDD/2 line up at an offset of zero. The sources' edges are short, so that
* the time step is still small where the buffers switch. CLK starts low, and
* RST_N clears the flop before the first edge.
vclk clk_src 0 pulse(0 {vdd} {tclk/2} {edge} {edge} {tclk/2-edge} {tclk})
vcmp cmp_src 0 pulse(0 {vdd} {t_cmp} {edge} {edge} {tclk-edge} {2*tclk+step} {pulses})
vrst rst_src 0 pwl(0 0 {t_rst} 0 {t_rst+edge} {vdd})
xbuf_clk clk_src 0 0 VDDB VDDB CLK sky130_fd_sc_hd__buf_2
xbuf_cmp cmp_src 0 0 VDDB VDDB CMP sky130_fd_sc_hd__buf_2
xbuf_rst rst_src 0 0 VDDB VDDB RST_N sky130_fd_sc_hd__buf_2
xbuf_allow VDDB 0 0 VDDB VDDB PUMP_ALLOW sky130_fd_sc_hd__buf_2

* DEVICE UNDER TEST
xgate CLK CMP PUMP_ALLOW RST_N CLKP VDD 0 hv_clock_gate
xclkgen CLKP PH1 PH1B PH2 PH2B VDD 0 hv_clkgen
xpump PH1 PH1B PH2 PH2B HV VDD 0 hv_pump

* WIRE ESTIMATES
* As in the top level.
cw_clkp CLKP 0 10f
cw_cmp CMP 0 10f

* PUMP LOAD
* The pump itself loads the phases, with HV held at the regulated 7.0 V so
* that its stages sit where they do in regulation.
vhold HV 0 7.0

* PRESET
* Stage outputs on a straight line from VDD to HV. The clock starts low, so
* odd stages start with node a at the stage input and even stages with node
* a at the stage output.
.param rung={(7.0-vdd)/6}
.ic v(xpump.s1)={vdd+rung} v(xpump.s2)={vdd+2*rung} v(xpump.s3)={vdd+3*rung}
+ v(xpump.s4)={vdd+4*rung} v(xpump.s5)={vdd+5*rung}
+ v(xpump.a1)={vdd} v(xpump.b1)={vdd+rung}
+ v(xpump.a2)={vdd+2*rung} v(xpump.b2)={vdd+rung}
+ v(xpump.a3)={vdd+2*rung} v(xpump.b3)={vdd+3*rung}
+ v(xpump.a4)={vdd+4*rung} v(xpump.b4)={vdd+3*rung}
+ v(xpump.a5)={vdd+4*rung} v(xpump.b5)={vdd+5*rung}
+ v(xpump.a6)={vdd+6*rung} v(xpump.b6)={vdd+5*rung}
+ v(xpump.a5m)={vdd+2*rung-vdd/2} v(xpump.b5m)={vdd+2*rung+vdd/2}
+ v(xpump.a6m)={vdd+3*rung+vdd/2} v(xpump.b6m)={vdd+3*rung-vdd/2}

* The kit cells' nodes hold a few fC, under the default charge tolerance of
* 10 fC, so their edges went unchecked. With 2 ns source edges, CLK's edge
* then moved by up to 0.3 ns from one period to the next. These sources and
* 0.01 fC keep it within 1 ps.
.options chgtol=1e-17
.tran 1n {t_stop}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(clk) v(cmp) v(clkp) v(ph1) v(ph1b) v(ph2) v(ph2b)

* RISING EDGES
run
wrdata gate_window_rise.dat v(clk) v(cmp) v(clkp) v(ph1) v(ph1b) v(ph2) v(ph2b)

* FALLING EDGES
alterparam centre=0.5
reset
run
wrdata gate_window_fall.dat v(clk) v(cmp) v(clkp) v(ph1) v(ph1b) v(ph2) v(ph2b)

* FAR FROM THE EDGES
* A step of half a period from a quarter period after a rising edge puts the
* pulses' edges in the middle of the high, then the low half period.
alterparam centre=0.25
alterparam first=0
alterparam step=125n
alterparam pulses=2
reset
run
wrdata gate_window_far.dat v(clk) v(cmp) v(clkp) v(ph1) v(ph1b) v(ph2) v(ph2b)

* The figures come from the waveforms, in the bench's post step.
.endc
.end
