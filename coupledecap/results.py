"""The table of typical-corner figures from the logs of 'signoff sim'."""

import re
import sys
from pathlib import Path

# (bench, figure, what, unit, limit)
TABLE = [
    ("ac", "ceff_150_pf", "Effective capacitance at 150 MHz", "pF", "at least 40"),
    ("ac", "ceff_500_pf", "Effective capacitance at 500 MHz", "pF", "at least 30 (stretch)"),
    ("ac", "port_conductance_ms", "Least port conductance, 1 kHz to 10 GHz", "mS", "above 0 (project row)"),
    ("function", "ceff_pf", "Effective capacitance from a 150 MHz ripple, after wake", "pF", "at least 40"),
    ("resonance", "peak_reduction_db", "Peak grid impedance reduction", "dB", "at least 6"),
    ("resonance", "peak_enabled_ohm", "Peak grid impedance, enabled", "ohm", ""),
    ("resonance", "peak_disabled_ohm", "Peak grid impedance, disabled", "ohm", ""),
    ("droop", "droop_reduction_pct", "First droop reduction, 4 mA step", "%", "at least 8"),
    ("droop", "damping_ratio", "Damping ratio of the grid ring, enabled", "", "at least 0.03"),
    ("droop", "damping_ratio_disabled", "Damping ratio of the grid ring, disabled", "", ""),
    ("droop", "enable_step_mv", "Supply step when EN rises", "mV", "at most 17 (project row)"),
    ("droop", "disable_step_mv", "Supply step when EN falls", "mV", "at most 17 (project row)"),
    ("driver", "phase_margin_deg", "Driver loop phase margin, worst code", "deg", "at least 45"),
    ("driver", "crossover_mhz", "Driver loop crossover at that code", "MHz", ""),
    ("wake", "settle_ns", "Wake time, EN to out within 20 mV", "ns", "at most 20"),
    ("wake", "out_bias_v", "Output bias", "V", ""),
    ("wake", "input_cm_mv", "Inputs' common-mode error after the wake pulse", "mV", "at most 5 (project row)"),
    ("wake", "input_diff_mv", "Inputs' differential error after the wake pulse", "mV", "at most 2 (project row)"),
    ("rewake", "settle_ns", "Wake after an EN low of 1 to 400 ns, worst", "ns", "at most 20 (project row)"),
    ("idd", "disabled_ua", "Disabled supply current", "uA", "at most 5 (fast, 85 C)"),
    ("idd", "max_code_ma", "Enabled supply current at code 7", "mA", "at most 5"),
    ("trim", "trimmed_ma", "Trimmed current, enabled minus disabled", "mA", "2.16 to 2.64"),
    ("trim", "code", "Trim code found", "", ""),
    ("trim", "untrimmed_ma", "Current at code 3", "mA", ""),
    ("trim", "min_step_pct", "Smallest trim step", "%", "at least 1 (project row)"),
    ("startup", "settle_us", "Start-up on a 1 us ramp with EN high", "us", "at most 10"),
    ("amplifier", "a_pair", "Gain a at 30 MHz, pair term", "", ""),
    ("amplifier", "a_tail", "Gain a at 30 MHz, tail term", "", ""),
    ("amplifier", "a_total", "Gain a at 30 MHz, code 3", "", "at least 2.6 (project row)"),
    ("model", "model_ceff_pf", "Model's effective capacitance at 150 MHz", "pF", ""),
    ("model", "ceff_error_pct", "Model against the macro at 150 MHz", "%", "at most 15"),
]

# the nominal point; a bench whose rows all name 1.2 V and 27 C prints it with those settings
SUMMARY = re.compile(r"^(\w+) typical(?: temp=27 vdd=1\.2)?: (.*)$", re.M)


def figures(text):
    """name -> value from the summary line that 'signoff sim' prints for a bench at typical."""
    match = SUMMARY.search(text)
    if not match:
        raise ValueError("no summary line 'BENCH typical: ...' in the log")
    found = {}
    for name, value in re.findall(r"(\w+)=([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)(?=,|$)", match[2]):
        found[name] = float(value)
    return match[1], found


CORNERS = ["typical", "slow", "slow_cold", "fast"]


def corners(text):
    """A row-by-corner table from the values.csv of a 'signoff run'; other points go in a last column."""
    table, units, others = {}, {}, {}
    for line in text.strip().splitlines()[1:]:
        fields = line.split(",")
        if len(fields) != 5:
            raise ValueError(f"values.csv line {line!r} does not have five fields")
        row, where, value, unit, _ = fields
        units[row] = unit
        value = float(value)
        if where in CORNERS:
            table.setdefault(row, {})[where] = value
        else:
            kept = others.setdefault(row, [])
            kept.append(value)
            table.setdefault(row, {})
    lines = ["| Row | Unit | " + " | ".join(CORNERS) + " | other points (least to greatest) |",
             "|---|---|" + "---|" * len(CORNERS) + "---|"]
    for row, values in table.items():
        shown = [f"{values[corner]:.4g}" if corner in values else "" for corner in CORNERS]
        spread = others.get(row, [])
        extra = f"{min(spread):.4g} to {max(spread):.4g}" if len(spread) > 1 else (f"{spread[0]:.4g}" if spread else "")
        lines.append(f"| {row} | {units[row]} | " + " | ".join(shown) + f" | {extra} |")
    return "\n".join(lines)


def main(folders):
    """The typical table, one column for each folder of 'signoff sim' logs (BENCH.log)."""
    columns = []
    for folder in folders:
        benches = {}
        for bench in sorted({bench for bench, *_ in TABLE}):
            path = Path(folder) / f"{bench}.log"
            if path.is_file():
                benches[bench] = figures(path.read_text(errors="replace"))[1]
        columns.append((Path(folder).name, benches))
    print("| Figure | " + " | ".join(name.capitalize() for name, _ in columns) + " | Unit | Limit |")
    print("|---|" + "---|" * len(columns) + "---|---|")
    missing = []
    for bench, name, what, unit, limit in TABLE:
        shown = []
        for column, benches in columns:
            value = benches.get(bench, {}).get(name)
            if value is None:
                missing.append(f"{column}: {bench}.{name}")
                shown.append("not measured")
            else:
                shown.append(f"{value:.4g}")
        print(f"| {what} | " + " | ".join(shown) + f" | {unit} | {limit} |")
    if missing:
        print(f"not measured: {', '.join(missing)}")
        return 1
    return 0


if __name__ == "__main__":
    if sys.argv[1:2] == ["--corners"]:
        print(corners(Path(sys.argv[2]).read_text()))
        sys.exit(0)
    sys.exit(main(sys.argv[1:]))
