branch balance measure on known branch levels

* Same window as the bench. Each copy's nodes hold their levels in the last
* 2 us and other levels before, so a measure over the wrong window shows.
.param tclk=250n t_stop=12u
.csparam tclk={tclk}
.csparam t_stop={t_stop}

* KNOWN ANSWERS
* Stage 3 of a_high 200 mV apart, stage 5 of b_high 300 mV the other way.
* Node a1 of the symmetric copy swings 4 V about its mean of 2 V, half a
* period high and half low, and node b1 holds 2 V, so they are 0 V apart.
.param a3_a_high=4.2 b5_b_high=6.3 hv_a_high=9.0 hv_b_high=9.5

* The nodes are inside the subcircuit, as in the pump.
.subckt levels la1=2 la2=3 la3=4 la4=5 la5=6 la6=7 lb1=2 lb2=3 lb3=4 lb4=5 lb5=6 lb6=7 swing=0
va1 a1 a1_level pulse({-swing} {swing} 0 1p 1p {tclk/2-1p} {tclk})
va1_level a1_level 0 pwl(0 0 {t_stop-2u} 0 {t_stop-2u+1p} {la1})
va2 a2 0 pwl(0 0 {t_stop-2u} 0 {t_stop-2u+1p} {la2})
va3 a3 0 pwl(0 0 {t_stop-2u} 0 {t_stop-2u+1p} {la3})
va4 a4 0 pwl(0 0 {t_stop-2u} 0 {t_stop-2u+1p} {la4})
va5 a5 0 pwl(0 0 {t_stop-2u} 0 {t_stop-2u+1p} {la5})
va6 a6 0 pwl(0 0 {t_stop-2u} 0 {t_stop-2u+1p} {la6})
vb1 b1 0 pwl(0 9 {t_stop-2u} 9 {t_stop-2u+1p} {lb1})
vb2 b2 0 pwl(0 9 {t_stop-2u} 9 {t_stop-2u+1p} {lb2})
vb3 b3 0 pwl(0 9 {t_stop-2u} 9 {t_stop-2u+1p} {lb3})
vb4 b4 0 pwl(0 9 {t_stop-2u} 9 {t_stop-2u+1p} {lb4})
vb5 b5 0 pwl(0 9 {t_stop-2u} 9 {t_stop-2u+1p} {lb5})
vb6 b6 0 pwl(0 9 {t_stop-2u} 9 {t_stop-2u+1p} {lb6})
.ends

xsymmetric levels swing=2
xa_high levels la3={a3_a_high}
xb_high levels lb5={b5_b_high}
vhv_symmetric hv_symmetric 0 8.0
vhv_a_high hv_a_high 0 {hv_a_high}
vhv_b_high hv_b_high 0 {hv_b_high}

.tran 1n {t_stop}

.control
set num_threads=1
set balance_starts = ( symmetric a_high b_high )
run
.include branch_balance_measure.inc
.endc
.end
