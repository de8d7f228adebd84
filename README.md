# agapump

agapump is a dual-rail charge pump IP for a SKY130 CMOS image sensor. An LDO regulates a local 2.2 V rail (VIN) from the shared 3.0 to 3.6 V supply. One flying capacitor Cf is charged from VIN, stacked on VIN to feed VPOS (at least 3.9 V, pixel reset boost), charged again, and hung below ground to feed VNEG (at most -1.8 V, transfer-gate off level). The sequence charge, boost, charge, invert repeats every two clock periods, so one capacitor serves both rails. Each rail carries 50 uA into 200 pF. The datasheet, with its electrical characteristics and curves, is `doc/datasheet.md`.

```
 VDD 3.0-3.6 V                         VHI = max(VIN, VPOS, T)
   |                                      |
 +-v------+  VIN 2.2 V   +-------------+  |  +------------------------------+
 |  ldo * |----+-------->|  clkgen *   |--P1,P1T,P2,P3,P3T-->| pump_core *   |--> VPOS --+-- Cpos 200 pF
 | (VREF, |    |         | NOR loop,   |  |  | well_select, lvlshift_pos,   |            |
 |  C_LDO |  VLDO        | delay chain,|  |  | lvlshift_neg, S1..S6,        |--> VNEG --+-- Cneg 200 pF
 | 400 pF)|              | toggle, park|  |  | flying capacitor Cf 120 pF   |
 +--------+              +-------------+  |  +------------------------------+
   ^   ^ LDOEN               ^ RUN, PARK ^ CLK (1.8 V logic, 6 MHz)
  VREF |                     |
 +-----+---------------------+--------------------------------------------------------+
 | pump_guard * (VDD): EN, supply check, clock watch, junction sense on VIN, VPOS, VNEG |
 +--------------------------------------------------------------------------------------+
 * drawn in Magic, checked by DRC and LVS, and simulated from its extraction in every whole-circuit bench
```

The pump guard decides when the pump may switch. EN low, a supply too low for the guard's own comparators (below about 2.3 V at tt), a clock that has stopped for about 0.7 us, or rails from which a boost would forward-bias a plate junction (VPOS above 2 VIN, or abs(VNEG) above VIN) park the pump, with T and B at VSS and Cf empty. The guard releases once the junctions allow, lets Cf refill from VIN, and then starts the pump, so a start from ground keeps its soft start. It keeps the LDO on for about 1.3 us after EN falls, until Cf is empty.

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

The LDO (with C_LDO), the clock generator, the pump core and the pump guard are drawn (`doc/*_layout.png`). Each has a configuration of kind analog in `signoff/` with DRC, LVS and one row on the block alone, and every whole-circuit bench of `signoff/agapump.toml` simulates the four blocks from their capacitance extraction. Cpos, Cneg, the plate keeper and the top level are still schematics. The figures below come from the whole sign-off run of `make signoff` on commit ccf9d7f, which ended with SIGNOFF PASS for all five configurations (figures in `build/signoff/NAME/spec/values.csv`) and took 137 CPU-minutes, 19.2 min on 8 cores, under the 180 run-minutes that a 2-core machine can finish within CI's limit (design notes, CI time). `.ci/run` on a clean clone of b32f154 with an empty HOME gave SIGNOFF PASS for all five and the same figures in 21.1 min on 8 cores (149 CPU-minutes with installs and layouts). On a slower machine, `.ci/run` on a clean clone of 936474d, the same circuit and decks, gave the same verdicts and figures in 45.3 min on 8 cores and 321 CPU-minutes, over the 180 run-minutes; that row is in `signoff/pending`. signoff's table labels every figure of the `agapump` configuration (kind models) as schematic, but the netlist of each run (`cells.spice`) carries each drawn block extracted by Magic. Corners are tt (3.3 V, 27 C), ss_cold (3.0 V, -20 C, high passives) and ff_hot (3.6 V, 85 C, low passives). Rows over samples or cases give the range.

| row | limit | tt | ss_cold | ff_hot | bench | view |
|---|---|---|---|---|---|---|
| VPOS at 50 uA | at least 3.9 V | 4.125 V | 4.146 V | 4.101 V | pump | drawn blocks extracted |
| VNEG at 50 uA | at most -1.8 V | -1.951 V | -1.974 V | -1.923 V | pump | drawn blocks extracted |
| efficiency from VIN | at least 55% | 60.1 % | 60.9 % | 59.0 % | pump | drawn blocks extracted |
| VPOS ripple | at most 100 mV | 68.5 mV | 61.1 mV | 77.5 mV | pump | drawn blocks extracted |
| supply rejection at 50 kHz | at least 22 dB | 28.7 dB | 27.4 dB | 29.9 dB | pump | drawn blocks extracted |
| VPOS at 100 uA (stretch) | at least 3.9 V | 3.893 V, **missed** | 3.927 V | 3.850 V, **missed** | pump | drawn blocks extracted |
| start-up margin from ground | at least 0 mV | 151 mV | 173 mV | 123 mV | startup | drawn blocks extracted |
| start-up time to 90% (stretch) | at most 30 us | 5.44 us | 6.77 us | 4.76 us | startup | drawn blocks extracted |
| start-up junction forward bias | at most 300 mV | 205 mV | 186 mV | 243 mV | startup | drawn blocks extracted |
| start-up with 1.62 V logic | at least 0 mV |  |  | 123 mV | startup | drawn blocks extracted |
| start-up with 1.62 V logic at 3.6 V | at least 0 mV |  | 174 mV |  | startup | drawn blocks extracted |
| restart margin, nine cases | at least 0 mV | 133 to 342 mV | 85 to 347 mV | 117 to 335 mV | restart | drawn blocks extracted |
| restart junction forward bias, nine cases | at most 400 mV | 126 to 338 mV | 128 to 303 mV | 126 to 294 mV | restart | drawn blocks extracted |
| restart pump-enable rises, nine cases | exactly 1 | 1 | 1 | 1 | restart | drawn blocks extracted |
| power-up junction forward bias (restart case 0) | at most 300 mV | 211 mV | 191 mV | 237 mV | restart | drawn blocks extracted |
| LDO phase margin, 10 uA and 1 mA, with C_LDO and Cf held in its charge phase | at least 45 deg | 68.8 / 77.0 deg | 71.3 / 76.7 deg | 66.3 / 77.6 deg | ldo_loop | schematic |
| LDO loop gain at 50 kHz, pump load | at least 32 dB | 35.0 dB | 33.7 dB | 36.2 dB | ldo_loop | schematic |
| LDO output, 30 samples a corner | 2.156 to 2.244 V | 2.197 to 2.208 V | 2.196 to 2.208 V | 2.198 to 2.209 V | ldo_dc | extracted LDO |
| clock gap, 20 samples a corner | at least 2 ns | 4.93 to 5.07 ns | 5.65 to 5.84 ns | 4.37 to 4.49 ns | clockgen | extracted clock generator and core |
| switch-gate gap, 20 samples a corner | at least 2 ns | 4.33 to 4.48 ns | 5.01 to 5.23 ns | 3.79 to 3.91 ns | clockgen | extracted clock generator and core |
| switch-gate gap, VNEG from 0 V | at least 2 ns | 4.37 ns | 4.99 ns | 3.84 ns | clockgen | extracted clock generator and core |
| supply current, outputs unloaded | at most 400 uA | 327 uA |  |  | idle | drawn blocks extracted |
| model VPOS against the transistors | at most 3% | 0.10 % | 0.08 % | 0.11 % | model | model and drawn blocks extracted |
| model VPOS at 50 uA | at least 3.9 V | 4.126 V | 4.147 V | 4.101 V | model | model |
| model VNEG at 50 uA | at most -1.8 V | -1.960 V | -1.981 V | -1.933 V | model | model |
| core VNEG, core bench (`pump_core`) | at most -1.8 V | -1.959 V | -1.982 V | -1.931 V | pump_core | extracted core |
| LDO output at 1 mA (`ldo`) | 2.156 to 2.244 V | 2.201 V | 2.201 V | 2.202 V | ldo_block | extracted LDO |
| switch-gate gap, clock generator block (`clkgen`) | at least 2 ns | 4.45 ns | 5.17 ns | 3.87 ns | clockgen | extracted clock generator and core |
| guard VPOS trip above 2 VIN (`guard`) | at most 300 mV | 188 mV | 151 mV | 232 mV | guard_block | extracted guard |

The restart bench runs nine sequences (power-up with EN high, EN low for 1 us and 20 us with the outputs loaded and unloaded, a standby with the reference off, CLK stopped low and high, and a VDD dip to 1.2 V), and in each the pump's enable rises exactly once and no plate or well junction forward-biases by more than 400 mV. The pump bench drives RUN from EN and grounds PARK, as a released guard does, and carries the guard's sense dividers as load, so its efficiency counts their current. The 100 uA stretch row misses at tt and ff_hot, and the three attempts to regain it are in the design notes. Against the run of a6ac1b9, where only the core was drawn, the efficiency is 1.5 to 1.6 points lower: the drawn clock generator draws 13.7 against 10.1 uA, and the guard's faster dividers draw twice the current. The supply current rose from 297 to 327 uA at tt, which was not traced to its parts.

`make rc` runs the core bench and the LDO bench on the extraction with wire and via resistance beside the capacitance-only one. The core loses 15 mV of VPOS, 12 mV of VNEG and at most 0.02 points of efficiency at tt and ff_hot, and the LDO loses 2.8 and 3.2 mV of VLDO at 1 mA (design notes). DRC (KLayout and Magic) finds no error in any block, netgen's LVS matches each, and the three planted faults are caught in the same run. The crossings outside CI in `doc/crossings.md` were rerun on this circuit for the restart bench only.

## Model

`model/` holds a real-number model of the whole IP in SystemVerilog, run in Icarus. It steps the flying capacitor phase by phase: Cf charges exponentially through the on-resistance of each phase's two switches, shares its charge with Cpos or Cneg and with the parasitic capacitance on T and B, the gate and shifter charge of each cycle is drawn from VIN, VPOS and VNEG, and VIN comes from the LDO with its droop on C_LDO. It takes every parameter from the model bench at the corner that signoff sets (`python3 -m model.bench`), which simulates the cells in short decks (`benches/model/`): the LDO's output level, load line and admittance at the clock, the capacitance on T, B and both outputs of the extracted core, each switch's on-resistance at its own phase's bias, and the gate and shifter charge with the dead time from a short transient. The bench then runs the model at 50 uA and a 15 us transistor pump run from preset outputs, and prints model.vpos_error_pct beside both views' VPOS, VNEG and efficiency.

`make sweeps` runs the model over 2 to 12 MHz and 0.25 to 4 times the drawn switch widths at tt and ff_hot (`doc/model_sweeps.png`), and over 0 to 150 uA at the drawn point (`doc/model_load.png`). Where the drawn point sits against the efficiency optimum, and why, is in the design notes.

## Tools

The project needs `signoff`, the sign-off command installed on the design machines. It runs the benches at each corner, holds every figure to the locked limits in `signoff/agapump.limits.toml`, and prints a verdict on its last line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

It also needs ngspice 45, xschem and Magic with the sky130A PDK under `$PDK_ROOT`, netgen and KLayout (which signoff runs for LVS and DRC), Icarus Verilog 13 for the model, and Python 3 with NumPy, pytest and matplotlib (`requirements.txt`). The layout picture is rendered with the `klayout` module of `$PYTHON_EXE`.

agapump contains no synthesised logic. The clock generator, its toggle and the level shifters are transistor circuits simulated in the benches, so there is no RTL and no OpenROAD flow.

## Use

| command | what it does |
|---|---|
| `make` | netlists the xschem cells, draws the four blocks and runs the whole circuit at typical: start-up from both rails at ground |
| `make layout` | draws each block from its script in `layout/` (`ldo`, `clkgen`, `pump_core`, `pump_guard`) into `build/layout/BLOCK.gds` |
| `make test` | the test command of CI: pytest, then `signoff run` whole on each configuration in `signoff/` |
| `make rc` | runs the core bench and the LDO bench on the resistance-and-capacitance extraction and on the capacitance-only one at tt and ff_hot, and prints VPOS, VNEG and efficiency of the core and VLDO at 1 mA for both |
| `make crossings` | runs each block's shortest bench at the four crossing corners outside CI (`doc/crossings.md`) |
| `make curves` | draws the datasheet's start-up and LDO loop curves (`doc/startup.png`, `doc/ldo_loop.png`) with matplotlib from the runs that `make signoff` leaves in `build/signoff/agapump/spec` |
| `make sweeps` | runs the model bench at tt and ff_hot, then the model over frequency, switch width and load (`build/sweeps/*.csv`, `doc/model_sweeps.png`, `doc/model_load.png`) |
| `signoff sim signoff/agapump.toml model --corner tt` | the model bench at one corner: block parameters, model and transistor pump run, with the agreement |
| `signoff sim signoff/guard.toml guard_block --corner tt` | the drawn pump guard alone: the rail levels at which its junction sense parks the pump |
| `python3 -m sizing.size` | prints the frequency, switch widths, gate-charge loads and predicted rails at typical and at the worst VNEG corner, with the reason for each drawn width that departs from them |
| `$PYTHON_EXE layout/render.py build/layout/BLOCK.gds doc/BLOCK_layout.png` | renders a drawn block |

`.ci/run` installs what CI uses, runs `make test` and prints `signoff/pending`.

## Files

| folder | contents |
|---|---|
| `xschem/` | leaf cells (LDO core, divider, EN receiver, guard cells with the supply check, clock cells, level shifters, well selector, switches, plate keeper) |
| `spice/` | upper levels: `ldo`, `pump_guard`, `clkgen`, `pump_core`, `pump`, `agapump` |
| `layout/` | the Magic script of each drawn block, the primitives that they share (`lib.tcl`), and the renderer |
| `benches/` | ngspice testbenches, one per bench of the sign-off configurations, the model bench's decks (`benches/model/`), and the design decks of the pump core and of the guard schematic (`benches/guard_design.toml`, outside CI) |
| `model/` | the real-number model (SystemVerilog), its block extraction, its bench and its sweeps |
| `plots/` | the datasheet's curve script (`make curves`) |
| `measure/` | gap, pump, start-up and restart measurements that the benches call after each run |
| `sizing/` | switch and MIM characterisation and the sizing equations |
| `crossings/` | the crossing corners and the script that runs them |
| `signoff/` | the sign-off configurations (`agapump` of kind models, and `pump_core`, `ldo`, `clkgen` and `guard` of kind analog, one for each drawn block), the locked limits and the pending list |
| `tests/` | pytest cases of the measurements, the sizing, the model and its extraction and sweeps, their inputs, and the planted faults |
| `doc/` | design notes, the plan review, the crossing table and the drawn core |
