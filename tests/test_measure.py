import math

import numpy as np
import pytest

from kiebal import measure
from kiebal.measure import MeasureError
from kiebal.netlist import Device
from kiebal.raw import Plot

F0 = 2.45e9


# Tones and power

def test_one_volt_sine_into_50_ohm_is_10_dbm(make_time):
    time = make_time(40e-9)
    amplitude = measure.fundamental(time, np.cos(2 * np.pi * F0 * time), F0, 20e-9, 40e-9)
    assert abs(amplitude) == pytest.approx(1.0, abs=2e-4)
    assert measure.power_dbm(1.0) == pytest.approx(10.0, abs=1e-12)
    assert measure.power_dbm(amplitude) == pytest.approx(10.0, abs=2e-3)
    assert measure.power_dbm(2.0, r=100) == pytest.approx(13.0103, abs=1e-4)


def test_fundamental_keeps_the_phase(make_time):
    time = make_time(20e-9)
    signal = 0.5 * np.cos(2 * np.pi * F0 * time - math.pi / 3)
    amplitude = measure.fundamental(time, signal, F0, 0, 20e-9)
    assert abs(amplitude) == pytest.approx(0.5, rel=1e-3)
    assert np.angle(amplitude) == pytest.approx(-math.pi / 3, abs=2e-3)


def test_tone_at_any_grid_frequency(make_time):
    time = make_time(120e-9)
    signal = np.cos(2 * np.pi * F0 * time) + 0.03 * np.sin(2 * np.pi * 340e6 * time)
    assert abs(measure.tone(time, signal, 340e6, 20e-9, 120e-9)) == pytest.approx(0.03, rel=2e-3)
    with pytest.raises(MeasureError, match="not a whole number"):
        measure.tone(time, signal, 345e6, 20e-9, 120e-9)


def test_window_of_partial_periods_fails(make_time):
    time = make_time(40e-9)
    with pytest.raises(MeasureError, match="not a whole number"):
        measure.fundamental(time, np.cos(2 * np.pi * F0 * time), F0, 20e-9, 20.1e-9 + 20e-9)


def test_window_shorter_than_a_period_fails(make_time):
    time = make_time(40e-9)
    with pytest.raises(MeasureError, match="shorter than one period"):
        measure.fundamental(time, np.cos(2 * np.pi * F0 * time), F0, 20e-9, 20.3e-9)


def test_window_past_the_run_end_fails(make_time):
    time = make_time(30e-9)
    with pytest.raises(MeasureError, match="ends at 30 ns"):
        measure.fundamental(time, np.cos(2 * np.pi * F0 * time), F0, 20e-9, 40e-9)


def test_signal_with_nan_fails(make_time):
    time = make_time(40e-9)
    signal = np.cos(2 * np.pi * F0 * time)
    signal[len(signal) * 3 // 4] = np.nan
    with pytest.raises(MeasureError, match="not finite"):
        measure.fundamental(time, signal, F0, 20e-9, 40e-9)


# Spectra

def test_spur_at_known_offset(make_time):
    time = make_time(120e-9)
    signal = (np.cos(2 * np.pi * F0 * time)
              + 0.1 * np.cos(2 * np.pi * 2 * F0 * time)
              + 1e-3 * np.cos(2 * np.pi * (F0 + 30e6) * time)
              + 3e-4 * np.cos(2 * np.pi * 700e6 * time))
    spur = measure.largest_spur(time, signal, F0, 20e-9, 120e-9)
    assert spur.dbc == pytest.approx(-60.0, abs=0.05)
    assert spur.frequency == pytest.approx(F0 + 30e6)

    stopped = signal - np.cos(2 * np.pi * F0 * time)
    every_tone = measure.largest_spur(time, stopped, F0, 20e-9, 120e-9, carrier=1.0, harmonics=False)
    assert every_tone.dbc == pytest.approx(-20.0, abs=0.05)
    assert every_tone.frequency == pytest.approx(2 * F0)


def test_spur_against_a_given_carrier(make_time):
    time = make_time(120e-9)
    signal = 0.004 * np.cos(2 * np.pi * 50e6 * time)
    spur = measure.largest_spur(time, signal, F0, 20e-9, 120e-9, carrier=2.0, harmonics=False)
    assert spur.dbc == pytest.approx(20 * math.log10(0.004 / 2.0), abs=0.05)
    assert spur.frequency == pytest.approx(50e6)


@pytest.mark.parametrize("depth", [0.2, 0.05])
def test_am_sidebands(make_time, depth):
    time = make_time(120e-9)
    signal = (1 + depth * np.cos(2 * np.pi * 10e6 * time)) * np.cos(2 * np.pi * F0 * time)
    result = measure.sidebands(time, signal, F0, 10e6, 20e-9, 120e-9)
    expected = -20 * math.log10(2 / depth)
    assert result.low_dbc == pytest.approx(expected, abs=0.02)
    assert result.high_dbc == pytest.approx(expected, abs=0.02)
    assert result.dbc == pytest.approx(expected, abs=0.02)


def test_unequal_sidebands_keep_their_side(make_time):
    time = make_time(120e-9)
    signal = (np.cos(2 * np.pi * F0 * time)
              + 0.02 * np.cos(2 * np.pi * (F0 - 10e6) * time)
              + 0.05 * np.cos(2 * np.pi * (F0 + 10e6) * time))
    result = measure.sidebands(time, signal, F0, 10e6, 20e-9, 120e-9)
    assert result.low_dbc == pytest.approx(20 * math.log10(0.02), abs=0.02)
    assert result.high_dbc == pytest.approx(20 * math.log10(0.05), abs=0.02)
    assert result.dbc == result.high_dbc


def test_sidebands_need_whole_modulation_periods(make_time):
    time = make_time(120e-9)
    signal = np.cos(2 * np.pi * F0 * time)
    with pytest.raises(MeasureError, match=r"shorter than one period of 1e\+07 Hz"):
        measure.sidebands(time, signal, F0, 10e6, 20e-9, 40e-9)


# Envelope, settling and edges

def _rising_envelope(time, edge, tau):
    after = np.clip(time - edge, 0, None)
    return (1 - np.exp(-after / tau)) * np.cos(2 * np.pi * F0 * time)


def test_envelope_follows_the_amplitude(make_time):
    time = make_time(40e-9)
    signal = (0.2 + 0.02 * time / 1e-9) * np.cos(2 * np.pi * F0 * time)
    centres, amplitudes = measure.envelope(time, signal, F0, 10e-9, 30e-9)
    assert len(centres) == 49
    assert centres[0] == pytest.approx(10e-9 + 0.5 / F0)
    assert amplitudes == pytest.approx(0.2 + 0.02 * centres / 1e-9, abs=2e-3)


def test_settle_time_of_a_rising_step(make_time):
    time = make_time(120e-9)
    edge, tau = 25.55 / F0, 8e-9
    signal = _rising_envelope(time, edge, tau)

    # The envelope starts well before the edge, and only what follows the edge counts
    centres, amplitudes = measure.envelope(time, signal, F0, 0, 120e-9)
    level = measure.power_dbm(amplitudes)
    final = measure.power_dbm(measure.fundamental(time, signal, F0, 100e-9, 120e-9))

    # 20 log10(1 - exp(-x)) reaches -1 dB at x = -ln(1 - 10^(-1/20))
    expected = -math.log(1 - 10 ** (-1 / 20)) * tau
    assert measure.settle_time(centres, level, edge, final) == pytest.approx(expected, abs=0.1e-9)


def test_settle_time_of_a_falling_step(make_time):
    time = make_time(120e-9)
    edge, tau = 30e-9, 4e-9
    after = np.clip(time - edge, 0, None)
    signal = (0.5 + 0.5 * np.exp(-after / tau)) * np.cos(2 * np.pi * F0 * time)
    centres, amplitudes = measure.envelope(time, signal, F0, edge, 120e-9)
    level = measure.power_dbm(amplitudes)
    final = measure.power_dbm(0.5)

    # 0.5 + 0.5 exp(-x) falls to 1 dB above 0.5 at x = -ln(10^(1/20) - 1)
    expected = -math.log(10 ** (1 / 20) - 1) * tau
    assert measure.settle_time(centres, level, edge, final) == pytest.approx(expected, abs=0.1e-9)


def test_settle_time_fails_when_never_settled(make_time):
    time = make_time(60e-9)
    signal = _rising_envelope(time, 10e-9, 40e-9)
    centres, amplitudes = measure.envelope(time, signal, F0, 10e-9, 60e-9)
    with pytest.raises(MeasureError, match="still"):
        measure.settle_time(centres, measure.power_dbm(amplitudes), 10e-9, measure.power_dbm(1.0))


def _pulse(time, rise, fall, high=1.2, edge=100e-12):
    up = np.clip((time - rise) / edge, 0, 1)
    down = np.clip((time - fall) / edge, 0, 1)
    return high * (up - down)


def test_crossing_tells_rising_from_falling(make_time):
    time = make_time(40e-9)
    enable = _pulse(time, 10e-9, 30e-9)
    assert measure.crossing(time, enable, 0.6, rising=True) == pytest.approx(10.05e-9, abs=1e-13)
    assert measure.crossing(time, enable, 0.6, rising=False) == pytest.approx(30.05e-9, abs=1e-13)
    with pytest.raises(MeasureError, match="no rising crossing of 0.6 after 20 ns"):
        measure.crossing(time, enable, 0.6, rising=True, after=20e-9)


def test_crossing_after_a_time(make_time):
    time = make_time(40e-9)
    enable = _pulse(time, 10e-9, 20e-9) + _pulse(time, 25e-9, 35e-9)
    assert measure.crossing(time, enable, 0.6, after=15e-9) == pytest.approx(25.05e-9, abs=1e-13)


# Supply power and window statistics

def test_supply_power_sign():
    time = np.linspace(0, 20e-9, 101)
    voltage = np.full_like(time, 1.2)
    assert measure.supply_power(time, voltage, np.full_like(time, -0.1), 5e-9, 20e-9) == pytest.approx(0.12)
    assert measure.supply_power(time, voltage, np.full_like(time, 0.1), 5e-9, 20e-9) == pytest.approx(-0.12)
    assert measure.supply_current(time, np.full_like(time, -3e-6), 5e-9, 20e-9) == pytest.approx(3e-6)


def test_supply_power_uses_the_instantaneous_product(make_time):
    time = make_time(120e-9)
    ripple = np.sin(2 * np.pi * 10e6 * time)
    voltage = 1.2 + 0.01 * ripple
    current = -(0.1 + 0.002 * ripple)
    power = measure.supply_power(time, voltage, current, 20e-9, 120e-9)
    assert power == pytest.approx(0.12 + 0.5 * 0.01 * 0.002, abs=2e-7)


def test_mean_min_max_in_a_partial_window():
    time = np.array([0, 1, 3, 4, 10]) * 1e-9
    ramp = time / 1e-9
    assert measure.mean(time, ramp, 2.5e-9, 7e-9) == pytest.approx(4.75)
    assert measure.minimum(time, ramp, 2.5e-9, 7e-9) == pytest.approx(2.5)
    assert measure.maximum(time, ramp, 2.5e-9, 7e-9) == pytest.approx(7.0)
    with pytest.raises(MeasureError, match="before the window end"):
        measure.mean(time, ramp, 2.5e-9, 12e-9)


def test_charge_current_of_a_ramp():
    time = np.array([0, 1, 3, 4, 10]) * 1e-9
    ramp = 1.2 - 1e-3 * time / 1e-9
    assert measure.charge_current(time, ramp, 1.5e-9, 2.5e-9, 7e-9) == pytest.approx(-1.5e-3)
    assert measure.charge_current(time, -ramp, 1.5e-9, 2.5e-9, 7e-9) == pytest.approx(1.5e-3)
    with pytest.raises(MeasureError, match="before the window end"):
        measure.charge_current(time, ramp, 1.5e-9, 2.5e-9, 12e-9)


# Device stress

def _stress_plot():
    time = np.linspace(0, 10e-9, 201)
    swing = np.sin(2 * np.pi * 1e9 * time)
    return Plot(vectors={
        "time": time,
        "v(x1.high)": 1.0 + 2.0 * np.clip(swing, 0, None),
        "v(x1.low)": 0.2 * np.ones_like(time),
        "v(x2.deep)": -1.1 * np.clip(swing, 0, None),
        "v(x2.mid)": 0.5 + 0.3 * swing,
        "v(x1.cgate)": 1.2 + 0.5 * np.clip(swing, 0, None),
        "v(x2.pgate)": 1.2 * np.ones_like(time),
    })


DEVICES = [
    # drain above, 2.8 at most; gate 1.5 above the source and 1.3 below the drain at most
    Device("x1.xhv", "sg13_hv_nmos", "hv", "x1.high", "x1.cgate", "x1.low", "0"),
    # source above, 2.2 at most; gate 1.3 below the source and 1.0 above the drain at most
    Device("x2.xhv", "sg13_hv_nmos", "hv", "x2.mid", "x1.cgate", "x1.high", "0"),
    # drain above, 1.3 at most; gate grounded, so |vgs| 1.1 and |vgd| 0.2
    Device("x1.xlv", "sg13_lv_nmos", "lv", "x1.low", "0", "x2.deep", "0"),
    # source above, 1.9 at most; gate at 1.2 V, so |vgd| 2.3 and |vgs| 0.9
    Device("x2.xlv", "sg13_lv_pmos", "lv", "x2.deep", "x2.pgate", "x2.mid", "0"),
]


@pytest.mark.parametrize("order", [DEVICES, DEVICES[::-1]])
def test_peak_stress_finds_the_worst_device_in_either_order(order):
    peaks = measure.peak_stress(_stress_plot(), order, 0, 10e-9)
    assert peaks["hv"]["ds"].value == pytest.approx(2.8, abs=2e-3)
    assert peaks["hv"]["ds"].device.name == "x1.xhv"
    assert peaks["lv"]["ds"].value == pytest.approx(0.5 + 0.3 + 1.1, abs=2e-3)
    assert peaks["lv"]["ds"].device.name == "x2.xlv"


@pytest.mark.parametrize("order", [DEVICES, DEVICES[::-1]])
def test_peak_stress_reads_both_gate_pairs(order):
    peaks = measure.peak_stress(_stress_plot(), order, 0, 10e-9)

    # x1.xhv: cgate 1.7 against 0.2 at the source and 3.0 at the drain
    assert peaks["hv"]["gs"].value == pytest.approx(1.5, abs=2e-3)
    assert peaks["hv"]["gs"].device.name == "x1.xhv"
    assert peaks["hv"]["gd"].value == pytest.approx(1.3, abs=2e-3)
    assert peaks["hv"]["gd"].device.name == "x1.xhv"

    # x2.xlv: gate 1.2 against a drain at -1.1
    assert peaks["lv"]["gd"].value == pytest.approx(2.3, abs=2e-3)
    assert peaks["lv"]["gd"].device.name == "x2.xlv"
    # x1.xlv: grounded gate against a source at -1.1; x2.xlv: 1.2 against 0.2, so 1.0 at most
    assert peaks["lv"]["gs"].value == pytest.approx(1.1, abs=2e-3)
    assert peaks["lv"]["gs"].device.name == "x1.xlv"


def test_peak_stress_counts_both_polarities():
    swapped = [Device(d.name, d.model, d.kind, d.source, d.gate, d.drain, d.bulk) for d in DEVICES]
    forward = measure.peak_stress(_stress_plot(), DEVICES, 0, 10e-9)
    backward = measure.peak_stress(_stress_plot(), swapped, 0, 10e-9)
    for kind in ("lv", "hv"):
        assert backward[kind]["ds"].value == forward[kind]["ds"].value
        assert backward[kind]["ds"].device.name == forward[kind]["ds"].device.name
        # with drain and source swapped, the gate-source and gate-drain peaks trade places
        assert backward[kind]["gs"].value == forward[kind]["gd"].value
        assert backward[kind]["gd"].value == forward[kind]["gs"].value


def test_peak_stress_sees_a_gate_pushed_below_ground():
    plot = _stress_plot()
    plot.vectors["v(x3.shift_b)"] = -0.43 * np.clip(np.sin(2 * np.pi * 1e9 * plot.time), 0, None)
    plot.vectors["v(x3.vddpa)"] = 1.24 * np.ones_like(plot.time)
    inverter = Device("x3.xen0_p", "sg13_lv_pmos", "lv", "x3.en_a", "x3.shift_b", "x3.vddpa", "x3.vddpa")
    plot.vectors["v(x3.en_a)"] = 1.24 * np.ones_like(plot.time)
    peaks = measure.peak_stress(plot, DEVICES + [inverter], 0, 10e-9)
    assert peaks["lv"]["gs"].value == pytest.approx(1.67, abs=2e-3)
    assert peaks["lv"]["gs"].device.name == "x3.xen0_p"


def test_peak_stress_respects_the_window():
    peaks = measure.peak_stress(_stress_plot(), DEVICES, 0.6e-9, 0.9e-9)
    assert peaks["hv"]["ds"].value < 2.0
    assert peaks["lv"]["gd"].value < 2.0


def test_peak_stress_fails_without_a_kind():
    with pytest.raises(MeasureError, match="no hv device"):
        measure.peak_stress(_stress_plot(), DEVICES[2:], 0, 10e-9)


def test_peak_stress_fails_on_an_absent_gate_net():
    devices = DEVICES + [Device("x3.xlv", "sg13_lv_nmos", "lv", "x1.low", "x3.gate", "0", "0")]
    with pytest.raises(Exception, match="x3.gate"):
        measure.peak_stress(_stress_plot(), devices, 0, 10e-9)


def test_peak_stress_fails_on_a_garbled_trace():
    plot = _stress_plot()
    plot.vectors["v(x2.pgate)"] = plot.vectors["v(x2.pgate)"].copy()
    plot.vectors["v(x2.pgate)"][50] = np.nan
    with pytest.raises(MeasureError, match="vg. of x2.xlv"):
        measure.peak_stress(plot, DEVICES, 0, 10e-9)
