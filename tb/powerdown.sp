powerdown: supply current with EN low and the clock held high, then held low

* Each half enables the macro, waits for regulation, then drops EN and stops
* the clock in the same instant: held high in the first half, held low in the
* second. Only one d_cosim sequencer may run in an ngspice process, so both
* cases share one transient.

.param tclk=250n
.param t_rst=0.2u
.param t_on1=0.5u t_off1=35u
.param t_on2=55u t_off2=90u
.param settle=10u window=10u
.param t_stop={t_off2+settle+window}
.csparam vdd={vdd}
.csparam t_off1={t_off1}
.csparam t_off2={t_off2}
.csparam settle={settle}
.csparam window={window}

.include $ROOT/build/kit/sc_hd_cells.spice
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

* Bandgap output impedance
vref_src vref_src 0 {vref}
rref vref_src VREF 20k

* DEVICE UNDER TEST
xtop CLK EN RST_N VREF HV HV_OK TIMEOUT VDD 0 hv_top

* LOAD
iload HV 0 {iload}
cload HV 0 {cload}
cok HV_OK 0 5f
ctimeout TIMEOUT 0 5f

.options method=gear
.tran 5n {t_stop}

.control
set num_threads=1
save v(hv) v(hv_ok) v(clk) i(vdd_macro)
run

let half = vdd / 2
let ok_before_high = -1
let ok_before_low = -1
let hv_high_end = -1
let hv_low_end = -1
let clk_high = -1
let clk_low = -1
let current_high = 0
let current_low = 0

* Both halves must start from regulation.
let t_check1 = t_off1 - 1n
let t_check2 = t_off2 - 1n
meas tran ok_before_high find v(hv_ok) at=$&t_check1
meas tran ok_before_low find v(hv_ok) at=$&t_check2
if ok_before_high < half or ok_before_low < half
  echo "powerdown: HV_OK not high before EN fell"
  quit 1
end

let from1 = t_off1 + settle
let to1 = from1 + window
let from2 = t_off2 + settle
let to2 = from2 + window
meas tran current_high avg i(vdd_macro) from=$&from1 to=$&to1
meas tran current_low avg i(vdd_macro) from=$&from2 to=$&to2
meas tran hv_high_end find v(hv) at=$&to1
meas tran hv_low_end find v(hv) at=$&to2
meas tran clk_high find v(clk) at=$&to1
meas tran clk_low find v(clk) at=$&to2
if clk_high < half or clk_low > half
  echo "powerdown: the clock was not held as intended"
  quit 1
end

* FIGURES
let pd_high_na = -current_high * 1e9
let pd_low_na = -current_low * 1e9
let pd_current_na = pd_high_na
if pd_low_na > pd_high_na
  let pd_current_na = pd_low_na
end
echo "pd_high_na = $&pd_high_na"
echo "pd_low_na = $&pd_low_na"
echo "pd_current_na = $&pd_current_na"
echo "hv_high_end_v = $&hv_high_end"
echo "hv_low_end_v = $&hv_low_end"
.endc
.end
