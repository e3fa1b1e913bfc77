=================
rousha crossings
=================

1. Conditions
=============

The specification's corners take slow devices with slow passives at
the low supply and fast devices with fast passives at the high supply.
The ranges also allow the crossings below, at which each block's
shortest bench is run once by ``benches/crossings.py``. The script is
run by hand, never by CI. Its configuration, ``benches/crossings.toml``,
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
     - 4.12556 gate delays
     - ss_3v6_m40
     - clock
     - schematic, sha_core extracted
     - met
   * - clock_p2e_advance (clock.p2e_advance_gates)
     - at least 2 gate delays
     - 3.5934 gate delays
     - ff_3v0_85
     - clock
     - schematic, sha_core extracted
     - met
   * - clock_p2e_advance (clock.p2e_advance_gates)
     - at least 2 gate delays
     - 3.91081 gate delays
     - ss_bcs_3v3_27
     - clock
     - schematic, sha_core extracted
     - met
   * - clock_p2e_advance (clock.p2e_advance_gates)
     - at least 2 gate delays
     - 3.71582 gate delays
     - ff_wcs_3v3_27
     - clock
     - schematic, sha_core extracted
     - met
   * - clock_p1n_advance (clock.p1n_advance_gates)
     - at least 2 gate delays
     - 5.55022 gate delays
     - ss_3v6_m40
     - clock
     - schematic, sha_core extracted
     - met
   * - clock_p1n_advance (clock.p1n_advance_gates)
     - at least 2 gate delays
     - 5.02923 gate delays
     - ff_3v0_85
     - clock
     - schematic, sha_core extracted
     - met
   * - clock_p1n_advance (clock.p1n_advance_gates)
     - at least 2 gate delays
     - 5.27527 gate delays
     - ss_bcs_3v3_27
     - clock
     - schematic, sha_core extracted
     - met
   * - clock_p1n_advance (clock.p1n_advance_gates)
     - at least 2 gate delays
     - 5.21441 gate delays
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
     - 8.47 ps
     - ss_bcs_3v3_27
     - clock
     - schematic, sha_core extracted
     - met
   * - clock_skew_p2 (clock.skew_p2_ps)
     - at most 20 ps
     - 9.8 ps
     - ff_wcs_3v3_27
     - clock
     - schematic, sha_core extracted
     - met
   * - clock_skew_p1 (clock.skew_p1_ps)
     - at most 20 ps
     - 14.02 ps
     - ss_3v6_m40
     - clock
     - schematic, sha_core extracted
     - met
   * - clock_skew_p1 (clock.skew_p1_ps)
     - at most 20 ps
     - 12.31 ps
     - ff_3v0_85
     - clock
     - schematic, sha_core extracted
     - met
   * - clock_skew_p1 (clock.skew_p1_ps)
     - at most 20 ps
     - 4.3 ps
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
     - 4.82 ps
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
     - 4.36604 gate delays
     - ss_3v6_m40
     - clock
     - schematic, sha_core extracted
     - met
   * - clock_p1d_advance (clock.p1d_advance_gates)
     - at least 2 gate delays
     - 4.02264 gate delays
     - ff_3v0_85
     - clock
     - schematic, sha_core extracted
     - met
   * - clock_p1d_advance (clock.p1d_advance_gates)
     - at least 2 gate delays
     - 4.17411 gate delays
     - ss_bcs_3v3_27
     - clock
     - schematic, sha_core extracted
     - met
   * - clock_p1d_advance (clock.p1d_advance_gates)
     - at least 2 gate delays
     - 4.15272 gate delays
     - ff_wcs_3v3_27
     - clock
     - schematic, sha_core extracted
     - met
   * - clock_skew_p1d (clock.skew_p1d_ps)
     - at most 20 ps
     - 21.4 ps
     - ss_3v6_m40
     - clock
     - schematic, sha_core extracted
     - missed
   * - clock_skew_p1d (clock.skew_p1d_ps)
     - at most 20 ps
     - 8.9 ps
     - ff_3v0_85
     - clock
     - schematic, sha_core extracted
     - met
   * - clock_skew_p1d (clock.skew_p1d_ps)
     - at most 20 ps
     - 9.97 ps
     - ss_bcs_3v3_27
     - clock
     - schematic, sha_core extracted
     - met
   * - clock_skew_p1d (clock.skew_p1d_ps)
     - at most 20 ps
     - 5.56 ps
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
     - 1.1024 ns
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
     - 0.00667976 mV
     - ss_3v6_m40
     - loop
     - schematic, sha_core extracted
     - met
   * - loop_op_cm (loop.op_cm_error_mv)
     - -20 to 20 mV
     - -0.0210727 mV
     - ff_3v0_85
     - loop
     - schematic, sha_core extracted
     - met
   * - loop_op_cm (loop.op_cm_error_mv)
     - -20 to 20 mV
     - -0.116784 mV
     - ss_bcs_3v3_27
     - loop
     - schematic, sha_core extracted
     - met
   * - loop_op_cm (loop.op_cm_error_mv)
     - -20 to 20 mV
     - -0.092344 mV
     - ff_wcs_3v3_27
     - loop
     - schematic, sha_core extracted
     - met
   * - loop_op_cm_sample (loop.op_cm_error_sample_mv)
     - -20 to 20 mV
     - 0.115802 mV
     - ss_3v6_m40
     - loop
     - schematic, sha_core extracted
     - met
   * - loop_op_cm_sample (loop.op_cm_error_sample_mv)
     - -20 to 20 mV
     - 0.00885837 mV
     - ff_3v0_85
     - loop
     - schematic, sha_core extracted
     - met
   * - loop_op_cm_sample (loop.op_cm_error_sample_mv)
     - -20 to 20 mV
     - -0.147577 mV
     - ss_bcs_3v3_27
     - loop
     - schematic, sha_core extracted
     - met
   * - loop_op_cm_sample (loop.op_cm_error_sample_mv)
     - -20 to 20 mV
     - -0.175358 mV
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
     - 1.371931 mV
     - ss_3v6_m40
     - sine
     - schematic, sha_core extracted
     - met
   * - kept_load (sine.kept_error_mv)
     - at most 3 mV
     - 0.7355438 mV
     - ff_3v0_85
     - sine
     - schematic, sha_core extracted
     - met
   * - kept_load (sine.kept_error_mv)
     - at most 3 mV
     - 0.2268131 mV
     - ss_bcs_3v3_27
     - sine
     - schematic, sha_core extracted
     - met
   * - kept_load (sine.kept_error_mv)
     - at most 3 mV
     - 0.06044319 mV
     - ff_wcs_3v3_27
     - sine
     - schematic, sha_core extracted
     - met
   * - sine_settle_in (sine.cm_error_mv)
     - -10 to 10 mV
     - -7.304279 mV
     - ss_3v6_m40
     - sine
     - schematic, sha_core extracted
     - met
   * - sine_settle_in (sine.cm_error_mv)
     - -10 to 10 mV
     - 4.165884 mV
     - ff_3v0_85
     - sine
     - schematic, sha_core extracted
     - met
   * - sine_settle_in (sine.cm_error_mv)
     - -10 to 10 mV
     - -2.80947 mV
     - ss_bcs_3v3_27
     - sine
     - schematic, sha_core extracted
     - met
   * - sine_settle_in (sine.cm_error_mv)
     - -10 to 10 mV
     - -1.614757 mV
     - ff_wcs_3v3_27
     - sine
     - schematic, sha_core extracted
     - met
   * - thd (sine.thd_dbc)
     - at most -66 dBc
     - -77.66076 dBc
     - ss_3v6_m40
     - sine
     - schematic, sha_core extracted
     - met
   * - thd (sine.thd_dbc)
     - at most -66 dBc
     - -85.61192 dBc
     - ff_3v0_85
     - sine
     - schematic, sha_core extracted
     - met
   * - thd (sine.thd_dbc)
     - at most -66 dBc
     - -90.39036 dBc
     - ss_bcs_3v3_27
     - sine
     - schematic, sha_core extracted
     - met
   * - thd (sine.thd_dbc)
     - at most -66 dBc
     - -94.5448 dBc
     - ff_wcs_3v3_27
     - sine
     - schematic, sha_core extracted
     - met
   * - gain_tt (sine.gain_db)
     - -0.1 to 0.1 dB
     - -0.03266276 dB
     - ss_3v6_m40
     - sine
     - schematic, sha_core extracted
     - met
   * - gain_tt (sine.gain_db)
     - -0.1 to 0.1 dB
     - -0.03229693 dB
     - ff_3v0_85
     - sine
     - schematic, sha_core extracted
     - met
   * - gain_tt (sine.gain_db)
     - -0.1 to 0.1 dB
     - -0.03312186 dB
     - ss_bcs_3v3_27
     - sine
     - schematic, sha_core extracted
     - met
   * - gain_tt (sine.gain_db)
     - -0.1 to 0.1 dB
     - -0.02750896 dB
     - ff_wcs_3v3_27
     - sine
     - schematic, sha_core extracted
     - met
   * - gain (sine.gain_db)
     - -0.1 to 0.1 dB
     - -0.03266276 dB
     - ss_3v6_m40
     - sine
     - schematic, sha_core extracted
     - met
   * - gain (sine.gain_db)
     - -0.1 to 0.1 dB
     - -0.03229693 dB
     - ff_3v0_85
     - sine
     - schematic, sha_core extracted
     - met
   * - gain (sine.gain_db)
     - -0.1 to 0.1 dB
     - -0.03312186 dB
     - ss_bcs_3v3_27
     - sine
     - schematic, sha_core extracted
     - met
   * - gain (sine.gain_db)
     - -0.1 to 0.1 dB
     - -0.02750896 dB
     - ff_wcs_3v3_27
     - sine
     - schematic, sha_core extracted
     - met
   * - idd (sine.idd_ma)
     - at most 4 mA
     - 3.42292 mA
     - ss_3v6_m40
     - sine
     - schematic, sha_core extracted
     - met
   * - idd (sine.idd_ma)
     - at most 4 mA
     - 3.364488 mA
     - ff_3v0_85
     - sine
     - schematic, sha_core extracted
     - met
   * - idd (sine.idd_ma)
     - at most 4 mA
     - 3.370141 mA
     - ss_bcs_3v3_27
     - sine
     - schematic, sha_core extracted
     - met
   * - idd (sine.idd_ma)
     - at most 4 mA
     - 3.42319 mA
     - ff_wcs_3v3_27
     - sine
     - schematic, sha_core extracted
     - met
