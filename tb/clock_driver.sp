clock_driver: dead time of hv_clkgen alone into the pump's clock loads

.param tclk=250n
.param t_stop=2u
.csparam tclk={tclk}
.csparam t_stop={t_stop}
.csparam supply={vdd}

.include $ROOT/build/kit/sc_hd_cells.spice
.include $ROOT/cells/hv_clkgen.spice

* SUPPLIES
vdd_macro VDD 0 {vdd}
vdd_bench VDDB 0 {vdd}

* CLOCK
* CLKP comes from the clock gate's kit and2, here a kit buffer.
vclk clk_src 0 pulse(0 {vdd} 0 2n 2n {tclk/2-2n} {tclk})
xbuf_clk clk_src 0 0 VDDB VDDB CLKP sky130_fd_sc_hd__buf_2
cw_clkp CLKP 0 10f

* DEVICE UNDER TEST
xclkgen CLKP PH1 PH1B PH2 PH2B VDD 0 hv_clkgen

* CLOCK LOADS
* Through an edge the pump's switches are off, so each MIM reaches ground only
* in series with its floating node, and the driver sees little more than the
* clock tracks (35.5 to 37.1 fF to VSS in the pump's extraction). 80 fF on
* each phase gives the schematic driver at tt a dead time of 0.650 ns, where
* the pump_stage bench with the extracted pump gave 0.652 ns (`signoff sim
* signoff/hvgen.toml pump_stage --corner tt` on commit 072637a). The MIMs
* counted in full as if their nodes were held, 3.2 pF a phase, gave 2.66 ns
* there instead, four times the pump's figure.
cph1 PH1 0 80f
cph2 PH2 0 80f
cph1b PH1B 0 80f
cph2b PH2B 0 80f

.tran 0.02n {t_stop}

.control
set num_threads=1
save v(clkp) v(ph1) v(ph2)
run
let clock = v(clkp)
let phase1 = v(ph1)
let phase2 = v(ph2)
.include $ROOT/tb/clock_driver_measure.inc
.endc

.end
