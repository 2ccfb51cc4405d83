divider measure on ideal waveforms with known figures

* Same ramp as the bench with a shorter static part. Each figure has its own
* level or edge, and a decoy outside its window differs from it.
.param trim=0 supply=1.8
.param level={7.0+0.25*(trim >= 2 ? trim-4 : trim)}
.param raise1={level > 6.6 ? 1 : 0} raise2={level > 6.9 ? 1 : 0} raise3={level > 7.1 ? 1 : 0}
.param ratio={1.2/level} slope=0.5e6 hv_top={level+0.5} hv_set={level}
.param t_top={hv_top/slope} t_set={t_top+(hv_top-hv_set)/slope} t_stop={t_set+30u}
.param t_probe=20u step=10m
.csparam trim={trim}
.csparam supply={supply}
.csparam slope={slope}
.csparam hv_set={hv_set}
.csparam t_stop={t_stop}
.csparam t_probe={t_probe}
.csparam step={step}

* KNOWN ANSWERS
* The tap lags by a fixed voltage on the ramp and reads high by a fixed share
* at the end. Currents in amperes, charge in coulombs.
.param lag=2m gain_error=3m current_ramp=0.95u current_static=0.25u charge=0.5f
.param t_level={hv_set/slope}

* HV
vhv HV 0 pwl(0 0 {t_top} {hv_top} {t_set} {hv_set} {t_stop} {hv_set})

* Current that the divider draws, rising with HV on the ramp
ihv HV 0 pwl(0 0 {t_level} {current_ramp} {t_top} {current_ramp*t_top/t_level}
+ {t_set} {current_static} {t_stop} {current_static})

* TAP
vtap VTAP 0 pwl(0 {-lag} {t_top} {ratio*hv_top-lag} {t_set} {ratio*hv_set}
+ {t_stop-12u} {ratio*hv_set*(1+3*gain_error)} {t_stop-11u} {ratio*hv_set*(1+gain_error)} {t_stop} {ratio*hv_set*(1+gain_error)})

* RAISE LINES
* Held at the code's levels through the static window
vraise1 raise1 0 {raise1*supply}
vraise2 raise2 0 {raise2*supply}
vraise3 raise3 0 {raise3*supply}

* PROBE
* The probe draws its charge inside the window, and a decoy before it.
vprobe_tap probe 0 0
iprobe probe 0 pwl(0 0 {t_probe-0.5u} 0 {t_probe-0.499u} {3*charge/10n} {t_probe-0.49u} {3*charge/10n} {t_probe-0.489u} 0
+ {t_probe+0.1u} 0 {t_probe+0.101u} {charge/10n} {t_probe+0.11u} {charge/10n} {t_probe+0.111u} 0)

.tran 10n {t_stop}

.control
set num_threads=1
save v(hv) v(vtap) i(vhv) i(vprobe_tap) v(raise1) v(raise2) v(raise3)
run
.endc

.include divider_measure.inc
.end
