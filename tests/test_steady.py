import numpy
import pytest

import steady
from cold_start_post import settle_figures, start_figures
from measure.waveform import WaveformError


def test_doubler_balance_matches_hand_figures():
    # charge balance with 140 Ohm per path gives 1.66, 1.85 and 2.03 V; this path has 115 Ohm, so a little more
    outputs = [steady.doubler_balance(peak, 10.0) for peak in (0.9, 1.0, 1.1)]
    assert outputs[0] < outputs[1] < outputs[2]
    assert outputs[1] == pytest.approx(1.88, abs=0.04)


def test_coil_node_stays_between_rails():
    time, node = steady.coil_node(1.0, 10.0, 1.88, 400)
    assert len(time) == 400
    assert node.max() == pytest.approx(1.88 + 0.04, abs=0.04)
    assert node.min() == pytest.approx(-0.04, abs=0.04)


def synthetic_run(coil_sign=1.0):
    period = 0.1
    time = numpy.linspace(0, steady.CYCLES * period, 200001)
    phase = 2 * numpy.pi * time / period
    pulse = numpy.clip(numpy.sin(phase), 0, None)
    columns = {
        "time": time,
        "v(vin)": numpy.full_like(time, 1.0),
        "v(vmid)": numpy.zeros_like(time),
        "i(vcoil_pin)": numpy.full_like(time, 2e-3 * coil_sign),
        "v(vout)": numpy.full_like(time, 4.0),
        "v(vaux)": 2.5 + 0.001 * time,
        "v(p1)": numpy.zeros_like(time),
        "v(p2)": numpy.zeros_like(time),
        "v(p3)": numpy.zeros_like(time),
        "i(vout_pin)": 1e-3 * pulse - 5e-6 * numpy.clip(-numpy.sin(phase), 0, None),
        "i(vpgnd_pin)": 1e-3 * pulse,
        "i(vctl_pin)": numpy.full_like(time, 120e-9),
        f"v({steady.GATE_HS})": numpy.where(pulse > 0.1, 0.0, 2.5),
        f"v({steady.GATE_LS})": numpy.where(pulse > 0.1, 2.5, 0.0),
    }
    return columns


def test_measure_run_known_answers():
    figures = steady.measure_run(synthetic_run(), 10.0)
    # 16 V^2 / 40 kOhm over 1 V x 2 mA, and the reservoir's small rise on top
    stored = 0.5 * steady.RESERVOIR_FARAD * ((2.5 + 0.001) ** 2 - (2.5 + 0.0008) ** 2)
    assert figures["pce_pct"] == pytest.approx(100 * (0.4e-3 * 0.2 + stored) / (2e-3 * 0.2), rel=1e-3)
    assert figures["vout_mean_v"] == pytest.approx(4.0)
    assert figures["reverse_hs_pct"] == pytest.approx(0.5, rel=1e-2)
    assert figures["reverse_ls_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["iq_na"] == pytest.approx(120.0)
    assert figures["vaux_drift_mv"] == pytest.approx(0.2, rel=1e-3)
    assert figures["transitions_hs"] == pytest.approx(2.0, abs=0.51)


def test_measure_run_flipped_coil_current_fails():
    with pytest.raises(WaveformError):
        steady.measure_run(synthetic_run(-1.0), 10.0)


def cold_columns(ready_at=0.35, cross_at=0.72, fall=0.0, end=2.0):
    time = numpy.linspace(0, end, 40001)
    vaux = numpy.clip(time * 2.0, 0, 2.6)
    vout = numpy.interp(time, [0, ready_at, cross_at, end], [0, 0.3, 1.3, 1.3])
    vout = vout - fall * (time > 1.5)
    pulse = numpy.clip(numpy.sin(2 * numpy.pi * 10 * time), 0, None) * (time > ready_at)
    return {
        "time": time,
        "v(vin)": numpy.zeros_like(time),
        "v(vout)": vout,
        "v(vaux)": vaux,
        "i(vout_pin)": 1e-3 * pulse,
        "i(vpgnd_pin)": 1e-3 * pulse - 2e-6,
        "v(xdut.ready)": numpy.where(time > ready_at, vaux, 0.0),
        "v(xdut.xhs.x2.gate)": numpy.where(pulse > 0.1, 0.0, vaux),
        "v(xdut.xls.x2.gate)": numpy.where(pulse > 0.1, vaux, 0.0),
    }


def test_start_figures_known_answer():
    figures = start_figures(cold_columns())
    assert figures["t_start_s"] == pytest.approx(0.72, abs=1e-3)
    assert figures["t_ready_s"] == pytest.approx(0.35, abs=1e-3)
    assert figures["vctl_ready_v"] == pytest.approx(0.7, abs=0.01)
    # the first pulse after READY starts where sin(2 pi 10 t) passes 0.1, just after 0.4 s
    assert figures["vctl_first_hs_v"] == pytest.approx(2 * 0.4016, abs=0.01)
    assert figures["vctl_first_ls_v"] == pytest.approx(2 * 0.4016, abs=0.01)
    assert figures["reverse_start_hs_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["reverse_start_ls_pct"] > 0


def test_start_miss_prints_end_of_run():
    columns = cold_columns(cross_at=1.9, end=1.0)
    figures = start_figures(columns)
    assert figures["t_start_s"] == pytest.approx(1.0)
    assert figures["started"] == 0.0


@pytest.mark.parametrize("fall", [0.0, 0.05])
def test_settle_fallback(fall):
    columns = cold_columns(fall=fall)
    figures = start_figures(columns)
    settle_figures(columns, figures)
    assert figures["vout_fallback_mv"] == pytest.approx(1e3 * fall, abs=1.0)


def test_settle_without_ready_fails():
    columns = cold_columns()
    columns["v(xdut.ready)"] = numpy.zeros_like(columns["time"])
    figures = start_figures(columns)
    with pytest.raises(WaveformError):
        settle_figures(columns, figures)


def test_settle_headroom_time_known_answer():
    # VAUX = 2t passes VOUT + 0.3 V = 1.6 V at 0.8 s, after the dip that the high side's lift makes
    columns = cold_columns()
    figures = start_figures(columns)
    settle_figures(columns, figures)
    assert figures["t_headroom_s"] == pytest.approx(0.8, abs=1e-3)
    assert figures["t_end_s"] == pytest.approx(2.0)


def test_settle_headroom_short_at_end_fails():
    columns = cold_columns()
    columns["v(vaux)"] = numpy.minimum(columns["v(vaux)"], columns["v(vout)"] + 0.2)
    figures = start_figures(columns)
    with pytest.raises(WaveformError):
        settle_figures(columns, figures)
