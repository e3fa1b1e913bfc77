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

RESULTS_TABLE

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
`requirements.txt`. `make signoff` runs the whole sign-off, which takes
about TIME_PLACEHOLDER on 8 cores.

## 4. Sign-off

The project needs the `signoff` tool. `signoff/rousha.toml` holds the
benches and the project's own rows, and includes the specification's
locked limits in `signoff/rousha.limits.toml`. Only a run whose last line
is SIGNOFF PASS is signed off. SIGNOFF OPEN means every failure is on the
list of open items in `signoff/pending`, which `.ci/run` prints.

The measurement package `rousha_measure` turns the benches' waveforms into
THD, gain, SFDR, SINAD, ENOB, start-up time and loop phase margins. Its
tests are in `tests/`, with their inputs in `tests/cases/`.
