"""The model bench: block runs for the Verilog-A model's parameters, the model, and the transistors."""

import argparse
import cmath
import math
import os
import re
import subprocess
import sys

import numpy as np

from kiebal import measure, post, raw
from kiebal.measure import F0, MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SECTION = os.path.join(ROOT, "spice", "kiebal_section.spice")
TOP = os.path.join(ROOT, "spice", "kiebal_top.spice")
COIL = os.path.join(ROOT, "spice", "kiebal_coil.spice")
OSDI = os.path.join(ROOT, "build", "model", "kiebal_pa.osdi")

LOAD = 50.0
W0 = 2 * math.pi * F0

# settled windows: the stage runs 8 ns with an ideal VSEC, the whole circuit 40 ns as in pa
STAGE_STOP = 0.5e-9 + 20 / F0
STAGE_WINDOW = 10 / F0
WHOLE_START = 20e-9
WHOLE_STOP = 40e-9

# temperatures and supplies of the block runs that give the parameters' laws; each corner of the
# lock sits on one of them
TEMPERATURES = (-40.0, 27.0, 85.0)
SUPPLIES = (1.14, 1.20, 1.26)

# DC source current of the header run, within the 75 to 84 mA that pa reads for a section
HEADER_CURRENT = 0.08


class BenchError(Exception):
    pass


# The section's netlist

def _logical_lines(path):
    lines = []
    with open(path) as handle:
        for line in handle:
            line = line.rstrip("\n")
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:].strip()
            else:
                lines.append(line)
    return lines


def section():
    """Default parameters and instance lines of kiebal_section."""
    params, instances = {}, {}
    for line in _logical_lines(SECTION):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            for word in words[2:]:
                if "=" in word:
                    key, value = word.split("=", 1)
                    params[key] = value
        elif words[0][0] in "Xx":
            instances[words[0]] = words
    for name in ("Xfeed_a", "Xfeed_b", "Xtrim_a", "Xtrim_b", "Xser_l", "Xblock", "Xser_c"):
        if name not in instances:
            raise BenchError(f"{SECTION} has no instance {name}")
    return params, instances


def instance(words, rename, name=None):
    """An instance line with its nodes renamed (nodes run up to the subcircuit name)."""
    first_param = next((i for i, word in enumerate(words) if "=" in word), len(words))
    nodes = [rename.get(node, node) for node in words[1:first_param - 1]]
    return " ".join([name or words[0]] + nodes + words[first_param - 1:])


def param_lines(params):
    return "".join(f".param {key}={value}\n" for key, value in params.items())


# Running ngspice

def simulate(folder, name, body):
    """Write and run a deck with the corner's header and cells; the deck's figures as a dict."""
    folder = os.path.abspath(folder)
    deck = os.path.join(folder, name + ".sp")
    with open(deck, "w") as handle:
        handle.write(body)
    environment = dict(os.environ, ROOT=ROOT)
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True, env=environment)
    log = os.path.join(folder, name + ".log")
    with open(log, "w") as handle:
        handle.write(result.stdout + result.stderr)
    text = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"^\s*error\b|simulation interrupted|aborted", text, re.I | re.M):
        raise BenchError(f"ngspice failed on {deck} (see {log})")
    figures = {}
    for match in re.finditer(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", result.stdout, re.M):
        figures[match.group(1)] = float(match.group(2))
    return figures


def preamble(title, header, netlist):
    return f"{title}\n.include {header}\n.include {netlist}\n.include {COIL}\n"


def need(figures, names, deck):
    missing = [name for name in names if name not in figures or not math.isfinite(figures[name])]
    if missing:
        raise BenchError(f"{deck} printed no {', '.join(missing)}")
    return [figures[name] for name in names]


# Block runs

def passives(folder, header, netlist, params, instances):
    """Lattice branches at f0 and the feed coils' DC resistance."""
    body = preamble("model bench: lattice branches at f0, feed coils at DC", header, netlist)
    body += param_lines(params)
    body += f"""
Vl l_in 0 dc 0 ac 1
{instance(instances["Xser_l"], {"drain_a": "l_in", "vss": "0"})}
{instance(instances["Xblock"], {"out": "l_out", "vss": "0"})}
Vl_out l_out 0 0
Vc c_in 0 dc 0 ac 1
{instance(instances["Xser_c"], {"drain_b": "c_in", "out": "c_out", "vss": "0"})}
Vc_out c_out 0 0
Vfa fa 0 dc 0.01
{instance(instances["Xfeed_a"], {"vsec": "fa", "drain_a": "0"})}
Vfb fb 0 dc 0.01
{instance(instances["Xfeed_b"], {"vsec": "fb", "drain_b": "0"})}

.control
op
let r_dc_a = -0.01/i(vfa)
let r_dc_b = -0.01/i(vfb)
print r_dc_a r_dc_b
ac lin 1 {F0} {F0}
let zl = -1/i(vl)
let zc = -1/i(vc)
let z_l_re = real(zl)
let z_l_im = imag(zl)
let z_c_re = real(zc)
let z_c_im = imag(zc)
print z_l_re z_l_im z_c_re z_c_im
.endc
.end
"""
    names = ["r_dc_a", "r_dc_b", "z_l_re", "z_l_im", "z_c_re", "z_c_im"]
    return dict(zip(names, need(simulate(folder, "passives", body), names, "passives")))


def _temperature_runs(measure_lines, result):
    lines = []
    for index, temp in enumerate(TEMPERATURES):
        lines.append(f"option temp={temp}\nop\n{measure_lines}\nlet {result}_{index} = {result}\n"
                     f"print {result}_{index}\n")
    return "".join(lines)


def stage_dc(folder, header, netlist, vdd, vddd, temp):
    """Stack on-resistance, switch closed and cascode gate at VDDPA, at three temperatures, and the
    stack's output capacitance with the switch open."""
    body = preamble("model bench: stack on-resistance and output capacitance", header, netlist)
    body += f"""
Vpa vddpa 0 {vdd}
Vdd vddd 0 {vddd}
Rgate vddd gate 50
Vd drain 0 0.05
Xdut drain gate vddpa 0 kiebal_stage

Vd_off drain_off 0 dc {vdd} ac 1
Xoff drain_off 0 vddpa 0 kiebal_stage

.control
{_temperature_runs("let ron = -0.05/i(vd)", "ron")}
option temp={temp}
ac lin 1 {F0} {F0}
let c_out = imag(-i(vd_off))/{W0}
print c_out
.endc
.end
"""
    return body


def header_dc(folder, header, netlist, vdd):
    """Header resistance at the section's current, gate at VSS, at three temperatures."""
    body = preamble("model bench: header resistance", header, netlist)
    body += f"""
Vpa vddpa 0 {vdd}
Rgate gate 0 1k
Isec vsec 0 {HEADER_CURRENT}
Rcond cond 0 40k
Rstrong strong 0 20k
Xdut vddpa vsec gate cond strong 0 kiebal_header

.control
{_temperature_runs(f"let r_sup = (v(vddpa) - v(vsec))/{HEADER_CURRENT}", "r_sup")}
.endc
.end
"""
    return body


def _power_law(values):
    """Slope and intercept of log R against log T (kelvin), fitted over the temperature runs."""
    kelvin = np.array(TEMPERATURES) + 273.15
    slope, intercept = np.polyfit(np.log(kelvin), np.log(np.array(values)), 1)
    return float(slope), float(intercept)


def _exponent(values):
    """Exponent a of R(T) = R(T0) (T/T0)^a, fitted over the temperature runs."""
    return _power_law(values)[0]


def _at_corner(values, temp):
    slope, intercept = _power_law(values)
    return float(math.exp(intercept + slope * math.log(temp + 273.15)))


def drain_loads(branches, ron, sections_on):
    """Admittance that each drain sees at f0 with the drains in antiphase (drain A, drain B)."""
    zl = complex(branches["z_l_re"], branches["z_l_im"])
    zc = complex(branches["z_c_re"], branches["z_c_im"])
    yl, yc = 1 / zl, 1 / zc
    ydis = 1 / (zl + ron) + 1 / (zc + ron)
    yo = 1 / LOAD + (2 - sections_on) * ydis
    ratio = sections_on * (yl - yc) / (yo + sections_on * (yl + yc))
    return (1 - ratio) * yl, (1 + ratio) * yc


def _load_lines(z):
    """A series R and L (or C) through a DC block, with impedance z at f0."""
    lines = "Cblock drain load_r 1n\n"
    reactance = z.imag + 1 / (W0 * 1e-9)
    lines += f"Rload load_r load_x {z.real:.6g}\n"
    if reactance >= 0:
        lines += f"Lload load_x 0 {reactance / W0:.6g}\n"
    else:
        lines += f"Cload load_x 0 {-1 / (W0 * reactance):.6g}\n"
    return lines


def stage_wave(folder, header, netlist, params, instances, drain, sections_on, y, vdd, vddd, vsec, tag=""):
    """One stage with its driver, feed coil and trim, loaded as the lattice loads it."""
    feed = instance(instances[f"Xfeed_{drain}"], {f"drain_{drain}": "drain"})
    trim = instance(instances[f"Xtrim_{drain}"], {f"drain_{drain}": "drain", "vss": "0"})
    name = f"wave_{drain}{sections_on}{tag}"
    body = preamble(f"model bench: drain {drain.upper()} with {sections_on} section(s) on", header, netlist)
    body += param_lines(params)
    body += f"""
.param period={{1/{F0}}}
Vpa vddpa 0 {vdd}
Vdd vddd 0 {vddd}
Vdd_twin vddd_twin 0 {vddd}
Vsec vsec 0 {vsec}

Vsrc src 0 pulse(0 {vddd} 0.5n 20p 20p {{period/2-20p}} {{period}})
Rsrc src rfin 50
Xdrv rfin 0 gate vddd 0 kiebal_driver
Xtwin rfin 0 twin vddd_twin 0 kiebal_driver
Rtwin vddpa twin_drain 1k
Xtwin_stage twin_drain twin vddpa 0 kiebal_stage

Xst drain gate vddpa 0 kiebal_stage
{feed}
{trim}
{_load_lines(1 / y)}
.control
tran 2p {STAGE_STOP} 0 2p
write {name}.raw v(src) v(gate) v(drain) i(vsec) i(vdd)
.endc
.end
"""
    simulate(folder, name, body)
    plot = raw.read(os.path.join(folder, name + ".raw"), kind="transient")
    time = plot.time
    start = STAGE_STOP - STAGE_WINDOW
    vd = plot.voltage("drain")
    mean_drain = measure.mean(time, vd, start, STAGE_STOP)
    v1 = measure.fundamental(time, vd, F0, start, STAGE_STOP)
    reference = measure.fundamental(time, plot.voltage("src"), F0, start, STAGE_STOP)
    i_sec = -measure.mean(time, plot.vector("i(vsec)"), start, STAGE_STOP)
    i_drv = -measure.mean(time, plot.vector("i(vdd)"), start, STAGE_STOP)

    # drain voltage at each switch turn-on in the window
    gate = plot.voltage("gate")
    on = []
    t = start
    while True:
        try:
            edge = measure.crossing(time, gate, vddd / 2, rising=True, after=t)
        except MeasureError:
            break
        if edge > STAGE_STOP:
            break
        on.append(float(np.interp(edge, time, vd)))
        t = edge + 1e-12
    if not on:
        raise BenchError(f"{name}: the switch gate never rises in the window")

    p1 = 0.5 * abs(v1) ** 2 * y.real
    return {
        "mean_drain": mean_drain, "kappa": abs(v1) / mean_drain,
        "phi": cmath.phase(v1 / reference), "k_on": float(np.mean(on)) / mean_drain,
        "i_dc": i_sec, "i_drv": i_drv, "p1": p1, "y": y,
    }


def point_header(source, folder, vdd, vddd, temp, name="header"):
    """The corner's header moved to another supply and temperature."""
    with open(source) as handle:
        text = handle.read()
    for pattern, line in ((r"^\.temp .*$", f".temp {temp:g}"), (r"^\.param vdd=.*$", f".param vdd={vdd:g}"),
                          (r"^\.param vddd=.*$", f".param vddd={vddd:g}")):
        text, count = re.subn(pattern, line, text, flags=re.M)
        if count != 1:
            raise BenchError(f"{source}: expected one line matching {pattern}, found {count}")
    path = os.path.join(os.path.abspath(folder), name + ".spice")
    with open(path, "w") as handle:
        handle.write(text)
    return path


def _waves(folder, header, netlist, params, instances, branches, ron, c_out, vdd, vddd, tag):
    """Waveform factors of drains A and B with one and two sections on, at one supply and temperature."""
    factors = {}
    for sections_on in (1, 2):
        loads = drain_loads(branches, ron, sections_on)
        for drain, y in zip("ab", loads):
            wave = stage_wave(folder, header, netlist, params, instances, drain, sections_on, y, vdd, vddd, vdd, tag)
            p_ron = 1.4 * ron * y.real * wave["p1"]
            p_cout = 0.5 * c_out * (wave["k_on"] * wave["mean_drain"]) ** 2 * F0
            rest = wave["mean_drain"] * wave["i_dc"] - wave["p1"] - p_ron - p_cout
            factors[drain, sections_on] = dict(wave, rho=rest / wave["p1"])
    return factors


def _quadratic(offsets, values):
    """a1 and a2 of 1 + a1 x + a2 x^2 (or of a1 x + a2 x^2 for differences) through the points."""
    (x1, y1), (x2, y2) = [(x, y) for x, y in zip(offsets, values) if x != 0]
    a2 = (y1 / x1 - y2 / x2) / (x1 - x2)
    a1 = y1 / x1 - a2 * x1
    return a1, a2


def parameters(folder, header, netlist, vdd, vddd, temp):
    """Every model parameter from block runs at this corner."""
    params, instances = section()
    branches = passives(folder, header, netlist, params, instances)

    body = stage_dc(folder, header, netlist, vdd, vddd, temp)
    figures = simulate(folder, "stage_dc", body)
    ron_runs = need(figures, [f"ron_{i}" for i in range(len(TEMPERATURES))], "stage_dc")
    (c_out,) = need(figures, ["c_out"], "stage_dc")
    figures = simulate(folder, "header_dc", header_dc(folder, header, netlist, vdd))
    sup_runs = need(figures, [f"r_sup_{i}" for i in range(len(TEMPERATURES))], "header_dc")

    # the section's supply strap comes on top of the header
    wire = _top_resistance("Rpa1")
    ron = _at_corner(ron_runs, temp)
    model = {
        "r_l": LOAD, **branches,
        "ron": ron, "ron_tc": _exponent(ron_runs), "c_out": c_out, "tnom_c": temp, "vnom": vddd,
        "r_sup": _at_corner(sup_runs, temp) + wire, "r_sup_tc": _exponent(sup_runs),
    }

    corner = _waves(folder, header, netlist, params, instances, branches, ron, c_out, vdd, vddd, "")
    for (drain, sections_on), wave in corner.items():
        for key in ("kappa", "phi", "k_on", "rho"):
            model[f"{key}_{drain}{sections_on}"] = wave[key]
    model["c_drv"] = float(np.mean([corner[drain, 2]["i_drv"] for drain in "ab"])) / (vddd * F0)

    # The stage's gate drive and the stack's current capability move the factors with temperature and
    # supply more than Ron alone does, so the same benches run at both ends of each range.
    sweeps = {"t": [], "v": []}
    for other in TEMPERATURES:
        moved = point_header(header, folder, vdd, vddd, other, f"header_t{other:g}")
        factors = corner if other == temp else _waves(
            folder, moved, netlist, params, instances, branches, _at_corner(ron_runs, other), c_out, vdd, vddd,
            f"_t{other:g}")
        sweeps["t"].append((other - temp, factors))
    for other in SUPPLIES:
        moved = point_header(header, folder, other, other, temp, f"header_v{other:g}")
        factors = corner if math.isclose(other, vddd) else _waves(
            folder, moved, netlist, params, instances, branches, ron, c_out, other, other, f"_v{other:g}")
        sweeps["v"].append((other - vddd, factors))
    for axis, runs in sweeps.items():
        offsets = [offset for offset, _ in runs]
        ratios = [np.mean([factors[key]["kappa"] / corner[key]["kappa"] for key in corner]) - 1
                  for _, factors in runs]
        shifts = [np.mean([factors[key]["rho"] - corner[key]["rho"] for key in corner]) for _, factors in runs]
        model[f"kappa_{axis}1"], model[f"kappa_{axis}2"] = _quadratic(offsets, ratios)
        model[f"rho_{axis}1"], model[f"rho_{axis}2"] = _quadratic(offsets, shifts)
    return model


def _top_resistance(name):
    for line in _logical_lines(TOP):
        words = line.split()
        if words and words[0] == name:
            return post.spice_number(words[3])
    raise BenchError(f"{TOP} has no {name}")


# Whole-circuit runs

def _harness(params_text):
    return (f"{params_text}"
            f".include {ROOT}/benches/supplies.sp\n"
            f".include {ROOT}/benches/harness.sp\n")


HARNESS_PARAMS = """.param ripple=0 tdrive=1n tpark=1 trestart=2 thigh=1 thigh_end=2
.param en1_start=1 en1_t1=1 en1_mid=1 en1_t2=2 en1_end=1
.param en2_start={en2} en2_t1=1 en2_mid={en2} en2_t2=2 en2_end={en2}
"""


def _whole_run(folder, name, body, osdi=False):
    """Runs 40 ns of the whole circuit (or the model in its place) and returns Pout and the supplies."""
    load = f"pre_osdi {OSDI}\n" if osdi else ""
    body += f"""
.control
{load}save v(rfout) v(vpa_src) v(vdd_src) i(vpa) i(vdd)
tran 2p {WHOLE_STOP} 0 2p
write {name}.raw
.endc
.end
"""
    simulate(folder, name, body)
    return _whole_figures(folder, name)


def transistors(folder, header, netlist, sections_on):
    name = f"transistors_{sections_on}"
    body = preamble(f"model bench: the transistor circuit, {sections_on} section(s) on", header, netlist)
    body += f".include {ROOT}/spice/kiebal_section.spice\n.include {TOP}\n"
    body += _harness(HARNESS_PARAMS.format(en2=1 if sections_on == 2 else 0))
    return _whole_run(folder, name, body)


def model_run(folder, header, model, sections_on):
    name = f"model_{sections_on}"
    values = " ".join(f"{key}={value:.8g}" for key, value in model.items())
    body = f"model bench: the Verilog-A model, {sections_on} section(s) on\n.include {header}\n"
    body += f"""
.subckt kiebal_top rfin_p rfin_n en1 en2 rfout vddpa vddd vss
Npa rfin_p rfin_n en1 en2 rfout vddpa vddd vss kiebal_pa_corner
.ends kiebal_top
.model kiebal_pa_corner kiebal_pa {values}
"""
    body += _harness(HARNESS_PARAMS.format(en2=1 if sections_on == 2 else 0))
    return _whole_run(folder, name, body, osdi=True)


def _whole_figures(folder, name):
    plot = raw.read(os.path.join(folder, name + ".raw"), kind="transient")
    time = plot.time
    carrier = measure.fundamental(time, plot.voltage("rfout"), F0, WHOLE_START, WHOLE_STOP)
    pout = abs(carrier) ** 2 / (2 * LOAD)
    pdc_pa = measure.supply_power(time, plot.voltage("vpa_src"), plot.current("vpa"), WHOLE_START, WHOLE_STOP)
    pdc_dd = measure.supply_power(time, plot.voltage("vdd_src"), plot.current("vdd"), WHOLE_START, WHOLE_STOP)
    if pdc_pa <= 0:
        raise BenchError(f"{name}: VDDPA delivers {pdc_pa * 1e3:.4g} mW")
    return {"pout_dbm": measure.power_dbm(carrier, LOAD), "drain_eff_pct": 100 * pout / pdc_pa,
            "pdc_pa_mw": pdc_pa * 1e3, "pdc_dd_mw": pdc_dd * 1e3}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kiebal.model", description=__doc__.splitlines()[0])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    parser.add_argument("--vddd", type=float, default=float(os.environ.get("SIGNOFF_VDDD", "nan")))
    parser.add_argument("--temp", type=float, default=float(os.environ.get("SIGNOFF_TEMP", "nan")))
    parser.add_argument("--parameters-only", action="store_true", help="stop after the block runs")
    args = parser.parse_args(argv)
    for key in ("dir", "header", "netlist"):
        if not getattr(args, key):
            parser.error(f"--{key} or its SIGNOFF_ variable is needed")
    if not all(math.isfinite(value) for value in (args.vdd, args.vddd, args.temp)):
        parser.error("--vdd, --vddd and --temp (or SIGNOFF_VDD, SIGNOFF_VDDD, SIGNOFF_TEMP) are needed")
    if not os.path.exists(OSDI):
        print(f"error: {OSDI} is missing (make model)", file=sys.stderr)
        return 1

    try:
        model = parameters(args.dir, args.header, args.netlist, args.vdd, args.vddd, args.temp)
        with open(os.path.join(args.dir, "parameters.txt"), "w") as handle:
            handle.writelines(f"{key} = {value:.8g}\n" for key, value in model.items())
        for key, value in model.items():
            print(f"param_{key} = {value:.6g}")
        if args.parameters_only:
            return 0
        figures = {}
        for sections_on, tag in ((2, "on"), (1, "one")):
            fitted = model_run(args.dir, args.header, model, sections_on)
            actual = transistors(args.dir, args.header, args.netlist, sections_on)
            figures[f"pout_{tag}_model_dbm"] = fitted["pout_dbm"]
            figures[f"pout_{tag}_dbm"] = actual["pout_dbm"]
            figures[f"eff_{tag}_model_pct"] = fitted["drain_eff_pct"]
            figures[f"eff_{tag}_pct"] = actual["drain_eff_pct"]
            figures[f"err_{tag}_db"] = fitted["pout_dbm"] - actual["pout_dbm"]
    except (BenchError, MeasureError, raw.RawError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for key, value in figures.items():
        print(f"{key} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
