"""Production tester model: trims the macro's current in one ngspice session."""

import math
import re
import sys
from pathlib import Path

from coupledecap import session

ROOT = Path(__file__).resolve().parent.parent
TARGET_MA = 2.4
NOMINAL_CODE = 3
CODES = range(8)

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


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"{what} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise ValueError(f"{what} is not finite: {text!r}")
    return value


def current(text, what):
    value = number(text, what)
    if not value > 0:
        raise ValueError(f"{what} must be positive, got {text!r} mA")
    return value


def code_of(text, what):
    if not re.fullmatch(r"\d+", text) or int(text) not in CODES:
        raise ValueError(f"{what} must be a whole number from 0 to 7, got {text!r}")
    return int(text)


def parse(log, swept=CODES):
    """Code, trimmed current and the currents of the swept codes from the session's output."""
    codes = re.findall(r"^code = (.*?)\s*$", log, re.M)
    trimmed = re.findall(r"^trimmed_ma = (.*?)\s*$", log, re.M)
    sweep = re.findall(r"^sweep (\S+) (.*?)\s*$", log, re.M)
    if len(codes) != 1:
        raise ValueError(f"expected one code line, found {len(codes)}")
    if len(trimmed) != 1:
        raise ValueError(f"expected one trimmed_ma line, found {len(trimmed)}")
    code = code_of(codes[0], "the trim code")
    trimmed_ma = current(trimmed[0], "the trimmed current")

    # the sweep in the deck's order, each code once
    found = [code_of(swept_code, "a swept code") for swept_code, _ in sweep]
    if found != list(swept):
        raise ValueError(f"the code sweep gave codes {found}, expected {list(swept)}")
    currents = [current(value, f"the current at code {swept_code}") for swept_code, value in sweep]
    return code, trimmed_ma, currents


def parse_drift(log):
    """The trimmed current at each supply and temperature, keyed (vdd, temp)."""
    found = {}
    for vdd, temp, value in re.findall(r"^drift (\S+) (\S+) (.*?)\s*$", log, re.M):
        point = (number(vdd, "a drift supply"), number(temp, "a drift temperature"))
        if point in found:
            raise ValueError(f"the drift sweep gives {vdd} V, {temp} C twice")
        found[point] = current(value, f"the trimmed current at {vdd} V, {temp} C")
    missing = [point for point in DRIFT_POINTS if point not in found]
    unexpected = [point for point in found if point not in DRIFT_POINTS]
    if missing or unexpected:
        raise ValueError(f"the drift sweep is incomplete: missing (vdd, temp) {missing}, unexpected {unexpected}")
    return found


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv not in ([], ["drift"]):
        raise SystemExit(f"tester: unexpected arguments {argv}; usage: python3 -m coupledecap.tester [drift]")
    drift = argv == ["drift"]

    header, netlist, folder = session.signoff_run("tester")

    deck = folder / "tester.sp"
    codes = [NOMINAL_CODE] if drift else list(CODES)
    deck.write_text(DECK.format(header=header, netlist=netlist, root=ROOT, drift=DRIFT if drift else "",
                                codes=" ".join(str(code) for code in codes)))
    output = session.ngspice(deck, folder, "tester.log", "tester")
    try:
        code, trimmed, sweep = parse(output, codes)
        steps = [] if drift else steps_pct(sweep)
        currents = parse_drift(output) if drift else {}
    except ValueError as error:
        raise SystemExit(f"tester: unreadable ngspice output ({error}); see {folder / 'tester.log'}") from None

    print(f"code = {code}")
    print(f"trimmed_ma = {trimmed:.6g}")
    print(f"untrimmed_ma = {sweep[codes.index(NOMINAL_CODE)]:.6g}")
    if not drift:
        for index, value in enumerate(sweep):
            print(f"code{index}_ma = {value:.6g}")
        print(f"min_step_pct = {min(steps):.6g}")
        print(f"max_step_pct = {max(steps):.6g}")
    if drift:
        for (vdd, temp), value in sorted(currents.items()):
            print(f"drift_{round(vdd * 100)}cv_{'m' if temp < 0 else ''}{abs(temp):g}c_ma = {value:.6g}")
        print(f"drift_least_ma = {min(currents.values()):.6g}")
        print(f"drift_greatest_ma = {max(currents.values()):.6g}")


if __name__ == "__main__":
    sys.exit(main())
