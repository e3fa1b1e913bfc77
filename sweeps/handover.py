# ---------------------------------------------------------------
# handover.py  kept charge with p1d's edges slowed past 1 ns
# ---------------------------------------------------------------
# Outside CI. Runs the sine deck as it is and once more with an RC on
# the next stage's p1d and p1db gate lines, compares the kept records
# sample by sample, and writes doc/handover.rst. The slowed deck, its
# fixture and its next stage are typed out from the project's own files
# into build/handover and are not committed.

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
from rousha_measure import MeasurementError, kept_instants, measure_sine, read_waveform
from rousha_measure import clock_edges, sample_at
from rousha_measure.sampling import select_edges
from rousha_measure.cli import build_parser, sine_setup

CONFIG  = Path("signoff/rousha.toml")
OUT     = Path("build/handover")
DOC     = Path("doc/handover.rst")
CORNERS = ["tt", "ss_3v0_m40", "ss_3v0_85", "ff_3v6_85"]

# 10-90 % in 2.2 RC with the capacitor alone gives 1 ns. The switch gates
# and the line add to it, so the edges come out slower (measured in the
# table), which only makes the check stricter.
SLOW_EDGE_NS = 1.0
SLOW_C_PF    = 1.0
SLOW_R_OHM   = SLOW_EDGE_NS * 1e-9 / (2.2 * SLOW_C_PF * 1e-12)

SLOW_NODES = {"p1d": "p1d_slow", "p1db": "p1db_slow"}

# Both decks run at reltol 3e-4. At the sine bench's 1e-3 single kept
# samples differ by up to 88 uV from a 1e-4 run (tt), which hides the
# move looked for here, and at 3e-4 by 13 uV.
RELTOL     = "3e-4"
UNCHANGED_UV = 20.0


# ---------------------------------------------------------------
# slowed deck
# ---------------------------------------------------------------

def next_stage_text():
    """The bench next stage with its input switches' gates behind the RC."""
    lines = []
    for line in Path("benches/next_stage.spice").read_text().splitlines():
        fields = line.split()
        if fields and fields[0].lower().startswith("xin") and fields[2] in SLOW_NODES:
            line = line.replace(f" {fields[2]} ", f" {SLOW_NODES[fields[2]]} ", 1)
        lines.append(line)
    lines += ["", "* p1d and p1db slowed past a 1 ns edge at the input switches' gates"]
    for node, slow in SLOW_NODES.items():
        lines.append(f"rslow_{node}  {node}  {slow}  {SLOW_R_OHM:.1f}")
        lines.append(f"cslow_{node}  {slow}  0  {SLOW_C_PF:g}p")
    return "\n".join(lines) + "\n"


def write_decks():
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / "next_stage.spice").write_text(next_stage_text())
    fixture = Path("benches/fixture.spice").read_text()
    if ".include benches/next_stage.spice" not in fixture:
        sys.exit("handover: benches/fixture.spice no longer includes benches/next_stage.spice")
    (OUT / "fixture.spice").write_text(
        fixture.replace(".include benches/next_stage.spice", f".include {OUT}/next_stage.spice"))

    deck = Path("benches/sine.sp").read_text()
    if "option reltol=1e-3" not in deck:
        sys.exit("handover: the sine deck's own reltol line was not found")
    deck = deck.replace("option reltol=1e-3", f"option reltol={RELTOL}")
    (OUT / "sine_fine.sp").write_text(deck)
    deck = deck.replace(".include benches/fixture.spice", f".include {OUT}/fixture.spice")
    for node, slow in SLOW_NODES.items():
        deck = re.sub(rf"(?m)^(save|wrdata sine\.txt)(.*) {node} ", rf"\1\2 {node} {slow} ", deck)
    if deck.count("p1d_slow") != 2:
        sys.exit("handover: the sine deck's save and wrdata lines were not found")
    (OUT / "sine_slow.sp").write_text(deck)

    post = sine_post()
    words = post.replace("--window p1n p1nb p1d p1db", "--window p1n p1nb p1d_slow p1db_slow")
    if words == post:
        sys.exit("handover: the sine post's --window was not found")
    (OUT / "handover.toml").write_text(
        f'include = "{CONFIG}"\nname = "handover"\n\n'
        f'[[bench]]\nname = "sine_fine"\ndeck = "{OUT}/sine_fine.sp"\npost = """{post}"""\nminutes = 30\n\n'
        f'[[bench]]\nname = "sine_slow"\ndeck = "{OUT}/sine_slow.sp"\npost = """{words}"""\nminutes = 30\n')


def sine_post():
    benches = tomllib.loads(CONFIG.read_text())["bench"]
    return next(bench["post"] for bench in benches if bench["name"] == "sine")


# ---------------------------------------------------------------
# runs and comparison
# ---------------------------------------------------------------

def run(config, bench, corner):
    out = OUT / f"{bench}.{corner}"
    command = ["signoff", "sim", str(config), bench, "--corner", corner, "--samples", "0",
               "-j", "1", "--out", str(out)]
    result = subprocess.run(command, capture_output=True, text=True)
    (OUT / f"{bench}.{corner}.log").write_text(" ".join(command) + "\n\n" + result.stdout + result.stderr)
    return out / "spec" / bench / corner


def kept_record(columns, setup, release, release_b):
    time = columns["time"]
    clock = columns[setup.clock]
    edges = select_edges(clock_edges(time, clock, 0.5 * np.max(clock)), setup.skip, setup.points)
    instants, window = kept_instants(time, columns["p1n"], columns["p1nb"], columns[release],
                                     columns[release_b], float(np.max(clock)), edges)
    kept = sample_at(time, columns["keptp"], instants) - sample_at(time, columns["keptn"], instants)
    return kept, 1e12 * float(np.min(window))


def fall_time_ns(columns, node, high):
    time, signal = columns["time"], columns[node]
    late = clock_edges(time, signal, 0.1 * high, "falling")
    early = clock_edges(time, signal, 0.9 * high, "falling")
    count = min(late.size, early.size)
    return 1e9 * float(np.mean(late[-count:] - early[-count:]))


def compare(corner, normal_folder, slow_folder):
    setup = sine_setup(build_parser().parse_args(shlex.split(sine_post())[3:]))
    try:
        normal = read_waveform(normal_folder / "sine.txt")
        slow = read_waveform(slow_folder / "sine.txt")
        normal_figures = measure_sine(normal, setup)
        slow_setup = replace(setup, window=("p1n", "p1nb", *SLOW_NODES.values()))
        slow_figures = measure_sine(slow, slow_setup)
        normal_kept, _ = kept_record(normal, setup, "p1d", "p1db")
        slow_kept, slow_window = kept_record(slow, setup, "p1d_slow", "p1db_slow")
    except MeasurementError as error:
        return {"corner": corner, "error": str(error)}
    high = float(np.max(slow["p1n"]))
    return {
        "corner": corner,
        "edge_ns": fall_time_ns(slow, "p1d_slow", high),
        "normal_edge_ns": fall_time_ns(normal, "p1d", high),
        "thd": (normal_figures["thd_dbc"], slow_figures["thd_dbc"]),
        "gain": (normal_figures["gain_db"], slow_figures["gain_db"]),
        "window_ps": (normal_figures["kept_window_ps"], slow_window),
        "moved_uv": 1e6 * float(np.max(np.abs(slow_kept - normal_kept))),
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
        "The next stage keeps the charge on its sampling-node plates, frozen",
        "when p1n opens them, and the sine, sine_se and settle benches read it",
        "across its capacitors halfway between the end of the p1n edge and the",
        "start of the p1d edge. ``sweeps/handover.py`` (``make handover``,",
        "outside CI) ran the sine deck and once more with an RC of",
        f"{SLOW_R_OHM:.0f} ohm and {SLOW_C_PF:g} pF on the next stage's p1d and p1db gate",
        "lines, which slows their edges to the 10-90 % times in the table, at the",
        f"four corners (sha_core extracted, bias and clkgen as schematics). Both",
        f"runs use reltol {RELTOL} in place of the bench's 1e-3, because at 1e-3",
        "single kept samples move by up to 88 uV between tolerances. A reading that",
        "holds the frozen charge alone does not move, because the slowed",
        "input switches open later and only their own charge changes.",
        f"The runs were made on commit {commit}.",
        "",
        "The results are listed in the following table. The largest move is",
        "that of any of the 128 kept samples between the two runs.",
        "",
    ]
    body = []
    for result in results:
        if "error" in result:
            body.append([result["corner"], "failed", result["error"], "", "", "", ""])
            continue
        body.append([
            result["corner"],
            f"{result['normal_edge_ns']:.2f} / {result['edge_ns']:.2f}",
            f"{result['window_ps'][0]:.0f} / {result['window_ps'][1]:.0f}",
            f"{result['thd'][0]:.2f} / {result['thd'][1]:.2f}",
            f"{result['gain'][0]:.4f} / {result['gain'][1]:.4f}",
            f"{result['moved_uv']:.1f}",
            "unchanged" if result["moved_uv"] < UNCHANGED_UV else "moved",
        ])
    lines += crossings.list_table(
        ["corner", "p1d fall 10-90 %, ns", "window, ps", "thd, dBc", "gain, dB",
         "largest move, uV", "reading"],
        [12, 14, 12, 16, 16, 10, 10], body)
    lines += [
        "",
        "Each pair gives the run with the bench's p1d, then the run with p1d",
        f"slowed. A reading counts as unchanged when no kept sample moves by",
        f"{UNCHANGED_UV:g} uV or more, a twentieth of an LSB at 12 bits and about the",
        f"spread between reltol {RELTOL} and 1e-4 (13 uV at tt).",
    ]
    DOC.write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description="Kept charge with p1d's edges slowed to 1 ns.")
    parser.add_argument("--jobs", type=int, default=4, help="simulations at once")
    args = parser.parse_args()

    commit = subprocess.run(["git", "log", "-1", "--format=%h (%s)"], capture_output=True,
                            text=True).stdout.strip() or "unknown"
    write_decks()
    jobs = [(OUT / "handover.toml", "sine_fine", corner) for corner in CORNERS]
    jobs += [(OUT / "handover.toml", "sine_slow", corner) for corner in CORNERS]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        folders = list(pool.map(lambda job: run(*job), jobs))

    results = [compare(corner, folders[index], folders[index + len(CORNERS)])
               for index, corner in enumerate(CORNERS)]
    write_doc(results, commit)
    for result in results:
        print(result)
    print(f"table in {DOC}")


if __name__ == "__main__":
    main()
