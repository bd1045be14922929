import subprocess

import pytest

from coupledecap import session, tester

# an ideal trim of 0.21 mA per unit, I = 0.21 mA (8 + code), so code 3 (2.31 mA) is nearest 2.4 mA
UNIT_MA = 0.21
CURRENTS = [round(UNIT_MA * (8 + code), 6) for code in range(8)]

CHATTER = """
Note: No compatibility mode selected!

Circuit: CoupleDecap tester model

Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

No. of Data Rows : 251
trim_meas           =  -2.609810e-03 from=  8.000000e-08 to=  1.200000e-07
"""
SESSION = (CHATTER + "code = 3\ntrimmed_ma = 2.31\n"
           + "".join(f"sweep {code} {current}\n" for code, current in enumerate(CURRENTS))
           + "Note: Simulation executed from .control section \n")

DRIFT_MA = {(1.08, -20): 2.01, (1.08, 27): 2.12, (1.08, 85): 2.23,
            (1.2, -20): 2.20, (1.2, 27): 2.31, (1.2, 85): 2.42,
            (1.32, -20): 2.39, (1.32, 27): 2.50, (1.32, 85): 2.61}
DRIFT_SESSION = (CHATTER + "code = 3\ntrimmed_ma = 2.31\nsweep 3 2.31\n"
                 + "".join(f"drift {vdd:g} {temp} {current}\n" for (vdd, temp), current in DRIFT_MA.items()))


# PARSE

def test_parse_session():
    code, trimmed, sweep = tester.parse(SESSION)
    assert code == 3
    assert trimmed == pytest.approx(2.31, abs=1e-9)
    assert sweep == pytest.approx(CURRENTS, abs=1e-9)


def test_steps_of_the_session():
    steps = tester.steps_pct(tester.parse(SESSION)[2])
    assert steps == pytest.approx([100 / (8 + code) for code in range(7)], rel=1e-6)
    assert min(steps) == pytest.approx(100 / 14, rel=1e-6)
    assert max(steps) == pytest.approx(12.5, rel=1e-6)


def test_parse_session_of_the_nominal_code():
    log = CHATTER + "code = 4\ntrimmed_ma = 2.52\nsweep 3 2.31\n"
    assert tester.parse(log, [3]) == (4, pytest.approx(2.52), [pytest.approx(2.31)])


def swapped(log, first, second):
    return log.replace(first, "@").replace(second, first).replace("@", second)


@pytest.mark.parametrize("log, message", [
    (SESSION.replace("code = 3\n", ""), "one code line, found 0"),
    (SESSION + "code = 4\n", "one code line, found 2"),
    (SESSION.replace("trimmed_ma = 2.31\n", ""), "one trimmed_ma line, found 0"),
    (SESSION + "trimmed_ma = 2.31\n", "one trimmed_ma line, found 2"),
    (SESSION.replace("code = 3", "code = three"), "trim code must be a whole number"),
    (SESSION.replace("code = 3", "code = 8"), "trim code must be a whole number from 0 to 7, got '8'"),
    (SESSION.replace("code = 3", "code = -1"), "trim code must be a whole number"),
    (SESSION.replace("code = 3", "code = 3.5"), "trim code must be a whole number"),
    (SESSION.replace("code = 3", "code = "), "trim code must be a whole number"),
    (SESSION.replace("trimmed_ma = 2.31", "trimmed_ma = lots"), "trimmed current is not a number: 'lots'"),
    (SESSION.replace("trimmed_ma = 2.31", "trimmed_ma = nan"), "trimmed current is not finite"),
    (SESSION.replace("trimmed_ma = 2.31", "trimmed_ma = 0"), "trimmed current must be positive"),
    (SESSION.replace("trimmed_ma = 2.31", "trimmed_ma = -2.31"), "trimmed current must be positive"),
    (SESSION.replace("sweep 5 2.73\n", ""), r"gave codes \[0, 1, 2, 3, 4, 6, 7\]"),
    (SESSION.replace("sweep 5 2.73\n", "sweep 4 2.73\n"), r"gave codes \[0, 1, 2, 3, 4, 4, 6, 7\]"),
    (SESSION + "sweep 7 3.15\n", "gave codes"),
    (swapped(SESSION, "sweep 2 2.1\n", "sweep 3 2.31\n"), r"gave codes \[0, 1, 3, 2,"),
    (SESSION.replace("sweep 0 ", "sweep zero "), "swept code must be a whole number"),
    (SESSION.replace("sweep 6 2.94", "sweep 6 2.94mA"), "current at code 6 is not a number"),
    (SESSION.replace("sweep 6 2.94", "sweep 6 inf"), "current at code 6 is not finite"),
    (SESSION.replace("sweep 0 1.68", "sweep 0 -0.01"), "current at code 0 must be positive"),
    (CHATTER, "one code line, found 0"),
    ("", "one code line, found 0"),
])
def test_parse_refuses_garbled_sessions(log, message):
    with pytest.raises(ValueError, match=message):
        tester.parse(log)


def test_parse_drift():
    currents = tester.parse_drift(DRIFT_SESSION)
    assert sorted(currents) == sorted(tester.DRIFT_POINTS)
    assert currents[(1.08, -20)] == pytest.approx(2.01, abs=1e-9)
    assert currents[(1.2, 27)] == pytest.approx(2.31, abs=1e-9)
    assert currents[(1.32, 85)] == pytest.approx(2.61, abs=1e-9)


@pytest.mark.parametrize("log, message", [
    (DRIFT_SESSION.replace("drift 1.2 27 2.31\n", ""), r"missing \(vdd, temp\) \[\(1.2, 27\)\]"),
    (DRIFT_SESSION.replace("drift 1.2 27 ", "drift 1.2 28 "), r"missing .*\(1.2, 27\).*unexpected .*\(1.2, 28.0\)"),
    (DRIFT_SESSION.replace("drift 1.2 27 2.31\n", "drift 1.2 -20 2.31\n"), "gives 1.2 V, -20 C twice"),
    (DRIFT_SESSION + "drift 1.32 85 2.61\n", "gives 1.32 V, 85 C twice"),
    (DRIFT_SESSION.replace("drift 1.2 27 2.31", "drift 1.2 27 ?"), "current at 1.2 V, 27 C is not a number"),
    (DRIFT_SESSION.replace("drift 1.2 27 2.31", "drift 1.2 27 0"), "current at 1.2 V, 27 C must be positive"),
    (DRIFT_SESSION.replace("drift 1.08 85", "drift low 85"), "drift supply is not a number"),
    (SESSION, "missing"),
])
def test_parse_drift_refuses_garbled_sweeps(log, message):
    with pytest.raises(ValueError, match=message):
        tester.parse_drift(log)


# MAIN

@pytest.fixture
def bench(tmp_path, monkeypatch):
    """A run folder as signoff sets it up, and a fake ngspice that returns what the test puts in it."""
    header, netlist, folder = tmp_path / "header.spice", tmp_path / "netlist.spice", tmp_path / "run"
    header.write_text("* header\n")
    netlist.write_text("* netlist\n")
    folder.mkdir()
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    fake = {"stdout": SESSION, "stderr": "", "returncode": 0, "raise": None, "calls": []}

    def run(command, **options):
        fake["calls"].append((command, options))
        if fake["raise"]:
            raise fake["raise"]
        return subprocess.CompletedProcess(command, fake["returncode"], fake["stdout"], fake["stderr"])

    monkeypatch.setattr(subprocess, "run", run)
    fake["folder"] = folder
    return fake


def printed(capsys):
    return [line.split(" = ") for line in capsys.readouterr().out.splitlines()]


def test_main_prints_the_trim(bench, capsys):
    tester.main([])
    found = dict(printed(capsys))
    assert list(found) == (["code", "trimmed_ma", "untrimmed_ma"] + [f"code{code}_ma" for code in range(8)]
                           + ["min_step_pct", "max_step_pct"])
    assert found["code"] == "3"
    assert float(found["trimmed_ma"]) == pytest.approx(2.31, abs=1e-6)
    assert float(found["untrimmed_ma"]) == pytest.approx(2.31, abs=1e-6)
    assert [float(found[f"code{code}_ma"]) for code in range(8)] == pytest.approx(CURRENTS, abs=1e-5)
    assert float(found["min_step_pct"]) == pytest.approx(100 / 14, rel=1e-5)
    assert float(found["max_step_pct"]) == pytest.approx(12.5, rel=1e-5)


def test_main_runs_one_session_in_the_run_folder(bench, capsys):
    tester.main([])
    [(command, options)] = bench["calls"]
    deck = bench["folder"] / "tester.sp"
    assert command == ["ngspice", "-b", str(deck)]
    assert options["cwd"] == bench["folder"] and options["timeout"] == session.TIMEOUT_S
    text = deck.read_text()
    assert "foreach code_text 0 1 2 3 4 5 6 7\n" in text and "foreach drift_vdd" not in text
    assert (bench["folder"] / "tester.log").read_text() == SESSION


def test_main_prints_the_drift(bench, capsys):
    bench["stdout"] = DRIFT_SESSION
    tester.main(["drift"])
    found = dict(printed(capsys))
    assert "foreach code_text 3\n" in (bench["folder"] / "tester.sp").read_text()
    assert found["code"] == "3"
    assert float(found["untrimmed_ma"]) == pytest.approx(2.31, abs=1e-6)
    assert float(found["drift_108cv_m20c_ma"]) == pytest.approx(2.01, abs=1e-6)
    assert float(found["drift_120cv_27c_ma"]) == pytest.approx(2.31, abs=1e-6)
    assert float(found["drift_132cv_85c_ma"]) == pytest.approx(2.61, abs=1e-6)
    assert float(found["drift_least_ma"]) == pytest.approx(2.01, abs=1e-6)
    assert float(found["drift_greatest_ma"]) == pytest.approx(2.61, abs=1e-6)
    assert len([name for name in found if name.startswith("drift_") and name.endswith("c_ma")]) == 9
    assert "min_step_pct" not in found


@pytest.mark.parametrize("key", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"])
@pytest.mark.parametrize("unset", [True, False])
def test_main_needs_each_variable(bench, capsys, monkeypatch, key, unset):
    if unset:
        monkeypatch.delenv(key)
    else:
        monkeypatch.setenv(key, "")
    with pytest.raises(SystemExit, match=f"tester: {key} not set"):
        tester.main([])
    assert not bench["calls"] and capsys.readouterr().out == ""


@pytest.mark.parametrize("key, message", [("SIGNOFF_HEADER", "SIGNOFF_HEADER names no file"),
                                          ("SIGNOFF_NETLIST", "SIGNOFF_NETLIST names no file"),
                                          ("SIGNOFF_DIR", "SIGNOFF_DIR names no folder")])
def test_main_needs_existing_paths(bench, capsys, monkeypatch, tmp_path, key, message):
    monkeypatch.setenv(key, str(tmp_path / "nowhere"))
    with pytest.raises(SystemExit, match=message):
        tester.main([])
    assert not bench["calls"] and capsys.readouterr().out == ""


@pytest.mark.parametrize("argv", [["sideways"], ["drift", "drift"], ["--drift"], [""]])
def test_main_refuses_wrong_arguments(bench, capsys, argv):
    with pytest.raises(SystemExit, match="unexpected arguments.*usage: python3 -m coupledecap.tester"):
        tester.main(argv)
    assert not bench["calls"] and capsys.readouterr().out == ""


@pytest.mark.parametrize("error, message", [
    (FileNotFoundError(2, "No such file or directory", "ngspice"), "ngspice is not on PATH"),
    (PermissionError(13, "Permission denied", "ngspice"), "ngspice could not be started: .*Permission denied"),
    (subprocess.TimeoutExpired(["ngspice"], session.TIMEOUT_S, output=b"partial"),
     f"ngspice did not finish tester.sp within {session.TIMEOUT_S} s"),
])
def test_main_fails_when_ngspice_does_not_run(bench, capsys, error, message):
    bench["raise"] = error
    with pytest.raises(SystemExit, match=message):
        tester.main([])
    assert capsys.readouterr().out == ""


def test_main_keeps_the_partial_log_of_a_timeout(bench, capsys):
    bench["raise"] = subprocess.TimeoutExpired(["ngspice"], session.TIMEOUT_S, output=b"code = 3\n")
    with pytest.raises(SystemExit):
        tester.main([])
    assert (bench["folder"] / "tester.log").read_text() == "code = 3\n"


@pytest.mark.parametrize("returncode, stderr, message", [
    (1, "", r"ngspice exited with status 1: \[\]"),
    (1, "Error: no such vector trim_meas\n", r"ngspice exited with status 1: \['Error: no such vector trim_meas'\]"),
    (-9, "", "ngspice exited with status -9"),
    (0, "Error: measure  trim_meas  (AVG) : out of interval\n", "ngspice reported a failure: .*Error: measure"),
    (0, "  error on line 12: unknown subckt\n", "ngspice reported a failure: .*error on line 12"),
    (0, "ERROR: unknown parameter vdd\n", "ngspice reported a failure: .*ERROR: unknown parameter"),
    (0, "doAnalyses: TRAN:  Timestep too small; time = 4.1e-08\ntran simulation(s) aborted\n",
     "ngspice reported a failure: .*Timestep too small.*tran simulation\\(s\\) aborted"),
])
def test_main_fails_when_ngspice_fails(bench, capsys, returncode, stderr, message):
    bench["returncode"], bench["stderr"] = returncode, stderr
    with pytest.raises(SystemExit, match=message):
        tester.main([])
    assert capsys.readouterr().out == ""
    assert stderr in (bench["folder"] / "tester.log").read_text()


def test_main_reads_warnings_as_no_failure(bench, capsys):
    bench["stderr"] = "Warning: singular matrix at the first step, gmin stepping used\n"
    tester.main([])
    assert dict(printed(capsys))["code"] == "3"


@pytest.mark.parametrize("argv, stdout, message", [
    ([], SESSION.replace("code = 3\n", ""), "one code line, found 0"),
    ([], SESSION + "code = 4\n", "one code line, found 2"),
    ([], SESSION.replace("trimmed_ma = 2.31", "trimmed_ma = lots"), "trimmed current is not a number"),
    ([], SESSION.replace("code = 3", "code = 9"), "trim code must be a whole number from 0 to 7"),
    ([], SESSION.replace("sweep 5 2.73\n", ""), "gave codes"),
    ([], SESSION.replace("sweep 5 2.73\n", "sweep 4 2.73\n"), "gave codes"),
    ([], SESSION.replace("sweep 0 1.68", "sweep 0 0"), "current at code 0 must be positive"),
    (["drift"], DRIFT_SESSION.replace("drift 1.32 85 2.61\n", ""), r"missing \(vdd, temp\) \[\(1.32, 85\)\]"),
    (["drift"], DRIFT_SESSION.replace("sweep 3 2.31", "sweep 3 -0.2"), "current at code 3 must be positive"),
    (["drift"], SESSION, r"gave codes \[0, 1, 2, 3, 4, 5, 6, 7\], expected \[3\]"),
])
def test_main_fails_on_garbled_output(bench, capsys, argv, stdout, message):
    bench["stdout"] = stdout
    with pytest.raises(SystemExit, match=f"tester: unreadable ngspice output \\(.*{message}.*\\); see .*tester.log"):
        tester.main(argv)
    assert capsys.readouterr().out == ""
