# rousha

rousha is a fully differential switched-capacitor sample-and-hold amplifier
for the input of a 20 MS/s video ADC on IHP SG13G2. It is the
four-capacitor, offset-cancelling SHA of *The Design of High-Accuracy CMOS
Sample-and-Hold Amplifiers* (Section V.2), moved from 0.8 um and 5 V to
sg13_hv devices at 3.3 V with cap_cmim capacitors. It takes a 2 Vpp
differential input around a 1.5 V common mode and holds it, with unity
gain and the op-amp offset cancelled, for a next stage that samples on the
falling edge of p1n.

## 1. Block diagram

The circuit has five blocks, one SPICE subcircuit each. The op-amp, the
CMFB and the sampler are drawn as one cell, sha_core, by
`layout/sha_core.py`, and the top level `design/rousha.spice` wires
sha_core, bias and clkgen.

```
                 +------------------- sha_core -------------------+
                 | +-----------------------+  sump, sumn  +-----+ |
  inp, inn ----->| | sampler               |<------------>| ota |-+---> outp, outn
                 | | Cs, Cf, S1 to S5      |<-------------|     | |
                 | +-----------------------+  outp, outn  +-----+ |
                 |        ^                          cmfb ^  ^    |
                 |        |                      +------+ |  |    |
                 |        |                      | cmfb |-+  |    |
                 |        |                      +------+    |    |
                 +--------|------------------------^---------|----+
                          | p1 p1b p2 p2b p2e p2eb |         | vbp vbpc vbn vbnc
  clk ---------> +---------+                               +--------+
                 | clkgen  |------> p1n, p1nb, p1d, p1db   |  bias  |<-- iref
                 +---------+                               +--------+
```

| block | file | function |
|---|---|---|
| ota | design/ota.spice | folded-cascode op-amp, PMOS input pair on NMOS cascodes, 0.94 pF cap_cmim on each output |
| cmfb | design/cmfb.spice | switched-capacitor common-mode feedback |
| bias | design/bias.spice | wide-swing cascode bias from the 20 uA reference |
| sampler | design/sampler.spice | Cs, Cf (4.0 pF each) and switches S1 to S5 |
| clkgen | design/clkgen.spice | non-overlapping phases, early p2e and p1n, next-stage p1d |
| sha_core | design/sha_core.spice | drawn cell: ota, cmfb and sampler |
| rousha | design/rousha.spice | top level with estimated wire loads between blocks |
| model | model/rousha.sv | real-number model of the whole SHA, run by Verilator |

The ports of the top level are listed below.

| port | direction | value |
|---|---|---|
| inp, inn | input | 2 Vpp differential around vcm |
| outp, outn | output | held value in the hold phase |
| p1n, p1nb | output | next-stage sampling-node phase and its complement; p1n falling is the sampling instant |
| p1d, p1db | output | next-stage input-switch phase and its complement, falling with p1 after p1n |
| vcm | input | 1.50 V common-mode reference |
| iref | input | 20 uA, sourced into the pin. Every row is shown with iref at 20 uA. With 16 uA (20 % low) the settle row fails at ss_3v0_85 |
| clk | input | 20 MHz, high in hold |
| avdd, avss | supply | 3.0 V to 3.6 V, 0 V |

The next stage that the benches load each output with is a pipelined
ADC's first stage, sampled on its bottom plate (benches/next_stage.spice):
2 pF cap_cmim per side, a short between its sampling nodes and switches to
vcm on p1n and p1nb, and input switches on p1d and p1db. It keeps the
charge frozen on its sampling-node plates when p1n falls. THD, gain and
settling are taken from that charge. After p1d has opened, an ideal
transfer phase in the bench (benches/transfer.spice) moves each
sampling-node charge onto the feedback capacitor of an ideal integrator,
the next stage's own kit capacitor, and the benches read its output. The
input plate is then driven back to the kept level, so that every hold
starts with the previous sample on the next stage. The SHA output at the
p1n edge is printed beside the kept figures. `make handover` repeats the
sine bench with the opening edges of p1d and p1db slowed past 1 ns and
shows every kept sample within the deck's own numerical floor plus 5 uV
(doc/handover.rst).

## 1.1 Layout

sha_core measures 245.8 um by 348.4 um. The input pair is three rows of
two-finger units of both halves about one centre, with dummies at the row
ends. The 32 unit capacitors of Cs and Cf form one 8 by 4 common-centroid
array with a ring of 28 dummy units, and the switch rows are mirrored
about the array's axis. `make layout` writes build/gds/sha_core.gds,
`make extract` extracts it, and `make layout-png` draws doc/sha_core.png.

![sha_core layout](doc/sha_core.png)

## 1.2 Model and datasheet

model/rousha.sv is a real-number SystemVerilog model of the SHA. Each
sample tracks the input through S1's on-resistance into Cs in 10 ps
steps, freezes the charge at the p2e edge with a seeded draw of the full
noise estimate, settles the hold output from the next stage's charge
share with the slew limit, the closed-loop time constant and the op-amp's
static curve (taken in hold), and hands the next stage the value it keeps
at the p1n edge, with the part of the previous kept value that the
op-amp's slow settling tail leaves in it. Its parameters are
characterised by `model/characterise.py` at the same corner and on the
same netlists as the transistor rows (S1 at 25 levels by AC, the op-amp's
static curve by a DC sweep, the hold loop, the noise estimate and a step
transient with a rising and a falling ramp of nine levels, which part
each level's own transfer from its memory of the level before). The model bench characterises once at each corner,
prints the model's ENOB on both records, and compares the model's
noiseless THD with one fresh transistor run of the sine deck at the same
corner (thd_gap_db).

doc/datasheet.rst is the datasheet. `make datasheet` draws its plots
from the last sign-off run.

## 2. Results

The table below is from the last CI run on a clean clone (`signoff run
signoff/rousha.toml`, commit "Duty sweep: the met and judged counts taken once and handed to the
writer; cost note figures as measured"). THD, gain and settling
are those of the charge that the next stage keeps, read on the benches'
transfer phase. Every
transistor figure comes from the whole circuit with sha_core extracted
from its layout (`build/extracted/sha_core.merged.spice`) and bias and
clkgen as schematics with estimated wire loads; signoff labels these
"schematic" because two of the three blocks are. Each figure is the worst
over the four corners, with its bench. Noise figures are estimates from
.noise, because ngspice has no periodic noise analysis.

| figure | limit | worst | corner | bench | netlist | status |
|---|---|---|---|---|---|---|
| THD of the kept value, 1.09375 MHz, 2 Vpp differential | -66 dBc | -85.45 dBc (tt -98.69) | ss_3v0_m40 | sine | extracted sha_core | met |
| gain at the fundamental, typical | +/-0.1 dB | -0.02355 dB | tt | sine | extracted sha_core | met |
| gain at the fundamental | +/-0.1 dB | -0.02576 dB | ff_3v6_85 | sine | extracted sha_core | met |
| supply current | 4 mA | 3.872 mA | tt | sine | extracted sha_core | met |
| THD of the kept value, single-ended drive (stretch) | -60 dBc | -61.61 dBc | ss_3v0_m40 | sine_se | extracted sha_core | met |
| settling of the kept value, full-scale step | 0.05 % FS | 0.01692 % FS | ss_3v0_85 | settle | extracted sha_core | met |
| phase margin, hold | 55 deg | 78.85 deg | ff_3v6_85 | loop | extracted sha_core | met |
| phase margin, sampling | 55 deg | 80.41 deg | ff_3v6_85 | loop | extracted sha_core | met |
| phase margin, common mode | 55 deg | 94.59 deg | ff_3v6_85 | loop | extracted sha_core | met |
| start-up from a 0 V supply, vcm and clock ramped | 5 us | 1.326 us | ff_3v6_85 | startup | extracted sha_core | met |
| output noise, hold .noise plus plate kT/C (estimate) | 200 uVrms | 155.4 uVrms (tt 137.9) | ff_3v6_85 | noise | extracted sha_core | met |
| output offset, 3 sigma of 30 samples | +/-4 mV | 0.3183 mV | tt | offset | extracted sha_core | met |
| model ENOB, 1.015625 MHz, 256 points | 10.3 bit | 11.48 bit (tt 11.68) | ff_3v6_85 | model | model, parameters from the extracted sha_core | met |
| model THD against transistor THD of the kept value | 3 dB | 1.693 dB (tt 0.4213) | ss_3v0_85 | model | model and extracted sha_core | met |
| model ENOB, 4.921875 MHz (stretch) | 11 bit | 11.33 bit | ss_3v0_85 | model | model | met |

The project's own rows from the same run follow. The clock bench
measures its skew rows with both inputs at vcm.

| figure | limit | worst | corner | bench | netlist | status |
|---|---|---|---|---|---|---|
| S1 even-part bump times C | 70 ohm pF | 26.73 ohm pF | ss_3v0_85 | ron | sampler schematic | met |
| p2e advance | 2 gate delays | 3.648 gate delays | ff_3v6_85 | clock | extracted sha_core | met |
| p1n advance | 2 gate delays | 5.089 gate delays | ss_3v0_85 | clock | extracted sha_core | met |
| p1d after p1n | 2 gate delays | 4.001 gate delays | ss_3v0_85 | clock | extracted sha_core | met |
| skew p2/p2b | 20 ps | 14.2 ps | ss_3v0_85 | clock | extracted sha_core | met |
| skew p1/p1b | 20 ps | 12.27 ps | ss_3v0_85 | clock | extracted sha_core | met |
| skew p1n/p1nb | 20 ps | 5.9 ps | ff_3v6_85 | clock | extracted sha_core | met |
| skew p1d/p1db | 20 ps | 14.55 ps | ss_3v0_85 | clock | extracted sha_core | met |
| skew p2/p2b, 3 sigma of 30 samples | +/-20 ps | 8.240 ps | tt | clock | extracted sha_core | met |
| skew p1/p1b, 3 sigma of 30 samples | +/-20 ps | 11.82 ps | tt | clock | extracted sha_core | met |
| skew p1n/p1nb, 3 sigma of 30 samples | +/-20 ps | 8.560 ps | tt | clock | extracted sha_core | met |
| skew p1d/p1db, 3 sigma of 30 samples | +/-20 ps | 7.862 ps | tt | clock | extracted sha_core | met |
| non-overlap | 0.5 ns | 0.9364 ns | ff_3v6_85 | clock | extracted sha_core | met |
| settling, half the specification's limit | 0.025 % FS | 0.01692 % FS | ss_3v0_85 | settle | extracted sha_core | met |
| first step at the hold start, from the previous sample | at least 0.72 V | 0.7852 V | ss_3v0_85 | settle | extracted sha_core | met |
| kept value against the SHA output at the p1n edge | 3 mV | 0.6385 mV | ss_3v0_85 | sine | extracted sha_core | met |
| kept value against the SHA output at the p1n edge, after a step | 3 mV | 0.681 mV | ss_3v0_85 | settle | extracted sha_core | met |
| common mode at the start of the sine record | +/-10 mV | -4.260 mV | ff_3v6_85 | sine | extracted sha_core | met |
| full noise with the frozen charge, each term once (estimate) | 200 uVrms | 193.2 uVrms (tt 168.5) | ff_3v6_85 | noise | extracted sha_core | met |
| frozen charge's next decade of .noise | 0.5 % | 0.1758 % | ff_3v6_85 | noise | extracted sha_core | met |
| trimmed .op common mode, hold | +/-20 mV | -0.1549 mV | ss_3v0_85 | loop | extracted sha_core | met |
| trimmed .op common mode, sampling | +/-20 mV | 0.09918 mV | ff_3v6_85 | loop | extracted sha_core | met |
| .op tail current against the transient | +/-5 % | -0.02672 % | ss_3v0_85 | loop | extracted sha_core | met |
| trimmed .op common mode, noise bench | +/-20 mV | -0.1549 mV | ss_3v0_85 | noise | extracted sha_core | met |
| .op tail current against the transient, noise bench | +/-5 % | -0.02672 % | ss_3v0_85 | noise | extracted sha_core | met |
| trimmed .op common mode, settle bench | +/-20 mV | 0.1012 mV | ff_3v6_85 | settle | extracted sha_core | met |
| trimmed .op common mode, every offset sample | +/-20 mV | -0.3156 mV | tt sample 29 | offset | extracted sha_core | met |
| tail current after start-up against a plain .op | +/-5 % | -0.03458 % | ss_3v0_m40 | startup | extracted sha_core | met |
| output common mode after start-up | +/-20 mV | -4.185 mV | ff_3v6_85 | startup | extracted sha_core | met |
| held ratio after start-up, 0.5 V DC input | 0.99 to 1.01 | 0.9972 | ss_3v0_m40 | startup | extracted sha_core | met |

signoff/core.toml passed on the same run (SIGNOFF PASS): DRC and LVS of
sha_core, the hold-loop phase margin of Magic's own extracted netlist
alone, and zero violations of LU.b and the four wide-metal spacing rules
by `layout/rule_check.py`.

## 3. Use

Two commands do all the set-up on a fresh machine. The first draws and
extracts sha_core, then runs the main job, the sine bench at the typical
corner, and prints THD and gain. The second runs the tests that CI runs.

```
make sine
make test
```

They need ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3,
KLayout's Python module in `$PYTHON_EXE`, Verilator 5 for the model, and
`signoff`, which also runs Magic and netgen for the extraction. `make setup` (called by each) installs
the Python packages of `requirements.txt`. `make signoff` runs the whole
sign-off of the circuit. `make crossings` runs each block's shortest bench
at the crossings of the specification's ranges and writes
doc/crossings.rst. `make duty` runs the sine, settle and clock benches
with the clock high for 46 % and 56 % of its period between its 50 %
points (23.0 ns and 28.0 ns), the datasheet's range for the
specification's rows, and writes doc/duty.rst. With a 45 % high time
(22.5 ns) the settle row fails at ss_3v0_85. Every other bench runs at
50 % (25.0 ns). `make handover` runs the sine deck with p1d's opening
edges slowed and writes doc/handover.rst. All three were last run on the circuit and
transistor benches of the results below. After a
sign-off run, `make model-sweep` runs the model up to Nyquist on the tt
parameters (doc/model_enob.csv), and `make datasheet` runs the sweep and
draws the datasheet's plots. None of these is part of CI.

## 4. Sign-off

The project needs the `signoff` tool. Only a run whose last line is
SIGNOFF PASS is signed off. SIGNOFF OPEN means every failure is on the
list of open items in `signoff/pending`, which `.ci/run` prints.

| configuration | kind | holds |
|---|---|---|
| signoff/rousha.toml | models | every locked row and the project's own rows, on the whole circuit with sha_core extracted |
| signoff/core.toml | analog | DRC, LVS and extraction of sha_core, its hold-loop phase margin alone, and the project's own measure of LU.b and the wide-metal spacing rules |

Both include the locked corners in `signoff/rousha.corners.toml`, and
rousha.toml includes the locked limits in `signoff/rousha.limits.toml`.
Magic writes one device per finger, so the whole circuit is simulated on
the same extraction with each transistor's parallel fingers merged
(`layout/merge_fingers.py`), while core.toml simulates Magic's own
netlist. The planted faults are an S1 with its PMOS on the wrong phase
(tests/faults/s1_nmos_only.patch, caught by the S1 sweep), a p2b
driver in clkgen fed one stage too early, so that S1 samples through its
NMOS alone and every PMOS on p2b conducts through the hold phase
(tests/faults/clkgen_p2b_tap.patch, caught by the model's ENOB), and
one capacitor unit of the array drawn on the wrong plate net
(tests/faults/sha_core_swapped_unit.patch, caught by LVS).

The last CI run on a clean clone (commit "Duty sweep: the met and judged counts taken once and handed to the
writer; cost note figures as measured") took 2,249 s on 8
cores and printed 12,522 CPU-seconds, over the 8,000 budget, for the
same work as the run of 7,703 CPU-seconds (section 4.1). CI is green,
but its cost is not within the budget on this machine's present speed.
signoff/core.toml ended SIGNOFF PASS, with its layout
fault caught by LVS, and signoff/rousha.toml SIGNOFF PASS, with 43 of 43
spec items passed and both planted faults of the configuration caught:
the S1 fault by s1_bump (218.8 to 41,874 ohm pF at the three corners)
and the clkgen fault by model_enob (6.77, 1.71, 3.59 and 7.24 bit at
tt, ss_3v0_m40, ss_3v0_85 and ff_3v6_85). Both stretch rows are met.
signoff/pending holds one item, the flip-around variant rousha_fa of
the next release, which is not built. `signoff run signoff/rousha.toml
--release` was not run on this commit; the last release run, on the
commit "Model fault on clkgen's p2b tap, trim coarse range kept off the
failing .op, shared ties text", ended SIGNOFF FAIL on the full-noise
row, which the 4.0 pF capacitors have since met (design notes,
section 1.7).

### 4.1 CI cost

A CI machine may have two cores and 120 minutes, so .ci/run is held to
8,000 CPU-seconds. It prints the CPU time (user plus system) of each
stage and of the whole run, and for each sign-off configuration the
run-folder seconds of each bench, which are single-core runs. The table
below compares the run before the benches were cut (figures of that
clean-clone run's folders) with the last five clean-clone runs. The
machine's speed changes from day to day and within a day: the sine
bench, which is the same in all five, took 793 to 2,582 run-folder
seconds. The fifth and fourth runs did the same work (the fourth only
made the model's cached build wait for Verilator to finish) and printed
6,633 and 8,613 CPU-seconds. The third run reads the model bench's
transistor sine from the sine bench's run of the same deck, corner and
cells in place of simulating it again (design notes, section 7.11); it
printed 7,703 at about the fourth run's speed (sine 1,067). The last two
runs did the third run's work, because their commits changed documents
and the writer of doc/duty.rst alone, and printed 17,550 and 12,522
CPU-seconds, over the budget, with the sine bench at 2,582 and 2,167
run-folder seconds. At 12,522 a two-core machine would need about 104
minutes, and at 17,550 about 146, over CI's 120 (design notes, section
7.12). Every figure of the tables above is the same in all five runs.
Design notes section 7 gives each bench's change and the figures it
was held to.

| part | before | last run | second | third | fourth | fifth |
|---|---|---|---|---|---|---|
| sine | 2,040 | 2,167 | 2,582 | 1,067 | 1,200 | 793 |
| sine_se | 2,010 | 2,168 | 2,595 | 1,062 | 1,179 | 789 |
| agreement (now within model) | 3,740 | | | | | |
| model | 1,260 | 1,445 | 2,479 | 882 | 1,992 | 1,644 |
| offset, 30 samples | 1,520 | 1,026 | 1,503 | 699 | 622 | 473 |
| startup | 1,300 | 649 | 1,007 | 405 | 409 | 305 |
| clock, 4 corners and 30 samples | 1,230 | 817 | 1,339 | 572 | 486 | 447 |
| settle, loop, noise and ron | 1,020 | 1,183 | 1,692 | 668 | 659 | 491 |
| planted faults of rousha.toml (model fault, S1 fault) | 1,500 with the rest below | 3,557 | 5,780 | 2,725 | 2,288 | 1,944 |
| signoff/core.toml (CPU, with its layout fault) | | 218 | 213 | 161 | 202 | 110 |
| tests, layout and set-up (CPU) | | 92 | 100 | 62 | 70 | 59 |
| CI CPU total, printed by .ci/run | about 15,600 | 12,522 | 17,550 | 7,703 | 8,613 | 6,633 |
| CI wall time on 8 cores | 2,619 s | 2,249 s | 3,283 s | 1,452 s | 1,684 s | 1,332 s |

The second run is the commit "Datasheet: the clock high time between its 50 % points, the iref
condition and the skew condition", the third the commit "Model
bench: the agreement's transistor sine read from the sine bench's
finished run of the same deck, corner and cells, run here only where
that is not there", the fourth the commit "Model bench: a cached build
is used only once Verilator has finished it; the step deck's ramp
positions taken from its level list", and the fifth the commit "Cost:
start-up read from a 3 us run when it allows 20 edges after the
start-up time, the trim's fine sweep on a narrow span first, one model
build shared by every run". The planted clkgen fault simulates the
model row alone, so its model runs still simulate their own transistor
sine on the faulted circuit, and at 3,553 run-folder seconds it is the
largest part of the last run. The bench
rows are run-folder seconds, which run about 6 % above the CPU time of
the same runs because they include the post-processing and file
writing around each simulation.

The measurement package `rousha_measure` turns the benches' waveforms into
THD, gain, SFDR, SINAD, ENOB, start-up time and loop phase margins. Its
tests, those of the layout rule measure `layout/rule_check.py` and those
of the model against known parameters are in `tests/`, with their inputs
in `tests/cases/`.
