"""Phase margin of the bias cell's reference loop, broken at the follower's gate."""

import re
import sys
from pathlib import Path

import numpy as np

from coupledecap import measure, session
from coupledecap.wrdata import read_wrdata

ROOT = Path(__file__).resolve().parent.parent
CELL = "coupledecap_bias"
BROKEN = "reference_loop_break"
FOLLOWER = "XMn2"
GATE = "g"
BREAK = "g_break"

# The follower's gate moves to a port of its own. A copy of the follower, with its gate on g and its
# drain and source held at the real ones' voltages, keeps the gate's load on g at the break.
LOAD = """{name}_load copy_drain {gate} copy_source {bulk} {rest}
Ecopy_drain copy_drain 0 {drain} 0 1
Ecopy_source copy_source 0 {source} 0 1
"""

DECK = """CoupleDecap reference loop of the bias cell
.include {header}
.include {netlist}
{broken}
* SUPPLIES AND STATIC ENABLE
Vsup vdd 0 dc {{vdd}}
Xbias vdd 0 vdd 0 vdd inp inn tap nbias pbias rel_b rel gate break {broken_name}

* LOADS AS IN THE MACRO
Vtail tail 0 0.35
XLn tail nbias 0 0 sg13_lv_nmos w=82.5u l=0.3u ng=15
Vdrv drv 0 0.6
XLp drv pbias vdd vdd sg13_lv_pmos w=109.5u l=0.3u ng=15
XLr drv pbias vdd vdd sg13_lv_pmos w=26u l=0.3u ng=26
Vpd pd 0 0.7
Vps ps 0 0.35
XGp pd inp ps 0 sg13_lv_nmos w=30u l=0.13u ng=6
XGn pd inn ps 0 sg13_lv_nmos w=30u l=0.13u ng=6
Cwn nbias 0 20f
Cwp pbias vdd 20f
Cwi inp 0 8f
Cwj inn 0 8f
Cwt tap 0 15f

* LOOP BREAK
* DC closes through the inductor; the test signal enters the follower's gate through the capacitor
Lbreak gate break 1k
Cinject break inject 1
Vinject inject 0 dc 0 ac 1

.control
set num_threads=1
op
let reference_x = v(xbias.x)
echo "reference_x_v = $&reference_x"
ac dec 40 100k 20g
let loop = -v(gate)/v(break)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata loop.txt loop
.endc
.end
"""

# a running reference holds Vgs of the sense device, about 0.3 V, on its resistor
RUNNING_X_V = 0.1


def subcircuit(text, name):
    """The one .subckt NAME ... .ends block of a netlist."""
    found = re.findall(rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b[^\n]*$", text, re.M | re.S | re.I)
    if len(found) != 1:
        raise ValueError(f"the netlist holds {len(found)} subcircuits named {name}, expected one")
    return found[0]


def broken_cell(text):
    """The bias cell renamed, with the follower's gate on a port of its own and a copy of it loading g."""
    lines = text.splitlines()
    header = lines[0].split()
    if GATE in header[2:] or BREAK in header[2:]:
        raise ValueError(f"{GATE} or {BREAK} is already a port of the cell")
    lines[0] = " ".join([header[0], BROKEN] + header[2:] + [GATE, BREAK])

    matches = [index for index, line in enumerate(lines) if line.split() and line.split()[0].lower() == FOLLOWER.lower()]
    if len(matches) != 1:
        raise ValueError(f"the cell holds {len(matches)} devices named {FOLLOWER}, expected one")
    index = matches[0]
    device, _, comment = lines[index].partition(";")
    name, drain, gate, source, bulk, *rest = device.split()
    if gate != GATE:
        raise ValueError(f"{FOLLOWER}'s gate is on {gate}, not on {GATE}")
    if not rest:
        raise ValueError(f"{FOLLOWER} names no model")
    lines[index] = " ".join([name, drain, BREAK, source, bulk] + rest)
    load = LOAD.format(name=name, gate=GATE, drain=drain, source=source, bulk=bulk, rest=" ".join(rest))
    return "\n".join(lines[:index + 1] + load.splitlines() + lines[index + 1:]) + "\n"


def margin(freq, loop):
    """Phase margin in degrees, crossover in MHz and the lowest frequency's loop gain in dB."""
    pm, f_cross = measure.phase_margin(freq, loop)
    return pm, f_cross / 1e6, 20 * np.log10(abs(loop[0]))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        raise SystemExit(f"refloop: unexpected arguments {argv}; usage: python3 -m coupledecap.refloop")
    header, netlist, folder = session.signoff_run("refloop")
    try:
        broken = broken_cell(subcircuit(netlist.read_text(errors="replace"), CELL))
    except ValueError as error:
        raise SystemExit(f"refloop: {error} ({netlist})") from None

    deck = folder / "refloop.sp"
    deck.write_text(DECK.format(header=header, netlist=netlist, broken=broken, broken_name=BROKEN))
    output = session.ngspice(deck, folder, "refloop.log", "refloop")
    try:
        x_v = session.echoed(output, "reference_x_v")
        data = read_wrdata(folder / "loop.txt")
        pm, f_cross, dc_db = margin(data["frequency"], data["loop"])
    except (ValueError, KeyError, measure.NoEvent) as error:
        raise SystemExit(f"refloop: unreadable result ({error}); see {folder / 'refloop.log'}") from None
    if x_v < RUNNING_X_V:
        raise SystemExit(f"refloop: the reference sits at {x_v:.3g} V on its resistor, so it is not running")

    print(f"reference_x_v = {x_v:.6g}")
    print(f"loop_gain_dc_db = {dc_db:.6g}")
    print(f"phase_margin_deg = {pm:.6g}")
    print(f"crossover_mhz = {f_cross:.6g}")


if __name__ == "__main__":
    main()
