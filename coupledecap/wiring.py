"""Drawn series resistance of the load's current paths, and the record of the core extracted with resistance."""

import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from coupledecap.records import (ROOT, netlists, nominal_folder, printed, run_logged, sim_command, spice_number,
                                 summaries)

CELL = "coupledecap_core"
CONFIG_C = "signoff/coupledecap.toml"
CONFIG_RC = "records/wiring.toml"
OUT = "build/records/wiring"
BUDGET_OHM = 0.3
AC_CORNERS = ["typical", "slow", "slow_cold", "fast"]
RESONANCE_CORNERS = ["slow"]
RESONANCE_FIGURES = [("peak_disabled_ohm", "disabled grid peak (ohm)"),
                     ("peak_enabled_ohm", "enabled grid peak (ohm)"),
                     ("peak_reduction_db", "peak reduction (dB)")]
AC_FIGURES = [("ceff_150_pf", "C_eff at 150 MHz (pF)"),
              ("port_conductance_ms", "least port conductance (mS)")]
EXTRACTIONS = {"c": ("capacitance only", CONFIG_C), "rc": ("with resistance", CONFIG_RC)}
KIT_RULES = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/magic/ihp-sg13g2-extract.tech")
KIT_LAYERS = {"metal1": "Metal1", "metal2": "Metal2", "metal3": "Metal3", "metal4": "Metal4", "metal5": "Metal5",
              "metal6": "TopMetal1", "metal7": "TopMetal2", "via1": "Via1", "via2": "Via2", "via3": "Via3",
              "via4": "Via4", "via5": "TopVia1", "via6": "TopVia2"}


class NetlistError(ValueError):
    """The netlist cannot be read, or lacks what a path needs."""


# NETLIST

def cards(text):
    """(line number, words) of each card, with '+' continuations joined and comments dropped."""
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].startswith("+"):
            if not found:
                raise NetlistError(f"line {number}: a continuation with no card before it")
            rest = [words[0][1:]] if words[0] != "+" else []
            found[-1][1].extend(rest + words[1:])
        else:
            found.append((number, words))
    return found


def read_resistors(text):
    """[(node, node, ohms)] of every resistor card; a card that cannot be read fails."""
    resistors = []
    for number, words in cards(text):
        if words[0][0] not in "Rr":
            continue
        if len(words) < 4:
            raise NetlistError(f"line {number}: a resistor needs two nodes and a value: {' '.join(words)}")
        value = words[3].split("=", 1)[1] if words[3].lower().startswith("r=") else words[3]
        try:
            ohms = spice_number(value)
        except ValueError:
            raise NetlistError(f"line {number}: cannot read the value of {' '.join(words)}") from None
        if not ohms > 0:
            raise NetlistError(f"line {number}: {words[0]} has {ohms} ohm, which no wire has")
        resistors.append((words[1], words[2], ohms))
    return resistors


def read_devices(text):
    """[(name, model, nodes)] of every subcircuit instance, with its parameters left off."""
    devices = []
    for number, words in cards(text):
        if words[0][0] not in "Xx":
            continue
        plain = [word for word in words[1:] if "=" not in word]
        if len(plain) < 2:
            raise NetlistError(f"line {number}: an instance needs nodes and a model: {' '.join(words)}")
        devices.append((words[0], plain[-1], plain[:-1]))
    return devices


def net_of(node):
    """The drawn net of an extracted node: Magic's pieces are named NET__PIECE."""
    return node.split("__", 1)[0]


# RESISTANCE BETWEEN TWO GROUPS

def resistance_between(resistors, group_a, group_b):
    """Resistance from group_a to group_b, each group's nodes shorted together."""
    group_a, group_b = set(group_a), set(group_b)
    if not group_a or not group_b:
        raise NetlistError("each group needs at least one node")
    if group_a & group_b:
        return 0.0
    nodes = {node for a, b, _ in resistors for node in (a, b)}
    missing = sorted((group_a | group_b) - nodes)
    if missing:
        raise NetlistError(f"no resistor reaches {', '.join(missing[:5])}")

    # the two groups become nodes 0 and 1
    index = {node: 0 for node in group_a} | {node: 1 for node in group_b}
    links = []
    for a, b, ohms in resistors:
        for node in (a, b):
            if node not in index:
                index[node] = len(index) + 2
        if index[a] != index[b]:
            links.append((index[a], index[b], 1.0 / ohms))

    # only the part of the network that touches group_a carries current
    neighbours = {}
    for i, j, _ in links:
        neighbours.setdefault(i, set()).add(j)
        neighbours.setdefault(j, set()).add(i)
    reached, frontier = {0}, [0]
    while frontier:
        for other in neighbours.get(frontier.pop(), ()):
            if other not in reached:
                reached.add(other)
                frontier.append(other)
    if 1 not in reached:
        raise NetlistError("no resistor path joins the two groups")

    # conductance matrix with group_a grounded, one ampere into group_b
    order = {node: position for position, node in enumerate(sorted(reached - {0}))}
    matrix = np.zeros((len(order), len(order)))
    for i, j, siemens in links:
        if i not in reached:
            continue
        for here, there in ((i, j), (j, i)):
            if here != 0:
                matrix[order[here], order[here]] += siemens
                if there != 0:
                    matrix[order[here], order[there]] -= siemens
    current = np.zeros(len(order))
    current[order[1]] = 1.0
    voltage = np.linalg.solve(matrix, current)
    if not np.allclose(matrix @ voltage, current, atol=1e-9):
        raise NetlistError("the conductance matrix is too ill-conditioned to solve")
    return float(voltage[order[1]])


# THE LOAD'S CURRENT PATHS

def path_groups(text, cell=CELL):
    """path -> (from, to, nodes at one end, nodes at the other), from the core's extracted netlist."""
    ports = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", text, re.M | re.I)
    if not ports:
        raise NetlistError(f"no .subckt {cell}")
    ports = ports[1].split()
    for port in ("VDD", "VSS"):
        if port not in ports:
            raise NetlistError(f".subckt {cell} has no port {port}")

    top_plates, bottom_plates, switch_sources, switch_drains, driver_out = [], [], [], [], []
    for name, model, nodes in read_devices(text):
        nets = [net_of(node) for node in nodes]
        if model == "cap_cmim" and nets == ["VDD", "out"]:
            top_plates.append(nodes[0])
            bottom_plates.append(nodes[1])
        elif model.startswith("sg13_lv_nmos") or model.startswith("sg13_lv_pmos"):
            if len(nodes) != 4:
                raise NetlistError(f"{name} has {len(nodes)} nodes, not drain, gate, source and body")
            channel = [nodes[0], nodes[2]]
            on_out = [node for node in channel if net_of(node) == "out"]
            if not on_out:
                continue
            if nets[1] == "clamp":
                others = [node for node in channel if node not in on_out]
                if len(on_out) != 1 or net_of(others[0]) != "VSS":
                    raise NetlistError(f"gating switch {name} joins {nets[0]} and {nets[2]}, not out and VSS")
                switch_drains.append(on_out[0])
                switch_sources.append(others[0])
            else:
                driver_out.extend(on_out)
    for what, found in (("load unit between VDD and out", top_plates), ("gating switch on clamp", switch_sources),
                        ("driver device on out", driver_out)):
        if not found:
            raise NetlistError(f"no {what} in the netlist")
    return {
        "VDD": ("VDD port", f"load units' top plates ({len(top_plates)})", ["VDD"], top_plates),
        "VSS": ("VSS port", f"gating switches' sources ({len(switch_sources)} fingers)", ["VSS"], switch_sources),
        "out": (f"driver's out diffusion ({len(driver_out)} fingers)", f"load units' bottom plates ({len(bottom_plates)})",
                driver_out, bottom_plates),
        "switches": (f"gating switches' drains ({len(switch_drains)} fingers)",
                     f"load units' bottom plates ({len(bottom_plates)})", switch_drains, bottom_plates),
    }


def path_resistances(text, cell=CELL):
    """path -> (from, to, ohms or the reason it could not be measured)."""
    resistors = read_resistors(text)
    table = {}
    for path, (start, end, nodes_start, nodes_end) in path_groups(text, cell).items():
        try:
            table[path] = (start, end, resistance_between(resistors, nodes_start, nodes_end))
        except (NetlistError, np.linalg.LinAlgError) as error:
            table[path] = (start, end, f"not measured: {error}")
    return table


# KIT'S WIRE RESISTANCE

def kit_resistances(text):
    """variant -> {layer: ohm per square of a metal or per cut of a via}, from the kit's Magic extraction rules."""
    found, variants = {}, []
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["variants"]:
            variants = re.findall(r"\((\w*)\)", line)
            continue
        if len(words) != 3:
            continue
        metal = re.fullmatch(r"\(allm\d\)/(metal\d)", words[1]) if words[0] == "resist" else None
        layer = metal[1] if metal else words[1] if words[0] == "contact" and words[1] in KIT_LAYERS else None
        if layer:
            for variant in variants:
                found.setdefault(variant, {})[layer] = float(words[2]) / 1000  # the rules give milliohms
    return found


def kit_table(path=KIT_RULES):
    """Lines of the record's table of the kit's typical and high wire resistance, or why it could not be read."""
    try:
        found = kit_resistances(Path(path).read_text())
        typical, high = found[""], found["hrhc"]
        rows = [f"| {KIT_LAYERS[layer]} | {'square' if layer.startswith('metal') else 'cut'} | "
                f"{typical[layer]:.3g} | {high[layer]:.3g} |" for layer in KIT_LAYERS]
    except (OSError, KeyError, ValueError) as error:
        return [f"The kit's Magic extraction rules could not be read: {error!r}."]
    return ["| Layer | Per | Typical (ohm) | High corner (ohm) |", "|---|---|---|---|", *rows]


# BENCH FIGURES

def bench_figures(runs, bench, corner):
    """name -> the values of each figure that the corner's run printed; {} where there is no run."""
    folder = nominal_folder(Path(runs) / bench, corner)
    return printed(folder) if folder else {}


def core_netlist(runs, bench, corner, cell=CELL):
    """(wire resistors in the core, the netlist's own description) as the run simulated it; (None, []) without one."""
    folder = nominal_folder(Path(runs) / bench, corner)
    path = folder / "cells.spice" if folder else None
    if path is None or not path.is_file():
        return None, []
    text = path.read_text(errors="replace")
    body = re.search(rf"^\.subckt {re.escape(cell)}\b.*?^\.ends", text, re.M | re.S | re.I)
    if not body:
        return None, []
    return len(re.findall(r"^Rw\d+ ", body[0], re.M)), [line for line in netlists(folder) if " extracted by " in line]


# RECORD

def shown(value, digits=4):
    return f"{value:.{digits}g}" if isinstance(value, float) else value


def figure(figures, name, failure):
    """The one value of a printed figure, or the failure that the record shows in its place."""
    values = figures.get(name, [])
    if len(values) == 1:
        return values[0]
    return f"failed: {name} printed {len(values)} times" if values else f"failed: {failure}"


def inductive(figures, failure):
    if "port_inductive_above_mhz" in figures and "port_inductive_mhz" not in figures:
        bound = figure(figures, "port_inductive_above_mhz", failure)
        return f"none up to {bound:.0f}" if isinstance(bound, float) else bound
    return figure(figures, "port_inductive_mhz", failure)


def figure_rows(results):
    """Rows of (bench, corner, figure, capacitance only, with resistance, change)."""
    rows = []
    plans = [("resonance", RESONANCE_CORNERS, RESONANCE_FIGURES), ("ac", AC_CORNERS, AC_FIGURES)]
    for bench, corners, figures in plans:
        for corner in corners:
            found = {kind: results[kind]["figures"][bench, corner] for kind in EXTRACTIONS}
            failed = {kind: results[kind]["said"].get((bench, corner), "no run") for kind in EXTRACTIONS}
            for name, what in figures + ([("inductive", "port turns inductive (MHz)")] if bench == "ac" else []):
                values = [inductive(found[kind], failed[kind]) if name == "inductive"
                          else figure(found[kind], name, failed[kind]) for kind in EXTRACTIONS]
                cells = [shown(value) for value in values]
                change = ""
                if all(isinstance(value, float) for value in values):
                    change = f"{values[1] - values[0]:+.3g}"
                rows.append((bench, corner, what, *cells, change))
    return rows


def markdown(extraction, paths, results):
    lines = ["# Core wiring with resistance", "",
             "Generated by `make wiring` (coupledecap/wiring.py).", "",
             "The drawn core was extracted twice, once with capacitance only (the sign-off configuration,",
             "signoff/coupledecap.toml) and once with Magic's wire and cut resistance as well",
             f"(records/wiring.toml, `parasitics = \"rc\"` on {CELL}). The series resistance of each path that",
             "carries the load's current was solved from the resistors of the second netlist, with the nodes",
             "at each end of a path shorted together. The resonance bench at slow and the ac bench at the four",
             "corners then ran on both netlists, with the trim search of each deck at each corner. Magic",
             "extracts the kit's typical sheet and cut resistance, so the resistive netlist keeps typical wires",
             "at every corner. Control and bias are schematics in every run.", "",
             "The extraction was", "", f"    {' '.join(extraction['command'])}", ""]
    if extraction["status"] != 0:
        lines += [f"and it failed with exit status {extraction['status']}:", "", "```",
                  *extraction["text"].strip().splitlines()[-12:], "```", ""]
    lines += ["## Path resistance", "",
              f"Each path is held to {BUDGET_OHM} ohm of drawn metal and cuts.", "",
              "| Path | From | To | Resistance (ohm) | Result |", "|---|---|---|---|---|"]
    if paths is None:
        lines.append("| every path | | | not measured | failed: no netlist with resistance |")
    elif isinstance(paths, str):
        lines.append(f"| every path | | | not measured | failed: {paths} |")
    else:
        for path, (start, end, ohms) in paths.items():
            if isinstance(ohms, float):
                result = "met" if ohms <= BUDGET_OHM else f"missed, {ohms / BUDGET_OHM:.1f} times the budget"
                lines.append(f"| {path} | {start} | {end} | {ohms:.3f} | {result} |")
            else:
                lines.append(f"| {path} | {start} | {end} | | failed: {ohms} |")
    lines += ["", "## Kit's wire resistance", "",
              "Magic takes the typical values of the kit's Magic extraction rules. The rules' high-resistance",
              "corner, which would go with the wcs passives of the slow corners, is not applied here.", ""]
    lines += kit_table()
    lines += ["", "## Benches", "",
              "| Bench | Corner | Figure | Capacitance only | With resistance | Change |", "|---|---|---|---|---|---|"]
    lines += ["| " + " | ".join(row) + " |" for row in figure_rows(results)]
    lines += ["", "## Runs", "",
              "| Extraction | Command | Status | Wire resistors in the core |", "|---|---|---|---|"]
    for kind, (what, _) in EXTRACTIONS.items():
        for run in results[kind]["runs"]:
            verdict = "ran" if run["status"] in (0, 1) else f"failed, exit status {run['status']}"
            if kind == "rc" and run["resistors"] == 0:
                verdict += ", but its core has no wire resistor"
            counted = "no netlist" if run["resistors"] is None else run["resistors"]
            lines.append(f"| {what} | `{' '.join(run['command'])}` | {verdict} | {counted} |")
    rows = [f"- {what}: {line[4:]}" for kind, (what, _) in EXTRACTIONS.items()
            for line in results[kind]["text"].splitlines() if line.startswith("row ")]
    lines += ["", "## Rows", "",
              "The rows that signoff judged in these runs, as it printed them. It calls them schematic figures",
              "because control and bias are schematics, while the core is extracted in every run (see Netlists).", ""]
    lines += rows or ["- none printed"]
    lines += ["", "## Netlists", ""]
    for kind, (what, _) in EXTRACTIONS.items():
        for run in results[kind]["runs"]:
            described = "; ".join([run["verdict"], *run["netlist"]]) or "no netlist"
            lines.append(f"- {what}, {run['command'][3]}: {described}")
    return "\n".join(lines) + "\n"


def simulate_both():
    """Each extraction's benches, two ngspice runs at a time, one thread each."""
    plans = [(kind, bench, corners) for bench, corners in (("ac", AC_CORNERS), ("resonance", RESONANCE_CORNERS))
             for kind in EXTRACTIONS]

    def one(plan):
        kind, bench, corners = plan
        out = f"{OUT}/{kind}/{bench}"
        command = sim_command(EXTRACTIONS[kind][1], [bench], corners, out, samples=0, jobs=1)
        status, text = run_logged(command, out)
        return plan, command, status, text

    results = {kind: {"figures": {}, "said": {}, "runs": [], "text": ""} for kind in EXTRACTIONS}
    with ThreadPoolExecutor(max_workers=2) as pool:
        for (kind, bench, corners), command, status, text in pool.map(one, plans):
            runs = Path(ROOT, OUT, kind, bench, "spec")
            result = results[kind]
            result["text"] += text
            result["said"].update(summaries(text, [bench], corners))
            for corner in corners:
                result["figures"][bench, corner] = bench_figures(runs, bench, corner)
            resistors, netlist = core_netlist(runs, bench, corners[0])
            verdict = [line for line in text.splitlines() if line.strip()][-1:]
            result["runs"].append({"command": command, "status": status, "resistors": resistors,
                                   "netlist": netlist, "verdict": " ".join(verdict)})
    return results


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        raise SystemExit("usage: python3 -m coupledecap.wiring")

    command = ["signoff", "extract", CONFIG_RC, CELL, "--to", f"{OUT}/extracted"]
    status, text = run_logged(command, OUT, "extract.log")
    extraction = {"command": command, "status": status, "text": text}
    netlist = Path(ROOT, OUT, "extracted", f"{CELL}.spice")
    paths = None
    if status == 0 and netlist.is_file():
        try:
            paths = path_resistances(netlist.read_text(errors="replace"))
        except NetlistError as error:
            paths = str(error)

    results = simulate_both()
    Path(ROOT, "doc/records/wiring.md").write_text(markdown(extraction, paths, results))
    return 0


if __name__ == "__main__":
    sys.exit(main())
