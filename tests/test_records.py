import pytest

from coupledecap import records

LOG = """wake slow_cold: code=6, settle_ns=9.5, out_bias_v=0.223
wake fast_hot_low: the command of bench wake exited with 1: ngspice failed
trim fast_mos_wcs temp=27 vdd=1.2: code=1, trimmed_ma=2.41
row wake, met on the schematic: 9.5 ns (at most 20) at slow_cold
Not a sign-off. Schematic of coupledecap_control; runs in build/records/crossings/spec
"""


def test_summaries_keep_each_line():
    found = records.summaries(LOG, ["wake", "trim"], ["slow_cold", "fast_hot_low", "fast_mos_wcs"])
    assert found["wake", "slow_cold"].startswith("code=6")
    assert found["trim", "fast_mos_wcs"].startswith("code=1")
    assert "exited with 1" in found["wake", "fast_hot_low"]


def test_printed_figures_from_every_log(tmp_path):
    (tmp_path / "run.log").write_text("code = 6\nk_inp               =  9.28e-01 from= 1e-09\nout_bias_v = 0.223\n")
    (tmp_path / "post.log").write_text("settle_ns = 9.5\nsettle_ns = 9.7\nnoise\n")
    found = records.printed(tmp_path)
    assert found == {"code": [6.0], "k_inp": [0.928], "out_bias_v": [0.223], "settle_ns": [9.5, 9.7]}


def test_nominal_folder_skips_samples_and_longer_names(tmp_path):
    for name in ("slow_cold", "slow_cold_sample_1", "slow_temp_27_vdd_1.2", "fast_hot_low"):
        (tmp_path / name).mkdir()
    assert records.nominal_folder(tmp_path, "slow_cold").name == "slow_cold"
    assert records.nominal_folder(tmp_path, "slow").name == "slow_temp_27_vdd_1.2"
    assert records.nominal_folder(tmp_path, "fast") is None


def test_crossings_markdown_lists_failures_and_rows(tmp_path):
    folder = tmp_path / "wake" / "slow_cold"
    folder.mkdir(parents=True)
    (folder / "post.log").write_text("settle_ns = 9.5\n")
    text = records.crossings_markdown(LOG, tmp_path)
    assert "| settle_ns | 9.5 |  |  |  |" in text
    assert "- wake at fast_hot_low: the command of bench wake exited with 1" in text
    assert "- wake at fast_mos_wcs: no figures printed" in text
    assert "- wake, met on the schematic: 9.5 ns (at most 20) at slow_cold" in text


def test_sample_folders_keep_one_corner(tmp_path):
    for name in ("slow_sample_2", "slow_temp_27_vdd_1.2_sample_1", "slow_cold_sample_1", "slow", "fast_sample_1"):
        (tmp_path / name).mkdir()
    assert [folder.name for folder in records.sample_folders(tmp_path, "slow")] == [
        "slow_sample_2", "slow_temp_27_vdd_1.2_sample_1"]


def write_samples(runs, bench, corner, name, numbers):
    for index, number in enumerate(numbers, 1):
        folder = runs / bench / f"{corner}_sample_{index}"
        folder.mkdir(parents=True)
        (folder / ("command.log" if bench == "trim_drift" else "post.log")).write_text(f"{name} = {number}\n")
        (folder / "cells.spice").write_text("* The cells of bench ac\n* coupledecap_core, extracted by Magic\n")


def test_corners_markdown_spread_and_codes(tmp_path):
    for corner in records.REPORT_CORNERS:
        for bench, name, _ in records.REPORT_FIGURES:
            if not (tmp_path / bench / f"{corner}_sample_1").exists():
                write_samples(tmp_path, bench, corner, name, [3, 4, 3] if name == "code" else [2.0, 3.0, 4.0])
            else:
                for index, number in enumerate([3, 4, 3] if name == "code" else [2.0, 3.0, 4.0], 1):
                    with open(tmp_path / bench / f"{corner}_sample_{index}" / "command.log", "a") as log:
                        log.write(f"{name} = {number}\n")
    text = records.corners_markdown(tmp_path)
    assert "| output bias at the corner (V) | slow | 3 | 2 | 3 | 1 | 4 |" in text
    assert "| typical | 0 | 0 | 0 | 2 | 1 | 0 | 0 | 0 |" in text
    assert "coupledecap_core, extracted by Magic" in text


def test_corners_markdown_refuses_a_missing_figure(tmp_path):
    write_samples(tmp_path, "trim_drift", "typical", "code", [3, 3])
    with pytest.raises(ValueError):
        records.corners_markdown(tmp_path)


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
