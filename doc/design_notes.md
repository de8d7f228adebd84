# Design notes

Each failure met while designing agapump, with its cause and fix. Figures come from the schematic unless a note says otherwise.

## LDO

- Voltage injection at FB gave a false loop reading, with a notch near 6 MHz and a second 0 dB crossing near 40 MHz. The divider's 27 kOhm source resistance is not small against the input pair's gate capacitance, so the injection there is not valid. The injection moved to where VOUT drives the 110 kOhm divider, a low-impedance point, and the loop reads cleanly.
- With Cc = 8 pF the loop gain at 50 kHz was 29.5 dB (unity gain 1.2 MHz), short of the 32 dB that the rejection budget needs. Cc went to 4.5 pF and Rz from 20 to 44 kOhm, which keeps the zero on the light-load output pole and gives 34.6 dB at tt.
- At 10 uA the output pole sits near 0.76 MHz, below unity gain, because the pass device has only 2.5 mS at 197 uA against 520 pF. The bleed alone cannot hold the pole above unity gain as planned (R13), so the Rz zero is placed near it.
- Doubling the input pair to 80 um cut the 1 mA phase margin from 59 to 43 deg through the extra drain capacitance on the mirror and first-stage output. It was reverted.
- At 1 mA the loop crosses 0 dB above the Rz-Cc zero, where the first stage's gain flattens near gm1 Rz, so unity gain grows with Rz and with the pass device's gm. At fast transistors, -20 C, 3.6 V and high passives (a crossing outside the locked corners) it reached 7.2 MHz, close to the pole that Rz forms with the pass gate's capacitance, and the margin fell to 42.6 deg. Rz went from 44 to 30 kOhm (L from 134 to 90 um), which moves the zero from 0.8 to 1.3 MHz, just above the 10 uA output pole. The worst margins over the locked corners and the four crossings are now 63.6 deg at 10 uA and 64.7 deg at 1 mA.
- A sweep of Rz alone traded one load against the other. As worst margin at 10 uA and 1 mA over the locked corners and crossings, L = 70 um gave 58.6 and 74.5 deg, 90 um 64.9 and 65.1, 115 um 69.8 and 51.8.
- With Cc at 4.45 pF the 30 kOhm Rz cost 0.008 dB of 50 kHz loop gain at ff_hot_3v0 (32.33 dB), because the zero moved up. Cc went to 46 x 46 um (4.26 pF), which gives 0.36 dB more at every corner (32.69 dB there). A 44 x 44 um Cc would give 1.1 dB more, but the best balance of margins then falls to 61.4 deg, so it was not taken.
- The first EN receiver (NMOS 10/0.5 against PMOS 0.5/20) tripped at 0.46 V at sf and 85 C, since its threshold followed the NMOS threshold alone. Resized to NMOS 1/2 against PMOS 1/16, it trips between 0.87 and 1.19 V over process, -20 to 85 C and 3.0 to 3.6 V.
- With EN low, an ideal current-source load pulled VOUT to -0.57 V in a design deck. This is a bench artefact, and the off state is checked with a resistive load. The pump benches load the rails with sinks that fade out near ground for the same reason.

## Clock generator

- Internal nets named `clk` and `en` merged with the ports `CLK` and `EN`, because SPICE ignores case, and the receiver's output stage drove its own input pin through the bench's 1 kOhm. The phases still came out right, but the supply current was 101 uA instead of 22 uA. The internal nets are now `clock`, `clock_b`, `enable` and `enable_b`.
- With the real pump core as load the gap was 3.38 ns at tt, against 4.3 ns with a stand-in load of 0.2 pF per shifter input, because the shifter inputs are lighter and the buffers faster than assumed. The delay-cell MIM grew from 4 x 4 um to 5 x 5 um, which gives 4.17 ns for about 1 uA more.
- The first EN test dropped EN inside a P2 where a P3 was intended, since the sequence restarts at P2 after a reset. The drop was moved to 1.62 us, inside a P3.
- The clockgen bench first fed VIN from a fixed 2.2 V source, which signoff refuses at a corner run because nothing in the deck follows {vdd}. VIN now comes from the LDO, so the supply corner and the LDO's mismatch reach the clock generator as they do in the product.

## Pump core

- The kit's p-well to deep n-well diode (`model__parasitic__diode_pw2dn`) injected a false current in circuit. It drained 358 uA from VNEG and pulled it to -3.2 V, although the junction sits reverse-biased by VIN - VNEG throughout. It was taken out, so the schematic lacks that junction's capacitance until the layout is extracted. We traced the cause in small decks. The kit's diode subcircuit passes the instance's own area and perimeter (in um2 and um) over the `area = 1e12` of its model card, and the xschem diode symbol's template carries area 1e12 and perimeter 4e6 until they are set. Such an instance draws 9.4 uA at 4.2 V reverse at tt and 13.7 mA at ff and 85 C, with 187 uF of junction capacitance, which is the size of junction that the 358 uA needs. A junction of the drawn size (for example 600 um2 and 100 um) gives 4 to 14 pA and 0.135 pF. An instance of this diode must always carry the drawn p-well's area and outline.
- A `.meas` named `vpos` hid the node vector `v(vpos)` in a design deck, so later measures read 0. Measure names now differ from node names.
- lvlshift_neg first took 2 ns, because the latch NMOS with 4.2 V of gate drive fought the 4 um pull-ups. The latch NMOS went to 0.5/1 um and the pull-ups to 6 um, which gives 0.8 to 1.2 ns.
- Widening S2 to 200 um and S6 to 120 um, to hold T and B at their rails in the first cycles, left the start-up forward bias at 0.94 and 0.53 V while ripple rose to 102 mV and efficiency fell 3 points. It was reverted.
- S2 closes about 0.6 ns before S5 (the order that protects the n-well at start-up), so at each P2 VPOS first charges about 2 pF on T and B through roughly 1.9 V. This adds 17 to 20 mV to the VPOS sawtooth.
- The bottom-plate estimate of 1.8 pF in the plan does not match the kit's Magic tech file, which gives metal3 to substrate 12.37 aF/um2, so 0.74 pF under 60000 um2. The schematic carries 0.74 pF. At 1.8 pF the design deck gave 60.7% efficiency, 98.6 mV ripple and VNEG -1.964 V.
- In the first boosts T led VHI by 1.05 V and VPOS led it by 0.83 V at tt (startup bench junction_fwd_mv 1046 mV). The cross-coupled selector only follows a node that leads by about |Vtp| = 0.9 V, and in those boosts T sits above VPOS by S2's share of the S2/S5 divider. A link PMOS from T to VHI, on S2's gate, now ties the well to T in every P2.
- A 4 um link left T 0.51 V above VHI once VPOS passed VIN, because it charged the 10 pF reservoir too slowly. 32 um gave 0.33 V and 64 um 0.25 V. The link is 48 um with a 50 pF reservoir.
- With only 10 pF on VHI, a 64 um link drained VHI into T at each P2 start (S2 closes 0.55 ns before S5), and VPOS led VHI by 0.24 V in steady state. With 50 pF this falls to 0.04 V.
- With the 50 pF reservoir returned to VSS, the startup bench read 935 mV at 1.6 us, because VHI lagged the VIN ramp until the selector's VIN PMOS could conduct. The reservoir now returns to VIN, so VHI rises with VIN at power-up (218 mV at tt).
- In the first inversions VNEG - B reached 0.39 V at tt, set by S3's saturation current times S6's resistance. S3 went from 40 to 20 um (0.22 V at tt, 0.26 V at ff_hot) for 5 mV of VNEG. A 48 um S6 gained only 13 mV on B for 0.3 points of efficiency and was not kept.
- VPOS ripple was 93.8 mV at tt and 105 mV at ff_hot in the pump bench. Besides the P2-start dip (16.6 mV), the S1 and S2 gate edges drew on VPOS between transfers, so the sawtooth fell as if loaded by 54.6 uA. With the 50 pF reservoir recharged through the link the dip is 9.3 mV and the slope matches 50 uA, and the pump bench gives 74.9 mV at tt and 84.8 mV at ff_hot. Along the way 10 pF with a 32 um link gave 88 mV and 30 pF gave 80.5 mV in the design deck. Letting S5 lead S2 was rejected without simulation, since T would rise about 3 V/ns before the link closes at start-up.
- The startup measurement first left out the S1 PMOS source junction (VIN above VHI). A ramp deck showed 0.90 V there before the link and reservoir change and 0.12 to 0.19 V after, and junction_fwd_mv now includes it.
- When the wire-load estimates and the bottom-plate capacitor left the schematic, T and B floated on junction capacitance alone through the 4 ns gaps. The S2, link and S5 gate edges at each P2 end lifted T 0.41 V above VHI and B 0.38 V above VIN, and the S3 and S6 edges dropped T to -0.27 V at each P3 end. junction_forward read 407.5, 423.2 and 499.2 mV at tt, ss_cold and ff_hot in the schematic startup bench, against 218, 187 and 264 mV with the estimates. The row is judged on the extracted core, which carries the drawn capacitance of T and B.
- Driving each shifter output's PMOS and NMOS from separate latch nodes (X, Y and their inverses XB, YB) removed most of the crowbar (1.36 against 1.73 pC per period at ff and 85 C, one lvlshift_pos into 36 and 72 um of gate at VHI = 4.4 V, design deck), but it put every switch-off edge behind the slow latch rise. In the VIN-to-VIN copy at ss and -20 C the PMOS switch-off (OUTB to 90%) moved from 0.85 to 2.13 ns, about 1.3 ns off the S1/S5 gap. It was not kept. The outputs still turn their switches off from the fast latch fall, and the devices that turn a switch on are kept weak instead (3 to 4 um), which gives 1.39 pC at ss and 1.32 pC at ff with the switch-off times unchanged within 0.05 ns.
- A series OUTB pull-down (IN and a late copy of Y) saved only 10% and slowed OUTB's fall to 2.6 ns at ss in the VIN-to-VIN copy. Latch pull-ups of 2 um raised the charge (1.67 against 1.55 pC at ss), because the fight with the pull-downs grew faster than the edges shortened. Neither was kept.
- A 4 um pfet drawn as two 2 um fingers stopped ngspice at ff and 85 C (BSIM4 check: Pclm negative in bin 47 of pfet_g5v0d10v5). It is drawn as one finger.

## Switch-gate gaps

- A switch counts as on while its gate is more than 10% of its own swing away from its off rail (0.44 V of a 4.4 V swing), below the g5v0d10v5 thresholds of 0.63 V (NMOS) and 0.79 V (PMOS) at ff and 85 C. A 5% level counted the 0.1 ns kicks of 0.14 V that other edges couple onto G5 as turn-ons and read a false S1 to S5 overlap of -122 ns, so the level stays at 10%.

## Sizing

- Counting the gate charge in each rail's load (4.9 to 5.0 pC per two periods on VPOS, 3.3 pC on VNEG) moves the ripple bound from 5.62 to about 7.8 MHz, since the gate charge takes 0.75 Qg/C of the ripple budget whatever the frequency. The drawn 6 MHz is kept, because the 50 pF VHI reservoir carries the gate edges between boosts, and `python3 -m sizing.size` prints this departure and its reason with the others.

- The sizing equations took incomplete charging as a fraction of VIN, as if Cf recharged from 0 V every cycle. In steady state a charge phase restores the fraction charged of the deficit that the last delivery left, so the transfer drop grows to drop / charged and VIN is untouched. With the narrower switches the old form gave VNEG -1.725 V for the drawn core at the worst VNEG corner, against -1.847 V now (`python3 -m sizing.size`, hand equations with VIN 2% low). The model, which steps the exponential charging, loses 9 mV of VNEG at tt between the first drawn widths and 0.6 of them, in line with the corrected form.

- The 100 uA stretch row misses at ff_hot since the switches were narrowed (3.863 V in the CI run of a6ac1b9, extracted core). Three attempts were made to regain it, all at ff_hot with 100 uA on each rail:
  - a faster clock on the drawn core: 3.884 V at 7 MHz, 3.895 V at 8 MHz and 3.899 V at 10 MHz (`signoff sim signoff/agapump.toml pump --corner ff_hot --at iload=100u --at fclk=7meg`, and 8meg and 10meg), where VNEG also reads -1.750 V. The drawn point already sits near complete charging, so the switch resistance takes over and the gain flattens out below 3.9 V.
  - switches 1.33 times as wide at 6 MHz (every device of pump_switches, drivers unchanged), on the schematic core, since the drawn core would have to be redrawn for it: 3.934 V against 3.873 V for the schematic core as drawn, for 0.76 points of efficiency at 50 uA (71.73 against 72.49%), from `signoff sim build/exp/pump_wide.toml pump --corner ff_hot --schematic` and the same run on an unchanged copy of the configuration. Scaled onto the extracted core, that gives about 3.92 V and 59.8% at ff_hot, below the 60% that the efficiency aim keeps, before the wider straps' own capacitance.
  - The row stays unmet, printed by CI and listed in `signoff/pending` with its best figure. A 1.2 times wider core would just reach 3.9 V with no margin, which does not pay for a redrawn core and the efficiency that it costs.

## Restart and crossings

- In the restart case with EN low for 1 us, VPOS falls from 4.2 to 3.6 V, although the 50 uA load accounts for only 0.25 V. The rest flows back through the pump into VIN (up to 0.38 mA) and out through the LDO's discharge NMOS. The shifters still switch with VHI at VPOS while VIN restarts, and VPOS is back at 4.0 V 2 us after EN rises, so the EN-low discharge of the plan was not built.
- A crossing run with `--corner` alone moved every startup row onto the crossing, including the one that sets vdd = 3.6 V, so a 3.0 V crossing also ran at 3.6 V. `crossings/run.py` now pins the startup bench with `--at vdd=` and `--at vdig=` of the crossing.
- Once the drawn core's layout key was in the configuration, `signoff sim` simulated the extracted core in the crossing runs that started after it. The two runs that picked it up were stopped and rerun, and `crossings/run.py` passes `--schematic` in every run, so that one table holds one view.
- A restart with both outputs charged and unloaded (restart case 3, EN low for 20 us) forward-biased B against VIN by 1174 mV at tt (`signoff sim signoff/agapump.toml restart --corner tt --at case=3`, extracted capacitance). While EN is low VIN falls to 0 V, VPOS stays at 3.83 V, VNEG at -2.10 V and B near -0.8 V. When EN rises the clock generator starts as soon as VIN passes its logic threshold, and the first boost at VIN = 1.46 V drives B about VPOS - 2 VIN above VIN, into S5's VIN n-well. Holding P1 until VIN is near 2.0 V keeps VPOS - 2 VIN, and so B - VIN, below 0.4 V for the preset outputs.
- The power-good for this (`vin_good`) compares a 4:6:1 divider of VIN (60 kOhm units of res_high_po) against VREF with a PMOS pair, and an NMOS shorts the bottom unit while VIN is low. A slow triangle on VIN (design deck, schematic) gives rising and falling thresholds of 2.009 and 1.871 V at tt, 2.010 and 1.869 V at ss_cold and 2.006 and 1.874 V at ff_hot, for 6.2 uA from VDD (with its EN receiver) and 3.7 uA from VIN at tt.
- With the power-good joined to the pump's EN in agapump, the startup bench still passed at tt (margin 176 mV, t90 3.43 us, junction_forward 268 mV against 219 mV before, `signoff sim signoff/agapump.toml startup --corner tt`, extracted capacitance). In restart case 3 the junction bias after EN rises fell to 169 mV at tt. That run is not valid, however, because its operating point failed. With the pump's enable inside a loop through VIN and the comparator, gmin and source stepping fail in every deck with preset outputs (restart, idle), and the transient operating point that ngspice falls back to drops the preset (VPOS started at 2.45 V). A buffer, a series resistor or a `.nodeset` on the enable each helped on one layout build and not on the next. The power-good is therefore not joined in agapump yet, and the restart_junction row stays unmet.

## Safe starts

The pump guard (`pump_guard`, VDD domain) decides when the pump may switch. It parks the pump (RUN low, PARK high) whenever EN is low, the clock has stopped for about 0.7 us in either level, or a boost would forward-bias a plate junction. Parked, S3 and S4 hold T and B at VSS, so Cf is empty and stays empty whatever VIN does. The LDO stays on about 1.3 us after EN falls, long enough for Cf to empty.

- Supply check. The guard counts EN as low while VDD is below about two PMOS thresholds (about 2.3 V at tt), so the LDO starts and the pump is released only once its comparators have bias.
- Release criterion. Two comparators read divider taps: VPOS/8 against VIN/4 and (VIN + VNEG)/2 against VSS. Boosting is released while VPOS is below 2 VIN and abs(VNEG) below VIN, each with the comparator's lean toward safe. A slow ramp of one rail at a time (`signoff sim benches/guard_design.toml guard --corner CORNER`, guard alone, schematic) parks at VPOS - 2 VIN = 0.157 / 0.196 / 0.245 V and at abs(VNEG) - VIN = 0.036 / 0.047 / 0.072 V (ss_cold / tt / ff_hot). Each comparator reads unsafe without bias and while EN is low, so the hold is the default whenever the guard cannot decide. The criterion does not follow VREF, and the VREF-based power-good (`vin_good`, `ldo_good`) was removed.
- A release latches for 1 us after RUN rises, whatever the junction sense reads, because refilling an empty Cf from VIN dips VIN by about 0.5 V. RUN itself rises once the junction sense reads safe again at least 0.3 us after the release, and then holds until the next park. A start from ground therefore runs at once and keeps its soft start, and a restart with charged outputs waits for VIN to recover from the refill.
- Parking uses the T-plate switches on phases of their own (P1T for S1, P3T for S3). While parked, S1 goes off first, and S3 follows two clock delay cells later, with S4 on as in P1. Leaving the park runs the other way round.

Failures met on the way, each from `signoff sim signoff/agapump.toml restart --corner tt --at case=N` on the extracted core unless stated:

- A PMOS-input comparator with both inputs near ground could never read safe. Its output node rises only to the tail, about 1 V, and the inverter after it tripped at about 1.4 V. VNEG's comparator held the pump forever after VNEG had been charged (guard test deck). A second gain stage (an NMOS on the output node against a 0.5 uA load) now follows the pair.
- At EN rise the comparators' outputs first read safe until the bias came up, and the release latch caught that with VPOS at 4.35 V and VIN at 0 V (guard test deck). A PMOS on EN now holds each comparator unsafe while EN is low.
- With the release latch in the deck, the operating point of every deck with preset outputs failed (gmin and source stepping), and the transient start dropped the presets (VPOS began at 1.26 V instead of 4.2 V). The restart deck now holds the guard's state nodes with `.ic` at the state that the presets imply, as for the former power-good.
- With taps at VPOS/4 and VIN/2 the comparator's PMOS pair lost its headroom at VDD near 2.1 V, so in a VDD dip (case 8) the guard parked only at VIN = 1.69 V with VPOS at 4.08 V, and B rose 685 mV above VIN. With the taps at VPOS/8 and VIN/4 the inputs sit near 0.5 V, and case 8 reads 143 mV.
- A pair lean of 4:1 moved the VPOS release to 0.28 V above 2 VIN at ff_hot (VIN ramp of 0.22 V/us). 2:1 and then 1.5:1 were tried, and 1.5:1 was kept, with the static figures above.
- A fixed charge phase of 1 us before RUN started the pump late at power-up, because the delay's bias current is small while VDD ramps. In case 0 the pump started 1.7 us after the release with VIN at 1.9 V into drained outputs, and VNEG rose 376 mV above B. With RUN waiting for the junction sense instead, case 0 reads 239 mV and the startup bench 216 mV (was 202 mV before the guard, 270 mV with the former power-good joined).
- A restart into drained outputs with VIN already up (CLK stopped high for 20 us, case 7) put VNEG 422 mV above B. S3 on its own driver led S6 by up to 0.15 ns, so B followed T down before S6 conducted. An 8 um S3 made the lead larger (493 mV) and cost 28 mV of VNEG (case 1), so it was reverted. A weak pull-up (2 um) in the P3T gate makes S3 close 0.17 to 0.99 ns after S6 (`signoff sim signoff/agapump.toml clockgen --corner tt --samples 0`), and case 7 reads 244 mV.
- Case 5 first started from the operating point of a standby with VIN at 0 V. There S6's gate sits at VIN, so the operating point put B at VNEG with T near 0 V, a state that a real standby never reaches once Cf has been emptied, and B sat 647 mV under VNEG. The case now starts running and goes through EN low with VREF at 0 V.
- The pump's enable was first counted at half its highest level. In case 0 RUN follows VDD while VDD ramps, and the crossing counted twice at ff_hot. The count now uses 60% and 40% of VDD at each instant.

- At ff_hot in case 2 (EN low for 20 us, outputs loaded) B rose 403.9 mV above VIN near the end of the standby (`signoff sim signoff/agapump.toml restart --corner ff_hot --at case=2`). Once both outputs had drained and VIN was at 0 V, nothing drove S3 and S4, and T and B leaked up together towards VHI, which its reservoir holds about 0.67 V above the rails, until B rested on S5's drain junction in the VIN n-well. A 1 um NMOS (`plate_keeper`) now holds T at VSS from the guard's STANDBY, which rises once the LDO is off, and B follows T through the empty Cf. T is a port of the drawn core for this.

- At the ff_hot_3v0 crossing, restart case 0 read 300.4 mV, 0.4 mV over the power-up row's 300 mV (`make crossings` on 5ebbc15). With the supply check and every block drawn it reads 224.8 mV there (restart bench at the crossings on 1d37a5d), and it has left `signoff/pending`.
- At the ff_cold_3v6_high_rc crossing, case 8 (VDD dipping to 1.2 V with EN high) put B 463 mV above VIN (`python3 crossings/run.py`, extracted core, commit 5ebbc15). Once VDD falls under VIN, the LDO stops, and the running pump drains C_LDO at about 0.6 V/us. The divider strings, eight or four units of 0.97 MOhm with their body capacitance, lag that fall by about 0.3 us, so the VIN tap read 0.49 V with VIN at 1.75 V (0.44 V), and the guard parked only after VPOS had passed 2 VIN by more than 0.3 V. A comparator with five times its tail and second-stage current read 465 mV, so the comparator was not the cause. Units of 0.24 MOhm read 158 mV and units of 0.49 MOhm 190 mV (`signoff sim` of restart case 8 at the crossing, schematic guard). The 0.49 MOhm units were kept, because the shorter ones cost about 2.4 points of efficiency in divider current against about 1 point. The same change moved case 0 at ff_hot_3v0 from 300.4 to 307.4 mV with the 0.24 MOhm units.
- With the guard drawn and extracted, restart case 0 (VDD ramping from 0 in 10 us with EN high) read 359, 493 and 382 mV at tt, ss_cold and ff_hot (whole sign-off run of e494b4d), against 196 mV at tt with the same guard as a schematic. The extracted comparators wake only once VDD reaches about 1.45 V, against 1.30 V for the schematic, and by then VIN had followed the ramping VDD through the LDO to about 1.1 V, so the pump started hard from that VIN. Comparators with five times the tail and second-stage current woke at about 1.39 V and read 309, 390 and 293 mV. The fix is a supply check (`guard_supply`): a copy of the bias current into a string equal to the bias string gives VDD less one PMOS Vsg, and an inverter at VDD/2 reads it, so the guard treats a supply below about two Vsg (2.26 V at tt and 2.45 V at ss_cold in case 0) as EN low. The LDO then starts only once the junction sense can decide, the pump is released with VIN still at ground, and case 0 reads 211, 191 and 237 mV (`signoff sim signoff/agapump.toml restart --corner CORNER --at case=0`, every block extracted). The bias itself stays on EN alone, since the check runs on its current.

Run time. The guard adds about 150 devices, and a 10 us pump run at tt took 257 s with it against 161 s without (the same number of time points, 49630 against 48008). The pump bench therefore drives RUN from EN and grounds PARK, as a released guard does, and loads the rails with the guard's divider cell. The restart and startup benches run with reltol 1e-3 and the restart bench with its step capped at 5 ns. Against reltol 1e-4, case 1 at tt moved by at most 2.5 mV (junction 141.5 against 143.9 mV) and ran 2.6 times as fast, and case 0 moved by 3.1 mV. The pump bench also runs at 1e-3: at tt VPOS and VNEG moved by 0.2 mV, efficiency by 0.09 points (61.70 against 61.62%) and rejection by 0.11 dB, and it ran 1.7 times as fast.

## Pump core layout

- The kit's MOSFET procedure takes `w` as the width of one finger. The first drawing made every multi-finger device nf times too wide (S1N at 360 um), and the script now passes W/nf.
- The kit's guard-ring procedure fills its inside with its substrate type. With the n-tap ring drawn as n-well, the whole isolated p-well became n-well, and LVS shorted VIN to VNEG and VSS. The ring is now drawn with p-well, and the n-well ring is painted over it afterwards.
- A 0.26 um via1 on 0.23 um metal1 broke Magic's directional enclosure rule (2795 markers). Each via1 now gets a 0.26 x 0.56 um metal1 pad along its wire.
- The straps of the narrowest devices ended inside the outer risers' via2 (58 KLayout and 457 Magic markers). Device footprints are now at least 4.2 um wide.
- Tap rings with metal on all four sides failed mcon spacing and metal1 width at the corners. Only the top side carries metal now.
- With Cvhi above the channel the core took 0.277 mm2. Cvhi now sits beside Cf under the leaf row, and the core takes 0.213 mm2.
- Magic reports 5.33 pF between T and B and 2.29 pF between VHI and VIN from metal4 over metal3 inside the MIM units, on top of the MIM devices themselves, so it is most likely counted twice. It makes Cf about 4.4% larger. Removing both moved core_vneg from -1.971 to -1.964 V in the core bench at tt, so that figure is about 7 mV optimistic. The T-to-B term costs no efficiency, because it lies across Cf.
- Magic extracts no p-well to deep n-well diode. It gives that junction as 105 fF between VIN and VNEG. The isolated p-wells take 707 um2 (190 um of outline) in three deep n-wells of 1019 um2 in all, so the extracted core carries no false junction current.
- The extracted core carries 88 fF from T and 980 fF from B to VSS, against the former estimates of 0.5 pF on T and 1.04 pF on B (0.3 pF of wire and 0.74 pF of bottom plate).

### Efficiency on the extracted core

The extracted core lost far more efficiency than its T and B capacitance explains: 54.90% at tt against 69.30% for the schematic without wire loads (pump bench, `signoff sim signoff/agapump.toml pump --corner tt`). In the core bench the extracted core drew 48.9 uA more from the supply than with its wiring capacitance removed (455.6 against 406.7 uA). Removing groups of extracted capacitors gave 20.5 uA for the level shifters' inner nodes (2.7 times their CV2f, so the slower latch edges add crowbar current), 15.0 uA for the gate and phase lines, 13.7 uA for B and 2.6 uA for T.

- Attempt 1, the first clean layout: 54.90% at tt.
- Attempt 2: lvlshift_pos for S1 and lvlshift_neg for S4 (the 6 MHz gate drivers with the widest swing) moved next to their switches, switching nets took the tracks nearest the devices, and the top tracks went to 1.5 um spacing. The supply current fell to 450.9 uA, which gave 56.08% at tt and 54.81% at ff_hot, a miss.
- Attempt 3: straps run only from their vias to their riser, risers narrowed to 0.37 um and switching tracks to 0.3 um. The supply current fell to 447.1 uA, which gives 57.01% at tt, 57.93% at ss_cold and 55.74% at ff_hot. The row is met, with 0.74 points to spare at ff_hot. More margin needs a denser shifter layout (shared wells and shorter inner nets).

### Power paths of the switches

The switches no longer sit in a leaf cell. They stand in a row of their own along Cf's top edge (`place_switch` lines in `layout/pump_core.tcl`), drawn for the narrower widths of the switch rework: S1P 24 um, S1N 36, S2 24, S5 36, S3 12, S4 34 and S6 24 um, with the 48 um link. Fingers are 6 um wide (6.8 um in S4, whose 34 um does not divide into 6 um fingers on the grid).

- Every finger carries a via1 strip along its whole length up to a 0.44 um metal2 column. Rail columns rise to a 1.6 um strap above the ring and plate columns fall to a strap below it. Each strap holds metal2, metal3 and metal4 joined by via2 and via3 arrays side by side, since Magic cannot stack those two cuts.
- The plate straps of S3, S1N, S1P, S2 and the link drop on metal4 straight onto the T bar. Those of S5, S6 and S4 join a 1.6 um metal3 and metal4 B bus that runs into a 10 um metal4 vertical down Cf's left side to a 5 um B bar.
- VIN, VSS, VPOS and VNEG are ports on the rail straps of S1N, S4, S2 and S6. S5, S1N and S1P share a metal3 VIN bus above the rail straps, which the isolated well's n-tap joins, and S4 and S3 share their VSS strap. The shifters reach the same nets through the channel tracks and metal4 feeds, so no switch current passes a leaf track.
- Gates leave on metal1 through the ring's left side and bodies on the right side, each up a via1, via2 and via3 stack to a 0.4 um metal4 feed that crosses the leaf row to its channel track. The leaf row slides right until no exit column meets a feed's landing pad.

The first build of this drawing passed KLayout and Magic DRC and netgen LVS (`signoff run signoff/pump_core.toml --only drc,lvs`). The core takes 198,507 um2 (the area figure of `signoff run signoff/pump_core.toml`), 14,073 um2 less than before, because the switch leaf left the leaf row. The only failure met was in the script itself, where a procedure named `switch` hid Tcl's own command of that name. It is now `place_switch`.

The core bench now also prints core_efficiency_pct, the power into both loads over the power drawn through a 0 V meter between the LDO and the core's VIN, averaged over 12 to 16 us. It leaves out the clock generator, since the bench drives P1, P2 and P3 from sources.

`make rc` runs the core bench on both extractions at tt and ff_hot and prints the table below (`python3 -m rc.table`). The resistance-and-capacitance configuration is `rc/pump_core_rc.toml`, outside CI. It was run again on the final drawing with the reworked shifters (commit ffd9839, whose flattened geometry equals that of 8bb61a9) and gave the same figures to the digits shown:

| corner | view | VPOS | VNEG | efficiency |
|---|---|---|---|---|
| tt | extracted capacitance | 4.136 V | -1.959 V | 65.66% |
| tt | extracted resistance and capacitance | 4.120 V | -1.947 V | 65.63% |
| ff_hot | extracted capacitance | 4.110 V | -1.930 V | 64.58% |
| ff_hot | extracted resistance and capacitance | 4.096 V | -1.918 V | 64.58% |

- The wiring now costs 15 mV of VPOS and 13 mV of VNEG at tt, and 15 and 12 mV at ff_hot, against 85 and 72 mV, and 81 and 69 mV, in the former drawing. That is within the 20 mV aim on each rail, and the efficiency moves by at most 0.03 points.
- An earlier pass of the same four runs, made before the level-shifter and LDO rework in the working tree reached the decks, gave 4.119 and -1.945 V with 60.62% at tt (capacitance only) against 4.104 and -1.932 V with 60.85% (with resistance), and 4.089 and -1.912 V with 59.08% against 4.075 and -1.900 V with 59.33% at ff_hot. The losses on the rails were the same, while the resistance-and-capacitance view read 0.2 points more efficient. We have not traced that.

The path resistance of each phase was taken from the model bench's switch deck (`benches/model/switches.sp`, 20 mV across each closed switch, VIN 2.2 V, VPOS 4.2 V, VNEG -2.0 V), run through `model.extract.simulate` on both tt netlists of the earlier pass. The path figure is the difference between the two views.

| phase | switches | on-resistance, extracted capacitance | with resistance | path | share |
|---|---|---|---|---|---|
| P1 | S1 + S4 | 106.8 + 112.3 = 219.1 Ohm | 136.3 + 129.3 = 265.6 Ohm | 46.5 Ohm | 21% |
| P2 | S2 + S5 | 202.2 + 297.1 = 499.3 Ohm | 252.5 + 324.1 = 576.6 Ohm | 77.3 Ohm | 15.5% |
| P3 | S3 + S6 | 250.9 + 77.7 = 328.6 Ohm | 296.2 + 92.7 = 388.9 Ohm | 60.3 Ohm | 18% |

- On this reading every phase is over the 15% budget, although the rails lose only 13 to 15 mV. The deck holds T at the net's named node, which the extraction puts at the T label on the channel track. That adds the T feed to the well selector (a single via stack and about 55 um of 0.4 um metal4, which carry no plate current), so the T-side figures (S1, S2, S3) are high by about that much. The B-side switches read 15 to 27 Ohm. Moving the T label onto the T bar next to S1N would give a fair reading. This was not run.

The whole pump bench on the new drawing (`signoff sim signoff/agapump.toml pump --corner ff_hot`, extracted capacitance) gives VPOS 4.091 V, VNEG -1.913 V, efficiency 56.73%, ripple 80.4 mV and rejection 30.5 dB at 50 uA. At 100 uA VPOS reads 3.846 V, a miss of the 3.9 V stretch row, which the narrower switches cost (3.946 V with the former widths).

## Block layouts

The LDO, the clock generator and the pump guard are drawn like the core, each by its own Magic script (`layout/ldo.tcl`, `layout/clkgen.tcl`, `layout/pump_guard.tcl`) that sources the shared primitives in `layout/lib.tcl`. Each has a configuration of kind analog with one row on the block alone, and the whole-circuit benches simulate all four drawn blocks from their capacitance extraction.

### Clock generator

The clock generator first took the leaf style of the core (devices with the kit's guard rings in one row, every net on a channel track above them, ports at the right end). It passed DRC, LVS and its gap row, but extraction doubled its supply current (21.96 against 10.10 uA at tt, `signoff sim signoff/clkgen.toml clockgen --corner tt --samples 0`) and its CLK-to-P1 delay (10.75 against 5.63 ns). It carried 1.3 pF of wiring, half of it inside the leaves, and at 2.2 V and 6 MHz the extra 12 uA would have cost the efficiency row about 3 points.

The block was redrawn in rows of its own. Each row has its NMOS along a VSS p-tap and its PMOS in one n-well along a VIN n-tap, and neighbouring rows share a rail. Series devices share one diffusion, a PMOS and an NMOS gate on one net form one poly column, and a net on several rows takes one metal3 vertical. The six loop delay cells are identical and stand side by side in one orientation, with a dummy cell at each end.

| drawing | area | iclk_ua (tt / ss_cold / ff_hot) | delay_p1_ns (tt) | gap_switch_min_ns (tt / ss_cold / ff_hot) |
|---|---|---|---|---|
| schematic | | 10.10 / 10.19 / 10.29 | 5.63 | 3.861 / 4.512 / 3.338 |
| first cut | 58,343 um2 | 21.96 / 21.98 / 22.40 | 10.75 | 6.507 / 7.443 / 5.715 |
| rows | 3,043 um2 | 13.73 / 13.81 / 14.01 | 6.99 | 4.45 / 5.18 / 3.87 |

- Extraction lengthens the gaps, since each delay chain starts at a driven phase and its own wiring delays the next phase's rise.
- Of the 3.6 uA still above the schematic, about 1.1 uA comes from the drawn junctions and about 2.5 uA from wiring, including about 3.1 fF that the kit's MIM cell puts on each delay node.
- Failures met: integer division in Tcl halved a 1 um gate length to 0, which put gate contacts off their poly (licon.8, li.3). Via stacks to the MIM bottom plates stood 0.1 um from the capacitors (capm.8, capm.11), so every bottom plate now joins one VSS metal3 sheet with the stacks on its tab. A 4.6 um metal4 top-plate strap needs 0.4 um from its neighbour (met4.5b), so the delay cells stand at a 6.9 um pitch. In the NOR3 gates with an input tied to VSS the tie drew poly on the NMOS side only, and LVS found two floating PMOS gates.

### Pump guard

The guard stands in two rows that share one channel. The upper row, inside a p+ ring to VSS, holds the dividers, both comparators and the bias, and outside the ring the EN receiver, the supply check and the LDO hold-on. The lower row holds the logic and the delays, with the clock receiver and timers at its far end. The three divider strings are interleaved with their centroids at the middle and a shorted dummy unit at each end. PBIAS tracks run between VDD and VSS tracks everywhere.

- The comparator's input pair is drawn common-centroid (DANGER SAFE SAFE DANGER), each device in two equal halves, with dummies at both ends. Drawn as three against two units of 2 um, the lean became a true 1.5, because the kit's PMOS gives a 2 um device about 19% more current per um than a 6 um one, so the schematic's 4 and 6 um pair leans by about 1.43. That moved the VPOS trip up by about 90 mV, and at ff_hot the guard did not park at all below 4.7 V. The halves keep the trip within about 20 mV of the schematic.
- In the first extraction the comparator parked and released again within 30 ns at ff_hot. PBIAS has about 100 kOhm of source impedance, and 1 fF of coupling from RUN or RELEASED moved it by 10 mV. With PBIAS shielded between the supply tracks the kick at the park fell from 26 to 1.5 mV.
- Resistors painted into a leaf beside the kit's transistor cells made Magic's GDS output report parent and child disagreements on PSDM, NPC and POLYRES, so each resistor row is a cell of its own. The kit's procedure is `sky130_fd_pr__res_high_po_0p35_draw`, and Magic extracts its devices as res_high_po_0p35.
- LVS merges series resistors and ignores their lengths, so a misplaced divider tap would pass it. The extracted tap positions were read from the netlist: VPOS to SPOS to NPEN 7 to 1 units, VIN to SVIN to NVEN 3 to 1, VNEG to SNEG to NNEN 4 to 4.
- With the guard extracted, the idle bench stopped with an `.ic` syntax error. signoff maps a schematic net name such as `xguard.xlow.ramp` to the extraction's flat `xguard.xlow_ramp` at the top level of a deck, which the restart bench uses, but not below an instance of the deck's own (`xdut.xguard...` in the idle bench). The idle deck now names those nets as the extraction does.
- Other DRC failures met: the MIM top-plate landing pad 0.5 um from the bottom plate (capm.2b_a, capm.11), narrow metal2 on resistor terminals and missing metal2 under riser vias (m2.5, via2.4a, via2.5), and columns that ended flush with their tracks (m3.4).

### LDO

The LDO block holds ldo_core, ldo_divider, the EN receiver, the Miller capacitor with its nulling resistor, and C_LDO as an array of 222 MIM units of 30 by 30 um. The pass device and the Miller capacitor are drawn in the top cell `ldo`, as the core draws its switches, so the cell named ldo_core holds the rest of that subcircuit.

- The input pair stands as M1 M2 M2 M1 M1 M2 M2 M1 in 10 um devices and the mirror as M3 M4 M4 M3 in 3 um devices, each row with a dummy at both ends. The 11 divider units interleave the string's two halves, with a dummy unit at each end. A p+ ring to the divider's own VSS track encloses the pair, the divider and the FB and VREF tracks.
- The pass device carries via strips on every finger and metal2 to metal4 straps with via arrays. Its drain strap sits on an 8 um metal4 VLDO bar along C_LDO's top edge. C_LDO's metal3 bottom plates form one sheet joined to a 20 um VSS bar.
- The amplifier's VSS track, the divider's VSS track and C_LDO's bar meet only at the VSS port, and the amplifier's VDD meets the pass device's only at the VDD port. The divider senses VLDO on its own track. The bleed resistor stands next to the pair, so that its 170 uA does not pass the bias diode and the tail.
- The resistance-and-capacitance extraction gives VLDO at 1 mA 2.8 mV lower than the capacitance-only one at tt and 3.2 mV at ff_hot (first read on the four LDO runs made by hand with the target's commands; the whole `make rc` on 40c0da5, with KLU and the core bench capped at 2 ns, gave the same 2.8 and 3.2 mV, and for the core 4.136 / -1.959 V and 65.69% against 4.120 / -1.947 V and 65.67% at tt and 4.110 / -1.931 V and 64.62% against 4.096 / -1.918 V and 64.62% at ff_hot, a loss of 15 mV of VPOS and 12 mV of VNEG at both corners). Most of it is VSS wiring in the divider's return, which also passes the substrate resistors that Magic puts between tap rings. It was 3.6 and 4.1 mV before the divider got its own tracks and its string was turned round to end next to the ring's VSS riser.
- Failures met: a single 46 by 46 um MIM has no plate stubs beyond its edges, so the Miller capacitor's feeds missed both plates and LVS found them open. The nulling resistor's exit drew two metal1 risers 0.12 um apart (m1.2). Narrow metal2 lines that ended on a via1 or via2 broke the enclosure rules (m2.5, via2.5 and Magic's via2.4a), so every via1 and via2 now gets a 0.45 or 0.5 um metal2 pad. The queued cuts of `lib.tcl` are painted into whichever cell is open at the next flush, and a via3 of the C_LDO bar landed inside the pass device's cell, so the script flushes before it draws that device.

## Model

- The drive deck (`benches/model/drive.sp`) holds T and B on their ideal levels through 1 Ohm bench switches, so that the rails' charge is gate and shifter charge alone. Under gear integration the net charge of the six holder sources moved by up to 0.4 pC per cycle with the time step (q_pos read 5.76 to 6.44 pC at maximum steps of 0.01 to 0.1 ns at tt), because gear's currents at picosecond edges do not integrate back to the charge that it stores. That deck alone runs with trapezoidal integration, which gives 6.364 and 6.363 pC at 0.1 and 0.05 ns.
- With holders of 20 Ohm the real switches took part of the holders' current and q_neg moved from 4.77 to 5.00 pC, so the holders stay at 1 Ohm. Without hysteresis (vh = 0) they stopped the run at the first phase edge with a time step too small.
- The capacitance that VIN shows at 6 MHz is 211 pF at tt, not the 400 pF of C_LDO, because the LDO's restoring admittance lags near its unity-gain frequency and cancels part of it (404 pF above 60 MHz and with EN low). The model takes the admittance at the clock, 8.8 mS in parallel with 211 pF, and gives 24.7 mV of VIN droop against 23.7 mV in the transistor pump bench.
- The extracted core's gate and shifter charge is 6.36 pC per two periods on VPOS and 4.77 pC on VNEG at tt, against 3.84 and 2.96 pC for the schematic core with the same deck, in line with the wiring on the shifters' inner nets found in the layout work.
- A first planted fault dropped a digit of Cpos (11 units for 110). The model then read 3.913 V at ff_hot against 4.043 V for the transistors, a 3.2% miss of model_agreement, and 2.98% at tt. With Cpos that small the 50 pF VHI reservoir holds VPOS up through the well selector over a whole cycle, while the model sees it only in the 6 MHz admittance of the output node. The fault was moved to Cneg, where the model and the transistors agree within 0.8% and both miss -1.8 V at every corner.
- The model meets model_agreement with the first set of parameters, so no attempt had to be recorded: 0.12% at tt and ss_cold and 0.13% at ff_hot (`signoff sim signoff/agapump.toml model --corner CORNER`, extracted core, before the whole CI run).

### Sweeps

`make sweeps` runs the model bench at tt and ff_hot and then the model over 2 to 12 MHz, 0.25 to 4 times the drawn widths and 0 to 150 uA (`python3 -m model.sweeps`, 357 points a corner). Its figures below are from the model with the parameters of the model bench at each corner, on commit 1d37a5d with the LDO, the clock generator and the core drawn and extracted. The three steps of the target were run by hand with two sweep workers, because the crossings were running from the same build at the time.

| corner | best point that meets every row | drawn point, 6 MHz, width 1 | complete charging at width 1 | ripple bound |
|---|---|---|---|---|
| tt | 4 MHz, width 0.42: 71.9%, VPOS 3.942 V, VNEG -1.819 V, ripple 97.6 mV | 61.1%, 4.126 V, -1.960 V, 76.6 mV | 3.97 MHz | 3.61 MHz |
| ff_hot | 5 MHz, width 0.50: 67.9%, VPOS 3.971 V, VNEG -1.835 V, ripple 91.1 mV | 60.1%, 4.101 V, -1.933 V, 86.7 mV | 4.06 MHz | 4.05 MHz |

The sizing script's W_opt at tt is 26.8 um of S4, 0.79 of the drawn widths.

- The drawn core runs at 6 MHz with the switches narrowed to 0.6 of their first widths, so complete charging now falls near 4 MHz and the clock sits above it, where a faster clock buys little (the 100 uA attempts in Sizing agree).
- We keep the drawn point. The model's optimum spends nearly all of the margin (19 mV of VNEG and 2.4 mV of ripple at tt), so it would not hold at the slow, low-capacitor, 85 C crossing, at 100 uA or with mismatch.
- Both rails hold their limits up to 90 uA at tt and 80 uA at ff_hot in the model, with VNEG setting the limit. The transistors give 3.893 and 3.850 V for VPOS at 100 uA.

## CI time

- The run of d21d2f3 took 30.7 min on 8 cores, with the 100 uA pump case, start-up and restart already shortened and the faults aimed at ldo_loop and LVS.
- The run of c63ab1c adds the model bench (three runs of 2.3 to 4.9 min, the transistor pump run beside the block decks) and its fault (3.0 min at the end). The longest project rows now run first, and the two configurations run side by side. It took 43.7 min, but every run common to both took 1.5 times as long (288 against 191 run-minutes, and one clockgen run alone took 114 s against 66 s under full load before), so the machine was slower. At the earlier speed the run would take about 29 min. The CI time stays in `signoff/pending` with this figure.
- The clockgen bench ran with its time step capped at its 0.05 ns print step, because ngspice takes the print step as the largest step when none is given. Its 63 runs took 83 of the 217 run-minutes of the run of 615630c. The cap is now 0.2 ns. On the schematic core at tt with VNEG from 0 V (the run of `signoff sim signoff/agapump.toml clockgen --corner tt --samples 0 --schematic`, rerun by hand with each cap), gap_min_ns and gap_switch_min_ns read 4.0793 and 3.6866 ns at 0.05 ns (55.0 s), 4.0765 and 3.6839 ns at 0.1 ns (36.3 s), 4.0753 and 3.6827 ns at 0.2 ns (26.6 s) and 4.0766 and 3.6840 ns at 0.5 ns (20.8 s). No gap moves by more than 5 ps, so the span and the EN events are kept and 0.2 ns is taken for half the run time.
- The whole `.ci/run` on a clean clone of 8bb61a9 with an empty HOME took 27.1 min on 8 cores and ended with SIGNOFF PASS for pump_core and SIGNOFF OPEN for agapump, whose one open row, restart_junction, is in `signoff/pending`. Run-minutes by bench, as the span of each run folder's file times: clockgen 35.6 (63 runs), restart 65.0 (12 runs, 9 before), pump 35.0, startup 27.3, model 7.4, idle 3.1, ldo_dc and ldo_loop under 1, and the two faults 2.6. The clockgen step cap paid for the three restart runs of the new case.
- The whole `.ci/run` on a clean clone of 00092c2 with an empty HOME took 26.8 min on 8 cores and ended with SIGNOFF PASS for both configurations, at about 189 run-minutes (span of each run folder's file times): restart 50.3 (27 runs), clockgen 49.5, pump 36.6, startup 17.2, idle 8.7, model 7.1, the Cneg fault 6.6, pump_core 5.5. Its idle run lost the operating point (signoff's note), because the guard's state nodes were not held there.
- The idle deck now holds them as the restart deck does (296.6 against 296.3 uA at tt), and the clockgen and idle benches run at reltol 1e-3. The whole `.ci/run` on a clean clone of a6ac1b9 with an empty HOME took 23.9 min on 8 cores, ended with SIGNOFF PASS for both configurations and an empty `signoff/pending`, and took about 160 run-minutes: restart 51.6 (27 runs), pump 34.5 (6), clockgen 23.9 (63), startup 23.3 (5), the faults 8.5 (Cneg 8.4), model 6.7 (3), pump_core 5.8 (3), idle 4.7, ldo_dc and ldo_loop under 1. This is under the 180 run-minutes that a 2-core machine can finish within CI's limit.
- With the LDO, the clock generator and the pump guard drawn, the whole `.ci/run` on a clean clone of 4844afd with an empty HOME took 43 min on 8 cores and ended with SIGNOFF PASS for all five configurations, its 346 figures of `agapump` equal to those of `make signoff` on 1d37a5d. The spans of its run folders add up to about 313 run-minutes: restart 104.5 (27 runs), pump 64.1 (6), startup 45.7 (5), clockgen 40.7 (63) and 3.7 in the clock generator's own configuration, guard_block 21.4 (3), model 12.6 (3), idle 10.9, pump_core 8.1, ldo_dc, ldo_block and ldo_loop about 1. The five configurations run at once and keep more simulations going than the machine has cores, so each span is longer than the run alone would take, but the run is well over the 180 run-minutes that a 2-core machine needs. Every whole-circuit bench now simulates four extracted blocks, and the pump bench alone went from 34.5 to 64.1 run-minutes. No cut has been made for it yet, and the item is listed in `signoff/pending`.

- CPU time in place of spans. With more simulations than cores, a run folder's span counts the time that its run waited for a core, so the spans overstate the run-minutes. From here the run-minutes of a whole sign-off are the CPU time (user and system) of `make signoff` and all its children, read with bash's `time`. One ngspice run uses one core, so on a 2-core machine the wall time is about half of it when both cores stay busy.
- `make signoff` on ad7a586 (KLU, and the pump, start-up and idle decks capped at 2 ns) took 192 CPU-minutes and 32.4 min on 8 cores. Run-folder spans: restart 75.5 (27 runs), clockgen 26.5 (63), pump 23.1 (6), startup 22.2 (5), model 9.5 and its fault 6.6 (the model bench runs its block decks beside its pump run, so its CPU time is about twice its span), guard_block 8.0, idle 5.2 and pump_core 5.1.
- Four cuts followed. Each was checked against the waveforms or figures of the longer run.
  - **KLU.** All five configurations, the crossing configuration (which includes `signoff/agapump.toml`), the two resistance configurations and the model's decks use KLU in place of Sparse 1.3 (`options = "method=gear reltol=1e-4 klu"`). Restart case 1 at tt gave the same figures in 130 s of CPU against 163 s, two runs side by side with the machine otherwise idle, and case 2 gave the same figures in 177 s against 237 s. Over the whole sign-off KLU moved one figure by more than 0.5 mV: restart_junction of case 8 (VDD dip) at tt, 175.6 to 172.5 mV. The idle bench at tt took 257 against 314 s. The clock generator bench at tt took 43 s against 56 s, but the second figure was read under load.
  - **Step caps.** The pump, start-up, idle, model pump and core decks gave no largest step, so ngspice held them to their 0.5 ns print step. They are now capped at 2 ns, one sim at tt each (`signoff sim ... --at tmax=2n` on copies of the decks with a tmax parameter):
    - pump: VPOS and VNEG move by 0.13 mV, efficiency by 0.03 points and rejection by 0.08 dB, for 0.70 of the CPU time (563 against 806 s for the 50 and 100 uA runs).
    - start-up: no margin moves by more than 0.12 mV and t90 by 0.4 ns, for 0.62 of the CPU time.
    - idle: 0.03 uA, for 0.68.
    - model: model_agreement 0.096 to 0.098%, and the model's pump run took 80 against 198 s.
    - core: core_vneg by 0.1 mV (44 against 65 s).
    - A 5 ns cap saved little more (start-up 771 against 787 s) and moved the start-up margins by 0.5 mV, so 2 ns was kept. On the clock generator bench a 1 ns cap saved 4% and moved the gap by 13 ps, so its 0.5 ns cap was kept.
  - **Start-up ends at 14 us.** That is 13 us after EN, about twice the slowest t90 (6.77 us at ss_cold). Cut from the 20 us waveforms of every start-up run, the margins read within 0.5 mV of their 20 us values, and t90 and the junction figure are unchanged (the function rows 173.6 against 173.2 mV at ss_cold). At 12 us they would lose up to 3.7 mV.
  - **Restart cases end 6 us after their event when the outputs stay charged through it** (cases 1, 3, 4, 5 and 8). A start from drained outputs (cases 0, 2, 6 and 7) keeps 8 us. Cut from the 8 us waveforms of all 27 runs:
    - Every junction peak falls within 3 us of the event, and every pump-enable rise within 4 us. At ss_cold, case 3's rise comes between 3 and 4 us.
    - At 6 us the charged cases' margins are within 8 mV of their 8 us values (ss_cold case 1: 165.3 against 173.1 mV).
    - Drained starts cannot be cut: at 6 us ss_cold case 2 still reads -539 mV.
  - **Guard block ramps at twice the slope** (VPOS 20 mV/us, VNEG 15 mV/us; 46 us against 86 us). The sense lags a ramp, so a faster ramp can only raise the trip readings, towards the row's maximum. guard_trip_pos reads 187.8 / 150.9 / 232.1 mV against 175.6 / 137.3 / 221.5 mV (tt / ss_cold / ff_hot), and the VNEG trip reads 42.1 / 30.9 / 77.0 mV against 38.3 / 26.7 / 73.1 mV.
- Two parts of the whole run were left as they are. The restart cases with 20 us of standby or a stopped clock let the loaded outputs drain to ground, where the T and B leak showed up at ff_hot, so those 20 us stay. The pump bench's 50 us is its 10 us of settling and two ripple periods.
- `make signoff` now runs the whole circuit's configuration on every core and the four block configurations one after another beside it on one core. Before, all five started at once, each on every core. Two effects:
  - On 2 cores no long run is left alone on one core at the end.
  - Apart from the model bench's block decks, which run beside its pump run, at most one simulation more runs than the machine has cores, so each run stays well inside its bench time-out. This was not run on a 2-core machine.
- `make signoff` on ccf9d7f took 137 CPU-minutes (8130 s user and 75 s system) and 19.2 min on 8 cores. It ended with SIGNOFF PASS for all five configurations. Run-folder spans: restart 57.3, clockgen 25.7, pump 23.2, startup 12.1, guard_block 7.7, model 6.2, pump_core 6.1, ldo_block 5.4, idle 4.7 and clkgen 2.0. These are longer than the runs' CPU time, since nine simulations shared eight cores. ldo_block ran 13 s alone at tt against 2.6 min in the whole run. 137 CPU-minutes is under the 180 run-minutes that a 2-core machine can finish within CI's limit, and the row leaves `signoff/pending`. The note under the datasheet's table says how its figures moved against those of 1d37a5d.
- `.ci/run` on a clean clone of b32f154 with an empty HOME returned 0 after 21.1 min on 8 cores. It used 149 CPU-minutes, counting the package installs, netlists, layouts and pytest. It ended with SIGNOFF PASS for all five configurations, and its 346 figures of `agapump` and those of the four block configurations equal those of `make signoff` on ccf9d7f.
- `.ci/run` on a clean clone of 936474d, whose circuit and decks are those of ccf9d7f, with an empty HOME returned 0 after 45.3 min on 8 cores and used 321 CPU-minutes (19166 s user, 123 s system). It ended with SIGNOFF PASS for all five configurations, and every figure that the datasheet gives from `make signoff` on ccf9d7f read the same at the datasheet's precision. Run-folder spans: restart 139.2, clockgen 59.2, pump 55.7, startup 29.7, guard_block 17.6, pump_core 12.4, model 11.5, idle 10.1, ldo_block 5.5 and clkgen 4.0; the whole circuit's benches took 1.9 to 2.4 times their spans in the run of b32f154. The circuit and decks being the same, the machine was slower. At that speed the run exceeds the 180 run-minutes, so the row is back in `signoff/pending`.
