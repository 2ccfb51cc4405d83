cycle: enable, wake-up, regulation and disable of the whole macro

.param tclk=250n
.param t_rst=0.2u t_en=0.5u t_off=50u t_stop=56u
.param window=20u
.csparam vdd={vdd}
.csparam tclk={tclk}
.csparam window={window}
.csparam t_off={t_off}

.include $ROOT/build/kit/sc_hd_cells.spice
.include $ROOT/cells/hv_top.spice
.model hv_seq_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/hv_seq.vvp"]

* SUPPLIES
* The macro has its own source, so that power counts the macro alone.
vdd_macro VDD 0 {vdd}
vdd_bench VDDB 0 {vdd}

* STIMULUS
* Clock, reset and enable reach the macro through kit buffers with real edges.
vclk clk_src 0 pulse(0 {vdd} 0 2n 2n {tclk/2-2n} {tclk})
vrst rst_src 0 pwl(0 0 {t_rst} 0 {t_rst+2n} {vdd})
ven en_src 0 pwl(0 0 {t_en} 0 {t_en+2n} {vdd} {t_off} {vdd} {t_off+2n} 0)
xbuf_clk clk_src 0 0 VDDB VDDB CLK sky130_fd_sc_hd__buf_2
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
save v(hv) v(en) v(hv_ok) v(timeout) v(xtop.cmp) v(xtop.clkp) i(vdd_macro)
run

* A failed measure keeps the value it had, so every time starts at -1.
let half = vdd / 2
let t_enable = -1
let t_six = -1
let t_ok = -1
let t_trip = -1
let t_rise = -1
let t_fall = -1
let t_disable = -1
let t_low = -1

* WAKE-UP
meas tran t_enable when v(en)=$&half rise=1
meas tran t_six when v(hv)=6.65 rise=1
meas tran t_ok when v(hv_ok)=$&half rise=1
if t_enable < 0 or t_six < 0 or t_ok < 0
  echo "cycle: enable, 6.65 V or HV_OK not reached"
  quit 1
end

* REGULATION WINDOW
* The window opens at HV_OK, so the first trip and its overshoot count.
let t_end = t_ok + window
if t_end > t_off
  let t_end = t_off
end
let t_third = t_ok + (t_end - t_ok) / 2
let t_fourth = t_ok + 3 * (t_end - t_ok) / 4
meas tran hv_mean avg v(hv) from=$&t_ok to=$&t_end
meas tran hv_max max v(hv) from=$&t_ok to=$&t_end
meas tran hv_min min v(hv) from=$&t_ok to=$&t_end
meas tran supply_current avg i(vdd_macro) from=$&t_ok to=$&t_end
meas tran ok_end find v(hv_ok) at=$&t_end
meas tran clock_third avg v(xtop.clkp) from=$&t_third to=$&t_fourth
meas tran clock_fourth avg v(xtop.clkp) from=$&t_fourth to=$&t_end

* A running clock averages vdd/2, so twice the average over vdd is the share
* of cycles that ran.
let duty_third = 2 * clock_third / vdd
let duty_fourth = 2 * clock_fourth / vdd
let skipping = duty_third > 0.02 and duty_third < 0.9 and duty_fourth > 0.02 and duty_fourth < 0.9
let in_range = hv_mean >= 6.7 and hv_mean <= 7.3
let regulating = ok_end > half and skipping and in_range

* GATING LATENCY
* From the first trip after HV_OK to the end of the last clock high phase
* that the gate let through.
meas tran t_trip when v(xtop.cmp)=$&half rise=1 td=$&t_ok
meas tran t_rise when v(xtop.clkp)=$&half rise=1 td=$&t_trip
meas tran t_fall when v(xtop.clkp)=$&half fall=1 td=$&t_trip
if t_trip < 0 or t_fall < 0
  echo "cycle: no trip or no clock edge after HV_OK"
  quit 1
end
let latency = 0
if (t_rise - t_trip) < tclk or t_fall < t_rise or t_rise < 0
  let latency = t_fall - t_trip
end

* DISABLE
meas tran t_disable when v(en)=$&half fall=1
meas tran t_low when v(hv)=1.0 fall=1 td=$&t_disable
if t_disable < 0 or t_low < 0
  echo "cycle: HV did not fall below 1.0 V after disable"
  quit 1
end

* FIGURES
let wakeup_us = (t_six - t_enable) * 1e6
let hv_ok_us = (t_ok - t_enable) * 1e6
let window_us = (t_end - t_ok) * 1e6
let ripple_mv = (hv_max - hv_min) * 1e3
let power_uw = -supply_current * vdd * 1e6
let gate_latency_ns = latency * 1e9
let discharge_us = (t_low - t_disable) * 1e6
echo "regulating = $&regulating"
echo "wakeup_us = $&wakeup_us"
echo "hv_ok_us = $&hv_ok_us"
echo "window_us = $&window_us"
echo "hv_mean_v = $&hv_mean"
echo "ripple_mv = $&ripple_mv"
echo "power_uw = $&power_uw"
echo "duty = $&duty_fourth"
echo "gate_latency_ns = $&gate_latency_ns"
echo "discharge_us = $&discharge_us"
.endc

.include $ROOT/tb/pump_stress.inc
.end
