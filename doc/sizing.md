# Response-surface sizing of the pump

We size the six-stage CTS pump with its clock driver by a response surface, following "An Efficient Model to Evaluate the Impact of Design Parameters on Charge Pump Circuits' Performances: Application on RFID Circuits" (sections 3 and 4). The paper fits quadratics of HV and I_SUNK over Wn, Wp, Cpump and the clock period from a small set of simulations. We use a face-centred central composite design in place of its Doehlert matrix. `make rsm` runs the package sizing, which writes the tables of runs/rsm and nothing else.

## Design and runs

- The four factors are coded from -1 to +1 over the ranges in the settings table of runs/rsm. The design has 16 factorial points, 8 axial points on the faces and the centre, 25 in all.
- Every point runs open loop at tt, slow_cold and fast_hot (corners from the locked limits) at two load points, 0.5 and 2 uA plus the divider's 0.25 uA. HV carries 1 pF in these runs, not the macro's 10 pF, since the load line is a DC figure and 10 pF would only slow the settling of HV. The clock enters through a kit buffer on its own supply, so I_SUNK is the supply current of the clock driver and the pump together.
- The centre runs first, from a ladder of stage voltages on a rough load line. Every other point starts from the settled end state of the centre at the same corner and load, stretched about VDD to the output that the centre's load line predicts for that point (Rout scaled as T / C).
- A run lasts 14 us rounded up to whole periods. HV and I_SUNK are averaged over the last whole number of periods that spans 1 us. The settle slope is the change of the mean HV between the last two such windows. A run whose slope exceeds 5 mV/us continues from its own end state, so that its tries add up to one longer run, up to five tries at the centre and for the confirmation and three elsewhere. A run that printed no end state restarts from the ladder at the value that its last three windows extrapolate to.
- Each run also prints the largest difference between the means of a stage's nodes a and b over the same window. Over 50 mV, the limit of the branch_balance row, the run counts as unbalanced and does not continue.

## Screening and fit

- A design case (point, corner and load) enters the fit only when its last try settled with balanced branches. A case that did not settle, ended unbalanced, failed or printed no figure stays in runs.csv with its status and is listed in screened.csv with its reason.
- At each corner, a point whose two loads both entered gives a load line, Rout = (HV(0.75 uA) - HV(2.25 uA)) / 1.5 uA and Voc = HV(0.75 uA) + 0.75 uA x Rout. A line that rises with the load is screened out too, with its Rout as the reason.
- We fit full quadratics (15 coefficients) with numpy least squares to Voc, to the log of the conductance 1 / Rout, and to I_SUNK at each load, at each corner, 12 surfaces in all. The factors of the fit are Wn, Wp, Cpump and the clock frequency, each scaled to -1 to +1 over the cube. The log keeps Rout positive and turns an ideal ladder's 2 f C / N into a sum, where the old fits of HV at two loads let Rout pass through zero.
- Every surface reports its leave-one-out residuals (each run against the fit of all the others, from the hat matrix), and every derived figure its leave-one-out error: at each point that entered, the figure from the left-out predictions of Voc, conductance and I_SUNK, minus the figure from the point's own runs, RMS over the points (left_out.csv).

## Calibration

The wake-up and ripple limits rest on estimates from the load line, so we calibrate them against the cycle bench once, at the centre point.

- While the centre runs, the cycle bench (tb/cycle.sp, the whole macro with the sequencer) runs twice with the pump at the centre's sizes and period, once at slow_cold for the wake-up time and once at fast_hot for the ripple, measured by the bench's own post step.
- Each factor is the simulated figure over the estimate from the centre's own load line at that corner. The choice multiplies the estimates by these factors. The factors are in calibration.csv.

## Choice

The choice uses the load line of each corner from the fitted Voc and conductance. scipy's SLSQP starts from the centre and the 16 corners of the half cube and keeps the best feasible result inside the cube. It holds these limits, each written on the conductance so that it stays smooth.

- The slow_cold open-loop HV at 1.25 uA is at least 7.94 V.
- The calibrated wake-up estimate is at most 20 us at every corner, half the 40 us row. The estimate is Rout Ceff ln(V_inf / (V_inf - 6.65 V)), with V_inf = Voc - 1.25 uA x Rout and Ceff = 10 pF + 1.5 pF + 2 N Cpump / 3 for N = 6. The solver holds the same bound written as the final value it needs, which stays defined where V_inf is below 6.65 V. The factor calibrated at slow_cold serves every corner.
- The calibrated ripple estimate is at most 150 mV at every corner, half the 300 mV row. With Imax = (Voc - 7 V) / Rout and Cout = 11.5 pF, the estimate sums Imax T / (2 Cout) for a half period, (Imax - 1.25 uA) td / Cout for the run-on while the loop stops, and 1.25 uA x T / Cout for the restart. The stop latency td = 100 ns + T is half a period longer than today's clock gate needs, which leaves room for a gate that waits for a clean clock edge. The factor is calibrated at fast_hot with today's latency, 100 ns + T / 2, and serves every corner.
- Imax exceeds 1.25 uA at every corner, so that the skip-mode duty stays below one.
- Rout is at least 0.3 of the ideal ladder's N / (2 f C) at every corner. The load line between the two loads is steeper than the ideal ladder with wide output switches, down to 0.42 of it in the design runs (Wp = 12 um at 100 ns), so the floor lies below every run and only keeps the solver from points where the fit predicts a pump with no output resistance.
- The leave-one-out error of Rout, as a share of Rout, is under a third at that corner. It is one figure a corner, so it either holds everywhere or leaves no feasible point.

The objective is the regulated supply current at tt. In skip mode the pump runs a duty D = 1.25 uA / Imax, and while it runs it delivers Imax at 7 V. With I_SUNK = a + b I from the two load points, the mean supply current is D (a + b Imax) = 1.25 uA x (a / Imax + b). The clock driver's share of a is paid only while the pump runs, which the duty accounts for.

runs/rsm names the limits that bind at the solver's point.

The chosen point is rounded to 0.01 um, 0.01 pF and 1 ns. Confirmation runs at that point at the three corners are compared with the surfaces' prediction, figure by figure. A figure is confirmed when its difference lies within its leave-one-out error at that corner, and the point is confirmed when every figure is. A confirmed point goes into cells/hv_pump.py, which the layout script reads, and the sequencer's clock period (its CLOCK_NS parameter, which keeps the 100 us timeout and the minimum count in microseconds), and the cycle bench runs it at the three corners.

## Third run

The third and last recorded run (runs/rsm) took its 150 design cases from `make rsm` on commit 22fdcf4, 28 minutes on three ngspice processes, and its fit, choice and confirmation from `python3 -m sizing confirm`. Every case settled with balanced branches, so none was screened out. The calibration factors are 3.12 for the wake-up and 0.48 for the ripple.

| corner | Voc, left out | Rout, left out, share of Rout | HV at 1.25 uA, left out | wake-up, left out | ripple, left out |
|---|---|---|---|---|---|
| tt | 0.083 V | 0.031 MOhm, 6 % | 0.061 V | 1.8 us | 9.5 mV |
| slow_cold | 0.33 V | 0.27 MOhm, 29 % | 0.22 V | 39 us | 26 mV |
| fast_hot | 0.11 V | 0.037 MOhm, 7 % | 0.092 V | 2.0 us | 11.7 mV |

The solver chose Wn = 2 um, Wp = 12 um, Cpump = 0.7 pF and Tclk = 122 ns, on the faces of Wn and Wp, with the fast_hot ripple estimate binding at 150 mV and 8.34 uA of regulated supply current predicted at tt. The confirmation runs held 31 of the 33 figures within their leave-one-out errors. At tt Imax at 7 V came to 12.89 uA against 12.02 uA predicted (error 0.81 uA) and the ripple estimate to 147.5 against 137.1 mV (error 9.5 mV), so the choice is not confirmed, and its fast_hot ripple estimate came to 157.7 mV, over its bound. The pump keeps the start point. The slow_cold surfaces have the largest leave-one-out errors.
