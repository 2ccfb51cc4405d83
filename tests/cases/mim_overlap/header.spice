* Stands in for the kit: the MIM as an ideal capacitor of 2 fF/um2.
.param vdd=1.8 iload=1u
.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 w=1 l=1
cmim c0 c1 {2e-15*w*l}
.ends sky130_fd_pr__cap_mim_m3_1
