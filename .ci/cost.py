# ---------------------------------------------------------------
# cost.py  run-folder seconds of one sign-off run, by bench
# ---------------------------------------------------------------
# signoff gives every simulation its own folder and runs each on one
# core, so the span between the first and the last file written in a
# folder is that run's time. Each folder that holds a *.log.cmd is one
# run, and runs are summed under the first two parts of their path
# (spec/sine, faults/...). The figures are wall seconds of single-core
# runs, which include the post-processing and file writing around each
# simulation, so they read a few percent above the runs' CPU seconds.

import sys
from collections import defaultdict
from pathlib import Path


def span(folder):
    times = [path.stat().st_mtime for path in folder.iterdir() if path.is_file()]
    return max(times) - min(times)


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: cost.py build/signoff/NAME")
    top = Path(sys.argv[1])
    if not top.is_dir():
        sys.exit(f"cost: {top} is not a folder")

    seconds = defaultdict(float)
    count = defaultdict(int)
    for folder in {command.parent for command in top.rglob("*.log.cmd")}:
        parts = folder.relative_to(top).parts
        group = "/".join(parts[:2]) if len(parts) > 1 else parts[0] if parts else "."
        seconds[group] += span(folder)
        count[group] += 1
    if not seconds:
        sys.exit(f"cost: no run folder under {top}")

    print(f"{'runs of ' + top.name:<32} {'folders':>7} {'seconds':>8}")
    for group in sorted(seconds, key=seconds.get, reverse=True):
        print(f"{group:<32} {count[group]:>7} {seconds[group]:>8.0f}")
    print(f"{'total':<32} {sum(count.values()):>7} {sum(seconds.values()):>8.0f}")


if __name__ == "__main__":
    main()
