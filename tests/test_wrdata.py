from pathlib import Path

import numpy as np
import pytest

from scipy import signal

from coupledecap.measure import ceff_from_impedance, ceff_from_ripple, damping_ratio, first_droop, impedance
from coupledecap.wrdata import read_wrdata

CASES = Path(__file__).parent / "cases"

TRAN = (
    " time            v(vdd)          i(vsup)        \n"
    " 0.00000000e+00  1.20000000e+00  0.00000000e+00 \n"
    " 1.00000000e-12  1.19000000e+00 -1.00000000e-03 \n"
    " 3.00000000e-12  1.18000000e+00 -2.00000000e-03 \n"
)


def write(tmp_path, text, name="bench.txt"):
    path = tmp_path / name
    path.write_text(text)
    return path


# TRANSIENT

def test_transient_from_ngspice():
    vectors = read_wrdata(CASES / "rc_tran.txt")
    assert list(vectors) == ["time", "v(vdd)", "v(out)", "i(vsup)"]
    assert all(values.dtype == float and len(values) == 1208 for values in vectors.values())
    assert vectors["time"][1] == 5e-13
    assert vectors["i(vsup)"][1] == -3.14002259e-08
    assert np.all(np.diff(vectors["time"]) > 0)


def test_ripple_capacitance_of_ngspice_transient():
    vectors = read_wrdata(CASES / "rc_tran.txt")
    t, v, i_source = vectors["time"], vectors["v(vdd)"], vectors["i(vsup)"]
    assert ceff_from_ripple(t, v, -i_source, 100e6, 20e-9) == pytest.approx(1e-12, rel=1e-3)
    assert ceff_from_ripple(t, v, i_source, 100e6, 20e-9) < 0


def test_small_transient(tmp_path):
    vectors = read_wrdata(write(tmp_path, TRAN))
    assert list(vectors["time"]) == [0.0, 1e-12, 3e-12]
    assert list(vectors["v(vdd)"]) == [1.2, 1.19, 1.18]
    assert list(vectors["i(vsup)"]) == [0.0, -1e-3, -2e-3]


def test_ring_of_ngspice_load_step():
    vectors = read_wrdata(CASES / "rlc_step.txt")
    t, v = vectors["time"], vectors["v(out)"]
    inductance, resistance, capacitance, load = 2e-9, 80.33e-3, 600e-12, 10e-3
    supply = signal.lti([inductance, resistance], [inductance * capacitance, resistance * capacitance, 1])
    times, response = signal.step(supply, T=np.linspace(0, 20e-9, 20001))
    peak = np.argmax(response)

    depth, t_min = first_droop(t, v, 10e-9)
    assert depth == pytest.approx(load * response[peak], rel=5e-3)
    assert t_min == pytest.approx(10e-9 + times[peak], abs=0.1e-9)
    assert damping_ratio(t, v, 10e-9) == pytest.approx(0.022, abs=0.002)


# AC

def test_ac_from_ngspice():
    vectors = read_wrdata(CASES / "rc_ac.txt")
    assert list(vectors) == ["frequency", "v(vdd)", "v(out)", "i(vsup)", "vdb(out)", "v(vdd) - v(out)"]
    assert vectors["frequency"].dtype == float
    assert vectors["vdb(out)"].dtype == float
    assert vectors["v(out)"].dtype == complex
    assert len(vectors["frequency"]) == 16
    assert vectors["frequency"][1] == 1.58489319e06
    assert vectors["v(out)"][0] == 9.99960523e-01 - 6.28293727e-03j
    assert vectors["i(vsup)"][0] == -3.94768591e-08 - 6.28293727e-06j
    assert vectors["vdb(out)"][0] == -1.71449205e-04


def test_name_with_spaces():
    vectors = read_wrdata(CASES / "rc_ac.txt")
    drop = vectors["v(vdd) - v(out)"]
    assert drop[0] == 3.94768591e-05 + 6.28293727e-03j
    assert vectors["v(vdd)-v(out)"] is drop
    assert vectors["V(VDD)-V(OUT)"] is drop
    assert "v(vdd)-v(out)" in vectors
    assert vectors.get("v(vdd)-v(out)") is drop
    assert "v(vss)" not in vectors
    assert vectors.get("v(vss)") is None
    with pytest.raises(KeyError):
        vectors["v(vss)"]


def test_capacitance_of_ngspice_ac():
    vectors = read_wrdata(CASES / "rc_ac.txt")
    freq = vectors["frequency"]
    z = impedance(vectors["v(vdd)"], -vectors["i(vsup)"])
    assert ceff_from_impedance(freq, z, freq[7]) == pytest.approx(1e-12, rel=1e-6)
    assert z[0].real == pytest.approx(1000.0, rel=1e-6)
    assert ceff_from_impedance(freq, impedance(vectors["v(vdd)"], vectors["i(vsup)"]), freq[7]) < 0


def test_short_names_with_spaces(tmp_path):
    text = (
        " time            v(a) - v(b)     v(c)           \n"
        " 0.00000000e+00  1.00000000e+00  2.00000000e+00 \n"
        " 1.00000000e-09  3.00000000e+00  4.00000000e+00 \n"
    )
    vectors = read_wrdata(write(tmp_path, text))
    assert list(vectors) == ["time", "v(a) - v(b)", "v(c)"]
    assert list(vectors["v(a)-v(b)"]) == [1.0, 3.0]


def test_names_are_lower_case(tmp_path):
    vectors = read_wrdata(write(tmp_path, TRAN.replace("v(vdd)", "V(VDD)")))
    assert "v(vdd)" in list(vectors)


# FAULTS

def test_missing_file(tmp_path):
    with pytest.raises(ValueError, match="nothing.txt: no such file"):
        read_wrdata(tmp_path / "nothing.txt")


@pytest.mark.parametrize("text", ["", "\n  \n"])
def test_empty_file(tmp_path, text):
    with pytest.raises(ValueError, match="bench.txt: empty file"):
        read_wrdata(write(tmp_path, text))


def test_header_without_rows(tmp_path):
    with pytest.raises(ValueError, match="bench.txt:1: header without data rows"):
        read_wrdata(write(tmp_path, TRAN.splitlines()[0] + "\n"))


def test_missing_header(tmp_path):
    with pytest.raises(ValueError, match="bench.txt:1: no header"):
        read_wrdata(write(tmp_path, "".join(TRAN.splitlines(True)[1:])))


@pytest.mark.parametrize(
    "header",
    [
        " time            v(vdd)         \n",
        " time            v(vdd)          i(vsup)         v(out)         \n",
        " time            v(vdd)          i(vsup)         i(vsup)        \n",
    ],
)
def test_header_against_columns(tmp_path, header):
    text = header + "".join(TRAN.splitlines(True)[1:])
    with pytest.raises(ValueError, match="bench.txt:1: header names do not match the 3 data columns"):
        read_wrdata(write(tmp_path, text))


def test_ambiguous_header(tmp_path):
    text = (
        " time            vector_with_long_name vector_with_long_name plus vector_with_long_name\n"
        " 0.00000000e+00  1.00000000e+00  2.00000000e+00 \n"
        " 1.00000000e-09  3.00000000e+00  4.00000000e+00 \n"
    )
    with pytest.raises(ValueError, match="bench.txt:1: header names do not match"):
        read_wrdata(write(tmp_path, text))


def test_text_field(tmp_path):
    lines = TRAN.splitlines(True)
    lines[2] = lines[2].replace("1.19000000e+00", "garbage")
    with pytest.raises(ValueError, match="bench.txt:3: field 'garbage' is not a number"):
        read_wrdata(write(tmp_path, "".join(lines)))


@pytest.mark.parametrize("row", [2, 3])
def test_unequal_rows(tmp_path, row):
    lines = TRAN.splitlines(True)
    lines[row] = lines[row].rstrip() + "  5.00000000e+00\n"
    with pytest.raises(ValueError, match=f"bench.txt:{row + 1}: 4 fields where line 2 has 3"):
        read_wrdata(write(tmp_path, "".join(lines)))


@pytest.mark.parametrize("time", ["0.50000000e-12", "1.00000000e-12"])
def test_scale_must_increase(tmp_path, time):
    text = TRAN.replace("3.00000000e-12", time)
    with pytest.raises(ValueError, match="bench.txt:4: scale 'time' does not increase strictly"):
        read_wrdata(write(tmp_path, text))


def test_file_without_single_scale(tmp_path):
    text = (
        " frequency       v(vdd)          v(vdd)          frequency       i(vsup)         i(vsup)        \n"
        " 1.00000000e+06  1.00000000e+00  0.00000000e+00  1.00000000e+06 -3.94768591e-08 -6.28293727e-06 \n"
        " 1.00000000e+07  1.00000000e+00  0.00000000e+00  1.00000000e+07 -3.93231759e-06 -6.25847783e-05 \n"
    )
    with pytest.raises(ValueError, match=r"bench.txt:1: vector 'frequency' appears twice \(set wr_singlescale\)"):
        read_wrdata(write(tmp_path, text))
