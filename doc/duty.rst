=======================
rousha clock duty cycle
=======================

The clock is high in hold. The sine, settle and clock benches were run
by ``sweeps/duty.py`` (``make duty``, outside CI) with the clock's flat
top at 22.5 ns and 27.5 ns, which with its 0.5 ns edges is a high time
of 23.0 ns and 28.0 ns between its 50 % points (46 % and 56 % of the
50 ns period), at ss_3v0_85 and ff_3v6_85, with sha_core extracted and
bias and clkgen as schematics. Every other bench runs at 50 % (25.0 ns
between the 50 % points). Rows judged over mismatch samples were not
run. With a 45 % high time (22.5 ns between the 50 % points, a 22.0 ns
flat top) the settle row fails at ss_3v0_85.

At both high times the settle bench's tenfold-hold reference keeps the
nominal 25.0 ns low time, so the measured sample and its reference are
not sampled for the same time, and the settle figures below are not
the settling of one sample. The figures of the own settling margin of
half the limit (settle_margin) are withdrawn for that reason.
72 of 72 figures met their rows, and 4 were withdrawn.

The results are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 24 14 12 18 8 14

   * - figure
     - limit
     - value
     - corner and high time
     - bench
     - status
   * - gain (sine.gain_db)
     - -0.1 to 0.1 dB
     - -0.02577158 dB
     - ff_3v6_85, 46 %
     - sine
     - met
   * - gain (sine.gain_db)
     - -0.1 to 0.1 dB
     - -0.02574821 dB
     - ff_3v6_85, 56 %
     - sine
     - met
   * - gain (sine.gain_db)
     - -0.1 to 0.1 dB
     - -0.0219505 dB
     - ss_3v0_85, 46 %
     - sine
     - met
   * - gain (sine.gain_db)
     - -0.1 to 0.1 dB
     - -0.0187178 dB
     - ss_3v0_85, 56 %
     - sine
     - met
   * - gain_tt (sine.gain_db)
     - -0.1 to 0.1 dB
     - -0.02577158 dB
     - ff_3v6_85, 46 %
     - sine
     - met
   * - gain_tt (sine.gain_db)
     - -0.1 to 0.1 dB
     - -0.02574821 dB
     - ff_3v6_85, 56 %
     - sine
     - met
   * - gain_tt (sine.gain_db)
     - -0.1 to 0.1 dB
     - -0.0219505 dB
     - ss_3v0_85, 46 %
     - sine
     - met
   * - gain_tt (sine.gain_db)
     - -0.1 to 0.1 dB
     - -0.0187178 dB
     - ss_3v0_85, 56 %
     - sine
     - met
   * - idd (sine.idd_ma)
     - at most 4 mA
     - 3.990694 mA
     - ff_3v6_85, 46 %
     - sine
     - met
   * - idd (sine.idd_ma)
     - at most 4 mA
     - 3.990696 mA
     - ff_3v6_85, 56 %
     - sine
     - met
   * - idd (sine.idd_ma)
     - at most 4 mA
     - 3.786292 mA
     - ss_3v0_85, 46 %
     - sine
     - met
   * - idd (sine.idd_ma)
     - at most 4 mA
     - 3.786295 mA
     - ss_3v0_85, 56 %
     - sine
     - met
   * - kept_load (sine.kept_error_mv)
     - at most 3 mV
     - 0.4622219 mV
     - ff_3v6_85, 46 %
     - sine
     - met
   * - kept_load (sine.kept_error_mv)
     - at most 3 mV
     - 0.4617983 mV
     - ff_3v6_85, 56 %
     - sine
     - met
   * - kept_load (sine.kept_error_mv)
     - at most 3 mV
     - 0.6031679 mV
     - ss_3v0_85, 46 %
     - sine
     - met
   * - kept_load (sine.kept_error_mv)
     - at most 3 mV
     - 0.6513569 mV
     - ss_3v0_85, 56 %
     - sine
     - met
   * - sine_settle_in (sine.cm_error_mv)
     - -10 to 10 mV
     - -4.348003 mV
     - ff_3v6_85, 46 %
     - sine
     - met
   * - sine_settle_in (sine.cm_error_mv)
     - -10 to 10 mV
     - -4.194513 mV
     - ff_3v6_85, 56 %
     - sine
     - met
   * - sine_settle_in (sine.cm_error_mv)
     - -10 to 10 mV
     - 1.723716 mV
     - ss_3v0_85, 46 %
     - sine
     - met
   * - sine_settle_in (sine.cm_error_mv)
     - -10 to 10 mV
     - 2.106084 mV
     - ss_3v0_85, 56 %
     - sine
     - met
   * - thd (sine.thd_dbc)
     - at most -66 dBc
     - -88.19559 dBc
     - ff_3v6_85, 46 %
     - sine
     - met
   * - thd (sine.thd_dbc)
     - at most -66 dBc
     - -88.21868 dBc
     - ff_3v6_85, 56 %
     - sine
     - met
   * - thd (sine.thd_dbc)
     - at most -66 dBc
     - -89.08719 dBc
     - ss_3v0_85, 46 %
     - sine
     - met
   * - thd (sine.thd_dbc)
     - at most -66 dBc
     - -89.29899 dBc
     - ss_3v0_85, 56 %
     - sine
     - met
   * - kept_load_settle (settle.kept_error_mv)
     - at most 3 mV
     - 0.427 mV
     - ff_3v6_85, 46 %
     - settle
     - met
   * - kept_load_settle (settle.kept_error_mv)
     - at most 3 mV
     - 0.426 mV
     - ff_3v6_85, 56 %
     - settle
     - met
   * - kept_load_settle (settle.kept_error_mv)
     - at most 3 mV
     - 0.539 mV
     - ss_3v0_85, 46 %
     - settle
     - met
   * - kept_load_settle (settle.kept_error_mv)
     - at most 3 mV
     - 0.752 mV
     - ss_3v0_85, 56 %
     - settle
     - met
   * - settle (settle.error_pct_fs)
     - at most 0.05 % FS
     - 0.00115 % FS
     - ff_3v6_85, 46 %
     - settle
     - met
   * - settle (settle.error_pct_fs)
     - at most 0.05 % FS
     - 0.00075 % FS
     - ff_3v6_85, 56 %
     - settle
     - met
   * - settle (settle.error_pct_fs)
     - at most 0.05 % FS
     - 0.03242 % FS
     - ss_3v0_85, 46 %
     - settle
     - met
   * - settle (settle.error_pct_fs)
     - at most 0.05 % FS
     - 0.04782 % FS
     - ss_3v0_85, 56 %
     - settle
     - met
   * - settle_first_step (settle.first_step_v)
     - at least 0.72 V
     - 0.804512 V
     - ff_3v6_85, 46 %
     - settle
     - met
   * - settle_first_step (settle.first_step_v)
     - at least 0.72 V
     - 0.804562 V
     - ff_3v6_85, 56 %
     - settle
     - met
   * - settle_first_step (settle.first_step_v)
     - at least 0.72 V
     - 0.784909 V
     - ss_3v0_85, 46 %
     - settle
     - met
   * - settle_first_step (settle.first_step_v)
     - at least 0.72 V
     - 0.785549 V
     - ss_3v0_85, 56 %
     - settle
     - met
   * - settle_margin (settle.error_pct_fs)
     - at most 0.025 % FS
     - withdrawn
     - ff_3v6_85, 46 %
     - settle
     - withdrawn
   * - settle_margin (settle.error_pct_fs)
     - at most 0.025 % FS
     - withdrawn
     - ff_3v6_85, 56 %
     - settle
     - withdrawn
   * - settle_margin (settle.error_pct_fs)
     - at most 0.025 % FS
     - withdrawn
     - ss_3v0_85, 46 %
     - settle
     - withdrawn
   * - settle_margin (settle.error_pct_fs)
     - at most 0.025 % FS
     - withdrawn
     - ss_3v0_85, 56 %
     - settle
     - withdrawn
   * - settle_op_cm (settle.op_cm_error_mv)
     - -20 to 20 mV
     - 0.101214 mV
     - ff_3v6_85, 46 %
     - settle
     - met
   * - settle_op_cm (settle.op_cm_error_mv)
     - -20 to 20 mV
     - 0.101214 mV
     - ff_3v6_85, 56 %
     - settle
     - met
   * - settle_op_cm (settle.op_cm_error_mv)
     - -20 to 20 mV
     - -0.0144862 mV
     - ss_3v0_85, 46 %
     - settle
     - met
   * - settle_op_cm (settle.op_cm_error_mv)
     - -20 to 20 mV
     - -0.0144862 mV
     - ss_3v0_85, 56 %
     - settle
     - met
   * - clock_nonoverlap (clock.nonoverlap_ns)
     - at least 0.5 ns
     - 0.9364 ns
     - ff_3v6_85, 46 %
     - clock
     - met
   * - clock_nonoverlap (clock.nonoverlap_ns)
     - at least 0.5 ns
     - 0.9364 ns
     - ff_3v6_85, 56 %
     - clock
     - met
   * - clock_nonoverlap (clock.nonoverlap_ns)
     - at least 0.5 ns
     - 1.3875 ns
     - ss_3v0_85, 46 %
     - clock
     - met
   * - clock_nonoverlap (clock.nonoverlap_ns)
     - at least 0.5 ns
     - 1.3875 ns
     - ss_3v0_85, 56 %
     - clock
     - met
   * - clock_p1d_advance (clock.p1d_advance_gates)
     - at least 2 gate delays
     - 4.07553 gate delays
     - ff_3v6_85, 46 %
     - clock
     - met
   * - clock_p1d_advance (clock.p1d_advance_gates)
     - at least 2 gate delays
     - 4.07542 gate delays
     - ff_3v6_85, 56 %
     - clock
     - met
   * - clock_p1d_advance (clock.p1d_advance_gates)
     - at least 2 gate delays
     - 4.00005 gate delays
     - ss_3v0_85, 46 %
     - clock
     - met
   * - clock_p1d_advance (clock.p1d_advance_gates)
     - at least 2 gate delays
     - 4.0009 gate delays
     - ss_3v0_85, 56 %
     - clock
     - met
   * - clock_p1n_advance (clock.p1n_advance_gates)
     - at least 2 gate delays
     - 5.13941 gate delays
     - ff_3v6_85, 46 %
     - clock
     - met
   * - clock_p1n_advance (clock.p1n_advance_gates)
     - at least 2 gate delays
     - 5.13897 gate delays
     - ff_3v6_85, 56 %
     - clock
     - met
   * - clock_p1n_advance (clock.p1n_advance_gates)
     - at least 2 gate delays
     - 5.08797 gate delays
     - ss_3v0_85, 46 %
     - clock
     - met
   * - clock_p1n_advance (clock.p1n_advance_gates)
     - at least 2 gate delays
     - 5.08905 gate delays
     - ss_3v0_85, 56 %
     - clock
     - met
   * - clock_p2e_advance (clock.p2e_advance_gates)
     - at least 2 gate delays
     - 3.6449 gate delays
     - ff_3v6_85, 46 %
     - clock
     - met
   * - clock_p2e_advance (clock.p2e_advance_gates)
     - at least 2 gate delays
     - 3.64324 gate delays
     - ff_3v6_85, 56 %
     - clock
     - met
   * - clock_p2e_advance (clock.p2e_advance_gates)
     - at least 2 gate delays
     - 3.7495 gate delays
     - ss_3v0_85, 46 %
     - clock
     - met
   * - clock_p2e_advance (clock.p2e_advance_gates)
     - at least 2 gate delays
     - 3.7503 gate delays
     - ss_3v0_85, 56 %
     - clock
     - met
   * - clock_skew_p1 (clock.skew_p1_ps)
     - at most 20 ps
     - 7.05 ps
     - ff_3v6_85, 46 %
     - clock
     - met
   * - clock_skew_p1 (clock.skew_p1_ps)
     - at most 20 ps
     - 7.04 ps
     - ff_3v6_85, 56 %
     - clock
     - met
   * - clock_skew_p1 (clock.skew_p1_ps)
     - at most 20 ps
     - 12.27 ps
     - ss_3v0_85, 46 %
     - clock
     - met
   * - clock_skew_p1 (clock.skew_p1_ps)
     - at most 20 ps
     - 12.28 ps
     - ss_3v0_85, 56 %
     - clock
     - met
   * - clock_skew_p1d (clock.skew_p1d_ps)
     - at most 20 ps
     - 6.57 ps
     - ff_3v6_85, 46 %
     - clock
     - met
   * - clock_skew_p1d (clock.skew_p1d_ps)
     - at most 20 ps
     - 6.56 ps
     - ff_3v6_85, 56 %
     - clock
     - met
   * - clock_skew_p1d (clock.skew_p1d_ps)
     - at most 20 ps
     - 14.54 ps
     - ss_3v0_85, 46 %
     - clock
     - met
   * - clock_skew_p1d (clock.skew_p1d_ps)
     - at most 20 ps
     - 14.55 ps
     - ss_3v0_85, 56 %
     - clock
     - met
   * - clock_skew_p1n (clock.skew_p1n_ps)
     - at most 20 ps
     - 5.9 ps
     - ff_3v6_85, 46 %
     - clock
     - met
   * - clock_skew_p1n (clock.skew_p1n_ps)
     - at most 20 ps
     - 5.9 ps
     - ff_3v6_85, 56 %
     - clock
     - met
   * - clock_skew_p1n (clock.skew_p1n_ps)
     - at most 20 ps
     - 3.17 ps
     - ss_3v0_85, 46 %
     - clock
     - met
   * - clock_skew_p1n (clock.skew_p1n_ps)
     - at most 20 ps
     - 3.17 ps
     - ss_3v0_85, 56 %
     - clock
     - met
   * - clock_skew_p2 (clock.skew_p2_ps)
     - at most 20 ps
     - 11.15 ps
     - ff_3v6_85, 46 %
     - clock
     - met
   * - clock_skew_p2 (clock.skew_p2_ps)
     - at most 20 ps
     - 11.18 ps
     - ff_3v6_85, 56 %
     - clock
     - met
   * - clock_skew_p2 (clock.skew_p2_ps)
     - at most 20 ps
     - 14.2 ps
     - ss_3v0_85, 46 %
     - clock
     - met
   * - clock_skew_p2 (clock.skew_p2_ps)
     - at most 20 ps
     - 14.2 ps
     - ss_3v0_85, 56 %
     - clock
     - met
