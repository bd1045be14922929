"""Production tester model: trims the macro's current in one ngspice session."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TARGET_MA = 2.4
NOMINAL_CODE = 3

DECK = """CoupleDecap tester model
.include {header}
.include {netlist}
.include {root}/cells/coupledecap.spice

.param ten=5n ton=1
.include {root}/benches/enable_trim.inc
Vsup vdd 0 dc {{vdd}}
Vidd vdd pin 0
Xdut pin 0 en trim0 trim1 trim2 coupledecap

.control
set num_threads=1
.include {root}/benches/trim_search.inc

* every code at 1.2 V and 27 C, for the untrimmed current and the step sizes
alterparam vdd=1.2
alterparam ten=5n
foreach code_text {codes}
  alterparam code=$code_text
  reset
  option temp=27
  tran 0.5n 120n
  meas tran sweep_on avg i(vidd) from=80n to=120n
  let sweep_ma = (abs(sweep_on) - $trim_idle)*1e3
  set sweep_text = "$&sweep_ma"
  echo "sweep $code_text $sweep_text"
end
{drift}.endc
.end
"""

# after the trim at 1.2 V and 27 C, the trimmed part over supply and temperature
DRIFT = """
foreach drift_vdd 1.08 1.2 1.32
  foreach drift_temp -20 27 85
    alterparam vdd=$drift_vdd
    alterparam code=$trim_pick
    alterparam ten=1
    reset
    option temp=$drift_temp
    tran 0.5n 40n
    meas tran drift_off avg i(vidd) from=20n to=40n
    let drift_idle = abs(drift_off)
    set drift_idle_text = "$&drift_idle"
    alterparam ten=5n
    reset
    option temp=$drift_temp
    tran 0.5n 120n
    meas tran drift_on avg i(vidd) from=80n to=120n
    let drift_ma = (abs(drift_on) - $drift_idle_text)*1e3
    set drift_text = "$&drift_ma"
    echo "drift $drift_vdd $drift_temp $drift_text"
  end
end
"""
DRIFT_POINTS = [(vdd, temp) for vdd in (1.08, 1.2, 1.32) for temp in (-20, 27, 85)]


def steps_pct(currents):
    """Each code's step over the one below it, in percent of the lower current."""
    if len(currents) < 2:
        raise ValueError("a step needs at least two codes")
    if any(not current > 0 for current in currents):
        raise ValueError(f"every code's current must be positive, got {currents}")
    return [100.0 * (upper - lower) / lower for lower, upper in zip(currents, currents[1:])]


def parse(log, swept=range(8)):
    """Code, trimmed current and the currents of the swept codes from the session's output."""
    codes = re.findall(r"^code = (\d+)\s*$", log, re.M)
    trimmed = re.findall(r"^trimmed_ma = (\S+)\s*$", log, re.M)
    sweep = re.findall(r"^sweep (\d+) (\S+)\s*$", log, re.M)
    if len(codes) != 1 or len(trimmed) != 1:
        raise ValueError(f"expected one code and one trimmed current, found {len(codes)} and {len(trimmed)}")
    if [int(code) for code, _ in sweep] != list(swept):
        raise ValueError(f"the code sweep is incomplete: {sweep}")
    return int(codes[0]), float(trimmed[0]), [float(value) for _, value in sweep]


def parse_drift(log):
    """The trimmed current at each supply and temperature, keyed (vdd, temp)."""
    found = {(float(vdd), float(temp)): float(value)
             for vdd, temp, value in re.findall(r"^drift (\S+) (\S+) (\S+)\s*$", log, re.M)}
    if sorted(found) != sorted(DRIFT_POINTS):
        raise ValueError(f"the drift sweep is incomplete: {sorted(found)}")
    return found


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv not in ([], ["drift"]):
        raise SystemExit("usage: python3 -m coupledecap.tester [drift]")
    drift = argv == ["drift"]
    try:
        header, netlist, folder = (os.environ[key] for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    except KeyError as missing:
        raise SystemExit(f"tester: {missing} is not set; run it as a signoff command bench")
    deck = Path(folder) / "tester.sp"
    codes = [NOMINAL_CODE] if drift else list(range(8))
    deck.write_text(DECK.format(header=header, netlist=netlist, root=ROOT, drift=DRIFT if drift else "",
                                codes=" ".join(str(code) for code in codes)))
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=1800)
    (Path(folder) / "tester.log").write_text(run.stdout + run.stderr)
    errors = [line for line in (run.stdout + run.stderr).splitlines() if re.match(r"\s*Error", line)]
    if run.returncode != 0 or errors:
        raise SystemExit(f"tester: ngspice failed ({run.returncode}): {errors[:3]}")

    code, trimmed, sweep = parse(run.stdout, codes)
    print(f"code = {code}")
    print(f"trimmed_ma = {trimmed:.6g}")
    print(f"untrimmed_ma = {sweep[codes.index(NOMINAL_CODE)]:.6g}")
    if not drift:
        steps = steps_pct(sweep)
        for index, current in enumerate(sweep):
            print(f"code{index}_ma = {current:.6g}")
        print(f"min_step_pct = {min(steps):.6g}")
        print(f"max_step_pct = {max(steps):.6g}")
    if drift:
        currents = parse_drift(run.stdout)
        for (vdd, temp), current in sorted(currents.items()):
            print(f"drift_{round(vdd * 100)}cv_{'m' if temp < 0 else ''}{abs(temp):g}c_ma = {current:.6g}")
        print(f"drift_least_ma = {min(currents.values()):.6g}")
        print(f"drift_greatest_ma = {max(currents.values()):.6g}")


if __name__ == "__main__":
    sys.exit(main())
