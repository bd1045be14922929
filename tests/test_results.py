import pytest

from coupledecap import results

LOG = """ac typical: trim_meas=1.1e-07..0.0026, code=4, trimmed_ma=2.3207, ceff_150_pf=94.58, ceff_500_pf=-12.5
row ceff_150, met on the schematic: 94.58 pF (at least 40) at typical
"""


def test_summary_figures():
    bench, found = results.figures(LOG)
    assert bench == "ac"
    assert found["ceff_150_pf"] == pytest.approx(94.58)
    assert found["ceff_500_pf"] == pytest.approx(-12.5)
    assert "trim_meas" not in found


def test_summary_takes_the_nominal_line():
    log = "idd typical temp=85: disabled_ua=0.64\nidd typical: disabled_ua=0.14\n"
    assert results.figures(log)[1]["disabled_ua"] == pytest.approx(0.14)
    trim = "trim typical temp=27 vdd=1.2: code=5, trimmed_ma=2.48\ntrim typical mismatch: code=4..5\n"
    assert results.figures(trim)[1]["trimmed_ma"] == pytest.approx(2.48)


def test_summary_missing():
    with pytest.raises(ValueError):
        results.figures("row ceff_150, met\n")


def test_table_flags_missing_figures(tmp_path, capsys):
    for column, value in (("schematic", "94.58"), ("extracted", "88.1")):
        (tmp_path / column).mkdir()
        (tmp_path / column / "ac.log").write_text(LOG.replace("94.58", value))
    assert results.main([str(tmp_path / "schematic"), str(tmp_path / "extracted")]) == 1
    out = capsys.readouterr().out
    assert "| Figure | Schematic | Extracted | Unit | Limit |" in out
    assert "| Effective capacitance at 150 MHz | 94.58 | 88.1 | pF |" in out
    assert "not measured: " in out and "schematic: droop.droop_reduction_pct" in out


VALUES = """row,where,value,unit,netlist
ceff_150,typical,92.77,pF,schematic
ceff_150,fast,84.35,pF,schematic
trimmed_current_mismatch,typical sample 1,2.40,mA,schematic
trimmed_current_mismatch,typical sample 2,2.32,mA,schematic
"""


def test_corner_table():
    table = results.corners(VALUES)
    assert "| ceff_150 | pF | 92.77 |  |  | 84.35 |  |" in table
    assert "| trimmed_current_mismatch | mA |  |  |  |  | 2.32 to 2.4 |" in table


def test_corner_table_refuses_a_garbled_line():
    with pytest.raises(ValueError):
        results.corners(VALUES + "ceff_150,slow\n")
