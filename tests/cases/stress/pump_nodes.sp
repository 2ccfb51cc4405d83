stress include on a pump of fixed node voltages

* Every pump node is a source to ground, so each stress figure has a known
* value. The case file sets the node values as parameters.
.include case.inc

.subckt hv_pump PH1 PH1B PH2 PH2B HV VDD VSS
vs1 s1 VSS {s1}
vs2 s2 VSS {s2}
vs3 s3 VSS {s3}
vs4 s4 VSS {s4}
vs5 s5 VSS {s5}
va1 a1 VSS {a1}
vb1 b1 VSS {b1}
va2 a2 VSS {a2}
vb2 b2 VSS {b2}
va3 a3 VSS {a3}
vb3 b3 VSS {b3}
va4 a4 VSS {a4}
vb4 b4 VSS {b4}
va5 a5 VSS {a5}
vb5 b5 VSS {b5}
va6 a6 VSS {a6}
vb6 b6 VSS {b6}
va5m a5m VSS {a5m}
vb5m b5m VSS {b5m}
va6m a6m VSS {a6m}
vb6m b6m VSS {b6m}
vga1 ga1 VSS {ga1}
vgb1 gb1 VSS {gb1}
vga2 ga2 VSS {ga2}
vgb2 gb2 VSS {gb2}
vga3 ga3 VSS {ga3}
vgb3 gb3 VSS {gb3}
vga4 ga4 VSS {ga4}
vgb4 gb4 VSS {gb4}
vga5 ga5 VSS {ga5}
vgb5 gb5 VSS {gb5}
vgpa1 gpa1 VSS {gpa1}
vgpb1 gpb1 VSS {gpb1}
vgpa2 gpa2 VSS {gpa2}
vgpb2 gpb2 VSS {gpb2}
vgpa3 gpa3 VSS {gpa3}
vgpb3 gpb3 VSS {gpb3}
vgpa4 gpa4 VSS {gpa4}
vgpb4 gpb4 VSS {gpb4}
vgpa5 gpa5 VSS {gpa5}
vgpb5 gpb5 VSS {gpb5}
vgpa6 gpa6 VSS {gpa6}
vgpb6 gpb6 VSS {gpb6}
.ends hv_pump

vph1 ph1 0 {ph1}
vph1b ph1b 0 {ph1b}
vph2 ph2 0 {ph2}
vph2b ph2b 0 {ph2b}
vhv hv 0 {hv}
vvdd vdd 0 {vdd}
xpump ph1 ph1b ph2 ph2b hv vdd 0 hv_pump
.tran 1n 10n

.control
set num_threads=1
run
set pump_path = xpump
set pump_ports = ( ph1 ph1b ph2 ph2b hv vdd )
.endc
.include pump_stress.inc
.end
