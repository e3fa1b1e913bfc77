# ---------------------------------------------------------------
# loop.py  hold, sampling and common-mode loop phase margins
# ---------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import acbench
from rousha_measure import MeasurementError
from rousha_measure.loop import double_injection_gain, feedback_factor, phase_margin

SWEEP = "ac dec 20 1k 10g"

# Each mode injects a voltage between the op-amp outputs and the output
# nets, then a current into the output nets, and writes the driver and
# load quantities of the mode.
DIFFERENTIAL = f"""alter @vinp[acmag] = 0
alter @vprobep[acmag] = 0.5
alter @vproben[acmag] = -0.5
{SWEEP}
let driver_v = v(aoutp) - v(aoutn)
let load_v   = v(outp) - v(outn)
let sum_v    = v(sump) - v(sumn)
wrdata {{name}}_voltage.txt real(driver_v) imag(driver_v) real(load_v) imag(load_v) real(sum_v) imag(sum_v)
alter @vprobep[acmag] = 0
alter @vproben[acmag] = 0
alter @iprobep[acmag] = 1
alter @iproben[acmag] = -1
{SWEEP}
let driver_i = (i(vprobep) - i(vproben))/2
let load_i   = driver_i + 1
let driver_v = v(aoutp) - v(aoutn)
let load_v   = v(outp) - v(outn)
let sum_v    = v(sump) - v(sumn)
wrdata {{name}}_current.txt real(driver_i) imag(driver_i) real(load_i) imag(load_i) real(driver_v) imag(driver_v) real(load_v) imag(load_v) real(sum_v) imag(sum_v)
alter @iprobep[acmag] = 0
alter @iproben[acmag] = 0
"""

COMMON = f"""alter @vinp[acmag] = 0
alter @vprobep[acmag] = 1
alter @vproben[acmag] = 1
{SWEEP}
let driver_v = (v(aoutp) + v(aoutn))/2
let load_v   = (v(outp) + v(outn))/2
wrdata cm_voltage.txt real(driver_v) imag(driver_v) real(load_v) imag(load_v)
alter @vprobep[acmag] = 0
alter @vproben[acmag] = 0
alter @iprobep[acmag] = 1
alter @iproben[acmag] = 1
{SWEEP}
let driver_i = i(vprobep) + i(vproben)
let load_i   = driver_i + 2
wrdata cm_current.txt real(driver_i) imag(driver_i) real(load_i) imag(load_i)
"""


def complex_column(columns, name):
    return columns[f"real({name})"] + 1j * columns[f"imag({name})"]


def margin(name):
    voltage = acbench.table(f"{name}_voltage.txt")
    current = acbench.table(f"{name}_current.txt")
    gain = double_injection_gain(complex_column(voltage, "driver_v"), complex_column(voltage, "load_v"),
                                 complex_column(current, "driver_i"), complex_column(current, "load_i"))
    frequency = voltage["frequency"]
    crossover, degrees = phase_margin(frequency, gain)
    figures = {f"pm_{name}_deg": degrees, f"crossover_{name}_mhz": crossover / 1e6,
               f"dc_loop_gain_{name}_db": 20 * np.log10(abs(gain[0]))}
    if "real(sum_v)" in voltage:
        figures[f"beta_{name}"] = float(feedback_factor(*runs_at(frequency, voltage, current)))
    return figures


def runs_at(frequency, voltage, current, target=1e6):
    k = int(np.argmin(np.abs(frequency - target)))
    return [tuple(complex_column(run, name)[k] for name in ("load_v", "driver_v", "sum_v")) for run in (voltage, current)]


def hold_margin():
    """Hold-loop figures alone, with the trimmed operating point they were taken at."""
    hold = acbench.run("hold", acbench.fill(acbench.DECK, title="hold loop", clock="{vdd}",
                                            body=DIFFERENTIAL.format(name="hold")))
    try:
        figures = margin("hold")
    except MeasurementError as error:
        sys.exit(f"loop: {error}")
    return {**figures, "op_cm_error_mv": hold["op_cm_error_mv"], "tail_op_ua": hold["tail_op_ua"]}


def main():
    parser = argparse.ArgumentParser(description="Loop phase margins of the whole circuit.")
    parser.add_argument("--hold", action="store_true",
                        help="the differential hold loop alone, with its trimmed operating point")
    if parser.parse_args().hold:
        acbench.emit(hold_margin())
        return

    hold = acbench.run("hold", acbench.fill(acbench.DECK, title="hold loop", clock="{vdd}",
                                            body=DIFFERENTIAL.format(name="hold") + COMMON))
    sample = acbench.run("sample", acbench.fill(acbench.DECK, title="sampling loop", clock="0",
                                                body=DIFFERENTIAL.format(name="sample")))
    transient = acbench.run("transient", acbench.fill(acbench.TRANSIENT))

    try:
        figures = {**margin("hold"), **margin("sample"), **margin("cm")}
    except MeasurementError as error:
        sys.exit(f"loop: {error}")
    figures["op_cm_error_sample_mv"] = sample["op_cm_error_mv"]
    acbench.emit({**figures, **acbench.operating_point(hold, transient)})


if __name__ == "__main__":
    main()
