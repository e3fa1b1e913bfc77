=====================================================
rousha 20 MS/s differential sample-and-hold amplifier
=====================================================

rousha is a fully differential switched-capacitor sample-and-hold
amplifier (SHA) for the input of a 20 MS/s video ADC on IHP SG13G2. It
takes a 2 Vpp differential input around a 1.5 V common mode and holds it
at unity gain for a pipelined ADC's first stage, which samples it on its
bottom plate at the falling edge of p1n. The op-amp offset is cancelled
and the op-amp input common mode stays fixed. It draws 3.9 mA from one
3.0 V to 3.6 V supply (3.872 mA, sine, tt, extracted sha_core).

Every figure below names the run that made it (bench, corner and netlist
kind). Transistor figures come from the whole circuit with sha_core
extracted from its layout and bias and clkgen as schematics with
estimated wire loads. Model figures come from the real-number model with
parameters characterised at the same corner on the same netlists. Noise
figures are estimates from .noise, because ngspice has no periodic noise
analysis and its devices are silent in transient.

1. Changes from the 1996 SHA
============================

The circuit is the four-capacitor, offset-cancelling SHA2 of *The Design
of High-Accuracy CMOS Sample-and-Hold Amplifiers* (Choi, Chang, Lee et
al., 1996, Section V.2), designed there for 0.8 um CMOS at 5 V. That
paper reports 12.44 bit ENOB for SHA2 from a 256-point FFT of a noiseless
simulation at 1.015625 MHz (Section V.4) and, in its Table 2, 12.0 mS of
input transconductance, 65.1 dB of gain, 248 MHz of unity-gain bandwidth
and 30.0 mW. The port to SG13G2 changed the following.

.. list-table::
   :header-rows: 1
   :widths: 22 28 50

   * - item
     - 1996 SHA2
     - rousha, and why
   * - supply and devices
     - 5 V, 0.8 um CMOS
     - 3.3 V (3.0 V to 3.6 V), the kit's 3.3 V thick-oxide devices
       (sg13_hv)
   * - signal
     - single-ended swing at 5 V (a 2 V single-ended sine in Section V.4)
     - 2 Vpp differential around 1.5 V. At 3.3 V a single-ended swing of
       that size leaves no room for the op-amp's cascodes. The differential
       form halves the swing at each output and cancels even-order terms.
       A 2 Vpp single-ended drive is still accepted (stretch row,
       -61.61 dBc, sine_se, ss_3v0_m40, extracted sha_core)
   * - capacitors
     - poly capacitors
     - cap_cmim, 1.5 fF/um2. Cs and Cf are 4.0 pF each, eight 500 fF units,
       all 32 units in one common-centroid array with a dummy ring. Cs and
       Cf have the same plate orientation, so by analysis a voltage
       coefficient of the MIM cancels in the charge transfer when Cs = Cf
       (not simulated on its own)
   * - load
     - about 6 pF
     - a 2 pF next stage sampled on its bottom plate (input switch on p1d,
       sampling-node switch on p1n). A top-plate next stage added its own
       signal-dependent channel charge to every held value, -66.6 dBc of
       HD3 at ff_3v6_85 (design review, DR8)
   * - S1 PMOS:NMOS ratio
     - 2.5:1, from that process's on-resistance sweep (its Fig. 3)
     - 2.25:1 (90 um / 0.40 um against 40 um / 0.45 um), re-derived from
       the SG13G2 sweep of the ron bench: the flattest even part of the
       on-resistance over 1.0 V to 2.0 V at both slow corners, 26.7 ohm pF
       at most with the 4.0 pF Cs against the 70 ohm pF budget (ron,
       ss_3v0_85, sampler schematic). Figure 2 shows the resistance across the swing.
   * - clock
     - Q1, Q2 with early edges
     - clkgen derives p1, p2, the early p2e (S2) and p1n (next stage) and
       the late p1d from one 20 MHz clock, with complementary pairs whose
       skew is 20 ps or less with the inputs at vcm (the skew-free drive
       of the paper's Section IV). With a static input at either end of
       its range (+1 V or -1 V differential) the p1d/p1db skew exceeds
       20 ps at ss_3v0_85. That pair opens after p1n, once the next
       stage has taken its sample

2. Description
==============

2.1 Block diagram
-----------------

The op-amp (a folded cascode with a PMOS input pair and 0.94 pF on each
output), the switched-capacitor CMFB and the sampler (Cs, Cf, S1 to S5)
form one drawn cell, sha_core. The bias generator and clkgen are
schematics placed beside it.

::

                 +------------------- sha_core -------------------+
                 | +-----------------------+  sump, sumn  +-----+ |
  inp, inn ----->| | sampler               |<------------>| ota |-+---> outp, outn
                 | | Cs, Cf, S1 to S5      |<-------------|     | |
                 | +-----------------------+  outp, outn  +-----+ |
                 |        ^                     +------+   ^  ^   |
                 |        |                     | cmfb |---+  |   |
                 +--------|---------------------+------+------|---+
                          | p1 p1b p2 p2b p2e p2eb            | vbp vbpc vbn vbnc
  clk ---------> +---------+                               +--------+
                 | clkgen  |------> p1n, p1nb, p1d, p1db   |  bias  |<-- iref
                 +---------+                               +--------+

In the sampling phase the op-amp is in unity feedback through S2, Cs
charges to the input through S1, and Cf's far plate sits at vcm through
S3. S2 opens first, on the early p2e edge, and freezes the charge on the
summing nodes. In the hold phase S5 shorts the two Cs input plates and S4
closes Cf around the op-amp, so outp - outn = (Cs/Cf) (inp - inn) with
the op-amp offset cancelled.

2.2 Ports
---------

The ports of the top level (design/rousha.spice, subcircuit rousha) are
listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - port
     - direction
     - value
   * - inp, inn
     - input
     - 2 Vpp differential around vcm, from a 50 ohm source on each side
   * - outp, outn
     - output
     - held value in the hold phase, 2 pF next stage on each side
   * - p1n, p1nb
     - output
     - next-stage sampling-node phase and its complement; p1n falling is
       the sampling instant
   * - p1d, p1db
     - output
     - next-stage input-switch phase and its complement, falling after p1n
   * - vcm
     - input
     - 1.50 V common-mode reference, through 100 ohm
   * - iref
     - input
     - 20 uA, sourced into the pin. Every row is shown with iref at
       20 uA. With 16 uA (20 % low) the settle row fails at ss_3v0_85
   * - clk
     - input
     - 20 MHz, high in hold
   * - avdd, avss
     - supply
     - 3.0 V to 3.6 V, 0 V

2.3 Timing
----------

The clock is high for hold and low for sampling. The edges of the phases
measured from the clock's 50 % point are listed in the following table
(model bench characterisation, tt, extracted sha_core).

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - edge
     - delay
     - after
   * - p2e falls (S2 opens, sampling instant)
     - 1.40 ns
     - clk rises
   * - p1 rises (S4, S5 close, hold starts)
     - 3.54 ns
     - clk rises
   * - p1n falls (next stage keeps its sample)
     - 1.21 ns
     - clk falls
   * - p2 rises (S1, S3 close, tracking starts)
     - 3.48 ns
     - clk falls

p2e falls at least 3.6 of clkgen's own gate delays before p2 and p2b, p1n
at least 5.0 before p1 and p1b, and p1d at least 4.0 after p1n; no two
phases overlap by less than 0.93 ns (clock, all four corners, extracted
sha_core).

The clock input's requirements are listed in the following table. Levels
and edges are those of every bench. The high time is measured between
the clock's 50 % points, and its range is from doc/duty.rst
(``make duty``).

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - parameter
     - value
     - measured by
   * - levels
     - 0 V and avdd
     - every bench
   * - edge time
     - 0.5 ns, through 50 ohm
     - every bench
   * - frequency
     - 20 MHz
     - every bench
   * - high time (hold)
     - 46 % to 56 % of the period (23.0 ns to 28.0 ns) for the
       specification's rows. With a 45 % high time (22.5 ns) the settle
       row fails at ss_3v0_85
     - sine, settle and clock at 46 % and 56 % (doc/duty.rst), where
       settle's tenfold-hold reference keeps the nominal 25.0 ns low
       time; every other bench at 50 % (25.0 ns)

2.4 Next stage
--------------

Every figure assumes the next stage of ``benches/next_stage.spice``, a
pipelined ADC's first stage that samples on its bottom plate. Its parts
are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - part
     - size
     - phase
   * - sampling capacitor, each side
     - 2 pF cap_cmim (36.46 um square)
     - none
   * - input switch, output to input plate
     - 32 um / 0.45 um NMOS with 72 um / 0.40 um PMOS
     - p1d, p1db
   * - short between the sampling-node plates
     - 32 um / 0.45 um NMOS with 72 um / 0.40 um PMOS
     - p1n, p1nb
   * - sampling-node plate to vcm, each side
     - 8 um / 0.45 um NMOS with 18 um / 0.40 um PMOS
     - p1n, p1nb

The next stage keeps the charge on its sampling-node plates, frozen when
p1n falls. Its input plates are driven again in its own next phase, so
the charge that the p1d switches leave on them never reaches its
residue. The benches read the kept charge as a pipelined stage moves it.
After p1d has opened, an ideal transfer phase (benches/transfer.spice)
puts each sampling-node plate on the virtual ground of an ideal
integrator at vcm and each input plate on vcm, so that the whole frozen
charge, parasitics included, lands on the integrator's feedback
capacitor, a 2 pF cap_cmim like the next stage's own. The integrator is
read once it has settled, and the input plate is then driven to vcm plus
the kept value while the sampling-node plate is held on vcm, so that the
next hold meets the previous sample (the 0.74 V first step of the design
review's DR9). The transfer phase is the one ideal part of the load, and
it acts only while p1d holds the next stage off the SHA. With the
opening edges of p1d and p1db slowed past 1 ns, no kept sample moves by
more than the deck's own numerical floor plus 5 uV at any corner
(doc/handover.rst). The input switches' resistance, in
series with the short's, sets how closely the kept charge follows the
settling output. A next stage with input switches half as wide misses
the own settling margin at ss_3v0_85 (0.0276 % FS against 0.025 %, design
notes, section 1.13), so an ADC that uses rousha must keep at least
this switch width or an equal on-resistance.

3. Electrical characteristics
=============================

The rows of the specification are listed in the following table with
their limits and the worst value over the four corners (tt 3.3 V 27 C,
ss 3.0 V -40 C, ss 3.0 V 85 C, ff 3.6 V 85 C), from the CI run named in
the README's results section. Offset is 3 sigma of 30 fixed-seed
mismatch samples at tt. The model rows carry their noise draw, except
the agreement row, which compares noiseless THD because ngspice's
transient is noiseless.

.. list-table::
   :header-rows: 1
   :widths: 34 12 16 12 10 16

   * - parameter
     - limit
     - worst
     - corner
     - bench
     - kind
   * - THD of the kept value, 1.09375 MHz, 2 Vpp differential
     - -66 dBc
     - -85.45 dBc (tt -98.69)
     - ss_3v0_m40
     - sine
     - extracted
   * - gain at the fundamental, typical
     - +/-0.1 dB
     - -0.02355 dB
     - tt
     - sine
     - extracted
   * - gain at the fundamental
     - +/-0.1 dB
     - -0.02576 dB
     - ff_3v6_85
     - sine
     - extracted
   * - supply current
     - 4 mA
     - 3.872 mA
     - tt
     - sine
     - extracted
   * - THD of the kept value, single-ended drive (stretch)
     - -60 dBc
     - -61.61 dBc
     - ss_3v0_m40
     - sine_se
     - extracted
   * - settling of the kept value, full-scale step
     - 0.05 % FS
     - 0.01692 % FS
     - ss_3v0_85
     - settle
     - extracted
   * - phase margin, hold
     - 55 deg
     - 78.85 deg
     - ff_3v6_85
     - loop
     - extracted
   * - phase margin, sampling
     - 55 deg
     - 80.41 deg
     - ff_3v6_85
     - loop
     - extracted
   * - phase margin, common mode
     - 55 deg
     - 94.59 deg
     - ff_3v6_85
     - loop
     - extracted
   * - start-up from a 0 V supply, vcm and clock ramped
     - 5 us
     - 1.326 us
     - ff_3v6_85
     - startup
     - extracted
   * - output noise, hold .noise plus plate kT/C (estimate)
     - 200 uVrms
     - 155.4 uVrms (tt 137.9)
     - ff_3v6_85
     - noise
     - extracted
   * - output offset, 3 sigma of 30 samples
     - +/-4 mV
     - 0.3183 mV
     - tt
     - offset
     - extracted
   * - model ENOB, 1.015625 MHz, 256 points
     - 10.3 bit
     - 11.48 bit (tt 11.68)
     - ff_3v6_85
     - model
     - model
   * - model THD against transistor THD of the kept value
     - 3 dB
     - 1.693 dB (tt 0.4213)
     - ss_3v0_85
     - model
     - model and extracted
   * - model ENOB, 4.921875 MHz (stretch)
     - 11 bit
     - 11.33 bit
     - ss_3v0_85
     - model
     - model

The project's own rows from the same run are listed in the following
table. The clock bench measures its skew rows with both inputs at vcm.

.. list-table::
   :header-rows: 1
   :widths: 34 12 16 12 10 16

   * - parameter
     - limit
     - worst
     - corner
     - bench
     - kind
   * - S1 even-part bump times C
     - 70 ohm pF
     - 26.73 ohm pF
     - ss_3v0_85
     - ron
     - schematic
   * - p2e advance
     - 2 gate delays
     - 3.648 gate delays
     - ff_3v6_85
     - clock
     - extracted
   * - p1n advance
     - 2 gate delays
     - 5.089 gate delays
     - ss_3v0_85
     - clock
     - extracted
   * - p1d after p1n
     - 2 gate delays
     - 4.001 gate delays
     - ss_3v0_85
     - clock
     - extracted
   * - skew p2/p2b
     - 20 ps
     - 14.2 ps
     - ss_3v0_85
     - clock
     - extracted
   * - skew p1/p1b
     - 20 ps
     - 12.27 ps
     - ss_3v0_85
     - clock
     - extracted
   * - skew p1n/p1nb
     - 20 ps
     - 5.9 ps
     - ff_3v6_85
     - clock
     - extracted
   * - skew p1d/p1db
     - 20 ps
     - 14.55 ps
     - ss_3v0_85
     - clock
     - extracted
   * - skew p2/p2b, 3 sigma of 30 samples
     - +/-20 ps
     - 8.240 ps
     - tt
     - clock
     - extracted
   * - skew p1/p1b, 3 sigma of 30 samples
     - +/-20 ps
     - 11.82 ps
     - tt
     - clock
     - extracted
   * - skew p1n/p1nb, 3 sigma of 30 samples
     - +/-20 ps
     - 8.560 ps
     - tt
     - clock
     - extracted
   * - skew p1d/p1db, 3 sigma of 30 samples
     - +/-20 ps
     - 7.862 ps
     - tt
     - clock
     - extracted
   * - non-overlap
     - 0.5 ns
     - 0.9364 ns
     - ff_3v6_85
     - clock
     - extracted
   * - settling, half the specification's limit
     - 0.025 % FS
     - 0.01692 % FS
     - ss_3v0_85
     - settle
     - extracted
   * - first step at the hold start, from the previous sample
     - at least 0.72 V
     - 0.7852 V
     - ss_3v0_85
     - settle
     - extracted
   * - kept value against the SHA output at the p1n edge
     - 3 mV
     - 0.6385 mV
     - ss_3v0_85
     - sine
     - extracted
   * - kept value against the SHA output at the p1n edge, after a step
     - 3 mV
     - 0.681 mV
     - ss_3v0_85
     - settle
     - extracted
   * - common mode at the start of the sine record
     - +/-10 mV
     - -4.260 mV
     - ff_3v6_85
     - sine
     - extracted
   * - full noise with the frozen charge, each term once (estimate)
     - 200 uVrms
     - 193.2 uVrms (tt 168.5)
     - ff_3v6_85
     - noise
     - extracted
   * - frozen charge's next decade of .noise
     - 0.5 %
     - 0.1758 %
     - ff_3v6_85
     - noise
     - extracted
   * - trimmed .op common mode, hold
     - +/-20 mV
     - -0.1549 mV
     - ss_3v0_85
     - loop
     - extracted
   * - trimmed .op common mode, sampling
     - +/-20 mV
     - 0.09918 mV
     - ff_3v6_85
     - loop
     - extracted
   * - .op tail current against the transient
     - +/-5 %
     - -0.02672 %
     - ss_3v0_85
     - loop
     - extracted
   * - trimmed .op common mode, noise bench
     - +/-20 mV
     - -0.1549 mV
     - ss_3v0_85
     - noise
     - extracted
   * - .op tail current against the transient, noise bench
     - +/-5 %
     - -0.02672 %
     - ss_3v0_85
     - noise
     - extracted
   * - trimmed .op common mode, settle bench
     - +/-20 mV
     - 0.1012 mV
     - ff_3v6_85
     - settle
     - extracted
   * - trimmed .op common mode, every offset sample
     - +/-20 mV
     - -0.3156 mV
     - tt sample 29
     - offset
     - extracted
   * - tail current after start-up against a plain .op
     - +/-5 %
     - -0.03458 %
     - ss_3v0_m40
     - startup
     - extracted
   * - output common mode after start-up
     - +/-20 mV
     - -4.185 mV
     - ff_3v6_85
     - startup
     - extracted
   * - held ratio after start-up, 0.5 V DC input
     - 0.99 to 1.01
     - 0.9972
     - ss_3v0_m40
     - startup
     - extracted

Both noise rows are estimates from .noise in one static phase. The
specification's figure integrates the hold-phase .noise of the
differential output from 10 kHz to 10 GHz and adds the computed plate
kT/C, 2kT(Cs + Cf + Cp)/Cf^2, with Cs and Cf measured on the corner's
netlist and Cs + Cf + Cp taken as Cf over the hold loop's feedback
factor. The full total adds to the same hold .noise, in power, the
differential charge that S2 freezes on the summing nodes, referred to
the output by Cf. That charge is read in a sampling-phase .noise by a
noiseless observer, Cp v(sum) plus each Cs and Cf unit's capacitance
times the voltage across it, read on the unit's plate behind the 55 mOhm
series resistance of the kit's cap_cmim. Its spectrum is integrated from
10 kHz to 1 THz, and the decade above adds less than 0.2 % at every
corner. The full total counts the switches' kT/C once, inside the
frozen charge, in place of the computed plate term. The terms at each
corner are listed in the following table (noise, each corner, extracted
sha_core, commit "Cs and Cf of 4.0 pF").

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 16 16

   * - term
     - tt
     - ss_3v0_m40
     - ss_3v0_85
     - ff_3v6_85
   * - hold .noise, 10 kHz to 10 GHz
     - 120.0 uVrms
     - 106.3 uVrms
     - 133.0 uVrms
     - 134.0 uVrms
   * - plate kT/C
     - 68.0 uVrms
     - 56.9 uVrms
     - 70.4 uVrms
     - 78.7 uVrms
   * - specification's figure
     - 137.9 uVrms
     - 120.5 uVrms
     - 150.5 uVrms
     - 155.4 uVrms
   * - frozen charge over Cf, to 1 THz
     - 118.3 uVrms
     - 96.8 uVrms
     - 115.4 uVrms
     - 139.2 uVrms
   * - full total
     - 168.5 uVrms
     - 143.8 uVrms
     - 176.1 uVrms
     - 193.2 uVrms

The op-amp carries 85 % of the frozen charge's power at ff_3v6_85 (the
input pair 39 %, the sinks 26 %, the PMOS loads 15 % and the NMOS
cascodes 5 %), S2 6 %, S3 4 % and S1 2 % (same runs).

The model's parameters at each corner, as the model bench characterised
them, are listed in the following table (model, each corner, extracted
sha_core, the CI run named in the README's results section). The
memory is the part of the previous kept value that a kept value still
carries, read from a rising and a falling ramp (design notes,
section 5.6).

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 16 16

   * - parameter
     - tt
     - ss_3v0_m40
     - ss_3v0_85
     - ff_3v6_85
   * - Cs/Cf with wiring
     - 0.9980
     - 0.9984
     - 0.9985
     - 0.9977
   * - hold feedback factor
     - 0.446
     - 0.451
     - 0.452
     - 0.441
   * - op-amp DC gain, mid-swing and swing edge
     - 70.9, 69.5 dB
     - 71.0, 69.4 dB
     - 70.2, 66.5 dB
     - 70.9, 69.2 dB
   * - closed-loop time constant
     - 1.91 ns
     - 1.89 ns
     - 2.27 ns
     - 1.91 ns
   * - slew rate, differential
     - 216 V/us
     - 199 V/us
     - 161 V/us
     - 233 V/us
   * - hold-start share of the previous kept value
     - 0.56
     - 0.50
     - 0.36
     - 0.57
   * - kept value's memory of the previous one beyond the model's own settling, mid-swing and largest at the ends
     - -3, -2 ppm
     - 0, 68 ppm
     - 80, 435 ppm
     - -3, -3 ppm
   * - S1 on-resistance at 1.5 V, span over 1.0 V to 2.0 V
     - 60.5, 23.8 ohm
     - 77.5, 66.2 ohm
     - 109.4, 50.2 ohm
     - 54.4, 6.5 ohm
   * - kept transfer left after Cs/Cf and the op-amp, span
     - 70 uV
     - 72 uV
     - 210 uV
     - 94 uV
   * - full noise, estimate from .noise
     - 168.5 uVrms
     - 143.8 uVrms
     - 176.1 uVrms
     - 193.2 uVrms

4. Typical curves
=================

Figure 1 is the spectrum of the 128 values kept by the next stage at tt
(sine, tt, extracted sha_core, reltol 1e-3, the CI run named in the
README's results section). Its THD is -98.69 dBc.
The deck's tolerance spreads this figure by about 2 dB (design notes,
section 5.4).

.. figure:: spectrum_tt.png

   Figure 1. Kept value spectrum, 1.09375 MHz, 2 Vpp differential, tt.

Figure 2 is S1's on-resistance across the input swing (model bench
characterisation, tt, extracted sha_core, 1 MHz AC). Its odd part, which
moves each side the opposite way, cancels between the two sides. Its
even part sets HD3 of the tracking error.

.. figure:: s1_ron_tt.png

   Figure 2. S1 on-resistance across the swing, tt.

Figure 3 is the hold phase after a -1 V to +1 V step (model bench step
transient, tt, extracted sha_core). The output first drops as it shares
charge with the next stage's input plate, which still holds -1 V, then
slews and settles.

.. figure:: step_tt.png

   Figure 3. Settling of a full-scale step, tt.

Figure 4 is the model's ENOB against input frequency up to Nyquist, with
1024-point records on the tt parameters (model, ``make model-sweep``,
table in doc/model_enob.csv). It stays between 11.62 and 11.76 bit from
0.25 MHz to 9.98 MHz, where the noise draw dominates; the model's THD
rises from -90.1 dBc at 0.25 MHz to -79.0 dBc at 9.98 MHz as S1's
tracking error grows with the input's slope. Records this long
are not run in CI.

.. figure:: model_enob_tt.png

   Figure 4. Model ENOB against input frequency, tt.

5. Layout
=========

sha_core measures 245.8 um by 348.44 um (85,647 um2, core.toml) and is drawn by one
klayout.db script, layout/sha_core.py, from the kit's PCells.

- The input pair is three rows of two-finger units of both halves about
  one centre, with dummies at the row ends.
- The 32 unit capacitors of Cs and Cf form one 8 by 4 common-centroid
  array with a ring of 28 dummy units. Cs and Cf of both sides are wired
  alike, so the gain rows hold after extraction.
- The switch rows are mirrored about the array's axis. The summing nodes
  run symmetric and away from the clock lines, and the CMFB's floating
  nodes are kept off the clock tracks.
- Every N+ area lies within 20 um of a substrate tie.

It passes the kit's DRC and LVS in signoff/core.toml, and the project's
own measure (layout/rule_check.py) finds no violation of LU.b or of the
wide-metal spacing rules (Metal1, Metal2 to Metal5, the 10 um rule and
TopMetal2).

.. figure:: sha_core.png

   Figure 5. sha_core layout (``make layout-png``).

6. Verification
===============

Each row runs at the four corners on the whole circuit in
signoff/rousha.toml, and signoff/core.toml holds DRC, LVS and the
hold-loop phase margin of sha_core alone. The planted faults are listed
in the following table. Each is a patch that CI applies to a copy.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - fault
     - slip
     - caught by
   * - tests/faults/s1_nmos_only.patch
     - S1's PMOS gates on p2 instead of p2b
     - s1_bump (ron)
   * - tests/faults/sha_core_swapped_unit.patch
     - one capacitor unit of the array drawn on the wrong plate net
     - LVS (core.toml)
   * - tests/faults/clkgen_p2b_tap.patch
     - clkgen's p2b driver takes its input one stage too early, so p2b
       follows p2. S1 samples through its NMOS alone, and every PMOS on
       p2b (S1's and the CMFB's) conducts through the hold phase
     - model_enob (model)

The crossings of the specification's ranges (ss devices at 3.6 V and
-40 C, ff at 3.0 V and 85 C, and ss and ff devices against fast and slow
passives at 3.3 V) are in doc/crossings.rst (``make crossings``).
Mismatch runs 30 fixed-seed samples at tt for the offset, its trimmed
operating point and the skews of the p2, p1, p1n and p1d pairs. The
clock bench starts from the trimmed operating point and measures the
second period, by which every skew has settled to 0.2 ps (design notes,
section 6.2). doc/handover.rst (``make handover``) shows every kept
sample within the deck's numerical floor plus 5 uV with the opening
edges of p1d and p1db slowed past 1 ns. doc/design_review.rst lists
each fault found in review with its severity, fix and covering row.

The specification asks for no synthesised logic. clkgen is the only
logic acting during a conversion and it is transistor level, so there is
no OpenROAD flow and no logic bench in this release.
