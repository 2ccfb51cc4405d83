.subckt hv_top CLK EN RST_N TRIM1 TRIM0 VREF HV HV_OK TIMEOUT VDD VSS

* SEQUENCER
* The registers run in d_cosim. The deck defines the model hv_seq_cosim with
* the path of the compiled sequencer and includes the kit cells (make kit).
* Vector ports take their bits most significant first.
aseq_in [CLK RST_N EN CMP TRIM1 TRIM0] [clk_d rst_n_d en_d cmp_d trim1_d trim0_d] hv_top_logic_in
aseq [clk_d rst_n_d en_d cmp_d trim1_d trim0_d] [pump_d cmp_en_d disch_d ok_d timeout_d raise3_d raise2_d raise1_d] hv_seq_cosim
aseq_out [pump_d cmp_en_d disch_d ok_d timeout_d raise3_d raise2_d raise1_d] [pump_r cmp_en_r disch_r ok_r timeout_r raise3_r raise2_r raise1_r] hv_top_logic_out
.model hv_top_logic_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=100p fall_delay=100p
.model hv_top_logic_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=1n t_fall=1n

* LOGIC OUTPUT BUFFERS
xbuf_pump pump_r VSS VSS VDD VDD PUMP_ALLOW sky130_fd_sc_hd__buf_2
xbuf_cmp_en cmp_en_r VSS VSS VDD VDD CMP_EN sky130_fd_sc_hd__buf_2
xbuf_disch disch_r VSS VSS VDD VDD DISCH sky130_fd_sc_hd__buf_2
xbuf_ok ok_r VSS VSS VDD VDD HV_OK sky130_fd_sc_hd__buf_2
xbuf_timeout timeout_r VSS VSS VDD VDD TIMEOUT sky130_fd_sc_hd__buf_2
xbuf_raise1 raise1_r VSS VSS VDD VDD RAISE1 sky130_fd_sc_hd__buf_2
xbuf_raise2 raise2_r VSS VSS VDD VDD RAISE2 sky130_fd_sc_hd__buf_2
xbuf_raise3 raise3_r VSS VSS VDD VDD RAISE3 sky130_fd_sc_hd__buf_2

* CLOCK GATE
* Kit cells in the block hv_clock_gate, which the deck includes.
xclock_gate CLK CMP PUMP_ALLOW RST_N CLKP VDD VSS hv_clock_gate

* ANALOG BLOCKS
xclkgen CLKP PH1 PH1B PH2 PH2B VDD VSS hv_clkgen
xpump PH1 PH1B PH2 PH2B HV VDD VSS hv_pump
xdivider HV VTAP RAISE1 RAISE2 RAISE3 VSS hv_divider
xcomp VTAP VREF CMP_EN CMP VDD VSS hv_comp
xdischarge HV DISCH VSS hv_discharge

* WIRE ESTIMATES
* About 0.1 fF/um of met1 to met2 routing between blocks.
cw_clkp CLKP VSS 10f
cw_cmp CMP VSS 10f
cw_vtap VTAP VSS 5f
cw_hv HV VSS 30f
cw_disch DISCH VSS 10f
cw_cmp_en CMP_EN VSS 10f
.ends hv_top
