=======================
rousha design notes
=======================

Each failure met while the circuit, its layout and its benches were
brought up is listed with its cause and its fix. Figures name the bench,
corner and netlist kind (schematic or extracted) that showed them. Noise
figures are estimates from .noise, because ngspice has no periodic noise
analysis.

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
differential, times the noise gain.

The hold .noise split by device (tt, schematic) put 37 % of the power in
the input pair, 35 % in the sinks, 20 % in the PMOS loads and 7 % in S4
and S5. Flicker noise was below 1e-9 of the total. The output stack
leaves no room to lower the sinks' and loads' share, so the attempts
below work on the bandwidth instead.

Attempt 1, for both rows: a cap_cmim of 0.94 pF on each op-amp output
(xclp, xcln in ota.spice). Extra output capacitance in the hold .noise
deck (tt, schematic) gave 143.5 uVrms for 0.5 pF, 130.9 for 1 pF and
114.0 for 2 pF, against 161.5 without it. With 0.94 pF and the next
stage of section 1.9, the specification's figure read 163.0 uVrms at
ss_3v0_85 (hold 139.4, plate 84.5) and the full total 314.9 uVrms
(sampled term 269.5) (noise, ss_3v0_85, schematic). The specification's
row is met. The full row is not, because the sampled term hardly
depends on the output load.

Attempt 2, on the full row: S2 at half and at a third of its width, to
band-limit the op-amp noise before S2 opens. The sampling-phase .noise
read 115.2 uVrms differential on the summing nodes for both, against
113.2 uVrms at full width (ss_3v0_85, schematic). S2's own thermal noise
takes the place of what its resistance filters, so the change was not
kept.

Attempt 3, on the full row: Cs = Cf = 4.0 pF (units of 18.2 um). The
hold .noise read 135.0 uVrms and the summing nodes 111.3 uVrms, which
gives about 296 uVrms in full (ss_3v0_85, schematic, feedback factor
0.44 computed from the capacitors). It costs a third more load and
settling time for 6 %, so it was not kept.

Attempts 1 to 3 were judged on the sampled term read as the summing-node
voltage times the noise gain. Section 2.12 replaced that reading by the
differential charge that S2 freezes, which is what the next phase holds.
On the charge reading the full total was 183.6, 155.3, 189.6 and
211.9 uVrms (noise, tt, ss_3v0_m40, ss_3v0_85, ff_3v6_85, extracted
sha_core, estimate from .noise), so the own row failed at ff_3v6_85
alone, with 163.0 uV of frozen charge and 135.5 uVrms of hold .noise.
The op-amp held 85 % of the frozen power there: the input pair 40 %,
the sinks 24 %, the PMOS loads 14 % and the NMOS cascodes 6 %. S2 held
7 %, S3 4 % and S1 2 % (same run). In the sampling phase the op-amp is a
unity-gain buffer onto the summing nodes, so its noise there is about
nf kT/(Co + Csum) whatever its gm and S2's resistance, and the frozen
charge carries it with the noise gain Csum/Cf. Larger Cs and Cf lower
that and the switches' kT/C together, and they load the hold loop only
through Cf(1 - beta). The attempts below take that route and buy the
settling back with current. Schematic runs were compared with the
frozen charge integrated to 10 GHz, because the schematic's integral
does not converge (section 2.12).

Attempt 4, on the charge reading: Cs = Cf = 4.0 pF (units of 18.2 um),
nothing else. At ff_3v6_85 the hold .noise fell from 139.3 to
133.8 uVrms and the frozen charge to 10 GHz from 162.0 to 134.5 uV
(noise, schematic). Settling at ss_3v0_85 went from 0.0223 to
0.0462 % FS against the own 0.025 % FS (settle, schematic), because the
hold load grew by Cf(1 - beta) and the slew rate fell with it. Not kept
and not drawn.

Attempt 5, on the charge reading: Cs = Cf = 4.0 pF as units 15.76 um by
21.0 um, and the op-amp's tail, PMOS loads, sinks and NMOS cascodes at
56, 28, 14 and 28 fingers in place of 48, 24, 12 and 24. Every branch
then carries 7/6 of its current at the same density, and the bias
replica holds its role at 1:28 unchanged. The tail carries 1.59 mA and
the pair has a gm/Id of 10.6 (tt, schematic, .op). On the schematic,
with S3 also widened to 30 um, the frozen charge to 10 GHz read
140.7 uV, the hold .noise 137.6 uVrms (noise, ff_3v6_85) and settling
0.0154 % FS (settle, ss_3v0_85). S3 went back to 20 um after attempt 6,
and every figure below is from the kept netlist. In the layout the
array keeps its top edge under S2 and grows 31.4 um downwards, and the
NMOS cascodes move 3 um outwards past the wider sinks, with the output
lead moved onto them. sha_core measures 245.8 um by 348.4 um. LVS
matches, the kit's DRC passes and layout/rule_check.py finds no
violation. The rows that the change can move read as follows (extracted
sha_core):

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - row
     - corner
     - before
     - attempt 5
   * - full noise (estimate)
     - ff_3v6_85
     - 211.9 uVrms
     - 193.2 uVrms
   * - full noise (estimate)
     - tt, ss_3v0_m40, ss_3v0_85
     - 183.6, 155.3, 189.6 uVrms
     - 168.5, 143.8, 176.1 uVrms
   * - specification's noise figure (estimate)
     - ff_3v6_85
     - 164.0 uVrms
     - 155.4 uVrms
   * - settling of the kept value
     - ss_3v0_85
     - 0.0213 % FS
     - 0.01685 % FS
   * - supply current
     - tt
     - 3.395 mA
     - 3.872 mA
   * - THD of the kept value
     - tt, ff_3v6_85
     - -96.53, -87.39 dBc
     - -96.83, -88.16 dBc
   * - gain at the fundamental
     - tt
     - -0.02976 dB
     - -0.02368 dB
   * - phase margin, hold, sampling, common mode
     - ff_3v6_85
     - 79, 75.73, 94.14 deg
     - 78.85, 80.41, 94.59 deg
   * - output offset, 3 sigma of 30 samples
     - tt
     - 0.2866 mV
     - 0.3206 mV
   * - start-up
     - ff_3v6_85
     - 1.326 us
     - 1.326 us
   * - common mode at the start of the sine record
     - ff_3v6_85
     - -4.77 mV
     - -4.29 mV
   * - S1 bump times C, worst of tt and both ss corners
     - ss corners
     - 20.82 ohm pF
     - 26.73 ohm pF

The "before" column is the README's last CI run, except the noise rows,
which are the charge reading on the same design (noise, commit "Noise
bench reads the charge that S2 freezes"). The hold-loop margin of the
core alone reads 78.69 deg (core.toml loop, ff_3v6_85) and the frozen
integral grows by 0.15 % to 0.18 % over the decade above 1 THz at every
corner. Kept. It misses the plan's budget of 185 uVrms at ff_3v6_85 by
8.2 uVrms and leaves 0.13 mA of the 4 mA at tt.

Attempt 6, on the charge reading: attempt 5 with Cs = Cf = 4.5 pF
(units 15.76 um by 23.66 um), for the 185 uVrms budget. With S3 also at
30 um the .op that closes the cmfb trim failed at tt through gmin and
source stepping (noise and sine, tt, schematic). With S3 back at 20 um
the noise bench's decks converged (noise, tt, schematic, on attempt 5's
netlist, whose DC circuit is the same). S3 has 150 ohm at tt, a time
constant of 0.6 ns with 4 pF, so it stays at 20 um. Drawn and extracted, the full total read 161.3,
138.1, 169.6 and 184.4 uVrms (noise, tt, ss_3v0_m40, ss_3v0_85,
ff_3v6_85, extracted sha_core), but settling at ss_3v0_85 read
0.0266 % FS against the own 0.025 % FS (settle, extracted; 0.02335 on
the schematic). Not kept.

1.8 Next stage sampled on its top plate
---------------------------------------

At ff_3v6_85 the held values of the first circuit carried -66.6 dBc of
HD3 and +0.077 dB of gain, and at ff 3.0 V 85 C +0.093 dB (sine,
schematic). A run with the 2 pF loads wired on permanently read
-87.2 dBc, so the error was the next-stage switch's own signal-dependent
channel charge, which a top-plate next stage keeps. The bench next stage
(benches/next_stage.spice) now samples on its bottom plate: its
sampling-node plates are released from vcm by p1n and p1nb, and its
input plates from the outputs by p1d and p1db, which clkgen exports and
which fall with p1 and p1b. The sine bench then read -89.4 dBc and
-0.0085 dB at tt (sine, tt, schematic, before section 1.9). The kept
value is now read as the differential voltage across the two next-stage
capacitors.

1.9 Hold settling limited by the next stage's series resistance
---------------------------------------------------------------

With the bottom-plate next stage, settle read 0.0834 % FS at ss_3v0_85
(settle, schematic) against 0.025 % wanted. A fit to the hold
transient gave a time constant of 3.05 ns from 13 ns on, and a 10 mV
step gave 3.09 ns, so the slow part was linear. The loop bench put the
hold crossover at 74.4 MHz (2.14 ns). Scaling the op-amp's currents by
1.25 moved the time constant only to 2.86 ns, and removing the output
capacitors to 2.89 ns. The next stage's capacitors charge through its
input switch and, in series, its two 8 um / 18 um switches to vcm, and
that series resistance sets a slow doublet in the hold response. Four times the vcm switches gave 2.41 ns, twice the input
switch alone 2.87 ns. A complementary short between the two sampling
nodes (32 um / 72 um on p1n and p1nb), as a pipelined ADC's first stage
has, gave 2.30 ns. Settle then read 0.0182 % FS at ss_3v0_85 and
0.0030 % FS at ss_3v0_m40 (settle, schematic).

1.10 Kept value 9 mV from the held output
-----------------------------------------

With the short, the capacitors kept 8.97 mV (ss_3v0_85) and 9.91 mV
(ss_3v0_m40) more than the held output (settle, schematic), and 10.5 mV
in the sine record at ff_3v6_85. The p1n and p1nb drivers were sized for
about 120 fF and now saw three times that. Drivers of about four times
the width brought the kept error to 2.44 mV at ss_3v0_m40 (settle,
schematic, drivers not yet trimmed for skew), and the drivers kept are
about twice what the load needs, trimmed for skew (section 2.8), which
left 7.2 mV at ss_3v0_m40 and 7.5 mV at ss_3v0_85 (settle, extracted).

The cause given here at the time, the short's channel charge leaving
unevenly through the two input switches during a slow p1n edge, does
not hold. These readings were taken 2 ns after the p1n edge, when p1d
had opened as well, and a run of the design review that opened the
short on an ideal earlier phase read the same -58.57 dBc (DR10). The
error is the p1d switches' own charge, and section 1.12 gives the fix.

1.11 Where the gain error comes from
------------------------------------

After section 1.8 the gain at tt was -0.0085 dB (sine, tt, schematic).
The hold loop's DC gain is 61.1 dB with a feedback factor of 0.410 (loop,
tt, schematic), and 1/(1 + 1/T) alone gives -0.0077 dB. The rest is the
loop gain's fall at the signal frequency and the difference of Cs and Cf
through their wiring, which the layout keeps equal (section 3.1). The
earlier +0.072 dB came from the next-stage switch of section 1.8, not
from the SHA.

1.12 Kept value read after p1d
------------------------------

The sine and settle benches read the next stage's kept value as the
voltage across its capacitors 2 ns after the p1n edge, when p1d had
opened too, and the thd row took the SHA output in the middle of the
p1n edge, where the output is moving. Read 2 ns after p1n, the kept
records of the runs below give -65.93, -59.36, -57.99 and -68.82 dBc and
+0.042 to +0.049 dB of gain (sine, tt, ss_3v0_m40, ss_3v0_85,
ff_3v6_85, extracted sha_core, next stage of section 1.9). The jump
comes at the p1d edge. The p1d switches' signal-dependent channel charge
divides between two floating plates through the sampling-node
parasitics. A next stage never sees it, because its sampling-node charge
froze when p1n opened and its input plates are driven again in its next
phase.

Fix: the kept charge is read halfway between the end of the p1n edge
(p1n below 10 % and p1nb above 90 % of its high level) and the start of
the p1d edge (p1d below 90 % or p1db above 10 %), and a record whose
window is empty is refused (``rousha_measure.sampling.kept_instants``,
and the same .meas steps in settle.sp). thd, gain, the settling error
and the kept-value rows now judge that charge, and the SHA output at the
p1n edge is printed beside them as ``out_thd_dbc``, ``out_gain_db`` and
``out_error_pct_fs``. The same runs then read -95.44, -87.63, -89.04
and -91.03 dBc, gain -0.0294, -0.0264, -0.0269 and -0.0329 dB, and the
kept charge within 0.13 to 0.75 mV of the SHA output at the p1n edge,
in windows of 209 ps to 305 ps. The kept-value rows now hold the
hand-over budget of 3 mV in place of 20 mV. ``make handover`` runs the
sine deck once more with p1d and p1db slowed at the input switches'
gates and writes doc/handover.rst. Its RC slowed the edges to 1.57 to
1.86 ns (10-90 %), and both runs ran at reltol 3e-4. No kept sample
moved by more than 59 uV (32.6, 46.3, 38.6 and 59.0 uV at tt,
ss_3v0_m40, ss_3v0_85, ff_3v6_85), against the 8 mV that the p1d edge
put into the old reading, and THD moved by 0.2 to 1.1 dB at -87 to
-98 dBc. That is above the 20 uV that the script calls unchanged, so
its table reads "moved". The slowed rise of p1d also joins the next
stage's input plates to the output about 0.8 ns later at the start of
hold, which leaves the charge share of DR9 less time to settle, and a
move of a few tens of microvolts (0.003 % of full scale) is of that
size. An RC slows both edges alike, so the run does not separate the
two, and the falling edge's share of the move was not measured.

1.13 Settling margin of the kept charge
---------------------------------------

Judged on the kept charge, settle read 0.02755 % FS at ss_3v0_85
against the own 0.025 %, where the SHA output at the p1n edge read
0.01755 % FS (settle, extracted sha_core, next stage of section 1.9).
The kept charge follows the output through the next stage's input
switches and short in series, and at the end of the hold phase that
lag added 0.19 mV. Three variants were run at ss_3v0_85 (settle,
extracted). Twice the input switches read 0.01635 % FS with the kept
charge within 0.64 mV of the output. Twice the short read 0.02405 %
FS, and its larger channel charge moved the kept value by 1.57 mV. Both
together read 0.0138 % FS with 1.46 mV. The input switches are now
32 um / 72 um on p1d and p1db, and the datasheet states this next stage
as the load that every figure assumes. Settle then read 0.00125,
0.0029, 0.01635 and 0.00085 % FS (settle, tt, ss_3v0_m40, ss_3v0_85,
ff_3v6_85, extracted), and sine -96.20, -87.53, -89.36 and -90.63 dBc
with gain -0.0296 to -0.0330 dB (sine, same corners, extracted, clock
lines of section 2.8).

1.14 Kept charge read at one instant
------------------------------------

The sine, sine_se and settle benches and the model's step deck read the
kept charge across the next stage's capacitors halfway between the end
of the p1n edge and the start of the p1d edge, in a window of 0.37 ns
to 0.68 ns. With p1d's edges slowed, single kept samples moved by 33 uV
to 59 uV (section 1.12), because the input plate moves inside the
window and the frozen charge then divides between the capacitor and the
sampling node's parasitics (design review, DR22).

Fix: the bench next stage has a transfer phase after p1d
(benches/transfer.spice). Ideal switches (ngspice sw) put each
sampling-node plate on the virtual ground of an ideal integrator at vcm
(a VCVS with a gain of 1e6) and its input plate on vcm, so that the
whole frozen charge, parasitics included, lands on a feedback capacitor
of the next stage's own kit model and size. The integrator is read where
its transfer control starts to open, 10.2 ns to 10.6 ns after the p1n
edge. The switches act only while p1d holds the next stage off the SHA,
and the readers refuse a record in which a transfer control is closed
while p1n, p1nb, p1d or p1db conducts. The p1n-to-p1d window is still
measured and must be positive. Note that an ngspice switch that is
closed at the operating point reads open in .ac and .noise (two-element
scratch deck), so the integrator's reset is open in the small-signal
decks, where nothing depends on it. The loop bench at tt read the same
figures as before to the printed digits, except the sampling-phase .op
common mode (-0.0154 against -0.0142 mV), and the noise bench read the
same figures (loop, noise, tt, extracted sha_core). The model bench's S1
table, static curve, hold loop and noise estimate also read as before,
while its ENOB read 11.1092 against 11.1098 bit and the agreement gap
0.56 against 0.86 dB (model, tt, extracted). At the other corners the
model read 11.2536, 10.9333 and 10.9529 bit with gaps of 1.23, 2.10 and
0.28 dB (model, ss_3v0_m40, ss_3v0_85, ff_3v6_85, extracted).

The kept records before and after are listed in the following table
(sine, extracted sha_core, THD in dBc, gain in dB, kept-value error
against the SHA output at the p1n edge in mV).

.. list-table::
   :header-rows: 1

   * - corner
     - THD, window / transfer
     - gain, window / transfer
     - kept error, window / transfer
   * - tt
     - -96.53 / -97.68
     - -0.02976 / -0.02960
     - 0.125 / 0.106
   * - ss_3v0_m40
     - -87.74 / -88.28
     - -0.02610 / -0.02593
     - 0.484 / 0.510
   * - ss_3v0_85
     - -89.36 / -89.98
     - -0.02688 / -0.02672
     - 0.630 / 0.659
   * - ff_3v6_85
     - -87.39 / -87.73
     - -0.03251 / -0.03239
     - 0.504 / 0.489

The THD moves lie within the spread of reltol 1e-3 (section 7.2).
sine_se read -70.32 and -70.31 dBc at tt (sine_se, tt, extracted). The
settling error read 0.00155, 0.00325, 0.0213 and 0.0009 % FS before and
0.00147, 0.00291, 0.02115 and 0.00095 % FS after, with the kept error
at 0.141, 0.617, 0.653 and 0.459 mV before and 0.160, 0.658, 0.693 and
0.451 mV after (settle, tt, ss_3v0_m40, ss_3v0_85, ff_3v6_85,
extracted). With the clock high for 22.5 ns and 27.5 ns the transfer
phase stayed clear of the next-stage switches (sine and settle,
ss_3v0_85, extracted).

1.15 Next-stage capacitor back empty
------------------------------------

A transfer phase that leaves both plates at vcm hands the SHA an empty
capacitor at the hold start, because p1n puts the sampling-node plate on
vcm three gate delays before p1d closes (DR30). A copy of the fixture
without the handback showed it. The smaller side's first step of the
settle bench (each output's largest distance from its held value
between the p1d rise and the p1n fall) read 0.654, 0.637 and 0.631 V
against 0.812, 0.784 and 0.793 V on the deck before the transfer phase,
and the settling error fell to 0.0101 % FS at ss_3v0_85 against
0.0213 % FS (settle, tt, ss_3v0_85, ff_3v6_85, extracted). A second copy
drove the input plate to the kept level with the sampling-node plate
left floating, and read 0.643 V and 0.0107 % FS at ss_3v0_85. A
floating plate follows the driven one, so the capacitor's voltage does
not change, and p1n then takes the sampling-node plate to vcm with the
input plate following it.

Fix: after the read the handback switches hold the sampling-node plate
on vcm and drive the input plate from the integrator's output, which
holds vcm plus the kept value, and open 0.5 ns before the next clock
rise. The first step then read 0.823 / 0.807, 0.844 / 0.786,
0.839 / 0.780 and 0.793 / 0.819 V (plus / minus side) against
0.824 / 0.812, 0.845 / 0.790, 0.840 / 0.784 and 0.793 / 0.819 V before
(settle, tt, ss_3v0_m40, ss_3v0_85, ff_3v6_85, extracted). The plate
now holds the kept value without the p1d switches' charge, which moves
the minus side by up to 4.8 mV. The model's hold-start share read 0.549,
0.497, 0.363 and 0.549 (model, same corners, extracted) against 0.56,
0.50, 0.36 and 0.56 in section 5.4. The own row ``settle_first_step``
fails below 0.72 V.

1.16 Long-hold operating point set to six digits
------------------------------------------------

The settle bench set the trimmed tie again after its ``reset`` from the
string ``$tie``, which holds six significant digits, while the output
common mode moves by about 2.8 mV for each uV of tie, and nothing checked
the long hold's operating point (DR29). An .op added there read 0.459 mV
at ss_3v0_85 against -0.049 mV for the trimmed one (settle copy of
section 1.15, extracted), and a rounding of up to 5 uV can move it by
up to 14 mV. Fix: the tie is kept as a vector across the reset, and the
long hold's .op stops the deck with an error when it fails or leaves the
common mode more than 1 mV from vcm, as the trim does. It now reads the
trimmed value at every corner (``op_cm_error_long_mv``, settle, four
corners, extracted).

1.17 Mismatch samples moved by the integrator's capacitor
----------------------------------------------------------

The first cut used cap_cmim instances for the feedback capacitors. The
kit's mismatch subcircuit draws a value for each instance, and the
fixture's instances come ahead of xdut, so every device of the SHA took
another draw. Sample 1 of the offset bench trimmed its tie at 1.064871 V
against 1.061504 V and read 0.019 against 0.004 mV (offset, tt, two
samples, extracted). Fix: the feedback capacitor is written out as
cap_cmim's lead and core (the kit's cmim_core model at the same size),
which draws nothing. Both samples then trimmed to the same tie and read
0.00425 and -0.0415 mV against 0.004 and -0.0416 mV, and the sine deck
gave the same figures and time points as with cap_cmim (sine, tt,
extracted). The clock bench's skews and advances moved by 0.1 ps and
0.0005 gate delays or less, and single edges by up to 1.0 ps (clock, tt,
extracted).

That cut copied the kit's capacitor macro into the bench, and it kept
the transfer phase in every deck that includes the fixture, offset and
clock included, which never read it. The transfer phase now stands in
a file of its own, benches/transfer.spice, which sine, sine_se, settle
and the model's step deck include after xdut. Its feedback capacitors
are cap_cmim instances again, and their draws come after every device
of the SHA, so the SHA's mismatch samples stay as they are. Offset,
clock, start-up and the small-signal decks leave the transfer phase out,
and the next stage's plates float there from the p1d edge to the next
hold, as they did before the transfer phase.

1.18 Cost of the transfer phase
-------------------------------

The first schedule of the transfer phase put its switch events in the
quiet part of the sampling phase and added 27 % to the sine run's time
points (58,057 against 45,689) and 13 % to its CPU time (259.9 against
229.8 CPU-seconds, sine, tt, extracted). An ngspice switch changes its
resistance abruptly, and every closing onto a plate costs about 25 to 30
time points, however it is placed. Runs of a 0.51 us copy of the sine
deck at tt read, per period, 338 time points without the transfer phase
and 404 with the schedule now in the fixture. About the same count came
out with 1.5 ns control edges in place of 0.5 ns (411), with ron of 160
ohm in place of 100 ohm (401), with a wider hysteresis (405) and with
the handback moved onto the clock's rising edge (406), and 392 with the
transfer moved into the busy part after the clock's fall, where it
leaves a slowed p1d (section 1.20) no room. Control edges of 0.1 ns read
434. A switch written as a behavioural current whose conductance follows
its control read 376, and 369 with the earlier transfer, but it is not
the ideal part that the bench allows, so it was not kept.

With the schedule kept, the transfer phase adds 19 % to the sine run's
time points (54,310 against 45,689 at tt, 50,417 against 43,012 at
ss_3v0_85). Run side by side on the shared machine, the sine bench took
226.3 against 191.5 CPU-seconds at tt (sine, tt, extracted), 18 % more.
Single runs of the same deck differed by up to 9 % on that machine, so
only the paired figure is quoted. The settle bench added 7 % and 9 % to
the time points of its two runs (8,371 against 7,805 and 10,531 against
9,666 at tt) and read 333.9 against 337.8 CPU-seconds over the four
corners, and the step deck 3 % (40,916 against 39,601 at tt). This
cost is not recovered elsewhere and stands against the CI budget
(section 7.11).

A behavioural switch was then tried, a current source whose conductance
follows a smooth step of its control, with the reset, transfer and
handback windows taken from two controls so that each edge of the
sampling phase carries two of them. Over 0.76 us of the sine deck it
read 5,566 time points against 6,128 with the ngspice switches and
5,181 without a transfer phase (sine copy, tt, extracted). Its
integrator first stopped with a singular matrix at the virtual ground,
which hangs on the feedback capacitor alone while every switch is open,
and then, with a 1 TOhm leak and 10 fF on that node, with a time step
too small at 0.729 us and at 5.679 us, as the transfer closed while p2
was rising (sine, tt, extracted). A gain of 1e5 in place of 1e6 stopped
at 0.779 us and a pole in the integrator at 2.529 us. Written with the
conductances inline it ran to 5.8 us with 42,133 time points against
46,353 for the ngspice switches, 9 % fewer, at 161.6 against 167.4
CPU-seconds. A variant that passes one corner by a margin this thin
was not taken into CI, so the ngspice switches stay.

1.19 Looser step caps with the transfer read
--------------------------------------------

The step deck's 0.05 ns cap and the 0.1 ns cap of settle's first run
were set for the window read, which fell while the output still moved.
With the read on the integrator both were tried again against a bound
stated before the runs: 0.1 dB of the model's noiseless THD and 0.002
bit of its ENOB at every corner, and for settle 0.001 % FS of the
settling error, 0.05 mV of the kept error and 5 mV of the first step.
The model figures are listed in the following table (model parameters
from the step deck at each cap with the other characterisation runs
shared, noiseless THD in dBc, extracted sha_core).

.. list-table::
   :header-rows: 1

   * - step cap
     - tt
     - ss_3v0_m40
     - ss_3v0_85
     - ff_3v6_85
     - step deck CPU s, four corners
   * - 0.05 ns
     - -97.125
     - -89.515
     - -87.882
     - -87.442
     - 617.6
   * - 0.1 ns
     - -97.264
     - -89.465
     - -87.894
     - -87.403
     - 504.3
   * - 0.2 ns
     - -97.273
     - -89.591
     - -87.876
     - -87.438
     - 465.4
   * - 0.5 ns
     - -97.413
     - -89.606
     - -87.913
     - -87.430
     - 423.3

ENOB moved by 0.0005 bit or less with every cap. Every looser cap moved
the noiseless THD at tt by 0.14 dB or more, past the bound, so the step
deck keeps 0.05 ns. The old read's step deck took 129.0 CPU-seconds at
tt against 158.1 with the transfer read, on the same shared machine.
For settle a 0.2 ns cap met the bound at every corner (the settling
error moved by 0.0001 % FS and the kept error by 0.010 mV at most) and
cut the first run's time points by 15 %, but a paired run took 79.7
against 79.5 CPU-seconds at tt and 73.8 against 72.6 at ss_3v0_85, so
it saved nothing and was not kept. A 0.5 ns cap moved the settling
error by 0.00215 % FS at ss_3v0_85 (settle, four corners, extracted).

1.20 Slowed p1d that slowed the closing edge
--------------------------------------------

``make handover`` slowed p1d and p1db with an RC on the gate lines, which
slows the closing edges at the hold start as well as the opening ones,
so the next stage joined the output later and the SHA's own settling,
and with it the next frozen charge, changed (DR31). Two networks on the
gate lines were tried in its place, each a resistor with a kit
transmission gate beside it that passes the closing edges. The first
was closed by a bench clock from the clock rise to 10 ns before the
clock falls, and the unslowed deck held the same gates closed. It moved
the kept charge by a gain of 16.7 ppm at tt and 64.8 ppm at ss_3v0_85
(sine, extracted sha_core, reltol 3e-4), because the input switches'
gates sat on their resistors alone as p1n opened. The second was driven
by p1n and p1nb, with the same transmission gates as dummies in the
unslowed deck, and still moved single kept values by up to 19 uV and
the SHA output at the p1n edge by up to 0.48 mV (0.51 us copies of the
sine deck, ss_3v0_85, extracted). Fix: the slowed deck runs on a copy of
clkgen whose p1d driver pulls low through a 3.0 kOhm source resistor and
whose p1db driver pulls high through 1.8 kOhm, so that the devices that
close the input switches and hold them closed as p1n opens are the
bench's own. ``make handover`` then slowed p1d's fall to 1.18 ns to
1.29 ns and p1db's rise to 1.27 ns to 1.37 ns (10-90 %), moved the 50 %
point of p1d's rise by 0.5 ps to 3.1 ps, and moved no kept sample by
more than 7.3, 17.0, 19.4 and 5.3 uV, against floors of 12.7, 27.3, 35.8
and 9.2 uV between reltol 3e-4 and 1e-4 (sine, tt, ss_3v0_m40,
ss_3v0_85, ff_3v6_85, extracted). The twelve runs took
4,327 CPU-seconds. The floor is larger than the 5 uV margin at every
corner, so the limit is set by the deck's own numerics. Run again on
the design with 4.0 pF capacitors (commit 5230ac1, doc/handover.rst),
no kept sample moved by more than 10.2, 21.3, 14.5 and 3.5 uV, against
floors of 13.9, 25.4, 31.7 and 8.0 uV, and the reading holds at every
corner.

1.21 Release edges paired across periods
----------------------------------------

``kept_instants`` searched each input-switch edge forward from the
sampling edge, so a p1d edge that came before p1n paired with the next
period's and passed as a 49 ns window (DR25). It also searched each
complement on its own and took the earlier release, so a p1db that rose
before p1n fell found the next period's edge and was lost behind p1d.
Fix: every one of the four crossings must lie within a quarter period
of its sampling edge, and settle.sp checks the same in its .meas steps.
The tests cover a complement skewed past a quarter period, release edges
ahead of the sampling edge, the later sampling and the earlier release
edge with unlike complements in both orders, and a kept record unlike
the SHA output, each of which fails when its rule is broken on a copy
of the code.

1.22 Settling at 45 % high time at ss_3v0_85
---------------------------------------------

With the clock high for 22.5 ns, settle read 0.053 % FS at ss_3v0_85,
against the specification's 0.05 % FS, both before and after the
transfer phase (0.0530 and 0.0529 % FS, settle, ss_3v0_85, clock_high
22.5 ns, extracted). doc/duty.rst still gives 0.0394 % FS, from a run
made before the kept charge was read in place of the SHA output and
before the next stage of section 1.13. At 55 % it read 0.0133 % FS.
Section 6.1's statement that the specification's rows hold at 45 % no
longer held. The circuit was not changed here. The 4.0 pF capacitors
and the op-amp's larger current of section 1.7 came after, and section
6.1 gives the duty sweep on them.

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


2.5 Trim text in every deck
---------------------------

The cmfb trim was typed out in six decks. ngspice's ``source`` and a
script invoked by name both load their file as a new circuit, so the
deck's own devices were no longer found after it (checked with a
two-line deck). A ``.control`` block in an included file runs in order
with the deck's own, so the trim now lives once in
benches/trim.control, which each transient deck and the small-signal
template include ahead of their own control block. The settle bench no
longer trims twice. After ``reset`` it sets the same tie again, because
the operating point does not depend on the clock's timing.

2.6 Tail current of the extracted op-amp
----------------------------------------

The extracted sha_core is flat with one device per finger and new
device names, so ``@n.xdut.xota.xtail`` no longer exists. The loop and
noise benches find the tail's fingers in the netlist by their gate on
vbp and their channel between avdd and the tail net, and sum their
currents. The start-up bench first read the tail's copy in the bias
replica instead, which section 2.10 corrects.

2.7 Benches ten times slower on the extracted core
--------------------------------------------------

Magic writes every gate stripe of the drawn core as a device, 603 in
all against 44 transistors in the schematic. The sine bench on that
netlist had not finished after 24 minutes at tt, where the schematic
takes under three. layout/merge_fingers.py writes the same netlist with
each transistor's parallel fingers as one instance (summed width and
junctions, ng set to the count), drops the dummies whose four terminals
share one net, and keeps every capacitor and the port list. The whole
circuit is signed off on that netlist (``extracted`` in
signoff/rousha.toml). signoff/core.toml keeps Magic's own netlist, and
its hold loop on it read 81.25 degrees and 81.91 MHz at tt against 81.37
degrees and 81.91 MHz on the merged one, with the same feedback factor
(0.4324) and DC loop gain (62.98 dB) (loop, tt, extracted).

2.8 Clock generator with the next-stage phases
----------------------------------------------

The first cut of the p1d and p1db drivers had also been pasted into the
inverter, pass-gate and NOR cells, so each of them instantiated itself
and signoff refused the netlist. The next stage's sampling-node short
then tripled the load on p1n and p1nb, and their skew reached 30 ps to
50 ps across the corners (clock, schematic). Plain capacitors of the
same size spread only 6 ps, so the cause is the switch gates, whose
charge moves over a voltage range that shifts with the corner. Drivers
of about twice what the load needs bring it under 13 ps. The drawn core
adds 150 fF to 190 fF of wiring on each clock line, so the p1 and p2
pairs were resized for it and their pass gates trimmed again (xp1b1
0.49 um, xp2b1 0.425 um), and xh5 was widened because it feeds four split
stages (p1 skew 29.5 ps at ss_3v0_85 without it). The clock bench also
measured its edges from 104 ns, where p1 rises at 104.1 ns at ss_3v0_85
with the drawn core, so it caught the wrong edge and read a non-overlap
of -48 ns. It now measures from 110 ns. Note that the p1 and p2 pairs are
trimmed for the drawn core: on the schematic core their skews read
35.8 ps and 23.2 ps at ss_3v0_85. The p2e and p2eb pair spreads 6 ps to
45 ps. No row holds it, because S2's charge is common mode and
signal independent.

2.9 Trim failed at one mismatch sample
--------------------------------------

In the first CI run on the extracted core, mismatch sample 3 of the
offset bench (tt) stopped in the trim. The third DC sweep of the tie,
in 0.1 uV steps, could not find its starting operating point ("timestep
too small", gmin and source stepping failed), the tie stayed at its old
level and the run gave no value. Each sweep starts from a fresh operating
point, so each is a chance to fail. The trim now uses two sweeps, the
second in 10 uV steps, and reads the level by interpolation, because the
output common mode is a straight line over one step. The .op check read
0.17 mV (loop, ss_3v0_m40, extracted), and all 30 offset samples ran
(offset, tt, extracted).

2.10 Start-up powered through vcm and read on the replica
---------------------------------------------------------

The start-up deck ramped avdd and iref from 0 V while vcm and the clock
ran at full level from t = 0, so the vcm pin powered the core (outputs
at 1.0 V with avdd at 0.6 V), and it read the tail from the bias
replica. With the ramps below, 48 times the replica current was 569 uA
at 0.5 us while the op-amp's own tail carried 2.3 uA (startup, tt,
extracted), so the replica says nothing about the op-amp. The bench is
now ``benches/startup.py``, a command bench that writes its deck from
the corner's header and netlist. vcm ramps from 0 V to 1.5 V with avdd
through its 100 ohm, and the clock's amplitude follows avdd through its
50 ohm. It reads the tail device of the extracted op-amp, found by its
connections as in section 2.6, and judges the held differential output
as well: outp - outn at each p1n edge must come within 1 mV (0.05 % of
full scale) of its final value. The tail read on the extracted netlist
agreed with the named xtail of the schematic within 0.15 uA from 1.5 us
on, and with the sum of the input pair's currents within 0.01 uA
(startup, tt). The start-up time read 1.276, 1.276, 1.227 and 1.326 us
(tt, ss_3v0_m40, ss_3v0_85, ff_3v6_85, extracted), set by the output
common mode, with the held output settled from 0.51 to 0.53 us. reltol
3e-4 against 1e-4 kept every time to 0.1 ns and the final common-mode
error within 0.054 mV.

2.11 Trim passed a failed level on
----------------------------------

trim.control passed its measured tie level on unchecked. A failed
measure keeps its old value, so a sweep that found no crossing left the
tie at 1.0 V, and the deck ran on from a railed operating point. A copy
of the settle bench with vcm at 3.5 V ran its whole transient and
printed an .op common-mode error of -1,037 mV, and a copy with the tie
set 0.1 mV off after the trim met the settle rows from an operating
point 36.6 mV off vcm (settle, tt, extracted, copies outside the
project). Each measured level is now preset outside the swept range and
checked, and a trim with no crossing, a failed .op or an .op common mode
more than 1 mV from vcm stops ngspice with an error before the deck's
own block prints a figure. settle and offset print the trimmed error,
and own rows hold it to 20 mV (every offset sample). The largest value
in the last clean-clone CI run's 126 trims had been 0.18 mV.

2.12 Noise terms counted twice, and the frozen charge
-----------------------------------------------------

The full noise total added the plate term 2kT(Cs+Cf+Cp)/Cf^2 to the
sampling-phase .noise, which already holds S2's own noise frozen on the
summing nodes, and a missing SIGNOFF_CAP silently gave typical
capacitance. The full total is now the hold .noise and the sampled term
alone, the bench stops when SIGNOFF_TEMP is missing, and Cs and Cf are
measured on the corner's netlist by a 1 MHz differential drive of the
plates with the switches in hold (3.0007 pF on the schematic at tt,
3.0129 and 3.0209 pF extracted). The specification's figure keeps its
definition. The full total read 251.9, 224.8, 284.5 and 280.0 uVrms
against 264.3, 234.5, 296.2 and 295.0 before (noise, tt, ss_3v0_m40,
ss_3v0_85, ff_3v6_85, extracted, estimate from .noise, sampled term
read as a voltage).

That sampled term was the summing-node voltage times the noise gain. It
left out the plate voltages that move with the summing nodes and
weighed the switches' noise by the noise gain, so it read about 1.6
times the frozen charge at tt. The bench now reads the charge itself. A
chain of noiseless VCVS in the sampling-phase .noise forms for each side
Cp v(sum) plus each Cs and Cf unit's capacitance times the voltage
across it, takes the difference of the two sides and divides it by Cf.
Csum is Cf over the hold loop's feedback factor, so the input pair's
gate capacitance is counted in Cp, and Cs and Cf are the corner's
measured values. On the design of that time the full total read 183.6,
155.3, 189.6 and 211.9 uVrms (noise, tt, ss_3v0_m40, ss_3v0_85,
ff_3v6_85, extracted sha_core, estimate from .noise). These replace the
figures above and the 182, 155, 190 and 209 uVrms of an earlier scratch
deck.

Read in the three-term form Csum v(sum) - Cs v(csp) - Cf v(cfp), the
frozen charge did not converge. It read 132.4, 136.8, 139.9, 155.8 and
261.8 uV at upper limits of 10 GHz, 100 GHz, 1 THz, 10 THz and 100 THz
(scratch deck, tt, extracted sha_core). The kit's cap_cmim has a
55 mOhm resistor between its PLUS pin and the plate. The resistor lies
inside the charge island and cannot change the island's charge, but
read at PLUS its white noise reaches the observer up to several THz. It
made 53 % of the power between 100 GHz and 1 THz and nearly all of it
above. Read on each unit's plate (node 1 of the kit's subcircuit), the
same deck gave 132.4, 136.6, 138.1, 138.4 and 139.0 uV. The bench
therefore reads every unit behind its resistor, integrates from 10 kHz
to 10 THz, keeps the integral at 1 THz and prints the growth over the
decade above it, which was 0.13 % to 0.25 % at every corner of every
extracted run since. Most of the 4 % that remains between 10 GHz and
1 THz is the input pair's gate resistance, which also lies inside the
island, so that part is probably an overestimate. The synthetic cases
in tests/test_noise.py check the observer against the exact
kT(Cs + Cf + Cp), also with the plates behind series resistors and with
a capacitor between the summing nodes.

On the schematic the integral does not converge. It read 137.4, 150.5,
179.2 and 202.1 uV at 10 GHz, 100 GHz, 1 THz and 10 THz (noise, tt,
schematic), because its nets carry no wiring capacitance and the
summing nodes float between the kit's series resistances at those
frequencies. The own row noise_frozen_converged holds the decade above
1 THz to 0.5 %, so the schematic reading fails it, and schematic runs
are compared at 10 GHz.

2.13 Start-up judged by its final values
----------------------------------------

The start-up bench drove its inputs at vcm, so a dead op-amp held about
zero differential, and its row asked only that the tail and the output
common mode settle, not where (DR24). A wiring slip that swaps S1's
inputs makes the SHA hold -(inp - inn), which no row saw (DR33). A tail
judged against the trimmed operating point showed nothing under a fault
of the circuit, because the trim shares the fault and stops with "never
crosses vcm" before any row is judged (DR34).

The bench now drives 0.5 V differential about vcm through the 50 ohm
sources, ramped from zero with vcm in 1 us, and three own rows judge the
means over the last five p1n edges. startup_tail holds the op-amp's own
tail within 5 % of a plain .op, startup_cm holds the output common mode
within 20 mV of vcm, and startup_ratio holds the signed ratio of the
held differential output to the input at the pins to 0.99 to 1.01. Only
the ratio sees the SHA's polarity. The locked row keeps startup.time_us
as it was defined.

The plain .op is the whole circuit at full supply with the clock held
high. In hold the summing nodes and vx float at DC, so they are tied to
vcm, and the cmfb node is tied to vbn, the level at which the bias
replica balances the sinks, each through a noiseless 1 GOhm. The output
common mode is left to rail, but the input pair sits at vcm as it does
in operation, so the tail is set by the bias alone. Ties of the cmfb
node from 0.9 V to 1.45 V moved the tail by 0.05 uA in 1,361.2 uA while
the output common mode went from 3.20 V to 0.14 V (scratch decks, tt,
extracted sha_core). In sampling, S2 would tie the pair's gates to the
railed outputs. A start-up time that cannot be read, or a reference
tail that is not positive, still leaves the final values printed before
the bench fails.

The bench read the figures below (startup, reltol 1e-3, extracted
sha_core, CPU-seconds of ``signoff sim``).

.. list-table::
   :header-rows: 1

   * - corner
     - time_us
     - tail_error_pct
     - cm_error_mv
     - held_ratio
     - CPU s
   * - tt
     - 1.2765
     - 0.0011
     - -2.222
     - 0.99681
     - 171
   * - ss_3v0_m40
     - 1.2765
     - -0.0305
     - 0.548
     - 0.99656
     - 198
   * - ss_3v0_85
     - 1.2269
     - -0.0312
     - 1.659
     - 0.99654
     - 171
   * - ff_3v6_85
     - 1.3264
     - 0.0355
     - -4.665
     - 0.99674
     - 170

The start-up time is set by the output common mode at every corner. The
tail comes within 5 % at 0.98 us and the held output within 1 mV at
1.03 us, at the end of the ramp. The held ratio sits 0.32 % to 0.35 %
low, which is the circuit's gain of about -0.03 dB (section 1.11).

Three scratch runs on patched copies show each new row failing
(startup, tt, extracted sha_core, reltol 1e-3). signoff sim refused the
copy with the tail cut, because its netlist is no longer an extraction
of the layout, so that copy ran ``python3 benches/startup.py`` with the
header and netlist of the clean run's folder.

.. list-table::
   :header-rows: 1

   * - change on the copy
     - tail_error_pct
     - cm_error_mv
     - held_ratio
     - start-up time
     - rows missed
     - CPU s
   * - the op-amp's tail (X31) with its source on a net of its own, extracted netlist
     - not read, the .op's tail is 0 A
     - -413.4
     - -0.634
     - not read, the common mode still 413 mV out at 5.98 us
     - startup_ratio and startup_cm printed out of band, startup_tail and startup without a value, and the bench fails
     - 159
   * - S1's inputs swapped at xcore in design/rousha.spice
     - 0.0025
     - -2.247
     - -0.99669
     - 1.2765 us
     - startup_ratio alone
     - 175
   * - iref ramped to 16 uA in the transient, 20 uA in the .op
     - -19.47
     - -2.513
     - 0.99683
     - 1.3265 us
     - startup_tail alone
     - 175

2.14 Held values and a failed .op in the control blocks
-------------------------------------------------------

offset.sp unset held_at, held_plus and held_minus before each of its
eight samples, but not held_v. A failed measure then made the let of
held_v fail, and a failed let keeps the vector's old value, so the mean
counted the previous sample twice (a small deck with one edge too many,
ngspice-45). Each sample's three values are now preset outside their
range and checked, and a missing one stops ngspice with an error.

trim.control judged its final .op by the length of op_cm_error_mv, on
the belief that a failed .op keeps the DC sweep's vectors. In
ngspice-45 a failed .op leaves a new, empty plot, so the let on v(outp)
fails, the vector is never made, and the test could not fire (a small
deck whose .op cannot converge, with the transient fallback turned off
by ``optran 1 1 1 0 0 0``). The trim now presets the point count of
v(outp) and requires exactly one. Note that with the fallback on, as
installed, a .op whose Newton iterations, gmin stepping and source
stepping all fail is finished by a transient and leaves a full plot, so
only the 1 mV check of the common mode judges that case. The offset
bench read the same vos_mv (0.039 mV) and op_cm_error_mv
(-0.0133722 mV) with the old and the new control blocks, at 26.9 and
26.8 CPU-seconds (offset, tt, nominal sample, extracted sha_core).

2.15 Sine record settled at a wrong common mode
-----------------------------------------------

Under the planted clkgen fault the model bench's transistor record was
refused by the settle-in check, which then stood at 10 mV on the common
mode at the first record sample (43.9 mV at tt), and the agreement
printed 999 dB, a value that reads like a figure (DR26). A void record
that fails the bench would lose the fault's catch, because signoff
counts a crashed run as no catch. One run of the model bench on a
patched copy (model, tt, extracted sha_core, 441 CPU-seconds) shows that
the record has settled at a wrong common mode and is not still moving.
Over its 128 samples the common mode averages 34.6 mV above vcm and
follows the signal with 13.1 mV at twice the input frequency, with the
PMOS halves on p2b on through hold (section 2.17). Its mean moves by 0.12 mV
between the record's halves, against 0.005 mV on the clean circuit.

Fix: the settle-in check refuses a record whose common mode moves by
more than 1 mV between the record's halves. The move is the step
between the halves in a least-squares fit that also holds the input's
fundamental and the harmonics that THD counts, so a common mode that
follows the signal does not read as drift. The error at the first record
sample is still printed as cm_error_mv and judged by the own row
sine_settle_in (10 mV), so no gate is eased. A record that is still
refused fails the model bench, in place of the 999 dB of section 7.8.

The table lists cm_error_mv and the move, both in mV, of every record
(sine and sine_se, extracted sha_core; the fault's records from the sine
bench on a patched copy, tt from the model bench).

.. list-table::
   :header-rows: 1

   * - record
     - tt
     - ss_3v0_m40
     - ss_3v0_85
     - ff_3v6_85
   * - sine
     - -2.38, -0.005
     - 0.41, -0.003
     - 1.68, -0.005
     - -4.77, -0.009
   * - sine_se
     - -1.19, -0.020
     - 1.43, -0.004
     - 3.02, -0.013
     - -3.59, -0.009
   * - sine, clkgen fault
     - 43.94, 0.117
     - 53.53, 0.191
     - 55.30, 0.265
     - 39.39, 0.088

A first form of the check compared the plain means of the halves. Each
half holds a whole number of cycles of every even harmonic, but not of
the fundamental, and the single-ended records, whose common mode
carries 1.8 mV to 2.3 mV at the fundamental, read -0.27 to -0.40 mV
from it, which the fit removes. Every figure of both benches at the four
corners is the same, digit for digit, from the old and the new
post-processing of the same waveforms (sine and sine_se, 198 to 237
CPU-seconds a run), and the sine figures equal those of the README's
results table from the last clean-clone run (THD -96.53 dBc at tt and
-87.39 dBc at ff_3v6_85, common mode -4.77 mV at ff_3v6_85). The
fault's records at the other corners read -31.52, -38.83 and
-53.91 dBc (sine, patched copy).

With the new check the model bench under the fault printed
thd_gap_db = 1.61 dB (transistors -46.83 dBc, model -48.44 dBc) and
model_enob 7.73 bit, which fails its row, so the fault is still caught
at tt (model, tt, patched copy, 461 CPU-seconds). The model bench under
the fault was not run at the other corners. Its transistor records
there are the sine records above, which the check keeps. The clean model
bench read enob_bits 11.11 and thd_gap_db 0.864 dB, as in the README's
results table (model, tt, 465 CPU-seconds).

2.16 Model tests blind to a sign flip
-------------------------------------

The model's tests judged THD, gain in dB and SINAD, which a flipped
output sign leaves unchanged, and no case depended on the hand-over of
the kept value. Two cases now compare every held value of a record with
a value worked out by hand. With ideal parameters each held value must
be the input at its p2e edge behind S1's tracking lag, within 10 uV.
With a hold loop slow enough to leave exp(-2) of each hold's start in
the kept value, that start must be the reset level plus the share of
the previous kept value over it, within 10 uV. The model as committed
met them within 0.75 uV and 0.65 uV. Three scratch copies of
model/rousha.sv were run against the tests, and each failed a new case
while the eight earlier cases passed. They were the output's sign
flipped, the hold started at the reset level, and the kept value taken
from the settled target instead of the output. A hold one model step
longer or shorter misses the second case by 66 uV.

The fits of model/characterise.py are now pure functions
(``static_figures``, ``ramp_fit`` and ``static_solution``), called by
the bench as before. On a random swept curve and ramp they return bit
for bit what the previous code computed. They are tested against an
op-amp curve of known offset, gain and cubic term, whose middle and edge
gains are known, and a ramp whose gain and residual are known.

2.17 Fault texts
----------------

The planted faults' patches said less than they do. With the p2b
driver fed from p2b_1 (tests/faults/clkgen_p2b_tap.patch), p2b has the
polarity of p2, so every PMOS on p2b is off in sampling and on through
hold. S1 samples through its NMOS alone and in hold joins both inputs to
the Cs input plates that S5 shorts. The CMFB's PMOS halves on p2b join
each output to a refresh plate held at vcm through hold, and its p2b
dummy switches with p2, so its charge adds to that of the p2 switches.
With S1's PMOS gates on p2 (tests/faults/s1_nmos_only.patch) the PMOS
halves are off while S1 samples but on through hold. Both texts now say
so. All three patches still apply to the tree (``patch -p1
--dry-run``), and the text of sha_core_swapped_unit.patch was found
right.

3. Layout
=========

3.1 Cs and Cf wired unequally
-----------------------------

In the first array wiring the Cs bottom-plate lines ran beside the
summing-node straps and the Cf lines did not, so csp coupled 12.9 fF to
sumn and cfp nothing (extraction of sha_core). That coupling sits in
parallel with Cs alone and moves the gain. Each column now has its own
Metal4 line per capacitor, Cs on one side and Cf on the other at equal
distance, and both couple 12.95 fF.

3.2 Output common mode 35 mV high on the extracted core
-------------------------------------------------------

The first whole-circuit sine run on the extracted core held every sample
35 mV above vcm (sine, tt, extracted), against 0.4 mV on the schematic,
and the start-up bench never saw the output common mode settle. The
clock lines coupled onto the CMFB's floating nodes: p1 3.3 fF onto each
refresh capacitor's gate-side plate, and 5.6 fF from the six clocks onto
the cmfb line. Every edge landed as charge that the CMFB holds. A run
with those 30 wiring capacitances removed read 0.1 mV to 0.8 mV, which
confirmed it. The CMFB switch rows were turned so that the clock tracks
reach them from outside while the floating nets stay in the band between
them, with an avss track between the driven and the clock tracks, and
S2's clock lines were moved off the CMFB capacitors under an avss strip.
The clock coupling onto each floating node is now 0.23 fF or less in
total, and onto vcm 2.8 fF or less from any one clock (was 31.9 fF from
p2eb).

4. Crossings
============

4.1 p2 skew at the slow, cold, high-supply crossing
---------------------------------------------------

``make crossings`` ran the clock, ron, loop, startup and sine benches at
the four crossings of the specification's ranges (doc/crossings.rst,
schematic clkgen and bias with the extracted sha_core). 87 of 88 figures
met their rows in the first run. p2 against p2b read 20.3 ps against the
own 20 ps at ss devices, 3.6 V and -40 C, where the four corners read
3.9 ps to 14.8 ps.

Cause: the pair's two edges do not move alike with the supply. Printing
both edges (clock bench, t_p2_fall - t_p2b_rise and t_p2_rise -
t_p2b_fall, schematic clkgen with the extracted sha_core) at the four
corners and at the two supply crossings gave:

- as first trimmed (keepers 0.4 of the taper stage, xp23 nmos 14u, pass
  gate 0.425u/1.06u): fall edge -14.8 ps (ss_3v0_85) to +20.3 ps (ss
  3.6 V -40 C), a spread of 35.1 ps; rise edge -9.5 to +1.4 ps. The fall
  edge moves about 40 ps per volt of supply, the rise edge about 10.
- attempt 1, drivers 1.5 times larger: the spread grew (recorded in the
  first run, not kept).
- attempt 2, pass gate 0.40u/1.0u alone: fall edge -22.7 to +15.0 ps;
  the centre moves but the spread grows to 37.7 ps.
- attempt 3, keepers at 0.8 of the taper stage: fall edge +4.2 to
  +33.0 ps (spread 28.8 ps), rise edge +6.0 to +8.8 ps. Keepers at 1.2
  read +14.7 to +41.3 ps (spread 26.6 ps) with a slower rise edge, so 0.8
  was kept.
- with the keepers at 0.8, xp23's nmos (p2's fall) 14u to 20u moved the
  fall edge by -30 ps and the rise edge by +15 ps; the pass gate moves
  both by about -5.6 ps for each 0.025u. Solving the two for the centre
  gave xp23 nmos 16.1u and pass gate 0.375u/0.94u.

Fix: keepers 2.2u/5.6u and 2.6u/6.8u, xp23 nmos 16.1u, xp2b1 0.375u/0.94u.
The fall edge now reads -14.8 ps (ss_3v0_85) to +3.1 ps over the four
corners and -15.8 ps (ff 3.0 V 85 C) to +14.6 ps (ss 3.6 V -40 C) at the
supply crossings; the rise edge +5.4 to +9.2 ps; the mismatch row at tt
reads 7.8 ps at 3 sigma of 30 samples (was 16.3 ps). The re-run of
``make crossings`` met 88 of 88 figures (doc/crossings.rst). Note that S1's turn-off after S2 has
opened moves only vx, which is common mode, so this skew moves no
conversion figure (design review, DR7). On the design with 4.0 pF
capacitors, the op-amp at 7/6 of its current and the start-up rows of
section 2.13, ``make crossings`` met 100 of 100 figures
(doc/crossings.rst).

5. Model
========

5.1 Model THD 12 dB better than the transistors
-----------------------------------------------

The first model took the op-amp's static transfer (DC sweep of the hold
configuration), S1's resistance and plate capacitance across the swing
(1 MHz AC at 25 levels), the hold loop's crossover and feedback factor,
the slew rate and next-stage charge share of a -1 V to +1 V step, and
the held output at zero input as S2's injection. With its noise draw
off, it read -97.3 dBc at 1.09375 MHz on the tt parameters (model, tt,
parameters from the extracted sha_core), against -85.45 dBc from the
transistors (sine, tt, extracted). The op-amp's curve alone gave
-101.5 dBc, S1 alone -99.4 dBc, and the settling terms nothing.

Two runs located what was missing before any parameter was changed:

- The sine bench with a hold phase 10 ns longer (60 ns period, 0.911 MHz
  input, tt, extracted) read -85.47 dBc, so incomplete settling is not
  the cause.
- The outputs of that run read 0.5 ns before the falling edge of p1n
  gave -90.6 dBc (HD3 -91.0, HD5 -111 dBc), against -85.5 dBc at the
  edge itself (HD3 -87.9, HD5 -90.9, HD7 -94.5 dBc). The step bench showed
  the cause: as the next stage's sampling-node switches open, the output
  moves by +0.20 mV at +1 V and -0.25 mV at -1 V within 0.2 ns, and the
  move saturates beyond about 0.6 V. The p1n edge, where the thd row
  reads the output, falls in the middle of it.

Fix: the step transient of the characterisation now ends with a ramp
of 17 DC levels across the swing. At each level it reads the plateau
0.5 ns before the p1n edge and the move up to the edge. The model adds
the move to the output at its p1n edge. It also adds what the op-amp's
curve and Cs/Cf leave unexplained in the plateau, about 20 uV either
way, to the sampled level. Model and transistors then read -85.74 and
-85.45 dBc at tt (model HD3 -88.0, HD5 -91.4 dBc, against -87.9 and
-90.9 dBc in the longer-hold run).
Without the move the model reads -90.1 dBc, and without the plateau
term it reads -88.0 dBc.
The benches and the model now take the kept charge instead, and the
move is gone (section 5.4).

5.2 Agreement nearest its limit at ss_3v0_85
--------------------------------------------

The agreement bench read thd_gap_db 0.29 dB at tt, 1.28 at ss_3v0_m40,
2.68 at ss_3v0_85 and 0.39 at ff_3v6_85 (agreement, each corner,
extracted sha_core). At ss_3v0_85 the model reads -83.0 dBc against
-85.7 dBc from the transistors. The step transient there shows the cause
of the spread. Between the fall of p2 and the rise of p1 (1.7 ns at
ss_3v0_85) the op-amp is open-loop and its output wanders by up to
0.75 V, and the level at which the hold phase starts no longer follows
the sample and the previous kept value: a fit of that level to both left
0.21 V rms unexplained at ss_3v0_85, against 4 mV at tt. The model starts
each hold from the next stage's charge share alone, so this is not
modelled. The row is met at every corner, and the case is kept as a
known limit of the model.

5.3 Model fault not counted as caught
-------------------------------------

The first planted model fault gave the NMOS cascode bias device its gate
from vbn instead of its own drain. The model rows failed at ss_3v0_85
(9.61 bit) and ff_3v6_85 (8.80 bit), but at ss_3v0_m40 the step deck's
trim found no crossing of vcm (op_cm_error_mv 804 mV), because vbnc was
then set by two current sources in series and the DC solution differed
from deck to deck. signoff counts a run that gives no value as an error,
not as a catch, so the fault check failed (CI on a clean clone, 2630 s).

Fix: the fault is now a clkgen slip whose DC solution is well defined.
The p2b driver takes its input one stage too early, so S1 samples through
its NMOS alone (model_enob 7.74 bit at tt, 1.84 at ss_3v0_m40, 4.06 at
ss_3v0_85 and 8.16 at ff_3v6_85, model, patched clkgen, extracted
sha_core). Its first run lost the .op at ss_3v0_m40 in the trim's coarse
sweep at a tie of 0.85 V, past the crossing at 1.11 V. The coarse sweep
now runs from 1.45 V to 0.9 V. Every tie level met over the corners, the
mismatch samples and the fault runs lies between 1.00 V and 1.21 V, and
the grid points are the same as before, so no figure of the clean design
moves.

5.4 Model handed over the bench's read instant
----------------------------------------------

The model took the op-amp's static curve with the clock low, in the
sampling configuration, although its comment said hold, and it added to
its output at the p1n edge the move that the step deck read there
(transfer_kick, section 5.1). That move stood for the instant at which
the bench read the SHA output, not for anything the next stage keeps.
The static curve is now taken with the clock held high (the trimmed tie
moved by 6 uV and the curve's figures by 0.005 dB or less, tt). The step
deck reads the next stage's kept charge at each level, between the p1n
and p1d edges as the sine bench does, the transfer table has no kick
column, and the model's output at its p1n edge is the kept value. The
share of DR9 is taken from the previous kept value.

On the kept charge the agreement first missed at tt and ss_3v0_85
(4.73 and 5.50 dB, model, next stage of section 1.9). Two causes were
found. At ss_3v0_85 the first ramp level followed two zeros while every
other level followed one a step below it, and the kept value carries
about 150 uV of that history, so the residual jumped between the first
two levels. The ramp now starts from a lead-in level one step below it.
With the clock lines of section 6.2 and the next stage of section 1.13
the gap at ss_3v0_85 still read 5.75 dB (model -84.16 dBc against
-89.90 dBc), and the hold-start share read -0.094 there against 0.50 to
0.60 at the other corners. The op-amp moves the output up before p1d
joins the next stage's input plates, so the lowest point of the hold
start no longer showed the share. The share is now the output's jump
across the p1d rise (0.5 ns either side), which reads 0.56, 0.50, 0.36
and 0.56 (tt, ss_3v0_m40, ss_3v0_85, ff_3v6_85), and the model
parameters of that run with it read -87.85 dBc at ss_3v0_85, a gap of
2.05 dB, with the other corners within 0.01 dB of before (model binary
on that run's parameters).

At tt the transistor sine at the bench's reltol 1e-3 reads the kept
charge at -95.27 dBc, against -97.43 dBc at 3e-4 and at 1e-4 (sine, tt,
extracted, 335 and 483 CPU-seconds against about 210), and the model
reads -97.34 dBc. About 2 dB of the tt gap is therefore the transistor
run's own tolerance. Running the agreement's sine at 3e-4 would cost
about 1,000 CPU-seconds over the model bench and its fault run, which
the budget does not hold, so the spread is recorded here.

The step transient keeps its 0.05 ns cap. A 0.1 ns cap moved the
residual span by 6 % at ss_3v0_85 and a 0.2 ns cap the model's THD by
0.21 dB at tt, and neither saved more than 4 % of the bench. The planted
clkgen fault still fails model_enob at every corner (7.73, 1.84, 4.06 and
8.16 bit, model, patched clkgen, before the clock lines of section 6.2).

5.5 Clkgen fault counted as not caught
--------------------------------------

The first clean-clone run after the clock-line work counted the planted
clkgen fault as not caught. Under the fault, one of the 50 AC operating
points of the S1 sweep (tt, the second input level) failed to converge
through gmin, source stepping and the transient op, so the model bench
exited with no figures at tt, and signoff counts a run with no value as
an error, not a catch. Every AC analysis solves its operating point from
scratch. A 1e15 ohm shunt on every node of that sweep (option rshunt)
let all 50 converge under the fault, and left the clean S1 table at tt
unchanged to a part in 1e8 (the trimmed cmfb node moves by about
1 uV). The next clean-clone run caught both faults.

5.6 Agreement missed at ss_3v0_85 after the 4.0 pF capacitors
-------------------------------------------------------------

With the 4.0 pF capacitors and the op-amp at 7/6 of its current
(section 1.7) the clean-clone CI run missed model_agreement at
ss_3v0_85 alone: the model read -85.64 dBc against -89.14 dBc from the
transistors, a gap of 3.50 dB, with 1.18, 1.18 and 0.08 dB at tt,
ss_3v0_m40 and ff_3v6_85 (model, each corner, extracted sha_core).

Attempt 1. S1's plate capacitance was taken from the plate's lag behind
the source in place of the current into the input, on the idea that
S1's channel charge was counted at full weight. The capacitance moved by
0.01 % and the model's THD by less than 0.001 dB (model, ss_3v0_85), so
the S1 table was not the cause, and the change was dropped.

Runs that located the cause (ss_3v0_85, extracted sha_core, the model's
own deck folders):

- A transient with the sampling phase held by a DC clock and a
  1.09375 MHz differential sine tracked through S1 read the plates at
  HD3 -87.8 and HD5 -93.3 dBc, as the model's tracking with the S1
  table gives (-87.7 and -93.3 dBc, worked out from the same table). The
  model's tracking is therefore right for a switch that stays closed.
- The clocked sine deck at reltol 1e-4 with a 0.1 ns cap read the
  charge on Cs (plate minus summing node) 0.2 ns before p2e opens at
  HD3 -89.1 dBc, and the kept value at HD3 -91.3 dBc and THD
  -88.83 dBc. The third harmonic lies mostly in quadrature with the
  fundamental (34 ppm on Cs, 24 ppm in the kept value), as a lag whose
  size follows the level gives. The same deck at reltol 1e-3 with the
  0.1 ns cap read -89.98 dBc.
- The model's HD2 read -93.2 dBc, against -107.5 dBc in the kept value
  of that transistor run. The step deck had read the transfer on a
  single rising ramp, each level after a step up from the one below,
  and the kept value still carries a part of the previous kept value:
  the op-amp settles with a tail slower than the hold loop's 2.27 ns
  time constant (read on the SHA output, the part falls from 143 ppm
  2 ns before the p1n edge to 90 ppm at it mid-swing, about 4.3 ns).
  That part grows towards the swing's ends, and on one ramp direction
  it read as an even-order term of the transfer.

Fix: the step deck runs the ramp upwards and then downwards, each from
a lead-in one step beyond its first level. With k = s + m (p - s) for a
kept value k after a previous kept value p, the two ramps give each
level's own transfer s and its memory m apart
(``characterise.memory_fit``). The model's own memory, the hold-start
share left after settling with tau, is taken off m, and the model adds
m (previous kept - output) to its output as the next stage keeps it.
With seventeen levels a ramp the gaps read 0.48, 0.39, 2.33 and 0.05 dB
(model, tt, ss_3v0_m40, ss_3v0_85, ff_3v6_85, extracted), the model's
HD2 at ss_3v0_85 fell to -103.6 dBc, and the memory read 77 ppm
mid-swing and up to 428 ppm at the ends there, against 68 ppm or less
at the other three corners. Those runs ran the step deck for 45 periods
against 27, which the CI budget does not hold with the model fault's
four runs, so each ramp now has nine levels in 0.25 V steps (29
periods). Every second level of the seventeen-level tables moved the
model by 0.2 dB or less at each corner (model binary on those runs'
parameters), and the nine-level run at ss_3v0_85 read a gap of 1.69 dB
(model -90.84 dBc, memory 80 ppm mid-swing, 435 ppm at the ends).

What is left: at ss_3v0_85 the model's quadrature HD3 is now about half
the transistors' (12.5 against 24 ppm, seventeen-level run), so the
model reads better than the circuit there. The charge on Cs in the
clocked circuit already differs from that of a switch that stays closed
(34 against 41 ppm in quadrature), because the op-amp is still
recovering from the plates' jump when p2e opens, and the model does not
carry that recovery.

6. Clock
========

6.1 Settling margin at 45 % high time
-------------------------------------

``make duty`` ran the sine, settle and clock benches with the clock high
for 45 % and 55 % of its period at ss_3v0_85 and ff_3v6_85 (doc/duty.rst,
sha_core extracted). 67 of 68 figures met their rows. With 45 % high time
at ss_3v0_85 the settle row read 0.0394 % FS, which meets the
specification's 0.05 % FS but misses the own 0.025 % FS margin row (it
reads 0.0168 % FS at 50 %). The hold phase is 2.5 ns shorter, about 1.1
time constants of the hold loop at that corner (tau 2.27 ns, model bench).

Fix: none in the circuit. The datasheet specifies a clock high time of
50 % to 55 % of the period, over which every row holds, and states that
the specification's rows still hold at 45 %.

That statement did not survive the kept-charge reading (section 1.22).
On the design with 4.0 pF capacitors and the op-amp at 7/6 of its
current (commit 5230ac1), ``make duty`` met 74 of 76 figures
(doc/duty.rst, sha_core extracted). Every specification row holds at
45 % and 55 % at both corners; settle reads 0.0324 % FS at 45 % and
0.0478 % FS at 55 % at ss_3v0_85 (0.00115 and 0.00075 % FS at
ff_3v6_85), so the own margin row of half the limit (0.025 % FS) is
missed at ss_3v0_85 at both ends. At 55 % the sampling phase is 2.5 ns
shorter, and the op-amp has less time to recover from the plates' jump
before p2e opens, so the held value carries more of the previous one
(section 5.6). The datasheet now gives 45 % to 55 % for the
specification's rows and the benches' 49 % (24.5 ns) as the point at
which the own margin holds.

6.2 Clock lines without wire loads
----------------------------------

The top level loaded only the bias lines and the six sha_core clocks.
p1n, p1nb, p1d and p1db, which run past sha_core to the next stage, and
vcm carried no wire estimate, and clkgen had none inside, while the
clock bench started from an untrimmed operating point and measured
while the summing nodes still fell from 3.17 V (section 7.7). The top
level now puts 70 fF on each next-stage clock line (about 400 um of
Metal3) and 50 fF on vcm, and clkgen carries 1 fF to 20 fF on its inner
lines, each with its assumed length beside it. Metal2 and Metal3 are
taken at the kit's routing estimates of 0.169 and 0.183 fF/um. With the
wires and the old sizes the gate delay rose from 119 to 131 ps and,
settled, the p1 and p1d fall edges sat 36 ps from their complements
(clock, tt, trimmed start, scratch run).

The clock bench now includes the trim and measures one full period
after the operating point, from 60 ns to 110 ns. Against a window from
360 ns every skew and edge moved by 0.18 ps or less and every advance by
0.007 gate delays (clock, four corners). clkgen was trimmed again: the
p1n, p1 and p1d pairs got wider tapers, drivers and keepers, the pass
gates and final-stage NMOS re-centred each pair over the corners, and
the p2e pair, which has no row, came from 72 ps to 12.9 ps at worst.
Keepers at 0.8 of the taper stage made each pair close to a latch, and
the trim's .op failed at 4 of 30 mismatch samples (tt). Keepers at 0.5
to 0.6 of the taper gave no failure over the 30 samples or at the other
corners, and are kept. The p1d and p1db drivers were then scaled by
1.35 and 1.43 for the doubled input switches of section 1.13. That put
p1d's fall 21.4 ps after p1db's rise at the crossing of ss devices,
3.6 V and -40 C (clock, ``make crossings``), against -7.3 ps at
ss_3v0_85, and xp1d3's NMOS went from 7.0 um to 7.6 um to centre it:
15.1 ps at that crossing, -14.4 ps at ff devices, 3.0 V and 85 C, and
-14.5 ps at ss_3v0_85. Two
mismatch rows now cover the exported pairs (p1n against p1nb, p1d
against p1db). The clock bench read skews of at most 13.8 ps (p2,
ss_3v0_85), 12.2 ps (p1, ss_3v0_85), 6.0 ps (p1n, ff_3v6_85) and
13.0 ps (p1d, ff_3v6_85), and 3-sigma ends of 8.2, 11.5, 8.6 and
14.0 ps over 30 samples at tt (clock, extracted sha_core, before the
clean-clone run), at about 15 CPU-seconds a run against 18 before.

Run with samples at ss_3v0_85, which CI does not do, the p2 and p1
mismatch rows read -24.5 and -20.5 ps at their 3-sigma ends (clock, 30
samples, ss_3v0_85, before the p1d drivers were scaled). The old design
read -25.2 and -21.6 ps there. The rows are specified at the typical
corner, and the corner spread of the p1 fall edge (-9.1 ps to +8.8 ps)
leaves no room to centre both ends at once. This is recorded as a limit
of the present clkgen.

6.3 Datasheet conditions beyond the runs
----------------------------------------

Three statements of the datasheet and README claimed more conditions
than the benches ran. Each case below fails in runs made outside the
project's sweeps, whose figures are not kept here.

``make duty`` set the pulse's flat top (clock_high) to 22.5 ns and
27.5 ns. With the 0.5 ns edges that is 23.0 ns and 28.0 ns between the
clock's 50 % points, 46 % and 56 % of the period, and not the 45 % and
55 % that doc/duty.rst and the datasheet gave. The benches' 24.5 ns flat
top is 50 %, not 49 %, and the high times of sections 1.22 and 6.1 are
flat tops too. With a 45 % high time between the 50 % points (22.0 ns
flat) the settle row fails at ss_3v0_85, also with the benches' solver
settings (method=gear, reltol=1e-4) and with the time step halved.
Away from 50 % the settle bench's tenfold-hold reference keeps the
nominal low time (clock_high 249.5 ns in a 275 ns period), so the
sample measured at 46 % or 56 % and its reference are not sampled for
the same time. The own margin figures at those ends (0.0324 and
0.0478 % FS at ss_3v0_85, section 6.1) are not the settling of one
sample.

With iref at 16 uA (20 % low) and all else nominal, the settle row
fails at ss_3v0_85 at 50 % high time. Every bench runs at 20 uA, and
the one recorded run at another current is the start-up scratch run of
section 2.13.

The clock bench holds both inputs at vcm. With a static differential
input of +1 V or -1 V the switch gates load the phases differently, and
at ss_3v0_85 the turn-off skew of p1d and p1db exceeds 20 ps, also with
a 2 ps time step and with the benches' solver settings. No
specification row moves, because p1n opens first.

Fix: none in the circuit. The datasheet and README give the high time
between the 50 % points, 46 % to 56 % for the specification's rows, and
state that 45 % fails the settle row at ss_3v0_85. The iref rows say
that every row is shown at 20 uA and that 16 uA fails the settle row at
ss_3v0_85, and the skew claim names the inputs at vcm with the p1d/p1db
case at the range ends. ``sweeps/duty.py`` labels its runs 46 % and
56 % and withdraws the settle_margin figures, and doc/duty.rst was
written again by its writer from the recorded results. Left open: a
settle reference that keeps the measured run's low time, an iref range
over which every row holds, and a p1d/p1db skew within 20 ps over the
input range.

7. CI cost
==========

A CI machine may have two cores and 120 minutes, so the whole of
.ci/run is held to 8,000 CPU-seconds. The clean-clone run before this
work spent about 15,600, of which the sign-off benches took 14,120 (sine
2,040, sine_se 2,010, agreement 3,740, offset 1,520, startup 1,300,
model 1,260, clock 1,230) and planted faults, tests and the layout the
rest. Cost was cut by simulating less. No row, corner, record length or
mismatch sample was dropped. Each change below was run at the four
corners (and over the 30 mismatch samples where a row has them) against
the unchanged bench run the same way, with the bound stated before the
candidates were run. The CPU figures of this section are from runs that
shared the machine with other simulations, so differences under about
10 % between two of them mean little. Every figure is from the whole
circuit with sha_core extracted.

7.1 Model and agreement
-----------------------

The agreement bench characterised the corner a second time to compare
the model with one transistor sine run. The model bench now does both
from one characterisation. It writes the parameters twice, once with the
noise draw for the ENOB records and once without it for the agreement
record, and measures the sine deck's waveform with the record settings
that it reads from the sine bench's own post-processing in
signoff/rousha.toml. Section 7.11 gives where that waveform comes from.

At tt the characterisation spent about 70 s in the S1 sweep, 14 s in
the static curve, 20 s in the loop and noise runs, 260 s in the step
transient and 30 s building the model (run folder times, shared
machine). The step transient started with 16 periods at zero input. With
4 the trimmed operating point has settled, and every figure of the bench
stayed within 0.002 bit of ENOB, 0.02 dB of THD and 0.002 mV of the
output move at the p1n edge at every corner (model, four corners).
Loosening the step transient to reltol 1e-3 with a 0.2 ns step cap
halved it but moved the output move at the p1n edge from 0.45 to
0.33 mV at tt and from 1.01 to 0.77 mV at ff_3v6_85, and that move sets
the model's THD by several dB (section 5.1), so it was not kept. A 0.1 ns
cap at reltol 1e-4 read the same figures and saved nothing, because the
truncation error, not the cap, sets the steps there. With the 0.05 ns cap
kept, reltol 1e-3 still moved the output move to 0.34 mV at tt and the
model's noiseless THD by 0.85 dB. reltol 3e-4 moved the output move by
up to 0.05 mV (ff_3v6_85) and the noiseless THD by 0.11 dB at tt, and
the whole bench's CPU time by under a tenth, so the step transient keeps
reltol 1e-4.

7.2 Sine and single-ended sine
------------------------------

The bound set for the sine decks was 1.5 dB of THD (every corner reads
at least 17 dB inside the -66 dBc limit), 0.002 dB of gain, 0.01 mA of
supply current, 0.5 mV of kept-value error and 1 mV of common mode at
the start of the record. The decks ran 32 settle-in periods and 128
held samples at reltol 1e-4 with a 0.2 ns step cap. The table lists
THD in dBc and gain in dB (sine, four corners).

.. list-table::
   :header-rows: 1

   * - settings
     - tt
     - ss_3v0_m40
     - ss_3v0_85
     - ff_3v6_85
     - CPU s, four corners
   * - reltol 1e-4, 0.2 ns, 8.01 us (before)
     - -85.46, -0.0287
     - -86.41, -0.0308
     - -85.70, -0.0331
     - -83.50, -0.0287
     - about 2,350
   * - reltol 1e-3, 0.2 ns, 8.01 us
     - -85.81, -0.0294
     - -85.18, -0.0309
     - -84.54, -0.0333
     - -84.54, -0.0296
     - 996
   * - reltol 1e-3, 0.5 ns, 7.21 us
     - -85.87, -0.0293
     - -85.22, -0.0309
     - -84.39, -0.0333
     - -84.69, -0.0297
     - 764
   * - reltol 1e-4, 0.5 ns, 6.81 us
     - -85.40, -0.0287
     - -86.40, -0.0308
     - -85.82, -0.0331
     - -83.53, -0.0287
     - 1,901
   * - reltol 1e-3, 0.5 ns, 6.81 us (kept, clean-clone CI run)
     - -85.82, -0.0293
     - -85.19, -0.0309
     - -84.38, -0.0333
     - -84.70, -0.0297
     - 793 and 883 run-folder seconds (two runs)

At reltol 1e-3 THD moves by up to 1.23 dB either way (better at three
corners, worse at ff_3v6_85), gain by 0.001 dB, supply current by
0.001 mA, the kept-value error by 0.35 mV and the record's common mode
by 0.5 mV, all within the bound. The step cap and the length alone save
only a fifth, so the tolerance is what halves the run. The single-ended
deck read -70.35, -63.93, -65.15 and -77.40 dBc at 1e-4 and -70.36,
-63.93, -65.13 and -77.55 dBc at 1e-3 with the 0.5 ns cap (sine_se, tt,
ss_3v0_m40, ss_3v0_85, ff_3v6_85), at 2,337 and 871 CPU-seconds.

The settle-in was read from one 8.01 us waveform at reltol 1e-3 with the
record started after 32, 16, 8 and 4 periods. From 8 periods on, THD
stays within 0.05 dB and gain within 0.00001 dB of the 32-period record
at every corner, and the common mode within 0.4 mV. After 4 periods the
common mode still moves by 0.9 mV. Both decks now run 8 settle-in
periods at reltol 1e-3 with a 0.5 ns cap, 6.81 us in all, and the sine
bench's post-processing skips 8 edges. The trim ahead of the transient
keeps reltol 1e-4.

Note that this puts a numerical spread of about 1.3 dB on the transistor
THD that the model's agreement row compares with, and the gap moves by
the same amount. In the CI run on a clean clone the transistors read
-85.82, -85.19, -84.38 and -84.70 dBc and the gap 0.09, 2.54, 1.33 and
0.81 dB (model, tt, ss_3v0_m40, ss_3v0_85, ff_3v6_85, against the
model's -85.74, -87.73, -83.05 and -83.89 dBc). At reltol 1e-4 the gaps
had been 0.29, 1.28, 2.68 and 0.39 dB. The row is now nearest its limit
at ss_3v0_m40, with 0.46 dB to spare, and 1.2 dB of that gap comes from
the transistor run's tolerance, not from the model. Running the
agreement's transistor record at 1e-4 would cost about 2,000
CPU-seconds more with the planted model fault, which the budget does not
hold. This is recorded so that a later change of the model or of the
sine deck is judged against this spread.

7.3 Settle
----------

The settling row resolves 0.01 % of full scale, so both of its runs keep
reltol 1e-4 (a run at 1e-3 read 0.01715 against 0.0168 % FS at
ss_3v0_85 and saved no time). The run with the tenfold hold spent most
of its steps on the 0.1 ns cap through 2.2 us of flat hold, and only
its value at the end of the measured hold phase is used, so its cap is
now 0.5 ns. The bound was 0.001 % FS (20 uV differential). The error read
0.0015, 0.0024, 0.0168 and 0.00093 % FS before and 0.00165, 0.0026,
0.01755 and 0.00086 % FS after (settle, tt, ss_3v0_m40, ss_3v0_85,
ff_3v6_85), with the kept-value error unchanged, at 458 and 314
CPU-seconds.

7.4 Clock
---------

The bound was 1 ps on every skew, 0.05 gate delays on every advance,
5 ps on the non-overlap and 1 ps on either end of the 3-sigma spread of
both signed skews, over the four corners and the 30 samples that CI runs
(34 runs). A 100 ps step cap in place of 20 ps moved no advance by more
than 0.008 gate delays, no skew by more than 0.3 ps, the non-overlap by
0.2 ps and the 3-sigma ends by 0.16 ps (clkgen schematic with the
extracted core), at 546 against 982 CPU-seconds. Caps of 200 ps and
500 ps saved no more, because each step then needs more Newton
iterations. reltol 1e-3 with the 100 ps cap moved skew_p1n by 5.4 ps and
the non-overlap by 7.3 ps, and 3e-4 moved skew_p1n by 1.3 ps, so the
deck keeps reltol 1e-4. Starting the window one period earlier moved the
p1 skews by up to 11.5 ps, which section 7.7 explains.

7.5 Loop, noise and the drawn core's loop
-----------------------------------------

The loop and noise benches each run a 1 us transient for the tail
current while converting, which took about three quarters of their
time. It now runs 0.6 us at reltol 1e-3 and averages over the last
0.3 us (six periods). The tail current moved by at most 0.1 uA in
1,360 uA and tail_error_pct by at most 0.0008 % at the four corners
(loop, 391 against 151 CPU-seconds).

signoff/core.toml judges one row, the hold-loop phase margin of Magic's
own netlist, but ran the whole loop bench on that netlist, whose 603
devices make every run several times slower. It now runs the hold loop
alone (``loop.py --hold``). pm_hold read the same 81.24, 83.12, 84.87
and 79.69 deg, at 119 against 791 CPU-seconds (loop, core.toml, four
corners).

7.6 Offset and start-up
-----------------------

For the offset row the bound was 0.01 mV on each of the 30 samples and
0.02 mV on the 3-sigma figure. The bench read eight held values from the
fifth p1n edge on, over 640 ns at reltol 1e-4 with a 0.1 ns cap. Only
the first two held values sit apart from the later ones (up to 45 uV
low while the common mode leaves the trim), so the eight values are now
read from the third edge on, over 490 ns, at reltol 3e-4 with a 0.5 ns
cap. On the circuit of that time each sample moved by under 5 uV and
the 3-sigma ends by under 4 uV, in 45 % less CPU time (offset, tt, 30
samples). reltol 1e-3 moved single samples by up to 10 uV, at the edge
of the bound, so it was not kept. The current figures are those of the
clean-clone run of section 7.10, which read 0.2866 mV at 3 sigma (the
README's results table) in 945 run-folder seconds.

The start-up bench ran its transient for 6 us at reltol 3e-4, which
took 1,171 run-folder seconds over the four corners in the clean-clone
run of section 7.10. With the final-value rows of section 2.13, the
bound for reltol 1e-3 was set before the runs at one clock period
(0.05 us) on the start-up time and each of its three parts, and at a
tenth of each final-value row's band: 0.5 % on the tail error, 2 mV on
the common-mode error and 0.001 on the held ratio. The table lists both
tolerances on the new bench (startup, extracted sha_core, CPU-seconds of
``signoff sim``).

.. list-table::
   :header-rows: 1

   * - corner
     - time_us
     - tail_error_pct
     - cm_error_mv
     - held_ratio
     - CPU s
   * - tt, 3e-4
     - 1.2765
     - 0.0000
     - -2.076
     - 0.99676
     - 289
   * - tt, 1e-3
     - 1.2765
     - 0.0011
     - -2.222
     - 0.99681
     - 171
   * - ss_3v0_m40, 3e-4
     - 1.2765
     - -0.0325
     - 0.726
     - 0.99649
     - 318
   * - ss_3v0_m40, 1e-3
     - 1.2765
     - -0.0305
     - 0.548
     - 0.99656
     - 198
   * - ss_3v0_85, 3e-4
     - 1.2269
     - -0.0330
     - 1.817
     - 0.99652
     - 255
   * - ss_3v0_85, 1e-3
     - 1.2269
     - -0.0312
     - 1.659
     - 0.99654
     - 171
   * - ff_3v6_85, 3e-4
     - 1.3264
     - 0.0358
     - -4.597
     - 0.99675
     - 276
   * - ff_3v6_85, 1e-3
     - 1.3264
     - 0.0355
     - -4.665
     - 0.99674
     - 170

At reltol 1e-3 every start-up time and each of its parts read the same
to 0.01 ns, the tail error moved by at most 0.002 %, the common-mode
error by at most 0.18 mV (ss_3v0_m40) and the held ratio by at most
7e-5 (ss_3v0_m40), all within the bound, and the four corners took 710
against 1,137 CPU-seconds, so 1e-3 is kept. The earlier runs of this
section had found 1e-3 moving the final common mode by 0.30 mV at
ss_3v0_85, past a bound of 0.1 mV set while the row asked only that it
settle. The plain .op for the tail adds about a second a corner. A 2 ns
step cap saved nothing on the earlier bench, because most of the steps
sit around the clock edges. The run still reaches 6 us, so that any
start-up time up to the 5 us limit can be read with 20 p1n edges after
it, unless an early start-up has already been read from a 3 us run
(section 7.11).

7.7 Clock rows measured before the summing nodes settle
-------------------------------------------------------

The clock bench starts from the operating point with the CMFB tie at
1.0 V, not at its trimmed level, and measures its edges from 110 ns to
210 ns. Runs of the same deck extended to 410 ns, with the window moved
by one period at a time, show that the summing nodes start at 3.17 V and
fall towards 1.5 V with a time constant near 115 ns (ff_3v6_85, every
node written out), and that p1 falls later as they do, because p1 drives
the switches on those nodes. The p1 and p1d skews keep moving
(clock, baseline settings, clkgen schematic with the extracted core):

.. list-table::
   :header-rows: 1

   * - window from
     - 60 ns
     - 110 ns
     - 160 ns
     - 210 ns
     - 260 ns
     - 310 ns
     - 360 ns
   * - skew_p1_signed_ps, tt
     - 0.8
     - 1.2
     - 11.1
     - 19.7
     - 25.3
     - 29.1
     - 31.5
   * - skew_p1_signed_ps, ss_3v0_m40
     - 4.1
     - 4.9
     - 7.4
     - 13.4
     - 18.4
     - 21.9
     - 24.1
   * - skew_p1_signed_ps, ss_3v0_85
     - -10.8
     - -8.6
     - -5.3
     - 1.8
     - 8.5
     - 13.4
     - 16.5
   * - skew_p1_signed_ps, ff_3v6_85
     - -2.7
     - 8.8
     - 20.8
     - 28.7
     - 33.8
     - 37.0
     - 39.3
   * - skew_p1d_ps, tt
     - 4.9
     - 5.1
     - 12.5
     - 19.8
     - 24.5
     - 27.7
     - 29.8
   * - skew_p1d_ps, ff_3v6_85
     - 3.0
     - 10.1
     - 20.4
     - 26.9
     - 31.1
     - 34.1
     - 36.1

A 5 ps step cap, and at ff_3v6_85 also reltol 1e-5, read the same values
within 0.3 ps, so the drift is the circuit's. The p2, p1n and
non-overlap figures stay put, and the p2e advance drifts from 3.72 to
3.59 gate delays at tt. Settled, the p1/p1b skew would be about 35 ps to
45 ps at tt and ff_3v6_85, against the own 20 ps, and the p1d/p1db skew
likewise. So the clock rows clock_skew_p1, clock_skew_p1d and
clock_skew_p1_mismatch read as met only because the window falls early
in this settling. S4 and S5 open on p1 after p1n has frozen the next
stage's charge, so no conversion row depends on this skew, but the rows
as written do not hold in steady state.

Fix: none in this change, whose bound keeps every figure of the last
run. The clock bench must start from the trimmed operating point, as
the other transient benches do, and measure once the summing nodes have
settled, and clkgen's p1 and p1d pairs must then be trimmed again. That
belongs with the wire loads on the clock lines and the new clkgen trim
(design review, DR17), which change the same edges.
Section 6.2 gives that change. The clock bench now starts from the
trimmed level and measures once the circuit has settled.

7.8 Model fault lost when the agreement joined the model bench
--------------------------------------------------------------

The first CI run after the merge counted the clkgen fault as not caught:
at every corner the model bench exited with an error, because the
patched circuit's transistor sine failed the settle-in check (common
mode 44.6 mV from vcm at the first record sample, tt) and the bench
stopped before it printed its ENOB. signoff counts a run that gives no
value as an error, not as a catch. The same run took 7,928
CPU-seconds in all.

Fix: a transistor record refused by the settle-in check now leaves the
agreement at 999 dB, a value that fails its row, and the bench prints
its model rows and the record's common-mode error as usual. Any other
measurement error still stops the bench.

7.9 Where the floor lies
------------------------

Three attempts were made on the CPU total, each recorded with its
clean-clone run or its bench runs.

Attempt 1 is the bench-by-bench work of sections 7.1 to 7.6. Its first
clean-clone run printed 7,928 CPU-seconds (1,514 s on 8 cores), with the
model fault uncounted (section 7.8).

Attempt 2 is the same simulations with the model fault counted. Its
clean-clone run printed 9,005 CPU-seconds (1,700 s). Every bench took
13 % to 15 % longer than in the run before (the sine run at tt 209
against 185 s, the model bench at tt 469 against 406 s) with the same
time points, so the machine ran slower, and the budget is met or missed
by the machine's speed of the day.

Attempt 3 tried the largest remaining family, the four sine records at
each corner, with a 1 ns and a 2 ns step cap in place of 0.5 ns (sine,
four corners). They took 889 and 850 CPU-seconds against 793 to 883 for
0.5 ns, so no saving, and moved THD by up to 0.5 and 1.6 dB, so neither
was kept. The start-up deck then went from reltol 1e-3 to 3e-4
(section 7.6), which costs about 300 CPU-seconds, and the last
clean-clone run printed 8,049 CPU-seconds (1,503 s on 8 cores), 49 over
the budget.

What is left is set by what the rows need. Each corner runs four
transistor sine records of 136 periods (sine, sine_se, the model's
agreement, and the agreement again in the model fault's run), about
3,400 to 3,900 CPU-seconds, and two characterisations (the model bench
and the model fault's run), about 1,700 to 2,000, most of it the step
transient with its 21 held levels. The 30 offset samples take 800 to
1,000, the 34 clock runs 600 to 750, and
settle, loop, noise, the drawn core's own run, the tests and the layout
about 800 to 900. With the start-up at reltol 3e-4 (920 to 1,000) that is
7,900 to 9,100 CPU-seconds, by the machine's speed.
The cuts measured beyond it all cost figures: the step transient at
reltol 3e-4 moves the model's agreement by 0.6 dB at ss_3v0_m40, the
offset deck at 1e-3 moves single samples by 9 uV against a 10 uV bound,
and the sine decks' settle-in of 4 periods moves the record's common
mode by 0.9 mV against 1 mV. The largest single item is the model
fault's run (2,030 to 2,360), because a fault caught by a model row
reruns the whole model bench, agreement included, at every corner.
The three clean-clone runs of these benches printed 7,928, 9,005 and
8,049 CPU-seconds, so the budget sits within the spread of the
machine's speed, and a two-core CI run takes about 67 to 75 minutes.

7.10 Cost after the kept-charge work
------------------------------------

The clean-clone run of the commit "S1 sweep: a 1e15 ohm shunt on every
node, so that each AC operating point converges under the planted
clkgen fault" was green and printed 9,032 CPU-seconds (1,661 s on 8
cores), over the 8,000 budget. Its run-folder seconds were: clkgen
fault 2,418, model 1,793, startup 1,171, offset 945, sine 923, sine_se
913, clock 548, settle 306, noise 179 and loop 165. The clock bench fell
from 612 to 548 (section 6.2). The start-up bench rose from 955 to
1,171 and the fault run from 2,033 to 2,418: the step deck has one more
level (section 5.4) and the model bench's trims and sine decks now run
on larger clkgen drivers. An earlier clean-clone run of the same
benches, made while four other simulations shared the machine, printed
9,005. No cut was made for this run, so the budget stands missed.

7.11 Cost after the noise, start-up and transfer work
-----------------------------------------------------

Four cuts came with the noise, start-up and kept-charge work, each held
to its bench's figures:

- The offset bench reads four held values a sample, from the third to
  the sixth p1n edge, over 290 ns in place of 490 ns. Each of the 30
  samples moved by 5.1 uV or less and the four corners' nominal runs
  were unchanged, in 584 against 942 CPU-seconds (offset, tt, 30
  samples, extracted sha_core).
- The start-up deck runs at reltol 1e-3 (section 7.6), 710 against
  1,137 CPU-seconds over the four corners.
- The model's C++ is compiled at -O1 in place of Verilator's default,
  about 17 against 24 CPU-seconds a build, with the records run as fast.
- The trim's fine sweep steps the tie in 50 uV in place of 10 uV and
  interpolates the crossing between two steps, 2.66 against 3.82
  seconds a trim. Every trimmed .op row of the two clean-clone runs
  below stays within 0.32 mV of vcm against its 20 mV bound (loop,
  noise, settle and offset rows of the README).

The transfer phase of section 1.14 added about 18 % to each deck that
reads the kept charge (section 1.18). The clean-clone run of the commit
"README: 4.0 pF capacitors, the transfer reading, the core's size"
printed 6,766 CPU-seconds (1,359 s on 8 cores), with clkgen fault
2,050, model 1,580, sine_se 802, sine 801, startup 554, offset 418,
clock 405, settle 253, loop 102 and noise 99 run-folder seconds. The
next clean-clone run, of the commit that added the falling ramp of
section 5.6 (two more periods in the step deck), printed 8,335
CPU-seconds (1,667 s), over the 8,000 budget, with clkgen fault 2,483,
model 1,957, sine 1,005, sine_se 991, startup 659, offset 497, clock
479, settle 322, loop 131 and noise 106. Every bench that did not
change took 7 % to 28 % longer there, so most of the difference is the
machine's speed of the day, as in section 7.9. A model run at tt alone
on the idle machine then took 502 CPU-seconds against about 373 in the
faster run, so the slower speed held through the day.

Three cuts followed, each reading the same figures:

- The start-up transient first runs to 3 us and is read from it when
  the start-up time leaves at least 20 p1n edges (1 us) after it;
  otherwise, or if that run cannot be read, it runs again to 6 us as
  before, so any start-up time up to the 5 us limit is still read. At tt
  every figure read the same as the 6 us run to 0.0003 mV (start-up time
  1.27646 us, tail error -0.00508 %, common mode -1.9368 mV, held ratio
  0.997474) in 91 CPU-seconds of ``signoff sim``, against 165
  run-folder seconds a corner for the 6 us run in the last clean-clone
  run (startup, tt, extracted).
- The trim's fine sweep first spans 1.5 mV of tie either side of the
  coarse crossing (61 points in place of 201), on the same 50 uV grid,
  and spans 5 mV only if the crossing is not found there. The coarse
  crossing lay 0.59 mV from the fine one at tt (static deck). The static
  deck read the same curve to the last digit in 4.56 against 6.30
  CPU-seconds, and the 30 offset samples at tt read every offset and
  trimmed .op figure the same to the last printed digit (offset, tt, 30
  samples, extracted). CI runs about 150 trims.
- The model binary is verilated once for its sources, Verilator and the
  flags, into build/model-obj under a hash of the three, and every
  model run and the tests share it (about 15 CPU-seconds a build, nine
  builds a CI run before). The model bench at tt read every figure the
  same (model, tt, extracted).

The clean-clone run of the commit with these three cuts printed 6,633
CPU-seconds (1,332 s on 8 cores), within the 8,000 budget, with clkgen
fault 1,941, model 1,644, sine 793, sine_se 789, offset 473, clock 447,
startup 305, settle 269, noise 114 and loop 106 run-folder seconds.
Every row of both configurations read the same figure as the run of
8,335 CPU-seconds, and both planted faults of rousha.toml were caught
with the same figures. Against the run of 6,766 CPU-seconds, whose
unchanged benches ran at about the same speed (sine 801 against 793
run-folder seconds), start-up fell by 249 run-folder seconds while the
model bench and the clkgen fault's model runs carry the two periods
that section 5.6 added to the step deck. At the speed of the 8,335 run,
about a quarter slower (sine 1,005), the same work would print about
7,800 CPU-seconds, so the margin to the budget rests on the machine's
speed of the day; this is an estimate from the run-folder seconds, not
a run.

A later clean-clone run of the same work, on the commit that only made
the model's cached build wait for Verilator to finish, printed 8,613
CPU-seconds (1,684 s on 8 cores), over the budget, with sine 1,200
run-folder seconds against 793: the machine ran about half as slow
again within the same day. One more cut followed, which removes work
done twice:

- The model bench ran the sine deck at each corner for its agreement
  row, the same deck on the same header and cells as the sine bench's
  own run, and the two waveforms were the same to the last byte at all
  four corners in both clean-clone runs above (about 270 run-folder
  seconds a corner in the slower run). The model bench now reads the
  sine bench's waveform of the same sign-off run and corner when that
  run has finished (its post-processing has printed thd_dbc) and its
  header and cells are those of the model bench; otherwise it runs the
  deck as before. It writes sine_source.txt to say which. The planted
  clkgen fault simulates the model row alone, so its runs still
  simulate their own sine deck on the faulted circuit. Read from the
  last run's folders, the reused path gave the same THD and common-mode
  figures to the last digit at ss_3v0_85 (model, ss_3v0_85,
  extracted). tests/test_model.py checks which record is taken: the same
  run's finished record, and none from a run whose post-processing has
  not printed, from other cells, another header or another corner, or
  outside a model folder.

The clean-clone run with this cut printed 7,703 CPU-seconds (1,452 s on
8 cores), within the budget, with clkgen fault 2,721, sine 1,067,
sine_se 1,062, model 882, offset 699, clock 572, startup 405, settle
374, noise 149 and loop 144 run-folder seconds, at about the speed of
the 8,613 run (sine 1,067 against 1,200). The model bench read the sine
bench's waveform at all four corners, fell from 1,992 to 882
run-folder seconds, and every row and both planted faults read the same
figures as the runs before. The clkgen fault's seven runs, which still
simulate their own transistor sine, are now the largest part.

7.12 Clean-clone run at 17,550 CPU-seconds
------------------------------------------

The clean-clone run of the commit that corrected the datasheet's
conditions (section 6.3), which changed documents alone, printed 17,550
CPU-seconds (3,283 s on 8 cores), over the 8,000 budget. Every row and
both planted faults read the figures of the 7,703 run, and every bench
ran 2.1 to 2.8 times slower: clkgen fault 5,773, sine_se 2,595, sine
2,582, model 2,479, offset 1,503, clock 1,339, startup 1,007, settle
950, loop 371 and noise 365 run-folder seconds. The loop bench's tt
run took 96 run-folder seconds among the eight parallel runs. Run alone
on the idle machine after CI (``signoff sim signoff/rousha.toml loop
--corner tt``) it took 51 CPU-seconds, and 77 CPU-seconds ten minutes
later, against 144 run-folder seconds for all four corners in the
7,703 run. The machine's own speed moved by half within minutes, and
the eight runs at once slowed each other as well. It reported 8 cores
and 2 % steal time since boot.

The next clean-clone run, of a commit that changed only the writer of
doc/duty.rst and these notes, printed 12,522 CPU-seconds (2,249 s on 8
cores), again with every figure and both planted faults the same: clkgen
fault 3,553, sine_se 2,168, sine 2,167, model 1,445, offset 1,026,
clock 817, settle 689, startup 649, loop 268 and noise 224 run-folder
seconds.

Fix: none in these changes, which were to documents. At 12,522 and
17,550 CPU-seconds a two-core machine would need about 104 and 146
minutes against CI's 120, although two runs at a time may slow each
other less than eight do, which was not measured. The budget is missed
at the machine's present speed. The clkgen fault's seven model runs,
more than a quarter of the total, are the largest part left to cut.
