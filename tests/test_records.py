from pathlib import Path

import numpy as np
import pytest

from coupledecap import records
from coupledecap.wrdata import read_wrdata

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


# DROOP AGAINST STEP SIZE
CASES = Path(__file__).parent / "cases"
GRID = (0.4, 10e-9, 100e-12)


def test_spice_numbers():
    assert records.spice_number("10n") == pytest.approx(1e-8)
    assert records.spice_number("4m") == pytest.approx(4e-3)
    assert records.spice_number("1meg") == pytest.approx(1e6)
    assert records.spice_number("100pF") == pytest.approx(1e-10)
    assert records.spice_number("0.4") == pytest.approx(0.4)
    with pytest.raises(ValueError):
        records.spice_number("ten")


def test_grid_segment_from_the_bench_include(tmp_path):
    assert records.grid_segment(records.ROOT / "benches/grid.inc") == pytest.approx(GRID)
    (tmp_path / "grid.inc").write_text(".subckt grid_segment node\nRgrid source middle 0.4\nCgrid node 0 100p\n.ends\n")
    with pytest.raises(ValueError):
        records.grid_segment(tmp_path / "grid.inc")


def test_delivered_current_matches_the_ammeter():
    # a 20 pF decap with 5 ohm in series on the grid segment, its current measured by ngspice
    data = read_wrdata(CASES / "grid_decap_step.txt")
    t, current = records.delivered_current(data["time"], data["v(node)"], 4e-3, GRID)
    measured = np.interp(t, data["time"], data["delivered"])
    window = (t > 150e-9) & (t < 200e-9)
    assert np.max(np.abs(current[window] - measured[window])) < 0.05 * np.max(measured)
    peak = records.first_droop_current(data["time"], data["v(node)"], 4e-3, GRID)
    assert peak == pytest.approx(0.553e-3, rel=0.03)


def test_delivered_current_needs_the_time_before_the_step():
    data = read_wrdata(CASES / "grid_decap_step.txt")
    late = data["time"] > 148e-9
    with pytest.raises(ValueError):
        records.delivered_current(data["time"][late], data["v(node)"][late], 4e-3, GRID)


def write_droop_run(runs, corner, step_ma, figures):
    folder = records.step_folder(runs, corner, step_ma)
    folder.mkdir(parents=True)
    data = read_wrdata(CASES / "grid_decap_step.txt")
    droop = (data["v(node)"] - 1.2) * step_ma / 4
    lines = [" time            v(vdd)          v(grid2)        v(en)"]
    lines += [f" {t:.9e} {1.2 + d:.9e} {1.2 + d:.9e} 1.2"
              for t, d in zip(data["time"], droop)]
    (folder / "droop.txt").write_text("\n".join(lines) + "\n")
    (folder / "run.log").write_text(f"code = {figures.pop('code', 3)}\n")
    (folder / "post.log").write_text("".join(f"{name} = {value}\n" for name, value in figures.items()))
    (folder / "cells.spice").write_text("* The cells of bench droop\n* coupledecap_core, extracted by Magic\n")


def droop_figures(step_ma, reduction):
    disabled = 8.8 * step_ma
    return {"droop_enabled_mv": disabled * (1 - reduction / 100), "droop_disabled_mv": disabled,
            "droop_reduction_pct": reduction, "damping_ratio": 0.13, "damping_ratio_disabled": 0.026}


STEP_LOG = """droop typical istep=4m: code=3, droop_reduction_pct=21.9
droop typical istep=6m: code=3, droop_reduction_pct=16.6
droop typical istep=8m: the command of bench droop exited with 1: ngspice failed
row droop, missed on the schematic: 9.0 % (at least 8) at typical istep=8m
Not a sign-off. Schematic of coupledecap_control; runs in build/records/droopsteps/spec
"""


def test_droop_steps_table(tmp_path):
    for step_ma, reduction in ((4, 21.9), (6, 16.6), (8, 9.0)):
        write_droop_run(tmp_path, "typical", step_ma, droop_figures(step_ma, reduction))
    table = records.droop_steps(STEP_LOG, tmp_path, GRID, corners=["typical"], steps=[4, 6, 8])
    (step, figures), = [row for row in table["typical"] if row[0] == 8]
    assert figures["current_disabled_ma"] == pytest.approx(2 * 0.553, rel=0.03)
    assert figures["current_enabled_ma"] == pytest.approx(figures["current_disabled_ma"])
    text = records.droop_steps_markdown(STEP_LOG, table, ["signoff", "sim"], ["coupledecap_core, extracted by Magic"])
    assert "| 8 | 3 | 64.06 | 70.40 | 9.0 | 0.130 | 0.0260 | 8.01 |" in text
    assert "- typical: the reduction is 21.9% at 4 mA and 9.0% at 8 mA, and falls below 10% from 8 mA." in text
    assert "at 8 mA, 0.00 mA more than the disabled one." in text
    assert "- droop, missed on the schematic: 9.0 % (at least 8) at typical istep=8m" in text
    assert "    signoff sim" in text


def test_reduction_summary_says_less_when_the_disabled_copy_delivers_more():
    rows = [(4, {"droop_reduction_pct": 21.9, "current_enabled_ma": 1.23, "current_disabled_ma": 0.63}),
            (12, {"droop_reduction_pct": 7.2, "current_enabled_ma": 1.88, "current_disabled_ma": 1.91})]
    text = records.reduction_summary("typical", rows)
    assert "falls below 10% from 12 mA" in text
    assert "1.23 mA at 4 mA, 0.60 mA more than the disabled one" in text
    assert "1.88 mA at 12 mA, 0.03 mA less than the disabled one." in text


def test_droop_steps_refuses_a_failed_run(tmp_path):
    for step_ma, reduction in ((4, 21.9), (6, 16.6)):
        write_droop_run(tmp_path, "typical", step_ma, droop_figures(step_ma, reduction))
    with pytest.raises(ValueError, match="exited with 1"):
        records.droop_steps(STEP_LOG, tmp_path, GRID, corners=["typical"], steps=[4, 6, 8])


def test_droop_steps_refuses_a_missing_figure(tmp_path):
    figures = droop_figures(4, 21.9)
    del figures["damping_ratio"]
    write_droop_run(tmp_path, "typical", 4, figures)
    with pytest.raises(ValueError, match="damping_ratio"):
        records.droop_steps(STEP_LOG, tmp_path, GRID, corners=["typical"], steps=[4])


def test_droop_steps_refuses_a_step_that_never_changed(tmp_path):
    for step_ma in (4, 8):
        figures = droop_figures(4, 21.9)
        write_droop_run(tmp_path, "typical", step_ma, figures)
    with pytest.raises(ValueError, match="did not reach the deck"):
        records.droop_steps(STEP_LOG, tmp_path, GRID, corners=["typical"], steps=[4, 8])


def test_sim_command_sweeps_a_parameter():
    command = records.sim_command("signoff/coupledecap.toml", ["droop"], ["typical", "slow"], "build/x", 0,
                                  {"istep": ["4m", "6m"]})
    assert command[-2:] == ["--at", "istep=4m,6m"]
    assert command[command.index("--corner") + 1] == "typical,slow"


# SUPPLY CURRENTS BY TRIM CODE
CODE_CURRENTS = [1.77, 1.95, 2.13, 2.31, 2.48, 2.66, 2.83, 3.0]


def write_trim_run(runs, corner, vdd=1.2, temp=27, drop=None):
    folder = runs / "trim" / f"{corner}_temp_27_vdd_1.2"
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text(f".lib cornerMOSlv.lib mos_ss\n.temp {temp}\n.param vdd={vdd}\n")
    figures = {f"code{code}_ma": current for code, current in enumerate(CODE_CURRENTS)}
    figures.update(code=4, trimmed_ma=2.48, min_step_pct=6.05)
    figures.pop(drop, None)
    (folder / "command.log").write_text("".join(f"{name} = {value}\n" for name, value in figures.items()))


def write_idd_run(runs, corner, temp, disabled):
    folder = runs / "idd" / (corner if temp is None else f"{corner}_temp_{temp}")
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(f"title\n.temp {temp or 27}\n.param vdd=1.2\n.end\n.param vdd=1.2\n")
    (folder / "run.log").write_text(f"disabled_ua = {disabled}\nmax_code_ma = 3.12\n")
    (folder / "cells.spice").write_text("* The cells of bench idd\n* coupledecap_core, extracted by Magic\n")


def test_currents_markdown(tmp_path):
    for corner in ("typical", "slow"):
        write_trim_run(tmp_path, corner)
        write_idd_run(tmp_path, corner, None, 0.3)
        write_idd_run(tmp_path, corner, 85, 0.85)
    codes = records.code_currents(tmp_path, ["typical", "slow"])
    idle = records.idle_currents(tmp_path, ["typical", "slow"])
    settings = records.corner_settings(records.ROOT / "signoff/coupledecap.limits.toml")
    text = records.currents_markdown("row max_code_current, met: 3.12 mA\nverdict\n", codes, idle, settings,
                                     ["signoff", "sim"], ["coupledecap_core, extracted by Magic"])
    assert "| 3 | 2.310 | 2.310 |" in text
    assert "| picked code | 4 | 4 |" in text
    assert "| slow | 0.3 | 0.85 | 3.120 |" in text
    assert "| slow | ss, 1.08 V, 85 C, wcs passives |" in text
    assert "- max_code_current, met: 3.12 mA" in text


def test_currents_refuse_a_trim_at_the_corner_supply(tmp_path):
    write_trim_run(tmp_path, "slow", vdd=1.08, temp=85)
    with pytest.raises(ValueError, match="not 1.2 V"):
        records.code_currents(tmp_path, ["slow"])


def test_currents_refuse_a_missing_code(tmp_path):
    write_trim_run(tmp_path, "slow", drop="code5_ma")
    with pytest.raises(ValueError, match="code5_ma"):
        records.code_currents(tmp_path, ["slow"])


def test_currents_refuse_a_missing_idd_run(tmp_path):
    write_idd_run(tmp_path, "fast", None, 1.2)
    with pytest.raises(ValueError, match="fast_temp_85"):
        records.idle_currents(tmp_path, ["fast"])
