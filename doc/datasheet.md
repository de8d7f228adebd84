# agapump datasheet

agapump is a dual-rail charge pump for a SKY130 CMOS image sensor. Its own LDO regulates a 2.2 V rail (VIN) from the shared 3.0 to 3.6 V supply, and one flying capacitor, charged from VIN and then stacked on it or hung below ground on alternate clock periods, makes VPOS (at least 3.9 V, pixel reset boost) and VNEG (at most -1.8 V, transfer-gate off level). Each rail carries 50 uA into 200 pF on chip.

- Both rails from one 120 pF flying capacitor, in the sequence charge, boost, charge, invert at 6 MHz
- Two-stage Miller-compensated LDO with a PMOS pass device, reference from outside (VREF)
- Three-phase non-overlapping clock generator with at least 2 ns gaps at the switch gates
- Break-before-make level shifters that drive each switch gate between its own rails, with the VNEG shifters working before VNEG exists
- g5v0d10v5 switches, with the NMOS that see VNEG in isolated p-wells over deep n-well
- Start-up from both rails at ground, and safe restarts with the outputs still charged after EN low, a stopped clock, a supply dip or a late reference
- No trimming, so every figure here is untrimmed

agapump contains no synthesised logic. The clock generator, its toggle and the level shifters are transistor circuits and are simulated in every bench that runs the pump, so there is no RTL and no OpenROAD flow.

## Block diagram

```
 VDD 3.0 to 3.6 V                                  VHI = max(VIN, VPOS, T)
   |                                                 |
 +-v--------+  VIN 2.2 V  +--------------+ P1,P2,P3 +-v----------------------------+
 | ldo      |---+-------->| clkgen       |--------->| pump_core                    |--+--> VPOS
 | OTA,     |   |         | receivers,   |          | well_select, lvlshift_pos,   |  |
 | PMOS     | C_LDO       | NOR loop,    |          | lvlshift_neg, S1 to S6,      |  Cpos 200 pF
 | pass     | 400 pF      | delay chain, |          | Cf 120 pF (T, B), Cvhi 50 pF |
 +--^----^--+   |         | toggle       |          +------------------------------+--+--> VNEG
   VREF  EN     +--> VLDO +--^-------^---+                                            |
         |                   |       |                                             Cneg 200 pF
         +-------------------+      CLK 6 MHz
```

The pump core is drawn in Magic and checked by DRC and LVS. The LDO, the clock generator and the three output capacitors (C_LDO, Cpos and Cneg) are SPICE upper levels over xschem leaf cells and are not drawn yet.

## Ports

| port | direction | range | notes |
|---|---|---|---|
| VDD | supply | 3.0 to 3.6 V | shared supply, 50 mV of 50 kHz ripple allowed |
| VSS | ground | 0 V | substrate |
| VREF | input | 1.2 V | from the bandgap, no DC load |
| EN | input | 0 / 1.62 to 1.98 V | high enables the LDO and the pump |
| CLK | input | 0 / 1.62 to 1.98 V, 6 MHz, 50% duty | pump clock |
| VPOS | output | at least 3.9 V at 50 uA | 200 pF on chip |
| VNEG | output | at most -1.8 V at 50 uA | 200 pF on chip |
| VLDO | output | 2.2 V | the pump's rail, brought out for test |

## Operating conditions

| parameter | min | typ | max | unit | notes |
|---|---|---|---|---|---|
| supply VDD | 3.0 | 3.3 | 3.6 | V | 50 mV peak of 50 kHz ripple in the pump bench |
| temperature | -20 | 27 | 85 | C | |
| EN and CLK high level | 1.62 | 1.8 | 1.98 | V | |
| EN and CLK low level | | 0 | | V | |
| CLK frequency | | 6 | | MHz | 50% duty |
| VREF | | 1.2 | | V | |
| load on each rail | 0 | 50 | 100 | uA | 100 uA is a stretch row |

The corners are tt (tt, 3.3 V, 27 C), ss_cold (ss, 3.0 V, -20 C, resistors and capacitors high) and ff_hot (ff, 3.6 V, 85 C, resistors and capacitors low). Every testbench feeds the supply through 1 Ohm, VREF through 10 kOhm, and CLK and EN through 1 kOhm with 1 ns edges.

## Electrical characteristics

Rows are named as in `signoff/agapump.limits.toml` and `signoff/agapump.toml` (core_vneg in `signoff/pump_core.toml`), and each limit is the one that the locked specification or the project row gives. Mismatch rows give the range over their samples, and the restart rows the range over their nine cases. In the extracted view the pump core is the drawn layout extracted for capacitance and the rest (LDO, pump guard, clock generator, output capacitors) is schematic. signoff labels every figure of the `agapump` configuration (kind models) as schematic, but the netlist of each of these runs carries the extracted core. The run ".ci/run, a6ac1b9" is `.ci/run` on a clean clone of that commit with an empty HOME, which ended with SIGNOFF PASS for both configurations.

| row | condition | limit | tt | ss_cold | ff_hot | view | run |
|---|---|---|---|---|---|---|---|
| vpos | 50 uA on each rail, 50 mV of 50 kHz on VDD | at least 3.9 V | 4.133 V | 4.153 V | 4.108 V | extracted | .ci/run, a6ac1b9 |
| vneg | 50 uA on each rail, 50 mV of 50 kHz on VDD | at most -1.8 V | -1.956 V | -1.978 V | -1.928 V | extracted | .ci/run, a6ac1b9 |
| efficiency | from the 2.2 V rail to both outputs, clkgen, shifters and the guard's dividers counted | at least 55% | 61.6 % | 62.3 % | 60.6 % | extracted | .ci/run, a6ac1b9 |
| vpos_ripple | peak-to-peak, 50 uA | at most 100 mV | 67.5 mV | 60.3 mV | 76.5 mV | extracted | .ci/run, a6ac1b9 |
| rejection | VDD to VPOS at 50 kHz, 50 uA | at least 22 dB | 29.4 dB | 27.7 dB | 30.6 dB | extracted | .ci/run, a6ac1b9 |
| vpos_100ua | 100 uA on each rail (stretch) | at least 3.9 V | 3.905 V | 3.939 V | 3.863 V | extracted | .ci/run, a6ac1b9 |
| function_typical | start-up from ground, margin to the nearer rail limit | at least 0 mV | 156 mV |  |  | extracted | .ci/run, a6ac1b9 |
| function | start-up from ground, margin to the nearer rail limit | at least 0 mV | 156 mV | 178 mV | 128 mV | extracted | .ci/run, a6ac1b9 |
| function_en_1v62 | as function, 1.62 V logic | at least 0 mV |  |  | 128 mV | extracted | .ci/run, a6ac1b9 |
| function_en_1v62_slow | as function, 1.62 V logic, VDD 3.6 V | at least 0 mV |  | 180 mV |  | extracted | .ci/run, a6ac1b9 |
| startup_time | both rails within 90% after EN rises (stretch) | at most 30 us | 4.60 us | 5.60 us | 4.10 us | extracted | .ci/run, a6ac1b9 |
| junction_forward | largest well or substrate junction forward bias in start-up | at most 300 mV | 217 mV | 189 mV | 231 mV | extracted | .ci/run, a6ac1b9 |
| restart | margin at the end of each of the nine restart cases | at least 0 mV | 149 to 344 mV | 156 to 349 mV | 125 to 338 mV | extracted | .ci/run, a6ac1b9 |
| restart_junction | largest junction forward bias in each restart case | at most 400 mV | 124 to 246 mV | 146 to 357 mV | 128 to 281 mV | extracted | .ci/run, a6ac1b9 |
| restart_junction_ground | the same in power-up from ground with EN high (case 0) | at most 300 mV | 244 mV | 186 mV | 205 mV | extracted | .ci/run, a6ac1b9 |
| restart_enable | pump-enable rises in each restart case | exactly 1 | 1 | 1 | 1 | extracted | .ci/run, a6ac1b9 |
| idle_current | VDD current, outputs unloaded | at most 400 uA | 297 uA |  |  | extracted | .ci/run, a6ac1b9 |
| ldo_phase_margin | 10 uA / 1 mA load | at least 45 deg | 68.8 / 77.0 deg | 71.3 / 76.7 deg | 66.3 / 77.6 deg | schematic | .ci/run, a6ac1b9 |
| ldo_loop_gain_pump | 50 kHz, 245 uA with the charge-phase load | at least 32 dB | 35.0 dB | 33.7 dB | 36.2 dB | schematic | .ci/run, a6ac1b9 |
| ldo_vout_mismatch | 250 uA, 30 samples | 2.156 to 2.244 V | 2.195 to 2.209 V | 2.194 to 2.209 V | 2.196 to 2.210 V | schematic | .ci/run, a6ac1b9 |
| clock_gap_mismatch | at clkgen, 20 samples | at least 2 ns | 4.23 to 4.36 ns | 4.89 to 5.04 ns | 3.70 to 3.80 ns | extracted | .ci/run, a6ac1b9 |
| gap_switch_mismatch | at the switch gates, VNEG final, 20 samples | at least 2 ns | 3.56 to 3.67 ns | 4.16 to 4.31 ns | 3.08 to 3.17 ns | extracted | .ci/run, a6ac1b9 |
| gap_switch_vneg_ground | at the switch gates, VNEG from 0 V | at least 2 ns | 3.59 ns | 4.22 ns | 3.10 ns | extracted | .ci/run, a6ac1b9 |
| core_vneg | core bench alone, 50 uA, outputs preset | at most -1.8 V | -1.959 V | -1.982 V | -1.931 V | extracted | .ci/run, a6ac1b9 |
| model_agreement | model VPOS against the transistors' 15 us pump run, 50 uA | at most 3% | 0.06 % | 0.06 % | 0.07 % | model | .ci/run, a6ac1b9 |
| model_vpos | model, 50 uA on each rail | at least 3.9 V | 4.132 V | 4.153 V | 4.108 V | model | .ci/run, a6ac1b9 |
| model_vneg | model, 50 uA on each rail | at most -1.8 V | -1.965 V | -1.986 V | -1.938 V | model | .ci/run, a6ac1b9 |

The efficiency row keeps 5.6 points at ff_hot. It reads 1.1 to 1.2 points below the CI run of 8bb61a9 at every corner, and the guard's sense dividers, about 0.56 uA on each of VPOS, VIN and the VIN to VNEG string, account for about 0.8 points of that by hand estimate. The 100 uA stretch row misses at ff_hot. Magic most likely counts the metal4 over metal3 inside the MIM units twice (5.33 pF between T and B), which makes core_vneg about 7 mV optimistic and costs no efficiency (design notes, Pump core layout). The model takes its parameters from the model bench's own block simulations at each corner (extracted core, schematic LDO and clock generator). Its VPOS and VNEG are held to the specification's limits and its VPOS to the transistors by model_agreement.

## Start-up and restart

The pump guard, in the VDD domain, parks the pump whenever it must not switch: while EN is low, when CLK has stayed low or high for about 0.7 us, and when a boost would forward-bias a plate junction. Parked, S3 and S4 hold both plates of Cf at VSS, so Cf is empty. The guard releases the pump once VPOS is below 2 VIN and abs(VNEG) below VIN, each with a small lean towards safe (static trip points 0.16 to 0.25 V and 0.04 to 0.07 V over the corners, guard alone). Cf then refills from VIN, and the pump runs once the junction sense reads safe again. A start from ground is therefore released at once and starts soft with VIN. Without bias, and while EN is low, the guard reads unsafe, so it holds the pump whenever it cannot decide. After EN falls, the LDO stays on for about 1.3 us, until Cf is empty, and a keeper then holds T at VSS for the rest of the standby.

With EN low the LDO is off and VIN sits at ground, and VPOS and VNEG keep their charge apart from their loads. The VNEG shifters work as plain 0/VIN inverters while VNEG is at ground and widen their swing as VNEG falls. VHI follows the highest of VIN, VPOS and the top plate T, and a link PMOS ties VHI to T in every boost.

The restart bench holds nine sequences with charged outputs, each ending 8 us after its event:

| case | sequence | outputs |
|---|---|---|
| 0 | VDD ramps from 0 in 10 us with EN high | at ground, loaded |
| 1 | EN low for 1 us | charged, loaded |
| 2 | EN low for 20 us | charged, loaded |
| 3 | EN low for 20 us | charged, unloaded |
| 4 | EN low for 1 us | charged, unloaded |
| 5 | EN low with VREF at 0 V for 5 us, then EN high with VREF ramping to 1.2 V in 10 us | charged, unloaded |
| 6 | CLK stopped low for 20 us with EN high | charged, loaded |
| 7 | CLK stopped high for 20 us with EN high | charged, loaded |
| 8 | VDD dips to 1.2 V for 10 us (2 us edges) with EN high | charged, unloaded |

In every case at every corner the pump's enable rises exactly once (row restart_enable) and the largest junction forward bias stays within 400 mV (row restart_junction), and within 300 mV for the start from ground (restart_junction_ground and junction_forward). The figures are in the table above and in the design notes.

## EN and CLK

EN is received by a ratioed inverter in the VDD domain that trips between 0.87 and 1.19 V over process, -20 to 85 C and 3.0 to 3.6 V, so 1.62 V logic is enough at every supply (rows function_en_1v62 and function_en_1v62_slow). The guard's RUN forces P1 through the NOR loop and resets the toggle only while P1 is asserted, so the pump may be held at any point of the cycle without an overlap of phases. The clockgen bench drops its enable inside a P2 and inside a P3, and the gap rows above include those events. The park sequence itself (S1 off, then S3 on two delay cells later) is not measured by a gap row.

CLK sets the phases directly: P1 (charge) while CLK is high, then boost or invert on alternate low halves. The switch widths and Cf are sized for 6 MHz by the sizing script, which puts the clock at the edge of complete charging of Cf. Every bench that runs the clock generator drives CLK at 6 MHz with 50% duty. A clock that stops in either level parks the pump (restart cases 6 and 7). Other frequencies and duty cycles are not characterised on the transistors, apart from the 100 uA runs at 7 and 8 MHz in the design notes.

## Curves

![Start-up from ground](startup.png)

Start-up of VIN, VPOS and VNEG from ground with 50 uA on each rail, startup bench of .ci/run, c63ab1c, extracted core, tt (ss_cold and ff_hot thin).

![LDO loop gain and phase](ldo_loop.png)

LDO loop gain and phase at 10 uA, 245 uA and 1 mA with C_LDO and the charge-phase load, ldo_loop bench of .ci/run, c63ab1c, schematic, tt (`make curves`).

![Efficiency sweep of the model](model_sweeps.png)

Efficiency over clock frequency and switch width at 50 uA (left: tt over f and W, with complete charging, the ripple bound, the sizing script's W_opt, the optimum and the drawn point; right: f at the drawn width, tt and ff_hot), real-number model with the parameters of the model bench at tt and ff_hot, the three steps of `make sweeps` run one by one on the files of commit 3c76e05. The drawn point sits near complete charging at about twice the loss-optimal width, with the reasons in the design notes.

![VPOS and VNEG against load, model](model_load.png)

VPOS and VNEG against the load on each rail at 6 MHz and the drawn widths, real-number model, the same sweep run, tt and ff_hot. Both rails hold their limits up to 100 uA at tt and 90 uA at ff_hot, with VNEG setting the limit.

![Drawn pump core](pump_core_layout.png)

The drawn pump core, `build/layout/pump_core.gds` from `make layout`, rendered by `layout/render.py`.

## Wiring resistance

CI simulates the core extracted for capacitance only. `make rc` runs the core bench (P1, P2 and P3 from sources, so the clock generator is not counted in its efficiency) on that extraction and on one with wire and via resistance as well. On the drawn core at commit ffd9839, whose geometry equals that of 8bb61a9:

| corner | view | VPOS | VNEG | core efficiency |
|---|---|---|---|---|
| tt | extracted capacitance | 4.136 V | -1.959 V | 65.66% |
| tt | extracted resistance and capacitance | 4.120 V | -1.947 V | 65.63% |
| ff_hot | extracted capacitance | 4.110 V | -1.930 V | 64.58% |
| ff_hot | extracted resistance and capacitance | 4.096 V | -1.918 V | 64.58% |

## Area

The drawn pump core takes 200,530 um2 (pump_core.area_um2 of `signoff run signoff/pump_core.toml` in the CI run of a6ac1b9). The MIM arrays take the plate areas below, counted as units times unit size without the spacing between units. The arrays outside the core are schematic only, so the area of the whole IP is not known yet and will exceed the core plus their 397,800 um2 of plates.

| capacitor | value | units | unit size | plate area | where |
|---|---|---|---|---|---|
| Cf | 120 pF | 79 | 30 x 25 um | 59,250 um2 | drawn core |
| Cvhi | 50 pF | 50 | 24.85 x 19.85 um | 24,664 um2 | drawn core |
| Cpos | 200 pF | 110 | 30 x 30 um | 99,000 um2 | pump, schematic only |
| Cneg | 200 pF | 110 | 30 x 30 um | 99,000 um2 | pump, schematic only |
| C_LDO | 400 pF | 222 | 30 x 30 um | 199,800 um2 | ldo, schematic only |
| total | | 571 | | 481,714 um2 | |

## Not signed off

- The LDO, the clock generator and the output capacitors (Cpos, Cneg and C_LDO) are schematic only. They are not drawn, so they have no DRC, LVS or extracted wiring, and their area is not known.
- The crossings of the supply, temperature and passive ranges outside the locked corners, and the long sweeps, run outside CI. Their results, misses included, are in `doc/crossings.md`. Each crossing ran once, without mismatch.
- The pump guard is schematic only, like the LDO and the clock generator. Its trip points come from its design deck (`benches/guard_design.sp`, run outside CI), not from a CI row.
- VPOS at 100 uA, a stretch row, misses at ff_hot. A higher clock does not regain it (3.884 V at 7 MHz and 3.895 V at 8 MHz, design notes).
- The model's efficiency sweeps and load curve run outside CI (`make sweeps`). Only its VPOS at 50 uA is compared with the transistors, at the three corners.
- The noise of the clocked circuit is not simulated, and no estimate from .noise has been made either.
