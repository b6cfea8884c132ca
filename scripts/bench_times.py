#!/usr/bin/env python3
"""Types out doc/bench_times.md, the run time of every bench of a sign-off run, from its run folders."""

import argparse
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def run_seconds(folder):
    """From the deck's writing to the last output of the run, post script included."""
    deck = folder / "run.sp"
    outputs = [path for path in folder.iterdir() if path.is_file() and path.name != "run.sp"]
    if not deck.exists() or not outputs:
        return None
    return max(path.stat().st_mtime for path in outputs) - deck.stat().st_mtime


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="+", type=Path, help="spec folders of signoff runs")
    parser.add_argument("--run-name", required=True, help="names the run in the document")
    parser.add_argument("--doc", type=Path, default=ROOT / "doc" / "bench_times.md")
    args = parser.parse_args()

    times = defaultdict(list)
    for spec in args.runs:
        for deck in spec.rglob("run.sp"):
            seconds = run_seconds(deck.parent)
            if seconds is None:
                print(f"bench_times: {deck.parent} has no output", file=sys.stderr)
                return 1
            bench = deck.parent.relative_to(spec).parts[0]
            times[spec.parent.name, bench].append(seconds)
    if not times:
        print("bench_times: no run folder found", file=sys.stderr)
        return 1

    lines = ["# Bench run times", "",
             f"Each bench's runs in {args.run_name}, one ngspice thread a run. A run's time spans the writing of its",
             "deck to its last output, so it holds the simulation and the measurement script.", "",
             "| Configuration | Bench | Runs | Mean, s | Longest, s | Total, s |", "|---|---|---|---|---|---|"]
    total = 0.0
    for (config, bench), values in sorted(times.items()):
        total += sum(values)
        lines.append(f"| {config} | {bench} | {len(values)} | {sum(values) / len(values):.0f} | {max(values):.0f} "
                     f"| {sum(values):.0f} |")
    lines += ["", f"All runs together take {total:.0f} s of one core, {total / 8 / 60:.1f} minutes on 8 cores."]
    args.doc.write_text("\n".join(lines) + "\n")
    print(f"bench_times: {sum(len(v) for v in times.values())} runs, {total:.0f} s in all")
    return 0


if __name__ == "__main__":
    sys.exit(main())
