import math

import numpy as np
import pytest

from coupledecap import post, tester
from coupledecap.measure import NoEvent


def write_wrdata(path, columns):
    """A file laid out as ngspice's wrdata writes it with wr_singlescale and wr_vecnames."""
    names, arrays = [], []
    for name, values in columns.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            arrays += [values.real, values.imag]
        else:
            names.append(name)
            arrays.append(values)
    lines = ["".join(f" {name:<15s}" for name in names)]
    lines += ["".join(f"{value: .8e} " for value in row) for row in zip(*arrays)]
    path.write_text("\n".join(lines) + "\n")


def stage(run_folder, bench, columns, bias):
    """A bench's waveform file, and a run log that holds the operating point of `out`."""
    write_wrdata(run_folder / f"{bench}.txt", columns)
    (run_folder / "run.log").write_text(f"out_bias_v = {bias}\n")


@pytest.fixture
def run_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


def figures(capsys):
    found = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        found[name] = float(value)
    return found


# RUN LOG

def test_logged_value_found(run_folder):
    (run_folder / "run.log").write_text("code = 3\nout_bias_v = 0.27\n")
    assert post._logged(run_folder, "out_bias_v") == pytest.approx(0.27)


@pytest.mark.parametrize("text", ["code = 3\n", "out_bias_v = 0.27\nout_bias_v = 0.28\n", "out_bias_v = nothing\n"])
def test_logged_value_missing_twice_or_garbled(run_folder, text):
    (run_folder / "run.log").write_text(text)
    with pytest.raises(ValueError):
        post._logged(run_folder, "out_bias_v")


def test_no_run_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit):
        post.main(["wake"])


def test_unknown_bench(run_folder):
    with pytest.raises(SystemExit):
        post.main(["nobench"])


# REWAKE

def enable_schedule(t, gaps_ns, high):
    """EN rising at 20 ns, then low for each gap with high seconds between, as the wake benches drive it."""
    edges, now = [], 20e-9
    for gap in gaps_ns:
        edges += [now, now + high]
        now += high + gap * 1e-9
    edges.append(now)
    rises, falls = edges[0::2], edges[1::2]
    en = np.zeros_like(t)
    for rise, fall in zip(rises, falls + [t[-1] + 1]):
        en[(t >= rise) & (t < fall)] = 1.2
    return rises, falls, en


REWAKE_SETTLES = (12e-9, 3e-9, 6e-9, 9e-9, 4e-9, 5e-9, 7e-9, 8e-9)


def rewake_waveforms(settles=REWAKE_SETTLES, bias=0.27):
    """EN high 60 ns between the bench's gaps; after each rise out recovers as a tenth of a volt
    decaying with a time constant that makes it enter 20 mV of the bias the given time later."""
    t = np.linspace(0, 1055e-9, 105501)
    rises, falls, en = enable_schedule(t, post.REWAKE_GAPS_NS, 60e-9)
    out = np.full_like(t, bias)
    for rise, fall, settle in zip(rises[1:], falls[1:] + [t[-1] + 1], settles):
        tau = settle / math.log(0.1 / 0.02)
        span = (t >= rise) & (t < fall)
        out[span] = bias - 0.1 * np.exp(-(t[span] - rise) / tau)
    for fall, rise in zip(falls, rises[1:]):
        out[(t >= fall) & (t < rise)] = 0.0
    return {"time": t, "v(en)": en, "v(xdut.xcore.out)": out}


def test_rewake_takes_worst_gap(run_folder, capsys):
    stage(run_folder, "rewake", rewake_waveforms(), bias=0.27)
    post.main(["rewake"])
    found = figures(capsys)
    assert found["settle_after_1_ns"] == pytest.approx(12, abs=0.05)
    assert found["settle_after_5_ns"] == pytest.approx(3, abs=0.05)
    assert found["settle_after_20_ns"] == pytest.approx(9, abs=0.05)
    assert found["settle_after_400_ns"] == pytest.approx(8, abs=0.05)
    assert found["settle_ns"] == pytest.approx(12, abs=0.05)


def test_rewake_worst_in_other_order(run_folder, capsys):
    stage(run_folder, "rewake", rewake_waveforms(settles=REWAKE_SETTLES[::-1]), bias=0.27)
    post.main(["rewake"])
    assert figures(capsys)["settle_ns"] == pytest.approx(12, abs=0.05)


def test_rewake_needs_every_gap(run_folder):
    columns = rewake_waveforms()
    keep = columns["time"] < 300e-9
    stage(run_folder, "rewake", {name: values[keep] for name, values in columns.items()}, bias=0.27)
    with pytest.raises(ValueError):
        post.main(["rewake"])


# GRID WAKE

GRID_SETTLES = (14e-9, 6e-9, 25e-9, 9e-9, 4e-9, 7e-9)
GRID_STEPS = (0.012, 0.030, 0.008, 0.021, 0.016, 0.005)


def grid_waveforms(settles=GRID_SETTLES, steps=GRID_STEPS, bias=0.27, node_level=1.199):
    """EN high 110 ns between the bench's gaps. After each rise out recovers as a tenth of a volt decaying
    to enter 20 mV of the bias the given time later, and the grid node dips by the given step 2 ns later."""
    t = np.linspace(0, 880e-9, 88001)
    rises, falls, en = enable_schedule(t, post.GRID_GAPS_NS, 110e-9)
    out = np.zeros_like(t)
    node = np.full_like(t, node_level)
    for rise, fall, settle, step in zip(rises, falls + [t[-1] + 1], settles, steps):
        tau = settle / math.log(0.1 / 0.02)
        span = (t >= rise) & (t < fall)
        out[span] = bias - 0.1 * np.exp(-(t[span] - rise) / tau)
        node[(t >= rise + 2e-9) & (t < rise + 3e-9)] = node_level - step
    return {"time": t, "v(en)": en, "v(vdd)": node, "v(xdut.xcore.out)": out}


def test_grid_wake_figures(run_folder, capsys):
    stage(run_folder, "grid_wake", grid_waveforms(), bias=0.27)
    post.main(["grid_wake"])
    found = figures(capsys)
    assert found["settle_ns"] == pytest.approx(14, abs=0.05)
    assert found["enable_step_mv"] == pytest.approx(12, abs=0.01)
    assert found["settle_after_1_ns"] == pytest.approx(6, abs=0.05)
    assert found["settle_after_14_ns"] == pytest.approx(25, abs=0.05)
    assert found["settle_after_120_ns"] == pytest.approx(7, abs=0.05)
    assert found["reenable_step_after_1_mv"] == pytest.approx(30, abs=0.01)
    assert found["reenable_step_after_26_mv"] == pytest.approx(16, abs=0.01)
    assert found["rewake_settle_ns"] == pytest.approx(25, abs=0.05)
    assert found["reenable_step_mv"] == pytest.approx(30, abs=0.01)


def test_grid_wake_worst_in_other_order(run_folder, capsys):
    settles = GRID_SETTLES[:1] + GRID_SETTLES[1:][::-1]
    steps = GRID_STEPS[:1] + GRID_STEPS[1:][::-1]
    stage(run_folder, "grid_wake", grid_waveforms(settles, steps), bias=0.27)
    post.main(["grid_wake"])
    found = figures(capsys)
    assert found["rewake_settle_ns"] == pytest.approx(25, abs=0.05)
    assert found["reenable_step_mv"] == pytest.approx(30, abs=0.01)
    assert found["settle_after_1_ns"] == pytest.approx(7, abs=0.05)


def test_grid_wake_needs_every_gap(run_folder):
    columns = grid_waveforms()
    keep = columns["time"] < 500e-9
    stage(run_folder, "grid_wake", {name: values[keep] for name, values in columns.items()}, bias=0.27)
    with pytest.raises(ValueError):
        post.main(["grid_wake"])


def test_grid_wake_without_node(run_folder):
    columns = grid_waveforms()
    del columns["v(vdd)"]
    stage(run_folder, "grid_wake", columns, bias=0.27)
    with pytest.raises(KeyError):
        post.main(["grid_wake"])


# WAKE

def wake_waveforms(t_en=20e-9, tau=3e-9, bias=0.26):
    t = np.linspace(0, 120e-9, 12001)
    en = 1.2 * np.clip((t - t_en) / 0.1e-9 + 0.5, 0, 1)
    wake_b = np.where((t >= t_en + 1e-9) & (t < t_en + 9e-9), 0.0, 1.2)
    wake_b_local = np.where((t >= t_en + 1.2e-9) & (t < t_en + 9.2e-9), 0.0, 1.2)
    wake_late = np.where((t >= t_en + 1.4e-9) & (t < t_en + 9.4e-9), 1.2, 0.0)
    clamp = np.where(t >= t_en + 0.5e-9, 0.0, 1.2)
    start = t_en + 1e-9
    out = np.where(t >= start, bias * (1 - np.exp(-(t - start) / tau)), 0.0)
    tap = np.full_like(t, 0.84)

    # the switches' release charge moves the inputs until 10 ns after EN, then they sit 3 and 1 mV high
    released = t >= t_en + 10e-9
    inp = tap + np.where(released, 0.003, 0.010)
    inn = tap + np.where(released, 0.001, -0.010)
    return {"time": t, "v(en)": en, "v(xdut.xcore.out)": out, "v(xdut.inp)": inp, "v(xdut.inn)": inn,
            "v(xdut.tap)": tap, "v(xdut.wake_b)": wake_b, "v(xdut.clamp)": clamp,
            "v(xdut.xbias.wake_b_local)": wake_b_local, "v(xdut.xbias.wake_late)": wake_late}


def test_wake_figures(run_folder, capsys):
    stage(run_folder, "wake", wake_waveforms(), bias=0.26)
    post.main(["wake"])
    found = figures(capsys)

    # out enters 20 mV of 0.26 V at 3 ns * ln(13) after it starts, 1 ns after EN
    assert found["settle_ns"] == pytest.approx(1 + 3 * math.log(13), abs=0.05)
    assert found["wake_pulse_ns"] == pytest.approx(8, abs=0.05)
    assert found["clamp_delay_ns"] == pytest.approx(0.5, abs=0.05)
    # read 1 ns after wake_late falls, 9.4 ns after EN, so after the release
    assert found["input_read_after_pulse_ns"] == pytest.approx(1.4, abs=0.05)
    assert found["input_cm_error_mv"] == pytest.approx(2, abs=0.01)
    assert found["input_diff_error_mv"] == pytest.approx(2, abs=0.01)
    assert found["input_cm_mv"] == pytest.approx(2, abs=0.01)
    assert found["input_diff_mv"] == pytest.approx(2, abs=0.01)


def test_wake_input_errors_are_magnitudes(run_folder, capsys):
    columns = wake_waveforms()
    columns["v(xdut.inp)"], columns["v(xdut.inn)"] = columns["v(xdut.inn)"] - 0.006, columns["v(xdut.inp)"] - 0.006
    stage(run_folder, "wake", columns, bias=0.26)
    post.main(["wake"])
    found = figures(capsys)
    assert found["input_cm_error_mv"] == pytest.approx(-4, abs=0.01)
    assert found["input_diff_error_mv"] == pytest.approx(-2, abs=0.01)
    assert found["input_cm_mv"] == pytest.approx(4, abs=0.01)
    assert found["input_diff_mv"] == pytest.approx(2, abs=0.01)


def test_wake_pulse_that_never_ends_is_a_bound(run_folder, capsys):
    columns = wake_waveforms()
    columns["v(xdut.wake_b)"] = np.where(columns["time"] >= 21e-9, 0.0, 1.2)
    stage(run_folder, "wake", columns, bias=0.26)
    post.main(["wake"])
    found = figures(capsys)
    # the run ends 100 ns after EN, and no input figure can be read
    assert found["settle_ns"] == pytest.approx(100, abs=0.05)
    assert found["wake_pulse_ns"] == pytest.approx(99, abs=0.05)
    assert "input_cm_mv" not in found and "input_diff_mv" not in found


def test_wake_never_settles(run_folder):
    columns = wake_waveforms()
    columns["v(xdut.xcore.out)"] = columns["v(xdut.xcore.out)"] * 0.8
    stage(run_folder, "wake", columns, bias=0.26)
    with pytest.raises(NoEvent):
        post.main(["wake"])


def test_wake_without_rising_enable(run_folder):
    columns = wake_waveforms()
    columns["v(en)"] = 1.2 - columns["v(en)"]
    stage(run_folder, "wake", columns, bias=0.26)
    with pytest.raises(NoEvent):
        post.main(["wake"])


def test_wake_file_missing(run_folder):
    (run_folder / "run.log").write_text("out_bias_v = 0.26\n")
    with pytest.raises(ValueError):
        post.main(["wake"])


# FUNCTION

def ripple(capacitance, sign=1.0):
    t = np.linspace(0, 220e-9, 44001)
    w = 2 * math.pi * 150e6
    active = t >= 60e-9
    v = 1.2 + np.where(active, 0.02 * np.sin(w * (t - 60e-9)), 0.0)
    i_in = sign * np.where(active, capacitance * 0.02 * w * np.cos(w * (t - 60e-9)), 0.0)
    return {"time": t, "v(pin)": v, "i(vidd)": i_in}


@pytest.mark.parametrize("capacitance", [40e-12, 80e-12])
def test_function_capacitance(run_folder, capsys, capacitance):
    write_wrdata(run_folder / "function.txt", ripple(capacitance))
    post.main(["function"])
    assert figures(capsys)["ceff_pf"] == pytest.approx(capacitance * 1e12, rel=0.01)


def test_function_swapped_current_is_no_capacitor(run_folder, capsys):
    write_wrdata(run_folder / "function.txt", ripple(60e-12, sign=-1.0))
    post.main(["function"])
    assert figures(capsys)["ceff_pf"] < 0


# DRIVER

def single_pole_loop(dc_gain, pole_hz, second_pole_hz):
    freq = np.logspace(5, 10, 201)
    s = 1j * freq
    return freq, dc_gain / ((1 + s / pole_hz) * (1 + s / second_pole_hz))


@pytest.mark.parametrize("weak", [0, 7])
def test_driver_picks_the_worst_code(run_folder, capsys, weak):
    for code in range(8):
        second = 300e6 if code == weak else 3e9
        freq, loop = single_pole_loop(30, 10e6, second)
        write_wrdata(run_folder / f"loop_{code}", {"frequency": freq, "loop": loop})
    post.main(["driver"])
    found = figures(capsys)
    assert found["worst_code"] == weak
    assert found["phase_margin_deg"] == pytest.approx(min(found[f"phase_margin_code{code}_deg"] for code in range(8)))
    assert found["phase_margin_deg"] < found[f"phase_margin_code{7 - weak}_deg"] - 10


def test_driver_missing_code(run_folder):
    for code in range(7):
        freq, loop = single_pole_loop(30, 10e6, 3e9)
        write_wrdata(run_folder / f"loop_{code}", {"frequency": freq, "loop": loop})
    with pytest.raises(ValueError):
        post.main(["driver"])


# TESTER

def test_steps_of_an_even_trim():
    currents = [2.0 * (8 + code) / 11 for code in range(8)]
    steps = tester.steps_pct(currents)
    assert steps[0] == pytest.approx(12.5)
    assert steps[-1] == pytest.approx(100 / 14)


@pytest.mark.parametrize("currents", [[1.0, 1.1, 1.05, 1.2], [1.0, 0.9, 1.1, 1.2]])
def test_a_non_monotonic_step_is_negative(currents):
    assert min(tester.steps_pct(currents)) < 0


@pytest.mark.parametrize("currents", [[], [1.0], [1.0, 0.0, 1.2], [1.0, float("nan")]])
def test_steps_refuse_bad_currents(currents):
    with pytest.raises(ValueError):
        tester.steps_pct(currents)


SESSION = "code = 3\ntrimmed_ma = 2.41\n" + "".join(f"sweep {code} {2.0 + 0.2 * code}\n" for code in range(8))


def test_parse_session():
    code, trimmed, sweep = tester.parse(SESSION)
    assert (code, trimmed) == (3, pytest.approx(2.41))
    assert sweep[7] == pytest.approx(3.4)


@pytest.mark.parametrize("log", [SESSION.replace("code = 3\n", ""), SESSION.replace("sweep 5 3.0\n", ""),
                                 SESSION + "code = 4\n", SESSION.replace("trimmed_ma = 2.41", "trimmed_ma = lots")])
def test_parse_refuses_incomplete_sessions(log):
    with pytest.raises(ValueError):
        tester.parse(log)


DRIFT_LOG = "".join(f"drift {vdd:g} {temp:g} {2.3 + 0.1 * vdd + 0.001 * temp}\n" for vdd, temp in tester.DRIFT_POINTS)


def test_parse_drift():
    currents = tester.parse_drift(DRIFT_LOG)
    assert currents[(1.08, -20.0)] == pytest.approx(2.3 + 0.108 - 0.02)
    assert currents[(1.32, 85.0)] == pytest.approx(2.3 + 0.132 + 0.085)


@pytest.mark.parametrize("log", [DRIFT_LOG.replace("drift 1.2 27", "drift 1.2 28"), DRIFT_LOG.splitlines(True)[0] * 9,
                                 "\n".join(DRIFT_LOG.splitlines()[1:])])
def test_parse_drift_refuses_incomplete_sweeps(log):
    with pytest.raises(ValueError):
        tester.parse_drift(log)


def test_tester_refuses_unknown_mode():
    with pytest.raises(SystemExit):
        tester.main(["sideways"])


def test_parse_session_of_one_code():
    log = "code = 4\ntrimmed_ma = 2.38\nsweep 3 2.2\n"
    code, trimmed, sweep = tester.parse(log, [3])
    assert (code, trimmed, sweep) == (4, pytest.approx(2.38), [pytest.approx(2.2)])
    with pytest.raises(ValueError):
        tester.parse(log)
