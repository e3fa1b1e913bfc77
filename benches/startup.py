# ---------------------------------------------------------------
# startup.py  start-up after a supply, reference and clock ramp
# ---------------------------------------------------------------

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import acbench
from rousha_measure import MeasurementError, SettleError
from rousha_measure.startup import measure_startup
from rousha_measure.waveform import read_waveform

VCM   = 1.5
INPUT = 0.5

# vcm comes from the chip's own reference and the clock from logic on
# avdd, so both ramp with the supply. The clock source keeps its 0.5 ns
# edges and scales them by the supply it runs from. The input driver sits
# on the same vcm and ramps with it.
DECK = """* rousha start-up, supply, references and clock ramped from zero
.include {header}
.include {netlist}
{schematics}.include {root}/design/rousha.spice
.param vcm   = {vcm}
.param input = {input}
.param ramp  = 1u

* ---------------------------------------------------------------- supply and references
vdd      avdd    0       pwl(0 0 {{ramp}} {{vdd}})
vrefsup  refsup  0       pwl(0 0 {{ramp}} {{vdd}})
iiref    refsup  iref    pwl(0 0 {{ramp}} 20u)
rirefo   refsup  iref    10meg
vvcm     vcmsrc  0       pwl(0 0 {{ramp}} {{vcm}})
rvcm     vcmsrc  vcm     100

* ---------------------------------------------------------------- clock, 20 MHz, from avdd logic
vedge    edge    0       pulse(0 1 0 0.5n 0.5n 24.5n 50n)
bclk     clksrc  0       v = v(edge)*v(avdd)
rclk     clksrc  clk     50

* ---------------------------------------------------------------- device, loop closed
xdut     inp inn outp outn p1n p1nb p1d p1db vcm iref clk avdd 0
+        outp outn sump sumn cmfb csp csn                  rousha_open

* ---------------------------------------------------------------- 0.5 V differential input, 50 ohm sources
vinp     srcp    0       pwl(0 0 {{ramp}} {{vcm + input/2}})
rinp     srcp    inp     50
vinn     srcn    0       pwl(0 0 {{ramp}} {{vcm - input/2}})
rinn     srcn    inn     50

* ---------------------------------------------------------------- cmfb node discharged
* The tie holds the floating cmfb node at 0 V for the DC solution only,
* its 1 GOhm is far too weak to help the start-up.
rtie     cmfb    0       1g  noisy=0

* ---------------------------------------------------------------- next stage, opened by p1n
.include {root}/benches/next_stage.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Loosened for this transient alone. Against 3e-4 it reads the same
* start-up times and moves the final tail by 0.002 %, the common mode by
* 0.18 mV and the held ratio by 7e-5 at the four corners, in 62 % of the
* CPU time.
option reltol=1e-3

* op-amp tail, every finger
save p1n outp outn inp inn {tail_vectors}
tran 0.1n {stop} 0 0.5n
let itail = {tail}
wrdata startup.txt p1n outp outn inp inn itail
let steps = length(time)
echo "steps = $&steps"
.endc
.end
"""

# The final tail is judged against this plain operating point, not the
# cmfb trim, so that a fault which stops the trim still leaves the rows
# judged. In hold the tail is set by the bias alone. The summing nodes and
# vx, which float at DC, are tied to vcm and the cmfb node to vbn, the
# level at which the sinks balance, and the output common mode rails.
REFERENCE = """* rousha tail current, operating point at full supply
.include {header}
.include {netlist}
{schematics}.include {root}/design/rousha.spice
.param vcm   = {vcm}
.param input = {input}

* ---------------------------------------------------------------- supply and references
vdd      avdd    0       {{vdd}}
vrefsup  refsup  0       {{vdd}}
iiref    refsup  iref    20u
rirefo   refsup  iref    10meg
vvcm     vcmsrc  0       {{vcm}}
rvcm     vcmsrc  vcm     100

* ---------------------------------------------------------------- clock held high, hold phase
vclk     clksrc  0       {{vdd}}
rclk     clksrc  clk     50
.nodeset v(xdut.xclkgen.s0)=0 v(xdut.xclkgen.h0)={{vdd}}

* ---------------------------------------------------------------- device
xdut     inp inn outp outn p1n p1nb p1d p1db vcm iref clk avdd 0
+        outp outn sump sumn cmfb csp csn                  rousha_open

vinp     srcp    0       {{vcm + input/2}}
rinp     srcp    inp     50
vinn     srcn    0       {{vcm - input/2}}
rinn     srcn    inn     50

* ---------------------------------------------------------------- ties for the nodes that float at DC
rtsump   sump    vcm       1g  noisy=0
rtsumn   sumn    vcm       1g  noisy=0
rtvxp    csp     vcm       1g  noisy=0
rtvxn    csn     vcm       1g  noisy=0
rtie     cmfb    xdut.vbn  1g  noisy=0

.include {root}/benches/next_stage.spice

.control
set num_threads=1

* A failed .op leaves an empty plot, so its points are preset and counted.
op
let op_points = 0
let op_points = length(v(outp))
if op_points <> 1
  echo "Error: startup, the operating point for the tail failed"
  quit 1
end
let tail_op_ua = 1e6*({tail})
echo "tail_op_ua = $&tail_op_ua"
.endc
.end
"""


# The transient first runs to SHORT. A start-up time is read from it only
# if at least 20 p1n edges (1 us) follow it there; otherwise, or if the
# run cannot be read, the transient runs again to LONG, so that any
# start-up time up to the 5 us limit is read with 20 edges after it.
# Start-up takes about 1.3 us at every corner, and the short run halves
# the bench (design notes, section 7.11).
SHORT = 3e-6
LONG  = 6e-6
AFTER = 1e-6


def fill(template, stop=LONG):
    vectors = acbench.tail_vectors()
    return template.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                           schematics=acbench.outside_blocks(), root=acbench.ROOT, vcm=VCM, input=INPUT,
                           tail=" + ".join(f"abs({vector})" for vector in vectors), tail_vectors=" ".join(vectors),
                           stop=f"{stop:.3g}")


def transient(stop, reference):
    """Start-up figures of one transient to stop."""
    acbench.run("startup", fill(DECK, stop))
    wave = acbench.folder() / "startup.txt"
    return measure_startup(read_waveform(wave), "p1n", "outp", "outn", "itail", VCM, source=wave.name,
                           input_plus="inp", input_minus="inn", reference_tail=1e-6 * reference)


def main():
    reference = acbench.run("startup_op", fill(REFERENCE))["tail_op_ua"]
    try:
        figures = transient(SHORT, reference)
        if 1e-6 * figures["time_us"] <= SHORT - AFTER:
            acbench.emit({**figures, "stop_us": 1e6 * SHORT})
            return
    except MeasurementError:
        pass
    try:
        figures = transient(LONG, reference)
    except SettleError as error:
        acbench.emit(error.figures)
        sys.exit(f"startup: {error}")
    except MeasurementError as error:
        sys.exit(f"startup: {error}")
    acbench.emit({**figures, "stop_us": 1e6 * LONG})


if __name__ == "__main__":
    main()
