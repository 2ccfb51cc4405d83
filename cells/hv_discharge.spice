.subckt hv_discharge HV DISCH VSS

* SWITCH
* At 1.5 um it sinks 97 uA from 1.0 V with a 1.62 V gate at slow_cold, twice
* the 50 uA needed, and leaks 1.6 nA at 7.3 V at fast_hot.
xswitch HV DISCH VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends hv_discharge
