# agapump

agapump is a dual-rail charge pump IP for a SKY130 CMOS image sensor. An LDO regulates a local 2.2 V rail (VIN) from the shared 3.0 to 3.6 V supply. One flying capacitor Cf is charged from VIN, stacked on VIN to feed VPOS (at least 3.9 V, pixel reset boost), charged again, and hung below ground to feed VNEG (at most -1.8 V, transfer-gate off level). The sequence charge, boost, charge, invert repeats every two clock periods, so one capacitor serves both rails. Each rail carries 50 uA into 200 pF.

```
 VDD 3.0-3.6 V                         VHI = max(VIN, VPOS, T)
   |                                      |
 +-v------+  VIN 2.2 V   +-------------+  |  +------------------------------+
 |  ldo   |----+-------->|   clkgen    |--P1,P2,P3-->| pump_core             |--> VPOS --+-- Cpos 200 pF
 | (VREF, |    |         | NOR loop,   |  |  | well_select, lvlshift_pos,   |            |
 |  EN)   |  C_LDO       | delay chain,|  |  | lvlshift_neg, S1..S6,        |--> VNEG --+-- Cneg 200 pF
 +--------+  400 pF      | toggle      |  |  | flying capacitor Cf 120 pF   |
   ^  ^                  +-------------+  |  +------------------------------+
  VREF EN ---------------------^  ^ CLK (1.8 V logic, 6 MHz)
```

The clock frequency and switch widths come from the sizing script (`python3 -m sizing.size`), which applies the complete-charging, ripple and loss equations of "Frequency and Switch Network Optimization for the Built-in Charge Pump of a TFT-LCD Driver IC" (sections 3 and 4), rewritten for one flying capacitor, to device figures that it simulates from the kit at each corner.

## Ports

| port | direction | range | notes |
|---|---|---|---|
| VDD | supply | 3.0 to 3.6 V | shared supply |
| VSS | ground | 0 V | substrate |
| VREF | input | 1.2 V | from the bandgap, no DC load |
| EN | input | 0 / 1.62 to 1.98 V | high enables the LDO and the pump |
| CLK | input | 0 / 1.62 to 1.98 V, 6 MHz, 50% duty | pump clock |
| VPOS | output | at least 3.9 V at 50 uA | 200 pF on chip |
| VNEG | output | at most -1.8 V at 50 uA | 200 pF on chip |
| VLDO | output | 2.2 V | the pump's rail, brought out for test |

## Results

Every figure below is from the transistor schematic (no block is drawn yet), made by the whole sign-off run of `.ci/run` on a clean clone of commit 5980e49 (`signoff run signoff/agapump.toml`, figures in `build/signoff/agapump/spec/values.csv`). Corners are tt (3.3 V, 27 C), ss_cold (3.0 V, -20 C, high passives) and ff_hot (3.6 V, 85 C, low passives). Mismatch rows give the range over their samples.

| row | limit | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|
| VPOS at 50 uA | at least 3.9 V | 4.171 V | 4.191 V | 4.146 V | pump |
| VNEG at 50 uA | at most -1.8 V | -1.984 V | -2.006 V | -1.957 V | pump |
| efficiency from VIN | at least 55% | 61.8% | 62.7% | 60.6% | pump |
| VPOS ripple | at most 100 mV | 74.9 mV | 66.9 mV | 84.8 mV | pump |
| supply rejection at 50 kHz | at least 22 dB | 28.9 dB | 27.5 dB | 30.1 dB | pump |
| VPOS at 100 uA (stretch) | at least 3.9 V | 3.992 V | 4.026 V | 3.949 V | pump |
| start-up margin from ground | at least 0 mV | 184 mV | 206 mV | 157 mV | startup |
| start-up time to 90% (stretch) | at most 30 us | 3.4 us | 4.1 us | 2.9 us | startup |
| start-up junction forward bias | at most 400 mV | 218 mV | 187 mV | 264 mV | startup |
| start-up with 1.62 V logic at 3.6 V | at least 0 mV | | | 157 mV | startup |
| LDO phase margin at 10 uA | at least 45 deg | 72.3 deg | 72.6 deg | 72.3 deg | ldo_loop |
| LDO phase margin at 1 mA | at least 45 deg | 58.9 deg | 55.1 deg | 64.5 deg | ldo_loop |
| LDO output, 30 samples | 2.156 to 2.244 V | 2.195 to 2.209 V | 2.194 to 2.209 V | 2.196 to 2.210 V | ldo_dc |
| smallest clock gap, 20 samples | at least 2 ns | 4.06 ns | 4.74 ns | 3.54 ns | clockgen |
| supply current, outputs unloaded | at most 400 uA | 292 uA | | | idle |

The model agreement row has no figure yet, because the real-number model is not built. It stands in `signoff/pending` with every part not built yet.

## Tools

The project needs `signoff`, the sign-off command installed on the design machines. It runs the benches at each corner, holds every figure to the locked limits in `signoff/agapump.limits.toml`, and prints a verdict on its last line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

It also needs ngspice 45, xschem and Magic with the sky130A PDK under `$PDK_ROOT`, netgen and KLayout (which signoff runs for LVS and DRC), and Python 3 with NumPy and pytest (`requirements.txt`). The layout picture is rendered with the `klayout` module of `$PYTHON_EXE`.

## Use

| command | what it does |
|---|---|
| `make` | netlists the xschem cells, draws the pump core and runs the whole circuit at typical: start-up from both rails at ground |
| `make layout` | draws the pump core from `layout/pump_core.tcl` into `build/layout/pump_core.gds` |
| `make test` | the test command of CI: pytest, then `signoff run` whole on each configuration in `signoff/` |
| `make crossings` | runs each block's shortest bench at the four crossing corners outside CI (`doc/crossings.md`) |
| `python3 -m sizing.size` | prints the frequency, switch widths, gate-charge loads and predicted rails at typical and at the worst VNEG corner, with the reason for each drawn width that departs from them |
| `$PYTHON_EXE layout/render.py build/layout/pump_core.gds doc/pump_core_layout.png` | renders the drawn core |

`.ci/run` installs what CI uses, runs `make test` and prints `signoff/pending`.

## Files

| folder | contents |
|---|---|
| `xschem/` | leaf cells (LDO core, divider, EN receiver, clock cells, level shifters, well selector, switches) |
| `spice/` | upper levels: `ldo`, `clkgen`, `pump_core`, `pump`, `agapump` |
| `layout/` | the Magic script that draws the pump core, and its renderer |
| `benches/` | ngspice testbenches, one per bench of the sign-off configurations, and the pump core's design deck |
| `measure/` | gap, pump, start-up and restart measurements that the benches call after each run |
| `sizing/` | switch and MIM characterisation and the sizing equations |
| `crossings/` | the crossing corners and the script that runs them |
| `signoff/` | the sign-off configurations (`agapump` of kind models, `pump_core` of kind analog), the locked limits and the pending list |
| `tests/` | pytest cases of the measurements and the sizing, their inputs, and the planted faults |
| `doc/` | design notes, the plan review, the crossing table and the drawn core |
