"""The README's plots, drawn from the typical-corner runs that 'make' leaves in build/."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from coupledecap import measure
from coupledecap.wrdata import read_wrdata

RUNS = "build/results/runs/{netlist}/{bench}/spec/{bench}/typical"


def _run(netlist, bench):
    folder = Path(RUNS.format(netlist=netlist, bench=bench))
    if not folder.is_dir():
        raise SystemExit(f"plots: {folder} is missing; run 'make' first")
    return folder


def _finish(figure, axis, xlabel, ylabel, title, path):
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.set_title(title)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)


def _port(freq, v, i):
    keep = (freq >= 10e6) & (freq <= 1e9)
    ceff = measure.ceff_curve(freq[keep], measure.impedance(v[keep], i[keep]))
    return freq[keep] / 1e6, np.clip(ceff * 1e12, -50, 300)


def boost(netlist, out):
    """C_eff of the schematic core, the extracted core and the model fitted at the trimmed code."""
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    for source in ("schematic", "extracted"):
        data = read_wrdata(_run(source, "ac") / "ac.txt")
        axis.semilogx(*_port(data["frequency"], data["v(vdd)"], data["i_port"]), label=f"{source} core")
    data = read_wrdata(_run(netlist, "model") / "model")
    supplies = [name for name in data if name.startswith("v(vdd_")]
    if len(supplies) != 1:
        raise SystemExit(f"plots: the model run holds {len(supplies)} supplies, expected one")
    code = supplies[0][len("v(vdd_"):-1]
    axis.semilogx(*_port(data["frequency"], data[f"v(vdd_{code})"], data[f"i(vidd_{code})"]), "--",
                  label=f"model, code {code}")
    axis.axhline(20, color="grey", linestyle=":", label="load alone, 20 pF")
    axis.axhline(40, color="red", linestyle="--", linewidth=0.8, label="limit at 150 MHz, 40 pF")
    _finish(figure, axis, "frequency (MHz)", "C_eff (pF), clipped", "Effective capacitance, typical", out / "ceff.png")


def droop(netlist, out):
    data = read_wrdata(_run(netlist, "droop") / "droop.txt")
    t = data["time"]
    keep = (t > 140e-9) & (t < 300e-9)
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    axis.plot(t[keep] * 1e9, data["v(grid2)"][keep], label="disabled")
    axis.plot(t[keep] * 1e9, data["v(vdd)"][keep], label="enabled")
    _finish(figure, axis, "time (ns)", "grid node (V)", f"4 mA step on the grid segment, typical, {netlist} core",
            out / "droop.png")


def wake(netlist, out):
    data = read_wrdata(_run(netlist, "wake") / "wake.txt")
    t = data["time"]
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    axis.plot(t * 1e9, data["v(en)"], label="EN after the buffer")
    axis.plot(t * 1e9, data["v(xdut.wake_b)"], label="wake_b")
    axis.plot(t * 1e9, data["v(xdut.xcore.out)"], label="out")
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("V")
    axis.set_xlim(10, 60)
    axis.set_title(f"Wake from the disabled state, typical, {netlist} core")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out / "wake.png")


def droop_steps(table, path):
    """First droop of both copies against step size, one colour for each corner."""
    figure, axis = plt.subplots(figsize=(5, 3.5), dpi=100)
    for color, (corner, rows) in zip(("C0", "C1", "C2", "C3"), table.items()):
        steps = [step for step, _ in rows]
        axis.plot(steps, [figures["droop_enabled_mv"] for _, figures in rows], "o-", color=color,
                  label=f"enabled, {corner}")
        axis.plot(steps, [figures["droop_disabled_mv"] for _, figures in rows], "s--", color=color,
                  label=f"disabled, {corner}")
    _finish(figure, axis, "step (mA)", "first droop (mV)", "First droop, extracted core (make droopsteps)", path)


def currents_by_code(table, path):
    """Enabled minus disabled current against trim code, one line for each corner, the picked code marked."""
    figure, axis = plt.subplots(figsize=(5, 3.5), dpi=100)
    codes = list(range(8))
    for color, (corner, figures) in zip(("C0", "C1", "C2", "C3"), table.items()):
        currents = [figures[f"code{code}_ma"] for code in codes]
        axis.plot(codes, currents, "o-", color=color, label=corner)
        picked = int(figures["code"])
        axis.plot([picked], [currents[picked]], "o", color=color, markersize=11, fillstyle="none",
                  label="picked code" if color == "C0" else None)
    axis.axhspan(2.16, 2.64, color="grey", alpha=0.15, label="trimmed limits, 2.16 to 2.64 mA")
    _finish(figure, axis, "trim code", "enabled minus disabled current (mA)", "Extracted core at 1.2 V, 27 C (make currents)", path)


def main(argv):
    netlist = argv[0] if argv else "extracted"
    out = Path("doc")
    out.mkdir(exist_ok=True)
    for draw in (boost, droop, wake):
        draw(netlist, out)


if __name__ == "__main__":
    main(sys.argv[1:])
