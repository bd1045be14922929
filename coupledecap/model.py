"""Fits the Verilog-A model to the block benches at one corner and compares it with the macro."""

import cmath
import math
import os
import sys
from pathlib import Path

import numpy as np

from coupledecap import measure, session
from coupledecap.wrdata import read_wrdata

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "model" / "coupledecap.osdi"
F_MAIN = 150e6
F_GAIN = 30e6
WIRE_OUT = 120e-15
SWEEP = "ac dec 40 10k 3g"

PORT = """{sweep}
set wr_singlescale
set wr_vecnames
option numdgt=9
let i_port = i(vidd)
wrdata macro.txt v(vdd) i_port
"""

MACRO = """CoupleDecap model fit, the macro's port
.include {header}
.include {netlist}
.include {root}/cells/coupledecap.spice

.param ten=5n ton=1
.include {root}/benches/enable_trim.inc
Vsup vsup 0 dc {{vdd}} ac 1
Vidd vsup vdd 0
Xdut vdd 0 en trim0 trim1 trim2 coupledecap

.control
set num_threads=1
.include {root}/benches/trim_search.inc
{port}.endc
.end
"""

# the core's blocks are the schematic's, since the drawn core cannot be opened
BLOCKS = """CoupleDecap model fit, the amplifier, driver and load blocks
.include {header}
.include {netlist}
.include {root}/cells/coupledecap_amplifier.spice
.include {root}/cells/coupledecap_driver.spice
.include {root}/cells/coupledecap_load.spice

* MACRO'S BLOCKS AT THE MACRO'S CODE
Vsup vsup 0 dc {{vdd}} ac 0
Vidd vsup vdd 0
* each code of the loop below in turn
.param code=0
.include {root}/benches/trim_pins.inc
Ven en_src 0 dc {{vdd}}
Xbuf en en_src vdd 0 sg13g2_buf_1
Xcontrol vdd 0 en trim0 trim1 trim2 enable enable_b te0 te1 te2 clamp en_arm coupledecap_control
Xbias vdd 0 enable enable_b vdd inp inn tap nbias pbias rel_b rel coupledecap_bias
Xamplifier vdd 0 inp inn drive_amp nbias enable te0 te1 te2 coupledecap_amplifier
Vprobe drive drive_amp dc 0 ac 0
Xdriver vdd 0 drive out pbias enable enable_b rel_b rel te0 te1 te2 fold fold coupledecap_driver
Vload vdd load_top 0
Xload load_top 0 out clamp coupledecap_load
Iinject 0 out dc 0 ac 0
Cw_out out 0 {wire_out}
Cw_drive drive 0 15f
Cw_fold fold 0 10f

* LOAD ALONE
* unit A with its plate grounded and the switches off, unit B through the switches held on
Vtop_a top_a 0 dc 0 ac 1
Xload_a top_a 0 0 0 coupledecap_load
Vclamp_b clamp_b 0 dc {{vdd}}
Vtop_b top_b 0 dc 0 ac 1
Xload_b top_b 0 plate_b clamp_b coupledecap_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
foreach code_text {codes}
  alterparam code=$code_text
  reset

  op
  let idd = i(vidd)
  let bias = v(out)
  set idd_text = "$&idd"
  set bias_text = "$&bias"
  echo "fit $code_text idd_on = $idd_text"
  echo "fit $code_text out_bias = $bias_text"

  * gain from the supply difference to drive
  alter vsup ac = 1
  alter vprobe ac = 0
  alter iinject ac = 0
  {sweep}
  let gain = 1 - v(drive)/v(vdd)
  let load_a = -v(top_a)/i(vtop_a)
  let load_b = -v(top_b)/i(vtop_b)
  let supply_other = (i(vidd) - i(vload))/v(vdd)
  let out_supply = v(out)/v(vdd)
  let drive_supply = v(drive)/v(vdd)
  wrdata gain_$code_text gain load_a load_b supply_other out_supply drive_supply

  * driver from drive to out
  alter vsup ac = 0
  alter vprobe ac = 1
  {sweep}
  let follow = v(out)/v(drive)
  wrdata follow_$code_text follow

  * output impedance with the amplifier holding drive
  alter vprobe ac = 0
  alter iinject ac = 1
  {sweep}
  let z_out = v(out)
  wrdata output_$code_text z_out
end
.endc
.end
"""

# one model per code, each on its own supply; all share EN
MODEL = """CoupleDecap model, the supply port
.include {header}
{instances}
Ven en 0 dc {{vdd}}

.control
pre_osdi {osdi}
set num_threads=1
{sweep}
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata model {vectors}
.endc
.end
"""

INSTANCE = """.model fitted_{code} coupledecap_va {parameters}
Vsup_{code} vsup_{code} 0 dc {{vdd}} ac 1
Vidd_{code} vsup_{code} vdd_{code} 0
Nmacro_{code} vdd_{code} 0 en fitted_{code}
"""

# two frames of a readout burst on the grid segment, the model enabled ahead of each burst against
# the same model held off, which leaves the plain decap
FRAMES = """CoupleDecap model, duty-cycled readout frames
.include {header}
.include {root}/benches/grid.inc
.model fitted coupledecap_va {parameters}
.param frame={frame} lead={lead} burst={burst} tail={tail} level={level} ripple={ripple}

* READOUT BURSTS
* the burst's envelope, with 1 ns edges, times a readout clock at 150 MHz
Venvelope envelope 0 pwl(0 0 {{lead}} 0 {{lead+1n}} 1 {{lead+burst}} 1 {{lead+burst+1n}} 0
+ {{frame+lead}} 0 {{frame+lead+1n}} 1 {{frame+lead+burst}} 1 {{frame+lead+burst+1n}} 0)
Ven en 0 pwl(0 0 {{lead-{wake}}} 0 {{lead-{wake}+0.1n}} {{vdd}} {{lead+burst+tail}} {{vdd}} {{lead+burst+tail+0.1n}} 0
+ {{frame+lead-{wake}}} 0 {{frame+lead-{wake}+0.1n}} {{vdd}} {{frame+lead+burst+tail}} {{vdd}}
+ {{frame+lead+burst+tail+0.1n}} 0)

* GRID WITH THE MODEL ENABLED FOR EACH BURST
Xgrid1 grid1 grid_segment
Bload1 grid1 0 i = v(envelope)*(level + ripple*sin(2*pi*150e6*time))
Vidd1 grid1 pin1 0
Nmacro pin1 0 en fitted

* GRID WITH THE MODEL HELD OFF
Xgrid2 grid2 grid_segment
Bload2 grid2 0 i = v(envelope)*(level + ripple*sin(2*pi*150e6*time))
Vidd2 grid2 pin2 0
Nplain pin2 0 0 fitted

.control
pre_osdi {osdi}
set num_threads=1
tran 0.1n {stop} 0 0.2n
* the enable edges take sub-femtosecond steps that wrdata's digits cannot tell apart, so the record
* is written on the 0.1 ns grid
linearize
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata frames v(grid1) v(grid2) v(en) v(envelope) i(vidd1) i(vidd2) v.xgrid1.vgrid#branch v.xgrid2.vgrid#branch
.endc
.end
"""
FRAME = {"frame": 4e-6, "lead": 0.5e-6, "burst": 1.5e-6, "tail": 50e-9, "level": 4e-3, "ripple": 1e-3,
         "wake": 50e-9}


def corner_vdd():
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise SystemExit("model: SIGNOFF_VDD is not set to a number") from None


def simulate(folder, name, text):
    """One ngspice session on a deck written into the run folder; its standard output."""
    deck = Path(folder) / f"{name}.sp"
    deck.write_text(text)
    return session.ngspice(deck, folder, f"{name}.log", "model")


def corner_below(freq_hz, magnitude, reference, f_ref):
    """Highest frequency under f_ref where magnitude falls to reference / sqrt 2 (a high-pass corner)."""
    level = reference / math.sqrt(2)
    below = np.nonzero((freq_hz < f_ref) & (magnitude < level))[0]
    if len(below) == 0 or below[-1] + 1 >= len(freq_hz):
        raise ValueError("the response does not fall 3 dB below the reference inside the sweep")
    i = below[-1]
    fraction = (level - magnitude[i]) / (magnitude[i + 1] - magnitude[i])
    return float(math.exp(math.log(freq_hz[i]) + fraction * (math.log(freq_hz[i + 1]) - math.log(freq_hz[i]))))


def pole_from_phase(response, f_hz):
    """Frequency of the single pole whose lag at f_hz equals the response's lag."""
    lag = -cmath.phase(response)
    if not 0 < lag < math.pi / 2:
        raise ValueError(f"a lag of {math.degrees(lag):.1f} deg at {f_hz:g} Hz is not one pole's")
    return f_hz / math.tan(lag)


def fit(gain, follow, output, idd_on, out_bias):
    """Model parameters from the block runs: dicts of frequency and complex vectors, and the op values.

    Every response is matched at the main frequency, so the model's B there is the blocks' own."""
    freq = gain["frequency"]
    w = 2 * math.pi * F_MAIN

    def at(values, f_hz=F_MAIN):
        return measure.response_at(freq, values, f_hz)

    # load alone: C_L and its series resistance, then the switches' resistance from unit B
    load_a = at(gain["load_a"])
    load_b = at(gain["load_b"])
    if not load_a.imag < 0:
        raise ValueError(f"the load's impedance {load_a:g} at {F_MAIN:g} Hz is not capacitive")
    y_load = 1 / load_a
    y_wire = 1j * w * WIRE_OUT

    # amplifier: the coupling network's high-pass, then one pole that gives the rest of the lag
    gain_main = gain["gain"]
    f_in = corner_below(freq, np.abs(gain_main), abs(at(gain_main, F_GAIN)), F_GAIN)
    lagged = at(gain_main) / (1 - 1 / (1 + 1j * F_MAIN / f_in))
    f_drive = pole_from_phase(lagged, F_MAIN)

    # driver: output conductance with the load and out's wire taken off, then its gain from drive and
    # its feed from the supply with drive held, both as Thevenin terms behind g_o
    go = (1 / at(output["z_out"]) - y_load - y_wire).real
    node = go + y_load + y_wire
    follow_main = at(follow["follow"])
    feed = at(gain["out_supply"]) - follow_main * at(gain["drive_supply"])
    feed = (feed * node - y_load) / go

    # what the blocks draw from the supply besides the load's current
    other = at(gain["supply_other"])

    values = {
        "a": abs(lagged) * math.hypot(1, F_MAIN / f_drive),
        "f_drive": f_drive,
        "f_in": f_in,
        "af": (follow_main * node / go).real,
        "go": go,
        "out_bias": out_bias,
        "cl": -1 / (w * load_a.imag),
        "rs": load_a.real,
        "ron": load_b.real - load_a.real,
        "idd_on": idd_on,
        "g_supply": other.real,
    }
    for name, value in values.items():
        if not value > 0:
            raise ValueError(f"fitted {name} = {value:g} is not positive")
    values["c_supply"] = other.imag / w
    values["feed_gain"] = feed.real
    values["feed_time"] = feed.imag / w
    return values


def fit_codes(folder, header, netlist, codes):
    """Each code's parameters from one session of the block benches."""
    log = simulate(folder, "blocks", BLOCKS.format(header=header, netlist=netlist, root=ROOT, sweep=SWEEP, wire_out=WIRE_OUT,
                                                   codes=" ".join(str(code) for code in codes)))
    fitted = {}
    for code in codes:
        fitted[code] = fit(read_wrdata(Path(folder) / f"gain_{code}"), read_wrdata(Path(folder) / f"follow_{code}"),
                           read_wrdata(Path(folder) / f"output_{code}"),
                           session.echoed(log, f"fit {code} idd_on"), session.echoed(log, f"fit {code} out_bias"))
    return fitted


# the fit's names against the Verilog-A model's
CARD = {"a": "amp_gain", "f_drive": "drive_pole", "f_in": "input_corner", "af": "follow_gain", "go": "out_conductance",
        "out_bias": "out_bias", "cl": "c_load", "rs": "r_series", "ron": "r_switch", "idd_on": "idd_on",
        "g_supply": "g_supply", "c_supply": "c_supply", "feed_gain": "feed_gain", "feed_time": "feed_time"}


def card(parameters):
    return " ".join(f"{CARD[name]}={value:.6g}" for name, value in parameters.items())


def run_model(folder, header, fitted):
    """The model of each code on its own supply; the complex port impedance of each, keyed by code."""
    instances = "".join(INSTANCE.format(code=code, parameters=card(values)) for code, values in fitted.items())
    vectors = " ".join(f"v(vdd_{code}) i(vidd_{code})" for code in fitted)
    simulate(folder, "model", MODEL.format(header=header, instances=instances, osdi=OSDI, sweep=SWEEP,
                                           vectors=vectors))
    data = read_wrdata(Path(folder) / "model")
    return data["frequency"], {code: measure.impedance(data[f"v(vdd_{code})"], data[f"i(vidd_{code})"])
                               for code in fitted}


def ceff_pf(freq_hz, z, f_hz=F_MAIN):
    return measure.ceff_from_impedance(freq_hz, z, f_hz) * 1e12


def error_pct(model, macro):
    """The model's error against the macro; a macro whose port is not capacitive is far off, not void."""
    if macro == 0 or not math.isfinite(macro) or not math.isfinite(model):
        raise ValueError(f"no error can be taken of {model:g} pF against {macro:g} pF")
    return 100.0 * abs(model - macro) / abs(macro)


def show(name, value):
    print(f"{name} = {value:.6g}")


def show_fit(parameters, prefix="fit"):
    show(f"{prefix}_a", parameters["a"])
    show(f"{prefix}_drive_pole_mhz", parameters["f_drive"] / 1e6)
    show(f"{prefix}_input_corner_mhz", parameters["f_in"] / 1e6)
    show(f"{prefix}_af", parameters["af"])
    show(f"{prefix}_go_ms", parameters["go"] * 1e3)
    show(f"{prefix}_output_pole_mhz", parameters["go"] / (2 * math.pi * parameters["cl"]) / 1e6)
    show(f"{prefix}_cl_pf", parameters["cl"] * 1e12)
    show(f"{prefix}_rs_ohm", parameters["rs"])
    show(f"{prefix}_ron_ohm", parameters["ron"])
    show(f"{prefix}_idd_ma", parameters["idd_on"] * 1e3)
    show(f"{prefix}_g_supply_ms", parameters["g_supply"] * 1e3)
    show(f"{prefix}_c_supply_pf", parameters["c_supply"] * 1e12)
    show(f"{prefix}_feed_gain", parameters["feed_gain"])
    show(f"{prefix}_feed_time_ps", parameters["feed_time"] * 1e12)


def trimmed_code(folder, header, netlist, port=True):
    """The tester's code for this corner and sample, from the macro's own session, and its port in AC."""
    log = simulate(folder, "macro", MACRO.format(header=header, netlist=netlist, root=ROOT,
                                                 port=PORT.format(sweep=SWEEP) if port else ""))
    code = session.echoed(log, "code")
    if code not in range(8):
        raise ValueError(f"the trim search gave code {code:g}")
    return int(code)


def agreement(folder, header, netlist):
    """The model bench: the macro's and the model's C_eff at 150 MHz at the macro's own code."""
    code = trimmed_code(folder, header, netlist)
    fitted = fit_codes(folder, header, netlist, [code])
    freq, impedances = run_model(folder, header, fitted)
    model = ceff_pf(freq, impedances[code])
    macro_data = read_wrdata(Path(folder) / "macro.txt")
    macro = ceff_pf(macro_data["frequency"], measure.impedance(macro_data["v(vdd)"], macro_data["i_port"]))

    show("code", code)
    show_fit(fitted[code])
    show("model_ceff_pf", model)
    show("ceff_pf", macro)
    show("ceff_error_pct", error_pct(model, macro))


def sweep(folder, header, netlist):
    """Port impedance and C_eff of the model for every code, written to sweep.txt."""
    fitted = fit_codes(folder, header, netlist, list(range(8)))
    freq, impedances = run_model(folder, header, fitted)
    keep = (freq >= 0.9e6) & (freq <= 1.1e9)
    columns = [freq[keep]]
    names = ["frequency"]
    for code, z in impedances.items():
        columns += [np.abs(z[keep]), measure.ceff_curve(freq[keep], z[keep]) * 1e12]
        names += [f"zmag_{code}", f"ceff_pf_{code}"]
        show(f"code{code}_ceff150_pf", ceff_pf(freq, z))
        show(f"code{code}_fit_a", fitted[code]["a"])
        show(f"code{code}_fit_go_ms", fitted[code]["go"] * 1e3)
    np.savetxt(Path(folder) / "sweep.txt", np.column_stack(columns), header=" ".join(names), comments="")


def frames(folder, header, netlist):
    """Two readout frames on the grid segment, the model at the trimmed code against the plain decap."""
    code = trimmed_code(folder, header, netlist, port=False)
    fitted = fit_codes(folder, header, netlist, [code])
    simulate(folder, "frames", FRAMES.format(header=header, root=ROOT, parameters=card(fitted[code]), osdi=OSDI,
                                             stop=2 * FRAME["frame"], **FRAME))
    data = read_wrdata(Path(folder) / "frames")
    show("code", code)
    for name, value in frame_figures(data, corner_vdd()).items():
        show(name, value)


def frame_figures(data, vdd):
    """Droop, ripple and supply energy of each frame, enabled and plain."""
    t = data["time"]
    figures = {}
    for index in range(2):
        start = index * FRAME["frame"] + FRAME["lead"]
        end = start + FRAME["burst"]
        for key, grid, supply in (("enabled", "v(grid1)", "v.xgrid1.vgrid#branch"),
                                  ("plain", "v(grid2)", "v.xgrid2.vgrid#branch")):
            v = data[grid]
            before = window(t, v, start - 40e-9, start)
            first = window(t, v, start, start + 40e-9)
            late = window(t, v, end - 500e-9, end)
            # the ideal source's current is negative while it delivers
            frame = window(t, -data[supply], index * FRAME["frame"], (index + 1) * FRAME["frame"])
            figures[f"frame{index + 1}_droop_{key}_mv"] = (before[1].mean() - first[1].min()) * 1e3
            figures[f"frame{index + 1}_ripple_{key}_mv"] = (late[1].max() - late[1].min()) * 1e3
            figures[f"frame{index + 1}_energy_{key}_nj"] = vdd * np.trapezoid(frame[1], frame[0]) * 1e9
    return figures


def window(t, v, start, stop):
    inside = (t >= start) & (t <= stop)
    if inside.sum() < 10:
        raise ValueError(f"fewer than ten points between {start:g} s and {stop:g} s")
    return t[inside], v[inside]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    modes = {(): agreement, ("sweep",): sweep, ("frames",): frames}
    if tuple(argv) not in modes:
        raise SystemExit(f"usage: python3 -m coupledecap.model [sweep | frames], not {' '.join(argv)}")
    header, netlist, folder = session.signoff_run("model")
    if not OSDI.is_file():
        raise SystemExit(f"model: {OSDI.relative_to(ROOT)} is missing; run make model")
    try:
        modes[tuple(argv)](folder, header, netlist)
    except ValueError as error:
        raise SystemExit(f"model: {error}") from None


if __name__ == "__main__":
    sys.exit(main())
