=======================
rousha design notes
=======================

Each failure met while the circuit and its benches were brought up is
listed with its cause and its fix. Figures name the bench, corner and
netlist kind (schematic) that showed them.

1. Circuit
==========

1.1 Switch terminals in the wrong order
---------------------------------------

The first S1 sweep (ron, tt, schematic) read 655 ohm at 2.0 V and a
negative Cs. The switch lines of sampler.spice and cmfb.spice had been
typed drain, source, gate, bulk, so every gate sat on a signal node. The
lines were reordered to the kit's drain, gate, source, bulk. The sweep
then read 48 ohm to 72 ohm over 1.0 V to 2.0 V at tt.

1.2 Output common mode 45 mV high
---------------------------------

With NMOS-only refresh switches of 1 um and 200 fF / 100 fF capacitors,
the output common mode sat 20 mV high in sampling and 45 mV high at the
end of hold (offset bench run extended to 2 us, tt, schematic). The
sine bench refused its record for a 51 mV common-mode error. The channel
charge of the refresh switches lands on capacitors that float between
phases. A run with the refresh switches removed held the common mode
within 0.3 mV, which pointed there. The switches became 0.5 um NMOS with
1 um PMOS transmission gates on p1, p1b, p2 and p2b, and the sense and
refresh capacitors grew to 400 fF and 200 fF. The error fell to 4 mV in
sampling and 9 mV at the end of hold.

1.3 Gain 0.13 dB high from the next-stage switch
------------------------------------------------

The first sine run at tt gave gain_db = +0.129 against +/-0.1 dB, with
THD -70.2 dBc. A DC input held 0.999 of its value, so the circuit's own
gain was right. Tracing one hold phase showed the output jump by 15 mV
just as p1n fell. The next-stage switch (10 um NMOS, 22 um PMOS) dumps
channel charge on the output at the sampling edge, and the NMOS and PMOS
shares follow the signal level, so the kick scales with the signal. The
switch was cut to 3 um and 7 um, which still tracks 2 pF in about 1 ns.
The kick at full scale fell to about 5 mV.

1.4 Op-amp budgets not met in the first cut
--------------------------------------------

From the op-amp block runs (benches/ota_ac.sp and scratch loop decks,
schematic): the hold-loop crossover was 76.5 MHz at tt and 68.4 MHz at
ss_3v0_85 against 80 MHz, because the input capacitance (0.674 pF) pulls
the feedback factor down. The tail was kept at 1.12 mA, over the 1.0 mA
budget, to hold crossover and slew. The whole-circuit loop bench reads a
hold feedback factor of 0.373 at tt, lower than the 0.45 planned, so the
summing-node parasitic is above its 0.8 pF budget.

2. Benches and simulator
========================

2.1 Whole-circuit .op did not converge
--------------------------------------

With the clock generator in the circuit, the .op at the start of the
sampling phase failed in gmin and source stepping (offset, tt,
schematic). The next-stage capacitors float while p1n is low. ngspice's
rshunt of 1 TOhm made the .op converge, but it also moved the trimmed
cmfb level by 3 mV, and 10 GOhm moved it by 0.3 V, so it was dropped.
The next-stage capacitors now get noiseless 1 GOhm ties to vcm in
benches/next_stage.spice.

2.2 Bisection over the full range failed
----------------------------------------

A plain bisection of the cmfb tie from 0 V to vdd ran .op at tie levels
that rail the outputs, and some of those failed to converge (hold at tt,
a tie of 1.06992 V). A failed .op left the old vectors in place, so the
search went on with a stale error. The tie is now bracketed by DC sweeps
(5 mV, then 20 uV, then 0.1 uV steps, each one continuing from the last
solution), and the result is checked by one .op. The coarse sweep runs
from 1.6 V down to 0.8 V, because below about 0.7 V the outputs rail high
and the .op fails.

2.3 Vectors lost between analyses
---------------------------------

In the ron and settle benches, values held in control-section vectors
disappeared after the next analysis, because ngspice keeps a vector in
the plot that was current when it was made. A parameter passed with
.csparam under the node's own name (vcm) was shadowed by the node voltage
in the AC plot. Values now pass between analyses as control variables,
and the .csparam names differ from node names.

2.4 Clock generator
-------------------

From the clkgen block runs (benches/clock.sp with capacitor loads): a
length parameter named ln clashed with ngspice's function of that name. A
chain of short-channel inverters gave only 0.38 ns of non-overlap at
ff_3v6_85, so the chain became five long-channel stages. The .op of the
cross-coupled NOR loops did not converge once at ss_3v0_m40, and a
.nodeset on the two NOR outputs now starts them in the clock's first
phase.
