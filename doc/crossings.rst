=================
rousha crossings
=================

1. Conditions
=============

The specification's corners take slow devices with slow passives at
the low supply and fast devices with fast passives at the high supply.
The ranges also allow the crossings below, at which each block's
shortest bench is run once by ``sweeps/crossings.py``. The script is
run by hand, never by CI. Its configuration, ``sweeps/crossings.toml``,
adds the passives corners to ``signoff/rousha.toml``, and the other two
are locked corners with their supply moved by ``--at``.

The crossings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 16 8 16 8 12 30

   * - crossing
     - devices
     - passives (res, cap, hbt)
     - supply
     - temperature
     - run as
   * - ss_3v6_m40
     - ss
     - wcs
     - 3.6 V
     - -40 C
     - ss_3v0_m40 with vdd=3.6
   * - ff_3v0_85
     - ff
     - bcs
     - 3.0 V
     - 85 C
     - ff_3v6_85 with vdd=3.0
   * - ss_bcs_3v3_27
     - ss
     - bcs
     - 3.3 V
     - 27 C
     - ss_bcs_3v3_27
   * - ff_wcs_3v3_27
     - ff
     - wcs
     - 3.3 V
     - 27 C
     - ff_wcs_3v3_27

2. Results
==========

The table holds the clock, ron, loop, startup and sine benches. Each
figure is judged against the limit of its row in the configuration. Rows
judged over mismatch samples are not run at the crossings. A bench that
failed is listed with the failure, row by row.

The results are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 22 14 12 14 8 16 14

   * - figure
     - limit
     - value
     - crossing
     - bench
     - netlist
     - status
   * - clock_p2e_advance (clock.p2e_advance_gates)
     - at least 2 gate delays
     - 4.12539 gate delays
     - ss_3v6_m40
     - clock
     - schematic, sha_core extracted
     - met
   * - clock_p2e_advance (clock.p2e_advance_gates)
     - at least 2 gate delays
     - 3.59407 gate delays
     - ff_3v0_85
     - clock
     - schematic, sha_core extracted
     - met
   * - clock_p2e_advance (clock.p2e_advance_gates)
     - at least 2 gate delays
     - 3.90114 gate delays
     - ss_bcs_3v3_27
     - clock
     - schematic, sha_core extracted
     - met
   * - clock_p2e_advance (clock.p2e_advance_gates)
     - at least 2 gate delays
     - 3.71266 gate delays
     - ff_wcs_3v3_27
     - clock
     - schematic, sha_core extracted
     - met
   * - clock_p1n_advance (clock.p1n_advance_gates)
     - at least 2 gate delays
     - 5.5499 gate delays
     - ss_3v6_m40
     - clock
     - schematic, sha_core extracted
     - met
   * - clock_p1n_advance (clock.p1n_advance_gates)
     - at least 2 gate delays
     - 5.03234 gate delays
     - ff_3v0_85
     - clock
     - schematic, sha_core extracted
     - met
   * - clock_p1n_advance (clock.p1n_advance_gates)
     - at least 2 gate delays
     - 5.26293 gate delays
     - ss_bcs_3v3_27
     - clock
     - schematic, sha_core extracted
     - met
   * - clock_p1n_advance (clock.p1n_advance_gates)
     - at least 2 gate delays
     - 5.21219 gate delays
     - ff_wcs_3v3_27
     - clock
     - schematic, sha_core extracted
     - met
   * - clock_skew_p2 (clock.skew_p2_ps)
     - at most 20 ps
     - 15.2 ps
     - ss_3v6_m40
     - clock
     - schematic, sha_core extracted
     - met
   * - clock_skew_p2 (clock.skew_p2_ps)
     - at most 20 ps
     - 15.8 ps
     - ff_3v0_85
     - clock
     - schematic, sha_core extracted
     - met
   * - clock_skew_p2 (clock.skew_p2_ps)
     - at most 20 ps
     - 8.48 ps
     - ss_bcs_3v3_27
     - clock
     - schematic, sha_core extracted
     - met
   * - clock_skew_p2 (clock.skew_p2_ps)
     - at most 20 ps
     - 9.81 ps
     - ff_wcs_3v3_27
     - clock
     - schematic, sha_core extracted
     - met
   * - clock_skew_p1 (clock.skew_p1_ps)
     - at most 20 ps
     - 14.07 ps
     - ss_3v6_m40
     - clock
     - schematic, sha_core extracted
     - met
   * - clock_skew_p1 (clock.skew_p1_ps)
     - at most 20 ps
     - 12.26 ps
     - ff_3v0_85
     - clock
     - schematic, sha_core extracted
     - met
   * - clock_skew_p1 (clock.skew_p1_ps)
     - at most 20 ps
     - 4.38 ps
     - ss_bcs_3v3_27
     - clock
     - schematic, sha_core extracted
     - met
   * - clock_skew_p1 (clock.skew_p1_ps)
     - at most 20 ps
     - 2.4 ps
     - ff_wcs_3v3_27
     - clock
     - schematic, sha_core extracted
     - met
   * - clock_skew_p1n (clock.skew_p1n_ps)
     - at most 20 ps
     - 4.83 ps
     - ss_3v6_m40
     - clock
     - schematic, sha_core extracted
     - met
   * - clock_skew_p1n (clock.skew_p1n_ps)
     - at most 20 ps
     - 6.5 ps
     - ff_3v0_85
     - clock
     - schematic, sha_core extracted
     - met
   * - clock_skew_p1n (clock.skew_p1n_ps)
     - at most 20 ps
     - 3.04 ps
     - ss_bcs_3v3_27
     - clock
     - schematic, sha_core extracted
     - met
   * - clock_skew_p1n (clock.skew_p1n_ps)
     - at most 20 ps
     - 5.3 ps
     - ff_wcs_3v3_27
     - clock
     - schematic, sha_core extracted
     - met
   * - clock_p1d_advance (clock.p1d_advance_gates)
     - at least 2 gate delays
     - 4.31841 gate delays
     - ss_3v6_m40
     - clock
     - schematic, sha_core extracted
     - met
   * - clock_p1d_advance (clock.p1d_advance_gates)
     - at least 2 gate delays
     - 3.98957 gate delays
     - ff_3v0_85
     - clock
     - schematic, sha_core extracted
     - met
   * - clock_p1d_advance (clock.p1d_advance_gates)
     - at least 2 gate delays
     - 4.12455 gate delays
     - ss_bcs_3v3_27
     - clock
     - schematic, sha_core extracted
     - met
   * - clock_p1d_advance (clock.p1d_advance_gates)
     - at least 2 gate delays
     - 4.10992 gate delays
     - ff_wcs_3v3_27
     - clock
     - schematic, sha_core extracted
     - met
   * - clock_skew_p1d (clock.skew_p1d_ps)
     - at most 20 ps
     - 15.11 ps
     - ss_3v6_m40
     - clock
     - schematic, sha_core extracted
     - met
   * - clock_skew_p1d (clock.skew_p1d_ps)
     - at most 20 ps
     - 14.35 ps
     - ff_3v0_85
     - clock
     - schematic, sha_core extracted
     - met
   * - clock_skew_p1d (clock.skew_p1d_ps)
     - at most 20 ps
     - 3.4 ps
     - ss_bcs_3v3_27
     - clock
     - schematic, sha_core extracted
     - met
   * - clock_skew_p1d (clock.skew_p1d_ps)
     - at most 20 ps
     - 2.6 ps
     - ff_wcs_3v3_27
     - clock
     - schematic, sha_core extracted
     - met
   * - clock_nonoverlap (clock.nonoverlap_ns)
     - at least 0.5 ns
     - 0.9375 ns
     - ss_3v6_m40
     - clock
     - schematic, sha_core extracted
     - met
   * - clock_nonoverlap (clock.nonoverlap_ns)
     - at least 0.5 ns
     - 1.1025 ns
     - ff_3v0_85
     - clock
     - schematic, sha_core extracted
     - met
   * - clock_nonoverlap (clock.nonoverlap_ns)
     - at least 0.5 ns
     - 1.1377 ns
     - ss_bcs_3v3_27
     - clock
     - schematic, sha_core extracted
     - met
   * - clock_nonoverlap (clock.nonoverlap_ns)
     - at least 0.5 ns
     - 0.8901 ns
     - ff_wcs_3v3_27
     - clock
     - schematic, sha_core extracted
     - met
   * - s1_bump (ron.s1_dr_cs_ohm_pf)
     - at most 70 ohm pF
     - 4.36298 ohm pF
     - ss_3v6_m40
     - ron
     - schematic, included by the deck
     - met
   * - s1_bump (ron.s1_dr_cs_ohm_pf)
     - at most 70 ohm pF
     - 5.30824 ohm pF
     - ff_3v0_85
     - ron
     - schematic, included by the deck
     - met
   * - s1_bump (ron.s1_dr_cs_ohm_pf)
     - at most 70 ohm pF
     - 4.80658 ohm pF
     - ss_bcs_3v3_27
     - ron
     - schematic, included by the deck
     - met
   * - s1_bump (ron.s1_dr_cs_ohm_pf)
     - at most 70 ohm pF
     - 3.39809 ohm pF
     - ff_wcs_3v3_27
     - ron
     - schematic, included by the deck
     - met
   * - loop_op_cm (loop.op_cm_error_mv)
     - -20 to 20 mV
     - 0.00651196 mV
     - ss_3v6_m40
     - loop
     - schematic, sha_core extracted
     - met
   * - loop_op_cm (loop.op_cm_error_mv)
     - -20 to 20 mV
     - -0.0212387 mV
     - ff_3v0_85
     - loop
     - schematic, sha_core extracted
     - met
   * - loop_op_cm (loop.op_cm_error_mv)
     - -20 to 20 mV
     - -0.116785 mV
     - ss_bcs_3v3_27
     - loop
     - schematic, sha_core extracted
     - met
   * - loop_op_cm (loop.op_cm_error_mv)
     - -20 to 20 mV
     - -0.0923639 mV
     - ff_wcs_3v3_27
     - loop
     - schematic, sha_core extracted
     - met
   * - loop_op_cm_sample (loop.op_cm_error_sample_mv)
     - -20 to 20 mV
     - 0.115796 mV
     - ss_3v6_m40
     - loop
     - schematic, sha_core extracted
     - met
   * - loop_op_cm_sample (loop.op_cm_error_sample_mv)
     - -20 to 20 mV
     - 0.00832266 mV
     - ff_3v0_85
     - loop
     - schematic, sha_core extracted
     - met
   * - loop_op_cm_sample (loop.op_cm_error_sample_mv)
     - -20 to 20 mV
     - -0.148146 mV
     - ss_bcs_3v3_27
     - loop
     - schematic, sha_core extracted
     - met
   * - loop_op_cm_sample (loop.op_cm_error_sample_mv)
     - -20 to 20 mV
     - -0.175379 mV
     - ff_wcs_3v3_27
     - loop
     - schematic, sha_core extracted
     - met
   * - loop_tail (loop.tail_error_pct)
     - -5 to 5 %
     - -0.0110207 %
     - ss_3v6_m40
     - loop
     - schematic, sha_core extracted
     - met
   * - loop_tail (loop.tail_error_pct)
     - -5 to 5 %
     - -0.0198898 %
     - ff_3v0_85
     - loop
     - schematic, sha_core extracted
     - met
   * - loop_tail (loop.tail_error_pct)
     - -5 to 5 %
     - -0.0147379 %
     - ss_bcs_3v3_27
     - loop
     - schematic, sha_core extracted
     - met
   * - loop_tail (loop.tail_error_pct)
     - -5 to 5 %
     - -0.0109823 %
     - ff_wcs_3v3_27
     - loop
     - schematic, sha_core extracted
     - met
   * - pm_hold (loop.pm_hold_deg)
     - at least 55 deg
     - 80.1501 deg
     - ss_3v6_m40
     - loop
     - schematic, sha_core extracted
     - met
   * - pm_hold (loop.pm_hold_deg)
     - at least 55 deg
     - 79.6747 deg
     - ff_3v0_85
     - loop
     - schematic, sha_core extracted
     - met
   * - pm_hold (loop.pm_hold_deg)
     - at least 55 deg
     - 79.6425 deg
     - ss_bcs_3v3_27
     - loop
     - schematic, sha_core extracted
     - met
   * - pm_hold (loop.pm_hold_deg)
     - at least 55 deg
     - 80.5584 deg
     - ff_wcs_3v3_27
     - loop
     - schematic, sha_core extracted
     - met
   * - pm_sample (loop.pm_sample_deg)
     - at least 55 deg
     - 78.7219 deg
     - ss_3v6_m40
     - loop
     - schematic, sha_core extracted
     - met
   * - pm_sample (loop.pm_sample_deg)
     - at least 55 deg
     - 76.8756 deg
     - ff_3v0_85
     - loop
     - schematic, sha_core extracted
     - met
   * - pm_sample (loop.pm_sample_deg)
     - at least 55 deg
     - 76.9062 deg
     - ss_bcs_3v3_27
     - loop
     - schematic, sha_core extracted
     - met
   * - pm_sample (loop.pm_sample_deg)
     - at least 55 deg
     - 79.433 deg
     - ff_wcs_3v3_27
     - loop
     - schematic, sha_core extracted
     - met
   * - pm_cm (loop.pm_cm_deg)
     - at least 55 deg
     - 96.6549 deg
     - ss_3v6_m40
     - loop
     - schematic, sha_core extracted
     - met
   * - pm_cm (loop.pm_cm_deg)
     - at least 55 deg
     - 95.0153 deg
     - ff_3v0_85
     - loop
     - schematic, sha_core extracted
     - met
   * - pm_cm (loop.pm_cm_deg)
     - at least 55 deg
     - 95.367 deg
     - ss_bcs_3v3_27
     - loop
     - schematic, sha_core extracted
     - met
   * - pm_cm (loop.pm_cm_deg)
     - at least 55 deg
     - 96.4071 deg
     - ff_wcs_3v3_27
     - loop
     - schematic, sha_core extracted
     - met
   * - startup (startup.time_us)
     - at most 5 us
     - 1.32639 us
     - ss_3v6_m40
     - startup
     - schematic, sha_core extracted
     - met
   * - startup (startup.time_us)
     - at most 5 us
     - 1.22658 us
     - ff_3v0_85
     - startup
     - schematic, sha_core extracted
     - met
   * - startup (startup.time_us)
     - at most 5 us
     - 1.27661 us
     - ss_bcs_3v3_27
     - startup
     - schematic, sha_core extracted
     - met
   * - startup (startup.time_us)
     - at most 5 us
     - 1.27635 us
     - ff_wcs_3v3_27
     - startup
     - schematic, sha_core extracted
     - met
   * - kept_load (sine.kept_error_mv)
     - at most 3 mV
     - 1.387882 mV
     - ss_3v6_m40
     - sine
     - schematic, sha_core extracted
     - met
   * - kept_load (sine.kept_error_mv)
     - at most 3 mV
     - 0.7440764 mV
     - ff_3v0_85
     - sine
     - schematic, sha_core extracted
     - met
   * - kept_load (sine.kept_error_mv)
     - at most 3 mV
     - 0.2265441 mV
     - ss_bcs_3v3_27
     - sine
     - schematic, sha_core extracted
     - met
   * - kept_load (sine.kept_error_mv)
     - at most 3 mV
     - 0.06035048 mV
     - ff_wcs_3v3_27
     - sine
     - schematic, sha_core extracted
     - met
   * - sine_settle_in (sine.cm_error_mv)
     - -10 to 10 mV
     - -7.290379 mV
     - ss_3v6_m40
     - sine
     - schematic, sha_core extracted
     - met
   * - sine_settle_in (sine.cm_error_mv)
     - -10 to 10 mV
     - 4.131646 mV
     - ff_3v0_85
     - sine
     - schematic, sha_core extracted
     - met
   * - sine_settle_in (sine.cm_error_mv)
     - -10 to 10 mV
     - -2.884806 mV
     - ss_bcs_3v3_27
     - sine
     - schematic, sha_core extracted
     - met
   * - sine_settle_in (sine.cm_error_mv)
     - -10 to 10 mV
     - -1.621242 mV
     - ff_wcs_3v3_27
     - sine
     - schematic, sha_core extracted
     - met
   * - thd (sine.thd_dbc)
     - at most -66 dBc
     - -77.6135 dBc
     - ss_3v6_m40
     - sine
     - schematic, sha_core extracted
     - met
   * - thd (sine.thd_dbc)
     - at most -66 dBc
     - -85.44057 dBc
     - ff_3v0_85
     - sine
     - schematic, sha_core extracted
     - met
   * - thd (sine.thd_dbc)
     - at most -66 dBc
     - -90.42301 dBc
     - ss_bcs_3v3_27
     - sine
     - schematic, sha_core extracted
     - met
   * - thd (sine.thd_dbc)
     - at most -66 dBc
     - -94.67909 dBc
     - ff_wcs_3v3_27
     - sine
     - schematic, sha_core extracted
     - met
   * - gain_tt (sine.gain_db)
     - -0.1 to 0.1 dB
     - -0.03266713 dB
     - ss_3v6_m40
     - sine
     - schematic, sha_core extracted
     - met
   * - gain_tt (sine.gain_db)
     - -0.1 to 0.1 dB
     - -0.03229374 dB
     - ff_3v0_85
     - sine
     - schematic, sha_core extracted
     - met
   * - gain_tt (sine.gain_db)
     - -0.1 to 0.1 dB
     - -0.03313072 dB
     - ss_bcs_3v3_27
     - sine
     - schematic, sha_core extracted
     - met
   * - gain_tt (sine.gain_db)
     - -0.1 to 0.1 dB
     - -0.02752951 dB
     - ff_wcs_3v3_27
     - sine
     - schematic, sha_core extracted
     - met
   * - gain (sine.gain_db)
     - -0.1 to 0.1 dB
     - -0.03266713 dB
     - ss_3v6_m40
     - sine
     - schematic, sha_core extracted
     - met
   * - gain (sine.gain_db)
     - -0.1 to 0.1 dB
     - -0.03229374 dB
     - ff_3v0_85
     - sine
     - schematic, sha_core extracted
     - met
   * - gain (sine.gain_db)
     - -0.1 to 0.1 dB
     - -0.03313072 dB
     - ss_bcs_3v3_27
     - sine
     - schematic, sha_core extracted
     - met
   * - gain (sine.gain_db)
     - -0.1 to 0.1 dB
     - -0.02752951 dB
     - ff_wcs_3v3_27
     - sine
     - schematic, sha_core extracted
     - met
   * - idd (sine.idd_ma)
     - at most 4 mA
     - 3.423136 mA
     - ss_3v6_m40
     - sine
     - schematic, sha_core extracted
     - met
   * - idd (sine.idd_ma)
     - at most 4 mA
     - 3.364679 mA
     - ff_3v0_85
     - sine
     - schematic, sha_core extracted
     - met
   * - idd (sine.idd_ma)
     - at most 4 mA
     - 3.370341 mA
     - ss_bcs_3v3_27
     - sine
     - schematic, sha_core extracted
     - met
   * - idd (sine.idd_ma)
     - at most 4 mA
     - 3.423434 mA
     - ff_wcs_3v3_27
     - sine
     - schematic, sha_core extracted
     - met
