import numpy
import pytest

import cold_start
import steady
from cold_start_post import settle_figures, start_figures
from measure.waveform import WaveformError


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


# settle cycles: 0.1 s each, READY at 0.15 s, so cycles 3 to 10 are read
FORWARD_AMPS = 1e-3
FORWARD_COULOMB = FORWARD_AMPS * 0.1 / numpy.pi


def closed(share_pct, amps=FORWARD_AMPS):
    return ("closed", share_pct / 100 * amps, amps)


def held_open(leak_amps):
    return ("open", leak_amps)


def gate_short(dip):
    """Current as in a closed cycle, but the gate moves only this share of the rail towards closing."""
    return ("short", 0.2 / 100 * FORWARD_AMPS, FORWARD_AMPS, dip)


def settle_columns(hs, ls, before=held_open(50e-6)):
    time = numpy.linspace(0, 1.0, 100001)
    index = numpy.minimum((time / 0.1 + 1e-9).astype(int), 9)
    wave = numpy.sin(2 * numpy.pi * 10 * time)
    vaux = numpy.full_like(time, 2.0)
    columns = {"time": time, "v(vin)": numpy.zeros_like(time), "v(vout)": numpy.full_like(time, 1.0), "v(vaux)": vaux,
               "v(xdut.ready)": numpy.where(time > 0.15, vaux, 0.0)}
    for side, current, gate, closes in (("hs", "i(vout_pin)", "v(xdut.xhs.x2.gate)", -1),
                                        ("ls", "i(vpgnd_pin)", "v(xdut.xls.x2.gate)", +1)):
        plan = [before, before, *(hs if side == "hs" else ls)]
        amps, volts = numpy.zeros_like(time), numpy.zeros_like(time)
        for cycle, step in enumerate(plan):
            inside = index == cycle
            rest = 0.0 if closes > 0 else 2.0
            if step[0] == "open":
                amps[inside] = -step[1]
                volts[inside] = rest
                continue
            amps[inside] = numpy.where(wave > 0, step[2] * wave, step[1] * wave)[inside]
            swing = 2.0 if step[0] == "closed" else step[3] * 2.0
            volts[inside] = numpy.where(wave > 0.1, rest + closes * swing, rest)[inside]
        columns[current], columns[gate] = amps, volts
    return columns


def settled(columns):
    figures = {"t_ready_s": 0.15}
    rows = settle_figures(columns, figures)
    return figures, rows


def test_settle_idle_cycles_known_answer():
    # one closed cycle carries twice the forward charge, so the mean of the six is 7/6 of one
    hs = [closed(0.5), held_open(2e-6), closed(0.8), closed(0.5, 2e-3), held_open(1e-6), closed(0.5), closed(0.5),
          closed(0.5)]
    figures, rows = settled(settle_columns(hs, [closed(0.3)] * 8))
    assert figures["closed_cycles_hs"] == 6
    assert figures["idle_cycles_hs"] == 2
    assert figures["reverse_idle_hs_pc"] == pytest.approx(1e12 * 3e-6 * 0.1, rel=1e-3)
    assert figures["reverse_idle_hs_pct"] == pytest.approx(100 * 3e-7 / (7 / 6 * FORWARD_COULOMB), rel=1e-3)
    assert figures["reverse_after_ready_hs_pct"] == pytest.approx(0.8, rel=1e-3)
    assert figures["idle_cycles_ls"] == 0
    assert figures["reverse_idle_ls_pc"] == 0.0
    assert figures["reverse_idle_ls_pct"] == 0.0
    assert figures["reverse_after_ready_ls_pct"] == pytest.approx(0.3, rel=1e-3)
    assert [row["cycle"] for row in rows if row["side"] == "hs" and not row["closed"]] == [4, 7]


@pytest.mark.parametrize("order", [(0.9, 0.2), (0.2, 0.9)])
def test_settle_worst_share_either_order(order):
    hs = [closed(order[0]), *[closed(0.4)] * 6, closed(order[1])]
    ls = [closed(order[1]), *[closed(0.1)] * 6, closed(order[0])]
    figures, _ = settled(settle_columns(hs, ls))
    assert figures["reverse_after_ready_hs_pct"] == pytest.approx(0.9, rel=1e-3)
    assert figures["reverse_after_ready_ls_pct"] == pytest.approx(0.9, rel=1e-3)


@pytest.mark.parametrize("dip, idle", [(0.4, 1), (0.6, 0)])
def test_settle_gate_at_half_rail(dip, idle):
    plan = [*[closed(0.2)] * 7, gate_short(dip)]
    figures, _ = settled(settle_columns(plan, plan))
    assert figures["idle_cycles_hs"] == idle
    assert figures["idle_cycles_ls"] == idle
    assert figures["reverse_idle_hs_pct"] == pytest.approx(0.2 * idle, rel=1e-3)


def test_settle_no_closed_cycle_gives_no_share():
    figures, _ = settled(settle_columns([held_open(1e-6)] * 8, [closed(0.2)] * 8))
    assert figures["idle_cycles_hs"] == 8
    assert figures["reverse_idle_hs_pc"] == pytest.approx(1e12 * 8 * 1e-7, rel=1e-3)
    assert "reverse_after_ready_hs_pct" not in figures
    assert "reverse_idle_hs_pct" not in figures
    assert figures["reverse_after_ready_ls_pct"] == pytest.approx(0.2, rel=1e-3)


def test_settle_missing_gate_fails():
    columns = settle_columns([closed(0.2)] * 8, [closed(0.2)] * 8)
    del columns["v(xdut.xls.x2.gate)"]
    with pytest.raises(WaveformError):
        settled(columns)


def test_settle_closed_without_forward_charge_fails():
    columns = settle_columns([closed(0.2)] * 8, [closed(0.2)] * 8)
    third = (columns["time"] >= 0.3) & (columns["time"] < 0.4)
    columns["i(vout_pin)"][third] = -1e-6
    with pytest.raises(WaveformError):
        settled(columns)


def test_load_setting():
    assert cold_start.load_setting({}) == pytest.approx(40e3)
    assert cold_start.load_setting({"SIGNOFF_LOAD": "20000"}) == pytest.approx(20e3)
    assert "rload vout 0 20000\n" in cold_start.start_deck("h", "n", 0.9, 20e3, "", 1e-5, True, ["v(vout)"])


@pytest.mark.parametrize("text", ["0", "-20000", "20k", "nan", "inf"])
def test_load_setting_rejects_bad_values(text):
    with pytest.raises(ValueError):
        cold_start.load_setting({"SIGNOFF_LOAD": text})
