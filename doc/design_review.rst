Plan review
===========

The plan was read against the specification before any circuit was drawn, by reviewers who had no part in it. Each finding below is carried with its covering test or run and the result of that run at the typical corner. Findings R6 to R14 belong to the second stage of the design, and the table lists them only where this stage already touches them. C1 and C2 come from a second reading of the plan.

Results are from the schematic (no layout exists yet). The run that made each figure is named beside it. Corner figures come from the whole sign-off run of ``.ci/run`` on a clean clone of commit 5980e49.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - covering test and result at tt
   * - R1
     - In the first boosts VPOS is still low, so T rises above VHI and the p+ drains of S1 and S2 forward-bias into their n-well, a vertical PNP to substrate.
     - high
     - VHI is the largest of VIN, VPOS and T (well_select with a third input on T), and S2 closes before S5 inside P2. The selector alone left T 1.05 V above VHI in the first boosts, so a link PMOS on S2's gate ties VHI to T in every P2, and the 50 pF VHI reservoir returns to VIN so that VHI rises with VIN.
     - startup bench junction_fwd_mv (T, VPOS or VIN above VHI, VNEG above B), project row junction_forward (at most 400 mV): 1046 mV in the first cut (``signoff sim signoff/agapump.toml startup --corner tt``), now 218 mV at tt, 187 mV at ss_cold and 264 mV at ff_hot (``.ci/run``).
   * - R2
     - Each charge and boost phase draws about 17 pC from VIN within 83 ns, faster than the LDO loop, so C_LDO alone holds the droop.
     - medium
     - C_LDO is 400 pF and the droop is counted in the VPOS and VNEG budgets.
     - pump bench, vin_droop_mv (mean less minimum of VIN): 23.5 mV at 50 uA with the first-cut core (``signoff sim signoff/agapump.toml pump --corner tt``), 23.7 mV with the present core.
   * - R3
     - At slow switches, low capacitors and 85 C, VNEG keeps only about 70 mV of margin.
     - high
     - Cf is sized for VNEG at that corner by the sizing script, and may grow to 150 pF.
     - ``tests/test_sizing.py::test_worst_case_vneg_budget`` reproduces -1.87 V, passed. ``python3 -m sizing.size`` at ss, low capacitors, 85 C predicts -1.862 V with 120 pF. Pump bench VNEG: -1.984 V at tt, -2.006 V at ss_cold, -1.957 V at ff_hot (``.ci/run``). The crossing run at slow transistors with low capacitors and 85 C is not made yet.
   * - R4
     - The bottom plate of Cf couples to substrate and costs efficiency every cycle.
     - medium
     - The schematic carries the bottom-plate capacitor on B. The kit's Magic tech file gives metal3 to substrate 12.37 aF/um2, so 0.74 pF under 60000 um2 rather than the 1.8 pF first estimated.
     - pump bench efficiency_pct with the 0.74 pF present: 61.8% at tt, 60.6% at ff_hot (``.ci/run``). A design-deck run of the first-cut core with 1.8 pF gave 60.7%, against 64.6% with 0.74 pF.
   * - R5
     - VPOS follows 2 VIN, so the rejection row needs 28 dB of LDO rejection at 50 kHz under the pump's pulses.
     - high
     - The LDO's unity gain is at least 1.5 MHz at 1 mA, and rejection is taken from the whole pump bench.
     - ldo_loop ugf_mhz 5.93 at 1 mA and 2.49 at 10 uA; loop_gain_50k_db 34.6 (``signoff sim signoff/agapump.toml ldo_loop --corner tt --at iload=1m``). Pump bench rejection_db 28.9 dB at tt, 27.5 dB at ss_cold, 30.1 dB at ff_hot (``.ci/run``).
   * - C1
     - EN is 1.62 to 1.98 V logic but must enable the LDO from VDD. A VDD inverter trips near VDD/2, so at VDD 3.6 V with EN at 1.62 V the pump never starts, and the locked corners never pair those two.
     - high
     - en_receiver is a ratioed VDD-domain inverter whose threshold lies between 0.87 and 1.19 V over process, -20 to 85 C and 3.0 to 3.6 V (design deck of the LDO).
     - project row function_en_1v62: startup bench at ff_hot with vdig = 1.62 V, margin 157 mV (``.ci/run``).
   * - C2
     - At a ground start, closing S2 before S5 lets Cf push B below ground, forward-biasing the isolated p-well junction before a passive selector can follow.
     - high
     - S3 is halved to 20 um, so in the first inversions B sits below VNEG only by S3's saturation current times S6's resistance. The precharge of VPOS during a power-good hold is not needed for this bound and is not built, because the power-good comparator (R6) is not built yet.
     - startup bench, the VNEG - B term of junction_fwd_mv: 0.22 V at tt and 0.26 V at ff_hot in the startup bench of the pump core's design work, against 0.39 V before. Project row junction_forward holds the whole figure: 218, 187 and 264 mV at tt, ss_cold and ff_hot (``.ci/run``).
