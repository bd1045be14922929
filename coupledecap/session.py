"""One ngspice session for a signoff command bench, and the run that signoff set up for it."""

import os
import re
import subprocess
from pathlib import Path

TIMEOUT_S = 1800
ENVIRONMENT = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")

# ngspice can leave an aborted analysis or a failed measure behind with exit status 0
FAILURE = re.compile(r"^\s*error\b|^\s*doAnalyses:|simulation\(s\) aborted", re.I)


def signoff_run(who):
    """Header, netlist and run folder of the run, each checked to exist."""
    missing = [key for key in ENVIRONMENT if not os.environ.get(key)]
    if missing:
        raise SystemExit(f"{who}: {', '.join(missing)} not set; run it as a signoff command bench")
    header, netlist, folder = (Path(os.environ[key]).absolute() for key in ENVIRONMENT)
    for key, path in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist)):
        if not path.is_file():
            raise SystemExit(f"{who}: {key} names no file: {path}")
    if not folder.is_dir():
        raise SystemExit(f"{who}: SIGNOFF_DIR names no folder: {folder}")
    return header, netlist, folder


def ngspice(deck, folder, log, who):
    """Runs the deck in one ngspice session, keeps its output in the log, and returns its standard output."""
    try:
        run = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True,
                             timeout=TIMEOUT_S)
    except FileNotFoundError:
        raise SystemExit(f"{who}: ngspice is not on PATH") from None
    except OSError as error:
        raise SystemExit(f"{who}: ngspice could not be started: {error}") from None
    except subprocess.TimeoutExpired as expired:
        partial = expired.stdout or b""
        if isinstance(partial, bytes):
            partial = partial.decode(errors="replace")
        (Path(folder) / log).write_text(partial)
        raise SystemExit(f"{who}: ngspice did not finish {Path(deck).name} within {TIMEOUT_S} s") from None

    output = run.stdout + run.stderr
    (Path(folder) / log).write_text(output)
    failures = [line.strip() for line in output.splitlines() if FAILURE.search(line)]
    if run.returncode != 0:
        raise SystemExit(f"{who}: ngspice exited with status {run.returncode}: {failures[:3]}")
    if failures:
        raise SystemExit(f"{who}: ngspice reported a failure: {failures[:3]}")
    return run.stdout


def echoed(text, name):
    """The one number that a deck echoed as 'name = number'."""
    found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise ValueError(f"the log holds {len(found)} lines '{name} = number', expected one")
    try:
        return float(found[0])
    except ValueError:
        raise ValueError(f"'{name} = {found[0]}' is not a number") from None
