.subckt hv_comp VTAP VREF CMP_EN CMP VDD VSS
xbias_switch bias_top enable_bar VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xbias_resistor bias_top bias VSS sky130_fd_pr__res_xhigh_po w=0.35 l=650 ; 4.8 MOhm
xbias_diode bias bias VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
.ends hv_comp
