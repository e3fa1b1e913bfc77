# ---------------------------------------------------------------
# noise.py  output noise estimate from hold and sampling .noise
# ---------------------------------------------------------------
# ngspice has no periodic noise analysis, so every figure here is an
# estimate from .noise in one static phase plus computed kT/C.

import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import acbench
from rousha_measure import MeasurementError
from rousha_measure.loop import feedback_factor

BOLTZMANN = 1.380649e-23
AREA_FACTOR = {"typ": 1.0, "bcs": 0.9, "wcs": 1.1}
UNIT_AREA = 1.5e-15
UNIT_EDGE = 40e-18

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


def sampler_capacitance(plate):
    """Capacitance of the cap_cmim units from sumn to the given plate at this corner.

    The plate net is cfp or csp in the schematic and xsampler_cfp or
    xsampler_csp in the flat extracted sha_core.
    """
    text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    factor = AREA_FACTOR[os.environ.get("SIGNOFF_CAP", "typ")]
    total = 0.0
    for top, bottom, values in re.findall(r"(?im)^x\S+\s+(\S+)\s+(\S+)\s+cap_cmim\b(.*)$", text):
        if top.lower() != "sumn" or not re.search(rf"(^|_){plate}$", bottom.lower()):
            continue
        width, length = (spice_number(re.search(rf"\b{key}=(\S+)", values, re.I)[1]) * 1e6 for key in ("w", "l"))
        total += factor * UNIT_AREA * width * length + UNIT_EDGE * 2 * (width + length)
    if total == 0:
        sys.exit(f"noise: no cap_cmim from sumn to {plate} in the netlist")
    return total


def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    value = re.match(r"([-+.\deE]+)([fpnum]?)", text)
    return float(value[1]) * scale.get(value[2].lower(), 1.0)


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
    hold = acbench.run("hold", acbench.fill(acbench.DECK, title="hold noise", clock="{vdd}", body=HOLD))
    sample = acbench.run("sample", acbench.fill(acbench.DECK, title="sampling noise", clock="0", body=SAMPLE))

    kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    feedback = sampler_capacitance("cfp")
    sampling = sampler_capacitance("csp")
    beta = measured_beta(hold)
    summing = feedback / beta

    # kT/C of the plates, and the op-amp noise that S2 leaves on the summing nodes
    plate = 1e6 * math.sqrt(2 * BOLTZMANN * kelvin * summing / feedback**2)
    sampled = sample["summing_uvrms"] * summing / feedback
    total = math.hypot(hold["hold_uvrms"], plate)
    return hold, {
        "total_uvrms": total,
        "full_uvrms": math.hypot(total, sampled),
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
