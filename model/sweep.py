#!/usr/bin/env python3
"""The Verilog-A model against load and frequency, or at one temperature, with its parameters from the
block benches at the corner being run."""

import csv
import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.board import run_figures  # noqa: E402
from measure.ngspice import SimulationError  # noqa: E402
from measure.waveform import WaveformError  # noqa: E402
from model import characterise, run  # noqa: E402

LOADS_OHMS = (10e3, 20e3, 40e3, 80e3, 160e3, None)
FREQUENCIES_HZ = (10.0, 20.0, 30.0, 50.0)
BOARD_LOAD_OHMS = 40e3

COLUMNS = ("frequency_hz", "load", "pce_pct", "vout_mean_v", "vaux_max_v", "reverse_hs_pct", "reverse_ls_pct",
           "cycles", "cpu_s", "status")


def points(kind):
    """(frequency, load) pairs; a load of None is the output open."""
    if kind == "temperature":
        return [(50.0, BOARD_LOAD_OHMS), (50.0, None)]
    loads = [(10.0, load) for load in LOADS_OHMS]
    return loads + [(frequency, BOARD_LOAD_OHMS) for frequency in FREQUENCIES_HZ if frequency != 10.0]


def label(frequency, load):
    return f"{frequency:g}hz_" + ("open" if load is None else f"{load / 1e3:g}k")


def run_point(osdi, params, vdd, frequency, load, folder, temp):
    row = {"frequency_hz": frequency, "load": "open" if load is None else f"{load:g}"}
    try:
        _, columns, info = run.steady_state(osdi, params, vdd, frequency, load, folder, temp=temp)
        stop = float(columns["time"][-1])
        figures = run_figures(columns, frequency, stop, 2, load)
    except (SimulationError, WaveformError) as error:
        row["status"] = f"failed: {error}"
        return row
    for name in ("pce_pct", "vout_mean_v", "vaux_max_v", "reverse_hs_pct", "reverse_ls_pct"):
        row[name] = figures.get(name, math.nan)
    row["cycles"] = info["cycles"]
    row["cpu_s"] = info["cpu_s"]
    row["status"] = "settled"
    return row


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        folder = Path(os.environ.get("SIGNOFF_DIR", "."))
        kind = sys.argv[1] if len(sys.argv) > 1 else "load_frequency"
        if kind not in ("load_frequency", "temperature"):
            raise ValueError(f"sweep {kind}")
    except (KeyError, ValueError) as error:
        print(f"model_sweep: missing or bad setting {error}", file=sys.stderr)
        return 2

    try:
        temp = characterise.header_temperature(header)
        taken = characterise.characterise(header, netlist, vdd, folder)
        osdi = run.compile_model(folder)
    except (SimulationError, WaveformError, OSError) as error:
        print(f"model_sweep: {error}", file=sys.stderr)
        return 1
    print(f"characterisation_cpu_s = {taken.cpu_s:.6g}")

    rows = [run_point(osdi, taken.params, vdd, frequency, load, folder, temp) for frequency, load in points(kind)]
    with open(folder / "sweep.csv", "w", newline="") as stream:
        writer = csv.DictWriter(stream, COLUMNS, restval="")
        writer.writeheader()
        writer.writerows(rows)

    # a point that does not settle is printed as failed and fails the run, never dropped
    failed = 0
    for row in rows:
        name = label(row["frequency_hz"], None if row["load"] == "open" else float(row["load"]))
        if row["status"] != "settled":
            failed += 1
            print(f"{name}: {row['status']}")
            continue
        for figure in ("pce_pct", "vout_mean_v", "vaux_max_v", "reverse_hs_pct", "reverse_ls_pct", "cpu_s"):
            value = row.get(figure, math.nan)
            if isinstance(value, float) and math.isfinite(value):
                print(f"{figure}_{name} = {value:.6g}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
