# ---------------------------------------------------------------
# handover.py  kept charge with p1d's falling edge slowed
# ---------------------------------------------------------------
# Outside CI. The slowed deck, its fixture and its next stage are typed
# out from the project's own files into build/handover and are not
# committed.

import argparse
import re
import shlex
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import crossings
from rousha_measure import (MeasurementError, clock_edges, kept_instants, measure_sine, read_waveform,
                            sample_at, transfer_reads)
from rousha_measure.cli import build_parser, sine_setup
from rousha_measure.sampling import select_edges

CONFIG  = Path("signoff/rousha.toml")
OUT     = Path("build/handover")
DOC     = Path("doc/handover.rst")
CORNERS = ["tt", "ss_3v0_m40", "ss_3v0_85", "ff_3v6_85"]

# The slowed and the unslowed deck run at RELTOL, and the unslowed deck
# once more at FINER for the deck's numerical floor.
RELTOL    = "3e-4"
FINER     = "1e-4"
MARGIN_UV = 5.0

# name, p1d slowed, reltol
BENCHES = [("sine_fine", False, RELTOL), ("sine_finer", False, FINER), ("sine_slow", True, RELTOL)]

# ---------------------------------------------------------------- slowed edges
# Each gate line reaches its input switches through a resistor, which
# with the gates' own capacitance slows the edge past 1 ns 10-90 %, and
# through a kit transmission gate beside it. In the slowed deck a bench
# clock opens the transmission gates 10 ns before the clock falls, long
# before p1n, so that their own charge has settled when p1n opens, and
# closes them at the clock rise, before p1d rises. Only p1d's fall and
# p1db's rise then take the resistors. The unslowed deck carries the same
# network with the transmission gates always closed, so that both decks
# close the input switches through the same devices at the hold start.
SLOW = {"p1d": ("p1d_slow", 7000), "p1db": ("p1db_slow", 3500)}
BYPASS_HELD = """vbypass   bypass   0  {vdd}
vbypassb  bypassb  0  0
"""
BYPASS_CLOCKED = """vbypass   bypass_source   0  pulse(0 {vdd} 0 0.5n 0.5n {clock_high - 10n} {clock_period})
rbypass   bypass_source   bypass   50
vbypassb  bypassb_source  0  pulse({vdd} 0 0 0.5n 0.5n {clock_high - 10n} {clock_period})
rbypassb  bypassb_source  bypassb  50
"""
GATE = """rslow_{node}  {node}  {slow}  {ohm}
xbypn_{node}  {node}  bypass   {slow}  0     sg13_hv_nmos  w=16u  l=0.45u ng=4
xbypp_{node}  {node}  bypassb  {slow}  avdd  sg13_hv_pmos  w=16u  l=0.40u ng=4
"""


# ---------------------------------------------------------------
# decks
# ---------------------------------------------------------------

def next_stage_text(slowed):
    """The bench next stage with its input switches' gates behind the network."""
    lines = []
    for line in Path("benches/next_stage.spice").read_text().splitlines():
        fields = line.split()
        if fields and fields[0].lower().startswith("xin") and fields[2] in SLOW:
            line = line.replace(f" {fields[2]} ", f" {SLOW[fields[2]][0]} ", 1)
        lines.append(line)
    title = "p1d's fall and p1db's rise slowed" if slowed else "the same network, held closed"
    lines += ["", f"* {title} at the input switches' gates"]
    text = "\n".join(lines) + "\n" + (BYPASS_CLOCKED if slowed else BYPASS_HELD)
    return text + "".join(GATE.format(node=node, slow=slow, ohm=ohm) for node, (slow, ohm) in SLOW.items())


def write_decks():
    OUT.mkdir(parents=True, exist_ok=True)
    fixture = Path("benches/fixture.spice").read_text()
    if ".include benches/next_stage.spice" not in fixture:
        sys.exit("handover: benches/fixture.spice no longer includes benches/next_stage.spice")
    deck = Path("benches/sine.sp").read_text()
    if "option reltol=1e-3" not in deck:
        sys.exit("handover: the sine deck's own reltol line was not found")
    names = " ".join(slow for slow, _ in SLOW.values())
    deck, count = re.subn(r"(?m)^(save|wrdata sine\.txt) (.*)$", rf"\1 \2 {names}", deck)
    if count != 2:
        sys.exit("handover: the sine deck's save and wrdata lines were not found")
    post = sine_post()
    slowed_post = post.replace("--window p1n p1nb p1d p1db", f"--window p1n p1nb {names}")
    if slowed_post == post:
        sys.exit("handover: the sine post's --window was not found")

    text = f'include = "{CONFIG}"\nname = "handover"\n'
    for name, slowed, reltol in BENCHES:
        kind = "slowed" if slowed else "held"
        (OUT / f"next_stage_{kind}.spice").write_text(next_stage_text(slowed))
        (OUT / f"fixture_{kind}.spice").write_text(
            fixture.replace(".include benches/next_stage.spice", f".include {OUT}/next_stage_{kind}.spice"))
        (OUT / f"{name}.sp").write_text(
            deck.replace("option reltol=1e-3", f"option reltol={reltol}")
                .replace(".include benches/fixture.spice", f".include {OUT}/fixture_{kind}.spice"))
        text += f'\n[[bench]]\nname = "{name}"\ndeck = "{OUT}/{name}.sp"\npost = """{slowed_post}"""\nminutes = 60\n'
    (OUT / "handover.toml").write_text(text)


def sine_post():
    benches = tomllib.loads(CONFIG.read_text())["bench"]
    return next(bench["post"] for bench in benches if bench["name"] == "sine")


# ---------------------------------------------------------------
# runs and comparison
# ---------------------------------------------------------------

def run(bench, corner):
    out = OUT / f"{bench}.{corner}"
    command = ["signoff", "sim", str(OUT / "handover.toml"), bench, "--corner", corner, "--samples", "0",
               "-j", "1", "--out", str(out)]
    result = subprocess.run(command, capture_output=True, text=True)
    (OUT / f"{bench}.{corner}.log").write_text(" ".join(command) + "\n\n" + result.stdout + result.stderr)
    return out / "spec" / bench / corner


def kept_record(columns, setup):
    """The kept record as the sine bench reads it, on the phases that setup names."""
    time = columns["time"]
    clock = columns[setup.clock]
    high = float(np.max(clock))
    edges = select_edges(clock_edges(time, clock, 0.5 * high), setup.skip, setup.points)
    phases = [columns[name] for name in setup.window]
    controls = [columns[name] for name in setup.transfer]
    _, window = kept_instants(time, *phases, high, edges, float(np.median(np.diff(edges))))
    reads = transfer_reads(time, *phases, controls, high, edges)
    kept = sample_at(time, columns[setup.kept_plus], reads) - sample_at(time, columns[setup.kept_minus], reads)
    return kept, 1e12 * float(np.min(window))


def edge_ns(columns, node, high, edge):
    """Mean 10-90 % time of the node's edges of one direction, in ns."""
    time, signal = columns["time"], columns[node]
    first, last = (0.9, 0.1) if edge == "falling" else (0.1, 0.9)
    start = clock_edges(time, signal, first * high, edge)
    end = clock_edges(time, signal, last * high, edge)
    count = min(start.size, end.size)
    return 1e9 * float(np.mean(end[-count:] - start[-count:]))


def rise_shift_ps(held, slow, high):
    """Mean shift of the 50 % point of p1d's rise at the input switches' gates."""
    gate = SLOW["p1d"][0]
    held_rise = clock_edges(held["time"], held[gate], 0.5 * high, "rising")
    slow_rise = clock_edges(slow["time"], slow[gate], 0.5 * high, "rising")
    count = min(held_rise.size, slow_rise.size)
    return 1e12 * float(np.mean(slow_rise[:count] - held_rise[:count]))


def compare(corner, fine_folder, finer_folder, slow_folder):
    setup = sine_setup(build_parser().parse_args(shlex.split(sine_post())[3:]))
    setup = replace(setup, window=("p1n", "p1nb", *(name for name, _ in SLOW.values())))
    try:
        runs = [read_waveform(folder / "sine.txt") for folder in (fine_folder, finer_folder, slow_folder)]
        figures = [measure_sine(columns, setup) for columns in runs]
        (fine, window), (finer, _), (slow, _) = [kept_record(columns, setup) for columns in runs]
    except (MeasurementError, OSError) as error:
        return {"corner": corner, "error": str(error)}

    held, slowed = runs[0], runs[2]
    gate, gate_b = (name for name, _ in SLOW.values())
    high = float(np.max(held["p1n"]))
    floor = 1e6 * float(np.max(np.abs(finer - fine)))
    return {
        "corner": corner,
        "fall_ns": (edge_ns(held, gate, high, "falling"), edge_ns(slowed, gate, high, "falling")),
        "rise_ns": (edge_ns(held, gate_b, high, "rising"), edge_ns(slowed, gate_b, high, "rising")),
        "closing_ns": (edge_ns(held, gate, high, "rising"), edge_ns(slowed, gate, high, "rising")),
        "shift_ps": rise_shift_ps(held, slowed, high),
        "window_ps": window,
        "thd": [entry["thd_dbc"] for entry in figures],
        "gain": [entry["gain_db"] for entry in figures],
        "floor_uv": floor,
        "moved_uv": 1e6 * float(np.max(np.abs(slow - fine))),
        "limit_uv": floor + MARGIN_UV,
    }


# ---------------------------------------------------------------
# document
# ---------------------------------------------------------------

def write_doc(results, commit):
    lines = [
        "============================",
        "rousha next-stage hand-over",
        "============================",
        "",
        "1. Reading the kept charge",
        "==========================",
        "",
        "The next stage keeps the charge on its sampling-node plates, frozen",
        "when p1n opens them. After p1d has opened its input switches, the",
        "transfer phase of the bench (benches/fixture.spice) closes each",
        "sampling-node plate onto the virtual ground of an ideal integrator at",
        "vcm and the input plate onto vcm, so that the whole frozen charge,",
        "parasitics included, lands on the integrator's feedback capacitor.",
        "That capacitor is the next stage's own kit capacitor, so the reading",
        "has a gain of one at every corner. The sine, sine_se and settle",
        "benches and the model's step deck read the integrator where the",
        "transfer control starts to open, about 10.6 ns after the p1n edge",
        "at 50 % clock duty. The charge that the p1d switches inject after p1n",
        "has opened stays on the input plates and never reaches the",
        "integrator. The input plate is then driven to vcm plus the kept",
        "value while the sampling-node plate is held on vcm, so that the next",
        "hold meets the previous sample as a pipelined stage leaves it.",
        "",
        "2. Slowed p1d",
        "=============",
        "",
        "``sweeps/handover.py`` (``make handover``, outside CI) slows p1d's",
        "falling edge and p1db's rising edge, which open the input switches,",
        "at the switches' gates and leaves their closing edges as they are.",
        f"Each gate line passes a resistor ({SLOW['p1d'][1]} ohm on p1d, {SLOW['p1db'][1]} ohm on p1db)",
        "with a kit transmission gate beside it. In the slowed deck a bench",
        "clock opens the transmission gates 10 ns before the clock falls and",
        "closes them at the clock rise, so the opening edges take the",
        "resistors. The unslowed deck holds the same transmission gates",
        "closed, so that both decks close the input switches through the same",
        "devices. Its numerical floor at a corner is the largest difference of",
        f"any of the 128 kept samples between reltol {RELTOL} and {FINER}. The reading",
        "holds when no kept sample of the slowed deck moves from the unslowed",
        f"deck, both at reltol {RELTOL}, by more than that floor plus {MARGIN_UV:g} uV.",
        "Every run is the sine deck with sha_core extracted and bias and",
        f"clkgen as schematics, made on commit {commit}.",
        "",
        "The edges at the input switches' gates are listed in the following",
        "table. Each pair gives the unslowed deck, then the slowed one. The",
        "shift is that of the 50 % point of p1d's rise.",
        "",
    ]
    edges, kept = [], []
    for result in results:
        if "error" in result:
            edges.append([result["corner"], "failed", result["error"], "", ""])
            kept.append([result["corner"], "failed", "", "", "", "", ""])
            continue
        edges.append([
            result["corner"],
            "{:.2f} / {:.2f}".format(*result["fall_ns"]),
            "{:.2f} / {:.2f}".format(*result["rise_ns"]),
            "{:.3f} / {:.3f}".format(*result["closing_ns"]),
            f"{result['shift_ps']:.1f}",
        ])
        kept.append([
            result["corner"],
            "{:.2f} / {:.2f} / {:.2f}".format(*result["thd"]),
            "{:.4f} / {:.4f} / {:.4f}".format(*result["gain"]),
            f"{result['floor_uv']:.1f}",
            f"{result['moved_uv']:.1f}",
            f"{result['limit_uv']:.1f}",
            "holds" if result["moved_uv"] <= result["limit_uv"] else "moved",
        ])
    lines += crossings.list_table(
        ["corner", "p1d fall 10-90 %, ns", "p1db rise 10-90 %, ns", "p1d rise 10-90 %, ns",
         "p1d rise shift, ps"], [12, 16, 16, 16, 12], edges)
    lines += [
        "",
        "The kept records are compared in the following table. THD and gain",
        f"of the kept charge are given for the unslowed deck at reltol {RELTOL} and",
        f"{FINER} and for the slowed deck, and the moves are the largest of any",
        "kept sample.",
        "",
    ]
    lines += crossings.list_table(
        ["corner", "thd, dBc", "gain, dB", "floor, uV", "largest move, uV", "limit, uV", "reading"],
        [12, 22, 24, 10, 10, 10, 10], kept)
    DOC.write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description="Kept charge with p1d's falling edge slowed past 1 ns.")
    parser.add_argument("--jobs", type=int, default=2, help="simulations at once")
    args = parser.parse_args()

    commit = subprocess.run(["git", "log", "-1", "--format=%h (%s)"], capture_output=True,
                            text=True).stdout.strip() or "unknown"
    write_decks()
    benches = [name for name, _, _ in BENCHES]
    jobs = [(bench, corner) for corner in CORNERS for bench in benches]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        folders = dict(zip(jobs, pool.map(lambda job: run(*job), jobs)))

    results = [compare(corner, *(folders[(bench, corner)] for bench in benches)) for corner in CORNERS]
    write_doc(results, commit)
    for result in results:
        print(result)
    print(f"tables in {DOC}")


if __name__ == "__main__":
    main()
