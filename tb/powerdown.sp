powerdown: supply current with EN low and the clock held high, then held low

* Each half enables the macro, waits for regulation, then drops EN and stops
* the clock in the same instant: held high in the first half, held low in the
* second. Only one d_cosim sequencer may run in an ngspice process, so both
* cases share one transient.

.param tclk=250n
.param trim=0
.param t_rst=0.2u
.param t_on1=0.5u t_off1=35u
.param t_on2=55u t_off2=90u
.param t_stop={t_off2+21u}

.include $ROOT/build/kit/sc_hd_cells.spice
.include $ROOT/cells/hv_clock_gate.spice
.include $ROOT/cells/hv_top.spice
.model hv_seq_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/hv_seq.vvp"]

* SUPPLIES
vdd_macro VDD 0 {vdd}
vdd_bench VDDB 0 {vdd}

* STIMULUS
* The bench clock is the pulse while run is high, forced high while hold is high.
vclk pulse_src 0 pulse(0 {vdd} 0 2n 2n {tclk/2-2n} {tclk})
vrun run_src 0 pwl(0 {vdd} {t_off1} {vdd} {t_off1+2n} 0 {t_on2} 0 {t_on2+2n} {vdd} {t_off2} {vdd} {t_off2+2n} 0)
vhold hold_src 0 pwl(0 0 {t_off1} 0 {t_off1+2n} {vdd} {t_on2} {vdd} {t_on2+2n} 0)
vrst rst_src 0 pwl(0 0 {t_rst} 0 {t_rst+2n} {vdd})
ven en_src 0 pwl(0 0 {t_on1} 0 {t_on1+2n} {vdd} {t_off1} {vdd} {t_off1+2n} 0
+ {t_on2} 0 {t_on2+2n} {vdd} {t_off2} {vdd} {t_off2+2n} 0)
xclk_mux pulse_src run_src hold_src 0 0 VDDB VDDB clk_mux sky130_fd_sc_hd__a21o_1
xbuf_clk clk_mux 0 0 VDDB VDDB CLK sky130_fd_sc_hd__buf_2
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
* The EEPROM draws its write current only while EN is high, so the load is
* off in power-down and does not count as power-down current.
iload HV 0 pwl(0 0 {t_on1} 0 {t_on1+1u} {iload} {t_off1} {iload} {t_off1+1u} 0
+ {t_on2} 0 {t_on2+1u} {iload} {t_off2} {iload} {t_off2+1u} 0)
cload HV 0 {cload}
cok HV_OK 0 5f
ctimeout TIMEOUT 0 5f

.options method=gear
.tran 5n {t_stop}

.control
set num_threads=1
save v(en) v(clk) v(hv) v(hv_ok) i(vdd_macro)
run

* The figures come from the waveforms, in the bench's post step.
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata powerdown.dat v(en) v(clk) v(hv) v(hv_ok) i(vdd_macro)
.endc
.end
