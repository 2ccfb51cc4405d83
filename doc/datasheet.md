# antenna-write-pump datasheet

## Design

The macro makes the 7.0 V write voltage of a passive UHF RFID tag's EEPROM from the tag's rectified 1.62 to 1.98 V supply, on SKY130, at -20 to 85 C. A six-stage charge-transfer-switch pump with two branches a stage is clocked in bursts. Each stage's switches are gated through small control inverters from the next stage, so that they block fully in the off phase. A res_xhigh_po divider with MIM speed-up capacitors and a five-transistor comparator stop the clock when HV is above 7.0 V and restart it below (skip mode). A SystemVerilog sequencer starts the pump on EN, raises HV_OK at the first valid trip, raises TIMEOUT when none comes in 100 us or one comes too early, and discharges HV when EN falls. At the typical corner the macro draws about 22 uW while it holds 7.0 V into 1 uA.

```
 CLK ──> dlclkp ──> and3 ──CLKP──> hv_clkgen ──PH1,PH1B,PH2,PH2B──> hv_pump ──HV──┬──> HV (1 uA, 10 pF)
          ^ enable   ^ EN, RST_N                                                   │
 EN, RST_N ──> hv_seq ──DISCH──> hv_discharge ─────────────────────────────────────┤
              │  ^  └──CMP_EN──> hv_comp <──VTAP── hv_divider <────────────────────┘
              │  └──────CMP───── hv_comp <──VREF (1.2 V)
              └──> HV_OK, TIMEOUT
```

## Pins

| pin | direction | level | function |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | rectified supply, also the logic supply |
| CLK | input | VDD | pump clock, 250 ns period, 50 % duty |
| RST_N | input | VDD | power-on reset, low active, asynchronous |
| EN | input | VDD | 1 requests HV, 0 is power-down, asynchronous clear |
| VREF | input | 1.2 V | bandgap reference, gate load only |
| HV | output | 0 to 7.3 V | regulated write voltage |
| HV_OK | output | VDD | raised at the first valid trip, cleared on disable |
| TIMEOUT | output | VDD | raised when no valid trip came within 100 us of wake-up, or a trip came within the minimum count of 11.5 us |

## Operating conditions

| quantity | value |
|---|---|
| supply | 1.62 to 1.98 V |
| temperature | -20 to 85 C |
| reference | 1.2 V through up to 20 kOhm |
| load | 1 uA and 10 pF for every figure below, 0 to 2 uA in the model's records |
| clock | 250 ns period from a kit buffer |

## Operation

After EN rises, two synchroniser flops and the state register start the pump 0.75 us later (three clock periods). The comparator is ignored until it has reported CMP low once. The first rise of CMP after the minimum count of 46 clock periods (11.5 us) raises HV_OK, and from then on CMP gates the clock directly through the kit's clock gate, so the pump stops within half a period of a trip. EN or RST_N low clears every register of the sequencer at once, stops the pump clock through the and3 even with CLK held high, and turns the discharge switch on.

A trip within the minimum count raises TIMEOUT and discharges HV. This catches a missing reference, with which the comparator trips once the tap passes the threshold of its input device (HV between 2.1 and 2.9 V). With no trip at all, TIMEOUT follows 100 us after wake-up and the pump stops and discharges.

## Specification and results

FIGURES_TABLE

The source column says what gave each figure:

- **extracted** is the whole macro or the clock driver and pump with the pump core as extracted from its layout (Magic, capacitance only), and the other blocks as schematics with estimated wire loads.
- **schematic** is a block bench on its schematic netlist.
- **model** is the real-number model in Icarus with the sequencer's RTL.
- **flow** is the sequencer after the stock OpenROAD flow on sky130_fd_sc_hd, timed with its extracted parasitics.

## Curves

Wake-up, regulation and discharge at the three corners (cycle bench, extracted pump):

![regulation](datasheet_regulation.png)

Open-loop HV and supply current of the clock driver and pump against the load, with the clock always on (open_loop bench, extracted pump). The runs last 16 us from a preset near the 1 uA state, and HV still rises by up to 25 mV/us at their end, so the light-load points lie a few hundred millivolts under the settled values:

![open loop](datasheet_open_loop.png)

Comparator trip point and delay at 10 mV overdrive (comparator bench, schematic). The falling delay, from a tap falling below VREF to CMP low, restarts the pump and has no row:

![comparator](datasheet_comparator.png)

Pump core layout, 260 by 110 um:

![pump layout](hv_pump_layout.png)

The curves come from `make datasheet`, which runs the benches at the three corners and writes runs/datasheet with the figures of each run. RUNS_SENTENCE

## Model

The real-number model (model/, SystemVerilog, run in Icarus with the sequencer's RTL and the clock gate's logic) describes the pump as the lower of two load lines, each an open-circuit voltage behind an output resistance. At each edge of the gated clock it delivers that line's current for half a period, and it draws Iq + G Iout from the supply while it pumps. HV follows (Cload + Cstored + Cdivider) dHV/dt = Ipump - Iload - HV/Rdivider - Idischarge in 1 ns steps. The comparator trips at (VREF + offset)/ratio after one delay, and the discharge switch is a resistance.

The model bench of the sign-off run takes every parameter at its corner from short transistor runs with the extracted pump:

- the light-load line from the 0.5 and 2 uA points (plus the divider current) with the clock always on,
- the heavy-load line from HV held at half the target and at the target, since the pump delivers less than the light-load line below a knee near 8 V,
- offset, delay and supply current from the comparator bench,
- the divider's ratio, resistance and 100 kHz capacitance, and the switch's resistance at 1.0 V, from an operating point.

The stored charge of the stages (Cstored = 2 N Cpump / 3, 4 pF) is a design value. The same bench then runs the transistor cycle deck and the model with the same timing and compares the regulated means.

MODEL_TABLE

The model's records (make model_records, runs/model) regulate over the supply from 1.62 to 1.98 V at tt within 36 mV of the transistors, over the load from 0 to 2 uA (7.022 to 6.989 V), and through a train of 20 writes, each of which regulates with HV_OK.

## Known limits

- **Exposure before the timeout.** With no valid trip (a dead comparator, or VREF above the tap's range) the pump runs open loop until the 100 us timeout. EXPOSURE_SENTENCE
- **Minimum count.** The first valid trip must come later than 11.5 us after wake-up, and a missing reference trips at up to 9.3 us (early_trip bench at slow_cold). The load capacitance sets how early a valid trip can come. We ran the model with the fast_hot parameters that the model bench extracted on commit 44e7ad5, once for each load, outside any make target. With 10 pF the first trip came 14.7 us after wake-up at 1 uA and 13.1 us with no load current. With 7 pF and no load current it came at 10.8 us, and the sequencer raised TIMEOUT, as it did at 5 pF and 1 uA (10.5 us). HV therefore needs about 8 pF or more of load capacitance.
- **Resistor temperature coefficient.** The kit models the body of res_xhigh_po as a resistor whose value depends on its voltage, and ngspice drops the temperature coefficient of such a resistor. The divider ratio does not depend on it, since both legs are the same material, but the comparator's bias resistor keeps its 25 C value at -20 and 85 C. The crossings run (runs/crossings) lengthened that resistor by the kit's coefficients (by 12 % at slow_cold and by -13 % at fast_hot) and every comparator row held, with the delay at 64.5 ns at slow_cold.
- **Noise.** ngspice has no periodic noise analysis. NOISE_SENTENCE
- **Regulation error.** The regulated level is taken untrimmed. It is set by the divider ratio (35 units, 6 in the lower leg, 0.157 % of systematic error from the substrate voltage coefficient), the comparator offset and the ripple's asymmetry. The mismatch run gives the spread at tt.
- **Charge returned by the pump.** The middle stage returns more than the 5 % of its forward charge that we set as our own limit, through the input switch of the node about to rise. It costs efficiency, not function.
- **Well junctions.** The extraction carries the well junctions as area capacitances only. The kit's diode models put about 30 fF a stage more on the p-well junction, which the simulations leave out.
