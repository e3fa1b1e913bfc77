============================
rousha next-stage hand-over
============================

The next stage keeps the charge on its sampling-node plates, frozen
when p1n opens them, and the sine, sine_se and settle benches read it
across its capacitors halfway between the end of the p1n edge and the
start of the p1d edge. ``benches/handover.py`` (``make handover``,
outside CI) ran the sine deck as it is and once more with an RC of
455 ohm and 1 pF on the next stage's p1d and p1db gate
lines, which slows their edges to about 1 ns, at the four corners
(sha_core extracted, bias and clkgen as schematics). A reading that
holds the frozen charge alone does not move, because the slowed
input switches open later and only their own charge changes.

The results are listed in the following table. The largest move is
that of any of the 128 kept samples between the two runs.

.. list-table::
   :header-rows: 1
   :widths: 12 14 12 16 16 10 10

   * - corner
     - p1d fall 10-90 %, ns
     - window, ps
     - thd, dBc
     - gain, dB
     - largest move, uV
     - reading
   * - tt
     - 0.16 / 1.67
     - 369 / 508
     - -95.27 / -95.43
     - -0.0298 / -0.0297
     - 38.6
     - moved
   * - ss_3v0_m40
     - 0.16 / 1.63
     - 360 / 510
     - -88.79 / -88.40
     - -0.0261 / -0.0263
     - 72.9
     - moved
   * - ss_3v0_85
     - 0.21 / 1.95
     - 499 / 678
     - -89.90 / -88.10
     - -0.0269 / -0.0271
     - 63.5
     - moved
   * - ff_3v6_85
     - 0.16 / 1.70
     - 371 / 507
     - -87.24 / -87.71
     - -0.0325 / -0.0322
     - 51.0
     - moved

Each pair gives the run as it is, then the run with p1d slowed. A
reading counts as unchanged when no kept sample moves by 10 uV or
more, a twentieth of an LSB at 12 bits.
