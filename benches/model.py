# ---------------------------------------------------------------
# model.py  characterised real-number model, ENOB records
# ---------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import acbench
import characterise
from rousha_measure import MeasurementError, analyse

ROOT       = Path(__file__).resolve().parent.parent
SOURCES    = [ROOT / "model" / "rousha.sv", ROOT / "model" / "rousha_tb.sv"]
RATE       = 20e6
SEED       = 1
SKIP       = 16

# name, points, cycles
RECORDS = {
    "enob":     (256, 13),
    "enob_4m9": (256, 63),
}


def build(folder):
    """Verilate the model and its testbench into folder/obj/rousha_tb."""
    folder.mkdir(parents=True, exist_ok=True)
    command = ["verilator", "--binary", "--timing", "--build-jobs", "1", "-Wno-BLKSEQ",
               "--top-module", "rousha_tb", "-Mdir", "obj", "-o", "rousha_tb", *map(str, SOURCES)]
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / "verilator.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        sys.exit(f"model: verilator failed ({done.returncode}), see verilator.log")
    return folder / "obj" / "rousha_tb"


def record(binary, params, points, cycles, name):
    """Held differential outputs of one coherent record."""
    frequency = cycles * RATE / points
    held = binary.parent.parent / f"{name}.txt"
    command = [str(binary), f"+params={params}", f"+frequency={frequency:.9g}", f"+points={points}",
               f"+skip={SKIP}", f"+out={held}"]
    done = subprocess.run(command, capture_output=True, text=True)
    (held.parent / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        sys.exit(f"model: {name} record failed ({done.returncode}), see {name}.log")
    samples = np.loadtxt(held, ndmin=2)[:, 1]
    try:
        return analyse(samples, cycles, input_amplitude=1.0, min_amplitude=0.5)
    except MeasurementError as error:
        sys.exit(f"model: {name}: {error}")


def characterised(folder, noiseless=False):
    """Parameters of this corner written beside the run, and their figures."""
    scalars, s1, static, transfer, figures = characterise.parameters(SEED)
    if noiseless:
        scalars["noise_vrms"] = 0.0
    params = folder / "params.txt"
    characterise.write(params, scalars, s1, static, transfer)
    return params, scalars, figures


def main():
    folder = acbench.folder()
    params, scalars, figures = characterised(folder)
    binary = build(folder)

    results = {}
    for name, (points, cycles) in RECORDS.items():
        spectrum = record(binary, params, points, cycles, name)
        results[f"{name}_bits"] = spectrum.enob_bits
        if name == "enob":
            results["thd_dbc"] = spectrum.thd_dbc
            results["sinad_db"] = spectrum.sinad_db
            results["gain_db"] = spectrum.gain_db
    acbench.emit({**results, **{key: scalars[key] for key in ("tau_ps", "slew_v_per_us", "share", "gain")},
                  **figures})


if __name__ == "__main__":
    main()
