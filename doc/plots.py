# ---------------------------------------------------------------
# plots.py  datasheet curves from the last sign-off run
# ---------------------------------------------------------------
# Drawn by `make datasheet` from the run folders of
# `signoff run signoff/rousha.toml` (build/signoff/rousha/spec) and from
# the model sweep table (doc/model_enob.csv). Each PNG carries the command
# that drew it in its metadata and in its title block.

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

from characterise import PERIOD, SETTLE_IN
from model import sine_post
from rousha_measure import read_waveform
from rousha_measure.sampling import clock_edges, sample_at, select_edges, transfer_reads
from rousha_measure.spectrum import bin_powers

COMMAND = "make datasheet (doc/plots.py)"
SIZE    = (5.0, 3.2)


def save(figure, path, source):
    figure.text(0.01, 0.01, f"{source}; drawn by {COMMAND}", fontsize=5, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=110, metadata={"Software": COMMAND, "Description": source})
    plt.close(figure)
    print(f"wrote {path}")


# ---------------------------------------------------------------- kept value spectrum
def spectrum(runs, out):
    columns = read_waveform(runs / "sine" / "tt" / "sine.txt")
    time = columns["time"]
    edges = clock_edges(time, columns["p1n"], 0.5 * float(np.max(columns["p1n"])), "falling")
    setup = sine_post()
    edges = select_edges(edges, setup.skip, setup.points)
    # The kept charge is read where the bench's transfer phase reads it.
    reads = transfer_reads(time, *(columns[name] for name in setup.window),
                           [columns[name] for name in setup.transfer],
                           float(np.max(columns["p1n"])), edges)
    kept = sample_at(time, columns[setup.kept_plus], reads) - sample_at(time, columns[setup.kept_minus], reads)
    powers = bin_powers(kept)
    carrier = powers[setup.cycles]
    level = 10 * np.log10(np.maximum(powers / carrier, 1e-16))
    frequency = np.arange(len(powers)) * 20.0 / setup.points

    figure, axes = plt.subplots(figsize=SIZE)
    axes.vlines(frequency, -160, level, linewidth=1.2)
    axes.set_ylim(-160, 5)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("power (dBc)")
    axes.set_title("Kept value, 1.09375 MHz, 2 Vpp, tt")
    axes.grid(alpha=0.3)
    save(figure, out / "spectrum_tt.png", "sine bench, tt, extracted sha_core, 128 kept samples read on the transfer phase")


# ---------------------------------------------------------------- S1 on-resistance
def switch(runs, out):
    columns = np.loadtxt(runs / "model" / "tt" / "s1.txt", skiprows=1)
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(columns[:, 0], columns[:, 1], label="S1, positive side")
    axes.plot(columns[:, 0], columns[:, 3], "--", label="S1, negative side")
    axes.axvspan(1.0, 2.0, color="0.9", label="input swing")
    axes.set_xlabel("input level (V)")
    axes.set_ylabel("on-resistance (ohm)")
    axes.set_title("S1 across the swing, tt")
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    save(figure, out / "s1_ron_tt.png", "model bench characterisation, tt, extracted sha_core, 1 MHz AC")


# ---------------------------------------------------------------- full-scale step
def step(runs, out):
    columns = read_waveform(runs / "model" / "tt" / "step.txt")
    time = columns["time"]
    output = columns["outp"] - columns["outn"]
    rises = clock_edges(time, columns["clk"], 0.5 * float(np.max(columns["clk"])), "rising")
    start = rises[(rises > SETTLE_IN * PERIOD + 3e-9)][1]
    window = (time >= start - 2e-9) & (time <= start + 27e-9)
    falls = clock_edges(time, columns["p1n"], 0.5 * float(np.max(columns["p1n"])), "falling")
    final = float(np.interp(falls[falls > start][0], time, output))

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(SIZE[0], 4.2), sharex=True)
    upper.plot(1e9 * (time[window] - start), output[window])
    upper.set_ylabel("output (V)")
    upper.set_title("Hold phase after a -1 V to +1 V step, tt")
    upper.grid(alpha=0.3)
    error = np.abs(output[window] - final)
    lower.semilogy(1e9 * (time[window] - start), np.maximum(error, 1e-7))
    lower.axhline(0.0005 * 2, color="0.5", linestyle=":", label="0.05 % of 2 V")
    lower.set_xlabel("time after the clock rises (ns)")
    lower.set_ylabel("|output - held| (V)")
    lower.legend(fontsize=7)
    lower.grid(alpha=0.3)
    save(figure, out / "step_tt.png", "model bench step transient, tt, extracted sha_core")


# ---------------------------------------------------------------- model ENOB
def enob(out):
    with open(out / "model_enob.csv") as handle:
        table = list(csv.DictReader(line for line in handle if not line.startswith("#")))
    frequency = [float(row["frequency_mhz"]) for row in table]
    bits = [float(row["enob_bits"]) for row in table]
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(frequency, bits, "o-")
    axes.axhline(10.3, color="0.5", linestyle=":", label="10.3 bit")
    axes.set_xlabel("input frequency (MHz)")
    axes.set_ylabel("ENOB (bit)")
    axes.set_title("Model ENOB up to Nyquist, tt parameters")
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    save(figure, out / "model_enob_tt.png", "model/sweep.py, model, 1024-point records, tt parameters")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--runs", default="build/signoff/rousha/spec")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args()
    runs, out = Path(args.runs), Path(args.out)
    spectrum(runs, out)
    switch(runs, out)
    step(runs, out)
    enob(out)


if __name__ == "__main__":
    main()
