=======================
rousha clock duty cycle
=======================

The clock is high in hold. The sine, settle and clock benches were run
by ``sweeps/duty.py`` (``make duty``, outside CI) with the clock high
for 22.5 ns and 27.5 ns of its 50 ns period (45 % and 55 %), at
ss_3v0_85 and ff_3v6_85, with sha_core extracted and bias and clkgen
as schematics. Rows judged over mismatch samples were not run.
67 of 68 figures met their rows.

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
     - -0.02868763 dB
     - ff_3v6_85, 45 %
     - sine
     - met
   * - gain (sine.gain_db)
     - -0.1 to 0.1 dB
     - -0.02865724 dB
     - ff_3v6_85, 55 %
     - sine
     - met
   * - gain (sine.gain_db)
     - -0.1 to 0.1 dB
     - -0.03401317 dB
     - ss_3v0_85, 45 %
     - sine
     - met
   * - gain (sine.gain_db)
     - -0.1 to 0.1 dB
     - -0.03253741 dB
     - ss_3v0_85, 55 %
     - sine
     - met
   * - gain_tt (sine.gain_db)
     - -0.1 to 0.1 dB
     - -0.02868763 dB
     - ff_3v6_85, 45 %
     - sine
     - met
   * - gain_tt (sine.gain_db)
     - -0.1 to 0.1 dB
     - -0.02865724 dB
     - ff_3v6_85, 55 %
     - sine
     - met
   * - gain_tt (sine.gain_db)
     - -0.1 to 0.1 dB
     - -0.03401317 dB
     - ss_3v0_85, 45 %
     - sine
     - met
   * - gain_tt (sine.gain_db)
     - -0.1 to 0.1 dB
     - -0.03253741 dB
     - ss_3v0_85, 55 %
     - sine
     - met
   * - idd (sine.idd_ma)
     - at most 4 mA
     - 3.368341 mA
     - ff_3v6_85, 45 %
     - sine
     - met
   * - idd (sine.idd_ma)
     - at most 4 mA
     - 3.368346 mA
     - ff_3v6_85, 55 %
     - sine
     - met
   * - idd (sine.idd_ma)
     - at most 4 mA
     - 3.218942 mA
     - ss_3v0_85, 45 %
     - sine
     - met
   * - idd (sine.idd_ma)
     - at most 4 mA
     - 3.218944 mA
     - ss_3v0_85, 55 %
     - sine
     - met
   * - kept_load (sine.kept_error_mv)
     - at most 20 mV
     - 9.155145 mV
     - ff_3v6_85, 45 %
     - sine
     - met
   * - kept_load (sine.kept_error_mv)
     - at most 20 mV
     - 9.154737 mV
     - ff_3v6_85, 55 %
     - sine
     - met
   * - kept_load (sine.kept_error_mv)
     - at most 20 mV
     - 7.693225 mV
     - ss_3v0_85, 45 %
     - sine
     - met
   * - kept_load (sine.kept_error_mv)
     - at most 20 mV
     - 7.801781 mV
     - ss_3v0_85, 55 %
     - sine
     - met
   * - sine_settle_in (sine.cm_error_mv)
     - -10 to 10 mV
     - -3.462743 mV
     - ff_3v6_85, 45 %
     - sine
     - met
   * - sine_settle_in (sine.cm_error_mv)
     - -10 to 10 mV
     - -3.4382 mV
     - ff_3v6_85, 55 %
     - sine
     - met
   * - sine_settle_in (sine.cm_error_mv)
     - -10 to 10 mV
     - 1.742701 mV
     - ss_3v0_85, 45 %
     - sine
     - met
   * - sine_settle_in (sine.cm_error_mv)
     - -10 to 10 mV
     - 2.011484 mV
     - ss_3v0_85, 55 %
     - sine
     - met
   * - thd (sine.thd_dbc)
     - at most -66 dBc
     - -83.50475 dBc
     - ff_3v6_85, 45 %
     - sine
     - met
   * - thd (sine.thd_dbc)
     - at most -66 dBc
     - -83.52232 dBc
     - ff_3v6_85, 55 %
     - sine
     - met
   * - thd (sine.thd_dbc)
     - at most -66 dBc
     - -84.93783 dBc
     - ss_3v0_85, 45 %
     - sine
     - met
   * - thd (sine.thd_dbc)
     - at most -66 dBc
     - -86.33038 dBc
     - ss_3v0_85, 55 %
     - sine
     - met
   * - kept_load_settle (settle.kept_error_mv)
     - at most 20 mV
     - 9.0912 mV
     - ff_3v6_85, 45 %
     - settle
     - met
   * - kept_load_settle (settle.kept_error_mv)
     - at most 20 mV
     - 9.106 mV
     - ff_3v6_85, 55 %
     - settle
     - met
   * - kept_load_settle (settle.kept_error_mv)
     - at most 20 mV
     - 7.2098 mV
     - ss_3v0_85, 45 %
     - settle
     - met
   * - kept_load_settle (settle.kept_error_mv)
     - at most 20 mV
     - 7.6959 mV
     - ss_3v0_85, 55 %
     - settle
     - met
   * - settle (settle.error_pct_fs)
     - at most 0.05 % FS
     - 0.00158 % FS
     - ff_3v6_85, 45 %
     - settle
     - met
   * - settle (settle.error_pct_fs)
     - at most 0.05 % FS
     - 0.00088 % FS
     - ff_3v6_85, 55 %
     - settle
     - met
   * - settle (settle.error_pct_fs)
     - at most 0.05 % FS
     - 0.0394 % FS
     - ss_3v0_85, 45 %
     - settle
     - met
   * - settle (settle.error_pct_fs)
     - at most 0.05 % FS
     - 0.0098 % FS
     - ss_3v0_85, 55 %
     - settle
     - met
   * - settle_margin (settle.error_pct_fs)
     - at most 0.025 % FS
     - 0.00158 % FS
     - ff_3v6_85, 45 %
     - settle
     - met
   * - settle_margin (settle.error_pct_fs)
     - at most 0.025 % FS
     - 0.00088 % FS
     - ff_3v6_85, 55 %
     - settle
     - met
   * - settle_margin (settle.error_pct_fs)
     - at most 0.025 % FS
     - 0.0394 % FS
     - ss_3v0_85, 45 %
     - settle
     - missed
   * - settle_margin (settle.error_pct_fs)
     - at most 0.025 % FS
     - 0.0098 % FS
     - ss_3v0_85, 55 %
     - settle
     - met
   * - clock_nonoverlap (clock.nonoverlap_ns)
     - at least 0.5 ns
     - 0.6769 ns
     - ff_3v6_85, 45 %
     - clock
     - met
   * - clock_nonoverlap (clock.nonoverlap_ns)
     - at least 0.5 ns
     - 0.6768 ns
     - ff_3v6_85, 55 %
     - clock
     - met
   * - clock_nonoverlap (clock.nonoverlap_ns)
     - at least 0.5 ns
     - 0.9845 ns
     - ss_3v0_85, 45 %
     - clock
     - met
   * - clock_nonoverlap (clock.nonoverlap_ns)
     - at least 0.5 ns
     - 0.9844 ns
     - ss_3v0_85, 55 %
     - clock
     - met
   * - clock_p1d_advance (clock.p1d_advance_gates)
     - at least 2 gate delays
     - 3.65479 gate delays
     - ff_3v6_85, 45 %
     - clock
     - met
   * - clock_p1d_advance (clock.p1d_advance_gates)
     - at least 2 gate delays
     - 3.65974 gate delays
     - ff_3v6_85, 55 %
     - clock
     - met
   * - clock_p1d_advance (clock.p1d_advance_gates)
     - at least 2 gate delays
     - 3.61164 gate delays
     - ss_3v0_85, 45 %
     - clock
     - met
   * - clock_p1d_advance (clock.p1d_advance_gates)
     - at least 2 gate delays
     - 3.61525 gate delays
     - ss_3v0_85, 55 %
     - clock
     - met
   * - clock_p1n_advance (clock.p1n_advance_gates)
     - at least 2 gate delays
     - 4.82188 gate delays
     - ff_3v6_85, 45 %
     - clock
     - met
   * - clock_p1n_advance (clock.p1n_advance_gates)
     - at least 2 gate delays
     - 4.82732 gate delays
     - ff_3v6_85, 55 %
     - clock
     - met
   * - clock_p1n_advance (clock.p1n_advance_gates)
     - at least 2 gate delays
     - 4.80252 gate delays
     - ss_3v0_85, 45 %
     - clock
     - met
   * - clock_p1n_advance (clock.p1n_advance_gates)
     - at least 2 gate delays
     - 4.80732 gate delays
     - ss_3v0_85, 55 %
     - clock
     - met
   * - clock_p2e_advance (clock.p2e_advance_gates)
     - at least 2 gate delays
     - 3.52587 gate delays
     - ff_3v6_85, 45 %
     - clock
     - met
   * - clock_p2e_advance (clock.p2e_advance_gates)
     - at least 2 gate delays
     - 3.52567 gate delays
     - ff_3v6_85, 55 %
     - clock
     - met
   * - clock_p2e_advance (clock.p2e_advance_gates)
     - at least 2 gate delays
     - 3.76471 gate delays
     - ss_3v0_85, 45 %
     - clock
     - met
   * - clock_p2e_advance (clock.p2e_advance_gates)
     - at least 2 gate delays
     - 3.76291 gate delays
     - ss_3v0_85, 55 %
     - clock
     - met
   * - clock_skew_p1 (clock.skew_p1_ps)
     - at most 20 ps
     - 8.3 ps
     - ff_3v6_85, 45 %
     - clock
     - met
   * - clock_skew_p1 (clock.skew_p1_ps)
     - at most 20 ps
     - 9.3 ps
     - ff_3v6_85, 55 %
     - clock
     - met
   * - clock_skew_p1 (clock.skew_p1_ps)
     - at most 20 ps
     - 9.3 ps
     - ss_3v0_85, 45 %
     - clock
     - met
   * - clock_skew_p1 (clock.skew_p1_ps)
     - at most 20 ps
     - 7.8 ps
     - ss_3v0_85, 55 %
     - clock
     - met
   * - clock_skew_p1d (clock.skew_p1d_ps)
     - at most 20 ps
     - 9.7 ps
     - ff_3v6_85, 45 %
     - clock
     - met
   * - clock_skew_p1d (clock.skew_p1d_ps)
     - at most 20 ps
     - 10.6 ps
     - ff_3v6_85, 55 %
     - clock
     - met
   * - clock_skew_p1d (clock.skew_p1d_ps)
     - at most 20 ps
     - 5.5 ps
     - ss_3v0_85, 45 %
     - clock
     - met
   * - clock_skew_p1d (clock.skew_p1d_ps)
     - at most 20 ps
     - 5.5 ps
     - ss_3v0_85, 55 %
     - clock
     - met
   * - clock_skew_p1n (clock.skew_p1n_ps)
     - at most 20 ps
     - 12.3 ps
     - ff_3v6_85, 45 %
     - clock
     - met
   * - clock_skew_p1n (clock.skew_p1n_ps)
     - at most 20 ps
     - 12.3 ps
     - ff_3v6_85, 55 %
     - clock
     - met
   * - clock_skew_p1n (clock.skew_p1n_ps)
     - at most 20 ps
     - 8.7 ps
     - ss_3v0_85, 45 %
     - clock
     - met
   * - clock_skew_p1n (clock.skew_p1n_ps)
     - at most 20 ps
     - 8.7 ps
     - ss_3v0_85, 55 %
     - clock
     - met
   * - clock_skew_p2 (clock.skew_p2_ps)
     - at most 20 ps
     - 9.1 ps
     - ff_3v6_85, 45 %
     - clock
     - met
   * - clock_skew_p2 (clock.skew_p2_ps)
     - at most 20 ps
     - 9.0 ps
     - ff_3v6_85, 55 %
     - clock
     - met
   * - clock_skew_p2 (clock.skew_p2_ps)
     - at most 20 ps
     - 14.8 ps
     - ss_3v0_85, 45 %
     - clock
     - met
   * - clock_skew_p2 (clock.skew_p2_ps)
     - at most 20 ps
     - 14.8 ps
     - ss_3v0_85, 55 %
     - clock
     - met
