.subckt hv_comp VTAP VREF CMP_EN CMP VDD VSS

* ENABLE
xenable_p enable_bar CMP_EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xenable_n enable_bar CMP_EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* BIAS
* The resistor sets the bias leg to 0.25 uA at tt. In power-down the switch
* opens the leg and the clamp holds every current source off.
xbias_switch bias_top enable_bar VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbias_resistor bias_top bias VSS sky130_fd_pr__res_xhigh_po w=0.35 l=650 ; 4.8 MOhm
xbias_diode bias bias VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long for mirror accuracy
xbias_clamp bias enable_bar VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* TAIL
* Four bias units, 1.0 uA at tt. At 0.5 uA the delay for a 10 mV overdrive
* was 92 ns at slow_cold, too close to the 100 ns limit, and the offset grew.
xtail_a tail bias VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail_b tail bias VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail_c tail bias VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail_d tail bias VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* INPUT PAIR
* Low current density for gain, area for an offset of 1.7 mV in the pair.
xinput_tap out VTAP tail VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinput_ref mirror VREF tail VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* MIRROR LOAD
* Each side is two units in series. Strong inversion (0.47 V of overdrive at
* tt) brings the lvt mismatch to a quarter at the input. More overdrive costs
* the headroom above the tail at slow_cold.
xload_diode_top mirror_stack mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xload_diode_bottom mirror mirror mirror_stack VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xload_out_top out_stack mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xload_out_bottom out mirror out_stack VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xout_clamp out CMP_EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* OUTPUT INVERTER
* The PMOS is one unit of the load, so at the balanced output it would source
* twice the load current. The bias unit sinks half the load current, so the
* inverter trips above the balanced output at every corner, and the output
* node swings less before it trips than with a full copy of the load.
xinverter_p CMP out VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinverter_n CMP bias VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcmp_clamp CMP enable_bar VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends hv_comp
