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
     - 4.13387 gate delays
     - ss_3v6_m40
     - clock
     - schematic, sha_core extracted
     - met
   * - clock_p2e_advance (clock.p2e_advance_gates)
     - at least 2 gate delays
     - 3.59942 gate delays
     - ff_3v0_85
     - clock
     - schematic, sha_core extracted
     - met
   * - clock_p2e_advance (clock.p2e_advance_gates)
     - at least 2 gate delays
     - 3.90892 gate delays
     - ss_bcs_3v3_27
     - clock
     - schematic, sha_core extracted
     - met
   * - clock_p2e_advance (clock.p2e_advance_gates)
     - at least 2 gate delays
     - 3.71614 gate delays
     - ff_wcs_3v3_27
     - clock
     - schematic, sha_core extracted
     - met
   * - clock_p1n_advance (clock.p1n_advance_gates)
     - at least 2 gate delays
     - 5.57092 gate delays
     - ss_3v6_m40
     - clock
     - schematic, sha_core extracted
     - met
   * - clock_p1n_advance (clock.p1n_advance_gates)
     - at least 2 gate delays
     - 5.04463 gate delays
     - ff_3v0_85
     - clock
     - schematic, sha_core extracted
     - met
   * - clock_p1n_advance (clock.p1n_advance_gates)
     - at least 2 gate delays
     - 5.28239 gate delays
     - ss_bcs_3v3_27
     - clock
     - schematic, sha_core extracted
     - met
   * - clock_p1n_advance (clock.p1n_advance_gates)
     - at least 2 gate delays
     - 5.22474 gate delays
     - ff_wcs_3v3_27
     - clock
     - schematic, sha_core extracted
     - met
   * - clock_skew_p2 (clock.skew_p2_ps)
     - at most 20 ps
     - 15.4 ps
     - ss_3v6_m40
     - clock
     - schematic, sha_core extracted
     - met
   * - clock_skew_p2 (clock.skew_p2_ps)
     - at most 20 ps
     - 16.1 ps
     - ff_3v0_85
     - clock
     - schematic, sha_core extracted
     - met
   * - clock_skew_p2 (clock.skew_p2_ps)
     - at most 20 ps
     - 9.11 ps
     - ss_bcs_3v3_27
     - clock
     - schematic, sha_core extracted
     - met
   * - clock_skew_p2 (clock.skew_p2_ps)
     - at most 20 ps
     - 10.11 ps
     - ff_wcs_3v3_27
     - clock
     - schematic, sha_core extracted
     - met
   * - clock_skew_p1 (clock.skew_p1_ps)
     - at most 20 ps
     - 14.33 ps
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
     - 4.44 ps
     - ss_bcs_3v3_27
     - clock
     - schematic, sha_core extracted
     - met
   * - clock_skew_p1 (clock.skew_p1_ps)
     - at most 20 ps
     - 2.6 ps
     - ff_wcs_3v3_27
     - clock
     - schematic, sha_core extracted
     - met
   * - clock_skew_p1n (clock.skew_p1n_ps)
     - at most 20 ps
     - 4.85 ps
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
     - 2.98 ps
     - ss_bcs_3v3_27
     - clock
     - schematic, sha_core extracted
     - met
   * - clock_skew_p1n (clock.skew_p1n_ps)
     - at most 20 ps
     - 5.2 ps
     - ff_wcs_3v3_27
     - clock
     - schematic, sha_core extracted
     - met
   * - clock_p1d_advance (clock.p1d_advance_gates)
     - at least 2 gate delays
     - 4.32206 gate delays
     - ss_3v6_m40
     - clock
     - schematic, sha_core extracted
     - met
   * - clock_p1d_advance (clock.p1d_advance_gates)
     - at least 2 gate delays
     - 3.99027 gate delays
     - ff_3v0_85
     - clock
     - schematic, sha_core extracted
     - met
   * - clock_p1d_advance (clock.p1d_advance_gates)
     - at least 2 gate delays
     - 4.12907 gate delays
     - ss_bcs_3v3_27
     - clock
     - schematic, sha_core extracted
     - met
   * - clock_p1d_advance (clock.p1d_advance_gates)
     - at least 2 gate delays
     - 4.10933 gate delays
     - ff_wcs_3v3_27
     - clock
     - schematic, sha_core extracted
     - met
   * - clock_skew_p1d (clock.skew_p1d_ps)
     - at most 20 ps
     - 15.09 ps
     - ss_3v6_m40
     - clock
     - schematic, sha_core extracted
     - met
   * - clock_skew_p1d (clock.skew_p1d_ps)
     - at most 20 ps
     - 14.36 ps
     - ff_3v0_85
     - clock
     - schematic, sha_core extracted
     - met
   * - clock_skew_p1d (clock.skew_p1d_ps)
     - at most 20 ps
     - 3.5 ps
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
     - 0.938 ns
     - ss_3v6_m40
     - clock
     - schematic, sha_core extracted
     - met
   * - clock_nonoverlap (clock.nonoverlap_ns)
     - at least 0.5 ns
     - 1.103 ns
     - ff_3v0_85
     - clock
     - schematic, sha_core extracted
     - met
   * - clock_nonoverlap (clock.nonoverlap_ns)
     - at least 0.5 ns
     - 1.1381 ns
     - ss_bcs_3v3_27
     - clock
     - schematic, sha_core extracted
     - met
   * - clock_nonoverlap (clock.nonoverlap_ns)
     - at least 0.5 ns
     - 0.8905 ns
     - ff_wcs_3v3_27
     - clock
     - schematic, sha_core extracted
     - met
   * - s1_bump (ron.s1_dr_cs_ohm_pf)
     - at most 70 ohm pF
     - 5.79651 ohm pF
     - ss_3v6_m40
     - ron
     - schematic, included by the deck
     - met
   * - s1_bump (ron.s1_dr_cs_ohm_pf)
     - at most 70 ohm pF
     - 6.52039 ohm pF
     - ff_3v0_85
     - ron
     - schematic, included by the deck
     - met
   * - s1_bump (ron.s1_dr_cs_ohm_pf)
     - at most 70 ohm pF
     - 6.22832 ohm pF
     - ss_bcs_3v3_27
     - ron
     - schematic, included by the deck
     - met
   * - s1_bump (ron.s1_dr_cs_ohm_pf)
     - at most 70 ohm pF
     - 3.99631 ohm pF
     - ff_wcs_3v3_27
     - ron
     - schematic, included by the deck
     - met
   * - loop_op_cm (loop.op_cm_error_mv)
     - -20 to 20 mV
     - -0.00500604 mV
     - ss_3v6_m40
     - loop
     - schematic, sha_core extracted
     - met
   * - loop_op_cm (loop.op_cm_error_mv)
     - -20 to 20 mV
     - 0.0500996 mV
     - ff_3v0_85
     - loop
     - schematic, sha_core extracted
     - met
   * - loop_op_cm (loop.op_cm_error_mv)
     - -20 to 20 mV
     - -0.0121099 mV
     - ss_bcs_3v3_27
     - loop
     - schematic, sha_core extracted
     - met
   * - loop_op_cm (loop.op_cm_error_mv)
     - -20 to 20 mV
     - -0.155988 mV
     - ff_wcs_3v3_27
     - loop
     - schematic, sha_core extracted
     - met
   * - loop_op_cm_sample (loop.op_cm_error_sample_mv)
     - -20 to 20 mV
     - 0.102341 mV
     - ss_3v6_m40
     - loop
     - schematic, sha_core extracted
     - met
   * - loop_op_cm_sample (loop.op_cm_error_sample_mv)
     - -20 to 20 mV
     - -0.0321344 mV
     - ff_3v0_85
     - loop
     - schematic, sha_core extracted
     - met
   * - loop_op_cm_sample (loop.op_cm_error_sample_mv)
     - -20 to 20 mV
     - -0.0423421 mV
     - ss_bcs_3v3_27
     - loop
     - schematic, sha_core extracted
     - met
   * - loop_op_cm_sample (loop.op_cm_error_sample_mv)
     - -20 to 20 mV
     - -0.233814 mV
     - ff_wcs_3v3_27
     - loop
     - schematic, sha_core extracted
     - met
   * - loop_tail (loop.tail_error_pct)
     - -5 to 5 %
     - -0.0100774 %
     - ss_3v6_m40
     - loop
     - schematic, sha_core extracted
     - met
   * - loop_tail (loop.tail_error_pct)
     - -5 to 5 %
     - -0.0195786 %
     - ff_3v0_85
     - loop
     - schematic, sha_core extracted
     - met
   * - loop_tail (loop.tail_error_pct)
     - -5 to 5 %
     - -0.0132665 %
     - ss_bcs_3v3_27
     - loop
     - schematic, sha_core extracted
     - met
   * - loop_tail (loop.tail_error_pct)
     - -5 to 5 %
     - -0.01067 %
     - ff_wcs_3v3_27
     - loop
     - schematic, sha_core extracted
     - met
   * - pm_hold (loop.pm_hold_deg)
     - at least 55 deg
     - 80.221 deg
     - ss_3v6_m40
     - loop
     - schematic, sha_core extracted
     - met
   * - pm_hold (loop.pm_hold_deg)
     - at least 55 deg
     - 79.6639 deg
     - ff_3v0_85
     - loop
     - schematic, sha_core extracted
     - met
   * - pm_hold (loop.pm_hold_deg)
     - at least 55 deg
     - 79.6917 deg
     - ss_bcs_3v3_27
     - loop
     - schematic, sha_core extracted
     - met
   * - pm_hold (loop.pm_hold_deg)
     - at least 55 deg
     - 80.6211 deg
     - ff_wcs_3v3_27
     - loop
     - schematic, sha_core extracted
     - met
   * - pm_sample (loop.pm_sample_deg)
     - at least 55 deg
     - 83.3748 deg
     - ss_3v6_m40
     - loop
     - schematic, sha_core extracted
     - met
   * - pm_sample (loop.pm_sample_deg)
     - at least 55 deg
     - 82.2042 deg
     - ff_3v0_85
     - loop
     - schematic, sha_core extracted
     - met
   * - pm_sample (loop.pm_sample_deg)
     - at least 55 deg
     - 82.1513 deg
     - ss_bcs_3v3_27
     - loop
     - schematic, sha_core extracted
     - met
   * - pm_sample (loop.pm_sample_deg)
     - at least 55 deg
     - 84.3229 deg
     - ff_wcs_3v3_27
     - loop
     - schematic, sha_core extracted
     - met
   * - pm_cm (loop.pm_cm_deg)
     - at least 55 deg
     - 96.7662 deg
     - ss_3v6_m40
     - loop
     - schematic, sha_core extracted
     - met
   * - pm_cm (loop.pm_cm_deg)
     - at least 55 deg
     - 95.3186 deg
     - ff_3v0_85
     - loop
     - schematic, sha_core extracted
     - met
   * - pm_cm (loop.pm_cm_deg)
     - at least 55 deg
     - 95.5471 deg
     - ss_bcs_3v3_27
     - loop
     - schematic, sha_core extracted
     - met
   * - pm_cm (loop.pm_cm_deg)
     - at least 55 deg
     - 96.6262 deg
     - ff_wcs_3v3_27
     - loop
     - schematic, sha_core extracted
     - met
   * - startup_tail (startup.tail_error_pct)
     - -5 to 5 %
     - 0.0633142 %
     - ss_3v6_m40
     - startup
     - schematic, sha_core extracted
     - met
   * - startup_tail (startup.tail_error_pct)
     - -5 to 5 %
     - -0.0585728 %
     - ff_3v0_85
     - startup
     - schematic, sha_core extracted
     - met
   * - startup_tail (startup.tail_error_pct)
     - -5 to 5 %
     - 0.00534461 %
     - ss_bcs_3v3_27
     - startup
     - schematic, sha_core extracted
     - met
   * - startup_tail (startup.tail_error_pct)
     - -5 to 5 %
     - -0.0161838 %
     - ff_wcs_3v3_27
     - startup
     - schematic, sha_core extracted
     - met
   * - startup_cm (startup.cm_error_mv)
     - -20 to 20 mV
     - -6.51121 mV
     - ss_3v6_m40
     - startup
     - schematic, sha_core extracted
     - met
   * - startup_cm (startup.cm_error_mv)
     - -20 to 20 mV
     - 4.21545 mV
     - ff_3v0_85
     - startup
     - schematic, sha_core extracted
     - met
   * - startup_cm (startup.cm_error_mv)
     - -20 to 20 mV
     - -2.42769 mV
     - ss_bcs_3v3_27
     - startup
     - schematic, sha_core extracted
     - met
   * - startup_cm (startup.cm_error_mv)
     - -20 to 20 mV
     - -1.23832 mV
     - ff_wcs_3v3_27
     - startup
     - schematic, sha_core extracted
     - met
   * - startup_ratio (startup.held_ratio)
     - 0.99 to 1.01 V/V
     - 0.998606 V/V
     - ss_3v6_m40
     - startup
     - schematic, sha_core extracted
     - met
   * - startup_ratio (startup.held_ratio)
     - 0.99 to 1.01 V/V
     - 0.996913 V/V
     - ff_3v0_85
     - startup
     - schematic, sha_core extracted
     - met
   * - startup_ratio (startup.held_ratio)
     - 0.99 to 1.01 V/V
     - 0.997485 V/V
     - ss_bcs_3v3_27
     - startup
     - schematic, sha_core extracted
     - met
   * - startup_ratio (startup.held_ratio)
     - 0.99 to 1.01 V/V
     - 0.997531 V/V
     - ff_wcs_3v3_27
     - startup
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
     - 1.331581 mV
     - ss_3v6_m40
     - sine
     - schematic, sha_core extracted
     - met
   * - kept_load (sine.kept_error_mv)
     - at most 3 mV
     - 0.7129169 mV
     - ff_3v0_85
     - sine
     - schematic, sha_core extracted
     - met
   * - kept_load (sine.kept_error_mv)
     - at most 3 mV
     - 0.1968219 mV
     - ss_bcs_3v3_27
     - sine
     - schematic, sha_core extracted
     - met
   * - kept_load (sine.kept_error_mv)
     - at most 3 mV
     - 0.07578724 mV
     - ff_wcs_3v3_27
     - sine
     - schematic, sha_core extracted
     - met
   * - sine_settle_in (sine.cm_error_mv)
     - -10 to 10 mV
     - -6.687159 mV
     - ss_3v6_m40
     - sine
     - schematic, sha_core extracted
     - met
   * - sine_settle_in (sine.cm_error_mv)
     - -10 to 10 mV
     - 4.178331 mV
     - ff_3v0_85
     - sine
     - schematic, sha_core extracted
     - met
   * - sine_settle_in (sine.cm_error_mv)
     - -10 to 10 mV
     - -2.488924 mV
     - ss_bcs_3v3_27
     - sine
     - schematic, sha_core extracted
     - met
   * - sine_settle_in (sine.cm_error_mv)
     - -10 to 10 mV
     - -1.328747 mV
     - ff_wcs_3v3_27
     - sine
     - schematic, sha_core extracted
     - met
   * - thd (sine.thd_dbc)
     - at most -66 dBc
     - -77.68951 dBc
     - ss_3v6_m40
     - sine
     - schematic, sha_core extracted
     - met
   * - thd (sine.thd_dbc)
     - at most -66 dBc
     - -87.67978 dBc
     - ff_3v0_85
     - sine
     - schematic, sha_core extracted
     - met
   * - thd (sine.thd_dbc)
     - at most -66 dBc
     - -90.66928 dBc
     - ss_bcs_3v3_27
     - sine
     - schematic, sha_core extracted
     - met
   * - thd (sine.thd_dbc)
     - at most -66 dBc
     - -97.72313 dBc
     - ff_wcs_3v3_27
     - sine
     - schematic, sha_core extracted
     - met
   * - gain_tt (sine.gain_db)
     - -0.1 to 0.1 dB
     - -0.02728189 dB
     - ss_3v6_m40
     - sine
     - schematic, sha_core extracted
     - met
   * - gain_tt (sine.gain_db)
     - -0.1 to 0.1 dB
     - -0.02535722 dB
     - ff_3v0_85
     - sine
     - schematic, sha_core extracted
     - met
   * - gain_tt (sine.gain_db)
     - -0.1 to 0.1 dB
     - -0.02616232 dB
     - ss_bcs_3v3_27
     - sine
     - schematic, sha_core extracted
     - met
   * - gain_tt (sine.gain_db)
     - -0.1 to 0.1 dB
     - -0.02199749 dB
     - ff_wcs_3v3_27
     - sine
     - schematic, sha_core extracted
     - met
   * - gain (sine.gain_db)
     - -0.1 to 0.1 dB
     - -0.02728189 dB
     - ss_3v6_m40
     - sine
     - schematic, sha_core extracted
     - met
   * - gain (sine.gain_db)
     - -0.1 to 0.1 dB
     - -0.02535722 dB
     - ff_3v0_85
     - sine
     - schematic, sha_core extracted
     - met
   * - gain (sine.gain_db)
     - -0.1 to 0.1 dB
     - -0.02616232 dB
     - ss_bcs_3v3_27
     - sine
     - schematic, sha_core extracted
     - met
   * - gain (sine.gain_db)
     - -0.1 to 0.1 dB
     - -0.02199749 dB
     - ff_wcs_3v3_27
     - sine
     - schematic, sha_core extracted
     - met
   * - idd (sine.idd_ma)
     - at most 4 mA
     - 3.899701 mA
     - ss_3v6_m40
     - sine
     - schematic, sha_core extracted
     - met
   * - idd (sine.idd_ma)
     - at most 4 mA
     - 3.84102 mA
     - ff_3v0_85
     - sine
     - schematic, sha_core extracted
     - met
   * - idd (sine.idd_ma)
     - at most 4 mA
     - 3.846396 mA
     - ss_bcs_3v3_27
     - sine
     - schematic, sha_core extracted
     - met
   * - idd (sine.idd_ma)
     - at most 4 mA
     - 3.90187 mA
     - ff_wcs_3v3_27
     - sine
     - schematic, sha_core extracted
     - met
