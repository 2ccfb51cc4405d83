discharge measure on a known sink current

* Same timing as the bench. The current has its own level in each window and
* a different one in the microsecond before it.
.param t_seven=2u t_off=4u t_stop=20u
.csparam t_seven={t_seven}
.csparam t_off={t_off}
.csparam t_stop={t_stop}

* KNOWN ANSWERS
* Sink currents in amperes
.param sink=100u sink7=300u leak=2n

* The current source draws from the node that vhv holds, so vhv delivers it.
vhv hv_src 0 0
ihv hv_src 0 pwl(0 {sink/2} {t_seven-1u} {sink/2} {t_seven-0.999u} {sink} {t_seven} {sink}
+ {t_seven+0.001u} {2*sink7} {t_off-1u} {2*sink7} {t_off-0.999u} {sink7} {t_off} {sink7}
+ {t_off+0.001u} {10*leak} {t_stop-1.1u} {10*leak} {t_stop-1.099u} {leak} {t_stop} {leak})

.tran 10n {t_stop}

.control
set num_threads=1
save i(vhv)
run
.endc

.include discharge_measure.inc
.end
