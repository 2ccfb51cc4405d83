discharge: sink current and off leakage of hv_discharge

.param t_seven=2u t_off=4u t_stop=20u
.csparam t_seven={t_seven}
.csparam t_off={t_off}
.csparam t_stop={t_stop}

.include $ROOT/build/kit/sc_hd_cells.spice
.include $ROOT/cells/hv_discharge.spice

* SUPPLIES
vdd_bench VDDB 0 {vdd}

* HV
* 1.0 V at the end of a fall, then 7.0 V, then 7.3 V with the gate low.
vhv hv_src 0 pwl(0 1.0 {t_seven} 1.0 {t_seven+100n} 7.0 {t_off} 7.0 {t_off+100n} 7.3 {t_stop} 7.3)
rhv hv_src HV 10

* GATE
* DISCH comes from a kit buffer in the 1.8 V domain.
vdisch disch_src 0 pwl(0 {vdd} {t_off} {vdd} {t_off+2n} 0)
xbuf_disch disch_src 0 0 VDDB VDDB DISCH sky130_fd_sc_hd__buf_2

* DEVICE UNDER TEST
xdischarge HV DISCH 0 hv_discharge

.options method=gear
.tran 1n {t_stop}

.control
set num_threads=1
save v(hv) i(vhv)
run
.endc

.include $ROOT/tb/discharge_measure.inc
.end
