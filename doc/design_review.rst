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
   * - DR8
     - thd and gain at every corner. A next stage that samples on its
       top plate through one switch opened by p1n keeps that switch's
       signal-dependent channel charge: -66.6 dBc of HD3 and +0.077 dB
       at ff_3v6_85, +0.093 dB at ff 3.0 V 85 C (sine, schematic).
     - high
     - The bench next stage samples on its bottom plate. clkgen exports
       p1d and p1db, falling with p1 and p1b, for its input switch, and
       p1n and p1nb open its sampling-node switches first. The kept
       value is the differential voltage across its capacitors.
     - sine, sine_se and settle with the bottom-plate next stage at four
       corners on the extracted core; own rows ``kept_load``,
       ``kept_load_settle``, ``clock_p1d_advance``, ``clock_skew_p1d``.
   * - DR9
     - settle at ss_3v0_85 with wcs capacitors. The next stage's input
       plate still holds the previous sample when p1d closes, so the
       hold step is about 0.74 V a side, not 0.5 V.
     - low
     - The settle bench keeps its previous sample at the opposite full
       scale (-1 V before +1 V differential).
     - settle at four corners on the extracted core.
   * - SR2
     - gain at tt, +0.072 dB against +/-0.1 dB although Cs = Cf.
     - medium
     - The error was the next-stage switch of DR8. With the bottom-plate
       next stage the gain is the finite loop gain, 1/(1 + 1/T) with a
       DC loop gain near 61 dB. The layout wires Cs and Cf alike, so
       their wiring adds no ratio error (design notes, sections 1.11
       and 3).
     - rows ``gain_tt`` and ``gain`` on the extracted core at four
       corners.
   * - SR3
     - noise at ss_3v0_85 and ff_3v6_85, 205.3 and 201.2 uVrms against
       200 (estimate from .noise, schematic).
     - high
     - A 0.94 pF cap_cmim on each op-amp output narrows the hold noise
       bandwidth, and the next stage's short (SR6) lowers its series
       resistance. The full total with the sampled op-amp noise is out
       of reach after three recorded attempts (design notes, section
       1.7).
     - row ``noise`` on the extracted core at four corners, own row
       ``noise_full`` listed in signoff/pending with its attempts.
   * - SR4
     - settle at ss_3v0_85, 0.031 % FS against 0.05 %, little margin
       for extraction.
     - medium
     - The schematic was brought to 0.025 % FS or less at every corner
       before drawing (SR6), and the own row ``settle_margin`` holds
       the extracted core to it.
     - rows ``settle`` and ``settle_margin`` on the extracted core at
       four corners.
   * - SR5
     - Every bench that trims the cmfb tie carried its own copy of the
       trim, six copies in all, so a fix to one would miss the others.
     - low
     - The trim is one .control block in benches/trim.control that each
       deck includes ahead of its own (design notes, section 2.5).
     - every transient and small-signal bench runs it, and prints
       ``op_cm_error_mv``. Own rows ``loop_op_cm`` and ``noise_op_cm``.
   * - SR6
     - settle at ss_3v0_85 with the bottom-plate next stage, 0.083 % FS.
       Its capacitors charge through two small switches in series, and
       their resistance sets a slow doublet in the hold response
       (3.1 ns against 2.1 ns from the loop's crossover).
     - high
     - A complementary short between the two sampling nodes on p1n and
       p1nb (32 um / 72 um), as a pipelined ADC's first stage has.
     - rows ``settle`` and ``settle_margin`` at four corners.
   * - SR7
     - kept_load at ff_3v6_85, 10.5 mV. The p1n and p1nb drivers were
       sized for a third of the short's gate load, so the slow edge let
       the short's charge leave through the unequal input switches.
     - medium
     - The p1n and p1nb drivers are sized for the short and trimmed for
       skew.
     - own rows ``kept_load`` and ``kept_load_settle`` at four corners,
       ``clock_skew_p1n``.
   * - SR8
     - sine_settle_in and startup on the extracted core. Clock lines ran
       beside the CMFB's floating nodes (up to 3.3 fF from p1 onto a
       refresh plate), so the held output common mode sat 35 mV above
       vcm and never settled within 20 mV.
     - high
     - The CMFB switch rows keep their floating nets between them, away
       from the clock tracks, with avss tracks between (0.23 fF or less
       of clock coupling on each floating node).
     - own row ``sine_settle_in`` and row ``startup`` at four corners on
       the extracted core.
   * - SR9
     - clock at the crossing of ss devices, 3.6 V and -40 C: p2 against
       p2b read 20.3 ps against the own 20 ps. The pair's fall edge moved
       about 40 ps per volt of supply, its rise edge about 10.
     - low
     - Keepers at 0.8 of the taper stage, xp23's nmos and the pass gate
       re-centred over the corners and the supply crossings (design
       notes, section 4.1). S1's turn-off after S2 has opened moves only
       vx, so no conversion row moved (DR7).
     - own rows ``clock_skew_p2`` at four corners and
       ``clock_skew_p2_mismatch`` at tt; the clock bench at the four
       crossings in doc/crossings.rst (``make crossings``).
   * - DR10
     - thd, gain and the kept-value rows at every corner. The benches
       read the next stage's kept value 2 ns after p1n, when p1d had
       opened too, so the p1d switches' charge was in it (-58.5 dBc at
       ss_3v0_85), and thd was taken from the SHA output in the middle
       of the p1n edge.
     - medium
     - thd, gain, the settling error and the kept-value rows judge the
       charge frozen at p1n, read halfway between the end of the p1n
       edge and the start of the p1d edge. The SHA output at the p1n
       edge is printed beside it. The kept-value rows hold the hand-over
       budget of 3 mV (design notes, sections 1.10 and 1.12). The next
       stage's input switches were doubled so that the kept charge
       settles within the own margin (section 1.13).
     - sine, sine_se and settle at four corners on the extracted core
       (rows ``thd``, ``gain``, ``settle``, ``settle_margin``,
       ``kept_load``, ``kept_load_settle``); ``make handover`` with p1d
       slowed to 1 ns (doc/handover.rst); ``make crossings``
       (doc/crossings.rst); the model's agreement on the kept charge
       (DR14).
   * - DR12
     - startup at ss_3v0_m40. vcm and the clock ran at full level while
       avdd ramped, so the vcm pin powered the core, and the tail was
       read from the bias replica, which carried 523 uA while the
       op-amp's own tail carried 1 uA.
     - medium
     - vcm and the clock amplitude ramp with avdd, the bench reads the
       extracted op-amp's own tail device, and the held differential
       output must settle within 1 mV as well (design notes, section
       2.10).
     - row ``startup`` at four corners on the extracted core
       (``benches/startup.py``).
   * - DR13
     - settle and offset wherever the CMFB trim fails. trim.control
       passed its level on unchecked, so a railed operating point could
       give plausible figures.
     - medium
     - The trim checks each measure and its final .op, and stops ngspice
       with an error beyond 1 mV (design notes, section 2.11).
     - own rows ``settle_op_cm`` at four corners and ``offset_op_cm``
       over the 30 samples.
   * - DR14
     - model_agreement and model_enob. The op-amp's static curve was
       taken with the clock low, and the output move at the p1n edge
       (transfer_kick) stood for the bench's read instant. The planted
       clkgen fault's patch text described only part of what it does.
     - medium
     - The static curve is taken in hold, and the model hands over the
       kept charge read between the p1n and p1d edges, with no kick term
       (design notes, section 5.4). The patch texts, the leftover term's
       row and the hold-feedthrough check are left to release 1.0.
     - model at four corners, its agreement on the kept charge (row
       ``model_agreement``); the fault ``clkgen_p2b_tap`` on
       ``model_enob``.
   * - DR15
     - noise.py. The full total counted S2's own noise twice, and a
       missing corner variable became typical capacitance.
     - low
     - Each term is counted once, SIGNOFF_TEMP is read without a
       default, and Cs and Cf are measured on the corner's netlist
       (design notes, section 2.12).
     - noise at four corners; own row ``noise_full`` stays pending,
       unmet.
   * - DR16
     - sha_core layout: summing nodes matched only by cancelling errors,
       no guard ring on the pair, unmirrored bottom-plate buses, the CMFB
       capacitors' Metal5 on the floating node, no well capacitance in
       the extraction.
     - medium
     - Left to release 1.0.
     - nothing covers it yet.
   * - DR17
     - clock skews and the kept value. p1n, p1nb, p1d, p1db and vcm
       carried no wire estimate, and clkgen none inside.
     - medium
     - Every line from clkgen to the next stage, vcm and clkgen's inner
       lines carry an estimate, and clkgen was trimmed again on them. The
       clock bench starts from the trimmed level and measures from the
       second period (design notes, section 6.2).
     - clock at four corners with rows ``clock_skew_p2``,
       ``clock_skew_p1``, ``clock_skew_p1n``, ``clock_skew_p1d`` and the
       mismatch rows of all four pairs over 30 samples.
   * - DR18
     - the datasheet states no reference-current range.
     - medium
     - Left to release 1.0.
     - nothing covers it yet.
   * - DR19, DR20
     - the flip-around variant's budgets and sign-off.
     - high, medium
     - Left to the flip-around variant.
     - the variant is not built.
   * - DR11
     - CI on a machine of two cores. The clean-clone run used about
       15,600 CPU-seconds, about 130 minutes on two cores against CI's
       120.
     - high
     - CI is budgeted at 8,000 CPU-seconds and .ci/run prints its total.
       Each bench simulates less, bench by bench, with no row, corner,
       record length or sample dropped (design notes, section 7).
     - .ci/run's printed CPU total on a clean clone (README, section 4.1).
   * - DR21
     - the CI budget. The agreement bench repeated the model's
       characterisation, and a change of the sine decks' tolerance alone
       left 11,000 to 13,000 CPU-seconds.
     - high
     - The model bench characterises once and prints enob_bits,
       enob_4m9_bits and thd_gap_db against one fresh transistor run of
       the sine deck. Every bench's tolerance, step and length was
       measured for cost (design notes, sections 7.1 to 7.6).
     - model at four corners; .ci/run's printed CPU total.
   * - DR22
     - the kept charge at every corner. It was read across the
       next-stage capacitors halfway between the p1n and p1d edges, a
       window of 0.37 to 0.68 ns in which the input plate moves, so
       single kept samples moved by 33 to 59 uV when p1d's edges were
       slowed.
     - medium
     - After p1d has opened, an ideal transfer phase in the bench moves
       each sampling-node charge onto the feedback capacitor of an ideal
       integrator, the next stage's own kit capacitor, and the benches
       and the model's step deck read its output at one instant of that
       phase (design notes, section 1.14).
     - ``make handover`` (doc/handover.rst); sine, sine_se and settle at
       four corners (rows ``thd``, ``gain``, ``settle``,
       ``kept_load``, ``kept_load_settle``); the model's agreement.
   * - DR23
     - noise_full at every corner. The sampled term was the summing-node
       voltage times the noise gain, about twice the frozen charge, so
       the pending reason rested on a wrong figure.
     - high
     - The noise bench reads the differential charge that S2 freezes
       through a noiseless observer with the corner's Cs, Cf and Cf/beta,
       integrated until the next decade adds under 0.5 %, and prints
       each device's share. The full total was then met by design with
       Cs = Cf = 4.0 pF and the op-amp at 7/6 of its current (design
       notes, sections 1.7 and 2.12).
     - noise at four corners (rows ``noise_full``,
       ``noise_frozen_converged``); the synthetic kT(Cs + Cf + Cp) cases
       of tests/test_noise.py.
   * - DR24
     - startup at every corner. The inputs sat at vcm and the rows asked
       only that things settled, so a start-up into a wrong state
       passed.
     - high
     - A 0.5 V DC differential input drives the bench, and rows judge
       the final tail against a plain .op, the final output common mode
       against vcm and the signed held ratio (design notes, section
       2.13).
     - startup at four corners (rows ``startup_tail``, ``startup_cm``,
       ``startup_ratio``); scratch runs with the tail cut, S1's inputs
       swapped and iref 20 % low (notes, section 2.13).
   * - DR25
     - kept_instants under a clock fault. A p1d edge before p1n was
       paired with the next period's, and a 49 ns window passed.
     - low
     - Every crossing more than a quarter period after its sampling
       edge is refused, in the measurement package and in settle's own
       measures.
     - tests with skewed and reversed complements (tests/test_measure.py).
   * - DR26
     - the measurement and model tests could not see a sign flip of the
       model, a broken hand-over, a swap of maximum and minimum in edge
       selection or of the kept and output spectra, characterise.py's
       fits had no tests, and a void record printed 999 dB.
     - medium
     - A case for each, the fits split into pure functions with
       known-answer tests, and a void transistor record now fails the
       model bench. The settle-in check refuses a record whose common
       mode still moves, and a record settled at a wrong common mode is
       judged by ``sine_settle_in`` (design notes, sections 2.15 and
       2.16).
     - tests/test_model.py, tests/test_characterise.py,
       tests/test_settle_in.py, tests/test_measure.py; the clkgen fault's
       catch on ``model_enob``.
   * - DR27
     - the model's hold-start share, read in a 0.5 ns window across the
       p1d rise, 0.37 at ss_3v0_85 against about 0.5 elsewhere.
     - medium
     - Left to release 1.0.
     - the model bench prints the share at four corners; nothing bounds
       it yet.
   * - DR28
     - model_agreement. Much of its margin is the transistor run's
       numerical spread (1 to 2 dB between tolerances). With the 4.0 pF
       capacitors it missed at ss_3v0_85 (3.50 dB), because the model
       read the op-amp's slow settling tail as an even-order transfer
       term and did not carry it into the next sample.
     - medium
     - The step deck reads each level on a rising and a falling ramp,
       and the model carries the kept value's memory of the previous
       one (design notes, section 5.6). The transistor run's numerical
       spread is left to release 1.0.
     - model at four corners (row ``model_agreement``);
       tests/test_characterise.py and tests/test_model.py for the
       memory's fit and its effect.
   * - DR29
     - fault texts and small bench gaps: patch texts that left out what
       the changes do, no operating-point check after settle's reset, no
       reset of offset.sp's held values, a trim length test that could
       never fire, and stale texts.
     - low
     - Each patch text says what the change does, settle's long hold
       checks its .op, every offset sample and the trim's .op are preset
       and checked, and the texts were corrected (design notes, sections
       2.14 and 2.17).
     - the faults' catches in ``signoff run``; settle and offset at
       their corners.
   * - DR30
     - the transfer phase of DR22 at ss_3v0_85. Leaving both plates at
       vcm would let the SHA output meet an empty capacitor at the hold
       start, so the 0.74 V first step of DR9 would fall to about 0.5 V.
     - high
     - After the read the sampling-node plate is held at vcm while the
       input plate is driven to the kept level, so every hold starts
       with the previous sample on the plate.
     - settle at four corners (row ``settle_first_step``).
   * - DR31
     - make handover with both p1d edges slowed, which changes the SHA's
       own settling, against a floor that was never measured.
     - medium
     - Only the opening edges of the input switches are slowed, and the
       deck's numerical floor is measured first by the same deck at two
       tolerances.
     - ``make handover`` at four corners (doc/handover.rst).
   * - DR32
     - noise_full on the extracted core. A Csum summed from netlist
       capacitors leaves out the input pair's gate capacitance, and two
       sides added in power lose the op-amp's anti-correlated share.
     - medium
     - Csum = Cf/beta from the hold loop, and the observer forms the
       difference of the two sides itself.
     - noise at four corners; tests/test_noise.py, whose cases put each
       far plate on its own noisy resistor with a grounded Cp.
   * - DR33
     - S1's inputs swapped. Every row follows the inversion.
     - low
     - The start-up bench's signed held ratio, 0.99 to 1.01.
     - row ``startup_ratio``; a scratch run with the inputs swapped fails
       that row alone (notes, section 2.13).
   * - DR34
     - the tail-cut scratch run of DR24, whose trimmed reference shared
       the fault and stopped the run.
     - low
     - The tail reference is a plain .op at the corner in hold.
     - scratch runs with the tail cut and with iref 20 % low (notes,
       section 2.13).
   * - SR10
     - clock skews in steady state. The clock bench started from an
       untrimmed operating point and measured while the summing nodes
       were still falling from 3.17 V. Measured later, the p1/p1b and
       p1d/p1db skews passed 20 ps (about 40 ps at ff_3v6_85).
     - medium
     - The clock bench starts from the trimmed level, and clkgen was
       trimmed again with the wire loads of DR17 (design notes, section
       6.2).
     - own clock rows at four corners and the mismatch rows over 30
       samples.
   * - SR11
     - datasheet conditions. Its 45 % to 55 % was 46 % to 56 %. A 45 %
       clock or 16 uA iref fails settle at ss_3v0_85, and full-scale
       static inputs put the p1d/p1db skew past 20 ps there.
     - medium
     - Datasheet corrected.
     - notes, section 6.3.
