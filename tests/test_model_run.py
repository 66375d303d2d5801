import shutil

import numpy
import pytest

from measure.ngspice import SimulationError
from measure.waveform import WaveformError
from model import run

LIMIT = {"vout": 1.85, "vmid": 0.95, "vin": 0.95, "vaux": 2.88, "p1": 0.78, "p2": 1.39, "p3": 2.19}
TYPICAL = {"ron_hs": 66, "ron_ls": 56, "vth_hs": 8.7e-3, "vth_ls": 8.7e-3, "von_hs": 28.7e-3, "von_ls": 28.7e-3,
           "lag_hs": 80e-6, "lag_ls": 80e-6, "iq": 108e-9, "iaux": 30e-9, "vd_pump": 0.22, "n_pump": 1.05,
           "ir_pump": 1e-9, "iq_clamp": 21e-9, "vtrip_clamp": 3.18, "vs_clamp": 10e-3}


def geometric(start, ratios, cycles):
    """Cycle ends approaching LIMIT through one mode per ratio, all starting at the same offset."""
    limit = numpy.array([LIMIT[name] for name in run.STATE])
    offset = numpy.array([start[name] for name in run.STATE]) - limit
    steps = numpy.arange(cycles + 1)[:, None]
    return limit + sum(offset * ratio ** steps for ratio in ratios) / len(ratios)


def write_chunk(path, ends, frequency):
    # boundaries and midpoints, other columns at zero
    time = numpy.arange(2 * (len(ends) - 1) + 1) / (2 * frequency)
    rows = numpy.zeros((len(time), len(run.BOARD)))
    for index, name in enumerate(run.STATE):
        rows[:, run.BOARD.index(f"v({name})")] = numpy.interp(time, time[::2], ends[:, index])
    lines = [" ".join(["time", *run.BOARD])]
    lines += [" ".join(f"{value:.12e}" for value in (moment, *row)) for moment, row in zip(time, rows)]
    path.write_text("\n".join(lines) + "\n")


def fake_chunks(monkeypatch, ratios, garble=None):
    def chunk(osdi, params, vdd, frequency, output_load, state, temp, name, folder):
        ends = geometric(state, ratios, run.CHUNK_CYCLES)
        write_chunk(folder / "chunk.txt", ends, frequency)
        if garble:
            garble(folder / "chunk.txt")
        return 0.1
    monkeypatch.setattr(run, "run_chunk", chunk)


def test_extrapolate_two_modes():
    start = {name: value + 0.3 for name, value in LIMIT.items()}
    ends = geometric(start, (0.95, 0.6), 8)
    limit = run.extrapolate(ends)
    assert limit == pytest.approx([LIMIT[name] for name in run.STATE], abs=1e-6)


def test_extrapolate_refuses_growth():
    start = {name: value + 0.01 for name, value in LIMIT.items()}
    assert run.extrapolate(geometric(start, (1.05,), 8)) is None


def test_last_change():
    ends = numpy.zeros((3, len(run.STATE)))
    ends[-1, run.STATE.index("vaux")] = 2e-4
    ends[-1, run.STATE.index("vin")] = 1.0
    assert run.last_change(ends) == pytest.approx(2e-4)


def test_steady_state_reaches_limit(monkeypatch, tmp_path):
    fake_chunks(monkeypatch, (0.97, 0.7))
    state, columns, info = run.steady_state("fake.osdi", TYPICAL, 1.0, 10.0, folder=tmp_path)
    assert info["change_mv"] < 1e3 * run.TOLERANCE_VOLTS
    assert info["cycles"] == info["chunks"] * run.CHUNK_CYCLES
    assert info["chunks"] < run.CHUNKS
    for name in run.STATE:
        assert state[name] == pytest.approx(LIMIT[name], abs=1e-3)
    assert columns["time"][-1] - columns["time"][0] == pytest.approx(0.2)
    assert columns["v(vout)"][-1] == pytest.approx(state["vout"])


def test_steady_state_raises_when_unsettled(monkeypatch, tmp_path):
    fake_chunks(monkeypatch, (-0.999,))
    with pytest.raises(SimulationError, match="last cycle"):
        run.steady_state("fake.osdi", TYPICAL, 1.0, 50.0, folder=tmp_path)


def test_missing_wrdata_raises(monkeypatch, tmp_path):
    fake_chunks(monkeypatch, (0.5,), garble=lambda path: path.unlink())
    with pytest.raises(WaveformError):
        run.steady_state("fake.osdi", TYPICAL, 1.0, 10.0, folder=tmp_path)


def test_garbled_wrdata_raises(monkeypatch, tmp_path):
    def garble(path):
        lines = path.read_text().splitlines()
        lines[5] = lines[5].replace("e", "x", 1)
        path.write_text("\n".join(lines[:-1]) + "\n 1.0\n")
    fake_chunks(monkeypatch, (0.5,), garble=garble)
    with pytest.raises(WaveformError):
        run.steady_state("fake.osdi", TYPICAL, 1.0, 10.0, folder=tmp_path)


def test_opening_reads_half_conductance():
    time = numpy.linspace(0, 5e-3, 501)
    vak = 0.04 - 15 * time
    conductance = numpy.where(vak > 0.0075, 1 / 66, 1e-12)
    reading = run.opening(time, vak, conductance * vak, 66, 1e-3)
    assert 7.35e-3 < reading < 7.65e-3


def test_opening_never_opens():
    time = numpy.linspace(0, 5e-3, 501)
    vak = 0.04 - 5 * time
    with pytest.raises(SimulationError, match="never opened"):
        run.opening(time, vak, vak / 66, 66, 1e-3)


def test_unknown_parameter():
    with pytest.raises(ValueError, match="vth_h"):
        run.model_card({"vth_h": 0.01})


def test_threshold_ramp(tmp_path):
    osdi = run.compile_model(tmp_path)
    # opens at vth less the lag times the pin slope, a little above it as the switch resistance rises
    for side in ("hs", "ls"):
        reading = run.threshold_ramp(osdi, TYPICAL, side, 1.85, 2.15, tmp_path)
        assert 7.4 < reading < 7.8
