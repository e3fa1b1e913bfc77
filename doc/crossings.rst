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

The table holds the clock and ron benches. The loop, startup and sine
benches were not run for it. Each figure is judged against the limit of
its row in the configuration. Rows judged over mismatch samples are not
run at the crossings. A bench that failed is listed with the failure,
row by row.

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
     - 3.39771 gate delays
     - ss_3v6_m40
     - clock
     - schematic, sha_core extracted
     - met
   * - clock_p2e_advance (clock.p2e_advance_gates)
     - at least 2 gate delays
     - 3.13175 gate delays
     - ff_3v0_85
     - clock
     - schematic, sha_core extracted
     - met
   * - clock_p2e_advance (clock.p2e_advance_gates)
     - at least 2 gate delays
     - 3.31172 gate delays
     - ss_bcs_3v3_27
     - clock
     - schematic, sha_core extracted
     - met
   * - clock_p2e_advance (clock.p2e_advance_gates)
     - at least 2 gate delays
     - 3.17744 gate delays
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
     - 4.7869 gate delays
     - ff_3v0_85
     - clock
     - schematic, sha_core extracted
     - met
   * - clock_p1n_advance (clock.p1n_advance_gates)
     - at least 2 gate delays
     - 4.93781 gate delays
     - ss_bcs_3v3_27
     - clock
     - schematic, sha_core extracted
     - met
   * - clock_p1n_advance (clock.p1n_advance_gates)
     - at least 2 gate delays
     - 4.92985 gate delays
     - ff_wcs_3v3_27
     - clock
     - schematic, sha_core extracted
     - met
   * - clock_skew_p2 (clock.skew_p2_ps)
     - at most 20 ps
     - 20.3 ps
     - ss_3v6_m40
     - clock
     - schematic, sha_core extracted
     - missed
   * - clock_skew_p2 (clock.skew_p2_ps)
     - at most 20 ps
     - 9.9 ps
     - ff_3v0_85
     - clock
     - schematic, sha_core extracted
     - met
   * - clock_skew_p2 (clock.skew_p2_ps)
     - at most 20 ps
     - 5.8 ps
     - ss_bcs_3v3_27
     - clock
     - schematic, sha_core extracted
     - met
   * - clock_skew_p2 (clock.skew_p2_ps)
     - at most 20 ps
     - 5.7 ps
     - ff_wcs_3v3_27
     - clock
     - schematic, sha_core extracted
     - met
   * - clock_skew_p1 (clock.skew_p1_ps)
     - at most 20 ps
     - 13.4 ps
     - ss_3v6_m40
     - clock
     - schematic, sha_core extracted
     - met
   * - clock_skew_p1 (clock.skew_p1_ps)
     - at most 20 ps
     - 5.6 ps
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
   * - clock_nonoverlap (clock.nonoverlap_ns)
     - at least 0.5 ns
     - 0.6722 ns
     - ss_3v6_m40
     - clock
     - schematic, sha_core extracted
     - met
   * - clock_nonoverlap (clock.nonoverlap_ns)
     - at least 0.5 ns
     - 0.7956 ns
     - ff_3v0_85
     - clock
     - schematic, sha_core extracted
     - met
   * - clock_nonoverlap (clock.nonoverlap_ns)
     - at least 0.5 ns
     - 0.8124 ns
     - ss_bcs_3v3_27
     - clock
     - schematic, sha_core extracted
     - met
   * - clock_nonoverlap (clock.nonoverlap_ns)
     - at least 0.5 ns
     - 0.6446 ns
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
