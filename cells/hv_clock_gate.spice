.subckt hv_clock_gate CLK CMP PUMP_ALLOW RST_N CLKP VDD VSS

* CLOCK GATE
* CMP is taken by a flop on the falling edge of CLK, so the latch's enable
* moves only while the latch is open, with half a period to settle before it
* closes. A trip can cost one pump pulse more than a direct path.
xgate_sample CLK CMP RST_N VSS VSS VDD VDD CMP_SAMPLED sky130_fd_sc_hd__dfrtn_1 ; smallest drive, one gate load
xgate_enable CMP_SAMPLED PUMP_ALLOW VSS VSS VDD VDD GATE sky130_fd_sc_hd__and2b_1 ; smallest drive, one gate load
xgate CLK GATE VSS VSS VDD VDD GCLK sky130_fd_sc_hd__dlclkp_1 ; smallest drive, one gate load

* PUMP_ALLOW falls at once with EN or RST_N and otherwise moves only on the
* falling edge, where GCLK is low, so it cuts the clock without a runt.
xgate_and GCLK PUMP_ALLOW VSS VSS VDD VDD CLKP sky130_fd_sc_hd__and2_1 ; smallest drive, clock driver input and wire
.ends hv_clock_gate
