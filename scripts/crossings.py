#!/usr/bin/env python3
"""Runs the shortest benches at the crossings of the specification's ranges and writes doc/crossings.md."""

import argparse
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "crossings/goaz.toml"
BENCHES = ["settle_fast", "settle_slow", "gain", "loop_fast", "loop_slow", "headroom"]
CORNERS = {
    "ff_hot_low": "ff, 1.62 V, 85 C, res and cap low",
    "ss_cold_high": "ss, 1.98 V, -40 C, res and cap high",
    "sf_typ": "sf, 1.8 V, 27 C",
    "fs_typ": "fs, 1.8 V, 27 C",
    "ss_passive_low": "ss devices, res and cap low, 1.62 V, 85 C",
    "ff_passive_high": "ff devices, res and cap high, 1.98 V, -40 C",
}


def run(corner, bench, out):
    folder = out / f"{corner}.{bench}"
    log = folder.parent / f"{folder.name}.log"
    with open(log, "w") as handle:
        subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str(folder)],
                       cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
    return corner, bench, folder, log


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "crossings")
    parser.add_argument("--doc", type=Path, default=ROOT / "doc" / "crossings.md")
    parser.add_argument("--run-name", required=True, help="names the run in the document")
    parser.add_argument("--collect", action="store_true", help="only read the run folders of an earlier run")
    args = parser.parse_args()
    args.out.mkdir(parents=True, exist_ok=True)

    jobs = [(corner, bench) for corner in CORNERS for bench in BENCHES]
    if args.collect:
        results = [(corner, bench, args.out / f"{corner}.{bench}", args.out / f"{corner}.{bench}.log")
                   for corner, bench in jobs]
    else:
        with ThreadPoolExecutor(args.jobs) as pool:
            results = list(pool.map(lambda job: run(*job, args.out), jobs))

    # TABLE
    # Each run's table.md gives every row of its bench with its limit, worst figure and status.
    lines = []
    failed = 0
    for corner, bench, folder, log in results:
        table = folder / "spec" / "table.md"
        rows = []
        if table.exists():
            for line in table.read_text().splitlines()[2:]:
                cells = [cell.strip() for cell in line.strip("|").split("|")]
                if len(cells) == 8:
                    rows.append(cells)
        if not rows:
            lines.append(f"| {CORNERS[corner]} | {bench} | no figure | | run failed, see {log.name} |")
            failed += 1
            continue
        for about, limit, worst, unit, _, _, _, status in rows:
            missed = "met" not in status or "missed" in status
            failed += missed
            lines.append(f"| {CORNERS[corner]} | {about} | {worst} {unit} | {limit} | {status} |")

    header = [
        "# Crossings",
        "",
        "The shortest benches of the stage run at the crossings of the specification's supply, temperature and",
        "process ranges that the CI corners leave out. Each figure comes from `make crossings` "
        f"({args.run_name}), on the netlist that its status names.",
        "",
        "| Crossing | Row | Figure | Limit | Status |",
        "|---|---|---|---|---|",
    ]
    args.doc.write_text("\n".join(header + lines) + "\n")
    print(f"crossings: {len(results)} runs, {failed} rows missed or unmeasured; table in {args.doc}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
