# ---------------------------------------------------------------
# agreement.py  model THD against a fresh transistor sine run
# ---------------------------------------------------------------

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import acbench
import model
from rousha_measure import MeasurementError, SineSetup, measure_sine, read_waveform

ROOT   = Path(__file__).resolve().parent.parent
POINTS = 128
CYCLES = 7

# the settings of the sine bench's own post-processing
SINE = SineSetup(clock="p1n", plus="outp", minus="outn", points=POINTS, cycles=CYCLES, skip=32,
                 amplitude=1.0, vcm=1.5)

# The sine bench's deck is run as it is, with the command bench's own
# includes in place of its first lines.
SHARED = re.compile(r"(?im)^\.(include\s|param\s+(vcm|clock_\w+)\s*=|csparam\s).*$\n?")


def sine_deck():
    text = (ROOT / "benches" / "sine.sp").read_text()
    title, body = text.split("\n", 1)
    preamble = acbench.fill("{preamble}")
    return f"{title} (agreement)\n{preamble}{SHARED.sub('', body)}"


def transistor_thd():
    acbench.run("sine", sine_deck())
    try:
        figures = measure_sine(read_waveform(acbench.folder() / "sine.txt"), SINE)
    except MeasurementError as error:
        sys.exit(f"agreement: transistor sine: {error}")
    return figures["thd_dbc"]


def main():
    folder = acbench.folder()

    # ngspice's transient is noiseless, so the model's noise draw is left out
    params, _, _ = model.characterised(folder, noiseless=True)
    binary = model.build(folder)
    spectrum = model.record(binary, params, POINTS, CYCLES, "thd")
    transistors = transistor_thd()
    acbench.emit({
        "thd_gap_db": abs(spectrum.thd_dbc - transistors),
        "model_thd_dbc": spectrum.thd_dbc,
        "transistor_thd_dbc": transistors,
        "model_gain_db": spectrum.gain_db,
    })


if __name__ == "__main__":
    main()
