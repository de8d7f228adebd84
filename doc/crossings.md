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

`make crossings` runs `crossings/run.py`, which holds at most three simulations at once and writes every printed figure and every row verdict to `build/crossings/figures.md`. Each case is one command:

```
signoff sim crossings/agapump_crossings.toml BENCH --corner NAME --samples 0 --schematic -j 1 --out build/crossings/NAME_BENCH
```

The start-up bench also gets `--at vdd=V --at vdig=1.62[,1.98]` with the crossing's own supply. Without it, `--corner` moves the row that sets vdd = 3.6 onto the 3.0 V crossings too. `--samples 0` runs each bench once without mismatch, so `crossings/agapump_crossings.toml` holds the LDO output and clock-gap limits on the nominal run. signoff exits non-zero when a row is missed, and the script reports that as a failed command.

Every figure below is from the schematic. The pump core's schematic no longer carries its wire-load estimates or the bottom-plate capacitor of Cf, and `--schematic` keeps it in place of the drawn core, so the pump figures will move when the extracted core is simulated.

## Results

Figures at 50 uA on each rail unless the row says otherwise. A miss is marked **missed**.

| row | limit | ss_cold_3v6 | ff_hot_3v0 | ss_hot_3v0_low_rc | ff_cold_3v6_high_rc | ss_cold_3v6_en1v62 | ff_cold_3v6_high_rc_en1v62 |
|---|---|---|---|---|---|---|---|
| VPOS (pump) | at least 3.9 V | 4.194 V | 4.178 V | 4.150 V | 4.215 V | | |
| VNEG (pump) | at most -1.8 V | -2.010 V | -1.997 V | -1.971 V | -2.031 V | | |
| efficiency from VIN (pump) | at least 55% | 70.3% | 67.9% | 68.8% | 69.5% | | |
| VPOS ripple (pump) | at most 100 mV | 66.2 mV | 67.6 mV | 75.0 mV | 59.9 mV | | |
| rejection at 50 kHz (pump) | at least 22 dB | 30.9 dB | 26.7 dB | 28.7 dB | 29.3 dB | | |
| VPOS at 100 uA (pump, stretch) | at least 3.9 V | 4.021 V | 3.992 V | 3.935 V | 4.064 V | | |
| start-up margin (startup) | at least 0 mV | 210 mV | 197 mV | 171 mV | 231 mV | | |
| start-up margin, 1.62 V logic (startup) | at least 0 mV | 210 mV | 197 mV | 171 mV | 231 mV | | |
| start-up time to 90% (startup, stretch) | at most 30 us | 3.43 us | 3.43 us | 3.43 us | 3.27 us | | |
| junction forward bias (startup, project row) | at most 400 mV | **424 mV** | **476 mV** | **532 mV** | **416 mV** | | |
| restart margin, worst of three cases (restart, project row) | at least 0 mV | 210 mV | 197 mV | 171 mV | 231 mV | 210 mV | 231 mV |
| LDO phase margin at 10 uA (ldo_loop) | at least 45 deg | 67.8 deg | 66.3 deg | 63.6 deg | 69.5 deg | 67.8 deg | 69.5 deg |
| LDO phase margin at 1 mA (ldo_loop) | at least 45 deg | 67.6 deg | 81.7 deg | 79.2 deg | 64.7 deg | 67.6 deg | 64.7 deg |
| LDO loop gain at 50 kHz, pump load (ldo_loop, project row) | at least 32 dB | 37.1 dB | 32.7 dB | 34.7 dB | 35.3 dB | 37.1 dB | 35.3 dB |
| LDO output, nominal (ldo_dc) | 2.156 to 2.244 V | 2.201 V | 2.202 V | 2.202 V | 2.201 V | 2.201 V | 2.201 V |
| clock gap at clkgen (clockgen) | at least 2 ns | 4.47 ns | 3.88 ns | 4.48 ns | 3.78 ns | 4.47 ns | 3.78 ns |
| clock gap at the switch gates (clockgen, project row) | at least 2 ns | 4.05 ns | 3.50 ns | 4.01 ns | 3.44 ns | 4.05 ns | 3.44 ns |

The restart bench prints more than its margin. Its three cases are power-up with VDD ramping from 0 in 10 us and EN high (case 0), and EN low for 1 us (case 1) or 20 us (case 2) with VPOS and VNEG preset to 4.2 V and -2.0 V and loaded by 50 uA. The peak pump current is the largest mean of the VIN-to-pump current over one pump cycle (333 ns) from the EN fall, or from the start at power-up. The lowest VIN is taken after VIN first reaches 2.0 V following the EN rise.

| restart figure | case | ss_cold_3v6 | ff_hot_3v0 | ss_hot_3v0_low_rc | ff_cold_3v6_high_rc | ss_cold_3v6_en1v62 | ff_cold_3v6_high_rc_en1v62 |
|---|---|---|---|---|---|---|---|
| margin | 0, 1, 2 | 210 mV | 197 mV | 171 mV | 231 mV | 210 mV | 231 mV |
| peak pump current, cycle mean | 0 | 1.16 mA | 0.91 mA | 0.85 mA | 1.25 mA | 1.16 mA | 1.25 mA |
| | 1 | 0.55 mA | 0.51 mA | 0.54 mA | 0.58 mA | 0.55 mA | 0.58 mA |
| | 2 | 1.38 mA | 1.40 mA | 1.22 mA | 1.62 mA | 1.38 mA | 1.62 mA |
| lowest VIN after 2.0 V | 0 | 2.000 V | 1.957 V | 1.949 V | 2.000 V | 2.000 V | 2.000 V |
| | 1 | 2.000 V | 2.000 V | 2.000 V | 2.000 V | 2.000 V | 2.000 V |
| | 2 | 1.987 V | 1.958 V | 1.973 V | 2.000 V | 1.988 V | 2.000 V |

A lowest VIN of 2.000 V means that VIN never fell back below 2.0 V once it had reached it.

## Misses

- The junction forward bias exceeds its 400 mV project limit at every crossing. On the slow and fast hot 3.0 V crossings the largest term is VNEG above B in the first inversions (532 mV at ss_hot_3v0_low_rc and 476 mV at ff_hot_3v0, both 0.76 us after EN rises), which S3's strength against S6 sets. On the cold 3.6 V crossings it is T above VHI in steady state (424 mV at ss_cold_3v6, 416 mV at ff_cold_3v6_high_rc), where B above VIN also reaches 397 to 403 mV. Both belong to the pump core, which is being drawn, so the row stays in `signoff/pending` with these figures.
- The LDO phase margin at 1 mA was 42.6 deg at ff_cold_3v6_high_rc in the first crossing run, against 45 deg, with unity gain at 7.2 MHz close to the pole that the nulling resistor forms with the pass gate. The nulling resistor went from 44 to 30 kOhm and the Miller capacitor from 4.45 to 4.26 pF (design notes, LDO). The LDO rows above come from the rerun of ldo_loop after that change (`signoff sim crossings/agapump_crossings.toml ldo_loop --corner NAME --samples 0 --schematic -j 1 --at iload=I`), and the worst margins are now 63.6 deg at 10 uA and 64.7 deg at 1 mA. The 1.62 V EN columns repeat their parent crossings for ldo_loop, because its deck holds the enable at VDD and does not use vdig.
