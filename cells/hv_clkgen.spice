.subckt hv_clkgen CLKP PH1 PH1B PH2 PH2B VDD VSS

* INPUT
* Every short PMOS is hvt. At fast_hot a plain pfet_01v8 of L = 0.15 um leaks
* 57 nA per um, which put 1.4 uA into power-down. The hvt device leaks 86 pA
* per um and has 0.7 of the drive, so its widths are 1.4 times larger.
xinn clockb CLKP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinp clockb CLKP VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98

* CROSS-COUPLED NAND PAIR
* Each NAND waits for the other phase's feedback, so a phase rises only after
* the other phase output has fallen.
xnand1p1 set1 CLKP VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xnand1p2 set1 back2 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xnand1n1 set1 CLKP stack1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnand1n2 stack1 back2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnand2p1 set2 clockb VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xnand2p2 set2 back1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xnand2n1 set2 clockb stack2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnand2n2 stack2 back1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* PHASE 1 DRIVERS
* Taper of about 4 into two final inverters of 3.5 pF each.
xd1an drive1a set1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd1ap drive1a set1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
xd1bn drive1b drive1a VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xd1bp drive1b drive1a VDD VDD sky130_fd_pr__pfet_01v8_hvt w=5.6 l=0.15 ad=1.62 as=1.62 pd=11.78 ps=11.78
xd1n PH1 drive1b VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; edge 5 ns into 3.5 pF
xd1p PH1 drive1b VDD VDD sky130_fd_pr__pfet_01v8_hvt w=17 l=0.15 ad=4.93 as=4.93 pd=34.58 ps=34.58
xd1bn2 PH1B drive1b VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; stages 4 to 6
xd1bp2 PH1B drive1b VDD VDD sky130_fd_pr__pfet_01v8_hvt w=17 l=0.15 ad=4.93 as=4.93 pd=34.58 ps=34.58

* PHASE 2 DRIVERS
xd2an drive2a set2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd2ap drive2a set2 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
xd2bn drive2b drive2a VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xd2bp drive2b drive2a VDD VDD sky130_fd_pr__pfet_01v8_hvt w=5.6 l=0.15 ad=1.62 as=1.62 pd=11.78 ps=11.78
xd2n PH2 drive2b VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; edge 5 ns into 3.5 pF
xd2p PH2 drive2b VDD VDD sky130_fd_pr__pfet_01v8_hvt w=17 l=0.15 ad=4.93 as=4.93 pd=34.58 ps=34.58
xd2bn2 PH2B drive2b VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; stages 4 to 6
xd2bp2 PH2B drive2b VDD VDD sky130_fd_pr__pfet_01v8_hvt w=17 l=0.15 ad=4.93 as=4.93 pd=34.58 ps=34.58

* FEEDBACK DELAYS
* Taken from the phase outputs, so that the dead time includes the output
* edges. The pump's control inverters keep its switches off while both phases
* are low, so the dead time only has to keep the phases from overlapping. In
* the dead time the input switches of a stage still share charge between its
* two nodes, so it is short, about 0.6 ns at fast_hot and 1.1 ns at slow_cold.
xf1an delay1a PH1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; length sets the dead time
xf1ap delay1a PH1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; length sets the dead time
xf1bn delay1b delay1a VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; length sets the dead time
xf1bp delay1b delay1a VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; length sets the dead time
xf1cn back1 delay1b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; restores the edge after the delay
xf1cp back1 delay1b VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 ; restores the edge after the delay
xf2an delay2a PH2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; length sets the dead time
xf2ap delay2a PH2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; length sets the dead time
xf2bn delay2b delay2a VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; length sets the dead time
xf2bp delay2b delay2a VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; length sets the dead time
xf2cn back2 delay2b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; restores the edge after the delay
xf2cp back2 delay2b VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 ; restores the edge after the delay
.ends hv_clkgen
