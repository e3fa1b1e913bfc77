# ---------------------------------------------------------------
# duty.py  hold-critical benches at the clock's duty-cycle ends
# ---------------------------------------------------------------
# Outside CI. Runs the sine, settle and clock benches with the clock high
# for 46 % and 56 % of its period at the two corners where hold settling
# and tracking are slowest and fastest, and writes doc/duty.rst.

import argparse
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import crossings

CONFIG  = "signoff/rousha.toml"
OUT     = Path("build/duty")
DOC     = Path("doc/duty.rst")
BENCHES = ["sine", "settle", "clock"]
CORNERS = ["ss_3v0_85", "ff_3v6_85"]

# High time between the clock's 50 % points, and the pulse's flat top that
# gives it with the benches' 0.5 ns edges
HIGH    = {"46 %": "22.5n", "56 %": "27.5n"}

# settle's tenfold-hold reference keeps the nominal 25.0 ns low time, so
# away from 50 % it is not the measured sample held longer
WITHDRAWN = {"settle_margin"}


def run(bench, corner, duty):
    name = f"{corner}_{duty.split()[0]}"
    out = OUT / f"{bench}.{name}"
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "-j", "1",
               "--at", f"clock_high={HIGH[duty]}", "--out", str(out)]
    result = subprocess.run(command, capture_output=True, text=True)
    text = result.stdout + result.stderr
    (OUT / f"{bench}.{name}.log").write_text(" ".join(command) + "\n\n" + text)
    return bench, name, out, result.returncode, text


def main():
    parser = argparse.ArgumentParser(description="Run the hold-critical benches at both duty-cycle ends.")
    parser.add_argument("--jobs", type=int, default=3, help="simulations at once")
    args = parser.parse_args()

    rows, library = crossings.read_config(CONFIG)
    OUT.mkdir(parents=True, exist_ok=True)
    jobs = [(bench, corner, duty) for bench in BENCHES for corner in CORNERS for duty in HIGH]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(lambda job: run(*job), jobs))

    entries = []
    for bench, name, out, returncode, text in results:
        entries += crossings.judge(rows, library, bench, name, out, returncode, text)
        print(f"{bench} at {name}: signoff exited with {returncode}")
    entries = [dict(e, value="withdrawn", unit="", status="withdrawn") if e["row"] in WITHDRAWN else e
               for e in entries]
    judged = [e for e in entries if e["status"] != "withdrawn"]
    missed = [e for e in judged if e["status"] != "met"]
    write_doc(entries, len(judged) - len(missed), len(judged))
    for e in missed:
        print(f"{e['row']} at {e['crossing']}: {e['status']}")
    print(f"{len(judged) - len(missed)} of {len(judged)} met; table in {DOC}")


def write_doc(entries, met, judged):
    withdrawn = len(entries) - judged
    lines = [
        "=======================",
        "rousha clock duty cycle",
        "=======================",
        "",
        "The clock is high in hold. The sine, settle and clock benches were run",
        "by ``sweeps/duty.py`` (``make duty``, outside CI) with the clock's flat",
        "top at 22.5 ns and 27.5 ns, which with its 0.5 ns edges is a high time",
        "of 23.0 ns and 28.0 ns between its 50 % points (46 % and 56 % of the",
        "50 ns period), at ss_3v0_85 and ff_3v6_85, with sha_core extracted and",
        "bias and clkgen as schematics. Every other bench runs at 50 % (25.0 ns",
        "between the 50 % points). Rows judged over mismatch samples were not",
        "run. With a 45 % high time (22.5 ns between the 50 % points, a 22.0 ns",
        "flat top) the settle row fails at ss_3v0_85.",
        "",
        "At both high times the settle bench's tenfold-hold reference keeps the",
        "nominal 25.0 ns low time, so the measured sample and its reference are",
        "not sampled for the same time, and the settle figures below are not",
        "the settling of one sample. The figures of the own settling margin of",
        "half the limit (settle_margin) are withdrawn for that reason.",
        f"{met} of {judged} figures met their rows, and {withdrawn} "
        f"{'was' if withdrawn == 1 else 'were'} withdrawn.",
        "",
        "The results are listed in the following table.",
        "",
    ]
    lines += crossings.list_table(
        ["figure", "limit", "value", "corner and high time", "bench", "status"],
        [24, 14, 12, 18, 8, 14],
        [[f"{e['row']} ({e['figure']})", e["limit"],
          f"{e['value']} {e['unit']}".strip() if e["value"] else "none",
          e["crossing"].replace("_46", ", 46 %").replace("_56", ", 56 %"), e["bench"], e["status"]]
         for e in sorted(entries, key=lambda e: (BENCHES.index(e["bench"]), e["row"], e["crossing"]))])
    DOC.write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
