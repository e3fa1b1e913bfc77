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

The circuit has five blocks, one SPICE subcircuit each, wired in
`design/rousha.spice`.

```
                 +-----------------------+   sump, sumn   +-------+
  inp, inn ----->| sampler               |<-------------->|  ota  |----+----> outp, outn
                 | Cs, Cf, S1 to S5      |<---------------|       |    |
                 +-----------------------+   outp, outn   +-------+    |
                        ^                                   ^   ^      |
                        | p1 p1b p2 p2b p2e p2eb       cmfb |   |      |
  clk ---------> +---------+                          +--------+ |     |
                 | clkgen  |------------------------->|  cmfb  |<------+
                 +---------+   p1 p1b p2 p2b          +--------+ |
                      |                                          | vbp vbpc vbn vbnc
                      +-----> p1n, p1nb               +--------+ |
                                              iref -->|  bias  |-+
                                                      +--------+
```

| block | file | function |
|---|---|---|
| ota | design/ota.spice | folded-cascode op-amp, PMOS input pair on NMOS cascodes |
| cmfb | design/cmfb.spice | switched-capacitor common-mode feedback |
| bias | design/bias.spice | wide-swing cascode bias from the 20 uA reference |
| sampler | design/sampler.spice | Cs, Cf (3.0 pF each) and switches S1 to S5 |
| clkgen | design/clkgen.spice | non-overlapping phases, early p2e and p1n |
| rousha | design/rousha.spice | top level with estimated wire loads |

The ports of the top level are listed below.

| port | direction | value |
|---|---|---|
| inp, inn | input | 2 Vpp differential around vcm |
| outp, outn | output | held value in the hold phase |
| p1n, p1nb | output | next-stage sampling phase and its complement |
| vcm | input | 1.50 V common-mode reference |
| iref | input | 20 uA, sourced into the pin |
| clk | input | 20 MHz, high in hold |
| avdd, avss | supply | 3.0 V to 3.6 V, 0 V |

## 2. Results

The table below is from the last CI run (`signoff run signoff/rousha.toml`,
schematic netlists with estimated wire loads, no layout yet). Each figure
is the worst over the corners named, with its bench. Noise figures are
estimates from .noise, because ngspice has no periodic noise analysis.

| figure | limit | worst | corner | bench | netlist | status |
|---|---|---|---|---|---|---|
| THD, 1.09375 MHz, 2 Vpp differential | -66 dBc | -66.56 dBc (tt -71.43) | ff_3v6_85 | sine | schematic | met |
| gain at the fundamental, typical | +/-0.1 dB | +0.072 dB | tt | sine | schematic | met |
| gain at the fundamental | +/-0.1 dB | +0.077 dB | ff_3v6_85 | sine | schematic | met |
| supply current | 4 mA | 3.16 mA | tt | sine | schematic | met |
| THD, single-ended drive (stretch) | -60 dBc | -63.08 dBc | ss_3v0_m40 | sine_se | schematic | met |
| settling, full-scale step | 0.05 % FS | 0.031 % FS | ss_3v0_85 | settle | schematic | met |
| phase margin, hold | 55 deg | 82.8 deg | ff_3v6_85 | loop | schematic | met |
| phase margin, sampling | 55 deg | 76.3 deg | ff_3v6_85 | loop | schematic | met |
| phase margin, common mode | 55 deg | 89.4 deg | ff_3v6_85 | loop | schematic | met |
| start-up from a 0 V supply | 5 us | 1.23 us | ss_3v0_85 | startup | schematic | met |
| output noise, hold .noise plus plate kT/C (estimate) | 200 uVrms | 205.3 uVrms (tt 181.2) | ss_3v0_85 | noise | schematic | unmet, pending |
| output offset, 3 sigma of 30 samples | 4 mV | 0.41 mV | tt | offset | schematic | met |
| model ENOB, model agreement | 10.3 bit, 3 dB | none | | model, agreement | model | not built, pending |

The project's own rows from the same run follow.

| figure | limit | worst | corner | bench | netlist | status |
|---|---|---|---|---|---|---|
| S1 even-part bump times C | 70 ohm pF | 20.8 ohm pF | ss_3v0_m40 | ron | schematic | met |
| p2e advance | 2 gate delays | 3.38 | ff_3v6_85 | clock | schematic | met |
| p1n advance | 2 gate delays | 4.27 | ss_3v0_85 | clock | schematic | met |
| skew p2/p2b, p1/p1b, p1n/p1nb | 20 ps | 13.6, 18.4, 10.0 ps | ss_3v0_85 | clock | schematic | met |
| non-overlap | 0.5 ns | 0.576 ns | ff_3v6_85 | clock | schematic | met |
| next-stage kept value against output | 20 mV | 2.7 mV (sine), 3.5 mV (settle) | ss_3v0_85 | sine, settle | schematic | met |
| common mode at the start of the sine record | 10 mV | 7.2 mV | ff_3v6_85 | sine | schematic | met |
| full noise with the sampled op-amp noise (estimate) | 200 uVrms | 355.1 uVrms (tt 307.8) | ss_3v0_85 | noise | schematic | unmet, pending |
| trimmed .op common mode, loop and noise | 20 mV | 0.20 mV | ff_3v6_85 | loop, noise | schematic | met |
| .op tail current against the transient | 5 % | 0.017 % | ff_3v6_85 | loop, noise | schematic | met |

At tt the hold loop crosses over at 99.2 MHz with a feedback factor of
0.41 (loop), and the summing-node capacitance is 1.31 pF (noise).

## 3. Use

Two commands do all the set-up on a fresh machine. The first runs the main
job, the sine bench at the typical corner, and prints THD and gain. The
second runs the tests that CI runs.

```
make sine
make test
```

Both need ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 and
`signoff`. `make setup` (called by both) installs the Python packages of
`requirements.txt`. `make signoff` runs the whole sign-off, which took
13 minutes on 8 cores in the last CI run.

## 4. Sign-off

The project needs the `signoff` tool. `signoff/rousha.toml` holds the
benches and the project's own rows, and includes the specification's
locked limits in `signoff/rousha.limits.toml`. Only a run whose last line
is SIGNOFF PASS is signed off. SIGNOFF OPEN means every failure is on the
list of open items in `signoff/pending`, which `.ci/run` prints. The last
CI run ended SIGNOFF OPEN. Its open items are the noise row, unmet at
ss_3v0_85 and ff_3v6_85, the project's full-noise row, and the parts not
built yet: the real-number model with its rows, the drawn sha_core with
its analog configuration, and the layout and model faults.

The measurement package `rousha_measure` turns the benches' waveforms into
THD, gain, SFDR, SINAD, ENOB, start-up time and loop phase margins. Its
tests are in `tests/`, with their inputs in `tests/cases/`.
