* Included inside the open_loop bench's control block after its run. The deck
* sets the csparams supply_voltage and t_stop and the vectors output (HV of
* the loaded copy), supply_current (its supply source's current),
* held_current (the current into the source that holds the second copy's HV
* at 7 V) and held_supply_current (that copy's supply source's current).

* INPUTS
* A failed measure would keep an old value, so every input is checked first.
foreach name supply_voltage t_stop output supply_current held_current held_supply_current
  let found = 0
  let found = length({$name})
  if found = 0
    echo "open_loop: input {$name} not set"
    quit 1
  end
end
if vecmax(time) < t_stop - 1n
  echo "open_loop: the run ends before t_stop"
  quit 1
end

* WINDOWS
* The last microsecond and the one before it. Each measure starts at a mark.
let t_end = t_stop
let t_last = t_stop - 1u
let t_before = t_stop - 2u
let hv_last = -1e3
let hv_before = -1e3
let supply = 1e3
let held_out = -1e3
let held_supply = 1e3
meas tran hv_last avg output from=$&t_last to=$&t_end
meas tran hv_before avg output from=$&t_before to=$&t_last
meas tran supply avg supply_current from=$&t_last to=$&t_end
meas tran held_out avg held_current from=$&t_last to=$&t_end
meas tran held_supply avg held_supply_current from=$&t_last to=$&t_end
if hv_last < -1e2 or hv_before < -1e2 or supply > 1e2 or held_out < -1e2 or held_supply > 1e2
  echo "open_loop: a measure failed"
  quit 1
end

* FIGURES
let hv_ratio = hv_last / (7 * supply_voltage)
let settle_mv_per_us = (hv_last - hv_before) * 1e3
let supply_ua = -supply * 1e6
echo "hv_v = $&hv_last"
echo "hv_ratio = $&hv_ratio"
echo "settle_mv_per_us = $&settle_mv_per_us"
echo "supply_ua = $&supply_ua"

* EFFICIENCY
* Current into the holding source is the pump's output current, and a
* supply source delivers a negative current.
let held_out_ua = held_out * 1e6
let held_supply_ua = -held_supply * 1e6
let efficiency_pct = 100 * 7.0 * held_out / (-held_supply * supply_voltage)
echo "held_out_ua = $&held_out_ua"
echo "held_supply_ua = $&held_supply_ua"
echo "efficiency_pct = $&efficiency_pct"
