first_trip: the earliest valid first trip, 8 pF on HV and no load current

.param tclk=250n
.param trim=0
* The run holds the slowest case too, 6.5 V at slow_cold, whose trip comes
* about 20 us after EN.
.param t_rst=0.2u t_en=0.5u t_stop=32u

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

* Reference through the bandgap output impedance
vref_src vref_src 0 {vref}
rref vref_src VREF 20k

* DEVICE UNDER TEST
xtop CLK EN RST_N TRIM1 TRIM0 VREF HV HV_OK TIMEOUT VDD 0 hv_top

* LOAD
* The least load the datasheet allows: 8 pF and no write current, so the
* pump wakes up fastest and its first trip comes earliest.
cload HV 0 8p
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
save v(en) v(hv) v(hv_ok) v(timeout) v(xtop.cmp) v(xtop.pump_allow)
run

* The figures come from the waveforms, in the bench's post step.
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata first_trip.dat v(en) v(hv) v(hv_ok) v(timeout) v(xtop.cmp) v(xtop.pump_allow)
.endc
.end
