mim overlap command on a capacitive divider

* STIMULUS
vph PH1 0 pwl(0 0 1n 0 2n 1)

* DEVICE UNDER TEST
xpump PH1 0 0 0 HV 0 0 hv_pump
rbleed HV 0 1e15

.tran 0.1n 10n

.control
set num_threads=1
save v(hv)
run
let hv_end = v(hv)[length(v(hv)) - 1]
echo "hv_v = $&hv_end"
.endc
.end
