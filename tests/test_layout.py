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
