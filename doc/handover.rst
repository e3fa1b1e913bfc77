============================
rousha next-stage hand-over
============================

The next stage keeps the charge on its sampling-node plates, frozen
when p1n opens them, and the sine, sine_se and settle benches read it
across its capacitors halfway between the end of the p1n edge and the
start of the p1d edge. ``sweeps/handover.py`` (``make handover``,
outside CI) ran the sine deck and once more with an RC of
455 ohm and 1 pF on the next stage's p1d and p1db gate
lines, which slows their edges to the 10-90 % times in the table, at the
four corners (sha_core extracted, bias and clkgen as schematics). Both
runs use reltol 3e-4 in place of the bench's 1e-3, because at 1e-3
single kept samples move by up to 88 uV between tolerances. A reading that
holds the frozen charge alone does not move, because the slowed
input switches open later and only their own charge changes.
The runs were made on commit 2a30b74 (make handover names the commit it ran on).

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
     - 0.15 / 1.61
     - 374 / 514
     - -97.56 / -97.16
     - -0.0293 / -0.0291
     - 32.6
     - moved
   * - ss_3v0_m40
     - 0.15 / 1.57
     - 366 / 516
     - -88.60 / -88.37
     - -0.0252 / -0.0254
     - 46.3
     - moved
   * - ss_3v0_85
     - 0.19 / 1.86
     - 506 / 683
     - -89.67 / -88.55
     - -0.0263 / -0.0265
     - 38.6
     - moved
   * - ff_3v6_85
     - 0.15 / 1.64
     - 373 / 509
     - -87.31 / -87.60
     - -0.0324 / -0.0319
     - 59.0
     - moved

Each pair gives the run with the bench's p1d, then the run with p1d
slowed. A reading counts as unchanged when no kept sample moves by
20 uV or more, a twentieth of an LSB at 12 bits and about the
spread between reltol 3e-4 and 1e-4 (13 uV at tt).
