import math

import numpy as np
import pytest

from coupledecap import refloop
from test_post import figures, write_wrdata

CELL = """.subckt coupledecap_bias VDD VSS en en_b wake_b inp inn tap nbias pbias
XMn1 g x VSS VSS sg13_lv_nmos w=8u l=2u ng=2 ; sense device
XMn2 cell_p g x VSS sg13_lv_nmos w=10u l=0.3u ng=2 ; follower
XCg g VSS cap_cmim w=7u l=7u
.ends
"""

NETLIST = ".subckt other a b\nR1 a b 1k\n.ends\n" + CELL


def device(text, name):
    lines = [line for line in text.splitlines() if line.split() and line.split()[0] == name]
    assert len(lines) == 1, name
    return line_tokens(lines[0])


def line_tokens(line):
    return line.partition(";")[0].split()


# BROKEN CELL

def test_broken_cell_moves_only_the_follower_gate():
    broken = refloop.broken_cell(refloop.subcircuit(NETLIST, "coupledecap_bias"))
    assert broken.splitlines()[0].split() == [".subckt", "reference_loop_break", "VDD", "VSS", "en", "en_b", "wake_b",
                                              "inp", "inn", "tap", "nbias", "pbias", "g", "g_break"]
    assert device(broken, "XMn2") == ["XMn2", "cell_p", "g_break", "x", "VSS", "sg13_lv_nmos", "w=10u", "l=0.3u", "ng=2"]
    assert device(broken, "XMn1") == ["XMn1", "g", "x", "VSS", "VSS", "sg13_lv_nmos", "w=8u", "l=2u", "ng=2"]
    assert device(broken, "XCg")[1] == "g"


def test_broken_cell_loads_g_with_a_copy_of_the_follower():
    broken = refloop.broken_cell(refloop.subcircuit(NETLIST, "coupledecap_bias"))
    load = device(broken, "XMn2_load")
    assert load[2] == "g" and load[4] == "VSS" and load[5:] == ["sg13_lv_nmos", "w=10u", "l=0.3u", "ng=2"]
    # the copy's drain and source follow the follower's own drain (cell_p) and source (x)
    assert device(broken, "Ecopy_drain") == ["Ecopy_drain", load[1], "0", "cell_p", "0", "1"]
    assert device(broken, "Ecopy_source") == ["Ecopy_source", load[3], "0", "x", "0", "1"]


@pytest.mark.parametrize("text", [
    CELL.replace("XMn2 cell_p g x", "XMn2 cell_p x g"),
    CELL.replace("XMn2 ", "XMn3 "),
    CELL.replace("XCg g VSS", "XMn2 cell_p g x VSS sg13_lv_nmos\nXCg g VSS"),
    CELL.replace("XMn2 cell_p g x VSS sg13_lv_nmos w=10u l=0.3u ng=2", "XMn2 cell_p g x VSS"),
    CELL.replace("pbias\n", "pbias g\n", 1),
])
def test_broken_cell_refuses_an_unexpected_cell(text):
    with pytest.raises(ValueError):
        refloop.broken_cell(refloop.subcircuit(text, "coupledecap_bias"))


@pytest.mark.parametrize("text", [".subckt other a b\n.ends\n", NETLIST + CELL])
def test_subcircuit_missing_or_twice(text):
    with pytest.raises(ValueError):
        refloop.subcircuit(text, "coupledecap_bias")


# MARGIN

def two_pole(freq, gain, poles):
    s = 1j * freq
    loop = np.full_like(s, gain)
    for pole in poles:
        loop = loop / (1 + s / pole)
    return loop


def expected(gain, poles):
    """Crossover and phase margin of the two-pole loop, solved in closed form."""
    a, b = (1 / pole ** 2 for pole in poles)
    # |T|^2 = 1 is (1 + a f^2)(1 + b f^2) = gain^2, a quadratic in f^2
    f_cross = math.sqrt((-(a + b) + math.sqrt((a + b) ** 2 - 4 * a * b * (1 - gain ** 2))) / (2 * a * b))
    return 180 - sum(math.degrees(math.atan(f_cross / pole)) for pole in poles), f_cross


FREQ = np.logspace(5, 10, 801)


@pytest.mark.parametrize("gain, poles", [(16.0, (8e6, 150e6)), (32.0, (8e6, 150e6)), (16.0, (8e6, 300e6))])
def test_margin_of_a_known_loop(gain, poles):
    pm, f_cross_mhz, dc_db = refloop.margin(FREQ, two_pole(FREQ, gain, poles))
    pm_expected, f_expected = expected(gain, poles)
    assert pm == pytest.approx(pm_expected, abs=0.2)
    assert f_cross_mhz == pytest.approx(f_expected / 1e6, rel=0.01)
    assert dc_db == pytest.approx(20 * math.log10(gain), abs=0.01)


def test_margin_of_positive_feedback_is_not_a_margin():
    pm, _, _ = refloop.margin(FREQ, -two_pole(FREQ, 16.0, (8e6, 150e6)))
    assert abs(pm - expected(16.0, (8e6, 150e6))[0]) == pytest.approx(180, abs=0.5)


# THE BENCH

@pytest.fixture
def signoff_run(tmp_path, monkeypatch):
    header, netlist = tmp_path / "header.spice", tmp_path / "netlist.spice"
    header.write_text("* corner\n")
    netlist.write_text(NETLIST)
    for key, value in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist), ("SIGNOFF_DIR", tmp_path)):
        monkeypatch.setenv(key, str(value))
    return tmp_path


def fake_ngspice(monkeypatch, x_v, loop_file):
    def run(deck, folder, log, who):
        assert "reference_loop_break" in deck.read_text()
        if loop_file is not None:
            loop_file(folder / "loop.txt")
        return f"reference_x_v = {x_v}\n"
    monkeypatch.setattr(refloop.session, "ngspice", run)


def known_loop(path):
    write_wrdata(path, {"frequency": FREQ, "loop": two_pole(FREQ, 16.0, (8e6, 150e6))})


def test_bench_prints_the_margin(signoff_run, monkeypatch, capsys):
    fake_ngspice(monkeypatch, 0.33, known_loop)
    refloop.main([])
    found = figures(capsys)
    pm_expected, f_expected = expected(16.0, (8e6, 150e6))
    assert found["phase_margin_deg"] == pytest.approx(pm_expected, abs=0.2)
    assert found["crossover_mhz"] == pytest.approx(f_expected / 1e6, rel=0.01)
    assert found["reference_x_v"] == pytest.approx(0.33)


@pytest.mark.parametrize("x_v, loop_file", [
    (0.02, known_loop),
    (0.33, None),
    (0.33, lambda path: path.write_text("frequency loop\n1e5 garbled\n")),
    (0.33, lambda path: write_wrdata(path, {"frequency": FREQ, "loop": two_pole(FREQ, 0.5, (8e6, 150e6))})),
])
def test_bench_fails_on_a_dead_cell_or_a_bad_result(signoff_run, monkeypatch, x_v, loop_file):
    fake_ngspice(monkeypatch, x_v, loop_file)
    with pytest.raises(SystemExit):
        refloop.main([])


def test_bench_fails_without_the_cell(signoff_run, monkeypatch):
    (signoff_run / "netlist.spice").write_text(".subckt other a b\n.ends\n")
    fake_ngspice(monkeypatch, 0.33, known_loop)
    with pytest.raises(SystemExit):
        refloop.main([])


def test_bench_outside_signoff(monkeypatch):
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(key, raising=False)
    with pytest.raises(SystemExit):
        refloop.main([])
