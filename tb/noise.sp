noise: comparator and divider noise referred to HV, an estimate from .noise

.param ratio={6/35}
.param span=20m
.csparam reference={vref}
.csparam ratio={ratio}
.csparam span={span}

.include $ROOT/build/kit/sc_hd_cells.spice
.include $ROOT/cells/hv_comp.spice

* SUPPLIES
vdd_comp VDD 0 {vdd}
vdd_bench VDDB 0 {vdd}

* REFERENCE
* Bandgap output impedance
vref_src vref_src 0 {vref}
rref vref_src VREF 20k

* TAP
* The divider's body resistors are behavioural in the kit model and make no
* noise in ngspice (the check below shows it), so a plain 4 MOhm resistor, the
* two legs in parallel, stands for the divider's thermal noise. The speed-up
* capacitors are left out of the noise path, which overstates the noise.
vtap tap_src 0 dc {vref} ac 1
rtap tap_src VTAP 4meg

* DEVICE UNDER TEST
xcomp VTAP VREF VDD CMP VDD 0 hv_comp

* LOAD
* Clock gate input and 10 fF of wire
xbuf_load CMP 0 0 VDDB VDDB cmp_load sky130_fd_sc_hd__buf_2
cwire CMP 0 10f

* RESISTOR CHECK
* One divider unit and a plain resistor set to its value, each fed by a
* current source, for the ratio of their noise.
icheck 0 check dc 0.1u ac 1
xcheck check 0 0 sky130_fd_pr__res_xhigh_po w=0.69 l=253.6
iplain 0 plain dc 0.1u ac 1
rplain plain 0 1meg

.control
set num_threads=1
let reference = $&reference

* BALANCE
* The tap is swept across VREF. The OTA output sits at the middle of its
* swing where its gain is highest, and .noise runs there.
let low = reference - span
let high = reference + span
dc vtap $&low $&high 50u
let out = v(xcomp.out)
let out_mid = (vecmax(out) + vecmin(out)) / 2
let tap_balance = -1
meas dc tap_balance when v(xcomp.out)=$&out_mid
if tap_balance < 0
  echo "noise: the OTA output does not cross the middle of its swing"
  quit 1
end
let gain_curve = deriv(v(xcomp.out))
let slope = 0
meas dc slope find gain_curve at=$&tap_balance
let gain = abs(slope)
if gain < 10
  echo "noise: gain at the balance under 10"
  quit 1
end
alter vtap dc = $&tap_balance
echo "gain = $&gain"

* NOISE AT THE BALANCE
* Each analysis makes two plots, its spectrum and its total (noise1 and
* noise2 here, noise3 to noise6 below).
noise v(xcomp.out) vtap dec 20 1 1g
let tap_noise_uv = noise2.onoise_total / dc1.gain * 1e6
let hv_noise_uv = tap_noise_uv / $&ratio
echo "tap_noise_uv = $&tap_noise_uv"
echo "hv_noise_uv = $&hv_noise_uv"

* RESISTOR CHECK
op
let check_ohm = v(check) / 0.1u
alter rplain = $&check_ohm
noise v(check) icheck dec 10 1 1k
noise v(plain) iplain dec 10 1 1k
let unit_noise_ratio = noise3.onoise_spectrum[0] / noise5.onoise_spectrum[0]
echo "unit_noise_ratio = $&unit_noise_ratio"
.endc
.end
