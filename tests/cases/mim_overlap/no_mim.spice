* The MIM's model name is misspelt, so the netlist has none.
.subckt hv_pump PH1 PH1B PH2 PH2B HV VDD VSS
X1 a1 PH1 sky130_fd_pr__cap_mim_m3_2 l=10 w=10
C1 PH1 a1 44.3f
.ends hv_pump
