pump_stage measure on known switch currents and phases

* Four periods of 250 ns, all inside the window. Each "current" is a voltage
* source read as amperes.
.param tclk=250n t_stop=1u supply=1.8
.csparam tclk={tclk}
.csparam t_stop={t_stop}
.csparam supply={supply}

* KNOWN ANSWERS
* Node a sits below both the input and the output, node b above both. So the
* input switch a (10 uA) and the output switch b (6 uA) conduct forward, and
* the output switch a (1 uA) and the input switch b (3 uA) backward: 16 and
* 4 pC over 1 us, 25 %.
.param na=10u nb=3u pa=1u pb=6u
.param vin=4.5 vout=5.8 va=4.4 vb=5.9
vna current_na 0 {na}
vnb current_nb 0 {nb}
vpa current_pa 0 {pa}
vpb current_pb 0 {pb}
vin input 0 {vin}
vout output 0 {vout}
vnode_a voltage_a 0 {va}
vnode_b voltage_b 0 {vb}

* PHASES
* Phase 1 high from 0 to 120 ns and phase 2 from 125 to 245 ns of each period,
* so both are low for 5 ns after each, with 0.1 ns edges.
.param rise1=0 rise2=125n width=119.9n
vph1 clock1 0 pulse(0 {supply} {rise1} 0.1n 0.1n {width} {tclk})
vph2 clock2 0 pulse(0 {supply} {rise2} 0.1n 0.1n {width} {tclk})

.tran 0.05n {t_stop}

.control
set num_threads=1
run
let n_a = abs(v(current_na))
let n_b = abs(v(current_nb))
let p_a = abs(v(current_pa))
let p_b = abs(v(current_pb))
let stage_in = v(input)
let stage_out = v(output)
let node_a = v(voltage_a)
let node_b = v(voltage_b)
let phase1 = v(clock1)
let phase2 = v(clock2)
.include pump_stage_measure.inc
.endc
.end
