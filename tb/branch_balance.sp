branch_balance: pump core from three starts, open loop at 0.75 uA, branches compared

.param tclk=250n
.param edge=5n
.param dead=2n
.param t_stop=12u
.csparam t_stop={t_stop}
.csparam tclk={tclk}

* SUPPLY
vdd_macro VDD 0 {vdd}

* CLOCKS
* Ideal non-overlapping phases, as in the pump_core bench, each copy through
* its own 150 ohm so that the copies cannot pull on each other.
vph1 ph1_source 0 pulse(0 {vdd} {dead} {edge} {edge} {tclk/2-2*edge-2*dead} {tclk})
vph2 ph2_source 0 pulse(0 {vdd} {tclk/2+dead} {edge} {edge} {tclk/2-2*edge-2*dead} {tclk})
rph1_symmetric ph1_source PH1_symmetric 150
rph1b_symmetric ph1_source PH1B_symmetric 150
rph2_symmetric ph2_source PH2_symmetric 150
rph2b_symmetric ph2_source PH2B_symmetric 150
rph1_a_high ph1_source PH1_a_high 150
rph1b_a_high ph1_source PH1B_a_high 150
rph2_a_high ph2_source PH2_a_high 150
rph2b_a_high ph2_source PH2B_a_high 150
rph1_b_high ph1_source PH1_b_high 150
rph1b_b_high ph1_source PH1B_b_high 150
rph2_b_high ph2_source PH2_b_high 150
rph2b_b_high ph2_source PH2B_b_high 150

* DEVICES UNDER TEST
xsymmetric PH1_symmetric PH1B_symmetric PH2_symmetric PH2B_symmetric hv_symmetric VDD 0 hv_pump
xa_high PH1_a_high PH1B_a_high PH2_a_high PH2B_a_high hv_a_high VDD 0 hv_pump
xb_high PH1_b_high PH1B_b_high PH2_b_high PH2B_b_high hv_b_high VDD 0 hv_pump

* LOADS
* 0.5 uA of load and the divider's 0.25 uA, with 1 pF so that HV settles
* within the run.
iload_symmetric hv_symmetric 0 0.75u
iload_a_high hv_a_high 0 0.75u
iload_b_high hv_b_high 0 0.75u
cload_symmetric hv_symmetric 0 1p
cload_a_high hv_a_high 0 1p
cload_b_high hv_b_high 0 1p

* PRESETS
* Stage outputs at the pump_core bench's settled shares of VDD. Both phases
* start low, so every pump node starts at its stage input and each series
* middle at the stage node that ties it. Then node a of every stage starts
* 0.5 V above that and node b 0.5 V below (a_high), or the reverse (b_high).
* A series middle takes half its node's offset. The pump before its ladder
* returned to balance from 0.25 V each way and stayed 0.6 V apart from 0.5 V.
.param r1=1.75 r2=2.36 r3=2.94 r4=3.61 r5=4.09 r6=4.88 skew=0.5
.ic v(xsymmetric.s1)={r1*vdd} v(xsymmetric.s2)={r2*vdd} v(xsymmetric.s3)={r3*vdd}
+ v(xsymmetric.s4)={r4*vdd} v(xsymmetric.s5)={r5*vdd} v(hv_symmetric)={r6*vdd}
+ v(xsymmetric.a1)={vdd} v(xsymmetric.b1)={vdd}
+ v(xsymmetric.a2)={r1*vdd} v(xsymmetric.b2)={r1*vdd}
+ v(xsymmetric.a3)={r2*vdd} v(xsymmetric.b3)={r2*vdd}
+ v(xsymmetric.a4)={r3*vdd} v(xsymmetric.b4)={r3*vdd}
+ v(xsymmetric.a5)={r4*vdd} v(xsymmetric.b5)={r4*vdd}
+ v(xsymmetric.a6)={r5*vdd} v(xsymmetric.b6)={r5*vdd}
+ v(xsymmetric.a5m)={r2*vdd} v(xsymmetric.b5m)={r2*vdd}
+ v(xsymmetric.a6m)={r3*vdd} v(xsymmetric.b6m)={r3*vdd}
.ic v(xa_high.s1)={r1*vdd} v(xa_high.s2)={r2*vdd} v(xa_high.s3)={r3*vdd}
+ v(xa_high.s4)={r4*vdd} v(xa_high.s5)={r5*vdd} v(hv_a_high)={r6*vdd}
+ v(xa_high.a1)={vdd+skew} v(xa_high.b1)={vdd-skew}
+ v(xa_high.a2)={r1*vdd+skew} v(xa_high.b2)={r1*vdd-skew}
+ v(xa_high.a3)={r2*vdd+skew} v(xa_high.b3)={r2*vdd-skew}
+ v(xa_high.a4)={r3*vdd+skew} v(xa_high.b4)={r3*vdd-skew}
+ v(xa_high.a5)={r4*vdd+skew} v(xa_high.b5)={r4*vdd-skew}
+ v(xa_high.a6)={r5*vdd+skew} v(xa_high.b6)={r5*vdd-skew}
+ v(xa_high.a5m)={r2*vdd+skew/2} v(xa_high.b5m)={r2*vdd-skew/2}
+ v(xa_high.a6m)={r3*vdd+skew/2} v(xa_high.b6m)={r3*vdd-skew/2}
.ic v(xb_high.s1)={r1*vdd} v(xb_high.s2)={r2*vdd} v(xb_high.s3)={r3*vdd}
+ v(xb_high.s4)={r4*vdd} v(xb_high.s5)={r5*vdd} v(hv_b_high)={r6*vdd}
+ v(xb_high.a1)={vdd-skew} v(xb_high.b1)={vdd+skew}
+ v(xb_high.a2)={r1*vdd-skew} v(xb_high.b2)={r1*vdd+skew}
+ v(xb_high.a3)={r2*vdd-skew} v(xb_high.b3)={r2*vdd+skew}
+ v(xb_high.a4)={r3*vdd-skew} v(xb_high.b4)={r3*vdd+skew}
+ v(xb_high.a5)={r4*vdd-skew} v(xb_high.b5)={r4*vdd+skew}
+ v(xb_high.a6)={r5*vdd-skew} v(xb_high.b6)={r5*vdd+skew}
+ v(xb_high.a5m)={r2*vdd-skew/2} v(xb_high.b5m)={r2*vdd+skew/2}
+ v(xb_high.a6m)={r3*vdd-skew/2} v(xb_high.b6m)={r3*vdd+skew/2}

.tran 1n {t_stop}

.control
set num_threads=1
set balance_starts = ( symmetric a_high b_high )
save v(hv_symmetric) v(hv_a_high) v(hv_b_high)
foreach start $balance_starts
  foreach k 1 2 3 4 5 6
    save v(x{$start}.a{$k}) v(x{$start}.b{$k})
  end
end
run
.include $ROOT/tb/branch_balance_measure.inc
.endc

.end
