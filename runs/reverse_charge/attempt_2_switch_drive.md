# Charge returned, second attempt: input switches off before their node rises

The input switch's control inverter takes its input from the stage output and switches by its rails, the next stage's node of the same branch and the partner node. Both rails fall at the start of the dead time, so the switch is off before its own node rises. The output switch's control inverter PMOS has its rail on the next stage's node, and a MIM ladder holds the stage outputs (Design failures, Unequal branches in the sizing runs).

| run | corner | returned |
|---|---|---|
| pump_stage, schematic, commit 0f1078f (`signoff sim signoff/hvgen.toml pump_stage --corner tt --schematic`) | tt | 4.4 % |
| pump_stage, extracted pump drawn again, commit 54985d2 (`signoff sim signoff/hvgen.toml pump_stage --corner fast_hot`) | fast_hot | 11.6 % |

In that fast_hot run, of 5.50 pC forward over four periods, the input NMOS pair returned 0.39 pC and the output PMOS pair 0.24 pC, nearly all of it while both phases were low. The second phase pair (PH1B, PH2B) falls about 0.1 ns after the first at half supply, so stage 3's input switch, whose rail is stage 4's node on the second pair, turns off late. The output switch turns off only once its node has fallen a threshold below the stage output, so for that first part of the fall it draws charge back from the stage output, and the next stage's input switch, still on, passes part of that dip back too. We kept the change, which halved the returned charge at fast_hot.
