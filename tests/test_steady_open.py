import numpy
import pytest

import steady


def open_run(frequency=50.0, rail_slope=0.01):
    period = 1 / frequency
    time = numpy.linspace(0, steady.CYCLES * period, 20001)
    columns = {name: numpy.zeros_like(time) for name in steady.SAVED}
    columns["time"] = time
    columns["v(vin)"] = 1.1 + 1.1 * numpy.sin(2 * numpy.pi * time / period)
    columns["v(vmid)"] = numpy.full_like(time, 1.1)
    columns["v(vout)"] = numpy.full_like(time, 2.2)
    columns["v(vaux)"] = 3.1 + rail_slope * time / time[-1] + 0.02 * numpy.sin(2 * numpy.pi * time / period)
    columns["i(vcoil_pin)"] = numpy.full_like(time, 1e-6)
    columns["i(vctl_pin)"] = numpy.full_like(time, 110e-9)
    return columns


def test_open_output_reports_the_rail_and_no_efficiency():
    figures = steady.measure_run(open_run(), 50.0, None)
    assert "pce_pct" not in figures and "reverse_hs_pct" not in figures
    assert figures["vaux_max_v"] == pytest.approx(3.13, abs=2e-3)
    assert figures["vout_mean_v"] == pytest.approx(2.2)
    assert figures["iq_na"] == pytest.approx(110.0)
    # the last two of ten cycles hold a fifth of the 10 mV rise
    assert figures["vaux_drift_mv"] == pytest.approx(2.0, rel=0.02)


def test_open_output_drift_keeps_its_size_when_the_rail_falls():
    figures = steady.measure_run(open_run(rail_slope=-0.01), 50.0, None)
    assert figures["vaux_drift_mv"] == pytest.approx(2.0, rel=0.02)


def test_open_output_refuses_a_window_without_samples():
    columns = open_run()
    short = {name: values[:10] for name, values in columns.items()}
    with pytest.raises(Exception):
        steady.measure_run(short, 50.0, None)
