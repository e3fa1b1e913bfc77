# ---------------------------------------------------------------
# sweep.py  model ENOB against input frequency, outside CI
# ---------------------------------------------------------------
# Runs the model on the parameters that the last sign-off run's model
# bench characterised at one corner, with 1024-point coherent records up
# to Nyquist, and writes the table that the datasheet plots.

import argparse
import csv
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from model import build
from rousha_measure import analyse

RATE    = 20e6
POINTS  = 1024
CYCLES  = [13, 63, 101, 151, 201, 251, 301, 351, 401, 451, 501, 511]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--runs", default="build/signoff/rousha/spec/model")
    parser.add_argument("--out", default="doc/model_enob.csv")
    args = parser.parse_args()

    params = Path(args.runs) / args.corner / "params.txt"
    if not params.is_file():
        sys.exit(f"sweep: {params} is missing; run the model bench at {args.corner} first")
    folder = ROOT / "build" / "model_sweep"
    binary = build(folder)

    rows = []
    for cycles in CYCLES:
        frequency = cycles * RATE / POINTS
        held = folder / f"held_{cycles}.txt"
        subprocess.run([str(binary), f"+params={params.resolve()}", f"+frequency={frequency:.9g}",
                        f"+points={POINTS}", "+skip=16", f"+out={held}"], check=True, capture_output=True)
        spectrum = analyse(np.loadtxt(held, ndmin=2)[:, 1], cycles, input_amplitude=1.0, min_amplitude=0.5)
        rows.append({"frequency_mhz": f"{frequency / 1e6:.6f}", "enob_bits": f"{spectrum.enob_bits:.3f}",
                     "thd_dbc": f"{spectrum.thd_dbc:.2f}", "sinad_db": f"{spectrum.sinad_db:.2f}"})
        print(f"{frequency / 1e6:9.4f} MHz  ENOB {spectrum.enob_bits:6.3f}  THD {spectrum.thd_dbc:7.2f} dBc")

    with open(args.out, "w", newline="") as handle:
        handle.write(f"# model/sweep.py --corner {args.corner}: model, {POINTS}-point records, parameters from {params}\n")
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)


if __name__ == "__main__":
    main()
