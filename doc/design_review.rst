Plan review
===========

The plan was read against the specification before any circuit was drawn, by reviewers who had no part in it. R1 to R5 and C1, C2 came from the first two readings of the plan, R6 to R14 from a later one, D1 to D6 from a reading of the first landed circuit, E1 to E6 from a reading of the drawn core, and F1 to F10 from a reading of the redrawn core and the VIN power-good. Each finding is carried below with its status (fixed, replaced by another fix, not needed, or open and listed in ``signoff/pending``) and the run that covers it.

Corner figures of F2, F4, F7 and F9 come from the whole sign-off of commit 1d37a5d (``make signoff``), in which the LDO, the clock generator, the pump core and the pump guard are drawn and extracted for capacitance. Corner figures are given as tt / ss_cold / ff_hot. Those of F1 to F10 and of the fixed E2 come from the whole sign-off run of ``.ci/run`` on a clean clone of commit a6ac1b9, extracted core, unless a row names another run. Those of E1, E3 to E6 come from the whole sign-off run of ``.ci/run`` on a clean clone of commit 8bb61a9, the others from that of commit c63ab1c, whose circuit figures equal those of the earlier run of d21d2f3 (``signoff run signoff/agapump.toml``, figures in ``build/signoff/agapump/spec/values.csv``). In that run the pump core is the drawn layout, extracted for capacitance, and every other block is its schematic. Mismatch rows give the range over their samples. Crossing figures come from ``make crossings`` and are listed in ``doc/crossings.md``.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 10 24 24

   * - id
     - failing case
     - severity
     - status
     - fix
     - covering test and result
   * - R1
     - In the first boosts VPOS is still low, so T rises above VHI and the p+ drains of S1 and S2 forward-bias into their n-well, a vertical PNP to substrate.
     - high
     - fixed
     - VHI is the largest of VIN, VPOS and T (well_select with a third input on T), and S2 closes before S5 inside P2. A link PMOS on S2's gate ties VHI to T in every P2, and the 50 pF VHI reservoir returns to VIN so that VHI rises with VIN.
     - startup bench, junction_fwd_mv, project row junction_forward (at most 400 mV): 219 mV / 194 mV / 311 mV. The first cut gave 1046 mV at tt.
   * - R2
     - Each charge and boost phase draws about 17 pC from VIN within 83 ns, faster than the LDO loop, so C_LDO alone holds the droop.
     - medium
     - fixed
     - C_LDO is 400 pF and the droop is counted in the VPOS and VNEG budgets.
     - pump bench, vin_droop_mv: 20.4 mV at tt (``signoff sim signoff/agapump.toml pump --corner tt``, extracted core), 18.2 mV at ss_cold.
   * - R3
     - At slow switches, low capacitors and 85 C, VNEG keeps only about 70 mV of margin.
     - high
     - fixed
     - Cf is sized for VNEG at that corner by the sizing script (120 pF, 79 units).
     - ``tests/test_sizing.py::test_worst_case_vneg_budget``, passed. Pump bench VNEG -1.976 V / -1.998 V / -1.949 V. Crossing ss_hot_3v0_low_rc (slow, 85 C, 3.0 V, low passives, extracted core): -1.939 V.
   * - R4
     - The bottom plate of Cf couples to substrate and costs efficiency every cycle.
     - medium
     - fixed
     - The schematic carried 0.74 pF on B until the core was drawn. The drawn core keeps nothing under Cf but substrate and carries 980 fF from B to VSS in its extraction.
     - pump bench efficiency_pct on the extracted core: 57.0% / 57.9% / 55.7%.
   * - R5
     - VPOS follows 2 VIN, so the rejection row needs 28 dB of LDO rejection at 50 kHz under the pump's pulses.
     - high
     - fixed
     - The LDO's unity gain is at least 1.5 MHz at 1 mA, and rejection is taken from the whole pump bench.
     - ldo_loop ugf_mhz at 1 mA: 4.05 at tt, 3.87 at ss_cold, 4.09 at ff_hot (``signoff sim signoff/agapump.toml ldo_loop --corner X --at iload=1m``). Pump bench rejection_db 29.4 dB / 28.0 dB / 30.6 dB.
   * - R6
     - When the clock starts, Cf, Cpos and Cneg are empty and the first boosts could collapse VIN, so that clkgen and the shifters lose their logic levels.
     - high
     - not needed
     - The power-good hold and the limited first cycles of the plan are not built. In the restart bench VIN never falls more than 51 mV below 2.0 V once it has reached it, at any corner or crossing, and the pump starts from VIN's ramp because the LDO's Miller capacitor limits its slew.
     - restart bench, power-up with VDD ramping from 0 in 10 us and EN high (case 0): lowest VIN after 2.0 V of 1.997, 1.963 and 2.000 V at tt, ss_cold and ff_hot, and 1.949 V at the worst crossing (``signoff sim signoff/agapump.toml restart --corner X --at case=0``, schematic core). On the drawn core the crossings give at least 1.947 V (``doc/crossings.md``). Project row restart: 176 mV / 198 mV / 149 mV.
   * - R7
     - Re-enabling with the outputs still charged could hang the pump, since VHI sits at VPOS while VIN ramps from 0.
     - high
     - not needed
     - The EN-low discharge of the plan is not built. With VPOS at 4.2 V and VNEG at -2.0 V and both loaded, the shifters switch as VIN restarts, and VPOS is back at 4.0 V 2 us after EN rises. The cycle-mean draw from VIN peaks at 0.53 to 1.62 mA, the recharge of the outputs, with no sign of the 2.5 mA crowbar of the finding.
     - restart bench, EN low for 1 us (case 1) and 20 us (case 2), every corner: project row restart (margin at least 0 mV) 176 mV / 198 mV / 149 mV over the three cases. Cycle-mean peak current in case 2 of 1.40, 1.36 and 1.42 mA at tt, ss_cold and ff_hot (schematic core).
   * - R8
     - At a ground start B falls below VNEG in the first inversions and S4 conducts.
     - high
     - replaced by C2
     - The p-well selector of the finding is not built. S3 is halved to 20 um instead (C2), so that B stays within the junction bound.
     - startup junction_fwd_mv, the VNEG above B term included: 219 mV / 194 mV / 311 mV. Crossing ss_hot_3v0_low_rc: 303 mV (extracted core).
   * - R9
     - Gate charge drawn from VPOS and VNEG is missing from the budgets.
     - medium
     - fixed
     - The sizing script counts the gate and shifter charge in each rail's load (I = 50 uA + Qg f/2), about 69 uA on VPOS and 63 uA on VNEG. The drawn 6 MHz departs from the ripple bound that this gives (at least 7.8 MHz), because the VHI reservoir carries the gate edges between boosts, and the script prints that departure with its reason. The pump bench shows the ripple within its row.
     - ``python3 -m sizing.size`` and ``tests/test_sizing.py`` (gate-charge cases), passed. Pump bench ripple_mv 78.3 mV / 69.8 mV / 88.9 mV.
   * - R10
     - The gap is measured at clkgen, but the drivers' skew could still overlap two switches.
     - high
     - fixed
     - S3 and S5 are driven through VIN-to-VIN copies of lvlshift_pos, so every switch sees the same driver delay. The clockgen bench measures the gap at the switch gates for every conflicting pair, with VNEG at its final value and at 0 V.
     - project rows gap_switch_mismatch (20 samples, VNEG final): 3.34 to 3.44 ns / 3.99 to 4.12 ns / 2.85 to 2.92 ns, and gap_switch_vneg_ground (VNEG from 0 V): 3.37 ns / 4.01 ns / 2.87 ns.
   * - R11
     - Two VNEG shifters cannot drive three VNEG-domain gates.
     - medium
     - fixed
     - S5 is driven 0/VIN from a VIN-domain driver (a VIN-to-VIN copy of lvlshift_pos), and lvlshift_neg drives S4 and S6.
     - LVS of pump_core in ``signoff run signoff/pump_core.toml``: match. clockgen probes G4, G5 and G6.
   * - R12
     - An asynchronous toggle reset lets EN falling inside P2 skip the gap.
     - high
     - fixed
     - EN low forces P1 through the NOR loop's inputs, and the toggle is reset only while P1 is asserted.
     - clockgen bench, EN falling inside a P2 and inside a P3: clock_gap_mismatch 4.13 to 4.24 ns / 4.81 to 4.96 ns / 3.61 to 3.69 ns, and the switch-gate rows above, which include those events.
   * - R13
     - The rejection budget sits at zero margin unless the LDO keeps its loop gain at 50 kHz under the pump's load.
     - high
     - fixed
     - The LDO keeps a loop gain of at least 32 dB at 50 kHz at the pump's mean draw. The bleed alone cannot hold the output pole above unity gain at 10 uA, so the nulling zero sits near that pole.
     - ldo_loop at 245 uA with the charge-phase load, project row ldo_loop_gain_pump (at least 32 dB): 35.0 dB / 33.7 dB / 36.2 dB, 32.7 dB at the ff_hot_3v0 crossing. Pump rejection_db 29.4 dB / 28.0 dB / 30.6 dB, 27.1 dB at that crossing.
   * - R14
     - A whole run does not fit in 30 minutes.
     - medium
     - open and listed
     - The 100 uA case stops after 20 us, startup ends at 35 us, the restart cases at 30 us after their event, and the model's pump run takes 15 us beside its block decks. The planted faults aim at short checks (ldo_loop, the model bench and LVS), the longest project rows run first, and the two configurations run side by side.
     - The whole run of .ci/run on c63ab1c took 43.7 min on 8 cores (agapump spec 40.4 min, its faults 3.0 min, pump_core beside it). Every run that it shares with the 30.7 min run of d21d2f3 took 1.5 times as long (288 against 191 run-minutes, pump 13.3 min for its longest run, startup 9.9, restart 9.1, clockgen 2.8), so at that run's speed it would take about 29 min. The model bench took 4.9 min at most and 14.2 run-minutes over the three corners.
   * - C1
     - EN is 1.62 to 1.98 V logic but must enable the LDO from VDD, and the locked corners never pair a 3.6 V supply with 1.62 V logic.
     - high
     - fixed
     - en_receiver is a ratioed VDD-domain inverter that trips between 0.87 and 1.19 V over process, -20 to 85 C and 3.0 to 3.6 V.
     - project rows function_en_1v62 (ff_hot, vdig 1.62 V): 149 mV, and function_en_1v62_slow (ss_cold, vdd 3.6 V, vdig 1.62 V): 200 mV.
   * - C2
     - At a ground start, closing S2 before S5 lets Cf push B below ground before a passive selector can follow.
     - high
     - fixed
     - S3 is halved to 20 um, so B sits below VNEG only by S3's saturation current times S6's resistance in the first inversions.
     - startup junction_fwd_mv: 219 mV / 194 mV / 311 mV.
   * - D1
     - The review table and the pending list understated the open work, R8's replacement was not recorded, and gate charge was missing from the sizing load.
     - medium
     - fixed
     - Every R, C and D finding has a row here. The sizing counts gate charge, and the drawn widths are the script's or carry their reason in its output.
     - this table, ``signoff/pending`` and ``python3 -m sizing.size``.
   * - D2
     - junction_forward missed B above VIN and T below VSS, which forward-bias at each P2 and P3 end.
     - medium
     - fixed
     - The measurement counts both, with its row text and tests.
     - ``tests/test_measure.py`` junction cases, passed. junction_forward 219 mV / 194 mV / 311 mV on the extracted core. The schematic without wire loads read 407.5, 423.2 and 499.2 mV, because T and B then floated on junction capacitance alone (design notes).
   * - D3
     - The 1.62 V logic row sat at the corner where the EN receiver trips lowest.
     - medium
     - fixed
     - The row also holds at ss_cold with vdd = 3.6 V and vdig = 1.62 V.
     - project row function_en_1v62_slow: 200 mV.
   * - D4
     - The LDO loop bench loaded the regulator with an ideal 120 pF and 150 Ohm.
     - low
     - fixed
     - The charge-phase load is Cf as the kit's MIM (79 units of 30 x 25 um) and the pump_switches cell held in its P1 state.
     - ldo_phase_margin at 10 uA and 1 mA: 67.5 / 75.2 deg / 70.0 / 75.0 deg / 64.9 / 75.7 deg.
   * - D5
     - The deep n-well junction was dropped after it showed a false 358 uA.
     - medium
     - fixed
     - The kit's pw2dn subcircuit takes the instance's own area and perimeter, and the xschem symbol's template carries 1e12 um2 until it is set, a junction large enough for the false current (design notes). Magic extracts that junction as 105 fF between VIN and VNEG and no diode.
     - pump bench vneg -1.976 V / -1.998 V / -1.949 V and efficiency 57.0% / 57.9% / 55.7% on the extracted core.
   * - D6
     - The gap was measured only at the clock generator.
     - high
     - fixed
     - gap_switch_min_ns, as in R10.
     - project row gap_switch_mismatch, 20 samples at every corner: 3.34 to 3.44 ns / 3.99 to 4.12 ns / 2.85 to 2.92 ns.
   * - E1
     - The drawn core's power paths carried about as much wire and via resistance as the switches: with resistance extracted, the core bench lost 85 mV of VPOS and 72 mV of VNEG at tt.
     - high
     - fixed
     - The switches stand in their own row along Cf's edge, with a via1 strip on every finger, 1.6 um straps on metal2 to metal4 joined by via arrays, metal4 straight onto the T bar, a 10 um B vertical, and VIN and VSS fed on the switch straps.
     - ``make rc``, core bench: 15 mV of VPOS, 12 to 13 mV of VNEG and at most 0.03 points lost at tt and ff_hot (design notes). The per-phase path reading is over the 15% budget on all three phases (21, 15.5 and 18%), with the T probe point in doubt.
   * - E2
     - A restart with the outputs charged forward-biases B above VIN by more than 1 V, because the pump switches while VIN is still ramping.
     - high
     - fixed
     - The pump guard parks the pump with Cf empty and releases it only when the junctions allow (F3, F4, F8, F10). The VIN power-good was removed. The restart deck holds the guard's state nodes with ``.ic``, so that its operating point converges with preset outputs.
     - project row restart_junction over nine cases, met: case 1 137 / 146 / 144 mV, case 2 204 / 199 / 244 mV, case 3 133 / 151 / 140 mV (was 1187 / 801 / 1088 mV for case 3 in the CI run of 8bb61a9).
   * - E3
     - The restart row repeated the steady state and judged no junction.
     - medium
     - fixed
     - The restart bench gains case 3 (EN low for 20 us, outputs charged and unloaded), saves T, B and VHI, and prints each case's junction bias and peak VIN draw.
     - project rows restart (131 to 351 mV over 12 runs, met) and restart_junction (missed, as E2).
   * - E4
     - A start with the clock absent could skip the soft start.
     - low
     - not needed
     - None. With CLK starting 7 us after EN, idle low or high, the largest junction bias was 219 to 342 mV at ss_cold, tt and ff_hot, and a clock stopped for 20 us with loaded outputs restarted with at most 266 mV (figures of the review, on the former core; not rerun here).
     - none beyond E2.
   * - E5
     - Efficiency was the one binding row without margin (0.74 points at ff_hot).
     - high
     - fixed at the locked corners
     - Switches at 0.6 of their former widths, chosen on the model sweep; shifter stages that turn a switch on kept weak to limit crowbar; the sizing script prints W_opt and each departure.
     - pump efficiency 62.7 / 63.4 / 61.8%, VPOS 4.135 / 4.155 / 4.111 V, VNEG -1.959 / -1.981 / -1.931 V, ripple 66.9 / 59.8 / 75.8 mV (CI run of 8bb61a9). The crossings were not rerun. The 100 uA stretch row now misses at ff_hot (3.866 V).
   * - E6
     - A whole CI run was over its 30-minute aim.
     - medium
     - fixed
     - The clockgen bench's time step is capped at 0.2 ns instead of its 0.05 ns print step, which moves no gap by more than 5 ps.
     - ``.ci/run`` on a clean clone of 8bb61a9: 27.1 min on 8 cores, clockgen 35.6 run-minutes against 83 before.
   * - F1
     - The IP's abstract would leave metal5 free over Cf, where a host line or grid would couple to T and B.
     - medium
     - open
     - Belongs to the drawing of the whole IP (LEF and top level), which is not drawn yet.
     - none yet.
   * - F2
     - Joining the power-good removed the soft start: the first boost fired with Cf full into VPOS at 0 V.
     - medium
     - fixed
     - The guard releases a start from ground at once, and RUN waits only for the junction sense, so the pump starts while VIN is still ramping.
     - restart case 0, row restart_junction_ground (at most 300 mV), 211 / 191 / 237 mV, and startup junction_forward 205 / 186 / 243 mV, with every drawn block extracted (``make signoff`` on 1d37a5d). The drawn guard first woke too late at power-up and read 359 / 493 / 382 mV, until the supply check holds the LDO off while the guard cannot decide (design notes, Safe starts). At the six crossings (restart bench rerun on 1d37a5d) case 0 reads 199.8 to 224.8 mV.
   * - F3
     - The power-good followed VREF and released with the plates exposed when the outputs were charged.
     - high
     - fixed
     - The VREF power-good was removed. The guard releases on the junctions: VPOS below 2 VIN and abs(VNEG) below VIN, from dividers of VPOS, VIN and VIN to VNEG, each with a small lean towards safe.
     - restart cases 4 (EN low 1 us, unloaded) and 5 (standby with VREF at 0 V, then VREF ramping over 10 us): 133 / 151 / 145 mV and 124 / 147 / 128 mV.
   * - F4
     - The power-good did not hold the pump while its own supply was low.
     - high
     - fixed
     - Each comparator reads unsafe without bias and while EN is low; the taps sit near 0.5 V, and divider units of 0.49 MOhm follow VIN as it falls in a dip. A supply check counts VDD below about two PMOS thresholds (about 2.3 V at tt) as EN low, so the LDO starts only once the comparators can decide.
     - restart case 8 (VDD to 1.2 V for 10 us, unloaded): 176 / 131 / 163 mV (``make signoff`` on 1d37a5d). At the ff_cold_3v6_high_rc crossing the former 0.97 MOhm units read 463 mV; after the change, with every block drawn, 158.1 mV (restart bench rerun at the crossings on 1d37a5d).
   * - F5
     - The pump bench would lose its VIN meter once the top is extracted.
     - medium
     - open
     - Belongs to the drawing of the whole IP (a kit metal resistor in the VIN link), which is not drawn yet.
     - none yet.
   * - F6
     - The obvious noise deck reads low or NaN through a fully-on switch.
     - low
     - open
     - Belongs to the noise estimate of the whole IP, not built yet.
     - none yet.
   * - F7
     - The narrower switches lost the 100 uA stretch row at ff_hot.
     - low
     - open (stretch row), listed in ``signoff/pending``
     - Three attempts, recorded in the design notes: 7, 8 and 10 MHz on the drawn core (3.884, 3.895 and 3.899 V at ff_hot), and switches 1.33 times as wide on the schematic core (61 mV more for 0.76 points of efficiency, below the 60% aim once extracted). Wider switches would need a redrawn core and were not drawn.
     - pump bench at 100 uA, stretch row vpos_100ua: 3.893 / 3.927 / 3.850 V (``make signoff`` on 1d37a5d), printed unmet at tt and ff_hot.
   * - F8
     - With EN low and loaded outputs, B floated on Cf's residual charge below the drained VNEG.
     - high
     - fixed
     - Cf is parked empty, S3 and S4 on with S1 off, whenever the pump is held; the LDO stays on 1.3 us after EN falls; once the LDO is off, a keeper holds T at VSS.
     - restart case 2: 204 / 199 / 244 mV (403.9 mV at ff_hot before the keeper).
   * - F9
     - CI would not finish on a 2-core machine.
     - high
     - fixed
     - Restart, startup, idle, pump and clockgen benches at reltol 1e-3 (figures move by at most 3 mV, 0.09 points, 0.11 dB and 47 ps towards the gap limit), restart step capped at 5 ns, startup ends at 20 us, clockgen step cap 0.5 ns, and the pump bench without the guard's logic (its dividers stay as load). With the blocks drawn: KLU in every simulation, the pump, start-up, idle, model pump and core decks capped at 2 ns, start-up ending 13 us after EN, restart cases with charged outputs ending 6 us after their event, the guard block's ramps twice as fast, and the block configurations run one after another on one core beside the whole circuit's (design notes, CI time).
     - ``.ci/run`` on a clean clone of a6ac1b9: 23.9 min on 8 cores, about 160 run-minutes. On a clean clone of 4844afd, with the LDO, the clock generator and the guard drawn and extracted: 43 min on 8 cores and about 313 run-minutes of run-folder spans with five configurations at once (restart 104.5, pump 64.1, startup 45.7, clockgen 44.4, guard_block 21.4), over the 180 that a 2-core machine needs. ``make signoff`` on ccf9d7f: 137 CPU-minutes, 19.2 min on 8 cores, SIGNOFF PASS for all five configurations. ``.ci/run`` on a clean clone of b32f154: 21.1 min on 8 cores, 149 CPU-minutes with installs and layouts, SIGNOFF PASS for all five.
   * - F10
     - A clock stopped with EN high held one phase, so VHI followed a draining VPOS and the restart forward-biased the wells.
     - high
     - fixed
     - Two timers in the guard park the pump when CLK stays low or high for about 0.7 us; the restart goes through the same release as any other. S3 now closes after S6 in every P3.
     - restart cases 6 and 7 (CLK stopped low and high for 20 us, loaded): 246 / 289 / 276 mV and 244 / 357 / 281 mV; the pump's enable rises once in every case (row restart_enable).
