"""The harvester and the board around the IP, shared by the transistor and model runs."""

import numpy

from measure import metrics
from measure.waveform import value_at, window

SOURCE_OHMS = 40.0
COIL_HENRY = 1e-3
OUTPUT_FARAD = 47e-6
LOAD_OHMS = 40e3
PUMP_FARAD = 220e-9
RESERVOIR_FARAD = 470e-9


def board(vdd, frequency, output_load=LOAD_OHMS):
    """Coil, capacitors, load and pin ammeters; the IP connects at vin vout_ip 0 pgnd_ip vaux vctl_ip p1 p2 p3."""
    load = "* output open" if output_load is None else f"rload vout 0 {output_load:g}"
    return f"""* harvester
vemf emf vmid sin(0 {vdd} {frequency})
rsource emf coil_r {SOURCE_OHMS}
lcoil coil_r coil {COIL_HENRY}
vcoil_pin coil vin 0

* board
cupper vout vmid {OUTPUT_FARAD}
clower vmid 0 {OUTPUT_FARAD}
{load}
cres vaux 0 {RESERVOIR_FARAD}
cp1 vin p1 {PUMP_FARAD}
cp2 p2 0 {PUMP_FARAD}
cp3 vin p3 {PUMP_FARAD}

* pin ammeters, positive in each switch's forward direction
vout_pin vout_ip vout 0
vpgnd_pin 0 pgnd_ip 0
vctl_pin vaux vctl_ip 0
"""


def run_figures(columns, frequency, stop, measured, output_load=LOAD_OHMS, gates=None):
    """PCE, output, rail and reverse shares over the last measured cycles before stop; gates names the
    switch gate columns whose transitions are counted."""
    period = 1 / frequency
    start = stop - measured * period
    cut = window(columns, start, stop)
    time = cut["time"]

    coil = (cut["v(vin)"] - cut["v(vmid)"]) * cut["i(vcoil_pin)"]
    input_energy = metrics.integral(time, coil)
    load_energy = 0.0 if output_load is None else metrics.integral(time, cut["v(vout)"] ** 2 / output_load)
    stored = 0.0
    for farad, volts in (
        (OUTPUT_FARAD, cut["v(vout)"] - cut["v(vmid)"]),
        (OUTPUT_FARAD, cut["v(vmid)"]),
        (RESERVOIR_FARAD, cut["v(vaux)"]),
        (PUMP_FARAD, cut["v(p1)"] - cut["v(vin)"]),
        (PUMP_FARAD, cut["v(p2)"]),
        (PUMP_FARAD, cut["v(p3)"] - cut["v(vin)"]),
    ):
        stored += metrics.capacitor_energy_change(farad, volts[0], volts[-1])

    rail = cut["v(vaux)"]
    figures = {}
    # with the output open the switches carry only the pump's charge, so efficiency and reverse share mean nothing
    if output_load is not None:
        figures["pce_pct"] = metrics.efficiency_pct(input_energy, load_energy, stored)
        figures["reverse_hs_pct"] = metrics.reverse_share_pct(time, cut["i(vout_pin)"], period)
        figures["reverse_ls_pct"] = metrics.reverse_share_pct(time, cut["i(vpgnd_pin)"], period)
    figures.update({
        "vout_mean_v": metrics.mean(time, cut["v(vout)"]),
        "iq_na": 1e9 * metrics.mean(time, cut["i(vctl_pin)"]),
        "vaux_mean_v": metrics.mean(time, rail),
        "vaux_max_v": float(numpy.max(rail)),
        "vaux_drift_mv": 1e3 * abs(value_at(time, rail, stop) - value_at(time, rail, start)),
        "stored_uj": 1e6 * stored,
    })
    figures["vaux_headroom_v"] = figures["vaux_mean_v"] - figures["vout_mean_v"]
    high = figures["vaux_mean_v"]
    if gates:
        figures["transitions_hs"] = metrics.transitions_per_cycle(time, cut[gates[0]], 0.2 * high, 0.8 * high, period)
        figures["transitions_ls"] = metrics.transitions_per_cycle(time, cut[gates[1]], 0.2 * high, 0.8 * high, period)
    return figures
