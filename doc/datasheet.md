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

The LDO with C_LDO, the clock generator, the pump core and the pump guard (not shown, in the VDD domain) are drawn in Magic, checked by DRC and LVS, and simulated from their capacitance extraction in every whole-circuit bench. Cpos, Cneg and the top-level assembly are not drawn yet, so the whole IP has no layout and no top-level extraction.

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

Rows are named as in `signoff/agapump.limits.toml` and `signoff/agapump.toml`, and the last four as in the block configurations (`pump_core`, `ldo`, `clkgen`, `guard`). Each limit is the one that the locked specification or the project row gives. Mismatch rows give the range over their samples, and the restart rows the range over their nine cases. In the extracted view the LDO, the clock generator, the pump core and the pump guard are their layouts extracted for capacitance, and the output capacitors and the plate keeper are schematic. signoff labels every figure of the `agapump` configuration (kind models) as schematic, but the netlist of each of these runs carries the extracted blocks. The run "make signoff, ccf9d7f" is the whole sign-off of that commit (`make signoff`), which ended with SIGNOFF PASS for all five configurations; the circuit is that of 1d37a5d, and every figure is within 0.5 mV, 0.2 dB, 0.04 points and 36 ps of that run's, except three: the restart margins of the cases with charged outputs, which now end 6 us after their event (up to 7.8 mV lower), the restart junction figure of case 8 at tt (172.5 against 175.6 mV, with KLU), and guard_trip_pos, whose ramp is now twice as fast (10.6 to 13.6 mV higher; design notes, CI time).

| row | condition | limit | tt | ss_cold | ff_hot | view | run |
|---|---|---|---|---|---|---|---|
| vpos | 50 uA on each rail, 50 mV of 50 kHz on VDD | at least 3.9 V | 4.125 V | 4.146 V | 4.101 V | extracted | make signoff, ccf9d7f |
| vneg | 50 uA on each rail, 50 mV of 50 kHz on VDD | at most -1.8 V | -1.951 V | -1.974 V | -1.923 V | extracted | make signoff, ccf9d7f |
| efficiency | from the 2.2 V rail to both outputs, clkgen, shifters and the guard's dividers counted | at least 55% | 60.1 % | 60.9 % | 59.0 % | extracted | make signoff, ccf9d7f |
| vpos_ripple | peak-to-peak, 50 uA | at most 100 mV | 68.5 mV | 61.1 mV | 77.5 mV | extracted | make signoff, ccf9d7f |
| rejection | VDD to VPOS at 50 kHz, 50 uA | at least 22 dB | 28.7 dB | 27.4 dB | 29.9 dB | extracted | make signoff, ccf9d7f |
| vpos_100ua | 100 uA on each rail (stretch) | at least 3.9 V | 3.893 V | 3.927 V | 3.850 V | extracted | make signoff, ccf9d7f |
| function_typical | start-up from ground, margin to the nearer rail limit | at least 0 mV | 151 mV |  |  | extracted | make signoff, ccf9d7f |
| function | start-up from ground, margin to the nearer rail limit | at least 0 mV | 151 mV | 173 mV | 123 mV | extracted | make signoff, ccf9d7f |
| function_en_1v62 | as function, 1.62 V logic | at least 0 mV |  |  | 123 mV | extracted | make signoff, ccf9d7f |
| function_en_1v62_slow | as function, 1.62 V logic, VDD 3.6 V | at least 0 mV |  | 174 mV |  | extracted | make signoff, ccf9d7f |
| startup_time | both rails within 90% after EN rises (stretch) | at most 30 us | 5.44 us | 6.77 us | 4.76 us | extracted | make signoff, ccf9d7f |
| junction_forward | largest well or substrate junction forward bias in start-up | at most 300 mV | 205 mV | 186 mV | 243 mV | extracted | make signoff, ccf9d7f |
| restart | margin at the end of each of the nine restart cases | at least 0 mV | 133 to 342 mV | 85 to 347 mV | 117 to 335 mV | extracted | make signoff, ccf9d7f |
| restart_junction | largest junction forward bias in each restart case | at most 400 mV | 126 to 338 mV | 128 to 303 mV | 126 to 294 mV | extracted | make signoff, ccf9d7f |
| restart_junction_ground | the same in power-up from ground with EN high (case 0) | at most 300 mV | 211 mV | 191 mV | 237 mV | extracted | make signoff, ccf9d7f |
| restart_enable | pump-enable rises in each restart case | exactly 1 | 1 | 1 | 1 | extracted | make signoff, ccf9d7f |
| idle_current | VDD current, outputs unloaded | at most 400 uA | 327 uA |  |  | extracted | make signoff, ccf9d7f |
| ldo_phase_margin | 10 uA / 1 mA, with C_LDO and Cf held in its charge phase | at least 45 deg | 68.8 / 77.0 deg | 71.3 / 76.7 deg | 66.3 / 77.6 deg | schematic | make signoff, ccf9d7f |
| ldo_loop_gain_pump | 50 kHz, 245 uA with the charge-phase load | at least 32 dB | 35.0 dB | 33.7 dB | 36.2 dB | schematic | make signoff, ccf9d7f |
| ldo_vout_mismatch | 250 uA, 30 samples | 2.156 to 2.244 V | 2.197 to 2.208 V | 2.196 to 2.208 V | 2.198 to 2.209 V | schematic | make signoff, ccf9d7f |
| clock_gap_mismatch | at clkgen, 20 samples | at least 2 ns | 4.93 to 5.07 ns | 5.65 to 5.84 ns | 4.37 to 4.49 ns | extracted | make signoff, ccf9d7f |
| gap_switch_mismatch | at the switch gates, VNEG final, 20 samples | at least 2 ns | 4.33 to 4.48 ns | 5.01 to 5.23 ns | 3.79 to 3.91 ns | extracted | make signoff, ccf9d7f |
| gap_switch_vneg_ground | at the switch gates, VNEG from 0 V | at least 2 ns | 4.37 ns | 4.99 ns | 3.84 ns | extracted | make signoff, ccf9d7f |
| core_vneg | core bench alone, 50 uA, outputs preset | at most -1.8 V | -1.959 V | -1.982 V | -1.931 V | extracted | make signoff, ccf9d7f |
| model_agreement | model VPOS against the transistors' 15 us pump run, 50 uA | at most 3% | 0.10 % | 0.08 % | 0.11 % | model | make signoff, ccf9d7f |
| model_vpos | model, 50 uA on each rail | at least 3.9 V | 4.126 V | 4.147 V | 4.101 V | model | make signoff, ccf9d7f |
| model_vneg | model, 50 uA on each rail | at most -1.8 V | -1.960 V | -1.981 V | -1.933 V | model | make signoff, ccf9d7f |
| ldo_vout_1ma | LDO block alone, 1 mA | 2.156 to 2.244 V | 2.201 V | 2.201 V | 2.202 V | extracted | make signoff, ccf9d7f |
| clkgen_gap_switch | clock generator block driving the core, VNEG final | at least 2 ns | 4.45 ns | 5.17 ns | 3.87 ns | extracted | make signoff, ccf9d7f |
| guard_trip_pos | guard block alone, VPOS - 2 VIN at the park | at most 300 mV | 188 mV | 151 mV | 232 mV | extracted | make signoff, ccf9d7f |

Without Cf on VIN, as in the invert phase and while the pump is parked, the LDO phase margin at 1 mA is lower.

The efficiency row keeps 4.0 points at ff_hot. Against the run of a6ac1b9, where only the core was drawn, it is 1.5 to 1.6 points lower, because the drawn clock generator draws 13.7 against 10.1 uA and the guard's divider strings, shortened so that they follow a supply dip, draw twice the current. The 100 uA stretch row misses at tt and ff_hot. Magic most likely counts the metal4 over metal3 inside the MIM units twice (5.33 pF between T and B), which makes core_vneg about 7 mV optimistic and costs no efficiency (design notes, Pump core layout). The model takes its parameters from the model bench's own block simulations at each corner (extracted core, LDO and clock generator). Its VPOS and VNEG are held to the specification's limits and its VPOS to the transistors by model_agreement.

## Start-up and restart

The pump guard, in the VDD domain, parks the pump whenever it must not switch: while EN is low, while VDD is too low for its own comparators to decide (below about two PMOS thresholds, 2.26 V at tt and 2.45 V at ss_cold in a 10 us ramp), when CLK has stayed low or high for about 0.7 us, and when a boost would forward-bias a plate junction. A supply that low counts as EN low, so the LDO also waits for it, and a power-up with EN already high starts from VIN at ground like an EN rise. Parked, S3 and S4 hold both plates of Cf at VSS, so Cf is empty. The guard releases the pump once VPOS is below 2 VIN and abs(VNEG) below VIN, each with a small lean towards safe (static VPOS trip 137 to 221 mV over the corners, guard_trip_pos on the drawn guard alone). Cf then refills from VIN, and the pump runs once the junction sense reads safe again. A start from ground is therefore released at once and starts soft with VIN. Without bias, and while EN is low, the guard reads unsafe, so it holds the pump whenever it cannot decide. After EN falls, the LDO stays on for about 1.3 us, until Cf is empty, and a keeper then holds T at VSS for the rest of the standby.

With EN low the LDO is off and VIN sits at ground. VNEG keeps its charge apart from its load. VPOS shares its charge with the VHI reservoir, which returns to VIN, so it steps down as VIN collapses and rises again when VIN returns. The VNEG shifters work as plain 0/VIN inverters while VNEG is at ground and widen their swing as VNEG falls. VHI follows the highest of VIN, VPOS and the top plate T, and a link PMOS ties VHI to T in every boost.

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

Start-up of VIN, VPOS and VNEG from ground with 50 uA on each rail, startup bench of make signoff, ccf9d7f, drawn blocks extracted, tt (ss_cold and ff_hot thin).

![LDO loop gain and phase](ldo_loop.png)

LDO loop gain and phase at 10 uA, 245 uA and 1 mA with C_LDO and the charge-phase load, ldo_loop bench of make signoff, ccf9d7f, schematic, tt (`make curves`).

![Efficiency sweep of the model](model_sweeps.png)

Efficiency over clock frequency and switch width at 50 uA (left: tt over f and W, with complete charging, the ripple bound, the sizing script's W_opt, the optimum and the drawn point; right: f at the drawn width, tt and ff_hot), real-number model with the parameters of the model bench at tt and ff_hot, the three steps of `make sweeps` run one by one on commit 1d37a5d. The drawn point sits above complete charging (about 4 MHz at the drawn widths) at 1.27 times the sizing script's loss-optimal width, with the reasons in the design notes.

![VPOS and VNEG against load, model](model_load.png)

VPOS and VNEG against the load on each rail at 6 MHz and the drawn widths, real-number model, the same sweep run, tt and ff_hot. Both rails hold their limits up to 90 uA at tt and 80 uA at ff_hot, with VNEG setting the limit.

![Drawn pump core](pump_core_layout.png)

The drawn pump core, `build/layout/pump_core.gds` from `make layout`, rendered by `layout/render.py`.

![Drawn LDO](ldo_layout.png)

The drawn LDO: the amplifier, divider, EN receiver and pass device along the top, and C_LDO below (`build/layout/ldo.gds`).

![Drawn clock generator](clkgen_layout.png)

The drawn clock generator, rows of NMOS and PMOS on shared rails, with the matched delay cells and their MIM capacitors along the top (`build/layout/clkgen.gds`).

![Drawn pump guard](pump_guard_layout.png)

The drawn pump guard: the dividers, comparators and bias inside their p+ ring, the EN receiver, supply check and LDO hold-on beside them, and the release logic, delays and clock watch in the lower row (`build/layout/pump_guard.gds`).

## Wiring resistance

CI simulates the core extracted for capacitance only. `make rc` runs the core bench (P1, P2 and P3 from sources, so the clock generator is not counted in its efficiency) on that extraction and on one with wire and via resistance as well. The whole target was run on 40c0da5, whose layouts and benches are those of ccf9d7f (`make rc`, KLU, core bench capped at 2 ns):

| corner | view | VPOS | VNEG | core efficiency |
|---|---|---|---|---|
| tt | extracted capacitance | 4.136 V | -1.959 V | 65.69% |
| tt | extracted resistance and capacitance | 4.120 V | -1.947 V | 65.67% |
| ff_hot | extracted capacitance | 4.110 V | -1.931 V | 64.62% |
| ff_hot | extracted resistance and capacitance | 4.096 V | -1.918 V | 64.62% |

The same target runs the LDO's own bench (`benches/ldo_block.sp`, 1 mA load) on both extractions of the drawn LDO. The wiring's resistance lowers VLDO by 2.8 mV at tt (2.2012 against 2.1984 V) and by 3.2 mV at ff_hot (2.2020 against 2.1989 V), mostly in the divider's VSS return. The same figures came from four earlier runs of the target's commands made by hand on e494b4d, whose LDO is that of the final commit.

## Area

Each drawn block's area is the bounding box that signoff reports (CELL.area_um2 of the block's own configuration) in the run "make signoff, ccf9d7f", rounded to 1 um2. Cpos and Cneg are not drawn yet, so the area of the whole IP is not known; it will exceed the sum of the blocks plus the 198,000 um2 of the two output capacitors' plates.

| block | area | contents |
|---|---|---|
| ldo | 331,739 um2 | error amplifier, pass device, divider, EN receiver, Miller capacitor, C_LDO |
| pump_core | 200,531 um2 | switches, level shifters, well selector, Cf, Cvhi |
| pump_guard | 168,582 um2 | junction sense, supply check, clock watch, release logic, delays |
| clkgen | 3,043 um2 | receivers, NOR loop, delay cells, toggle, buffers, T-plate gates |
| sum | 703,895 um2 | |

The MIM arrays take the plate areas below, counted as units times unit size without the spacing between units.

| capacitor | value | units | unit size | plate area | where |
|---|---|---|---|---|---|
| Cf | 120 pF | 79 | 30 x 25 um | 59,250 um2 | pump_core |
| Cvhi | 50 pF | 50 | 24.85 x 19.85 um | 24,664 um2 | pump_core |
| C_LDO | 400 pF | 222 | 30 x 30 um | 199,800 um2 | ldo |
| Cpos | 200 pF | 110 | 30 x 30 um | 99,000 um2 | pump, schematic only |
| Cneg | 200 pF | 110 | 30 x 30 um | 99,000 um2 | pump, schematic only |
| total | | 571 | | 481,714 um2 | |

## Not signed off

- Cpos, Cneg and the top-level assembly are schematic only, so the IP has no top-level layout, abstract or extraction. Findings F1 and F5 of the plan review wait for that drawing.
- The plate keeper (one 1 um NMOS on T) is still a schematic in the pump's upper level.
- The crossings of the supply, temperature and passive ranges outside the locked corners, and the long sweeps, run outside CI. Their results, misses included, are in `doc/crossings.md`. Each crossing ran once, without mismatch.
- VPOS at 100 uA, a stretch row, misses at ff_hot. Three attempts to regain it are recorded in the design notes, and the row is listed in `signoff/pending` with its best figure.
- The model's efficiency sweeps and load curve run outside CI (`make sweeps`). Only its VPOS at 50 uA is compared with the transistors, at the three corners.
- The noise of the clocked circuit is not simulated, and no estimate from .noise has been made either.
