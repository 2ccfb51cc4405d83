* a pump netlist in the form Magic writes, with switch a of the input pair in
* two parallel pieces and drain and source swapped on the others
.subckt hv_pump PH1 PH1B PH2 PH2B HV VDD VSS
X0 s2 ga3 a3 s2 sky130_fd_pr__nfet_g5v0d10v5 ad=0.6 pd=3.2 as=0.6 ps=3.2 w=2 l=0.5
X1 a3 ga3 s2 s2 sky130_fd_pr__nfet_g5v0d10v5 ad=0.6 pd=3.2 as=0.6 ps=3.2 w=2 l=0.5
X2 b3 gb3 s2 s2 sky130_fd_pr__nfet_g5v0d10v5 ad=1.2 pd=5.2
+ as=1.2 ps=5.2 w=4 l=0.5
X3 s3 gpa3 a3 s3 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5
X4 b3 gpb3 s3 s3 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5
X5 gpa3 a3 b3 s2 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
X6 a3 PH1 sky130_fd_pr__cap_mim_m3_1 l=22.21 w=22.21
C0 a3 VSS 1f
.ends
