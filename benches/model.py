# ---------------------------------------------------------------
# model.py  characterised model, ENOB and transistor agreement
# ---------------------------------------------------------------

import fcntl
import hashlib
import os
import re
import shlex
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.append(str(Path(__file__).resolve().parent.parent / "model"))

import acbench
import characterise
from rousha_measure import MeasurementError, analyse, measure_sine, read_waveform
from rousha_measure.cli import build_parser, sine_setup

ROOT       = Path(__file__).resolve().parent.parent
SOURCES    = [ROOT / "model" / "rousha.sv", ROOT / "model" / "rousha_tb.sv"]
CONFIG     = ROOT / "signoff" / "rousha.toml"
RATE       = 20e6
SEED       = 1
SKIP       = 16

# name, points, cycles
RECORDS = {
    "enob":     (256, 13),
    "enob_4m9": (256, 63),
}

# The sine bench's deck is run as it is, with the command bench's own
# includes in place of its first lines. Its transfer phase, included
# after xdut, is kept.
SHARED = re.compile(r"(?im)^\.(include\s+(?!benches/transfer\.spice)|param\s+(vcm|clock_\w+)\s*=|csparam\s).*$\n?")


def build(folder):
    """The model binary for the present sources, verilated once into build/model-obj.

    The binary depends only on the model's sources, Verilator and the
    flags, so every corner, the fault runs and the tests share one build
    of them, keyed by a hash of all three. A lock makes runs that start
    together wait for the first build. The C++ is compiled at -O1 in place
    of Verilator's default: about 17 CPU-seconds against 24, and the
    records run as fast.
    """
    folder.mkdir(parents=True, exist_ok=True)
    flags = ["--binary", "--timing", "--build-jobs", "1", "-Wno-BLKSEQ",
             "-MAKEFLAGS", "OPT_FAST=-O1 OPT_SLOW=-O0 OPT_GLOBAL=-O1",
             "--top-module", "rousha_tb", "-Mdir", "obj", "-o", "rousha_tb"]
    version = subprocess.run(["verilator", "--version"], capture_output=True, text=True, check=True).stdout
    key = hashlib.sha256("\0".join([version, *flags]).encode())
    for source in SOURCES:
        key.update(source.read_bytes())
    cache = ROOT / "build" / "model-obj" / key.hexdigest()[:16]
    cache.mkdir(parents=True, exist_ok=True)
    binary = cache / "obj" / "rousha_tb"
    # "built" is written only after Verilator has succeeded, so a build
    # that was cut off is made again and never used
    built = cache / "built"
    with open(cache / "lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if not built.exists():
            done = subprocess.run(["verilator", *flags, *map(str, SOURCES)], cwd=cache, capture_output=True,
                                  text=True)
            (cache / "verilator.log").write_text(done.stdout + done.stderr)
            if done.returncode != 0 or not binary.exists():
                (folder / "verilator.log").write_text(done.stdout + done.stderr)
                sys.exit(f"model: verilator failed ({done.returncode}), see verilator.log")
            built.write_text(f"{binary}\n")
    (folder / "verilator.log").write_text(f"model binary {binary}\n" + (cache / "verilator.log").read_text())
    return binary


def record(binary, params, points, cycles, name):
    """Held differential outputs of one coherent record."""
    frequency = cycles * RATE / points
    held = Path(params).parent / f"{name}.txt"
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


def sine_deck():
    text = (ROOT / "benches" / "sine.sp").read_text()
    title, body = text.split("\n", 1)
    preamble = acbench.fill("{preamble}")
    body = SHARED.sub("", body).replace(".include benches/", f".include {ROOT}/benches/")
    if f".include {ROOT}/benches/transfer.spice" not in body:
        sys.exit("model: the sine deck no longer includes the transfer phase")
    return f"{title} (model agreement)\n{preamble}{body}"


def sine_post():
    """The record settings of the sine bench's own post-processing."""
    benches = tomllib.loads(CONFIG.read_text())["bench"]
    words = shlex.split(next(bench["post"] for bench in benches if bench["name"] == "sine"))
    if words[:4] != ["python3", "-m", "rousha_measure", "sine"]:
        sys.exit(f"model: the sine bench's post is not a rousha_measure sine command: {words[:4]}")
    return sine_setup(build_parser().parse_args(words[3:]))


def sine_bench_record(here, header, netlist):
    """The sine bench's finished waveform at this corner in the same sign-off run, or None.

    signoff runs every bench of a run in folders spec/BENCH/CORNER beside
    each other, and empties them first. The sine bench runs the same deck
    on the same header and cells as this bench's own transistor sine, and
    the two waveforms were the same to the last byte at every corner. So
    its waveform is read in place of a second run when it is complete
    (its post-processing has printed thd_dbc) and it was simulated on the
    same header and the same cells. Anywhere else (a single bench run, a
    planted fault, which simulates one row alone, or a sine run not yet
    finished) the deck is run here.
    """
    if here.parent.name != "model":
        return None
    there = here.parent.parent / "sine" / here.name
    wave, post, deck, cells = (there / name for name in ("sine.txt", "post.log", "run.sp", "cells.spice"))
    if not all(path.is_file() for path in (wave, post, deck, cells)):
        return None
    if not re.search(r"(?m)^thd_dbc = \S+$", post.read_text()):
        return None
    # both files start with a comment line that names their bench
    body = lambda text: text.split("\n", 1)[1] if "\n" in text else ""
    if body(header.read_text()) not in deck.read_text() or body(cells.read_text()) != body(netlist.read_text()):
        return None
    return wave


def transistor_sine():
    """Figures of the transistor sine deck at this corner, read from the
    sine bench's run of it where that is there, else run here."""
    setup = sine_post()
    here = acbench.folder()
    wave = sine_bench_record(here, Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]))
    if wave is None:
        acbench.run("sine", sine_deck())
        wave = here / "sine.txt"
        (here / "sine_source.txt").write_text(f"transistor sine run here: {wave}\n")
    else:
        (here / "sine_source.txt").write_text(f"transistor sine read from the sine bench's run: {wave}\n")
    try:
        return setup, measure_sine(read_waveform(wave), setup)
    except MeasurementError as error:
        sys.exit(f"model: transistor sine: {error}")


def main():
    folder = acbench.folder()
    scalars, s1, static, transfer, memory, figures = characterise.parameters(SEED)
    params = folder / "params.txt"
    characterise.write(params, scalars, s1, static, transfer, memory)

    # ngspice's transient is noiseless, so the agreement record leaves out
    # the model's noise draw
    quiet = folder / "params_noiseless.txt"
    characterise.write(quiet, {**scalars, "noise_vrms": 0.0}, s1, static, transfer, memory)
    binary = build(folder)

    results = {}
    for name, (points, cycles) in RECORDS.items():
        spectrum = record(binary, params, points, cycles, name)
        results[f"{name}_bits"] = spectrum.enob_bits
        if name == "enob":
            results["thd_dbc"] = spectrum.thd_dbc
            results["sinad_db"] = spectrum.sinad_db
            results["gain_db"] = spectrum.gain_db

    setup, transistors = transistor_sine()
    agreement = record(binary, quiet, setup.points, setup.cycles, "thd")
    results["thd_gap_db"] = abs(agreement.thd_dbc - transistors["thd_dbc"])
    results["transistor_thd_dbc"] = transistors["thd_dbc"]
    results["transistor_cm_error_mv"] = transistors["cm_error_mv"]
    results["model_thd_dbc"] = agreement.thd_dbc
    results["model_gain_db"] = agreement.gain_db
    acbench.emit({**results, **{key: scalars[key] for key in ("tau_ps", "slew_v_per_us", "share", "gain")},
                  **figures})


if __name__ == "__main__":
    main()
