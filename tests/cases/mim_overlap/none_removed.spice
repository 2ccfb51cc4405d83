* One MIM, and no capacitor across it.
.subckt hv_pump PH1 PH1B PH2 PH2B HV VDD VSS
X1 a1 PH1 sky130_fd_pr__cap_mim_m3_1 l=10 w=10
C1 PH1 VSS 40f
C2 a1 HV 5f
.ends hv_pump
