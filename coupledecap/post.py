"""Turn a bench's ngspice output in $SIGNOFF_DIR into 'name = number' figures."""

import os
import re
import sys
from pathlib import Path

import numpy as np

from coupledecap import measure, session
from coupledecap.wrdata import read_wrdata


def _folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("post: SIGNOFF_DIR is not set, so there is no run folder to read")
    return Path(folder)


def _logged(folder, name):
    """The one value that the deck echoed as 'name = number' into run.log."""
    return session.echoed((folder / "run.log").read_text(errors="replace"), name)


def _show(name, value):
    print(f"{name} = {value:.6g}")


def ac(folder):
    data = read_wrdata(folder / "ac.txt")
    freq, v, i_port, v_out = data["frequency"], data["v(vdd)"], data["i_port"], data["v(xdut.xcore.out)"]
    z = measure.impedance(v, i_port)
    _show("ceff_150_pf", measure.ceff_from_impedance(freq, z, 150e6) * 1e12)
    _show("ceff_500_pf", measure.ceff_from_impedance(freq, z, 500e6) * 1e12)
    _show("ceff_30_pf", measure.ceff_from_impedance(freq, z, 30e6) * 1e12)
    _show("port_current_150_ma", abs(measure.response_at(freq, i_port, 150e6)) * 1e3)

    # B, the voltage across the load over the supply's
    boost = measure.response_at(freq, (v - v_out) / v, 150e6)
    _show("boost_150", abs(boost))
    _show("boost_150_lag_deg", -np.degrees(np.angle(boost)))

    # passivity over the whole sweep, and where the port stops looking capacitive
    conductance, f_least = measure.least_conductance(freq, z)
    _show("port_conductance_ms", conductance * 1e3)
    _show("port_conductance_least_mhz", f_least / 1e6)
    try:
        _show("port_inductive_mhz", measure.first_inductive(freq, z) / 1e6)
    except measure.NoEvent:
        _show("port_inductive_above_mhz", freq[-1] / 1e6)


def droop(folder):
    data = read_wrdata(folder / "droop.txt")
    t, on, off, en = data["time"], data["v(vdd)"], data["v(grid2)"], data["v(en)"]
    t_step = 150e-9
    t_fall = measure.crossing_time(t, en, 0.5 * en.max(), edge="fall", after=t_step)
    ring = t < t_fall
    depth_on, _ = measure.first_droop(t[ring], on[ring], t_step)
    depth_off, _ = measure.first_droop(t[ring], off[ring], t_step)
    _show("droop_enabled_mv", depth_on * 1e3)
    _show("droop_disabled_mv", depth_off * 1e3)
    _show("droop_reduction_pct", measure.reduction_pct(depth_off, depth_on))
    _show("damping_ratio", measure.damping_ratio(t[ring], on[ring], t_step))
    _show("damping_ratio_disabled", measure.damping_ratio(t[ring], off[ring], t_step))

    # the macro's own enable, from EN rising to the step
    t_rise = measure.crossing_time(t, en, 0.5 * en.max(), edge="rise")
    quiet = (t > t_rise - 4e-9) & (t < t_rise)
    woken = (t >= t_rise) & (t < t_step)
    if not quiet.any():
        raise ValueError("no samples before EN rises")
    _show("enable_step_mv", np.max(np.abs(on[woken] - np.mean(on[quiet]))) * 1e3)

    # level just before EN falls, then the largest excursion after it
    before = (t > t_fall - 40e-9) & (t < t_fall)
    after = t >= t_fall
    level = np.mean(on[before])
    _show("disable_step_mv", np.max(np.abs(on[after] - level)) * 1e3)


def wake(folder):
    data = read_wrdata(folder / "wake.txt")
    t, en, out = data["time"], data["v(en)"], data["v(xdut.xcore.out)"]
    inp, inn, tap = data["v(xdut.inp)"], data["v(xdut.inn)"], data["v(xdut.tap)"]
    wake_b, clamp = data["v(xdut.wake_b)"], data["v(xdut.clamp)"]
    half = 0.5 * en.max()
    bias = _logged(folder, "out_bias_v")

    t_en = measure.crossing_time(t, en, half, edge="rise")
    t_pulse = measure.crossing_time(t, wake_b, half, edge="fall", after=t_en - 1e-9)
    t_clamp = measure.crossing_time(t, clamp, half, edge="fall", after=t_en - 1e-9)
    _show("clamp_delay_ns", (t_clamp - t_en) * 1e9)

    # a pulse that never ends leaves the wake legs on and the macro short of its enabled state, so the
    # run's length is printed as a bound, and no input figure, since there is no end to read them after
    try:
        t_end = measure.crossing_time(t, wake_b, half, edge="rise", after=t_pulse)
    except measure.NoEvent:
        print("the wake pulse did not end inside the run; settle_ns and wake_pulse_ns are lower bounds",
              file=sys.stderr)
        _show("settle_ns", (t[-1] - t_en) * 1e9)
        _show("wake_pulse_ns", (t[-1] - t_pulse) * 1e9)
        return
    _show("settle_ns", measure.settle_time(t, out, t_en, bias, 0.02) * 1e9)
    _show("wake_pulse_ns", (t_end - t_pulse) * 1e9)

    # inputs against the tap's enabled level, 1 ns after the input switches and their dummies have
    # all moved: the PMOS switches open as wake_b_local rises, the dummies close as wake_late falls
    supply = en.max()
    t_open = measure.crossing_time(t, data["v(xdut.xbias.wake_b_local)"], 0.9 * supply, edge="rise", after=t_end - 1e-9)
    t_dummy = measure.crossing_time(t, data["v(xdut.xbias.wake_late)"], 0.1 * supply, edge="fall", after=t_end - 1e-9)
    t_read = max(t_open, t_dummy) + 1e-9
    tap_final = tap[-1]
    at_read = lambda x: float(np.interp(t_read, t, x))
    common = 0.5 * (at_read(inp) + at_read(inn)) - tap_final
    differential = at_read(inp) - at_read(inn)
    _show("input_read_after_pulse_ns", (t_read - t_end) * 1e9)
    _show("input_cm_error_mv", common * 1e3)
    _show("input_diff_error_mv", differential * 1e3)
    _show("input_cm_mv", abs(common) * 1e3)
    _show("input_diff_mv", abs(differential) * 1e3)


def _enable_edges(t, en, gaps_ns):
    """Rising and falling EN crossings of a bench that drops EN once for each of its gaps."""
    half = 0.5 * en.max()
    rises = measure.crossing_times(t, en, half, edge="rise")
    falls = measure.crossing_times(t, en, half, edge="fall")
    if len(rises) != len(gaps_ns) + 1 or len(falls) != len(gaps_ns):
        raise ValueError(f"expected {len(gaps_ns) + 1} rising and {len(gaps_ns)} falling EN edges, "
                         f"found {len(rises)} and {len(falls)}")
    return rises, falls


# the EN low gaps of benches/rewake.sp, in its order
REWAKE_GAPS_NS = (1, 5, 15, 20, 25, 30, 35, 400)


def rewake(folder):
    data = read_wrdata(folder / "rewake.txt")
    t, en, out = data["time"], data["v(en)"], data["v(xdut.xcore.out)"]
    bias = _logged(folder, "out_bias_v")

    # every rising EN after the first, each judged until EN falls again or the run ends
    rises, falls = _enable_edges(t, en, REWAKE_GAPS_NS)
    settles = []
    for gap_ns, t_rise, t_stop in zip(REWAKE_GAPS_NS, rises[1:], list(falls[1:]) + [t[-1]]):
        window = t <= t_stop
        settle = measure.settle_time(t[window], out[window], t_rise, bias, 0.02) * 1e9
        settles.append(settle)
        _show(f"settle_after_{gap_ns}_ns", settle)
    _show("settle_ns", measure.worst(settles, "max"))


# the EN low gaps of benches/grid_wake.sp, in its order
GRID_GAPS_NS = (1, 14, 20, 26, 120)


def grid_wake(folder):
    data = read_wrdata(folder / "grid_wake.txt")
    t, en, node, out = data["time"], data["v(en)"], data["v(vdd)"], data["v(xdut.xcore.out)"]
    bias = _logged(folder, "out_bias_v")
    rises, falls = _enable_edges(t, en, GRID_GAPS_NS)
    stops = list(falls) + [t[-1]]

    # wake from the disabled state, with the grid node's step against its level just before EN rises
    window = t <= stops[0]
    _show("settle_ns", measure.settle_time(t[window], out[window], rises[0], bias, 0.02) * 1e9)
    quiet = (t > rises[0] - 4e-9) & (t < rises[0])
    woken = (t >= rises[0]) & window
    if not quiet.any():
        raise ValueError("no samples before EN rises")
    _show("enable_step_mv", np.max(np.abs(node[woken] - np.mean(node[quiet]))) * 1e3)

    # each re-wake until EN falls again or the run ends; its step is taken against the enabled level
    # before the EN low, since a short low leaves the node still moving when EN rises
    settles, steps = [], []
    for gap_ns, t_fall, t_rise, t_stop in zip(GRID_GAPS_NS, falls, rises[1:], stops[1:]):
        window = t <= t_stop
        settle = measure.settle_time(t[window], out[window], t_rise, bias, 0.02) * 1e9
        before = (t > t_fall - 20e-9) & (t < t_fall)
        level = np.mean(node[before])
        step = np.max(np.abs(node[(t >= t_rise) & window] - level)) * 1e3
        settles.append(settle)
        steps.append(step)
        _show(f"settle_after_{gap_ns}_ns", settle)
        _show(f"reenable_step_after_{gap_ns}_mv", step)
    _show("rewake_settle_ns", measure.worst(settles, "max"))
    _show("reenable_step_mv", measure.worst(steps, "max"))


def startup(folder):
    data = read_wrdata(folder / "startup.txt")
    t, out = data["time"], data["v(xdut.xcore.out)"]
    bias = _logged(folder, "out_bias_v")
    _show("settle_us", measure.settle_time(t, out, 0.0, bias, 0.02) * 1e6)


def function(folder):
    data = read_wrdata(folder / "function.txt")
    t, v, i_in = data["time"], data["v(pin)"], data["i(vidd)"]
    _show("ceff_pf", measure.ceff_from_ripple(t, v, i_in, 150e6, 100e-9) * 1e12)


def driver(folder):
    margins = []
    for code in range(8):
        data = read_wrdata(folder / f"loop_{code}")
        pm, f_cross = measure.phase_margin(data["frequency"], data["loop"])
        margins.append((pm, f_cross, code))
        _show(f"phase_margin_code{code}_deg", pm)
    pm, f_cross, code = min(margins)
    _show("phase_margin_deg", pm)
    _show("crossover_mhz", f_cross / 1e6)
    _show("worst_code", code)


BENCHES = {"ac": ac, "rewake": rewake, "grid_wake": grid_wake, "droop": droop, "wake": wake, "startup": startup, "function": function, "driver": driver}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        raise SystemExit(f"usage: python3 -m coupledecap.post {{{'|'.join(BENCHES)}}}")
    BENCHES[argv[0]](_folder())


if __name__ == "__main__":
    main()
