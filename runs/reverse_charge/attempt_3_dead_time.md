# Charge returned, third attempt: a longer dead time with the new switch drive

With the input switches now off while both phases are low, a longer dead time no longer shares charge between a stage's nodes, so we lengthened it again. We ran the pump_stage run deck of the fast_hot run of the second attempt (extracted pump, commit 54985d2) with the clock driver's feedback inverters at longer channels, outside any make target.

| feedback inverters | dead time at fast_hot | returned | input NMOS | output PMOS |
|---|---|---|---|---|
| L = 0.5 um (kept) | 0.58 ns | 11.6 % | 0.39 pC | 0.24 pC |
| L = 1.0 um | 1.25 ns | 11.3 % | 0.34 pC | 0.28 pC |
| L = 1.5 um | 1.85 ns | 10.95 % | 0.33 pC | 0.27 pC |

Three times the dead time took 0.6 point off. The charge returns at the falling plate, which no dead time precedes: the output switch of the falling node conducts backwards until its node is a threshold below the stage output. Turning it off first needs switch phases nested inside the plate phases (a four-phase driver), which this clock driver does not make. We did not keep the change. The row stays unmet with its best figure, on the extracted pump at every corner in the CI run.
