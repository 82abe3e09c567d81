"""Figures of each KIEBAL bench, from the raw file and netlist in its run folder."""

import argparse
import math
import os
import re
import sys

import numpy as np

from kiebal import measure, netlist, raw
from kiebal.measure import F0, MeasureError

# Output power windows of the restart bench, 49 carrier periods
WINDOW = 20e-9

# The drive must run this long before the power-down window, so that the supplies have settled.
DRIVE_SETTLE = 40e-9

# Options taken as text, not as numbers
TEXT_OPTIONS = ("sections", "caps", "ground", "scope", "kinds")

SUFFIXES = {
    "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6,
    "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
}

NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpf])?(s|hz|ohm)?$")


def spice_number(text):
    """A number with an optional SPICE suffix and unit, so 20n, 20ns and 2e-8 are equal."""
    match = NUMBER.match(text.strip().lower())
    if not match:
        raise argparse.ArgumentTypeError(f"{text!r} is not a number")
    value = float(match.group(1))
    if match.group(2):
        value *= SUFFIXES[match.group(2)]
    return value


# Harmonics printed by the pa bench
HARMONICS = (2, 3, 4, 5)


# Shared pieces

def _output_power(plot, t_start, t_stop, f0, load):
    carrier = measure.fundamental(plot.time, plot.voltage("rfout"), f0, t_start, t_stop)
    return carrier, measure.power_dbm(carrier, load)


def _harmonics(plot, carrier, t_start, t_stop, f0):
    figures = {}
    for order in HARMONICS:
        tone = measure.tone(plot.time, plot.voltage("rfout"), order * f0, t_start, t_stop, f0)
        figures[f"h{order}_dbc"] = measure.dbc(tone, carrier)
    return figures


def _stress(plot, deck, t_start, t_stop, scope=None, kinds=("lv", "hv")):
    """Peak |Vds|, |Vgs| and |Vgd| of each oxide kind, with the device behind each on standard error.

    scope, where given, keeps only the devices under those top-level instances.
    """
    devices = netlist.devices(deck)
    if scope is not None:
        devices = [d for d in devices if d.name.partition(".")[0] in scope]
        absent = sorted(set(scope) - {d.name.partition(".")[0] for d in devices})
        if absent:
            raise MeasureError(f"no kit MOS device under {', '.join(absent)} in {deck}")
    peaks = measure.peak_stress(plot, devices, t_start, t_stop, kinds)
    figures = {}
    for kind, worst in sorted(peaks.items()):
        for pair, peak in worst.items():
            figures[f"v{pair}_{kind}_v"] = peak.value
            print(f"v{pair}_{kind}_v set by {peak.device.name}", file=sys.stderr)
    return figures


# Drain voltage up to which a stack counts as conducting, the voltage of the stage bench's
# stack current row
STACK_ON_V = 0.3


def _saved(plot, name):
    """A device vector saved as name, which ngspice 45 writes as i(name) when it is a current."""
    key = next((key for key in (f"i({name})", name) if key in plot.vectors), None)
    if key is None:
        raise MeasureError(f"{name} is not saved in {plot.source or 'the raw file'}")
    return plot.vectors[key]


def _stacks(plot, deck):
    """Drain node and stack current of every stage, as (stage path, drain, current), sorted.

    The stack current is the sum of the channel currents of a stage's cascodes, the hv NMOS
    directly under an xst_a or xst_b instance. Each must have its ids saved, as
    @n.PATH.nMODEL[ids] (ngspice 45 writes i(@n...[ids])).
    """
    stages = {}
    for device in netlist.devices(deck):
        parent, _, _ = device.name.rpartition(".")
        leaf = parent.rpartition(".")[2]
        if device.model == "sg13_hv_nmos" and leaf in ("xst_a", "xst_b"):
            stages.setdefault(parent, []).append(device)
    stacks = []
    for parent, cascodes in sorted(stages.items()):
        drains = {device.drain for device in cascodes}
        if len(drains) != 1:
            raise MeasureError(f"the cascodes of {parent} do not share one drain ({', '.join(sorted(drains))})")
        total = 0
        for device in cascodes:
            total = total + _saved(plot, f"@n.{device.name}.n{device.model}[ids]")
        stacks.append((parent, drains.pop(), total))
    missing = [leaf.upper() for leaf in "ab" if not any(parent[-1] == leaf for parent, _, _ in stacks)]
    if missing:
        raise MeasureError(f"no cascode of a stage {' or '.join(missing)} in {deck}")
    return stacks


def _stage_peaks(plot, stacks, t_start, t_stop, ground="0"):
    """Largest stack current of the A and B stages over every section, in mA, and the largest
    while the stack has at most STACK_ON_V across it."""
    peaks = {"a": [], "b": []}
    conducting = []
    time = plot.time
    inside = (time >= t_start) & (time <= t_stop)
    for parent, drain, total in stacks:
        peaks[parent[-1]].append(measure.maximum(time, total, t_start, t_stop))
        low = inside & (np.asarray(_die(plot, drain, ground)) <= STACK_ON_V)
        if not np.any(low):
            raise MeasureError(f"the drain of {parent} never falls to {STACK_ON_V} V in the window")
        conducting.append(float(np.max(np.asarray(total)[low])))
    figures = {f"istage_{leaf}_peak_ma": max(found) * 1e3 for leaf, found in peaks.items()}
    figures["istage_on_peak_ma"] = max(conducting) * 1e3
    return figures


# Loss groups of the pa budget, as resistors under each section instance. The route group
# takes every resistor of the VDDPA path and the output: the bench's bond resistor Rpa, the
# straps Rpa1 and Rpa2, the VDDPA decoupling with its damper, the VSEC decoupling and the output
# straps Rout1 and Rout2. The header group is each strap's current times the drop from the
# section's VDDPA to its VSEC, so the strap's own loss stays in the route group.
SECTION_LOSSES = {
    "feed": ("xfeed_a.rs", "xfeed_a.rp", "xfeed_b.rs", "xfeed_b.rp"),
    "balun": ("xser_l.rs", "xser_l.rp", "xblock.r1", "xser_c.r1", "xtrim_a.r1", "xtrim_b.r1"),
    "route": ("xdec.r1",),
}


def _resistor(path, quantity):
    """ngspice's name for a resistor's power (p) or current (i): @rpa[p] on the top level,
    @r.xtop.rout1[p] inside a subcircuit."""
    if "." not in path:
        return f"@{path}[{quantity}]"
    return f"@{path.rpartition('.')[2][0]}.{path}[{quantity}]"


def _loss_budget(plot, stacks, pdc_pa, pout, t_start, t_stop, load, ground="0"):
    """Where the power of VDDPA goes over the window, in mW, from the saves of benches/losses.sp."""
    time = plot.time

    def mean(values):
        return measure.mean(time, values, t_start, t_stop)

    def power(path):
        return mean(_saved(plot, _resistor(path, "p")))

    def inside(parent, name):
        return f"{parent}.{name}" if parent else name

    groups = dict.fromkeys(("header", "feed", "balun", "route"), 0.0)
    tops = set()
    for tag, node in _section_nodes(plot, "vsec"):
        section = node.rpartition(".")[0]
        top = section.rpartition(".")[0]
        strap = inside(top, f"rpa{tag}")
        drop = plot.voltage(inside(top, f"vddpa_{tag}")) - plot.voltage(node)
        groups["header"] += mean(_saved(plot, _resistor(strap, "i")) * drop)
        for group, leaves in SECTION_LOSSES.items():
            groups[group] += sum(power(f"{section}.{leaf}") for leaf in leaves)
        groups["route"] += power(strap) + power(inside(top, f"rout{tag}"))
        tops.add(top)

    # The damper is an rsil, and its r3_cmc model gives no power, so we take v(dpa_r) times the
    # current of the capacitor above it.
    for top in sorted(tops):
        damper = _saved(plot, _resistor(inside(top, "xdpa_d.r1"), "i"))
        groups["route"] += mean(_die(plot, inside(top, "dpa_r"), ground) * damper)
        groups["route"] += power(inside(top, "xdpa.r1")) + power(inside(top, "xdpa_d.r1"))
    groups["route"] += power("rpa")

    # The load's power above the carrier is not in Pout but is no loss either.
    harmonics = mean(plot.voltage("rfout") ** 2) / load - pout

    # The stages have no resistor to read, so they take what is left: switch, cascode, clamp
    # and bias, with the header drive's small share. On a die ground they also take the
    # down-bonds' share. The channel figure (drain voltage times the cascodes' channel current)
    # checks it and leaves out only the gate network.
    remainder = pdc_pa - pout - harmonics - sum(groups.values())
    if remainder < 0:
        raise MeasureError(f"the stacks come out at {remainder * 1e3:.4g} mW, so the groups read more than "
                           f"the {pdc_pa * 1e3:.4g} mW of VDDPA")
    channel = sum(mean(_die(plot, drain, ground) * current) for _, drain, current in stacks)

    figures = {"pout_mw": pout * 1e3, "pout_harmonics_mw": harmonics * 1e3}
    figures.update({f"loss_{group}_mw": value * 1e3 for group, value in groups.items()})
    figures["loss_stacks_mw"] = remainder * 1e3
    figures["loss_stacks_pct"] = 100 * remainder / pdc_pa
    figures["loss_stacks_channel_mw"] = channel * 1e3
    figures["budget_mw"] = (pout + harmonics + sum(groups.values()) + remainder) * 1e3
    return figures


def _die(plot, node, ground):
    """v(node) against the die ground, which is the board ground unless the deck puts a down-bond between."""
    return plot.voltage(node) - plot.voltage(ground)


def _ground_peak(plot, ground, t_start, t_stop):
    """Largest excursion of the die ground from the board ground, or nothing on an ideal ground."""
    if ground.strip().lower() in raw.GROUND:
        return {}
    return {"ground_peak_v": measure.maximum(plot.time, abs(plot.voltage(ground)), t_start, t_stop)}


def _section_nodes(plot, leaf):
    """Every node ending in .leaf, tagged with its section instance less the x (xtop.x1.vsec gives 1)."""
    found = {}
    for node in plot.nodes():
        prefix, dot, last = node.rpartition(".")
        if dot and prefix and last == leaf:
            instance = prefix.rpartition(".")[2]
            tag = instance[1:] if instance.startswith("x") else instance
            if tag in found:
                raise MeasureError(f"nodes {found[tag]} and {node} both give section {tag}")
            found[tag] = node
    if not found:
        raise MeasureError(f"no node named *.{leaf} in {plot.source or 'the raw file'}")
    return sorted(found.items())


def _names(text, what="section"):
    """Distinct names from a list such as "1,2" or "xa1,xh"."""
    tags = [part.strip() for part in text.split(",")]
    if not all(tags) or len(set(tags)) != len(tags):
        raise MeasureError(f"cannot read the {what} list {text!r}")
    return tags


def _caps(text):
    """Node names and capacitances from a list such as "vddpa=1.2n,vsec=200p"."""
    caps = {}
    for entry in filter(None, (part.strip() for part in text.split(","))):
        name, equals, value = entry.partition("=")
        name = name.strip().lower()
        try:
            capacitance = spice_number(value) if equals and name else None
        except argparse.ArgumentTypeError:
            capacitance = None
        if capacitance is None or name in caps:
            raise MeasureError(f"cannot read {entry!r} in the capacitor list {text!r}")
        caps[name] = capacitance
    return caps


def _enable_edge(plot, rising, supply_stop):
    """First crossing of v(en1) through half of VDDD, with VDDD averaged up to supply_stop."""
    time = plot.time
    vddd = measure.mean(time, plot.voltage("vdd_src"), time[0], supply_stop)
    edge = measure.crossing(time, plot.voltage("en1"), vddd / 2, rising=rising)
    if edge <= supply_stop:
        raise MeasureError(
            f"the enable edge at {edge * 1e9:.4g} ns comes before the end of the VDDD average "
            f"at {supply_stop * 1e9:.4g} ns"
        )
    return edge


def _charge_correction(plot, caps, start, stop):
    """Mean current taken up by the listed supply nodes' capacitors over the window."""
    correction = 0.0
    nodes = plot.nodes()
    for name, capacitance in _caps(caps).items():
        matched = [node for node in nodes if node == name or node.rpartition(".")[2] == name]
        if not matched:
            raise MeasureError(f"no node named {name} or *.{name} for the capacitor list")
        for node in matched:
            correction += measure.charge_current(plot.time, plot.voltage(node), capacitance, start, stop)
    return correction


# Benches

def pa(plot, deck, start=20e-9, stop=40e-9, drive_start=1e-9, f0=F0, load=50.0, ground="0"):
    time = plot.time
    carrier, pout_dbm = _output_power(plot, start, stop, f0, load)
    pout = abs(carrier) ** 2 / (2 * load)
    pdc_pa = measure.supply_power(time, plot.voltage("vpa_src"), plot.current("vpa"), start, stop)
    pdc_dd = measure.supply_power(time, plot.voltage("vdd_src"), plot.current("vdd"), start, stop)
    if pdc_pa <= 0:
        raise MeasureError(f"VDDPA delivers {pdc_pa * 1e3:.4g} mW, so no efficiency can be given")

    figures = {
        "pout_dbm": pout_dbm,
        "pdc_mw": (pdc_pa + pdc_dd) * 1e3,
        "pdc_pa_mw": pdc_pa * 1e3,
        "pdc_dd_mw": pdc_dd * 1e3,
        "drain_eff_pct": 100 * pout / pdc_pa,
        "overall_eff_pct": 100 * pout / (pdc_pa + pdc_dd),
    }
    figures.update(_harmonics(plot, carrier, start, stop, f0))
    figures.update(_stress(plot, deck, drive_start, time[-1]))
    stacks = _stacks(plot, deck)
    figures.update(_stage_peaks(plot, stacks, start, stop, ground))

    for tag, node in _section_nodes(plot, "vsec"):
        figures[f"vsec{tag}_mean_v"] = measure.mean(time, _die(plot, node, ground), start, stop)
    for leaf in ("drain_a", "drain_b"):
        for tag, node in _section_nodes(plot, leaf):
            figures[f"vdrain_{leaf[-1]}{tag}_mean_v"] = measure.mean(time, _die(plot, node, ground), start, stop)
    figures.update(_loss_budget(plot, stacks, pdc_pa, pout, start, stop, load, ground))
    figures.update(_ground_peak(plot, ground, start, stop))
    return figures


def step(plot, deck, edge=40e-9, on_start=20e-9, on_stop=40e-9, off_start=80e-9, off_stop=100e-9,
         back_start=140e-9, back_stop=160e-9, f0=F0, load=50.0):
    time = plot.time
    _, pout_on = _output_power(plot, on_start, on_stop, f0, load)
    _, pout_one = _output_power(plot, off_start, off_stop, f0, load)
    _, pout_back = _output_power(plot, back_start, back_stop, f0, load)
    figures = {
        "drop_db": pout_on - pout_one,
        "drop_back_db": pout_back - pout_one,
        "pout_on_dbm": pout_on,
        "pout_one_dbm": pout_one,
    }
    figures.update(_stress(plot, deck, edge, time[-1]))
    figures["vdrain_min_v"] = min(
        measure.minimum(time, plot.voltage(node), edge, time[-1])
        for leaf in ("drain_a", "drain_b")
        for _, node in _section_nodes(plot, leaf)
    )
    figures["vddpa_peak_v"] = measure.maximum(time, plot.voltage("vddpa"), edge, time[-1])
    return figures


def pulse(plot, deck, edge=30e-9, before_start=10e-9, before_stop=30e-9, after_start=60e-9, after_stop=80e-9,
          f0=F0, load=50.0):
    """A short low pulse on one enable: Pout before and after it, and the peaks from its first edge."""
    time = plot.time
    _, pout_before = _output_power(plot, before_start, before_stop, f0, load)
    _, pout_after = _output_power(plot, after_start, after_stop, f0, load)
    figures = {
        "pout_before_dbm": pout_before,
        "pout_after_dbm": pout_after,
        "pout_change_db": pout_after - pout_before,
    }
    figures.update(_stress(plot, deck, edge, time[-1]))
    figures["vddpa_peak_v"] = measure.maximum(time, plot.voltage("vddpa"), edge, time[-1])
    return figures


def wake(plot, deck, supply_stop=5e-9, final_start=100e-9, final_stop=120e-9, tolerance=1.0, f0=F0, load=50.0):
    time = plot.time
    edge = _enable_edge(plot, rising=True, supply_stop=supply_stop)
    if edge >= final_start:
        raise MeasureError(f"the enable edge at {edge * 1e9:.4g} ns is not before the final window")
    _, final_dbm = _output_power(plot, final_start, final_stop, f0, load)
    centres, amplitudes = measure.envelope(time, plot.voltage("rfout"), f0, edge, final_stop)
    settle = measure.settle_time(centres, measure.power_dbm(amplitudes, load), edge, final_dbm, tolerance)
    figures = {"wake_ns": settle * 1e9, "pout_final_dbm": final_dbm}
    figures.update(_stress(plot, deck, edge, time[-1]))
    figures["vddpa_peak_v"] = measure.maximum(time, plot.voltage("vddpa"), edge, time[-1])
    return figures


def shutdown(plot, deck, supply_stop=20e-9, stop=60e-9, drive_start=1e-9):
    time = plot.time
    edge = _enable_edge(plot, rising=False, supply_stop=supply_stop)
    measure.covers(time, edge, stop)
    end = time[-1]
    figures = _stress(plot, deck, drive_start, end)
    figures["vddd_peak_v"] = measure.maximum(time, plot.voltage("vddd"), edge, end)
    figures["vddpa_peak_v"] = measure.maximum(time, plot.voltage("vddpa"), edge, end)
    figures["vsec_min_v"] = min(
        measure.minimum(time, plot.voltage(node), edge, end) for _, node in _section_nodes(plot, "vsec")
    )
    return figures


def powerdown(plot, deck, start=45e-9, stop=65e-9, caps="", f0=F0):
    time = plot.time
    measure.whole_periods(start, stop, f0)
    if start - time[0] < DRIVE_SETTLE:
        raise MeasureError(f"the window starts {(start - time[0]) * 1e9:.4g} ns into the run, "
                           f"less than {DRIVE_SETTLE * 1e9:.4g} ns")
    idd_pa = measure.supply_current(time, plot.current("vpa"), start, stop)
    idd_dd = measure.supply_current(time, plot.current("vdd"), start, stop)

    correction = _charge_correction(plot, caps, start, stop)

    return {
        "idd_ua": (idd_pa + idd_dd - correction) * 1e6,
        "idd_pa_ua": idd_pa * 1e6,
        "idd_dd_ua": idd_dd * 1e6,
        "correction_ua": correction * 1e6,
    }


def powerup(plot, deck, start=80e-9, stop=100e-9, caps=""):
    time = plot.time
    if not time[0] < start < stop:
        raise MeasureError(f"the window from {start * 1e9:.4g} to {stop * 1e9:.4g} ns is not after the run's start")
    figures = _stress(plot, deck, time[0], time[-1])
    figures["vsec_max_v"] = max(
        measure.maximum(time, plot.voltage(node), start, stop) for _, node in _section_nodes(plot, "vsec")
    )

    # VDDPA feeds only the headers, their drive and the cascode bias, so its current after the
    # ramps is their leakage, once the charging of VDDPA and VSEC is taken out.
    idd_pa = measure.supply_current(time, plot.current("vpa"), start, stop)
    idd_dd = measure.supply_current(time, plot.current("vdd"), start, stop)
    figures["ipa_ua"] = (idd_pa - _charge_correction(plot, caps, start, stop)) * 1e6
    figures["idd_dd_ua"] = idd_dd * 1e6
    return figures


def restart(plot, deck, park=30e-9, restart=50e-9, end=90e-9, sections="1,2", f0=F0, load=50.0, ground="0"):
    time = plot.time
    if not park < restart < end:
        raise MeasureError(f"park {park * 1e9:.4g} ns, restart {restart * 1e9:.4g} ns and end "
                           f"{end * 1e9:.4g} ns are not in order")
    measure.covers(time, park - WINDOW, end)
    _, pout_before = _output_power(plot, park - WINDOW, park, f0, load)
    _, pout_after = _output_power(plot, end - WINDOW, end, f0, load)
    figures = {"pout_before_dbm": pout_before, "pout_after_dbm": pout_after}
    figures.update(_stress(plot, deck, park, end))
    figures["vddpa_peak_v"] = measure.maximum(time, _die(plot, "vddpa", ground), park, end)
    figures["vddd_peak_v"] = measure.maximum(time, _die(plot, "vddd", ground), park, end)

    # The first period after the park still holds the last drive edge.
    enabled = _names(sections)
    peaks = []
    for leaf in ("gate_a", "gate_b"):
        gates = dict(_section_nodes(plot, leaf))
        for tag in enabled:
            if tag not in gates:
                raise MeasureError(f"section {tag} has no {leaf} node")
            peaks.append(measure.maximum(time, _die(plot, gates[tag], ground), park + 1 / f0, restart))
    figures["gate_park_max_v"] = max(peaks)
    figures.update(_ground_peak(plot, ground, park, end))
    return figures


def ripple(plot, deck, fm=10e6, start=20e-9, stop=120e-9, f0=F0, load=50.0):
    result = measure.sidebands(plot.time, plot.voltage("rfout"), f0, fm, start, stop)
    _, pout_dbm = _output_power(plot, start, stop, f0, load)
    return {
        "sideband_dbc": result.dbc,
        "sideband_low_dbc": result.low_dbc,
        "sideband_high_dbc": result.high_dbc,
        "pout_dbm": pout_dbm,
    }


def stability_driven(plot, deck, start=20e-9, stop=120e-9, f0=F0, load=50.0):
    spur = measure.largest_spur(plot.time, plot.voltage("rfout"), f0, start, stop)
    _, pout_dbm = _output_power(plot, start, stop, f0, load)
    return {"spur_dbc": spur.dbc, "spur_mhz": spur.frequency / 1e6, "pout_dbm": pout_dbm}


def stability_stopped(plot, deck, driven_start=20e-9, driven_stop=40e-9, stopped_start=60e-9,
                      stopped_stop=160e-9, drive_start=1e-9, f0=F0, load=50.0):
    time = plot.time
    carrier, pout_dbm = _output_power(plot, driven_start, driven_stop, f0, load)

    # Every tone but DC counts here, the carrier's harmonics too, because the drive is stopped.
    spur = measure.largest_spur(time, plot.voltage("rfout"), f0, stopped_start, stopped_stop,
                                carrier=carrier, harmonics=False)
    figures = {"spur_dbc": spur.dbc, "spur_mhz": spur.frequency / 1e6, "pout_dbm": pout_dbm}
    figures.update(_stress(plot, deck, drive_start, time[-1]))
    return figures


def stress(plot, deck, start=0.0, scope="", kinds="lv,hv"):
    """Device stress of a block bench, over the instances in scope, from start to the run's end."""
    time = plot.time
    instances = set(_names(scope, "instance"))
    return _stress(plot, deck, start, time[-1], scope=instances, kinds=tuple(_names(kinds, "device kind")))


BENCHES = {
    "pa": (pa, {"start": "20n", "stop": "40n", "drive_start": "1n", "f0": "2.45g", "load": "50", "ground": "0"}),
    "step": (step, {"edge": "40n", "on_start": "20n", "on_stop": "40n", "off_start": "80n", "off_stop": "100n",
                    "back_start": "140n", "back_stop": "160n", "f0": "2.45g", "load": "50"}),
    "pulse": (pulse, {"edge": "30n", "before_start": "10n", "before_stop": "30n", "after_start": "60n",
                      "after_stop": "80n", "f0": "2.45g", "load": "50"}),
    "wake": (wake, {"supply_stop": "5n", "final_start": "100n", "final_stop": "120n", "tolerance": "1",
                    "f0": "2.45g", "load": "50"}),
    "shutdown": (shutdown, {"supply_stop": "20n", "stop": "60n", "drive_start": "1n"}),
    "powerdown": (powerdown, {"start": "45n", "stop": "65n", "caps": "", "f0": "2.45g"}),
    "powerup": (powerup, {"start": "80n", "stop": "100n", "caps": ""}),
    "restart": (restart, {"park": "30n", "restart": "50n", "end": "90n", "sections": "1,2", "f0": "2.45g",
                          "load": "50", "ground": "0"}),
    "ripple": (ripple, {"fm": "10meg", "start": "20n", "stop": "120n", "f0": "2.45g", "load": "50"}),
    "stability_driven": (stability_driven, {"start": "20n", "stop": "120n", "f0": "2.45g", "load": "50"}),
    "stability_stopped": (stability_stopped, {"driven_start": "20n", "driven_stop": "40n", "stopped_start": "60n",
                                              "stopped_stop": "160n", "drive_start": "1n", "f0": "2.45g",
                                              "load": "50"}),
    "stress": (stress, {"start": "0", "scope": "", "kinds": "lv,hv"}),
}


def run(bench, folder, raw_path=None, deck=None, **options):
    """Figures of one bench as a dict, with every figure finite."""
    function, _ = BENCHES[bench]
    raw_path = os.path.join(folder, raw_path or f"{bench}.raw")
    deck = os.path.join(folder, deck or "run.sp")
    plot = raw.read(raw_path, kind="transient")
    figures = function(plot, deck, **options)
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} came out as {value}")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kiebal.post", description=__doc__.splitlines()[0])
    benches = parser.add_subparsers(dest="bench", required=True)
    for name, (_, defaults) in BENCHES.items():
        sub = benches.add_parser(name)
        sub.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
        sub.add_argument("--raw", help=f"raw file, relative to the run folder (default: {name}.raw)")
        sub.add_argument("--deck", help="netlist, relative to the run folder (default: run.sp)")
        for key, default in defaults.items():
            kind = str if key in TEXT_OPTIONS else spice_number
            sub.add_argument("--" + key.replace("_", "-"), dest=key, type=kind,
                             default=kind(default), help=f"default {default!r}")
    args = parser.parse_args(argv)

    options = {key: getattr(args, key) for key in BENCHES[args.bench][1]}
    folder = args.dir or os.environ.get("SIGNOFF_DIR")
    if not folder and not (args.raw and args.deck):
        print(f"kiebal.post {args.bench}: SIGNOFF_DIR is not set and --dir is not given", file=sys.stderr)
        return 2
    try:
        figures = run(args.bench, folder or ".", args.raw, args.deck, **options)
    except (raw.RawError, netlist.NetlistError, MeasureError) as error:
        print(f"kiebal.post {args.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
