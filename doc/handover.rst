============================
rousha next-stage hand-over
============================

1. Reading the kept charge
==========================

The next stage keeps the charge on its sampling-node plates, frozen
when p1n opens them. After p1d has opened its input switches, the
transfer phase of the bench (benches/transfer.spice) closes each
sampling-node plate onto the virtual ground of an ideal integrator at
vcm and the input plate onto vcm, so that the whole frozen charge,
parasitics included, lands on the integrator's feedback capacitor.
That capacitor is the next stage's own kit capacitor, so the reading
has a gain of one at every corner. The sine, sine_se and settle
benches and the model's step deck read the integrator where the
transfer control starts to open, about 10.6 ns after the p1n edge
at 50 % clock duty. The charge that the p1d switches inject after p1n
has opened stays on the input plates and never reaches the
integrator. The input plate is then driven to vcm plus the kept
value while the sampling-node plate is held on vcm, so that the next
hold meets the previous sample as a pipelined stage leaves it.

2. Slowed p1d
=============

``sweeps/handover.py`` (``make handover``, outside CI) slows p1d's
falling edge and p1db's rising edge, which open the input switches,
and leaves their closing edges as they are. The slowed deck runs on a
copy of clkgen whose p1d driver pulls low through a source resistor
of 3000 ohm and whose p1db driver pulls high through 1800 ohm, so
that the devices which close the switches and hold them closed
while p1n opens are the bench's own. The unslowed deck is the sine
deck as it is. Its numerical floor at a corner is the largest
difference of any of the 128 kept samples between reltol 3e-4 and
1e-4. The reading holds when no kept sample of the slowed deck moves
from the unslowed deck, both at reltol 3e-4, by more than that floor
plus 5 uV. Every run is the sine deck with sha_core extracted and
bias and clkgen as schematics, made on commit
5230ac1 (Datasheet and README: the transfer reading, the clkgen fault's full effect, 4.0 pF units, the core's size).

The edges at the input switches' gates are listed in the following
table. Each pair gives the unslowed deck, then the slowed one, and
the shift is that of the 50 % point of p1d's rise.

.. list-table::
   :header-rows: 1
   :widths: 12 16 16 16 12

   * - corner
     - p1d fall 10-90 %, ns
     - p1db rise 10-90 %, ns
     - p1d rise 10-90 %, ns
     - p1d rise shift, ps
   * - tt
     - 0.15 / 1.23
     - 0.16 / 1.28
     - 0.198 / 0.194
     - 1.7
   * - ss_3v0_m40
     - 0.15 / 1.18
     - 0.18 / 1.33
     - 0.210 / 0.206
     - 3.1
   * - ss_3v0_85
     - 0.19 / 1.25
     - 0.23 / 1.37
     - 0.266 / 0.261
     - 3.0
   * - ff_3v6_85
     - 0.15 / 1.28
     - 0.14 / 1.27
     - 0.191 / 0.187
     - 0.5

The kept records are compared in the following table. THD and gain
of the kept charge are given for the unslowed deck at reltol 3e-4 and
1e-4 and for the slowed deck, and the moves are the largest of any
kept sample.

.. list-table::
   :header-rows: 1
   :widths: 12 22 24 10 10 10 10

   * - corner
     - thd, dBc
     - gain, dB
     - floor, uV
     - largest move, uV
     - limit, uV
     - reading
   * - tt
     - -98.95 / -98.11 / -98.67
     - -0.0231 / -0.0230 / -0.0231
     - 13.9
     - 10.2
     - 18.9
     - holds
   * - ss_3v0_m40
     - -85.65 / -85.57 / -85.70
     - -0.0195 / -0.0194 / -0.0195
     - 25.4
     - 21.3
     - 30.4
     - holds
   * - ss_3v0_85
     - -89.06 / -88.64 / -89.10
     - -0.0201 / -0.0199 / -0.0201
     - 31.7
     - 14.5
     - 36.7
     - holds
   * - ff_3v6_85
     - -87.89 / -88.04 / -87.91
     - -0.0256 / -0.0255 / -0.0256
     - 8.0
     - 3.5
     - 13.0
     - holds
