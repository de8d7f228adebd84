# Crossing corners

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

## Results

`make crossings` was rerun on commit 5ebbc15 for every bench but start-up (`python3 crossings/run.py --bench ldo_dc --bench ldo_loop --bench clockgen --bench pump --bench restart -j 2`), and the start-up figures come from its run on eda4629, whose circuit is the same. In those runs the pump core and the pump guard's logic are as in CI, the pump core is drawn and extracted for capacitance, and the LDO, the guard and the clock generator are schematics, except that the clockgen runs started after the drawn clock generator entered the configuration and simulate its extraction. Figures at 50 uA on each rail unless the row says otherwise. A miss is marked **missed**.

| row | limit | ss_cold_3v6 | ff_hot_3v0 | ss_hot_3v0_low_rc | ff_cold_3v6_high_rc | ss_cold_3v6_en1v62 | ff_cold_3v6_high_rc_en1v62 |
|---|---|---|---|---|---|---|---|
| VPOS (pump) | at least 3.9 V | 4.142 V | 4.122 V | 4.079 V | 4.175 V | | |
| VNEG (pump) | at most -1.8 V | -1.966 V | -1.942 V | -1.904 V | -1.994 V | | |
| efficiency from VIN (pump) | at least 55% | 62.2% | 60.7% | 60.8% | 62.1% | | |
| VPOS ripple (pump) | at most 100 mV | 67.7 mV | 67.3 mV | 75.0 mV | 61.0 mV | | |
| rejection at 50 kHz (pump) | at least 22 dB | 31.3 dB | 26.9 dB | 28.9 dB | 29.8 dB | | |
| VPOS at 100 uA (pump, stretch) | at least 3.9 V | 3.920 V | 3.888 V, **missed** | 3.792 V, **missed** | 3.990 V | | |
| start-up margin (startup) | at least 0 mV | 165.9 mV | 142.2 mV | 103.6 mV | 194.0 mV | | |
| start-up time to 90% (startup, stretch) | at most 30 us | 4.93 us | 4.60 us | 5.26 us | 4.43 us | | |
| start-up junction forward bias (startup) | at most 300 mV | 201.8 mV | 224.7 mV | 216.4 mV | 206.8 mV | | |
| restart margin, nine cases | at least 0 mV | 159 to 346 mV | 134 to 341 mV | 89 to 333 mV | 191 to 353 mV | 158 to 346 mV | 191 to 353 mV |
| restart junction forward bias, nine cases | at most 400 mV | 125 to 221 mV | 125 to 300 mV | 126 to 351 mV | 148 to 463 mV, **missed** (case 8) | 125 to 221 mV | 142 to 462 mV, **missed** (case 8) |
| power-up junction forward bias (restart case 0) | at most 300 mV | 155.5 mV | 300.4 mV, **missed** | 265.1 mV | 161.3 mV | 155.2 mV | 160.2 mV |
| pump-enable rises, nine cases | exactly 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| LDO phase margin at 10 uA, with C_LDO and Cf held in its charge phase (ldo_loop) | at least 45 deg | 69.4 deg | 67.5 deg | 65.0 deg | 70.9 deg | 69.4 deg | 70.9 deg |
| LDO phase margin at 1 mA, with C_LDO and Cf held in its charge phase (ldo_loop) | at least 45 deg | 68.8 deg | 83.6 deg | 81.1 deg | 65.9 deg | 68.8 deg | 65.9 deg |
| LDO loop gain at 50 kHz, pump load (ldo_loop) | at least 32 dB | 37.1 dB | 32.7 dB | 34.7 dB | 35.3 dB | 37.1 dB | 35.3 dB |
| LDO output, nominal (ldo_dc) | 2.156 to 2.244 V | 2.201 V | 2.202 V | 2.202 V | 2.201 V | 2.201 V | 2.201 V |
| clock gap at clkgen (clockgen, drawn clock generator) | at least 2 ns | 5.40 ns | 4.74 ns | 5.54 ns | 4.50 ns | 5.38 ns | 4.50 ns |
| switch-gate gap, VNEG final and from 0 V (clockgen, drawn clock generator) | at least 2 ns | 4.72 ns | 4.12 ns | 4.78 ns | 3.93 ns | 4.71 ns | 3.92 ns |

The ldo_loop and ldo_dc benches simulate the LDO's schematic, as the ldo_loop row of the specification asks. The 1.62 V EN columns repeat their parent crossings for ldo_loop, because its deck holds the enable at VDD and does not use vdig.

## Misses

- Restart case 8 (VDD dipping to 1.2 V with EN high) put B 463 mV above VIN at ff_cold_3v6_high_rc, and 462 mV with 1.62 V logic. The guard's divider taps lagged VIN as it fell at about 0.6 V/us, so the guard parked late. The divider units went from 0.97 to 0.49 MOhm (design notes, Safe starts), and case 8 at that crossing then read 190 mV with the guard as a schematic (`signoff sim` of restart case 8 on a copy of the crossing configuration).
- Restart case 0 at ff_hot_3v0 reads 300.4 mV against the 300 mV of restart_junction_ground. It stays listed in `signoff/pending` under a project key.
- VPOS at 100 uA, a stretch row, misses at ff_hot_3v0 and ss_hot_3v0_low_rc, as at the locked ff_hot corner (design notes, Sizing).

## Restart bench on the final circuit

After the divider change, the supply check and the drawing of the LDO, the clock generator and the guard, the restart bench was rerun at all six crossings (`python3 crossings/run.py --bench restart -j 3` on 1d37a5d, every drawn block extracted). Every row holds at every crossing, so the two restart misses above are closed.

| row | limit | ss_cold_3v6 | ff_hot_3v0 | ss_hot_3v0_low_rc | ff_cold_3v6_high_rc | ss_cold_3v6_en1v62 | ff_cold_3v6_high_rc_en1v62 |
|---|---|---|---|---|---|---|---|
| restart margin, nine cases | at least 0 mV | 144 to 344 mV | 118 to 338 mV | 66 to 329 mV | 181 to 351 mV | 143 to 344 mV | 181 to 351 mV |
| restart junction forward bias, nine cases | at most 400 mV | 122 to 327 mV | 130 to 343 mV | 126 to 285 mV | 130 to 236 mV | 122 to 329 mV | 130 to 236 mV |
| power-up junction forward bias (case 0) | at most 300 mV | 199.9 mV | 224.8 mV | 217.7 mV | 201.8 mV | 199.8 mV | 200.9 mV |
| VDD dip (case 8) | at most 400 mV | 134.4 mV | 170.0 mV | 151.3 mV | 158.1 mV | 134.4 mV | 157.9 mV |
| pump-enable rises, nine cases | exactly 1 | 1 | 1 | 1 | 1 | 1 | 1 |

Those restart runs predate the cut of the restart cases with charged outputs to 6 us after their event (design notes, CI time), and were not rerun after it.

## Other benches on the final circuit

The pump, start-up, clockgen, ldo_dc and ldo_loop benches were rerun at their crossings on 40c0da5, whose circuit and decks are those of ccf9d7f (`python3 crossings/run.py --bench pump --bench startup --bench clockgen --bench ldo_dc --bench ldo_loop -j 4`, every drawn block extracted, KLU, the start-up run ending 13 us after EN). Every command exited 0. Every row holds at every crossing but the 100 uA stretch row, which misses at ff_hot_3v0 and ss_hot_3v0_low_rc, as before. Each start-up figure is the run at the crossing's own supply and logic level.

| row | limit | ss_cold_3v6 | ff_hot_3v0 | ss_hot_3v0_low_rc | ff_cold_3v6_high_rc | ss_cold_3v6_en1v62 | ff_cold_3v6_high_rc_en1v62 |
|---|---|---|---|---|---|---|---|
| VPOS (pump) | at least 3.9 V | 4.134 V | 4.116 V | 4.070 V | 4.168 V | | |
| VNEG (pump) | at most -1.8 V | -1.961 V | -1.937 V | -1.897 V | -1.990 V | | |
| efficiency from VIN (pump) | at least 55% | 60.7% | 59.3% | 59.2% | 60.7% | | |
| VPOS ripple (pump) | at most 100 mV | 68.9 mV | 67.9 mV | 75.8 mV | 62.2 mV | | |
| rejection at 50 kHz (pump) | at least 22 dB | 30.7 dB | 26.5 dB | 28.2 dB | 29.3 dB | | |
| VPOS at 100 uA (pump, stretch) | at least 3.9 V | 3.906 V | 3.878 V, **missed** | 3.777 V, **missed** | 3.978 V | | |
| start-up margin (startup) | at least 0 mV | 160.4 mV | 137.3 mV | 96.7 mV | 189.5 mV | | |
| start-up margin with 1.62 V logic (startup) | at least 0 mV | 160.4 mV | 137.3 mV | 96.7 mV | 189.6 mV | | |
| start-up time to 90% (startup, stretch) | at most 30 us | 5.60 us | 5.43 us | 5.77 us | 5.11 us | | |
| start-up junction forward bias (startup) | at most 300 mV | 197.7 mV | 232.8 mV | 226.1 mV | 207.3 mV | | |
| LDO phase margin at 10 uA, with C_LDO and Cf held in its charge phase (ldo_loop) | at least 45 deg | 69.4 deg | 67.5 deg | 65.0 deg | 70.9 deg | 69.4 deg | 70.9 deg |
| LDO phase margin at 1 mA, with C_LDO and Cf held in its charge phase (ldo_loop) | at least 45 deg | 68.8 deg | 83.6 deg | 81.1 deg | 65.9 deg | 68.8 deg | 65.9 deg |
| LDO loop gain at 50 kHz, pump load (ldo_loop) | at least 32 dB | 37.1 dB | 32.7 dB | 34.7 dB | 35.3 dB | 37.1 dB | 35.3 dB |
| LDO output, nominal (ldo_dc, drawn LDO) | 2.156 to 2.244 V | 2.201 V | 2.202 V | 2.202 V | 2.201 V | 2.201 V | 2.201 V |
| clock gap at clkgen (clockgen) | at least 2 ns | 5.41 ns | 4.73 ns | 5.53 ns | 4.50 ns | 5.37 ns | 4.49 ns |
| switch-gate gap, VNEG final and from 0 V (clockgen) | at least 2 ns | 4.70 ns | 4.12 ns | 4.76 ns | 3.92 ns | 4.69 ns | 3.92 ns |

Against the table above from before the drawings, the efficiency is 1.4 to 1.6 points lower at each crossing, as at the locked corners. The clock generator draws 13.4 to 14.5 uA. The LDO benches' figures are unchanged, because ldo_loop simulates the LDO's schematic and the drawn LDO's output moves by less than 1 mV.

