* Three MIMs, the middle one's parameters on a continuation line. C1 runs
* against its MIM's order of nets, C2 with it, C3 against it with a scale of
* p. C4 to C6 join terminals of different MIMs or a MIM and another net, and
* C7 is in another subcircuit with the same net names.
.subckt hv_pump PH1 PH1B PH2 PH2B HV VDD VSS
X1 a1 PH1 sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X2 HV m sky130_fd_pr__cap_mim_m3_1
+ l=10 w=10
X3 m PH2 sky130_fd_pr__cap_mim_m3_1 l=10 w=10
C1 PH1 a1 44.3f
C2 HV m 8.8e-14
C3 PH2 m 0.05p
C4 a1 HV 5f
C5 PH1 VSS 40f
C6 a1 m 2f
.ends hv_pump

.subckt other PH1 a1
C7 PH1 a1 1f
.ends other
