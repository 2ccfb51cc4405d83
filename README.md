# antenna-write-pump

A hard-macro high-voltage generator for the EEPROM of a passive UHF RFID tag, on SKY130. It regulates 7.0 V for row writes from the tag's rectified 1.62 to 1.98 V supply at -20 to 85 C, within 55 uW. A six-stage charge-transfer-switch (CTS) pump is clocked in bursts. A res_xhigh_po divider and a five-transistor comparator stop the clock when HV is above 7.0 V and restart it below (skip mode). A SystemVerilog sequencer starts the pump on enable, raises HV_OK at the first valid trip, flags a timeout and discharges HV on disable.

## Block diagram

```
 CLK ──> dlclkp ──> and3 ──CLKP──> hv_clkgen ──PH1,PH1B,PH2,PH2B──> hv_pump ──HV──┬──> HV (1 uA, 10 pF)
          ^ enable   ^ EN, RST_N                                                   │
 EN, RST_N ──> hv_seq ──DISCH──> hv_discharge ─────────────────────────────────────┤
              │  ^  └──CMP_EN──> hv_comp <──VTAP── hv_divider <────────────────────┘
              │  └──────CMP───── hv_comp <──VREF (1.2 V)
              └──> HV_OK, TIMEOUT
```

The clock gate's enable is "pumping allowed and not CMP", taken straight from the comparator, so the pump stops within half a clock period of a trip. The and3 after the gate stops the clock at once when EN or RST_N falls, also with the clock held high.

| block | file | contents |
|---|---|---|
| hv_clkgen | cells/hv_clkgen.spice | non-overlapping two-phase driver, cross-coupled NAND pair with a dead time of about 1 ns, tapered chains |
| hv_pump | cells/hv_pump.spice (typed out by cells/hv_pump.py), layout/hv_pump.tcl | six dual-branch stages, g5v0d10v5 switches each gated through a control inverter, every stage in an isolated p-well over deep n-well, series MIM pairs in stages 5 and 6, drawn in Magic |
| hv_divider | cells/hv_divider.spice (typed out by cells/hv_divider.py) | 35 res_xhigh_po units 0.69 um wide (29 over 6), MIM speed-up capacitors |
| hv_comp | cells/hv_comp.spice | NMOS-input five-transistor OTA with lvt mirror load and output inverter, bias off with CMP_EN low |
| hv_discharge | cells/hv_discharge.spice | one nfet_g5v0d10v5 from HV to VSS |
| hv_seq | rtl/hv_seq.sv | sequencer, run in ngspice through d_cosim and Icarus |
| hv_top | cells/hv_top.spice | the blocks, the sequencer and the kit's clock gate, and3 and buffers |
| model | model/*.sv | real-number model of pump, comparator, divider, discharge switch and clock gate around the sequencer's RTL, one module a file |
| flow | flow/ | the sequencer through the stock OpenROAD flow, its constraints and its timing at the slow and fast libraries |

## Ports

| port | direction | level | function |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | rectified supply, also the logic supply |
| CLK | input | VDD | pump clock, 250 ns period |
| RST_N | input | VDD | power-on reset, low active, asynchronous |
| EN | input | VDD | 1 requests HV, 0 is power-down |
| VREF | input | 1.2 V | bandgap reference, gate load only |
| HV | output | 0 to 7.3 V | regulated output |
| HV_OK | output | VDD | raised at the first valid trip, cleared on disable |
| TIMEOUT | output | VDD | raised when no valid trip came within 100 us, or a trip came too early |

## Results

The figures below come from the whole run of `signoff run signoff/hvgen.toml` that the CI script made on a clean clone of commit ebc429e, at the corners tt (1.8 V, 25 C), slow_cold (ss, 1.62 V, -20 C) and fast_hot (ff, 1.98 V, 85 C). Every bench that uses the pump simulated its extracted layout (Magic, capacitance only), in the mismatch run too, as the netlists in the run folders show. signoff's own table (values.csv) labels the deck benches' figures as schematic all the same. The other blocks are schematic netlists with estimated wire loads. Worst is the worst corner, and a mismatch row is the worst of ten fixed-seed samples at tt.

| row | limit | worst | where | status |
|---|---|---|---|---|
| regulates with HV_OK raised (function_tt, function) | 1 | 1 | every corner | met |
| regulated mean output | 6.7 to 7.3 V | 7.043 V | slow_cold | met |
| regulated mean output, mismatch | 6.7 to 7.3 V | 7.060 V | tt sample 9 | met |
| wake-up to 6.65 V | at most 40 us | 24.4 us | slow_cold | met |
| wake-up at typical (stretch) | at most 20 us | 18.0 us | tt | met |
| ripple in regulation | at most 300 mV | 141 mV | fast_hot | met |
| supply power in regulation | at most 55 uW | 21.7 uW | tt | met |
| power-down current, clock held | at most 200 nA | 58.5 nA | fast_hot | met |
| discharge to 1.0 V | at most 5 us | 0.80 us | slow_cold | met |
| open loop at 1 uA over 7 VDD (stretch) | at least 0.70 | 0.831 | slow_cold | met |
| model agreement | at most 0.15 V | | | not built |
| HV at the end of reset | within 0.1 V of 0 | 0.3 uV | fast_hot | met |
| largest MIM voltage | at most 5.0 V | 4.51 V | fast_hot | met |
| largest g5v0d10v5 Vds, Vgs, Vgd | 10.5, 5.5, 5.5 V | 1.98, 3.03, 2.99 V | tt, fast_hot, fast_hot | met |
| largest reverse body bias | at most 5.5 V | 1.88 V | tt | met |
| comparator delay, 10 mV overdrive | at most 100 ns | 60.4 ns | slow_cold | met |
| comparator current with CMP_EN low | at most 20 nA | 4.3 nA | fast_hot | met |
| comparator offset, mismatch | within 10 mV | -7.66 mV | tt sample 1 | met |
| divider ratio error | within 0.5 % | 0.157 % | fast_hot | met |
| divider ratio error, mismatch | within 0.5 % | 0.337 % | tt sample 3 | met |
| divider error on a 0.5 V/us ramp, referred to HV | within 50 mV | -21.3 mV | fast_hot | met |
| discharge sink at 1.0 V | at least 50 uA | 97 uA | slow_cold | met |
| clock dead time | 0.3 to 5 ns | 0.60 ns | fast_hot | met |
| charge returned per cycle, middle stage | at most 5 % | 24.4 % | fast_hot | missed |
| TIMEOUT with no trip | 100 us within a period | 100.0 us | fast_hot | met |
| pump stopped and HV under 1.0 V after TIMEOUT | 5 us | 0.53 us | fast_hot | met |
| TIMEOUT with VREF at 0 V | within 5 us | 4.25 us | fast_hot | met |
| enable low for one period in wake-up, clean restart | 1 | 1 | fast_hot | met |

Every row after the model row is the project's own. The mode-change rows run at fast_hot only. The pump's own configuration, `signoff run signoff/hv_pump.toml`, passes DRC, LVS and extraction of the drawn pump and its open-loop row (8.26 V at 1.25 uA at its worst corner against 7.94 V), SIGNOFF PASS in the same CI run. Every row not met and every part not yet built is listed in signoff/pending with its reason. The sequencer's bench, reset test and flow, the model and the datasheet are not built yet.

In the same CI run the open_loop bench gives an efficiency of 49.5 % at slow_cold with HV held at 7.0 V (output power over supply power of clock driver and pump). With no valid trip the pump reaches 10.98 V at fast_hot and a MIM capacitor holds more than 5.0 V for 81.7 us before the timeout stops it (timeout_fault bench). This exposure is a known limit.

## Pump layout

layout/hv_pump.tcl draws the pump core in Magic from the kit's device generators, with wiring of its own (`make layout`, about a second). The core is 260 by 110 um, 28 942 um2. The six stages stand in a row, the two branches of each stage mirrored about its axis, every stage's NMOS in an isolated p-well on the stage input over a deep n-well on the stage output. The pump capacitors lie above and below the devices with their met3 plates on the clock tracks, and the four tie resistors of the series pairs lie under the capacitors of stages 5 and 6.

![pump layout](doc/hv_pump_layout.png)

The picture comes from `make layout_picture`. Magic's extraction carries the met3 plates, the wiring and both well junctions, the junctions as area capacitances only. The kit's diode models put about 30 fF a stage more on the p-well junction, which the simulations leave out.

## Sizing

The second response-surface run (`make rsm`, 41 minutes on three ngspice processes, results in runs/rsm, method in the document Response-surface sizing of the pump) chose Wn = 8 um, Wp = 12 um, Cpump = 1.23 pF and Tclk = 228 ns, on two faces of the cube, and missed its confirmation. In ten of its 75 design cases, and in the confirmation at tt, the open-loop pump settled with its two branches unequal and a lower output at the lighter load, which the fit took in. The pump in cells/ therefore keeps the start point (Wn = Wp = 4 um, Cpump = 1 pF, Tclk = 250 ns), which regulates at every corner and in the mismatch run above. The cause of the unequal state is open.

## Commands

The main job runs the whole macro at the typical corner and prints its figures:

    make cycle

The tests run pytest, then `signoff run` on each configuration in signoff/, and print the pending list:

    make test

Both need ngspice 45 with XSPICE and d_cosim, Icarus Verilog, Magic, KLayout, Yosys, OpenROAD with its stock flow under `FLOW_HOME`, the SKY130 kit under `PDK_ROOT`, Python 3 with numpy, scipy and pytest, and the sign-off command `signoff`. The project needs `signoff`, which judges every row of the specification. Only a run that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list in signoff/pending. The CI script, which installs what it needs, builds the netlists, the sequencer and the pump layout, and then runs `make test`, took 766 s on a clean clone of commit ebc429e.

Other targets, none of them part of the tests:

| command | what it does |
|---|---|
| `make layout` | draws the pump core into build/layout/hv_pump.gds (part of `make all`) |
| `make layout_picture` | writes doc/hv_pump_layout.png from that layout |
| `make rsm` | the response-surface sizing, about 41 minutes on three ngspice processes, rewrites runs/rsm |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges, rewrites runs/crossings |
| `make model_records` | the model bench at tt over the supply, then the model over the load and through a train of writes, about 12 minutes, rewrites runs/model |
| `make datasheet` | the regulation, open-loop and comparator benches at the three corners, rewrites runs/datasheet and the datasheet's curves in doc/ (needs matplotlib) |
| `python3 -m flow` | the sequencer through the OpenROAD flow into build/flow, about 100 s on two threads |
