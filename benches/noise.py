# ---------------------------------------------------------------
# noise.py  output noise estimate from hold and sampling .noise
# ---------------------------------------------------------------
# ngspice has no periodic noise analysis, so every figure here is an
# estimate from .noise in one static phase plus computed kT/C.

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import acbench
from rousha_measure import MeasurementError
from rousha_measure.loop import feedback_factor

BOLTZMANN = 1.380649e-23
PLATE_FREQUENCY = 1e6

# Two AC runs at 1 MHz separate the feedback factor from the op-amp's own
# output-to-input coupling, which the loop gain of about 2,000 would
# otherwise read as picofarads of extra summing-node capacitance.
FEEDBACK_RUN = """ac lin 1 1e6 1e6
let load_d   = v(outp) - v(outn)
let driver_d = v(aoutp) - v(aoutn)
let sum_d    = v(sump) - v(sumn)
let {run}_load_re   = real(load_d)
let {run}_load_im   = imag(load_d)
let {run}_driver_re = real(driver_d)
let {run}_driver_im = imag(driver_d)
let {run}_sum_re    = real(sum_d)
let {run}_sum_im    = imag(sum_d)
echo "{run}_load_re = $&{run}_load_re"
echo "{run}_load_im = $&{run}_load_im"
echo "{run}_driver_re = $&{run}_driver_re"
echo "{run}_driver_im = $&{run}_driver_im"
echo "{run}_sum_re = $&{run}_sum_re"
echo "{run}_sum_im = $&{run}_sum_im"
"""

HOLD = ("""alter @vinp[acmag] = 0
alter @vprobep[acmag] = 0.5
alter @vproben[acmag] = -0.5
""" + FEEDBACK_RUN.format(run="voltage") + """alter @vprobep[acmag] = 0
alter @vproben[acmag] = 0
alter @iprobep[acmag] = 1
alter @iproben[acmag] = -1
""" + FEEDBACK_RUN.format(run="current") + """alter @iprobep[acmag] = 0
alter @iproben[acmag] = 0
alter @vinp[acmag] = 1
noise v(outp,outn) vinp dec 20 10k 10g
let hold_uvrms = 1e6*onoise_total
echo "hold_uvrms = $&hold_uvrms"
""")

SAMPLE = """noise v(sumn,sump) vinp dec 20 10k 10g
let summing_uvrms = 1e6*onoise_total
echo "summing_uvrms = $&summing_uvrms"
"""


# sha_core alone with its switches in hold and the op-amp off. Each AC
# run drives one pair of plate nets differentially and reads the charge
# that reaches the summing nodes, so the extracted wiring, S2's off-state
# coupling and the corner's cap_cmim model are all in Cs and Cf.
PLATES = """* rousha sampler capacitances
.include {header}
.include {netlist}
.option rshunt=1e12

vdd      avdd    0       {{vdd}}
vp1      p1      0       {{vdd}}
vp1b     p1b     0       0
vp2      p2      0       0
vp2b     p2b     0       {{vdd}}
vp2e     p2e     0       0
vp2eb    p2eb    0       {{vdd}}
vbp      vbp     0       {{vdd}}
vbpc     vbpc    0       {{vdd}}
vbn      vbn     0       0
vbnc     vbnc    0       0
vcmfb    cmfb    0       0
vvcm     vcm     0       1.5
vinp     inp     0       1.5
vinn     inn     0       1.5
vaoutp   aoutp   0       1.5
vaoutn   aoutn   0       1.5
voutp    outp    0       dc 1.5 ac 0
voutn    outn    0       dc 1.5 ac 0
vcsp     csp     0       dc 1.5 ac 0
vcsn     csn     0       dc 1.5 ac 0
vsump    sump    0       1.5
vsumn    sumn    0       1.5

xcore    inp inn outp outn aoutp aoutn sump sumn cmfb csp csn vcm
+        vbp vbpc vbn vbnc p1 p1b p2 p2b p2e p2eb avdd 0            sha_core

.control
set num_threads=1
let omega = 2*pi*{frequency}

* feedback plates, through S4
alter @voutp[acmag] = 0.5
alter @voutn[acmag] = -0.5
ac lin 1 {frequency} {frequency}
let feedback_pf = 1e12*abs(imag(i(vsumn) - i(vsump)))/omega
echo "feedback_pf = $&feedback_pf"
alter @voutp[acmag] = 0
alter @voutn[acmag] = 0

* sampling plates
alter @vcsp[acmag] = 0.5
alter @vcsn[acmag] = -0.5
ac lin 1 {frequency} {frequency}
let sampling_pf = 1e12*abs(imag(i(vsumn) - i(vsump)))/omega
echo "sampling_pf = $&sampling_pf"
.endc
.end
"""


def corner_value(name):
    """A corner variable from signoff, which has no fallback."""
    value = os.environ.get(name)
    if value is None:
        sys.exit(f"noise: {name} is not set")
    return value


def plate_capacitances():
    """Cs and Cf of one side at this corner, in farads."""
    text = PLATES.format(header=corner_value("SIGNOFF_HEADER"), netlist=corner_value("SIGNOFF_NETLIST"),
                         frequency=PLATE_FREQUENCY)
    figures = acbench.run("plates", text)
    if min(figures["sampling_pf"], figures["feedback_pf"]) <= 0:
        sys.exit("noise: a sampler capacitance reads zero")
    return 1e-12 * figures["sampling_pf"], 1e-12 * figures["feedback_pf"]


def measured_beta(figures):
    def value(run, node):
        return complex(figures[f"{run}_{node}_re"], figures[f"{run}_{node}_im"])

    try:
        return feedback_factor(*[tuple(value(run, node) for node in ("load", "driver", "sum"))
                                 for run in ("voltage", "current")])
    except MeasurementError as error:
        sys.exit(f"noise: {error}")


def measure():
    """Noise figures at this corner, from a hold and a sampling .noise run."""
    kelvin = float(corner_value("SIGNOFF_TEMP")) + 273.15
    hold = acbench.run("hold", acbench.fill(acbench.DECK, title="hold noise", clock="{vdd}", body=HOLD))
    sample = acbench.run("sample", acbench.fill(acbench.DECK, title="sampling noise", clock="0", body=SAMPLE))
    sampling, feedback = plate_capacitances()
    beta = measured_beta(hold)
    summing = feedback / beta

    # kT/C of the plates, and the noise that S2 freezes on the summing nodes
    # The sampling run already holds S2's own noise beside the op-amp's.
    # The computed plate term stands in for it in the specification's
    # figure only, and is not added to the full one a second time.
    plate = 1e6 * math.sqrt(2 * BOLTZMANN * kelvin * summing / feedback**2)
    sampled = sample["summing_uvrms"] * summing / feedback
    return hold, {
        "total_uvrms": math.hypot(hold["hold_uvrms"], plate),
        "full_uvrms": math.hypot(hold["hold_uvrms"], sampled),
        "hold_uvrms": hold["hold_uvrms"],
        "plate_uvrms": plate,
        "sampled_uvrms": sampled,
        "beta": beta,
        "cs_pf": 1e12 * sampling,
        "cf_pf": 1e12 * feedback,
        "cp_pf": 1e12 * (summing - sampling - feedback),
    }


def main():
    hold, figures = measure()
    transient = acbench.run("transient", acbench.fill(acbench.TRANSIENT))
    acbench.emit({**figures, **acbench.operating_point(hold, transient)})


if __name__ == "__main__":
    main()
