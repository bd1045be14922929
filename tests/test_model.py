import math
import shutil
import subprocess

import numpy as np
import pytest

from coupledecap import model, session

FREQ = np.logspace(4, math.log10(3e9), 400)


def high_pass(f_corner):
    s = 1j * FREQ / f_corner
    return s / (1 + s)


def low_pass(f_pole):
    return 1 / (1 + 1j * FREQ / f_pole)


def blocks(a=4.0, f_drive=900e6, f_in=0.5e6, af=0.8, go=0.08, cl=20e-12, rs=0.02, ron=0.5, feed=-0.15 - 0.03j,
           other=0.011 - 0.004j):
    """Block responses of a circuit that is exactly the model, as the block benches would see it."""
    w = 2j * math.pi * FREQ
    load = rs + 1 / (w * cl)
    node = go + 1 / load + w * model.WIRE_OUT
    gain = a * high_pass(f_in) * low_pass(f_drive)
    follow = af * go / node
    scale = FREQ / 150e6
    gain = {"frequency": FREQ, "gain": gain, "load_a": load, "load_b": load + ron,
            "supply_other": other.real + 1j * other.imag * scale,
            "drive_supply": 1 - gain,
            "out_supply": (go * (af * (1 - gain) + feed.real + 1j * feed.imag * scale) + 1 / load) / node}
    return gain, {"frequency": FREQ, "follow": follow}, {"frequency": FREQ, "z_out": 1 / node}


# FIT
def test_fit_recovers_the_parameters_of_an_exact_circuit():
    fitted = model.fit(*blocks(), idd_on=2.4e-3, out_bias=0.29)
    assert fitted["a"] == pytest.approx(4.0, rel=1e-3)
    assert fitted["f_drive"] == pytest.approx(900e6, rel=1e-3)
    assert fitted["f_in"] == pytest.approx(0.5e6, rel=2e-2)
    assert fitted["af"] == pytest.approx(0.8, rel=1e-3)
    assert fitted["go"] == pytest.approx(0.08, rel=1e-3)
    assert fitted["cl"] == pytest.approx(20e-12, rel=1e-3)
    assert fitted["rs"] == pytest.approx(0.02, rel=1e-2)
    assert fitted["ron"] == pytest.approx(0.5, rel=1e-3)
    assert fitted["feed_gain"] == pytest.approx(-0.15, rel=1e-3)
    assert fitted["feed_time"] == pytest.approx(-0.03 / (2 * math.pi * 150e6), rel=1e-2)
    assert fitted["g_supply"] == pytest.approx(0.011, rel=1e-3)
    assert fitted["c_supply"] == pytest.approx(-0.004 / (2 * math.pi * 150e6), rel=1e-2)
    assert fitted["idd_on"] == 2.4e-3 and fitted["out_bias"] == 0.29


def test_fit_tells_a_strong_driver_from_a_weak_one():
    strong = model.fit(*blocks(go=0.16), idd_on=2.4e-3, out_bias=0.29)
    weak = model.fit(*blocks(go=0.04), idd_on=2.4e-3, out_bias=0.29)
    assert strong["go"] == pytest.approx(4 * weak["go"], rel=1e-2)


def test_fit_refuses_an_inductive_load():
    gain, follow, output = blocks()
    gain["load_a"] = 0.02 + 2j * math.pi * FREQ * 1e-9
    with pytest.raises(ValueError, match="not capacitive"):
        model.fit(gain, follow, output, idd_on=2.4e-3, out_bias=0.29)


def test_fit_refuses_a_negative_supply_current():
    with pytest.raises(ValueError, match="idd_on"):
        model.fit(*blocks(), idd_on=-1.8e-3, out_bias=0.29)


def test_fit_refuses_a_lead_at_drive():
    gain, follow, output = blocks()
    gain["gain"] = 4.0 * high_pass(0.5e6) / low_pass(900e6)
    with pytest.raises(ValueError, match="not one pole"):
        model.fit(gain, follow, output, idd_on=2.4e-3, out_bias=0.29)


def test_corner_below_finds_a_high_pass_corner():
    assert model.corner_below(FREQ, np.abs(high_pass(2e6)), 1.0, 30e6) == pytest.approx(2e6, rel=1e-2)


def test_corner_below_fails_when_the_response_never_falls():
    with pytest.raises(ValueError, match="does not fall"):
        model.corner_below(FREQ, np.ones_like(FREQ), 1.0, 30e6)


def test_pole_from_phase():
    assert model.pole_from_phase(1 / (1 + 1j * 150e6 / 600e6), 150e6) == pytest.approx(600e6)
    with pytest.raises(ValueError):
        model.pole_from_phase(1 + 0.1j, 150e6)


# FIGURES
def test_error_is_the_same_in_both_orders():
    assert model.error_pct(90.0, 100.0) == pytest.approx(10.0)
    assert model.error_pct(110.0, 100.0) == pytest.approx(10.0)
    assert model.error_pct(100.0, 90.0) == pytest.approx(11.111, rel=1e-4)


def test_error_of_a_macro_whose_port_turned_inductive():
    # a load on the wrong rail leaves the port inductive at 150 MHz; the model is then far off
    assert model.error_pct(88.0, -64.0) == pytest.approx(237.5)


def test_error_refuses_what_it_cannot_divide():
    for macro in (0.0, float("nan")):
        with pytest.raises(ValueError, match="no error"):
            model.error_pct(84.0, macro)


def frames_data(droop_on=0.05, droop_off=0.2):
    """Two frames of a grid that droops by a known depth at each burst's start."""
    t = np.linspace(0, 2 * model.FRAME["frame"], 80001)
    data = {"time": t}
    for grid, depth in (("v(grid1)", droop_on), ("v(grid2)", droop_off)):
        v = np.full_like(t, 1.2)
        for index in range(2):
            start = index * model.FRAME["frame"] + model.FRAME["lead"]
            dip = (t > start) & (t < start + 20e-9)
            v[dip] -= depth * np.sin(np.pi * (t[dip] - start) / 20e-9)
        data[grid] = v
    data["v.xgrid1.vgrid#branch"] = np.full_like(t, -3e-3)
    data["v.xgrid2.vgrid#branch"] = np.full_like(t, -2e-3)
    return data


def test_frame_figures():
    figures = model.frame_figures(frames_data(), vdd=1.2)
    assert figures["frame1_droop_enabled_mv"] == pytest.approx(50, rel=1e-3)
    assert figures["frame2_droop_plain_mv"] == pytest.approx(200, rel=1e-3)
    assert figures["frame1_ripple_enabled_mv"] == pytest.approx(0, abs=1e-9)
    # 3 mA from 1.2 V over a 4 us frame
    assert figures["frame2_energy_enabled_nj"] == pytest.approx(14.4, rel=1e-3)
    assert figures["frame1_energy_plain_nj"] == pytest.approx(9.6, rel=1e-3)


def test_frame_figures_fail_on_a_short_run():
    data = frames_data()
    short = data["time"] < model.FRAME["frame"]
    with pytest.raises(ValueError, match="fewer than ten points"):
        model.frame_figures({name: values[short] for name, values in data.items()}, vdd=1.2)


# COMMAND
def test_main_refuses_a_wrong_argument():
    with pytest.raises(SystemExit, match="usage"):
        model.main(["sweeps"])


def test_main_needs_the_signoff_variables(monkeypatch):
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(key, raising=False)
    with pytest.raises(SystemExit, match="model: .*not set"):
        model.main([])


def test_simulate_fails_without_ngspice(monkeypatch, tmp_path):
    def missing(*args, **kwargs):
        raise FileNotFoundError("ngspice")
    monkeypatch.setattr(subprocess, "run", missing)
    with pytest.raises(SystemExit, match="model: ngspice is not on PATH"):
        model.simulate(tmp_path, "deck", "title\n.end\n")


def test_simulate_fails_on_an_error_line(monkeypatch, tmp_path):
    def erring(*args, **kwargs):
        return subprocess.CompletedProcess(args, 0, "Error: unknown parameter on .tran\n", "")
    monkeypatch.setattr(subprocess, "run", erring)
    with pytest.raises(SystemExit, match="model: ngspice reported a failure"):
        model.simulate(tmp_path, "deck", "title\n.end\n")
    assert "unknown parameter" in (tmp_path / "deck.log").read_text()


def test_echoed_reads_one_number():
    assert session.echoed("x\nfit 3 idd_on = 2.4e-3\n", "fit 3 idd_on") == 2.4e-3
    for text in ("", "fit 3 idd_on = 1\nfit 3 idd_on = 2\n", "fit 3 idd_on = nope\n"):
        with pytest.raises(ValueError):
            session.echoed(text, "fit 3 idd_on")


# THE VERILOG-A MODEL AGAINST ITS EQUATION
def test_verilog_a_model_follows_its_equation(tmp_path):
    for tool in ("openvaf", "ngspice"):
        assert shutil.which(tool), f"{tool} is needed to compile and run the model"
    osdi = tmp_path / "coupledecap.osdi"
    subprocess.run(["openvaf", str(model.ROOT / "models" / "coupledecap.va"), "-o", str(osdi)], check=True,
                   capture_output=True)
    a, f_drive, af, go, cl, rs = 4.0, 900e6, 0.8, 0.08, 20e-12, 0.02
    feed_gain, feed_time, g_supply, c_supply = -0.15, -30e-12, 0.011, -4e-12
    deck = tmp_path / "check.sp"
    deck.write_text(f"""model against its equation
.model fitted coupledecap_va amp_gain={a} drive_pole={f_drive} input_corner=0.5e6 follow_gain={af}
+ out_conductance={go} c_load={cl} r_series={rs} feed_gain={feed_gain} feed_time={feed_time}
+ g_supply={g_supply} c_supply={c_supply}
Vsup vdd 0 dc 1.2 ac 1
Ven en 0 dc 1.2
Nmacro vdd 0 en fitted
.control
pre_osdi {osdi}
set num_threads=1
ac lin 1 150meg 150meg
let y = -i(vsup)
print real(y) imag(y)
.endc
.end
""")
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True)
    values = dict(line.replace(" ", "").split("=") for line in run.stdout.splitlines()
                  if line.replace(" ", "").startswith(("real(y)=", "imag(y)=")))
    y = complex(float(values["real(y)"]), float(values["imag(y)"]))

    # B = (1 - A_f - K + A_f a H_d) g_o / (g_o + Y_L), Y = Y_L B, with the supply's own current beside it
    s = 2j * math.pi * 150e6
    high = 1 - 1 / (1 + s / (2 * math.pi * 0.5e6))
    lag = 1 / (1 + s / (2 * math.pi * f_drive))
    load = rs + 1 / (s * cl)
    feed = feed_gain * high + feed_time * s
    expected = go * (1 - af * high - feed + af * a * high * lag) / (go * load + 1)
    expected += g_supply * high + s * c_supply
    assert y == pytest.approx(expected, rel=1e-3)
