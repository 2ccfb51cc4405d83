clock_driver measure on known phases

* Five periods of 250 ns, the last four inside the window.
.param tclk=250n t_stop=1.25u supply=1.8
.csparam tclk={tclk}
.csparam t_stop={t_stop}
.csparam supply={supply}

* CLOCK AND PHASES
* CLKP high for the first half of each period. Phase 2 falls 1 ns after each
* rise of CLKP and phase 1 rises 3 ns later. Phase 1 falls 1 ns after each
* fall of CLKP and phase 2 rises 8 ns later. Edges are 0.1 ns.
.param rise1=4n width1=121.9n rise2=134n width2=116.9n
vclock clock_node 0 pulse(0 {supply} 0 0.1n 0.1n 124.9n {tclk})
vph1 clock1 0 pulse(0 {supply} {rise1} 0.1n 0.1n {width1} {tclk})
vph2 clock2 0 pulse(0 {supply} {rise2} 0.1n 0.1n {width2} {tclk})

.tran 0.02n {t_stop}

.control
set num_threads=1
run
let clock = v(clock_node)
let phase1 = v(clock1)
let phase2 = v(clock2)
.include clock_driver_measure.inc
.endc
.end
