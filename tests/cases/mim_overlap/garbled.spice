* C2 has lost its value.
.subckt hv_pump PH1 PH1B PH2 PH2B HV VDD VSS
X1 a1 PH1 sky130_fd_pr__cap_mim_m3_1 l=10 w=10
C1 PH1 a1 44.3f
C2 a1 HV
.ends hv_pump
