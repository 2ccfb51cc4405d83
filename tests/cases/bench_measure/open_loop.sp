open_loop measure on known output and supply currents

.param supply_voltage=1.8 t_stop=4u
.csparam supply_voltage={supply_voltage}
.csparam t_stop={t_stop}

* KNOWN ANSWERS
* HV ramps at 5 mV/us and reads 10.0 V at 3.5 us, the middle of the last
* microsecond. The loaded copy draws 20 uA, the held copy 50 uA for 6 uA into
* the holding source: efficiency 100 x 7 x 6 / (50 x 1.8) = 46.67 %.
.param slope=5e3 level=10.0 draw=20u held_draw=50u held_out=6u
vhv output_node 0 pwl(0 {level-3.5u*slope} {t_stop} {level+0.5u*slope})
vdd_macro supply_node 0 {supply_voltage}
idraw supply_node 0 {draw}
vdd_held held_supply_node 0 {supply_voltage}
iheld_draw held_supply_node 0 {held_draw}
vhold held_node 0 7.0
iheld_out 0 held_node {held_out}

.tran 10n {t_stop}

.control
set num_threads=1
run
let output = v(output_node)
let supply_current = i(vdd_macro)
let held_current = i(vhold)
let held_supply_current = i(vdd_held)
.include open_loop_measure.inc
.endc
.end
