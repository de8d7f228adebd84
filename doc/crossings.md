# Crossing corners

The start-up bench and restart case 0 (power-up with EN high) were rerun on the present circuit at the four crossings (`python3 crossings/run.py --bench startup` with the four crossings, and `signoff sim crossings/agapump_crossings.toml restart --corner CROSSING --at case=0 --samples 0`, commit eda4629, extracted core):

| crossing | startup margin | startup t90 | startup junction | case 0 margin | case 0 junction |
|---|---|---|---|---|---|
| ss_cold_3v6 | 165.9 mV | 4.93 us | 201.8 mV | 166.4 mV | 155.5 mV |
| ff_hot_3v0 | 142.2 mV | 4.60 us | 224.7 mV | 142.8 mV | 300.4 mV, **missed** |
| ss_hot_3v0_low_rc | 103.6 mV | 5.26 us | 216.4 mV | 104.1 mV | 265.1 mV |
| ff_cold_3v6_high_rc | 194.0 mV | 4.43 us | 206.8 mV | 194.5 mV | 161.3 mV |

Restart case 0 at ff_hot_3v0 misses the 300 mV of the power-up row (restart_junction_ground) by 0.4 mV, and it is listed in `signoff/pending` under a project key, since CI does not run the crossings. Every other figure below comes from the circuit before the pump guard, the plate keeper and the split T-plate phases, and was not rerun, so it does not judge the present circuit.

The locked corners pair slow transistors with the cold, low-supply end and fast transistors with the hot, high-supply end. The crossings below take the other pairings of the specification's ranges, once each, outside CI. Each block's shortest bench runs at each crossing, and the pump bench runs at every crossing as well, because slow transistors with low passives at 85 C is the worst case for VPOS and VNEG in the plan (R3).

| crossing | transistors | supply | temperature | passives | EN and CLK |
|---|---|---|---|---|---|
| ss_cold_3v6 | ss | 3.6 V | -20 C | typical | 1.98 V |
| ff_hot_3v0 | ff | 3.0 V | 85 C | typical | 1.62 V |
| ss_hot_3v0_low_rc | ss | 3.0 V | 85 C | res and cap low | 1.62 V |
| ff_cold_3v6_high_rc | ff | 3.6 V | -20 C | res and cap high | 1.98 V |
| ss_cold_3v6_en1v62 | ss | 3.6 V | -20 C | typical | 1.62 V |
| ff_cold_3v6_high_rc_en1v62 | ff | 3.6 V | -20 C | res and cap high | 1.62 V |

The last two are the 3.6 V crossings with 1.62 V logic on EN and CLK. They run restart, clockgen, ldo_dc and ldo_loop. The start-up bench needs no separate EN case, because the function_en_1v62 rows already run it with 1.62 V logic at every crossing.

## Running

`make crossings` runs `crossings/run.py`, which holds three simulations at once by default (`-j`, at most the machine's cores) and writes every printed figure and every row verdict to `build/crossings/figures.md`. Each case is one command:

```
signoff sim crossings/agapump_crossings.toml BENCH --corner NAME --samples 0 -j 1 --out build/crossings/NAME_BENCH
```

The start-up bench also gets `--at vdd=V --at vdig=1.62[,1.98]` with the crossing's own supply. Without it, `--corner` moves the row that sets vdd = 3.6 onto the 3.0 V crossings too. `--samples 0` runs each bench once without mismatch, so `crossings/agapump_crossings.toml` holds the LDO output and clock-gap limits on the nominal run. signoff exits non-zero when a row is missed, and the script reports that as a failed command.

The crossings were run three times. The first run (every bench) took the pump core's schematic with `--schematic`, after its wire-load estimates and bottom-plate capacitor had left it and before the drawn core existed. The second run (`python3 crossings/run.py --bench pump --bench startup -j 8`) took the drawn core, extracted for capacitance as in the sign-off configuration, and gives the pump and start-up figures below. A third run on the drawn core (`python3 crossings/run.py --bench restart --bench clockgen -j 8`) gives the restart and clockgen figures. The LDO figures are from the first run. The LDO benches do not contain the pump core, and the ldo_loop figures come from a rerun after the LDO change noted under Misses. Its loop gain at the pump's mean draw was taken at 226 uA there; at 245 uA, the draw of the extracted core, it reads the same to 0.01 dB at every crossing (`signoff sim crossings/agapump_crossings.toml ldo_loop --corner NAME --samples 0 -j 1 --at iload=1m`).

## Results

Figures at 50 uA on each rail unless the row says otherwise. A miss is marked **missed**.

| row | limit | view | ss_cold_3v6 | ff_hot_3v0 | ss_hot_3v0_low_rc | ff_cold_3v6_high_rc | ss_cold_3v6_en1v62 | ff_cold_3v6_high_rc_en1v62 |
|---|---|---|---|---|---|---|---|---|
| VPOS (pump) | at least 3.9 V | extracted | 4.174 V | 4.156 V | 4.126 V | 4.197 V | | |
| VNEG (pump) | at most -1.8 V | extracted | -1.982 V | -1.967 V | -1.939 V | -2.005 V | | |
| efficiency from VIN (pump) | at least 55% | extracted | 57.9% | 55.8% | 56.6% | 57.2% | | |
| VPOS ripple (pump) | at most 100 mV | extracted | 78.1 mV | 78.7 mV | 87.4 mV | 70.7 mV | | |
| rejection at 50 kHz (pump) | at least 22 dB | extracted | 31.4 dB | 27.1 dB | 29.1 dB | 29.7 dB | | |
| VPOS at 100 uA (pump, stretch) | at least 3.9 V | extracted | 4.004 V | 3.977 V | 3.917 V | 4.049 V | | |
| start-up margin (startup) | at least 0 mV | extracted | 182 mV | 167 mV | 139 mV | 205 mV | | |
| start-up margin, 1.62 V logic (startup) | at least 0 mV | extracted | 182 mV | 167 mV | 139 mV | 205 mV | | |
| start-up time to 90% (startup, stretch) | at most 30 us | extracted | 3.59 us | 3.43 us | 3.76 us | 3.26 us | | |
| junction forward bias (startup, project row) | at most 400 mV | extracted | 207 mV | 250 mV | 303 mV | 218 mV | | |
| restart margin, worst of three cases (restart, project row) | at least 0 mV | extracted | 182 mV | 167 mV | 139 mV | 205 mV | 182 mV | 205 mV |
| LDO phase margin at 10 uA (ldo_loop) | at least 45 deg | schematic | 67.8 deg | 66.3 deg | 63.6 deg | 69.5 deg | 67.8 deg | 69.5 deg |
| LDO phase margin at 1 mA (ldo_loop) | at least 45 deg | schematic | 67.6 deg | 81.7 deg | 79.2 deg | 64.7 deg | 67.6 deg | 64.7 deg |
| LDO loop gain at 50 kHz, pump load (ldo_loop, project row) | at least 32 dB | schematic | 37.1 dB | 32.7 dB | 34.7 dB | 35.3 dB | 37.1 dB | 35.3 dB |
| LDO output, nominal (ldo_dc) | 2.156 to 2.244 V | schematic | 2.201 V | 2.202 V | 2.202 V | 2.201 V | 2.201 V | 2.201 V |
| clock gap at clkgen (clockgen) | at least 2 ns | extracted | 4.53 ns | 3.95 ns | 4.56 ns | 3.83 ns | 4.53 ns | 3.83 ns |
| clock gap at the switch gates, VNEG final and from 0 V (clockgen, project rows) | at least 2 ns | extracted | 3.67 ns | 3.15 ns | 3.57 ns | 3.14 ns | 3.67 ns | 3.14 ns |

The efficiency row keeps 0.8 points at ff_hot_3v0, the least of any crossing, which matches the 0.74 points at the locked ff_hot corner. The clock gap at clkgen is the nominal run with VNEG at its final value, and the switch-gate gap is the smaller of the runs with VNEG final and from 0 V.

The restart bench prints more than its margin. Its three cases are power-up with VDD ramping from 0 in 10 us and EN high (case 0), and EN low for 1 us (case 1) or 20 us (case 2) with VPOS and VNEG preset to 4.2 V and -2.0 V and loaded by 50 uA. The peak pump current is the largest mean of the VIN-to-pump current over one pump cycle (333 ns) from the EN fall, or from the start at power-up. The lowest VIN is taken after VIN first reaches 2.0 V following the EN rise.

| restart figure (extracted) | case | ss_cold_3v6 | ff_hot_3v0 | ss_hot_3v0_low_rc | ff_cold_3v6_high_rc | ss_cold_3v6_en1v62 | ff_cold_3v6_high_rc_en1v62 |
|---|---|---|---|---|---|---|---|
| margin | 0, 1, 2 | 182 mV | 167 mV | 139 mV | 205 mV | 182 mV | 205 mV |
| peak pump current, cycle mean | 0 | 1.20 mA | 0.95 mA | 0.89 mA | 1.29 mA | 1.20 mA | 1.29 mA |
| | 1 | 0.71 mA | 0.63 mA | 0.58 mA | 0.66 mA | 0.71 mA | 0.66 mA |
| | 2 | 1.45 mA | 1.49 mA | 1.29 mA | 1.72 mA | 1.45 mA | 1.72 mA |
| lowest VIN after 2.0 V | 0 | 2.000 V | 1.955 V | 1.947 V | 2.000 V | 2.000 V | 2.000 V |
| | 1 | 2.000 V | 1.998 V | 2.000 V | 2.000 V | 2.000 V | 2.000 V |
| | 2 | 2.000 V | 1.980 V | 1.994 V | 1.995 V | 2.000 V | 1.995 V |

The schematic core of the first run gave margins of 171 to 231 mV, cycle-mean peaks of 0.51 to 1.62 mA and a lowest VIN of 1.949 V. The instantaneous draw of the drawn core peaks at 8.1 to 12.1 mA, one phase's charge pulse.

A lowest VIN of 2.000 V means that VIN never fell back below 2.0 V once it had reached it.

## Misses

- In the first run the junction forward bias exceeded its 400 mV project limit at every crossing: 424, 476, 532 and 416 mV at ss_cold_3v6, ff_hot_3v0, ss_hot_3v0_low_rc and ff_cold_3v6_high_rc. On the hot 3.0 V crossings the largest term was VNEG above B in the first inversions (0.76 us after EN rises), and on the cold 3.6 V crossings T above VHI in steady state, with B above VIN at 397 to 403 mV. That schematic had lost the capacitance of T and B with the wire-load estimates, so the plates floated on junction capacitance alone through the gaps (design notes, Pump core). On the drawn core the same bench gives 207 to 303 mV, and the row is met at every crossing.
- The LDO phase margin at 1 mA was 42.6 deg at ff_cold_3v6_high_rc in the first crossing run, against 45 deg, with unity gain at 7.2 MHz close to the pole that the nulling resistor forms with the pass gate. The nulling resistor went from 44 to 30 kOhm and the Miller capacitor from 4.45 to 4.26 pF (design notes, LDO). The LDO rows above come from the rerun of ldo_loop after that change (`signoff sim crossings/agapump_crossings.toml ldo_loop --corner NAME --samples 0 --schematic -j 1 --at iload=I`), and the worst margins are now 63.6 deg at 10 uA and 64.7 deg at 1 mA. The 1.62 V EN columns repeat their parent crossings for ldo_loop, because its deck holds the enable at VDD and does not use vdig.
