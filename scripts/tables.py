#!/usr/bin/env python3
"""Device and inverter delay tables of the SG13G2 kit devices, simulated in ngspice."""

import argparse
import concurrent.futures
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass

import numpy as np

PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2"
MODELS = KIT / "libs.tech" / "ngspice" / "models"
SPICEINIT = KIT / "libs.tech" / "ngspice" / ".spiceinit"
PARALLEL_RUNS = 2

# process points: section, temperature, supply
DEVICE_POINTS = [("tt", 27, 1.20), ("ss", -40, 1.14), ("ff", 85, 1.26), ("ss", 85, 1.14)]
DELAY_POINTS = DEVICE_POINTS[:3]

# device sweeps
WIDTH_UM = 10.0
FINGERS = 4
SWEEP_STEP = 0.005
TABLE_STEP = 0.025
GATE_OVERRANGE = 0.4
RON_VDS = 0.03
BOOTSTRAP = 0.3
BODY_VSB = 0.2
HV_VGS = (0.8, 1.0, 1.2, 1.4, 1.6)
HV_VDS = (0.3, 1.0)
HV_VDS_CAP = 2.0
AC_FREQ = 1e8

# inverter delay
VDDD_LIST = (1.13, 1.14, 1.15, 1.20, 1.25, 1.26)
INVERTER_WN = (1.0, 4.0, 16.0, 64.0)
FANOUTS = (1.0, 2.5, 4.0)
SWITCH_GATE_PF = 1.8
SWITCH_GATE_WN = (16.0, 64.0)
PMOS_RATIO = 2.0
LV_LENGTH = 0.13
MAX_FINGER_UM = 4.0
EDGE_START = 100e-12
INPUT_EDGE = 20e-12
HALF_PERIOD = 1.5e-9
TRAN_STEP = 0.25e-12


class TableError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    model: str
    length: float

    @property
    def polarity(self):
        return -1.0 if self.model.endswith("pmos") else 1.0

    @property
    def hv(self):
        return "_hv_" in self.model

    @property
    def pmos(self):
        return self.polarity < 0

    @property
    def cascode(self):
        # the body, bootstrap and fixed-bias columns are for the stage's hv NMOS cascode
        return self.hv and not self.pmos

    @property
    def tag(self):
        kind = ("hv" if self.hv else "lv") + ("p" if self.pmos else "n")
        return f"{kind}{round(self.length * 1000)}"

    def gm_vds(self, vdd):
        return 1.0 if self.hv else vdd / 2

    def vth_current(self):
        # constant-current threshold at 100 nA x W/L, per um of width
        return 100e-9 / self.length


DEVICES = [
    Device("sg13_lv_nmos", 0.13),
    Device("sg13_lv_pmos", 0.13),
    Device("sg13_lv_pmos", 0.20),
    Device("sg13_lv_pmos", 0.30),
    Device("sg13_hv_nmos", 0.45),
    Device("sg13_hv_pmos", 0.40),
]


def fmt(value):
    return f"{value:.6g}"


def spice_lib(path, section):
    return f".lib {MODELS / path} {section}"


def instance(name, drain, gate, source, bulk, device, width_um):
    return (f"x{name} {drain} {gate} {source} {bulk} {device.model} "
            f"w={fmt(width_um)}u l={fmt(device.length)}u ng={FINGERS}")


# device deck

def device_deck(section, temp, vdd):
    lines = [f"device tables {section} {temp} C",
             spice_lib("cornerMOSlv.lib", f"mos_{section}"),
             spice_lib("cornerMOShv.lib", f"mos_{section}"),
             f".temp {temp}", ""]
    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]

    for device in DEVICES:
        tag, s = device.tag, device.polarity
        lines.append(f"* {device.model} L = {device.length} um")
        lines.append(f"vd_{tag} d_{tag} 0 {fmt(s * device.gm_vds(vdd))}")
        lines.append(f"vg_{tag} g_{tag} 0 0")
        lines.append(instance(f"dc_{tag}", f"d_{tag}", f"g_{tag}", "0", "0", device, WIDTH_UM))
        lines.append(f"vgc_{tag} gc_{tag} 0 dc {fmt(s * vdd)} ac 1")
        lines.append(instance(f"cg_{tag}", "0", f"gc_{tag}", "0", "0", device, WIDTH_UM))
        lines.append(f"vdc_{tag} dc_{tag} 0 dc {fmt(s * vdd / 2)} ac 1")
        lines.append(instance(f"cd_{tag}", f"dc_{tag}", "0", "0", "0", device, WIDTH_UM))
        if device.cascode:
            # cascode source sits above the grounded substrate
            lines.append(f"vdb_{tag} db_{tag} 0 {fmt(BODY_VSB + device.gm_vds(vdd))}")
            lines.append(f"vgb_{tag} gb_{tag} 0 0")
            lines.append(f"vsb_{tag} sb_{tag} 0 {fmt(BODY_VSB)}")
            lines.append(instance(f"vb_{tag}", f"db_{tag}", f"gb_{tag}", f"sb_{tag}", "0",
                                  device, WIDTH_UM))
        if device.pmos:
            # header stack with both gates and the well at the supply
            lines.append(f"vds_{tag} ds_{tag} 0 {fmt(-vdd)}")
            lines.append(instance(f"st_{tag}", f"mid_{tag}", "0", "0", "0", device, WIDTH_UM))
            lines.append(instance(f"sb_{tag}", f"ds_{tag}", "0", f"mid_{tag}", "0", device, WIDTH_UM))
        lines.append("")

        current = f"{'-' if s > 0 else ''}i(vd_{tag})"
        stop = s * (vdd + GATE_OVERRANGE)
        control.append(f"dc vg_{tag} 0 {fmt(stop)} {fmt(s * SWEEP_STEP)}")
        control.append(f"wrdata gm_{tag}.txt {current}")
        if device.cascode:
            control.append(f"dc vgb_{tag} {fmt(BODY_VSB)} {fmt(BODY_VSB + stop)} {fmt(SWEEP_STEP)}")
            control.append(f"wrdata body_{tag}.txt -i(vdb_{tag})")

    for device in DEVICES:
        tag, s = device.tag, device.polarity
        points = [("ron", vdd, RON_VDS), ("idsat", vdd, vdd), ("ioff", 0.0, vdd)]
        if device.cascode:
            points.append(("ronboot", vdd + BOOTSTRAP, RON_VDS))
            points += [(f"id_{vgs}_{vds}", vgs, vds) for vgs in HV_VGS for vds in HV_VDS]
        for key, vgs, vds in points:
            control += [f"alter vg_{tag} dc = {fmt(s * vgs)}",
                        f"alter vd_{tag} dc = {fmt(s * vds)}",
                        "op",
                        f"let result = {'-' if s > 0 else ''}i(vd_{tag})",
                        f"echo RESULT {tag} {key} $&result"]
        if device.pmos:
            control += ["op", f"let result = i(vds_{tag})", f"echo RESULT {tag} ioffstack $&result"]

    control.append(f"ac lin 1 {AC_FREQ:g} {AC_FREQ:g}")
    for device in DEVICES:
        tag = device.tag
        for key, source in (("cgg", f"vgc_{tag}"), ("cdd", f"vdc_{tag}")):
            control += [f"let result = -imag(i({source}))/(2*pi*{AC_FREQ:g})",
                        f"echo RESULT {tag} {key} $&result"]
    for device in DEVICES:
        if device.cascode:
            tag = device.tag
            control += [f"alter vdc_{tag} dc = {fmt(HV_VDS_CAP)}",
                        f"ac lin 1 {AC_FREQ:g} {AC_FREQ:g}",
                        f"let result = -imag(i(vdc_{tag}))/(2*pi*{AC_FREQ:g})",
                        f"echo RESULT {tag} cddhigh $&result"]

    control.append(".endc")
    return "\n".join(lines + control + [".end", ""])


def read_sweep(folder, name, start, stop, step):
    path = folder / name
    if not path.is_file():
        raise TableError(f"{path} was not written")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise TableError(f"{path} cannot be read: {error}") from None
    count = round(abs(stop - start) / step) + 1
    if data.shape != (count, 2) or not np.all(np.isfinite(data)):
        raise TableError(f"{path} holds {data.shape} values, expected {count} finite points")
    return np.abs(data[:, 0] - start), data[:, 1]


def threshold(vgs, current, level, where):
    above = np.nonzero(current >= level)[0]
    if len(above) == 0 or above[0] == 0 or np.any(current[above[0]:] < level):
        raise TableError(f"{where}: drain current does not cross {level:.3g} A once")
    i = above[0]
    low, high = math.log(current[i - 1]), math.log(current[i])
    return vgs[i - 1] + (math.log(level) - low) / (high - low) * (vgs[i] - vgs[i - 1])


def require(results, tag, key, where, positive=True):
    value = results.get((tag, key))
    if value is None or not math.isfinite(value) or (positive and value <= 0):
        raise TableError(f"{where}: {key} of {tag} missing or not positive ({value})")
    return value


def device_tables(point, folder, results):
    section, temp, vdd = point
    where = f"device run {section} {temp} C"
    gm_rows, summary_rows = [], []
    for device in DEVICES:
        tag = device.tag
        per_um = 1.0 / WIDTH_UM
        level = device.vth_current() * WIDTH_UM

        vgs, current = read_sweep(folder, f"gm_{tag}.txt", 0.0, vdd + GATE_OVERRANGE, SWEEP_STEP)
        if np.any(current <= 0):
            raise TableError(f"{where}: {tag} sweep has a non-positive drain current")
        vth = threshold(vgs, current, level, f"{where} {tag}")
        gm_id = np.gradient(np.log(current), vgs)
        stride = round(TABLE_STEP / SWEEP_STEP)
        for i in range(0, len(vgs), stride):
            gm_rows.append([device.model, section, temp, device.length, vgs[i], vgs[i] - vth,
                            current[i] * per_um * 1e6, gm_id[i]])

        def ua(key):
            return require(results, tag, key, where) * per_um * 1e6

        row = {
            "device": device.model, "corner": section, "temp_c": temp, "l_um": device.length,
            "vdd_v": vdd, "vth_v": vth,
            "ron_ohm_um": RON_VDS / require(results, tag, "ron", where) * WIDTH_UM,
            "idsat_ua_per_um": ua("idsat"),
            "cgg_ff_per_um": require(results, tag, "cgg", where) * per_um * 1e15,
            "cdd_ff_per_um": require(results, tag, "cdd", where) * per_um * 1e15,
            "ioff_na_per_um": ua("ioff") * 1e3,
        }
        if device.pmos:
            row["ioff_stack_na_per_um"] = ua("ioffstack") * 1e3
        if device.cascode:
            start = BODY_VSB
            vgb, body_current = read_sweep(folder, f"body_{tag}.txt", start,
                                           start + vdd + GATE_OVERRANGE, SWEEP_STEP)
            if np.any(body_current <= 0):
                raise TableError(f"{where}: {tag} body sweep has a non-positive drain current")
            row["vth_vsb_v"] = threshold(vgb, body_current, level, f"{where} {tag} body")
            row["ron_boot_ohm_um"] = RON_VDS / require(results, tag, "ronboot", where) * WIDTH_UM
            for vgs_value in HV_VGS:
                for vds_value in HV_VDS:
                    column = f"id_vgs{vgs_value:.1f}_vds{vds_value:.1f}_ua_per_um".replace(".", "p")
                    row[column] = ua(f"id_{vgs_value}_{vds_value}")
            row["cdd_hv2v_ff_per_um"] = require(results, tag, "cddhigh", where) * per_um * 1e15
        summary_rows.append(row)
    return gm_rows, summary_rows


# inverter delay deck

def fingers(width_um):
    return max(1, math.ceil(width_um / MAX_FINGER_UM - 1e-9))


def inverter(name, output, gate, wn):
    wp = PMOS_RATIO * wn
    return [f"x{name}n {output} {gate} 0 0 sg13_lv_nmos w={fmt(wn)}u l={LV_LENGTH}u ng={fingers(wn)}",
            f"x{name}p {output} {gate} vddd vddd sg13_lv_pmos w={fmt(wp)}u l={LV_LENGTH}u "
            f"ng={fingers(wp)}"]


def switch_gate_side_um():
    # cap_cmim is 1.5 fF/um^2 plus 40 aF/um of edge at cap_typ
    area, edge = 1.5e-3, 40e-6 * 4
    return (-edge + math.sqrt(edge * edge + 4 * area * SWITCH_GATE_PF)) / (2 * area)


def delay_cases():
    cases = [(wn, f"fo{fanout:g}", fanout) for wn in INVERTER_WN for fanout in FANOUTS]
    cases += [(wn, f"{SWITCH_GATE_PF:g}pF", None) for wn in SWITCH_GATE_WN]
    return cases


def delay_deck(section, temp, vddd):
    # the switch gate stands for MOS gate charge, so it does not follow the MIM corner
    lines = [f"inverter delay {section} {temp} C vddd {vddd}",
             spice_lib("cornerMOSlv.lib", f"mos_{section}"),
             spice_lib("cornerCAP.lib", "cap_typ"),
             f".temp {temp}",
             ".option method=gear reltol=1e-4",
             f"vsupply vddd 0 {fmt(vddd)}",
             f"vin in 0 pulse(0 {fmt(vddd)} {EDGE_START:g} {INPUT_EDGE:g} {INPUT_EDGE:g} "
             f"{HALF_PERIOD - INPUT_EDGE:g} {2 * HALF_PERIOD:g})", ""]
    saves = []
    control = [".control", "set num_threads=1"]
    half, low, high = vddd / 2, 0.1 * vddd, 0.9 * vddd
    rise_window = (EDGE_START / 2, EDGE_START + HALF_PERIOD - EDGE_START / 2)
    fall_window = (rise_window[1], rise_window[1] + HALF_PERIOD)

    for index, (wn, label, fanout) in enumerate(delay_cases()):
        driver = fanout if fanout else 4.0
        lines.append(f"* case {index}: wn {wn:g} um, load {label}")
        lines += inverter(f"pre{index}", f"a{index}", "in", wn / driver)
        lines += inverter(f"dut{index}", f"y{index}", f"a{index}", wn)
        lines.append(f"vprobe{index} y{index} z{index} 0")
        if fanout:
            lines += inverter(f"load{index}", f"w{index}", f"z{index}", wn * fanout)
            lines += inverter(f"next{index}", f"v{index}", f"w{index}", wn * fanout * fanout)
        else:
            side = switch_gate_side_um()
            lines.append(f"xgate{index} z{index} 0 cap_cmim w={side:.4f}u l={side:.4f}u")
        lines.append("")
        saves += [f"a{index}", f"y{index}", f"i(vprobe{index})"]

        a, y = f"v(a{index})", f"v(y{index})"
        measures = [
            ("tplh", f"trig {a} val={fmt(half)} fall=1 targ {y} val={fmt(half)} rise=1"),
            ("tphl", f"trig {a} val={fmt(half)} rise=1 targ {y} val={fmt(half)} fall=1"),
            ("trise", f"trig {y} val={fmt(low)} rise=1 targ {y} val={fmt(high)} rise=1"),
            ("tfall", f"trig {y} val={fmt(high)} fall=1 targ {y} val={fmt(low)} fall=1"),
            ("qrise", f"integ i(vprobe{index}) from={rise_window[0]:g} to={rise_window[1]:g}"),
            ("qfall", f"integ i(vprobe{index}) from={fall_window[0]:g} to={fall_window[1]:g}"),
        ]
        for key, spec in measures:
            control += [f"meas tran {key}{index} {spec}", f"echo RESULT {index} {key} $&{key}{index}"]

    stop = EDGE_START + 2 * HALF_PERIOD
    control.insert(2, "save " + " ".join(saves))
    control.insert(3, f"tran {TRAN_STEP:g} {stop:g} 0 {TRAN_STEP:g}")
    control.append(".endc")
    return "\n".join(lines + control + [".end", ""])


def delay_rows(point, vddd, results):
    section, temp, _ = point
    where = f"delay run {section} {temp} C vddd {vddd}"
    rows = []
    for index, (wn, label, _) in enumerate(delay_cases()):
        tag = str(index)
        tplh = require(results, tag, "tplh", where)
        tphl = require(results, tag, "tphl", where)
        trise = require(results, tag, "trise", where)
        tfall = require(results, tag, "tfall", where)
        charge_rise = require(results, tag, "qrise", where)
        charge_fall = -require(results, tag, "qfall", where, positive=False)
        if charge_fall <= 0:
            raise TableError(f"{where}: load charge of case {index} has the wrong sign")
        rows.append({
            "case": index, "corner": section, "temp_c": temp, "vddd_v": vddd, "wn_um": wn,
            "load": label,
            "load_ff": (charge_rise + charge_fall) / 2 / vddd * 1e15,
            "tpd_ps": (tplh + tphl) / 2 * 1e12,
            "tplh_ps": tplh * 1e12, "tphl_ps": tphl * 1e12,
            "edge_ps": (trise + tfall) / 2 * 1e12,
        })
    return rows


def add_slopes(rows):
    groups = {}
    for row in rows:
        groups.setdefault((row["corner"], row["temp_c"], row["wn_um"], row["load"]), []).append(row)
    for group in groups.values():
        group.sort(key=lambda row: row["vddd_v"])
        supply = np.array([row["vddd_v"] for row in group])
        delay = np.array([row["tpd_ps"] for row in group])
        if len(supply) != len(VDDD_LIST):
            raise TableError(f"delay group {group[0]['corner']} {group[0]['wn_um']} is incomplete")
        slope = np.gradient(delay, supply) * 0.01
        for row, value in zip(group, slope):
            row["slope_ps_per_10mv"] = value


# runs

@dataclass
class Job:
    name: str
    deck: str
    folder: pathlib.Path = None
    results: dict = None


FAILURE = re.compile(r"^\s*(error|fatal)|timestep too small|singular matrix|no convergence"
                     r"|simulation\(s\) aborted|measurement .* failed", re.IGNORECASE | re.MULTILINE)
RESULT = re.compile(r"^RESULT (\S+) (\S+) (\S+)\s*$", re.MULTILINE)


def run_job(job, work):
    job.folder = work / job.name
    if job.folder.exists():
        shutil.rmtree(job.folder)
    job.folder.mkdir(parents=True)
    shutil.copy(SPICEINIT, job.folder / ".spiceinit")
    (job.folder / "deck.sp").write_text(job.deck)
    env = dict(os.environ, PDK_ROOT=str(PDK_ROOT), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    process = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=job.folder, env=env,
                             stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (job.folder / "deck.log").write_text(process.stdout)
    if process.returncode != 0:
        raise TableError(f"ngspice run {job.name} exited with {process.returncode}, "
                         f"see {job.folder / 'deck.log'}")
    failure = FAILURE.search(process.stdout)
    if failure:
        raise TableError(f"ngspice run {job.name} reported '{failure.group(0).strip()}', "
                         f"see {job.folder / 'deck.log'}")
    job.results = {}
    for tag, key, text in RESULT.findall(process.stdout):
        try:
            job.results[(tag, key)] = float(text)
        except ValueError:
            raise TableError(f"ngspice run {job.name}: {tag} {key} reads '{text}'") from None
    return job


def run_all(jobs, work):
    errors = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        futures = {pool.submit(run_job, job, work): job for job in jobs}
        for future in concurrent.futures.as_completed(futures):
            try:
                future.result()
            except (TableError, OSError) as error:
                errors.append(str(error))
    if errors:
        errors.sort()
        more = f" and {len(errors) - 3} more failed runs" if len(errors) > 3 else ""
        raise TableError("; ".join(errors[:3]) + more)


# output

SOURCE_NOTE = ["written by scripts/tables.py (make tables)",
               "kit IHP SG13G2, ngspice with the kit's PSP 103.6 OSDI models"]


def write_csv(path, notes, columns, rows):
    lines = [f"# {note}" for note in SOURCE_NOTE + notes]
    lines.append(",".join(columns))
    for row in rows:
        values = row if isinstance(row, list) else [row.get(column, "") for column in columns]
        lines.append(",".join(value if isinstance(value, str) else fmt(value) for value in values))
    temporary = path.with_name(path.name + ".partial")
    temporary.write_text("\n".join(lines) + "\n")
    return temporary


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=pathlib.Path, required=True, help="folder for the CSV tables")
    parser.add_argument("--work", type=pathlib.Path, required=True, help="scratch folder for ngspice")
    args = parser.parse_args()

    try:
        if not SPICEINIT.is_file():
            raise TableError(f"kit ngspice setup {SPICEINIT} not found, check PDK_ROOT")
        if shutil.which("ngspice") is None:
            raise TableError("ngspice is not on the PATH")
        args.work.mkdir(parents=True, exist_ok=True)

        device_jobs = {point: Job(f"devices_{point[0]}_{point[1]}", device_deck(*point))
                       for point in DEVICE_POINTS}
        delay_jobs = {(point, vddd): Job(f"delay_{point[0]}_{point[1]}_{vddd:.2f}",
                                         delay_deck(point[0], point[1], vddd))
                      for point in DELAY_POINTS for vddd in VDDD_LIST}
        run_all(list(device_jobs.values()) + list(delay_jobs.values()), args.work.resolve())

        gm_rows, summary_rows = [], []
        for point, job in device_jobs.items():
            gm, summary = device_tables(point, job.folder, job.results)
            gm_rows += gm
            summary_rows += summary
        inverter_rows = []
        for (point, vddd), job in delay_jobs.items():
            inverter_rows += delay_rows(point, vddd, job.results)
        add_slopes(inverter_rows)
    except TableError as error:
        sys.exit(f"tables.py: {error}")

    sections = "cornerMOSlv.lib and cornerMOShv.lib sections mos_tt, mos_ss and mos_ff"
    device_notes = [
        sections,
        f"W = {WIDTH_UM:g} um in {FINGERS} fingers with junction areas from the kit, "
        "bulk tied to source, figures per um of width",
        "PMOS voltages and currents are magnitudes",
    ]
    gm_columns = ["device", "corner", "temp_c", "l_um", "vgs_v", "vov_v", "id_ua_per_um",
                  "gm_id_per_v"]
    gm_notes = device_notes + [
        "vds is vdd/2 for lv devices and 1.0 V for hv, vov is vgs less vth_v of mos_summary.csv",
        "gm_id_per_v is the derivative of ln(id) on a 5 mV sweep",
    ]
    summary_columns = ["device", "corner", "temp_c", "l_um", "vdd_v", "vth_v", "vth_vsb_v",
                       "ron_ohm_um", "ron_boot_ohm_um", "idsat_ua_per_um"]
    summary_columns += [f"id_vgs{vgs:.1f}_vds{vds:.1f}_ua_per_um".replace(".", "p")
                        for vgs in HV_VGS for vds in HV_VDS]
    summary_columns += ["cgg_ff_per_um", "cdd_ff_per_um", "cdd_hv2v_ff_per_um", "ioff_na_per_um",
                        "ioff_stack_na_per_um"]
    summary_notes = device_notes + [
        "vth_v: constant-current threshold, vgs at id = 100 nA x W/L, at the vds of mos_gmid.csv",
        f"vth_vsb_v (hv nmos): the same with the source {BODY_VSB} V above the grounded bulk",
        f"ron_ohm_um: vds/id at vds = {RON_VDS * 1000:g} mV and vgs = vdd, "
        f"ron_boot_ohm_um (hv nmos) at vgs = vdd + {BOOTSTRAP} V",
        "idsat_ua_per_um at vgs = vds = vdd, id_vgsX_vdsY (hv nmos) at the given vgs and vds",
        f"cgg at vgs = vdd and vds = 0, cdd with the device off at vds = vdd/2, "
        f"cdd_hv2v (hv nmos) at vds = {HV_VDS_CAP} V, both from an ac run at {AC_FREQ / 1e6:g} MHz",
        "ioff at vgs = 0 and vds = vdd, into the drain",
        "ioff_stack (PMOS): two equal devices in series, both gates and the well at the source, "
        "per um of one device",
    ]
    inverter_columns = ["corner", "temp_c", "vddd_v", "wn_um", "load", "load_ff", "tpd_ps",
                        "tplh_ps", "tphl_ps", "edge_ps", "slope_ps_per_10mv"]
    inverter_notes = [
        "cornerMOSlv.lib sections mos_tt, mos_ss and mos_ff, cornerCAP.lib cap_typ",
        f"static inverter of sg13_lv_nmos and sg13_lv_pmos, L = {LV_LENGTH} um, wp = "
        f"{PMOS_RATIO:g} x wn, fingers of at most {MAX_FINGER_UM:g} um",
        "input edge from an inverter of wn/fanout (wn/4 for the switch gate), "
        f"itself driven by a {INPUT_EDGE * 1e12:g} ps ramp",
        "fanout loads are inverters of fanout x wn, each loaded by one of fanout^2 x wn",
        f"the {SWITCH_GATE_PF:g}pF load is a cap_cmim at cap_typ in every corner, "
        "standing for the switch gate",
        "load_ff: charge into the load over one full swing, divided by vddd, mean of both edges",
        "tpd_ps: mean of tplh and tphl at 50%, edge_ps: mean 10-90% rise and fall time",
        "slope_ps_per_10mv: d(tpd)/d(vddd) over the vddd points of the same case, times 10 mV",
    ]
    order = [point[:2] for point in DELAY_POINTS]
    inverter_rows.sort(key=lambda row: (order.index((row["corner"], row["temp_c"])), row["case"],
                                        row["vddd_v"]))

    args.out.mkdir(parents=True, exist_ok=True)
    staged = [
        (write_csv(args.out / "mos_gmid.csv", gm_notes, gm_columns, gm_rows), "mos_gmid.csv"),
        (write_csv(args.out / "mos_summary.csv", summary_notes, summary_columns, summary_rows),
         "mos_summary.csv"),
        (write_csv(args.out / "inverter_delay.csv", inverter_notes, inverter_columns,
                   inverter_rows), "inverter_delay.csv"),
    ]
    for temporary, name in staged:
        os.replace(temporary, args.out / name)
    print(f"tables.py: wrote {', '.join(name for _, name in staged)} to {args.out}")


if __name__ == "__main__":
    main()
