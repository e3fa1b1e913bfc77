===============================
rousha design review findings
===============================

1. Findings
===========

The plan was reviewed before design work by hand calculation with the
kit's model cards. Each finding below was recomputed, and the plan now
carries its fix. The last column names the run that covers it today, and
says so plainly where nothing covers it yet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covering test or run
   * - DR1
     - Loop, noise and characterisation benches at any corner. A fixed
       tie on the switched-capacitor CMFB node opens the common-mode loop
       at DC, so a 1 mV tie error moves the .op output common mode by
       volts. vx floats in hold.
     - high
     - The tie level is searched until the .op output common mode equals
       vcm within 1 mV (three DC sweeps of falling step, closed by an
       .op). vx, the summing nodes and the next-stage capacitors are tied
       through noiseless 1 GOhm resistors. Transients start from the
       trimmed level.
     - loop and noise print ``op_cm_error_mv`` and the tail current
       against a converting transient at all four corners (own rows
       ``loop_op_cm``, ``loop_op_cm_sample``, ``loop_tail``,
       ``noise_op_cm``, ``noise_tail``). The model bench is not built.
   * - DR2
     - noise at ff_3v6_85. The kT/C term left out Cp, and the op-amp
       noise that S2 freezes on the summing nodes was not counted, so the
       honest total came near 210 uVrms.
     - high
     - Cs = Cf = 3.0 pF. The noise bench prints the specification's
       figure with Cp in the plate term, and the hold, plate and sampled
       terms beside it. Cp comes from the measured feedback factor.
     - noise bench at four corners, own row ``noise_full`` (200 uVrms).
       The model does not draw the noise yet, because it is not built.
   * - DR3
     - thd at ss_3v0_m40. S1 at the old budget gives -71.8 dBc of HD3.
       Body effect lifts both thresholds at mid-swing for any ratio.
     - high
     - S1 is budgeted by the even part of dR times C, 70 ohm pF or less,
       and its ratio (PMOS:NMOS = 2.25) comes from benches/ron.sp.
     - ron bench at tt and both ss corners (own row ``s1_bump``), thd at
       four corners.
   * - DR4
     - thd, gain and settle at every corner. S4 and S5 opened on the
       next stage's sampling edge, so their charge reached the next
       stage.
     - high
     - clkgen exports p1n and p1nb, which fall at least two gate delays
       before p1. Benches load each output with a complementary kit
       switch and 2 pF cap_cmim and read held values at the falling edge
       of p1n.
     - sine and settle with the switched load at four corners, own rows
       ``clock_p1n_advance`` and ``kept_load``.
   * - DR5
     - pm_hold, settle and slew at ss_3v0_85. The hold load was counted
       too low, and a PMOS load under half the tail lets a cascode cut
       off while slewing.
     - medium
     - Budgets restated at ss_3v0_85 with wcs capacitors. Each PMOS load
       carries 0.73 mA against a 1.35 mA tail, more than half of it.
     - loop prints crossover and beta at four corners, settle at four
       corners, idd at tt.
   * - DR6
     - S2 and the output stack at ss_3v0_85. Mobility halves from -40 C
       to 85 C, so S2 sized cold reads high hot.
     - medium
     - S2 is 50 um NMOS with 30 um PMOS, 114 ohm at 1.5 V at ss_3v0_85
       (budget 150 ohm). Stack margins are stated at ss_3v0_85.
     - pm_sample at four corners. S2 has no sweep bench in the project.
       The 114 ohm is from a scratch DC run of the two devices alone.
   * - DR7
     - A planted 0.3 ns skew between p2 and p2b moves no row, because
       after S2 opens S1's turn-off only moves vx.
     - medium
     - The skew-free drive is built and kept as own rows. The planted
       circuit fault puts S1's PMOS gates on p2, leaving S1 NMOS only.
     - fault ``s1_nmos_only`` must fail the ``s1_bump`` row, clock rows
       ``clock_skew_p1``, ``clock_skew_p2``, ``clock_skew_p1n``.
   * - SR1
     - ss_3v0_m40 with a full-scale sample. Only p1n was exported, so
       the next stage's switch would be NMOS alone and could not pass a
       2.0 V output at 3.0 V.
     - medium
     - clkgen exports p1nb, aligned with p1n at its 50% points. The
       bench load switch is complementary, and both sine and settle
       compare the capacitor's kept value with the output.
     - own rows ``clock_skew_p1n`` and ``kept_load`` (sine). settle
       prints ``kept_error_mv`` as well.
