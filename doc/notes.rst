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
budget, to hold crossover and slew (1.35 mA after section 1.6). The noise
bench reads a hold feedback factor of 0.42 at tt, below the 0.45
planned, so the summing-node capacitance (1.31 pF after the scaling of section
1.6) is above its 0.8 pF budget.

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

1.5 Output common mode, second pass
-----------------------------------

With transmission gates everywhere the common-mode error at the start of
the sine record was 9.3 mV at tt and 13.9 mV at ff_3v6_85 (sine,
schematic), over the 10 mV at which the bench refuses its record. At vbn
(about 1.06 V) the PMOS half barely conducts and cancels little of the
NMOS charge. Those four switches became 0.6 um NMOS with 0.3 um dummies on
the opposite phase. The error fell to 2.9 mV at tt, 0.1 mV at ss_3v0_85
and 6.2 mV at ff_3v6_85 (sine, schematic).

1.6 Settling limited by the next-stage switch
---------------------------------------------

With the 3 um / 7 um next-stage switch, settle read 0.325 % FS at
ss_3v0_85 and 0.092 % FS at ss_3v0_m40 (settle, schematic), and the
capacitor kept 22 mV less than the output at ss_3v0_85. The switch was
too weak hot to carry a 2 V step onto 2 pF, and its slow charging also
dragged the op-amp output. A 6 um / 14 um switch left 0.080 % FS at
ss_3v0_85. An 8 um / 19 um switch gave 0.049 % FS there, but its larger
kick at the sampling edge (section 1.3) put gain at +0.100 dB at
ss_3v0_85. The op-amp was then scaled by 1.2 in every width, replica
included (tail 1.35 mA, pair 780 um), which keeps every current density
and so the bias levels. With the 6 um / 14 um switch, settle read
0.031 % FS at ss_3v0_85, gain +0.072 dB at tt and THD -66.8 dBc at
ff_3v6_85 (sine and settle, schematic). The switch kick also costs
distortion (THD at tt fell from -75.6 dBc with the 3 um switch to
-72.2 dBc). Half-size dummies on the output side of the next-stage switch
brought THD at tt back to -76.1 dBc, but raised the common-mode error at
the start of the record to 10.5 mV at ff_3v6_85, where the sine bench
refuses the record, so they were not kept.

1.7 Noise
---------

The specification's noise figure (hold .noise plus the plate kT/C) read
181.2 uVrms at tt, 205.3 uVrms at ss_3v0_85 and 201.2 uVrms at ff_3v6_85
(noise, schematic, an estimate from .noise, last CI run). The hold noise
alone is 187.1 uVrms at ss_3v0_85. Two causes stand out. The
summing-node capacitance is 1.31 pF (feedback factor 0.41, tt), so the
op-amp noise gain is 2.4. The sinks and loads add 1.26 times the pair's
own noise (excess factor 2.26 in the op-amp block runs), and the output
stack has no room for their overdrive to grow at vcm - 0.5 V. The full
total with the op-amp noise that S2 leaves on the summing nodes is
307.8 uVrms at tt, against the own row's 200 uVrms. That term
(249 uVrms at tt) is the sampled summing-node noise, 102 uVrms
differential, times the noise gain. No design attempt on noise has been
made yet.
