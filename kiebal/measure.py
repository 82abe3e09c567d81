"""Waveform measurements for the KIEBAL benches: tones, spectra, envelopes, supply power and device stress."""

import math
from typing import NamedTuple

import numpy as np

F0 = 2.45e9
SAMPLES_PER_PERIOD = 64

# A window counts as whole periods when it is within this fraction of a period of a whole number.
PERIOD_TOLERANCE = 1e-3


class MeasureError(Exception):
    pass


class Spur(NamedTuple):
    dbc: float
    frequency: float


class Sidebands(NamedTuple):
    dbc: float
    low_dbc: float
    high_dbc: float


class Peak(NamedTuple):
    value: float
    device: object


# Windows

def _trace(time, v):
    time = np.asarray(time, dtype=float)
    v = np.asarray(v)
    if time.ndim != 1 or v.shape != time.shape:
        raise MeasureError(f"time and signal differ in shape ({time.shape} and {v.shape})")
    if len(time) < 2:
        raise MeasureError("the run holds fewer than two time points")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time is not in order")
    return time, v


def covers(time, t_start, t_stop):
    """Error unless the run's time points cover the window."""
    time = np.asarray(time, dtype=float)
    if not t_stop > t_start:
        raise MeasureError(f"window {t_start:.4g} s to {t_stop:.4g} s is empty")
    slack = 1e-6 * (t_stop - t_start)
    if time[0] > t_start + slack:
        raise MeasureError(
            f"the run starts at {time[0] * 1e9:.4g} ns, after the window start {t_start * 1e9:.4g} ns")
    if time[-1] < t_stop - slack:
        raise MeasureError(f"the run ends at {time[-1] * 1e9:.4g} ns, before the window end {t_stop * 1e9:.4g} ns")


def _finite(values, what):
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{what} holds values that are not finite")
    return values


def whole_periods(t_start, t_stop, frequency):
    """Number of whole periods of frequency in the window, or an error if it is not whole."""
    if frequency <= 0:
        raise MeasureError(f"frequency {frequency:.4g} Hz is not positive")
    periods = (t_stop - t_start) * frequency
    count = round(periods)
    if periods < 1 - PERIOD_TOLERANCE:
        raise MeasureError(
            f"window of {(t_stop - t_start) * 1e9:.4g} ns is shorter than one period of {frequency:.6g} Hz")
    if abs(periods - count) > PERIOD_TOLERANCE:
        raise MeasureError(
            f"window of {(t_stop - t_start) * 1e9:.6g} ns holds {periods:.4f} periods of {frequency:.6g} Hz, "
            "not a whole number")
    return count


def resample(time, v, t_start, t_stop, f0=F0, samples_per_period=SAMPLES_PER_PERIOD):
    """The window on a uniform grid of samples_per_period points a carrier period, stop excluded."""
    time, v = _trace(time, v)
    covers(time, t_start, t_stop)
    first = max(np.searchsorted(time, t_start, side="right") - 1, 0)
    last = np.searchsorted(time, t_stop, side="left") + 1
    _finite(v[first:last], "the signal in the window")
    count = max(1, round((t_stop - t_start) * f0 * samples_per_period))
    grid = t_start + (t_stop - t_start) * np.arange(count) / count
    return grid, np.interp(grid, time, v)


# Tones

def tone(time, v, frequency, t_start, t_stop, f0=F0, samples_per_period=SAMPLES_PER_PERIOD):
    """Complex amplitude A of the tone, so that it is Re(A exp(j 2 pi f t)) with t the absolute time."""
    duration = t_stop - t_start
    if frequency != 0:
        whole_periods(t_start, t_stop, frequency)
    grid, values = resample(time, v, t_start, t_stop, f0, samples_per_period)
    sample_rate = len(grid) / duration
    if frequency >= sample_rate / 2:
        raise MeasureError(f"{frequency:.6g} Hz is above the grid's Nyquist frequency {sample_rate / 2:.6g} Hz")
    if frequency == 0:
        return complex(np.mean(values))
    return complex(2 * np.mean(values * np.exp(-2j * np.pi * frequency * grid)))


def fundamental(time, v, f0, t_start, t_stop, samples_per_period=SAMPLES_PER_PERIOD):
    return tone(time, v, f0, t_start, t_stop, f0, samples_per_period)


def power_dbm(amplitude, r=50.0):
    """Power of a sine of peak amplitude into r, in dBm. Zero amplitude gives -inf."""
    watts = np.abs(amplitude) ** 2 / (2 * r)
    with np.errstate(divide="ignore"):
        dbm = 10 * np.log10(watts / 1e-3)
    return float(dbm) if np.ndim(dbm) == 0 else dbm


def dbc(amplitude, carrier):
    if abs(carrier) == 0:
        raise MeasureError("the carrier amplitude is zero")
    if abs(amplitude) == 0:
        raise MeasureError("the tone amplitude is exactly zero, so its dBc is not a number")
    return 10 * math.log10(abs(amplitude) ** 2 / abs(carrier) ** 2)


def spectrum(time, v, f0, t_start, t_stop, samples_per_period=SAMPLES_PER_PERIOD):
    """Frequencies and single-sided peak amplitudes of the window, one bin per 1/(t_stop - t_start)."""
    whole_periods(t_start, t_stop, f0)
    grid, values = resample(time, v, t_start, t_stop, f0, samples_per_period)
    count = len(grid)
    bins = np.fft.rfft(values) / count
    amplitudes = 2 * np.abs(bins)
    amplitudes[0] /= 2
    if count % 2 == 0:
        amplitudes[-1] /= 2
    frequencies = np.arange(len(bins)) / (t_stop - t_start)
    return frequencies, amplitudes


def largest_spur(time, v, f0, t_start, t_stop, carrier=None, harmonics=True,
                 samples_per_period=SAMPLES_PER_PERIOD):
    """Largest tone other than DC (and, with harmonics, every multiple of f0), in dBc against carrier.

    carrier is a peak amplitude; without one, the window's own fundamental is used.
    """
    periods = whole_periods(t_start, t_stop, f0)
    frequencies, amplitudes = spectrum(time, v, f0, t_start, t_stop, samples_per_period)
    if carrier is None:
        carrier = fundamental(time, v, f0, t_start, t_stop, samples_per_period)
    index = np.arange(len(amplitudes))
    candidate = index > 0
    if harmonics:
        candidate &= index % periods != 0
    if not np.any(candidate):
        raise MeasureError("the window has no bin off the carrier's harmonics")
    worst = np.flatnonzero(candidate)[np.argmax(amplitudes[candidate])]
    return Spur(dbc(amplitudes[worst], carrier), float(frequencies[worst]))


def sidebands(time, v, f0, fm, t_start, t_stop, samples_per_period=SAMPLES_PER_PERIOD):
    """Sidebands at f0 - fm and f0 + fm in dBc against the window's own carrier, and the larger one."""
    whole_periods(t_start, t_stop, f0)
    whole_periods(t_start, t_stop, fm)
    if not fm < f0:
        raise MeasureError(f"modulation {fm:.6g} Hz is not below the carrier {f0:.6g} Hz")
    carrier = tone(time, v, f0, t_start, t_stop, f0, samples_per_period)
    low = dbc(tone(time, v, f0 - fm, t_start, t_stop, f0, samples_per_period), carrier)
    high = dbc(tone(time, v, f0 + fm, t_start, t_stop, f0, samples_per_period), carrier)
    return Sidebands(max(low, high), low, high)


# Envelope and edges

def envelope(time, v, f0, t_start, t_stop, samples_per_period=SAMPLES_PER_PERIOD):
    """Peak amplitude of f0 over each whole carrier period from t_start, with the period centres."""
    period = 1 / f0
    count = math.floor((t_stop - t_start) * f0 + PERIOD_TOLERANCE)
    if count < 1:
        raise MeasureError(f"window of {(t_stop - t_start) * 1e9:.4g} ns is shorter than one carrier period")
    end = t_start + count * period
    grid, values = resample(time, v, t_start, end, f0, samples_per_period)
    rows = values.reshape(count, samples_per_period)
    phase = np.exp(-2j * np.pi * np.arange(samples_per_period) / samples_per_period)
    amplitudes = 2 * np.abs(rows @ phase) / samples_per_period
    centres = t_start + (np.arange(count) + 0.5) * period
    return centres, amplitudes


def settle_time(times, level_db, t_edge, final_db, tolerance_db=1.0):
    """Time from t_edge after which level_db stays within tolerance_db of final_db.

    The last excursion is interpolated between the envelope points on either side of it.
    """
    times = np.asarray(times, dtype=float)
    level_db = np.asarray(level_db, dtype=float)
    if not np.isfinite(final_db):
        raise MeasureError("the final level is not finite")
    after = times >= t_edge
    if not np.any(after):
        raise MeasureError(f"the envelope ends before the edge at {t_edge * 1e9:.4g} ns")
    times, level_db = times[after], level_db[after]
    deviation = np.abs(level_db - final_db)
    outside = ~(deviation <= tolerance_db)
    if outside[-1]:
        raise MeasureError(
            f"the envelope is still {deviation[-1]:.3g} dB from its final level at {times[-1] * 1e9:.4g} ns"
        )
    if not np.any(outside):
        return float(times[0] - t_edge)
    last = np.flatnonzero(outside)[-1]
    if np.isfinite(deviation[last]):
        share = (deviation[last] - tolerance_db) / (deviation[last] - deviation[last + 1])
    else:
        share = 1.0
    settled = times[last] + share * (times[last + 1] - times[last])
    return float(settled - t_edge)


def crossing(time, v, level, rising=True, after=None):
    """First time, after the given one, at which v crosses level in the given direction."""
    time, v = _trace(time, v)
    _finite(v, "the signal")
    if after is not None:
        keep = np.flatnonzero(time >= after)
        if len(keep) == 0:
            raise MeasureError(f"the run ends before {after * 1e9:.4g} ns")
        first = max(keep[0] - 1, 0)
        time, v = time[first:], v[first:]
    before, later = v[:-1], v[1:]
    if rising:
        hits = np.flatnonzero((before < level) & (later >= level))
    else:
        hits = np.flatnonzero((before > level) & (later <= level))
    for index in hits:
        t0, t1 = time[index], time[index + 1]
        share = (level - before[index]) / (later[index] - before[index])
        moment = t0 + share * (t1 - t0)
        if after is None or moment >= after:
            return float(moment)
    direction = "rising" if rising else "falling"
    since = f" after {after * 1e9:.4g} ns" if after is not None else ""
    raise MeasureError(f"no {direction} crossing of {level:.4g}{since}")


# Window statistics

def _inside(time, v, t_start, t_stop):
    """Samples in the window, with the window's ends interpolated in."""
    time, v = _trace(time, v)
    covers(time, t_start, t_stop)
    t_stop = min(t_stop, time[-1])
    t_start = max(t_start, time[0])
    middle = (time > t_start) & (time < t_stop)
    times = np.concatenate(([t_start], time[middle], [t_stop]))
    values = np.concatenate(([np.interp(t_start, time, v)], v[middle], [np.interp(t_stop, time, v)]))
    return times, _finite(values, "the signal in the window")


def mean(time, v, t_start, t_stop):
    """Time average over the window, exact for the piecewise-linear trace."""
    times, values = _inside(time, v, t_start, t_stop)
    return float(np.trapezoid(values, times) / (times[-1] - times[0]))


def minimum(time, v, t_start, t_stop):
    return float(np.min(_inside(time, v, t_start, t_stop)[1]))


def maximum(time, v, t_start, t_stop):
    return float(np.max(_inside(time, v, t_start, t_stop)[1]))


def supply_power(time, v, i, t_start, t_stop):
    """Mean power delivered by a source, from its + node voltage and its current into the + node."""
    v = np.asarray(v, dtype=float)
    i = np.asarray(i, dtype=float)
    if v.shape != i.shape:
        raise MeasureError(f"voltage and current differ in shape ({v.shape} and {i.shape})")
    return mean(time, -v * i, t_start, t_stop)


def supply_current(time, i, t_start, t_stop):
    """Mean current delivered by a source, positive out of its + node."""
    return mean(time, -np.asarray(i, dtype=float), t_start, t_stop)


def charge_current(time, v, capacitance, t_start, t_stop):
    """Mean current that charges capacitance from v(t_start) to v(t_stop) over the window."""
    times, values = _inside(time, v, t_start, t_stop)
    return float(capacitance * (values[-1] - values[0]) / (times[-1] - times[0]))


# Device stress

# Terminal pairs held to the oxide's limit, as (name, first terminal, second terminal)
PAIRS = (("ds", "drain", "source"), ("gs", "gate", "source"), ("gd", "gate", "drain"))


def peak_stress(vectors, devices, t_start, t_stop, kinds=("lv", "hv")):
    """Largest |Vds|, |Vgs| and |Vgd| in the window for each device kind, with the device that sets each.

    Returns {kind: {"ds": Peak, "gs": Peak, "gd": Peak}}. vectors is a raw.Plot. Every kind in
    kinds must have at least one device.
    """
    time = np.asarray(vectors.time, dtype=float)
    covers(time, t_start, t_stop)
    inside = (time >= t_start) & (time <= t_stop)
    if not np.any(inside):
        raise MeasureError("no time point falls in the window")
    peaks = {}
    for device in devices:
        if device.kind not in kinds:
            continue
        worst = peaks.setdefault(device.kind, {})
        for pair, first, second in PAIRS:
            high = np.asarray(vectors.voltage(getattr(device, first)))[inside]
            low = np.asarray(vectors.voltage(getattr(device, second)))[inside]
            value = float(np.max(np.abs(_finite(high - low, f"v{pair} of {device.name}"))))
            if pair not in worst or value > worst[pair].value:
                worst[pair] = Peak(value, device)
    missing = [kind for kind in kinds if kind not in peaks]
    if missing:
        raise MeasureError(f"no {' or '.join(missing)} device in the netlist")
    return peaks
