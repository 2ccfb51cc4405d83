* Included after the deck's own control block. The deck sets the csparams
* t_seven, t_off and t_stop and saves i(vhv), the current of the source that
* feeds HV.

.control

* INPUTS
* A failed measure would keep an old value, so every input is checked first.
foreach name t_seven t_off t_stop
  let found = 0
  let found = length({$name})
  if found = 0
    echo "discharge: csparam {$name} not set"
    quit 1
  end
end
let found = 0
let found = length(i(vhv))
if found = 0
  echo "discharge: i(vhv) not saved"
  quit 1
end
if vecmax(time) < t_stop - 1n
  echo "discharge: the run ends before t_stop"
  quit 1
end

* FIGURES
* Each figure is averaged over the last microsecond of its state.
let t_from = t_seven - 1u
meas tran sink avg i(vhv) from=$&t_from to=$&t_seven
let t_from = t_off - 1u
meas tran sink7 avg i(vhv) from=$&t_from to=$&t_off
let t_from = t_stop - 1u
meas tran leak avg i(vhv) from=$&t_from to=$&t_stop
let sink_ua = -1e6 * sink
let sink7_ua = -1e6 * sink7
let off_leak_na = -1e9 * leak
echo "sink_ua = $&sink_ua"
echo "sink7_ua = $&sink7_ua"
echo "off_leak_na = $&off_leak_na"
.endc
