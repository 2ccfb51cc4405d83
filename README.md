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
| hv_clkgen | cells/hv_clkgen.spice | non-overlapping two-phase driver, cross-coupled NAND pair, tapered chains |
| hv_pump | cells/hv_pump.spice (typed out by cells/hv_pump.py) | six cross-coupled dual-branch stages, g5v0d10v5 switches, NMOS gated through control inverters, isolated p-wells from stage 2, series MIM pairs in stages 5 and 6 |
| hv_divider | cells/hv_divider.spice (typed out by cells/hv_divider.py) | 35 res_xhigh_po units (29 over 6), MIM speed-up capacitors |
| hv_comp | cells/hv_comp.spice | NMOS-input five-transistor OTA with lvt mirror load and output inverter, bias off with CMP_EN low |
| hv_discharge | cells/hv_discharge.spice | one nfet_g5v0d10v5 from HV to VSS |
| hv_seq | rtl/hv_seq.sv | sequencer, run in ngspice through d_cosim and Icarus |
| hv_top | cells/hv_top.spice | the blocks, the sequencer and the kit's clock gate, and3 and buffers |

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

The figures below come from the whole run of `signoff run signoff/hvgen.toml` that the CI script made on a clean clone of commit 129f093, on the schematic netlists (every block as transistors, estimated wire loads, no layout), at the corners tt (1.8 V, 25 C), slow_cold (ss, 1.62 V, -20 C) and fast_hot (ff, 1.98 V, 85 C). Worst is the worst corner, and the mismatch row is the worst of ten fixed-seed samples at tt.

| row | limit | worst | where | status |
|---|---|---|---|---|
| regulates with HV_OK raised (function_tt, function) | 1 | 1 | every corner | met |
| regulated mean output | 6.7 to 7.3 V | 7.012 V | slow_cold | met |
| regulated mean output, mismatch | 6.7 to 7.3 V | 7.029 V | tt sample 9 | met |
| wake-up to 6.65 V | at most 40 us | 25.9 us | slow_cold | met |
| wake-up at typical (stretch) | at most 20 us | 19.0 us | tt | met |
| ripple in regulation | at most 300 mV | 144 mV | fast_hot | met |
| supply power in regulation | at most 55 uW | 30.7 uW | tt | met |
| power-down current, clock held | at most 200 nA | 75 nA | fast_hot | met |
| discharge to 1.0 V | at most 5 us | 0.68 us | slow_cold | met |
| open loop at 1 uA over 7 VDD (stretch) | at least 0.70 | 0.768 | slow_cold | met |
| model agreement | at most 0.15 V | | | not built |
| largest MIM voltage | at most 5.0 V | 4.83 V | slow_cold | met |
| largest g5v0d10v5 Vds, Vgs, Vgd | 10.5, 5.5, 5.5 V | 2.78, 2.92, 2.91 V | slow_cold, fast_hot, fast_hot | met |
| largest reverse body bias | at most 5.5 V | 1.98 V | fast_hot | met |
| comparator delay, 10 mV overdrive | at most 100 ns | 60.4 ns | slow_cold | met |
| comparator current with CMP_EN low | at most 20 nA | 4.3 nA | fast_hot | met |
| divider ratio error | within 0.5 % | 0.157 % | fast_hot | met |
| divider error on a 0.5 V/us ramp, referred to HV | within 50 mV | 11.6 mV | slow_cold | met |
| discharge sink at 1.0 V | at least 50 uA | 97 uA | slow_cold | met |
| charge returned per cycle, middle stage | at most 5 % | 79 % | fast_hot | missed |

The MIM, device-stress, comparator, divider, discharge and pump-stage rows are the project's own. Every row not met and every part not yet built is listed in signoff/pending with its reason. The sequencer's bench, reset test and flow, the model, the pump layout and the planted faults are not built yet.

At tt the cycle bench (`make cycle`) also prints the gating latency from a trip to the end of the last pump clock pulse (under half a clock period), and the pump runs about a quarter of the clock cycles in regulation.

## Sizing

The response surface chose Wn = 6.36 um, Wp = 8 um, Cpump = 0.83 pF and Tclk = 150 ns, with two factors on the edge of the cube. Its confirmation run missed the sizing's own open-loop bound at slow_cold (7.72 V at 1.25 uA against 7.94 V), because the surfaces put Rout 25 to 30 % low. The pump in cells/ therefore keeps the start point of the design (Wn = Wp = 4 um, Cpump = 1 pF, Tclk = 250 ns), which gives 8.76 V open loop at slow_cold. A second recorded run with a moved cube is pending.

## Commands

The main job runs the whole macro at the typical corner and prints its figures:

    make cycle

The tests run pytest, then `signoff run` on each configuration in signoff/, and print the pending list:

    make test

Both need ngspice 45 with XSPICE and d_cosim, Icarus Verilog, the SKY130 kit under `PDK_ROOT`, Python 3 with numpy, scipy and pytest, and the sign-off command `signoff`. The project needs `signoff`, which judges every row of the specification. Only a run that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list in signoff/pending. The CI script, which installs what it needs and then runs `make test`, took 525 s on a clean clone of commit 129f093.

The pump was sized by a response surface over the switch widths, the pump capacitance and the clock period (`make rsm`, about 27 minutes on three ngspice processes, results in runs/rsm). That target is not part of the tests. Its runs were made before the short PMOS of the clock driver became hvt devices for power-down leakage. Their widths keep the drive about equal, and we have not repeated the runs.
