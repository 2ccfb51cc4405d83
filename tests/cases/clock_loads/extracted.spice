* a pump netlist in the form Magic writes, written for this test: clocks to VSS
* in both node orders, one value on a continuation line and in femtofarads
.subckt hv_pump PH1 PH1B PH2 PH2B HV VDD VSS
X0 a1 PH1 sky130_fd_pr__cap_mim_m3_1 l=22.21 w=22.21
Cw1 PH1 VSS 3.0e-14
Cw2 VSS PH1 1.0e-14
Cw3 PH2 VSS 4.4e-14
Cw4 PH1B VSS 40f
Cw5 PH2B VSS
+ 4.2e-14
Cw6 PH1 PH2 2.2e-14
Cw7 PH1 a1 4.4e-14
Cw8 a1 VSS 1.0e-13
.ends hv_pump

.subckt other PH1 VSS
C1 PH1 VSS 1p
.ends other
