# Charge returned, first attempt: control inverters and a short dead time

We split each switch current of the pump's stage 3 by the phase state in one pump_stage run at tt. While both plates were low in the 3 ns dead time, the output PMOS pair conducted backwards from the stage output with its gates on the low partner node, and the input NMOS of the node about to rise stayed on. The pump_stage bench returned 60 % of the forward charge at tt.

| change | returned at tt, schematic | kept |
|---|---|---|
| a control inverter on each output switch gate, input on its own node, rails on the stage output and the partner | 43 % | yes |
| the input switch's control inverter with its low rail on the partner node | no change | yes |
| the kit's bottom-plate figures in place of 12 % of each MIM | 24 % | yes |
| 15 or 30 fF from the partner node to each input switch gate | 22.0 and 21.4 % | no |
| input switches gated straight from the partner node from stage 2 on | 64 % | no |
| feedback inverters of L = 0.5 um, dead time 0.6 to 1.1 ns | 10.3 % (7.6 % slow_cold, 13.9 % fast_hot) | yes |

Each figure is one pump_stage run on a copy of the tree. With the extracted pump, the CI run on a clean clone of commit 5ce1158 gave 15.8 % at tt, 12.5 % at slow_cold and 24.4 % at fast_hot. The rest flowed through the input switch of the node about to rise, whose control inverter, with its input on that node, turned it off only once the node had risen.
