# Design notes

Each failure met while designing agapump, with its cause and fix. Figures come from the schematic unless a note says otherwise.

## LDO

- Voltage injection at FB gave a false loop reading, with a notch near 6 MHz and a second 0 dB crossing near 40 MHz. The divider's 27 kOhm source resistance is not small against the input pair's gate capacitance, so the injection there is not valid. The injection moved to where VOUT drives the 110 kOhm divider, a low-impedance point, and the loop reads cleanly.
- With Cc = 8 pF the loop gain at 50 kHz was 29.5 dB (unity gain 1.2 MHz), short of the 32 dB that the rejection budget needs. Cc went to 4.5 pF and Rz from 20 to 44 kOhm, which keeps the zero on the light-load output pole and gives 34.6 dB at tt.
- At 10 uA the output pole sits near 0.76 MHz, below unity gain, because the pass device has only 2.5 mS at 197 uA against 520 pF. The bleed alone cannot hold the pole above unity gain as planned (R13), so the Rz zero is placed on it.
- Doubling the input pair to 80 um cut the 1 mA phase margin from 59 to 43 deg through the extra drain capacitance on the mirror and first-stage output. It was reverted.
- The first EN receiver (NMOS 10/0.5 against PMOS 0.5/20) tripped at 0.46 V at sf and 85 C, since its threshold followed the NMOS threshold alone. Resized to NMOS 1/2 against PMOS 1/16, it trips between 0.87 and 1.19 V over process, -20 to 85 C and 3.0 to 3.6 V.
- With EN low, an ideal current-source load pulled VOUT to -0.57 V in a design deck. This is a bench artefact, and the off state is checked with a resistive load. The pump benches load the rails with sinks that fade out near ground for the same reason.
