#!/usr/bin/env python3
"""Types out the phase sources of the stage benches as PWL include files."""

import argparse
from pathlib import Path

EDGE = 0.2e-9
SIGNALS = ("p1", "p1e", "p2", "p1b", "p2b", "pr", "pre", "mode")
SOURCE_OHMS = 100
FAST, SLOW = 10e-9, 50e-9
BRIEF = 50e-9  # reset at the start of a bench on a steady supply, whose operating point is already reset
HOLD_FAST, HOLD_SLOW = 1e-6, 1e-6  # frozen phases rest this long before an AC run, so the boosters idle too

# A schedule is a list of samples: (kind, tick, mode, extra).
# Reset holds PRE and PR high with the other phases low for 20 ticks, brief for extra seconds. Long
# stretches P2 by extra seconds.
# Freeze runs a sample up to tick extra[0] and then holds every phase for extra[1] seconds.
SCHEDULES = {
    "settle_fast": [("brief", FAST, 1, BRIEF)] + [("run", FAST, 1, 0)] * 2 + [("long", FAST, 1, 1e-6)],
    "settle_slow": [("brief", SLOW, 0, BRIEF)] + [("run", SLOW, 0, 0)] * 4 + [("long", SLOW, 0, 2e-6)],
    "function_fast": [("brief", FAST, 1, BRIEF)] + [("run", FAST, 1, 0)] * 10,
    "power": [("brief", FAST, 1, BRIEF)] + [("run", FAST, 1, 0)] * 3 + [("run", SLOW, 0, 0)] * 3,
    "recovery": [("brief", FAST, 1, BRIEF)] + [("run", FAST, 1, 0)] * 12,
    "stress": [("brief", FAST, 1, BRIEF)] + [("run", FAST, 1, 0)] * 7,
}

# Benches that run several schedules from one deck: each phase is the sum of one source per
# schedule, and the parameter sel_NAME (1 or 0) switches schedule NAME on.
MULTI = {
    # The mode changes more than 5 us after the ramp, the longest start-up allowed, and is followed by
    # one sample more than the three that confirm a start. In short, the reset lasts 100 ns, half a
    # sample, and ends during the supply ramp, and 15 samples judge a start-up of up to 2.5 us.
    "startup": {
        "fast": [("reset", FAST, 1, 0)] * 5 + [("run", FAST, 1, 0)] * 21 + [("run", SLOW, 0, 0)] * 4,
        "slow": [("reset", SLOW, 0, 0)] + [("run", SLOW, 0, 0)] * 5 + [("run", FAST, 1, 0)] * 4,
        "short": [("brief", FAST, 1, 100e-9)] + [("run", FAST, 1, 0)] * 15,
    },
    # Each mode runs three samples and holds P2 of the fourth long enough for the ripple to start in it and
    # for the fit to take one whole period once the ripple's start has settled.
    "psrr": {
        "fast": [("brief", FAST, 1, BRIEF)] + [("run", FAST, 1, 0)] * 3 + [("long", FAST, 1, 1.15e-6)],
        "slow": [("brief", SLOW, 0, BRIEF)] + [("run", SLOW, 0, 0)] * 3 + [("long", SLOW, 0, 1e-6)],
    },
    # Fast mode reads the fifth sample after a brief reset; slow mode reads the third after a reset of
    # 600 ns with PRE high.
    "offset": {
        "fast": [("brief", FAST, 1, BRIEF)] + [("run", FAST, 1, 0)] * 5,
        "slow": [("brief", SLOW, 0, 600e-9)] + [("run", SLOW, 0, 0)] * 3,
    },
    "headroom": {
        "fast": [("brief", FAST, 1, BRIEF)] + [("run", FAST, 1, 0)] * 4,
        "slow": [("brief", SLOW, 0, BRIEF)] + [("run", SLOW, 0, 0)] * 4,
    },
    "hold_fast": {
        "azc": [("brief", FAST, 1, BRIEF)] + [("run", FAST, 1, 0)] * 2 + [("freeze", FAST, 1, (3, HOLD_FAST))],
        "azo": [("brief", FAST, 1, BRIEF)] + [("run", FAST, 1, 0)] * 2 + [("freeze", FAST, 1, (7, HOLD_FAST))],
        "amp": [("brief", FAST, 1, BRIEF)] + [("run", FAST, 1, 0)] * 2 + [("freeze", FAST, 1, (15, HOLD_FAST))],
    },
    "gain_hold": {
        "fast": [("brief", FAST, 1, BRIEF)] + [("run", FAST, 1, 0)] * 2 + [("freeze", FAST, 1, (15, HOLD_FAST))],
        "slow": [("brief", SLOW, 0, BRIEF)] + [("run", SLOW, 0, 0)] * 2 + [("freeze", SLOW, 0, (15, HOLD_SLOW))],
    },
    "hold_slow": {
        "azc": [("brief", SLOW, 0, BRIEF)] + [("run", SLOW, 0, 0)] * 2 + [("freeze", SLOW, 0, (3, HOLD_SLOW))],
        "azo": [("brief", SLOW, 0, BRIEF)] + [("run", SLOW, 0, 0)] * 2 + [("freeze", SLOW, 0, (7, HOLD_SLOW))],
        "amp": [("brief", SLOW, 0, BRIEF)] + [("run", SLOW, 0, 0)] * 2 + [("freeze", SLOW, 0, (15, HOLD_SLOW))],
    },
}

# Differential inputs, one a sample after reset. The recovery schedule has one sample of +1 V and one of
# -1 V, twice the input range. The stress schedule holds full scale, alternates it and ends with both
# over-range samples.
INPUTS = {
    "function_fast": [0.5, -0.125, 0.375, -0.5, 0.125, -0.375, 0.25, -0.25, 0.5, -0.5],
    "recovery": [0.25, 1.0, -0.3, 0.4, -0.2, 0.45, -1.0, 0.3, -0.15, 0.35, -0.4, 0.2],
    "stress": [0.5, 0.5, -0.5, 0.5, -0.5, 1.0, -1.0],
}


def levels(schedule):
    """(time, {signal: level}) at the start of every change, and the end time."""
    changes, now = [], 0.0
    for kind, tick, mode, extra in schedule:
        if kind in ("reset", "brief"):
            changes.append((now, {"pre": 1, "pr": 1, "p1": 0, "p1e": 0, "p2": 0, "p1b": 0, "p2b": 0, "mode": mode}))
            now += 20 * tick if kind == "reset" else extra
            continue
        sample = [(0, {"pre": 0, "pr": 1, "p1": 1, "p1e": 1, "p2": 0, "p1b": 0, "p2b": 0, "mode": mode}),
                  (1, {"p1b": 1}), (6, {"pr": 0}), (8, {"p1e": 0}), (9, {"p1": 0, "p1b": 0}),
                  (10, {"p2": 1}), (11, {"p2b": 1}), (19, {"p2": 0, "p2b": 0})]
        if kind == "freeze":
            stop, hold = extra
            changes += [(now + at * tick, update) for at, update in sample if at < stop]
            now += stop * tick + hold
            continue
        if kind == "long":
            sample[-1] = (19 + extra / tick, sample[-1][1])
        changes += [(now + at * tick, update) for at, update in sample]
        now += sample[-1][0] * tick + tick
    return changes, now


def pwl(points, low="0", high="{vdd}", shift=None):
    """shift names a parameter added to every corner after time 0."""
    words = []
    for time, level in points:
        at = f"{time:.10g}" if shift is None or time == 0 else f"{{{time:.10g}+{shift}}}"
        words += [at, high if level else low]
    return "pwl(" + " ".join(words) + ")"


def edges(changes, signal):
    """The PWL points of one phase."""
    state, points = None, []
    for time, update in changes:
        if signal in update and update[signal] != state:
            if state is None:
                points.append((0.0, update[signal]))
            else:
                points += [(time, state), (time + EDGE, update[signal])]
            state = update[signal]
    return points


def write(name, schedule, folder):
    changes, end = levels(schedule)
    lines = [f"* Generated by scripts/phases.py, schedule {name}, {end * 1e6:.4g} us. Do not edit.",
             "* pr_low = vdd holds PR closed through every sample. dc_* set each phase for an operating point.",
             ".param pr_low=0"]
    for signal in SIGNALS:
        points = edges(changes, signal)
        low = "{pr_low}" if signal == "pr" else "0"
        start = "{vdd}" if points[0][1] else low
        lines.append(f".param dc_{signal}={start}")
        lines.append(f"v{signal} {signal}_source 0 dc {{dc_{signal}}} {pwl(points, low)}")
        lines.append(f"r{signal} {signal}_source {signal} {SOURCE_OHMS}")
    if name in INPUTS:
        starts = p1_starts(changes)
        points = []
        for k, value in enumerate(INPUTS[name]):
            # The input moves in the middle of the previous P2, far from any sampling edge.
            at = 0.0 if k == 0 else starts[k] - 5 * FAST
            points.append((at, value))
        for side, sign in (("inp", 1), ("inn", -1)):
            words = []
            for k, (time, value) in enumerate(points):
                half = sign * value / 2
                level = f"{{vcm{'+' if half >= 0 else '-'}{abs(half):g}}}"
                if k:
                    words += [f"{time:.10g}", words[-1]]
                    time += 1e-9
                words += [f"{time:.10g}", level]
            lines.append(f"v{side} {side}_source 0 dc {{vcm}} pwl({' '.join(words)})")
    lines.append(f".param t_end={end:.10g}")
    lines.append(starts_line(changes))
    (folder / f"{name}.inc").write_text("\n".join(lines) + "\n")


def p1_starts(changes):
    return [time for time, update in changes if update.get("p1") == 1]


def starts_line(changes, key=""):
    """t_p1_N, the rising edge of P1 in sample N counted from 1."""
    return ".param " + " ".join(f"t_p1{key}_{k + 1}={time:.10g}" for k, time in enumerate(p1_starts(changes)))


def write_multi(name, schedules, folder):
    runs = {key: levels(schedule) for key, schedule in schedules.items()}
    end = max(stop for _, stop in runs.values())
    keys = list(schedules)
    lines = [f"* Generated by scripts/phases.py, schedules {', '.join(keys)} of {name}. Do not edit.",
             "* sel_NAME = 1 runs schedule NAME. Only one may be 1. dc_* set each phase for an operating point.",
             ".param " + " ".join(f"sel_{key}={int(key == keys[0])}" for key in keys),
             # A schedule that is not selected has its corners 1 s later, past the end of every run: at level
             # zero they would still be breakpoints, each costing the run a string of short steps.
             ".param " + " ".join(f"away_{key}={{1-sel_{key}}}" for key in keys)]
    for signal in SIGNALS:
        first = edges(runs[keys[0]][0], signal)
        lines.append(f".param dc_{signal}={'{vdd}' if first[0][1] else 0}")
        node = "0"
        for k, key in enumerate(keys):
            top = f"{signal}_source" if k == len(keys) - 1 else f"{signal}_{key}"
            dc = f"{{dc_{signal}}}" if k == 0 else "0"
            text = pwl(edges(runs[key][0], signal), high=f"{{vdd*sel_{key}}}", shift=f"away_{key}")
            lines.append(f"v{signal}{key} {top} {node} dc {dc} {text}")
            node = top
        lines.append(f"r{signal} {signal}_source {signal} {SOURCE_OHMS}")
    lines.append(f".param t_end={end:.10g}")
    lines.append(".param " + " ".join(f"t_end_{key}={stop:.10g}" for key, (_, stop) in runs.items()))
    lines += [starts_line(changes, f"_{key}") for key, (changes, _) in runs.items()]
    (folder / f"{name}.inc").write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=Path(__file__).resolve().parent.parent / "benches" / "phases", type=Path)
    args = parser.parse_args()
    args.out.mkdir(parents=True, exist_ok=True)
    for name, schedule in SCHEDULES.items():
        write(name, schedule, args.out)
    for name, schedules in MULTI.items():
        write_multi(name, schedules, args.out)


if __name__ == "__main__":
    main()
