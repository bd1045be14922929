import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PYTHON_EXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")


# TWO LAYOUT BUILDS AT ONCE
def test_layout_builds_at_once_all_finish(tmp_path):
    """The kit's PCell library loads each device through a file of fixed name in the temporary
    folder; the layout script gives every build its own, so builds that start together (the
    planted faults are built side by side) all finish and draw the same core. A folder standing
    at one of those names in the shared temporary folder stops any build that still writes there,
    so a build that leans on the shared folder fails here every time, not only when two collide."""
    assert Path(PYTHON_EXE).exists(), f"{PYTHON_EXE} (PYTHON_EXE) is needed to draw the core"
    script = ROOT / "layout" / "coupledecap_core.py"
    shared = tmp_path / "shared"
    (shared / "via_stack_code_pre.py").mkdir(parents=True)
    env = dict(os.environ, TMPDIR=str(shared))
    runs = [subprocess.Popen([PYTHON_EXE, str(script), str(tmp_path / f"core{index}.gds")], env=env,
                             stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
            for index in range(4)]
    for index, run in enumerate(runs):
        output, _ = run.communicate(timeout=300)
        assert run.returncode == 0, f"build {index} exited {run.returncode}:\n{output}"
    same = subprocess.run(
        [PYTHON_EXE, "-c", "import sys, klayout.db as db\n"
         "layouts = []\n"
         "for path in sys.argv[1:]:\n"
         "    layout = db.Layout(); layout.read(path); layouts.append(layout)\n"
         "print(all(db.LayoutDiff().compare(layouts[0], other, 0) for other in layouts[1:]))\n",
         *[str(tmp_path / f"core{index}.gds") for index in range(4)]],
        capture_output=True, text=True, timeout=300)
    assert same.returncode == 0, same.stderr
    assert same.stdout.strip() == "True", "builds at once drew different cores"


# LAYER PLAN
# blocks under the load array keep to Metal3 and below; the core puts Via3 over them itself
ABOVE_METAL3 = {(49, 0): "Via3", (50, 0): "Metal4", (66, 0): "Via4", (67, 0): "Metal5",
                (125, 0): "TopVia1", (126, 0): "TopMetal1", (36, 0): "MIM", (129, 0): "Vmim"}


def blocks_above_metal3(layout, top_name="coupledecap_core", array_name="coupledecap_load"):
    """For each instance under the array: its cell's name and the layers above Metal3 it draws on."""
    import klayout.db as db
    top = layout.cell(top_name)
    array = next(inst for inst in top.each_inst() if inst.cell.name == array_name)
    under = {}
    for inst in top.each_inst():
        if inst.cell.name == array_name or not inst.bbox().overlaps(array.bbox()):
            continue
        found = set()
        for index in layout.layer_indexes():
            info = layout.get_info(index)
            name = ABOVE_METAL3.get((info.layer, info.datatype))
            if name and not db.Region(inst.cell.begin_shapes_rec(index)).is_empty():
                found.add(name)
        under[inst.cell.name] = sorted(found | set(under.get(inst.cell.name, [])))
    return under


def built_core(tmp_path):
    assert Path(PYTHON_EXE).exists(), f"{PYTHON_EXE} (PYTHON_EXE) is needed to draw the core"
    path = tmp_path / "core.gds"
    run = subprocess.run([PYTHON_EXE, str(ROOT / "layout" / "coupledecap_core.py"), str(path)],
                         capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout + run.stderr
    import klayout.db as db
    layout = db.Layout()
    layout.read(str(path))
    return layout


def test_blocks_under_the_array_keep_below_metal4(tmp_path):
    under = blocks_above_metal3(built_core(tmp_path))
    assert {"coupledecap_wake", "coupledecap_amplifier", "coupledecap_driver", "coupledecap_switch"} <= set(under)
    assert {name: layers for name, layers in under.items() if layers} == {}


def test_layer_plan_check_finds_a_metal4_shape(tmp_path):
    import klayout.db as db
    layout = built_core(tmp_path)
    amplifier = layout.cell("coupledecap_amplifier")
    amplifier.shapes(layout.layer(50, 0)).insert(db.Box(0, 0, 1000, 1000))
    assert blocks_above_metal3(layout)["coupledecap_amplifier"] == ["Metal4"]


# SUBSTRATE TIES
# The kit's rule LU.b: no part of an N+ diffusion outside the NWell more than 20 um from a substrate
# tie. The kit's deck, as the sign-off's DRC runs it, flags only a diffusion that no tie reaches at
# all, so a long diffusion whose far end lies beyond 20 um passes there; this measures each part.
TIE_REACH_UM = 20.0


def n_active_beyond_tie_reach(layout, top_name="coupledecap_core"):
    """Bounding boxes of the parts of N+ Activ outside the NWell that no P+ Activ outside the NWell
    reaches within TIE_REACH_UM, the ties grown in 0.5 um octagon steps."""
    import klayout.db as db
    top = layout.cell(top_name)

    def drawn(number):
        return db.Region(top.begin_shapes_rec(layout.layer(number, 0)))

    activ, psd, nwell = drawn(1), drawn(14), drawn(31)
    outside = db.Region(top.bbox()) - nwell
    n_active = (activ - psd) & outside
    reach = (activ & psd) & outside
    step = round(0.5 / layout.dbu)
    for _ in range(round(TIE_REACH_UM / 0.5)):
        reach = reach.sized(step, step, 2)
    return [polygon.bbox().to_dtype(layout.dbu) for polygon in (n_active - reach).each()]


def test_every_n_diffusion_lies_within_reach_of_a_substrate_tie(tmp_path):
    layout = built_core(tmp_path)
    assert n_active_beyond_tie_reach(layout) == []


def test_tie_reach_check_finds_the_wake_rows_without_their_tie(tmp_path):
    """Without the tie between the driver's wake rows and its replica, the rows' far side lies
    beyond 20 um of the rail's tie."""
    import klayout.db as db
    layout = built_core(tmp_path)
    driver = layout.cell("coupledecap_driver")
    tie = next(inst for inst in driver.each_inst() if inst.cell.name.startswith("ptap1")
               and inst.dbbox().contains(db.DPoint(46.9, 21.0)))
    tie.delete()
    far = n_active_beyond_tie_reach(layout)
    assert len(far) == 2
    assert all(abs(box.bottom - 70.6) < 0.01 for box in far)
