# ---------------------------------------------------------------
# crossings.py  shortest benches at the crossings, outside CI
# ---------------------------------------------------------------

import argparse
import csv
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CONFIG = "sweeps/crossings.toml"
OUT = Path("build/crossings")
DOC = Path("doc/crossings.rst")

# name, devices, passives, supply, temperature, corner, --at
CROSSINGS = [
    ("ss_3v6_m40",    "ss", "wcs", 3.6, -40, "ss_3v0_m40",    "vdd=3.6"),
    ("ff_3v0_85",     "ff", "bcs", 3.0,  85, "ff_3v6_85",     "vdd=3.0"),
    ("ss_bcs_3v3_27", "ss", "bcs", 3.3,  27, "ss_bcs_3v3_27", None),
    ("ff_wcs_3v3_27", "ff", "wcs", 3.3,  27, "ff_wcs_3v3_27", None),
]

# block, its shortest bench
BENCHES = [
    ("clkgen",              "clock"),
    ("sampler",             "ron"),
    ("op-amp with CMFB",    "loop"),
    ("bias",                "startup"),
    ("whole circuit",       "sine"),
]

ROW_LINE = re.compile(r"^row (\S+), (.*)$")


# ---------------------------------------------------------------
# configuration
# ---------------------------------------------------------------

def read_config(path, seen=None):
    """Rows and library cells of a configuration and all that it includes."""
    seen = seen if seen is not None else set()
    if path in seen:
        return [], []
    seen.add(path)
    data = tomllib.loads(Path(path).read_text())
    rows = list(data.get("spec", []))
    cells = list(data.get("library", {}).get("cells", []))
    includes = data.get("include", [])
    for name in [includes] if isinstance(includes, str) else includes:
        more_rows, more_cells = read_config(name, seen)
        rows += more_rows
        cells += more_cells
    return rows, cells


def limit_text(row):
    unit = row.get("unit", "")
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        text = f"{low:g} to {high:g}"
    elif low is not None:
        text = f"at least {low:g}"
    else:
        text = f"at most {high:g}"
    return f"{text} {unit}".strip()


# ---------------------------------------------------------------
# runs
# ---------------------------------------------------------------

def run(bench, crossing):
    name, corner, at = crossing[0], crossing[5], crossing[6]
    out = OUT / f"{bench}.{name}"
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner,
               "--samples", "0", "-j", "1", "--out", str(out)]
    if at:
        command += ["--at", at]
    result = subprocess.run(command, capture_output=True, text=True)
    text = result.stdout + result.stderr
    # signoff empties the out folder first, so the log goes beside it
    (OUT / f"{bench}.{name}.log").write_text(" ".join(command) + "\n\n" + text)
    return bench, name, out, result.returncode, text


def judge(rows, library, bench, name, out, returncode, text):
    """One entry for each row of the bench, whatever became of the run."""
    lines = {}
    for line in text.splitlines():
        match = ROW_LINE.match(line)
        if match:
            lines[match.group(1)] = match.group(2)

    values = {}
    table = out / "spec" / "values.csv"
    if table.exists():
        with table.open() as handle:
            for entry in csv.DictReader(handle):
                values[entry["row"]] = entry

    # Cells that the run took from their schematics. The others were
    # extracted from their layouts.
    match = re.search(r"Schematic of ([^;]+);", text)
    drawn = [] if not match else [c for c in library if c not in match.group(1).split(", ")]

    # A run that left no row line at all failed as a whole.
    failure = None
    if not lines:
        last = [l for l in text.splitlines() if l.strip()]
        failure = last[-1] if last else f"signoff exited with {returncode}"

    entries = []
    for row in rows:
        if not row["figure"].startswith(bench + ".") or "samples" in row:
            continue
        value = values.get(row["name"], {})
        netlist = value.get("netlist", "none" if failure else "schematic")
        if netlist == "configured":
            netlist = "schematic, included by the deck"
        elif drawn and netlist == "schematic":
            netlist += ", " + ", ".join(drawn) + " extracted"
        said = lines.get(row["name"], "")
        if failure:
            status = f"bench failed: {failure}"
        elif said.startswith("met"):
            status = "met"
        elif said.startswith("missed"):
            status = "missed"
        elif said:
            status = said.split(";")[0]
        else:
            status = "not reported"
        entries.append(dict(
            row=row["name"], figure=row["figure"], limit=limit_text(row),
            value=value.get("value", ""), unit=row.get("unit", ""),
            crossing=name, bench=bench, netlist=netlist, status=status))
    return entries


# ---------------------------------------------------------------
# document
# ---------------------------------------------------------------

def cell(text):
    return str(text).replace("\n", " ") or " "


def words(names):
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def wrap(text, width=72):
    lines, line = [], ""
    for word in text.split():
        if line and len(line) + 1 + len(word) > width:
            lines.append(line)
            line = word
        else:
            line = f"{line} {word}".strip()
    return lines + [line]


def list_table(header, widths, body):
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: " + " ".join(map(str, widths)), ""]
    for entries in [header] + body:
        lines.append("   * - " + cell(entries[0]))
        lines += ["     - " + cell(entry) for entry in entries[1:]]
    return lines


def write_doc(entries, benches):
    ran = [bench for _, bench in BENCHES if bench in benches]
    left = [bench for _, bench in BENCHES if bench not in benches]
    holds = f"The table holds the {words(ran)} {'bench' if len(ran) == 1 else 'benches'}."
    if left:
        holds += f" The {words(left)} {'bench was' if len(left) == 1 else 'benches were'} not run for it."

    lines = [
        "=================",
        "rousha crossings",
        "=================",
        "",
        "1. Conditions",
        "=============",
        "",
        "The specification's corners take slow devices with slow passives at",
        "the low supply and fast devices with fast passives at the high supply.",
        "The ranges also allow the crossings below, at which each block's",
        "shortest bench is run once by ``sweeps/crossings.py``. The script is",
        "run by hand, never by CI. Its configuration, ``sweeps/crossings.toml``,",
        "adds the passives corners to ``signoff/rousha.toml``, and the other two",
        "are locked corners with their supply moved by ``--at``.",
        "",
        "The crossings are listed in the following table.",
        "",
    ]
    lines += list_table(
        ["crossing", "devices", "passives (res, cap, hbt)", "supply", "temperature", "run as"],
        [16, 8, 16, 8, 12, 30],
        [[name, devices, passives, f"{supply:.1f} V", f"{temp} C",
          corner + (f" with {at}" if at else "")]
         for name, devices, passives, supply, temp, corner, at in CROSSINGS])
    lines += [
        "",
        "2. Results",
        "==========",
        "",
    ]
    lines += wrap(holds + " Each figure is judged against the limit of its row in the"
                  " configuration. Rows judged over mismatch samples are not run at the"
                  " crossings. A bench that failed is listed with the failure, row by row.")
    lines += [
        "",
        "The results are listed in the following table.",
        "",
    ]
    lines += list_table(
        ["figure", "limit", "value", "crossing", "bench", "netlist", "status"],
        [22, 14, 12, 14, 8, 16, 14],
        [[f"{e['row']} ({e['figure']})", e["limit"],
          f"{e['value']} {e['unit']}".strip() if e["value"] else "none",
          e["crossing"], e["bench"], e["netlist"], e["status"]] for e in entries])
    DOC.write_text("\n".join(lines) + "\n")


# ---------------------------------------------------------------
# main
# ---------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Run each block's shortest bench at the crossings.")
    parser.add_argument("--benches", default=",".join(b for _, b in BENCHES),
                        help="benches to run, with commas between them")
    parser.add_argument("--jobs", type=int, default=3, help="simulations at once")
    args = parser.parse_args()

    benches = args.benches.split(",")
    unknown = [b for b in benches if b not in [name for _, name in BENCHES]]
    if unknown:
        sys.exit("crossings: unknown bench " + ", ".join(unknown))

    rows, library = read_config(CONFIG)
    OUT.mkdir(parents=True, exist_ok=True)

    # Every run has its own out folder, so runs can overlap.
    jobs = [(bench, crossing) for bench in benches for crossing in CROSSINGS]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(lambda job: run(*job), jobs))

    entries = []
    for bench, name, out, returncode, text in results:
        entries += judge(rows, library, bench, name, out, returncode, text)
        print(f"{bench} at {name}: signoff exited with {returncode}")
    order = {bench: i for i, (_, bench) in enumerate(BENCHES)}
    crossing_order = {c[0]: i for i, c in enumerate(CROSSINGS)}
    row_order = {row["name"]: i for i, row in enumerate(rows)}
    entries.sort(key=lambda e: (order[e["bench"]], row_order[e["row"]], crossing_order[e["crossing"]]))
    write_doc(entries, benches)

    missed = [e for e in entries if e["status"] != "met"]
    for e in missed:
        print(f"{e['row']} at {e['crossing']}: {e['status']}")
    print(f"{len(entries) - len(missed)} of {len(entries)} met; table in {DOC}")


if __name__ == "__main__":
    main()
