comparator measure on ideal waveforms with known figures

* Same timing as the bench. Each figure has its own level or edge, and a
* decoy outside its window differs from it.
.param supply=1.8 reference=1.2 step=10m span=30m edge=20n
.param t_enable=2u t_below=6u t_above=9u t_ramp=11u ramp=20u t_stop={t_ramp+2*ramp}
.csparam supply={supply}
.csparam reference={reference}
.csparam step={step}
.csparam t_enable={t_enable}
.csparam t_below={t_below}
.csparam t_above={t_above}
.csparam t_ramp={t_ramp}
.csparam ramp={ramp}

* KNOWN ANSWERS
* Levels in volts, currents in amperes, delays in seconds.
.param high=1.76 low=0.04 off_peak=0.05
.param off_current=30n current_high=1.5u current_low=1.2u
.param delay_fall=100n delay_rise=50n
.param trip_fall=1.195 trip_rise=1.199
.param mirror=0.9 tail=0.5 dip=0.1 charge=0.6f

* Times at which the ramps pass the trip levels
.param t_trip_fall={t_ramp+edge+(reference+span-trip_fall)/(2*span)*(ramp-edge)}
.param t_trip_rise={t_ramp+ramp+(trip_rise-reference+span)/(2*span)*ramp}
.param t_fall={t_below+edge/2+delay_fall}
.param t_rise={t_above+edge/2+delay_rise}

* TAP
vtap VTAP 0 pwl(0 {reference+step} {t_below} {reference+step} {t_below+edge} {reference-step}
+ {t_above} {reference-step} {t_above+edge} {reference+step} {t_ramp} {reference+step}
+ {t_ramp+edge} {reference+span} {t_ramp+ramp} {reference-span} {t_ramp+2*ramp} {reference+span})

* OUTPUT
* Symmetric about half the supply, so each edge crosses it at its midpoint.
vcmp CMP 0 pwl(0 0 {t_enable-0.5u} 0 {t_enable-0.49u} {off_peak} {t_enable-0.48u} 0
+ {t_enable+0.5u} 0 {t_enable+0.6u} {high}
+ {t_fall-0.5n} {high} {t_fall+0.5n} {low}
+ {t_rise-0.5n} {low} {t_rise+0.5n} {high}
+ {t_trip_fall-0.5n} {high} {t_trip_fall+0.5n} {low}
+ {t_trip_rise-0.5n} {low} {t_trip_rise+0.5n} {high} {t_stop} {high})

* INNER NODES
* The mirror dips twice: once inside the headroom window and deeper before it.
.subckt comparator_nodes VSS
vmirror mirror VSS pwl(0 {mirror} {t_above-1.5u} {mirror} {t_above-1.49u} {mirror-3*dip} {t_above-1.48u} {mirror}
+ {t_above-0.5u} {mirror} {t_above-0.49u} {mirror-dip} {t_above-0.48u} {mirror})
vtail tail VSS {tail}
.ends comparator_nodes
xcomp 0 comparator_nodes

* SUPPLY CURRENT
* A different current in each state, and a larger one after the enable window.
vdd_comp VDD 0 {supply}
icomp VDD 0 pwl(0 {off_current} {t_enable} {off_current} {t_enable+0.1u} {3*current_high}
+ {t_below-1.5u} {3*current_high} {t_below-1.49u} {current_high} {t_below} {current_high}
+ {t_below+0.01u} {current_low} {t_above} {current_low} {t_above+0.01u} 0)

* PROBE
* The probe draws its charge inside the window, and a decoy before it.
vprobe_tap probe 0 0
iprobe probe 0 pwl(0 0 {t_above-0.5u} 0 {t_above-0.499u} {3*charge/10n} {t_above-0.49u} {3*charge/10n} {t_above-0.489u} 0
+ {t_above+0.1u} 0 {t_above+0.101u} {charge/10n} {t_above+0.11u} {charge/10n} {t_above+0.111u} 0)

.tran 10n {t_stop}

.control
set num_threads=1
save v(vtap) v(cmp) v(xcomp.mirror) v(xcomp.tail) i(vdd_comp) i(vprobe_tap)
run
.endc

.include comparator_measure.inc
.end
