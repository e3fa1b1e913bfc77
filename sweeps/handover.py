# ---------------------------------------------------------------
# handover.py  kept charge with p1d's falling edge slowed
# ---------------------------------------------------------------
# Outside CI. The decks, the slowed copy of clkgen and their
# configurations are typed out into build/handover and are not committed.

import argparse
import shlex
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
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
# The slowed deck runs on a copy of clkgen whose p1d and p1db drivers
# reach their opening edges through a source resistor: the NMOS that
# pulls p1d low and the PMOS that pulls p1db high. Those resistors and the
# line load slow p1d's fall and p1db's rise past 1 ns 10-90 % at the input
# switches' gates, while the devices that close the switches and hold
# them closed through p1n's fall are the bench's own. A network on the
# gate lines themselves, bypassed while p1n is high, moved the kept
# charge by tens of ppm, because it changed the gates' impedance as p1n
# opened.
SOURCE_OHM = {"p1d": 3000, "p1db": 1800}
DRIVERS = {
    "p1d": ("xp1d3     p1d_2 p1d avdd avss        clkgen_inv   wn=7.6u   wp=16.2u  ng=2",
            """xp1d3n    p1d p1d_2 p1d_source avss  sg13_hv_nmos  w=7.6u  l=0.45u ng=2
rp1d3     p1d_source avss {ohm}
xp1d3p    p1d p1d_2 avdd avdd        sg13_hv_pmos  w=16.2u l=0.40u ng=2"""),
    "p1db": ("xp1db3    p1db_2 p1db avdd avss      clkgen_inv   wn=10.7u  wp=26.9u  ng=2",
             """xp1db3n   p1db p1db_2 avss avss      sg13_hv_nmos  w=10.7u l=0.45u ng=2
xp1db3p   p1db p1db_2 p1db_source avdd sg13_hv_pmos  w=26.9u l=0.40u ng=2
rp1db3    p1db_source avdd {ohm}"""),
}


# ---------------------------------------------------------------
# decks
# ---------------------------------------------------------------

def slowed_clkgen():
    """design/clkgen.spice with the opening edges of p1d and p1db slowed."""
    text = Path("design/clkgen.spice").read_text()
    for node, (line, replacement) in DRIVERS.items():
        if text.count(line) != 1:
            sys.exit(f"handover: the {node} driver line was not found once in design/clkgen.spice")
        text = text.replace(line, replacement.format(ohm=SOURCE_OHM[node]))
    return ("* Deliberate test variant of design/clkgen.spice for make handover, never committed.\n"
            + text)


def slowed_config():
    """A configuration like signoff/rousha.toml whose clkgen is the slowed copy."""
    config = tomllib.loads(CONFIG.read_text())
    library, cells, spice = config["library"], config["cell"], config["spice"]
    design = OUT / "design"
    design.mkdir(parents=True, exist_ok=True)
    for cell in library["cells"]:
        if cell not in (entry["name"] for entry in cells):
            text = slowed_clkgen() if cell == "clkgen" else Path(f"design/{cell}.spice").read_text()
            (design / f"{cell}.spice").write_text(text)
    lines = [
        'include = "signoff/rousha.corners.toml"',
        'kind = "models"',
        'name = "handover_slow"',
        "",
        "[models]",
        'no_liberty = "a test variant of the sample-and-hold, judged by nothing"',
        "",
        "[library]",
        "cells = [" + ", ".join(f'"{cell}"' for cell in library["cells"]) + "]",
        f'schematic = "{design}/{{cell}}.spice"',
    ]
    for entry in cells:
        lines += ["", "[[cell]]"]
        for key, value in entry.items():
            value = "[" + ", ".join(f'"{item}"' for item in value) + "]" if isinstance(value, list) else f'"{value}"'
            lines.append(f"{key} = {value}")
    lines += ["", "[spice]", f'options = "{spice["options"]}"']
    return "\n".join(lines) + "\n"


def write_decks():
    OUT.mkdir(parents=True, exist_ok=True)
    deck = Path("benches/sine.sp").read_text()
    if "option reltol=1e-3" not in deck:
        sys.exit("handover: the sine deck's own reltol line was not found")
    post = sine_post()
    configs = {False: f'include = "{CONFIG}"\nname = "handover"\n', True: slowed_config()}
    for name, slowed, reltol in BENCHES:
        (OUT / f"{name}.sp").write_text(deck.replace("option reltol=1e-3", f"option reltol={reltol}"))
        configs[slowed] += f'\n[[bench]]\nname = "{name}"\ndeck = "{OUT}/{name}.sp"\npost = """{post}"""\nminutes = 60\n'
    (OUT / "handover.toml").write_text(configs[False])
    (OUT / "handover_slow.toml").write_text(configs[True])


def sine_post():
    benches = tomllib.loads(CONFIG.read_text())["bench"]
    return next(bench["post"] for bench in benches if bench["name"] == "sine")


# ---------------------------------------------------------------
# runs and comparison
# ---------------------------------------------------------------

def run(bench, corner):
    out = OUT / f"{bench}.{corner}"
    slowed = dict((name, slowed) for name, slowed, _ in BENCHES)[bench]
    config = OUT / ("handover_slow.toml" if slowed else "handover.toml")
    command = ["signoff", "sim", str(config), bench, "--corner", corner, "--samples", "0",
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


def rise_shift_ps(normal, slow, high):
    """Mean shift of the 50 % point of p1d's rise at the input switches' gates."""
    normal_rise = clock_edges(normal["time"], normal["p1d"], 0.5 * high, "rising")
    slow_rise = clock_edges(slow["time"], slow["p1d"], 0.5 * high, "rising")
    count = min(normal_rise.size, slow_rise.size)
    return 1e12 * float(np.mean(slow_rise[:count] - normal_rise[:count]))


def compare(corner, fine_folder, finer_folder, slow_folder):
    setup = sine_setup(build_parser().parse_args(shlex.split(sine_post())[3:]))
    try:
        runs = [read_waveform(folder / "sine.txt") for folder in (fine_folder, finer_folder, slow_folder)]
        figures = [measure_sine(columns, setup) for columns in runs]
        (fine, window), (finer, _), (slow, _) = [kept_record(columns, setup) for columns in runs]
    except (MeasurementError, OSError) as error:
        return {"corner": corner, "error": str(error)}

    normal, slowed = runs[0], runs[2]
    high = float(np.max(normal["p1n"]))
    floor = 1e6 * float(np.max(np.abs(finer - fine)))
    return {
        "corner": corner,
        "fall_ns": (edge_ns(normal, "p1d", high, "falling"), edge_ns(slowed, "p1d", high, "falling")),
        "rise_ns": (edge_ns(normal, "p1db", high, "rising"), edge_ns(slowed, "p1db", high, "rising")),
        "closing_ns": (edge_ns(normal, "p1d", high, "rising"), edge_ns(slowed, "p1d", high, "rising")),
        "shift_ps": rise_shift_ps(normal, slowed, high),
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
        "transfer phase of the bench (benches/transfer.spice) closes each",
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
        "and leaves their closing edges as they are. The slowed deck runs on a",
        "copy of clkgen whose p1d driver pulls low through a source resistor",
        f"of {SOURCE_OHM['p1d']} ohm and whose p1db driver pulls high through {SOURCE_OHM['p1db']} ohm, so",
        "that the devices which close the switches and hold them closed",
        "while p1n opens are the bench's own. The unslowed deck is the sine",
        "deck as it is. Its numerical floor at a corner is the largest",
        f"difference of any of the 128 kept samples between reltol {RELTOL} and",
        f"{FINER}. The reading holds when no kept sample of the slowed deck moves",
        f"from the unslowed deck, both at reltol {RELTOL}, by more than that floor",
        f"plus {MARGIN_UV:g} uV. Every run is the sine deck with sha_core extracted and",
        "bias and clkgen as schematics, made on commit",
        f"{commit}.",
        "",
        "The edges at the input switches' gates are listed in the following",
        "table. Each pair gives the unslowed deck, then the slowed one, and",
        "the shift is that of the 50 % point of p1d's rise.",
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
