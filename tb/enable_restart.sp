enable_restart: EN low for one clock period during wake-up

* EN falls a third of the way through wake-up, while the clock is high, and
* returns one clock period later. The run ends about 2 us after the HV_OK that
* follows.

.param tclk=250n
.param trim=0
.param t_rst=0.2u t_en=0.5u t_drop=5.1u t_stop=24u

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
ven en_src 0 pwl(0 0 {t_en} 0 {t_en+2n} {vdd} {t_drop} {vdd} {t_drop+2n} 0
+ {t_drop+tclk} 0 {t_drop+tclk+2n} {vdd})
xbuf_clk clk_src 0 0 VDDB VDDB CLK sky130_fd_sc_hd__buf_2
xbuf_rst rst_src 0 0 VDDB VDDB RST_N sky130_fd_sc_hd__buf_2
xbuf_en en_src 0 0 VDDB VDDB EN sky130_fd_sc_hd__buf_2

* LEVEL CODE
* The code as a number (00 = 0, 01 = 1, 10 = 2, 11 = 3), one pin a bit.
vtrim1 trim1_src 0 {vdd*floor(trim/2)}
vtrim0 trim0_src 0 {vdd*(trim-2*floor(trim/2))}
xbuf_trim1 trim1_src 0 0 VDDB VDDB TRIM1 sky130_fd_sc_hd__buf_2
xbuf_trim0 trim0_src 0 0 VDDB VDDB TRIM0 sky130_fd_sc_hd__buf_2

* Bandgap output impedance
vref_src vref_src 0 {vref}
rref vref_src VREF 20k

* DEVICE UNDER TEST
xtop CLK EN RST_N TRIM1 TRIM0 VREF HV HV_OK TIMEOUT VDD 0 hv_top

* LOAD
* The EEPROM draws its write current while EN is high. It stops within
* 100 ns of the drop.
iload HV 0 pwl(0 0 {t_en} 0 {t_en+1u} {iload} {t_drop} {iload} {t_drop+100n} 0
+ {t_drop+tclk} 0 {t_drop+tclk+100n} {iload})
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
save v(en) v(clk) v(hv) v(hv_ok) v(timeout) v(xtop.cmp) v(xtop.clkp)
run

* The figures come from the waveforms, in the bench's post step.
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata enable_restart.dat v(en) v(clk) v(hv) v(hv_ok) v(timeout) v(xtop.cmp) v(xtop.clkp)
.endc
.end
