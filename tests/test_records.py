import pytest

from coupledecap import records

LOG = """wake slow_cold: code=6, settle_ns=9.5, out_bias_v=0.223
wake fast_hot_low: the command of bench wake exited with 1: ngspice failed
trim fast_mos_wcs temp=27 vdd=1.2: code=1, trimmed_ma=2.41
row wake, met on the schematic: 9.5 ns (at most 20) at slow_cold
Not a sign-off. Schematic of coupledecap_control; runs in build/records/crossings/spec
"""


def test_summaries_keep_figures_and_failures():
    found = records.summaries(LOG, ["wake", "trim"], ["slow_cold", "fast_hot_low", "fast_mos_wcs"])
    assert found["wake", "slow_cold"] == {"code": 6, "settle_ns": 9.5, "out_bias_v": 0.223}
    assert found["trim", "fast_mos_wcs"]["trimmed_ma"] == pytest.approx(2.41)
    assert "exited with 1" in found["wake", "fast_hot_low"]


def test_crossings_markdown_lists_failures_and_rows():
    text = records.crossings_markdown(LOG)
    assert "| settle_ns | 9.5 |" in text
    assert "- wake at fast_hot_low: the command of bench wake exited with 1" in text
    assert "- wake at fast_mos_wcs: no figures printed" in text
    assert "- wake, met on the schematic: 9.5 ns (at most 20) at slow_cold" in text


def test_values_group_samples_by_corner(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nout_bias_offset,typical sample 1,0.27,V,schematic\n"
                    "out_bias_offset,typical sample 2,0.25,V,schematic\nout_bias_offset,slow sample 1,0.22,V,schematic\n")
    table = records.values(path)
    assert table["out_bias_offset"]["typical"] == [0.27, 0.25]
    assert table["out_bias_offset"]["slow"] == [0.22]


@pytest.mark.parametrize("text", ["row,where,value,unit,netlist\nout_bias_offset,typical,0.27,V\n",
                                  "row,where,value,unit,netlist\nout_bias_offset,typical,high,V,schematic\n",
                                  "row,where,value,unit,netlist\nout_bias_offset,,0.27,V,schematic\n"])
def test_values_refuse_garbled_lines(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(ValueError):
        records.values(path)


def test_spread_in_both_orders():
    for numbers in ([2.0, 3.0, 4.0], [4.0, 3.0, 2.0]):
        count, least, mean, sigma, greatest = records.spread(numbers)
        assert (count, least, mean, greatest) == (3, 2.0, 3.0, 4.0)
        assert sigma == pytest.approx(1.0)


def test_spread_needs_two_samples():
    with pytest.raises(ValueError):
        records.spread([2.4])


def test_unknown_record():
    with pytest.raises(SystemExit):
        records.main(["everything"])
