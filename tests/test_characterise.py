import math

import numpy
import pytest

from measure.waveform import WaveformError
from model import characterise
from model.characterise import CharacterisationError


def test_lag_and_threshold_from_two_slopes():
    lag, threshold = characterise.lag_and_threshold(0.0085, 0.0025, 15.0, 75.0)
    assert lag == pytest.approx(100e-6)
    assert threshold == pytest.approx(0.010)


def test_a_slope_off_by_a_factor_of_two_shows():
    lag, threshold = characterise.lag_and_threshold(0.0085, 0.0025, 15.0, 150.0)
    assert lag != pytest.approx(100e-6, rel=0.1)
    assert threshold != pytest.approx(0.010, rel=0.05)


def test_swapped_readings_are_refused():
    with pytest.raises(CharacterisationError):
        characterise.lag_and_threshold(0.0025, 0.0085, 15.0, 75.0)


def test_swapped_slopes_are_refused():
    with pytest.raises(CharacterisationError):
        characterise.lag_and_threshold(0.0085, 0.0025, 75.0, 15.0)


def test_ramp_reading_of_a_lagging_comparator():
    # first-order lag of 100 us on a ramp of -15 mV/ms from 40 mV, switch opening at a static 10 mV
    time = numpy.arange(0, 5e-3, 1e-6)
    ramp = 0.040 - 15.0 * time
    lagged = 0.040 - 15.0 * (time - 100e-6 * (1 - numpy.exp(-time / 100e-6)))
    gate = numpy.where(lagged < 0.010, 2.0, 0.0)
    half = numpy.full_like(time, 1.0)
    reading, slope, _ = characterise.ramp_reading(time, ramp, gate, half, True, (0.0, 5e-3), "open")
    assert reading == pytest.approx(0.010 - 15.0 * 100e-6, abs=2e-5)
    assert slope == pytest.approx(-15.0)


def test_ramp_reading_without_an_edge_raises():
    time = numpy.arange(0, 5e-3, 1e-6)
    with pytest.raises(CharacterisationError):
        characterise.ramp_reading(time, -15.0 * time, numpy.zeros_like(time), numpy.ones_like(time), True,
                                  (0.0, 5e-3), "open")


def test_clamp_fit_of_an_exponential():
    currents = numpy.array([0.1e-6, 0.3e-6, 1e-6, 3e-6])
    rails = 3.17 + 0.0015 * numpy.log(currents / 1e-6)
    trip, spread = characterise.clamp_fit(rails, currents)
    assert trip == pytest.approx(3.17)
    assert spread == pytest.approx(0.0015)


def test_clamp_fit_refuses_a_falling_curve():
    currents = numpy.array([0.1e-6, 0.3e-6, 1e-6])
    with pytest.raises(CharacterisationError):
        characterise.clamp_fit(3.17 - 0.001 * numpy.log(currents), currents)


def test_diode_fit_of_an_ideal_diode():
    temperature = 27.0
    thermal = characterise.BOLTZMANN_OVER_CHARGE * (temperature + characterise.KELVIN)
    currents = numpy.array(characterise.DIODE_CURRENTS)
    drops = 1.1 * thermal * numpy.log(currents / 2e-10)
    drop, ideality = characterise.diode_fit(currents, drops, temperature)
    assert ideality == pytest.approx(1.1)
    assert drop == pytest.approx(1.1 * thermal * math.log(1e-6 / 2e-10))


def test_diode_fit_refuses_a_missing_current():
    with pytest.raises(CharacterisationError):
        characterise.diode_fit([1e-7, 0.0, 1e-5], [0.14, 0.2, 0.27], 27.0)


def test_printed_values():
    text = "Circuit: x\nrail_current = 1.3e-07\nctl_current = 1.09e-07\n"
    assert characterise.printed(text, ["rail_current", "ctl_current"]) == {"rail_current": 1.3e-07,
                                                                            "ctl_current": 1.09e-07}


@pytest.mark.parametrize("text", ["", "rail_current = 1e-07\n", "rail_current = 1e-07\nctl_current = nan\n",
                                  "rail_current = 1e-07\nctl_current = 1.0.3\n",
                                  "rail_current = 1e-07\nctl_current = 1e-07\nctl_current = 2e-07\n"])
def test_a_missing_or_garbled_value_raises(text):
    with pytest.raises(CharacterisationError):
        characterise.printed(text, ["rail_current", "ctl_current"])


def test_a_missing_state_raises(tmp_path):
    with pytest.raises(CharacterisationError):
        characterise.idle_state(tmp_path / "idle_state.txt")


def test_a_garbled_state_raises(tmp_path):
    path = tmp_path / "idle_state.txt"
    path.write_text("time v(vaux) xdut.xbias.net1\n0 2.8 1.2\n0.01 2.8\n")
    with pytest.raises(WaveformError):
        characterise.idle_state(path)


def test_the_state_keeps_the_inner_nodes_at_the_end(tmp_path):
    path = tmp_path / "idle_state.txt"
    path.write_text("time vaux xdut.xbias.net1 xdut.xbias.x1#branch\n0 2.8 1.2 0\n0.01 2.85 1.3 0\n")
    assert characterise.idle_state(path) == [("xdut.xbias.net1", 1.3)]


def test_the_header_temperature(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* ss\n.option seed=1\n.temp 0\n.param vdd=0.9\n")
    assert characterise.header_temperature(header) == 0.0
    header.write_text("* ss\n.param vdd=0.9\n")
    with pytest.raises(CharacterisationError):
        characterise.header_temperature(header)


def test_the_ramps_reach_below_zero_at_both_slopes():
    points, ramps = characterise.comparator_ramp()
    levels = dict(points)
    for name, slope in (("slow", characterise.SLOW_SLOPE), ("fast", characterise.FAST_SLOPE)):
        start, stop = ramps[name]
        assert levels[stop] <= -0.04
        assert (levels[start] - levels[stop]) / (stop - start) == pytest.approx(slope)


def test_a_run_stopped_by_the_time_step_is_tried_again_at_the_next_step(tmp_path, monkeypatch):
    tried = []

    def run(deck, name, folder):
        tried.append(deck)
        (folder / f"{name}.log").write_text(deck)
        characterise.CPU_SECONDS[name] = 1.0
        if len(tried) == 1:
            raise characterise.SimulationError("ngspice failed: Timestep too small")
        return "done"

    monkeypatch.setattr(characterise, "run_ngspice", run)
    runs = characterise.Runs(tmp_path)
    assert runs.retried("ron", lambda step: f"step {step:g}", (2e-6, 1e-6)) == "done"
    assert tried == ["step 2e-06", "step 1e-06"]
    assert runs.attempts == {"ron": 2} and runs.cpu == 2.0
    assert (tmp_path / "ron_attempt1.log").exists()


def test_any_other_failure_is_not_tried_again(tmp_path, monkeypatch):
    def run(deck, name, folder):
        raise characterise.SimulationError("ngspice failed: Error: no such vector")

    monkeypatch.setattr(characterise, "run_ngspice", run)
    with pytest.raises(characterise.SimulationError):
        characterise.Runs(tmp_path).retried("ron", lambda step: "", (2e-6, 1e-6))


def test_switch_resistance_from_drop():
    found = characterise.switch_resistances({"hs": 0.0265, "ls": 0.0224})
    assert found["ron_hs"] == pytest.approx(66.25)
    assert found["ron_ls"] == pytest.approx(56.0)


def test_switch_on_its_body_diode_fails():
    with pytest.raises(characterise.CharacterisationError):
        characterise.switch_resistances({"hs": 0.0265, "ls": 0.55})


def test_switch_drop_of_the_wrong_sign_fails():
    with pytest.raises(characterise.CharacterisationError):
        characterise.switch_resistances({"hs": -0.0265, "ls": 0.0224})
