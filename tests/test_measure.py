import math
from pathlib import Path

import numpy
import pytest

from measure import metrics
from measure.waveform import WaveformError, read_wrdata, value_at, window

CASES = Path(__file__).parent / "cases"


def half_sine_cycles(peaks, period=0.1, points=4001):
    """One cycle each: a forward half sine of the given peak, then a reverse half sine of a tenth of it."""
    time, current = [], []
    for index, (forward, reverse) in enumerate(peaks):
        t = numpy.linspace(0, period, points)[:-1] if index < len(peaks) - 1 else numpy.linspace(0, period, points)
        wave = numpy.where(t < period / 2, forward * numpy.sin(2 * numpy.pi * t / period),
                           reverse * numpy.abs(numpy.sin(2 * numpy.pi * t / period)))
        time.append(t + index * period)
        current.append(wave)
    return numpy.concatenate(time), numpy.concatenate(current)


# integrals and means

def test_mean_of_offset_sine():
    time = numpy.linspace(0, 0.2, 20001)
    assert metrics.mean(time, 1.5 + numpy.sin(2 * numpy.pi * 10 * time)) == pytest.approx(1.5, abs=1e-6)


def test_integral_of_ramp():
    time = numpy.linspace(0, 2, 101)
    assert metrics.integral(time, 3 * time) == pytest.approx(6.0)


# forward and reverse charge

def test_split_charge_known_answer():
    time = numpy.linspace(0, 0.1, 100001)
    current = 1e-3 * numpy.sin(2 * numpy.pi * 10 * time) + 0.5e-3
    forward, reverse = metrics.split_charge(time, current)
    assert forward - reverse == pytest.approx(0.5e-3 * 0.1, rel=1e-4)
    assert forward > 4 * reverse > 0


def test_split_charge_flipped_sign_swaps():
    time = numpy.linspace(0, 1, 1001)
    current = numpy.where(time < 0.8, 2.0, -1.0)
    forward, reverse = metrics.split_charge(time, current)
    assert forward == pytest.approx(1.6, rel=1e-2)
    assert reverse == pytest.approx(0.2, rel=2e-2)
    flipped = metrics.split_charge(time, -current)
    assert flipped[0] == pytest.approx(reverse, rel=1e-6)
    assert flipped[1] == pytest.approx(forward, rel=1e-6)


def test_split_charge_interpolates_zero_crossing():
    forward, reverse = metrics.split_charge([0.0, 1.0], [1.0, -1.0])
    assert forward == pytest.approx(0.25)
    assert reverse == pytest.approx(0.25)


def test_reverse_share_known_answer():
    time, current = half_sine_cycles([(1e-3, -2e-5), (1e-3, -2e-5)])
    assert metrics.reverse_share_pct(time, current, 0.1) == pytest.approx(2.0, rel=1e-3)


@pytest.mark.parametrize("order", [0, 1])
def test_reverse_share_takes_worst_cycle_in_either_order(order):
    cycles = [(1e-3, -1e-5), (1e-3, -3e-5)]
    if order:
        cycles.reverse()
    time, current = half_sine_cycles(cycles)
    assert metrics.reverse_share_pct(time, current, 0.1) == pytest.approx(3.0, rel=1e-3)


def test_reverse_share_flipped_current_is_caught():
    time, current = half_sine_cycles([(1e-3, -1e-5), (1e-3, -1e-5)])
    assert metrics.reverse_share_pct(time, -current, 0.1) > 1000


def test_reverse_share_without_forward_charge_fails():
    time = numpy.linspace(0, 0.2, 201)
    with pytest.raises(WaveformError):
        metrics.reverse_share_pct(time, -numpy.ones_like(time), 0.1)


# efficiency

def test_capacitor_energy_sign():
    assert metrics.capacitor_energy_change(2e-6, 1.0, 2.0) == pytest.approx(3e-6)
    assert metrics.capacitor_energy_change(2e-6, 2.0, 1.0) == pytest.approx(-3e-6)


def test_efficiency_known_answer():
    assert metrics.efficiency_pct(100e-6, 80e-6, 5e-6) == pytest.approx(85.0)
    assert metrics.efficiency_pct(100e-6, 80e-6, -5e-6) == pytest.approx(75.0)


def test_efficiency_without_input_fails():
    with pytest.raises(WaveformError):
        metrics.efficiency_pct(-1e-6, 1e-6, 0.0)


# crossings and transitions

def test_crossings_by_edge():
    time = numpy.linspace(0, 0.1, 10001)
    wave = numpy.sin(2 * numpy.pi * 10 * time)
    rising = metrics.crossings(time, wave, 0.5, +1)
    falling = metrics.crossings(time, wave, 0.5, -1)
    assert rising == pytest.approx([1 / 120], abs=1e-6)
    assert falling == pytest.approx([5 / 120], abs=1e-6)


def test_first_crossing_absent():
    time = numpy.linspace(0, 1, 11)
    assert metrics.first_crossing(time, time * 0.1, 1.3, +1) is None


def test_transitions_count_with_hysteresis():
    time = numpy.linspace(0, 0.2, 2001)
    square = numpy.where(numpy.sin(2 * numpy.pi * 10 * time) > 0, 3.0, 0.0)
    chatter = square + 0.3 * numpy.sin(2 * numpy.pi * 1000 * time)
    assert metrics.transitions_per_cycle(time, chatter, 0.6, 2.4, 0.1) == pytest.approx(2.0, abs=0.51)


# waveform files

def test_read_wrdata_columns():
    columns = read_wrdata(CASES / "wrdata_ok.txt", ["v(a)", "i(b)"])
    assert list(columns["i(b)"]) == pytest.approx([2e-3, -1e-3, 0.0])
    assert value_at(columns["time"], columns["v(a)"], 0.5e-3) == pytest.approx(1.25)


@pytest.mark.parametrize("name", ["wrdata_garbled.txt", "wrdata_short_row.txt", "wrdata_backwards.txt", "absent.txt"])
def test_read_wrdata_rejects_bad_files(name):
    with pytest.raises(WaveformError):
        read_wrdata(CASES / name, ["v(a)"])


def test_read_wrdata_missing_column():
    with pytest.raises(WaveformError):
        read_wrdata(CASES / "wrdata_ok.txt", ["v(c)"])


def test_window_outside_run_fails():
    columns = read_wrdata(CASES / "wrdata_ok.txt", ["v(a)"])
    with pytest.raises(WaveformError):
        window(columns, 0.0, 5e-3)
    cut = window(columns, 0.5e-3, 1.5e-3)
    assert cut["v(a)"][0] == pytest.approx(1.25)
    assert cut["v(a)"][-1] == pytest.approx(1.75)
    assert math.isclose(cut["time"][-1], 1.5e-3)
