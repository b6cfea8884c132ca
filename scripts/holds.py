#!/usr/bin/env python3
"""Types out the pins of the held states for the loop and gain decks from the stage's netlist."""

import argparse
import re
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FILES = ["stage", "ota", "nested", "cmfb", "bias", "tgate", "drv"]

# BENCH
# The decks instantiate the stage as xdut with these nodes. AOP reaches OUTP, AON reaches OUTN and CMTC
# reaches CMTG through the zero-volt injection sources, which hold DC.
BENCH = {"VDD": "vdd", "VSS": "0", "INP": "inp", "INN": "inn", "OUTP": "outp", "OUTN": "outn", "VCM": "vcm",
         "IREF": "iref", "P1": "p1", "P1E": "p1e", "P2": "p2", "P1B": "p1b", "P2B": "p2b", "PR": "pr",
         "PRE": "pre", "MODE": "mode", "AOP": "aop", "AON": "aon", "CMTC": "cmtc", "CMTG": "cmtg"}
JOINED = [("outp", "aop"), ("outn", "aon"), ("cmtc", "cmtg")]

DRIVEN = {"vdd", "0", "inp", "inn", "vcm", "iref", "p1", "p1e", "p2", "p1b", "p2b", "pr", "pre", "mode"}

# High-impedance nodes whose common mode only the switched-capacitor CMFB sets, so that a DC solution
# puts them wherever a few nA balance. They are pinned in every held state, with the floating groups.
SC_HELD = ["outp", "outn", "xdut.x1", "xdut.x2"]

# HELD STATES
# Phase levels of each held state (a sample stopped at a tick), in fast and slow mode.
STATES = {
    "azc": {"P1": 1, "P1E": 1, "P1B": 1, "PR": 1, "P2": 0, "P2B": 0, "PRE": 0},
    "azo": {"P1": 1, "P1E": 1, "P1B": 1, "PR": 0, "P2": 0, "P2B": 0, "PRE": 0},
    "amp": {"P1": 0, "P1E": 0, "P1B": 0, "PR": 0, "P2": 1, "P2B": 1, "PRE": 0},
}

# Drive nets of the stage and the phase each follows, with its sense. The lifted lines and the
# auto-zero bootstraps' gates conduct while their phase is high.
DRIVES = {"P1T": ("P1", 1), "P1C": ("P1", 0), "P1ET": ("P1E", 1), "P1EC": ("P1E", 0), "P2T": ("P2", 1),
          "P2C": ("P2", 0), "P1BT": ("P1B", 1), "P2BT": ("P2B", 1), "PRT": ("PR", 1), "PRC": ("PR", 0),
          "PRET": ("PRE", 1), "PREC": ("PRE", 0), "MODET": ("MODE", 1), "MODEC": ("MODE", 0),
          "P1L": ("P1", 1), "P2L": ("P2", 1), "GAZP": ("P1E", 1), "GAZN": ("P1E", 1)}

# Cells with logic inside: their inner levels come from a switch-level pass over their devices. A device
# of theirs conducts only when its gate is a switched net at the level that turns it on. Devices gated
# by a rail or a bias (start-up diodes, protection devices) or by an inner net of unknown level are taken
# as open, because a lifted node turns them off. A pin on a node that does not float costs nothing but a
# little time.
OPAQUE = {"goaz_boost", "goaz_boot"}
LIFTED = {"goaz_boost": ("LINE", "EN"), "goaz_boot": ("GATE", "EN")}  # the lifted port and its enable

# The drawn core's nets that benches may reach: its ports and the nets labelled in its top cell.
CORE = "goaz_ota"


def labelled():
    text = (ROOT / "layout" / "goaz_ota.py").read_text()
    found = re.search(r'^PROBES = "([^"]*)"', text, re.M)
    if not found:
        raise SystemExit("holds: no PROBES line in layout/goaz_ota.py")
    return {name.lower() for name in found.group(1).split()}


# NETLIST
def read_circuits():
    circuits = {}
    for name in FILES:
        body = None
        text = re.sub(r"\n\+", " ", (ROOT / "spice" / f"{name}.spice").read_text())
        for line in text.splitlines():
            words = line.split("$")[0].split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                body = circuits[words[1]] = ([port.upper() for port in words[2:]], [])
            elif words[0].lower() == ".ends":
                body = None
            elif body is not None:
                body[1].append(words)
    return circuits


def flatten(circuits):
    """Devices of goaz_stage as (kind, nodes, gate, cell) with bench node names."""
    devices, lifted = [], {}

    def name_of(path, net, mapping):
        if net.upper() in mapping:
            return mapping[net.upper()]
        if net == "0":
            return "0"
        return ".".join(path + [net.lower()])

    def walk(cell, path, mapping):
        ports, body = circuits[cell]
        for words in body:
            head = words[0].lower()
            args = [word for word in words[1:] if "=" not in word]
            if head.startswith("x"):
                model = args[-1]
                nodes = [name_of(path, net, mapping) for net in args[:-1]]
                if model.endswith("fet_01v8"):
                    drain, gate, source, _ = nodes
                    devices.append(("nmos" if "nfet" in model else "pmos", (drain, source), gate, cell, args[1]))
                elif model.endswith("res_high_po"):
                    devices.append(("res", tuple(nodes[:2]), None, cell, None))
                elif model.endswith("cap_mim_m3_1"):
                    devices.append(("cap", tuple(nodes[:2]), None, cell, None))
                elif model in circuits:
                    inner_ports = circuits[model][0]
                    if len(inner_ports) != len(nodes):
                        raise SystemExit(f"holds: {cell} instance {words[0]} has {len(nodes)} nodes, "
                                         f"{model} has {len(inner_ports)} ports")
                    mapping_in = dict(zip(inner_ports, nodes))
                    if model in LIFTED:
                        port, enable = LIFTED[model]
                        lifted[mapping_in[port]] = mapping_in[enable]
                    walk(model, path + [head], mapping_in)
                else:
                    raise SystemExit(f"holds: {cell} instance {words[0]} of unknown model {model}")
            elif head.startswith("c"):
                devices.append(("cap", tuple(name_of(path, net, mapping) for net in args[:2]), None, cell, None))
            elif head.startswith("r"):
                devices.append(("res", tuple(name_of(path, net, mapping) for net in args[:2]), None, cell, None))
            else:
                raise SystemExit(f"holds: {cell} line '{' '.join(words)}' is not a device this script reads")

    walk("goaz_stage", ["xdut"], dict(BENCH))
    return devices, lifted


# FLOATING GROUPS
def drive_level(net, state, mode):
    """1 or 0 for the rails and the stage's drive nets, None for any other net."""
    if net == "vdd":
        return 1
    if net == "0":
        return 0
    last = net.split(".")[-1].upper()
    if net.count(".") == 1 and last in DRIVES:
        phase, sense = DRIVES[last]
        level = mode if phase == "MODE" else STATES[state][phase]
        return level if sense else 1 - level
    return None


def components(nodes, edges):
    parent = {node: node for node in nodes}

    def find(node):
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    for a, b in edges:
        parent[find(a)] = find(b)
    return find


def floating_groups(devices, lifted, state, mode):
    nodes = set()
    for _, ends, gate, _, _ in devices:
        nodes.update(ends)
        if gate:
            nodes.add(gate)
    inner = {gate for _, _, gate, cell, _ in devices if gate and cell in OPAQUE and gate.count(".") > 1}

    # SWITCH-LEVEL PASS
    # The rails join nothing here, so a node is high when its conducting group reaches VDD alone.
    levels = {node: drive_level(node, state, mode) for node in nodes}
    for _ in range(50):
        # A lifted node conducts while its enable is high.
        for node, enable in lifted.items():
            levels[node] = levels[enable]
        edges, taps = [], []
        for kind, ends, gate, cell, _ in devices:
            if kind in ("nmos", "pmos"):
                if not conducting(kind, gate, cell, levels, inner):
                    continue
            elif kind != "res":
                continue
            rail = [end for end in ends if end in ("vdd", "0")]
            if rail and len(rail) < 2:
                taps.append(([end for end in ends if end not in rail][0], rail[0]))
            elif not rail:
                edges.append(ends)
        find = components(nodes, edges + JOINED)
        reach = defaultdict(set)
        for node, rail in taps:
            reach[find(node)].add(rail)
        updated = dict(levels)
        for node, enable in lifted.items():
            updated[node] = levels[enable]
        for node in inner - set(lifted):
            rails = reach[find(node)]
            updated[node] = 1 if rails == {"vdd"} else 0 if rails == {"0"} else None
        if updated == levels:
            break
        levels = updated
    else:
        raise SystemExit(f"holds: the switch-level pass of {state} does not settle")

    # FLOATING GROUPS
    # A lifted node is pinned alone in every state, and so is any node of a booster that no conducting
    # path holds, because the solver cannot place a node that sits above VDD.
    gated = touching(devices)
    opaque = {node for kind, ends, gate, cell, _ in devices if cell in OPAQUE for node in ends + ((gate,) if gate else ())
              if node.count(".") > 1 or node in lifted}
    edges = list(JOINED)
    for kind, ends, gate, cell, _ in devices:
        if kind == "res":
            edges.append(ends)
        elif kind in ("nmos", "pmos") and conducting(kind, gate, cell, levels, inner):
            edges.append(ends)
    find = components(nodes, edges)
    anchored = {find(node) for node in nodes if node in DRIVEN}
    alone = {node for node in opaque & gated if node in lifted or find(node) not in anchored}

    # A group that touches no capacitor and no gate cannot matter to the small signal and is left to the
    # solver.
    groups = defaultdict(list)
    for node in nodes:
        if node in alone:
            groups["alone", node].append(node)
        elif find(node) not in anchored and node not in opaque:
            groups[find(node)].append(node)
    return sorted(sorted(group) for group in groups.values() if gated & set(group))


def touching(devices):
    """Nodes on a capacitor plate or a gate."""
    return {node for kind, ends, gate, _, _ in devices for node in (ends if kind == "cap" else [gate] if gate else [])}


def conducting(kind, gate, cell, levels, inner):
    level = levels[gate]
    if cell in OPAQUE and (level is None or gate in ("vdd", "0")):
        return False
    if level is None:
        return True
    return level == (1 if kind == "nmos" else 0)


def reachable(node, probes):
    """A bench may name a node unless it lies inside the drawn core and is not labelled there."""
    parts = node.split(".")
    if len(parts) >= 3 and parts[1] == "xota":
        return len(parts) == 3 and parts[2] in probes
    return True


def choose(group, probes):
    names = [node for node in group if reachable(node, probes)]
    if not names:
        raise SystemExit(f"holds: the floating group {' '.join(group)} has no net a bench may reach; "
                         "label one in the drawn core")
    # Prefer the shortest path, so a stage net is pinned rather than a node inside a cell.
    return min(names, key=lambda node: (node.count("."), node))


# OUTPUT
def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=ROOT / "benches", type=Path)
    args = parser.parse_args()

    devices, lifted = flatten(read_circuits())
    probes = labelled()
    all_nodes = set()
    for kind, ends, gate, _, _ in devices:
        all_nodes.update(ends)
        if gate:
            all_nodes.add(gate)

    gated = touching(devices)

    # One pin a floating group in each held state and mode, shared by the states that need it.
    pinned, enabled = [], {}
    for state in STATES:
        for mode, mode_name in ((1, "fast"), (0, "slow")):
            chosen = set(SC_HELD)
            pinned += [node for node in SC_HELD if node not in pinned]
            for group in floating_groups(devices, lifted, state, mode):
                already = [node for node in group if node in pinned]
                node = already[0] if already else choose(group, probes)
                if node not in pinned:
                    pinned.append(node)
                chosen.add(node)
            enabled[state, mode_name] = chosen

    lines = ["* Generated by scripts/holds.py from the stage's netlist. Do not edit.",
             "* PINS FOR THE AC OPERATING POINT",
             "* Every node that has no DC path to a source in a held state is pinned to its last transient",
             "* voltage through an inductor, 1 TH in the transient and 1e15 H in the AC runs, a short at DC. A pin is closed",
             "* (r_pinN = 1) only in the held states that need it and open (1e15) otherwise. 1 aF on each coil",
             "* keeps an open pin's inner node out of the solver's way, and adds nothing a circuit node would notice.",
             ".param " + " ".join(f"pin{index}=0 r_pin{index}=1e15" for index in range(1, len(pinned) + 1))]
    for index, node in enumerate(pinned, start=1):
        lines += [f"vpin{index} pin_source{index} 0 dc {{pin{index}}}",
                  f"lpin{index} pin_source{index} pin_coil{index} 1t",
                  f"rpin{index} pin_coil{index} {node} {{r_pin{index}}}",
                  f"cpin{index} pin_coil{index} 0 1a"]
    lines += ["",
              "* LOOP BREAKS",
              "* The stage's AOP and AON (core outputs) reach OUTP and OUTN, and the first-stage CMFB's CMTC reaches",
              "* the tail gate CMTG, only through these sources.",
              "vinjp outp aop dc 0 ac 0",
              "vinjn outn aon dc 0 ac 0",
              "iinjp 0 outp dc 0 ac 0",
              "iinjn 0 outn dc 0 ac 0",
              "vinjt cmtg cmtc dc 0 ac 0",
              "iinjt 0 cmtg dc 0 ac 0"]
    (args.out / "holds.inc").write_text("\n".join(lines) + "\n")

    control = ["* Generated by scripts/holds.py from the stage's netlist. Do not edit.",
               "* pinned lists the nodes of vpin1 and on in holds.inc, in order. For the held state of index",
               "* hold_index, pins holds 1 for each pin that the state closes, and watched every other node that",
               "* a bench may reach, which the operating point must bring back to its transient voltage.",
               "set pinned = ( " + " ".join(pinned) + " )"]
    for index, ((state, mode_name), chosen) in enumerate(enabled.items(), start=1):
        flags = " ".join("1" if node in chosen else "0" for node in pinned)
        watched = sorted(node for node in all_nodes if node not in chosen and node not in DRIVEN
                         and node != "0" and node in gated and reachable(node, probes))
        control += [f"* {state}, {mode_name} mode",
                    f"if $hold_index eq {index}",
                    f"  set pins = ( {flags} )",
                    "  set watched = ( " + " ".join(watched) + " )",
                    "end"]
    (args.out / "hold_nodes.inc").write_text("\n".join(control) + "\n")
    print(f"holds: {len(pinned)} pins, " + ", ".join(f"{state} {mode} (index {index}) {len(chosen)}"
                                                     for index, ((state, mode), chosen) in
                                                     enumerate(enabled.items(), start=1)))


if __name__ == "__main__":
    main()
