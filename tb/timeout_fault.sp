timeout_fault: open loop up to the pump's stop, then the timeout and discharge

* VREF sits above the highest tap that the pump can reach (6/35 of 7 VDD), so
* the comparator never trips. The pump runs open loop, in every other period
* from 140 clock periods into wake-up, until the sequencer stops it at 170
* periods and discharges HV a period later.
* TIMEOUT follows 400 periods into wake-up, and the run ends about 5 us after.

.param tclk=250n
.param trim=0
.param t_rst=0.2u t_en=0.5u t_stop=106.5u
.param vref_high={1.25*vdd}

.include $ROOT/build/kit/sc_hd_cells.spice
.include $ROOT/cells/hv_clock_gate.spice
.include $ROOT/cells/hv_top.spice
.model hv_seq_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/hv_seq.vvp"]

* SUPPLIES
vdd_macro VDD 0 {vdd}
vdd_bench VDDB 0 {vdd}

* STIMULUS
vclk clk_src 0 pulse(0 {vdd} 0 2n 2n {tclk/2-2n} {tclk})
vrst rst_src 0 pwl(0 0 {t_rst} 0 {t_rst+2n} {vdd})
ven en_src 0 pwl(0 0 {t_en} 0 {t_en+2n} {vdd})
xbuf_clk clk_src 0 0 VDDB VDDB CLK sky130_fd_sc_hd__buf_2
xbuf_rst rst_src 0 0 VDDB VDDB RST_N sky130_fd_sc_hd__buf_2
xbuf_en en_src 0 0 VDDB VDDB EN sky130_fd_sc_hd__buf_2

* LEVEL CODE
* The code as a number (00 = 0, 01 = 1, 10 = 2, 11 = 3), one pin a bit.
vtrim1 trim1_src 0 {vdd*floor(trim/2)}
vtrim0 trim0_src 0 {vdd*(trim-2*floor(trim/2))}
xbuf_trim1 trim1_src 0 0 VDDB VDDB TRIM1 sky130_fd_sc_hd__buf_2
xbuf_trim0 trim0_src 0 0 VDDB VDDB TRIM0 sky130_fd_sc_hd__buf_2

* Reference above the tap's range, through the bandgap output impedance
vref_src vref_src 0 {vref_high}
rref vref_src VREF 20k

* DEVICE UNDER TEST
xtop CLK EN RST_N TRIM1 TRIM0 VREF HV HV_OK TIMEOUT VDD 0 hv_top

* LOAD
* The EEPROM draws its write current while EN is high.
iload HV 0 pwl(0 0 {t_en} 0 {t_en+1u} {iload})
cload HV 0 {cload}
cok HV_OK 0 5f
ctimeout TIMEOUT 0 5f

* Same tolerances as the cycle bench
.options method=trap reltol=3e-3 abstol=1e-10 vntol=1e-5 chgtol=1e-13

* RESET STATE
* As in the cycle bench, the buffered sequencer outputs start from their reset
* values, since the d_cosim outputs read 0 at the operating point.
.ic v(xtop.disch)={vdd} v(xtop.cmp_en)=0 v(xtop.pump_allow)=0 v(hv_ok)=0 v(timeout)=0
+ v(xtop.raise1)={vdd} v(xtop.raise2)={vdd} v(xtop.raise3)=0
.tran 20n {t_stop}

.control
set num_threads=1
save v(en) v(clk) v(hv) v(hv_ok) v(timeout) v(xtop.cmp) v(xtop.clkp) v(xtop.pump_allow) v(xtop.vtap) v(xtop.xdivider.chain_15)

* Nets that the stress include reads
save v(xtop.ph1) v(xtop.ph1b) v(xtop.ph2) v(xtop.ph2b) v(vdd)
set pump_path = xtop.xpump
.include $ROOT/tb/pump_save.inc
run

* DEVICE STRESS
set pump_ports = ( xtop.ph1 xtop.ph1b xtop.ph2 xtop.ph2b hv vdd )
.endc

.include $ROOT/tb/pump_stress.inc

.control
* The figures come from the waveforms, the stress envelopes and the stage
* nodes, in the bench's post step.
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata timeout_fault.dat v(en) v(clk) v(hv) v(hv_ok) v(timeout) v(xtop.cmp) v(xtop.clkp) v(xtop.pump_allow) stress_mim stress_vds v(vdd) v(xtop.xpump.s1) v(xtop.xpump.s2) v(xtop.xpump.s3) v(xtop.xpump.s4) v(xtop.xpump.s5) v(xtop.xpump.a6) v(xtop.xpump.b6) v(xtop.vtap) v(xtop.xdivider.chain_15)
.endc
.end
