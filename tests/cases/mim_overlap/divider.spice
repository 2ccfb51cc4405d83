* A MIM of 200 fF between PH1 and HV, its 200 fF overlap, and 400 fF from HV
* to ground. A step of 1 V on PH1 moves HV by 1/3 V without the overlap and by
* 1/2 V with it.
.subckt hv_pump PH1 PH1B PH2 PH2B HV VDD VSS
X1 HV PH1 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
C1 PH1 HV 200f
C2 HV VSS 400f
.ends hv_pump
