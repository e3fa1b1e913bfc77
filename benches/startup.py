# ---------------------------------------------------------------
# startup.py  start-up after a supply, reference and clock ramp
# ---------------------------------------------------------------

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import acbench
from rousha_measure import MeasurementError
from rousha_measure.startup import measure_startup
from rousha_measure.waveform import read_waveform

VCM = 1.5

# vcm comes from the chip's own reference and the clock from logic on
# avdd, so both ramp with the supply. The clock source keeps its 0.5 ns
# edges and scales them by the supply it runs from.
DECK = """* rousha start-up, supply, references and clock ramped from zero
.include {header}
.include {netlist}
{schematics}.include {root}/design/rousha.spice
.param vcm  = {vcm}
.param ramp = 1u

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

* ---------------------------------------------------------------- inputs at vcm, 50 ohm sources
vinp     srcp    0       {{vcm}}
rinp     srcp    inp     50
vinn     srcn    0       {{vcm}}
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

* Loosened for this transient alone. Against 1e-4 it reads the same
* start-up times to 0.1 ns and moves the final common mode by under
* 0.06 mV, in two thirds of the time.
option reltol=3e-4

* op-amp tail, every finger
save p1n outp outn {tail_vectors}
tran 0.1n 6u 0 0.5n
let itail = {tail}
wrdata startup.txt p1n outp outn itail
let steps = length(time)
echo "steps = $&steps"
.endc
.end
"""


def deck():
    vectors = acbench.tail_vectors()
    return DECK.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                       schematics=acbench.outside_blocks(), root=acbench.ROOT, vcm=VCM,
                       tail=" + ".join(f"abs({vector})" for vector in vectors), tail_vectors=" ".join(vectors))


def main():
    acbench.run("startup", deck())
    wave = acbench.folder() / "startup.txt"
    try:
        figures = measure_startup(read_waveform(wave), "p1n", "outp", "outn", "itail", VCM, source=wave.name)
    except MeasurementError as error:
        sys.exit(f"startup: {error}")
    acbench.emit(figures)


if __name__ == "__main__":
    main()
