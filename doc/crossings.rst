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
     - 4.00956 gate delays
     - ss_3v6_m40
     - clock
     - schematic, sha_core extracted
     - met
   * - clock_p2e_advance (clock.p2e_advance_gates)
     - at least 2 gate delays
     - 3.54611 gate delays
     - ff_3v0_85
     - clock
     - schematic, sha_core extracted
     - met
   * - clock_p2e_advance (clock.p2e_advance_gates)
     - at least 2 gate delays
     - 3.86893 gate delays
     - ss_bcs_3v3_27
     - clock
     - schematic, sha_core extracted
     - met
   * - clock_p2e_advance (clock.p2e_advance_gates)
     - at least 2 gate delays
     - 3.60587 gate delays
     - ff_wcs_3v3_27
     - clock
     - schematic, sha_core extracted
     - met
   * - clock_p1n_advance (clock.p1n_advance_gates)
     - at least 2 gate delays
     - 5.14054 gate delays
     - ss_3v6_m40
     - clock
     - schematic, sha_core extracted
     - met
   * - clock_p1n_advance (clock.p1n_advance_gates)
     - at least 2 gate delays
     - 4.79035 gate delays
     - ff_3v0_85
     - clock
     - schematic, sha_core extracted
     - met
   * - clock_p1n_advance (clock.p1n_advance_gates)
     - at least 2 gate delays
     - 4.93409 gate delays
     - ss_bcs_3v3_27
     - clock
     - schematic, sha_core extracted
     - met
   * - clock_p1n_advance (clock.p1n_advance_gates)
     - at least 2 gate delays
     - 4.92759 gate delays
     - ff_wcs_3v3_27
     - clock
     - schematic, sha_core extracted
     - met
   * - clock_skew_p2 (clock.skew_p2_ps)
     - at most 20 ps
     - 14.6 ps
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
     - 7.1 ps
     - ss_bcs_3v3_27
     - clock
     - schematic, sha_core extracted
     - met
   * - clock_skew_p2 (clock.skew_p2_ps)
     - at most 20 ps
     - 8.0 ps
     - ff_wcs_3v3_27
     - clock
     - schematic, sha_core extracted
     - met
   * - clock_skew_p1 (clock.skew_p1_ps)
     - at most 20 ps
     - 13.3 ps
     - ss_3v6_m40
     - clock
     - schematic, sha_core extracted
     - met
   * - clock_skew_p1 (clock.skew_p1_ps)
     - at most 20 ps
     - 5.7 ps
     - ff_3v0_85
     - clock
     - schematic, sha_core extracted
     - met
   * - clock_skew_p1 (clock.skew_p1_ps)
     - at most 20 ps
     - 9.3 ps
     - ss_bcs_3v3_27
     - clock
     - schematic, sha_core extracted
     - met
   * - clock_skew_p1 (clock.skew_p1_ps)
     - at most 20 ps
     - 8.1 ps
     - ff_wcs_3v3_27
     - clock
     - schematic, sha_core extracted
     - met
   * - clock_skew_p1n (clock.skew_p1n_ps)
     - at most 20 ps
     - 13.4 ps
     - ss_3v6_m40
     - clock
     - schematic, sha_core extracted
     - met
   * - clock_skew_p1n (clock.skew_p1n_ps)
     - at most 20 ps
     - 9.1 ps
     - ff_3v0_85
     - clock
     - schematic, sha_core extracted
     - met
   * - clock_skew_p1n (clock.skew_p1n_ps)
     - at most 20 ps
     - 7.7 ps
     - ss_bcs_3v3_27
     - clock
     - schematic, sha_core extracted
     - met
   * - clock_skew_p1n (clock.skew_p1n_ps)
     - at most 20 ps
     - 3.7 ps
     - ff_wcs_3v3_27
     - clock
     - schematic, sha_core extracted
     - met
   * - clock_p1d_advance (clock.p1d_advance_gates)
     - at least 2 gate delays
     - 3.77533 gate delays
     - ss_3v6_m40
     - clock
     - schematic, sha_core extracted
     - met
   * - clock_p1d_advance (clock.p1d_advance_gates)
     - at least 2 gate delays
     - 3.63401 gate delays
     - ff_3v0_85
     - clock
     - schematic, sha_core extracted
     - met
   * - clock_p1d_advance (clock.p1d_advance_gates)
     - at least 2 gate delays
     - 3.67307 gate delays
     - ss_bcs_3v3_27
     - clock
     - schematic, sha_core extracted
     - met
   * - clock_p1d_advance (clock.p1d_advance_gates)
     - at least 2 gate delays
     - 3.70577 gate delays
     - ff_wcs_3v3_27
     - clock
     - schematic, sha_core extracted
     - met
   * - clock_skew_p1d (clock.skew_p1d_ps)
     - at most 20 ps
     - 14.8 ps
     - ss_3v6_m40
     - clock
     - schematic, sha_core extracted
     - met
   * - clock_skew_p1d (clock.skew_p1d_ps)
     - at most 20 ps
     - 2.8 ps
     - ff_3v0_85
     - clock
     - schematic, sha_core extracted
     - met
   * - clock_skew_p1d (clock.skew_p1d_ps)
     - at most 20 ps
     - 8.6 ps
     - ss_bcs_3v3_27
     - clock
     - schematic, sha_core extracted
     - met
   * - clock_skew_p1d (clock.skew_p1d_ps)
     - at most 20 ps
     - 8.6 ps
     - ff_wcs_3v3_27
     - clock
     - schematic, sha_core extracted
     - met
   * - clock_nonoverlap (clock.nonoverlap_ns)
     - at least 0.5 ns
     - 0.6698 ns
     - ss_3v6_m40
     - clock
     - schematic, sha_core extracted
     - met
   * - clock_nonoverlap (clock.nonoverlap_ns)
     - at least 0.5 ns
     - 0.7935 ns
     - ff_3v0_85
     - clock
     - schematic, sha_core extracted
     - met
   * - clock_nonoverlap (clock.nonoverlap_ns)
     - at least 0.5 ns
     - 0.8097 ns
     - ss_bcs_3v3_27
     - clock
     - schematic, sha_core extracted
     - met
   * - clock_nonoverlap (clock.nonoverlap_ns)
     - at least 0.5 ns
     - 0.6428 ns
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
     - 0.00657521 mV
     - ss_3v6_m40
     - loop
     - schematic, sha_core extracted
     - met
   * - loop_op_cm (loop.op_cm_error_mv)
     - -20 to 20 mV
     - -0.0222257 mV
     - ff_3v0_85
     - loop
     - schematic, sha_core extracted
     - met
   * - loop_op_cm (loop.op_cm_error_mv)
     - -20 to 20 mV
     - -0.116787 mV
     - ss_bcs_3v3_27
     - loop
     - schematic, sha_core extracted
     - met
   * - loop_op_cm (loop.op_cm_error_mv)
     - -20 to 20 mV
     - -0.092345 mV
     - ff_wcs_3v3_27
     - loop
     - schematic, sha_core extracted
     - met
   * - loop_op_cm_sample (loop.op_cm_error_sample_mv)
     - -20 to 20 mV
     - 0.111638 mV
     - ss_3v6_m40
     - loop
     - schematic, sha_core extracted
     - met
   * - loop_op_cm_sample (loop.op_cm_error_sample_mv)
     - -20 to 20 mV
     - 0.00825753 mV
     - ff_3v0_85
     - loop
     - schematic, sha_core extracted
     - met
   * - loop_op_cm_sample (loop.op_cm_error_sample_mv)
     - -20 to 20 mV
     - -0.148061 mV
     - ss_bcs_3v3_27
     - loop
     - schematic, sha_core extracted
     - met
   * - loop_op_cm_sample (loop.op_cm_error_sample_mv)
     - -20 to 20 mV
     - -0.173902 mV
     - ff_wcs_3v3_27
     - loop
     - schematic, sha_core extracted
     - met
   * - loop_tail (loop.tail_error_pct)
     - -5 to 5 %
     - -0.0102861 %
     - ss_3v6_m40
     - loop
     - schematic, sha_core extracted
     - met
   * - loop_tail (loop.tail_error_pct)
     - -5 to 5 %
     - -0.0191533 %
     - ff_3v0_85
     - loop
     - schematic, sha_core extracted
     - met
   * - loop_tail (loop.tail_error_pct)
     - -5 to 5 %
     - -0.0132643 %
     - ss_bcs_3v3_27
     - loop
     - schematic, sha_core extracted
     - met
   * - loop_tail (loop.tail_error_pct)
     - -5 to 5 %
     - -0.0102502 %
     - ff_wcs_3v3_27
     - loop
     - schematic, sha_core extracted
     - met
   * - pm_hold (loop.pm_hold_deg)
     - at least 55 deg
     - 81.2081 deg
     - ss_3v6_m40
     - loop
     - schematic, sha_core extracted
     - met
   * - pm_hold (loop.pm_hold_deg)
     - at least 55 deg
     - 80.9239 deg
     - ff_3v0_85
     - loop
     - schematic, sha_core extracted
     - met
   * - pm_hold (loop.pm_hold_deg)
     - at least 55 deg
     - 80.9329 deg
     - ss_bcs_3v3_27
     - loop
     - schematic, sha_core extracted
     - met
   * - pm_hold (loop.pm_hold_deg)
     - at least 55 deg
     - 81.6932 deg
     - ff_wcs_3v3_27
     - loop
     - schematic, sha_core extracted
     - met
   * - pm_sample (loop.pm_sample_deg)
     - at least 55 deg
     - 78.7351 deg
     - ss_3v6_m40
     - loop
     - schematic, sha_core extracted
     - met
   * - pm_sample (loop.pm_sample_deg)
     - at least 55 deg
     - 76.9047 deg
     - ff_3v0_85
     - loop
     - schematic, sha_core extracted
     - met
   * - pm_sample (loop.pm_sample_deg)
     - at least 55 deg
     - 76.9309 deg
     - ss_bcs_3v3_27
     - loop
     - schematic, sha_core extracted
     - met
   * - pm_sample (loop.pm_sample_deg)
     - at least 55 deg
     - 79.4536 deg
     - ff_wcs_3v3_27
     - loop
     - schematic, sha_core extracted
     - met
   * - pm_cm (loop.pm_cm_deg)
     - at least 55 deg
     - 97.7056 deg
     - ss_3v6_m40
     - loop
     - schematic, sha_core extracted
     - met
   * - pm_cm (loop.pm_cm_deg)
     - at least 55 deg
     - 96.1999 deg
     - ff_3v0_85
     - loop
     - schematic, sha_core extracted
     - met
   * - pm_cm (loop.pm_cm_deg)
     - at least 55 deg
     - 96.4891 deg
     - ss_bcs_3v3_27
     - loop
     - schematic, sha_core extracted
     - met
   * - pm_cm (loop.pm_cm_deg)
     - at least 55 deg
     - 97.5676 deg
     - ff_wcs_3v3_27
     - loop
     - schematic, sha_core extracted
     - met
   * - startup (startup.time_us)
     - at most 5 us
     - 1.126127 us
     - ss_3v6_m40
     - startup
     - schematic, sha_core extracted
     - met
   * - startup (startup.time_us)
     - at most 5 us
     - 1.226271 us
     - ff_3v0_85
     - startup
     - schematic, sha_core extracted
     - met
   * - startup (startup.time_us)
     - at most 5 us
     - 1.176288 us
     - ss_bcs_3v3_27
     - startup
     - schematic, sha_core extracted
     - met
   * - startup (startup.time_us)
     - at most 5 us
     - 1.176098 us
     - ff_wcs_3v3_27
     - startup
     - schematic, sha_core extracted
     - met
   * - kept_load (sine.kept_error_mv)
     - at most 20 mV
     - 4.93604 mV
     - ss_3v6_m40
     - sine
     - schematic, sha_core extracted
     - met
   * - kept_load (sine.kept_error_mv)
     - at most 20 mV
     - 11.05893 mV
     - ff_3v0_85
     - sine
     - schematic, sha_core extracted
     - met
   * - kept_load (sine.kept_error_mv)
     - at most 20 mV
     - 8.602448 mV
     - ss_bcs_3v3_27
     - sine
     - schematic, sha_core extracted
     - met
   * - kept_load (sine.kept_error_mv)
     - at most 20 mV
     - 8.44751 mV
     - ff_wcs_3v3_27
     - sine
     - schematic, sha_core extracted
     - met
   * - sine_settle_in (sine.cm_error_mv)
     - -10 to 10 mV
     - -5.916027 mV
     - ss_3v6_m40
     - sine
     - schematic, sha_core extracted
     - met
   * - sine_settle_in (sine.cm_error_mv)
     - -10 to 10 mV
     - 4.004882 mV
     - ff_3v0_85
     - sine
     - schematic, sha_core extracted
     - met
   * - sine_settle_in (sine.cm_error_mv)
     - -10 to 10 mV
     - -2.079278 mV
     - ss_bcs_3v3_27
     - sine
     - schematic, sha_core extracted
     - met
   * - sine_settle_in (sine.cm_error_mv)
     - -10 to 10 mV
     - -0.8535613 mV
     - ff_wcs_3v3_27
     - sine
     - schematic, sha_core extracted
     - met
   * - thd (sine.thd_dbc)
     - at most -66 dBc
     - -75.93284 dBc
     - ss_3v6_m40
     - sine
     - schematic, sha_core extracted
     - met
   * - thd (sine.thd_dbc)
     - at most -66 dBc
     - -76.72058 dBc
     - ff_3v0_85
     - sine
     - schematic, sha_core extracted
     - met
   * - thd (sine.thd_dbc)
     - at most -66 dBc
     - -80.97508 dBc
     - ss_bcs_3v3_27
     - sine
     - schematic, sha_core extracted
     - met
   * - thd (sine.thd_dbc)
     - at most -66 dBc
     - -91.78982 dBc
     - ff_wcs_3v3_27
     - sine
     - schematic, sha_core extracted
     - met
   * - gain_tt (sine.gain_db)
     - -0.1 to 0.1 dB
     - -0.01990138 dB
     - ss_3v6_m40
     - sine
     - schematic, sha_core extracted
     - met
   * - gain_tt (sine.gain_db)
     - -0.1 to 0.1 dB
     - -0.03844304 dB
     - ff_3v0_85
     - sine
     - schematic, sha_core extracted
     - met
   * - gain_tt (sine.gain_db)
     - -0.1 to 0.1 dB
     - -0.03020346 dB
     - ss_bcs_3v3_27
     - sine
     - schematic, sha_core extracted
     - met
   * - gain_tt (sine.gain_db)
     - -0.1 to 0.1 dB
     - -0.02747466 dB
     - ff_wcs_3v3_27
     - sine
     - schematic, sha_core extracted
     - met
   * - gain (sine.gain_db)
     - -0.1 to 0.1 dB
     - -0.01990138 dB
     - ss_3v6_m40
     - sine
     - schematic, sha_core extracted
     - met
   * - gain (sine.gain_db)
     - -0.1 to 0.1 dB
     - -0.03844304 dB
     - ff_3v0_85
     - sine
     - schematic, sha_core extracted
     - met
   * - gain (sine.gain_db)
     - -0.1 to 0.1 dB
     - -0.03020346 dB
     - ss_bcs_3v3_27
     - sine
     - schematic, sha_core extracted
     - met
   * - gain (sine.gain_db)
     - -0.1 to 0.1 dB
     - -0.02747466 dB
     - ff_wcs_3v3_27
     - sine
     - schematic, sha_core extracted
     - met
   * - idd (sine.idd_ma)
     - at most 4 mA
     - 3.300097 mA
     - ss_3v6_m40
     - sine
     - schematic, sha_core extracted
     - met
   * - idd (sine.idd_ma)
     - at most 4 mA
     - 3.258536 mA
     - ff_3v0_85
     - sine
     - schematic, sha_core extracted
     - met
   * - idd (sine.idd_ma)
     - at most 4 mA
     - 3.262739 mA
     - ss_bcs_3v3_27
     - sine
     - schematic, sha_core extracted
     - met
   * - idd (sine.idd_ma)
     - at most 4 mA
     - 3.303524 mA
     - ff_wcs_3v3_27
     - sine
     - schematic, sha_core extracted
     - met
