# ---------------------------------------------------------------
# duty.py  hold-critical benches at the clock's duty-cycle ends
# ---------------------------------------------------------------
# Outside CI. Runs the sine, settle and clock benches with the clock high
# for 45 % and 55 % of its period at the two corners where hold settling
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
HIGH    = {"45 %": "22.5n", "55 %": "27.5n"}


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
    missed = [e for e in entries if e["status"] != "met"]

    lines = [
        "=======================",
        "rousha clock duty cycle",
        "=======================",
        "",
        "The clock is high in hold. The sine, settle and clock benches were run",
        "by ``sweeps/duty.py`` (``make duty``, outside CI) with the clock high",
        "for 22.5 ns and 27.5 ns of its 50 ns period (45 % and 55 %), at",
        "ss_3v0_85 and ff_3v6_85, with sha_core extracted and bias and clkgen",
        "as schematics. Rows judged over mismatch samples were not run.",
        f"{len(entries) - len(missed)} of {len(entries)} figures met their rows.",
        "",
        "The results are listed in the following table.",
        "",
    ]
    lines += crossings.list_table(
        ["figure", "limit", "value", "corner and high time", "bench", "status"],
        [24, 14, 12, 18, 8, 14],
        [[f"{e['row']} ({e['figure']})", e["limit"],
          f"{e['value']} {e['unit']}".strip() if e["value"] else "none",
          e["crossing"].replace("_45", ", 45 %").replace("_55", ", 55 %"), e["bench"], e["status"]]
         for e in sorted(entries, key=lambda e: (BENCHES.index(e["bench"]), e["row"], e["crossing"]))])
    DOC.write_text("\n".join(lines) + "\n")
    for e in missed:
        print(f"{e['row']} at {e['crossing']}: {e['status']}")
    print(f"{len(entries) - len(missed)} of {len(entries)} met; table in {DOC}")


if __name__ == "__main__":
    main()
