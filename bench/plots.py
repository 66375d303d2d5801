#!/usr/bin/env python3
"""Pictures for the datasheet, drawn from run folders and the sweep tables in doc/."""

import argparse
import csv
import math
import os
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import records_summary  # noqa: E402
from measure.waveform import read_wrdata  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SIZE = (7.0, 4.2)
DPI = 90
RAIL_LIMIT_V = 3.3


def table(path):
    with open(path, newline="") as stream:
        return list(csv.DictReader(line for line in stream if not line.startswith("#")))


def number(value):
    try:
        return float(value)
    except (TypeError, ValueError):
        return math.nan


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path}")


def steady_cycle(point, out):
    names = ["v(vin)", "v(vmid)", "v(vout)", "v(vaux)", "i(vout_pin)", "i(vpgnd_pin)"]
    header = (point / "steady.txt").read_text().split("\n", 1)[0].split()
    gates = [name for name in header if name.startswith("v(xdut.x") and "gate" in name]
    columns = read_wrdata(point / "steady.txt", names + gates)
    time = 1e3 * (columns["time"] - columns["time"][0])
    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(7.0, 6.0))
    for name in ("v(vin)", "v(vmid)", "v(vout)", "v(vaux)"):
        axes[0].plot(time, columns[name], label=name[2:-1].upper())
    axes[0].set_ylabel("V")
    axes[0].legend(ncol=4, fontsize=8)
    for name, side in zip(gates, ("high-side gate", "low-side gate")):
        axes[1].plot(time, columns[name], label=side)
    axes[1].set_ylabel("V")
    axes[1].legend(fontsize=8)
    axes[2].plot(time, 1e3 * columns["i(vout_pin)"], label="high side (VOUT pin)")
    axes[2].plot(time, 1e3 * columns["i(vpgnd_pin)"], label="low side (PGND pin)")
    axes[2].set_ylabel("mA")
    axes[2].set_xlabel("time in the last cycle (ms)")
    axes[2].legend(fontsize=8)
    save(figure, out / "steady_cycle.png")


def case_label(row):
    label = f"{row['process']} {number(row['peak']):g} V"
    return label + (f" {number(row['temp']):g} C" if row["process"] == "ss" and number(row["temp"]) > 50 else "")


def sweep(rows, checks, out):
    figure, (by_load, by_frequency) = plt.subplots(1, 2, figsize=SIZE, sharey=True)
    cases = sorted({case_label(row) for row in rows})
    for case in cases:
        chosen = [row for row in rows if case_label(row) == case and row["status"] == "settled"]
        loads = sorted((number(row["load"]), number(row["pce_pct"])) for row in chosen
                       if row["frequency_hz"] in ("10", "10.0") and row["load"] != "open")
        frequencies = sorted((number(row["frequency_hz"]), number(row["pce_pct"])) for row in chosen
                             if row["load"] in ("40000", "40000.0"))
        if loads:
            by_load.plot([1e-3 * load for load, _ in loads], [pce for _, pce in loads], marker="o", label=case)
        if frequencies:
            by_frequency.plot(*zip(*frequencies), marker="o", label=case)
    # the transistor checks: ff, 1.1 V, 70 C at 50 Hz and tt, 1.0 V at 160 kOhm
    for check in checks:
        transistor = number(check.get("pce_pct"))
        if not math.isfinite(transistor):
            continue
        if check["point"].startswith("freq50/"):
            by_frequency.plot([50.0], [transistor], marker="x", color="black", markersize=9, linestyle="none",
                              label="transistors")
        elif check["point"].startswith("load160k/"):
            by_load.plot([160.0], [transistor], marker="x", color="black", markersize=9, linestyle="none",
                         label="transistors")
    by_load.set_xscale("log")
    by_load.set_xlabel("load (kOhm), 10 Hz")
    by_load.set_ylabel("PCE (%)")
    by_frequency.set_xlabel("frequency (Hz), 40 kOhm")
    by_load.legend(fontsize=7)
    save(figure, out / "pce_sweep.png")


def rail(rows, temperatures, checks, out):
    figure, (by_load, by_temperature) = plt.subplots(1, 2, figsize=SIZE, sharey=True)
    for case in sorted({case_label(row) for row in rows}):
        chosen = [row for row in rows if case_label(row) == case and row["status"] == "settled"
                  and row["frequency_hz"] in ("10", "10.0")]
        points = sorted((1e3 if row["load"] == "open" else 1e-3 * number(row["load"]), number(row["vaux_max_v"]))
                        for row in chosen)
        if points:
            by_load.plot(*zip(*points), marker="o", label=case)
    for process in ("tt", "ss", "ff"):
        for load, style in (("40000", "-"), ("open", "--")):
            points = sorted((number(row["temp"]), number(row["vaux_max_v"])) for row in temperatures
                            if row["process"] == process and row["load"] in (load, load + ".0") and row["status"] == "settled")
            if points:
                by_temperature.plot(*zip(*points), linestyle=style, marker="o",
                                    label=f"{process} {'40 kOhm' if load != 'open' else 'open'}")
    # the transistor check at the model's highest rail: ff, 70 C, 50 Hz, output open
    for check in checks:
        if check["point"].startswith("rail/") and math.isfinite(number(check.get("vaux_max_v"))):
            by_temperature.plot([70.0], [number(check["vaux_max_v"])], marker="x", color="black", markersize=9,
                                linestyle="none", label="transistors, ff open")
    for axis in (by_load, by_temperature):
        axis.axhline(RAIL_LIMIT_V, color="red", linewidth=0.8)
    by_load.set_xscale("log")
    by_load.set_xlabel("load (kOhm), 10 Hz; open drawn at 1 MOhm")
    by_load.set_ylabel("highest VAUX (V)")
    by_temperature.set_xlabel("temperature (C), 1.1 V peak, 50 Hz")
    by_load.legend(fontsize=7)
    by_temperature.legend(fontsize=7)
    save(figure, out / "vaux_sweep.png")


def thresholds(runs, out):
    figure, axis = plt.subplots(figsize=SIZE)
    bins = numpy.linspace(0, 20, 81)
    for name in ("threshold_hs.ss", "threshold_hs.ff", "threshold_ls.ss", "threshold_ls.ff"):
        bench = name.split(".")[0]
        values = [value for point in records_summary.point_folders(runs / name, bench)
                  for value in records_summary.sample_values(point)[0] if math.isfinite(value)]
        if not values:
            raise SystemExit(f"plots: no threshold values in {runs / name}")
        label = f"{'COMP_1' if bench.endswith('hs') else 'COMP_2'} {name.split('.')[1]} ({len(values)} values)"
        axis.hist(values, bins=bins, histtype="step", label=label)
    axis.axvline(0, color="red", linewidth=0.8)
    axis.axvline(20, color="red", linewidth=0.8)
    axis.set_xlabel("turn-off threshold, anode minus cathode (mV)")
    axis.set_ylabel("values")
    axis.legend(fontsize=8)
    save(figure, out / "threshold_histogram.png")


def cold_start(point, out):
    names = ["v(vin)", "v(vout)", "v(vaux)", "v(xdut.ready)"]
    data = numpy.loadtxt(point / "start.txt", skiprows=1)
    header = (point / "start.txt").read_text().split("\n", 1)[0].split()
    if header != ["time"] + names or data.ndim != 2 or data.shape[1] != len(header):
        raise SystemExit(f"plots: {point / 'start.txt'} is not a start waveform")
    figure, axis = plt.subplots(figsize=SIZE)
    for index, name in enumerate(names, 1):
        axis.plot(data[:, 0], data[:, index], label=name[2:-1].replace("xdut.", "").upper(), linewidth=0.8)
    axis.axhline(1.3, color="grey", linewidth=0.8, linestyle=":")
    axis.set_xlabel("time (s)")
    axis.set_ylabel("V")
    axis.legend(fontsize=8)
    save(figure, out / "cold_start.png")


LAYOUT_SCRIPT = """
import sys
import klayout.lay as lay
view = lay.LayoutView()
view.load_layout(sys.argv[1], True)
view.max_hier()
view.zoom_fit()
view.save_image(sys.argv[2], 900, 700)
"""


def layout(gds, out):
    python = os.environ.get("PYTHON_EXE", "python3")
    path = out / "hs_diode_layout.png"
    subprocess.run([python, "-c", LAYOUT_SCRIPT, str(gds), str(path)], check=True)
    print(f"wrote {path}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--runs", type=Path, default=ROOT / "build" / "runs")
    parser.add_argument("--steady", type=Path, default=ROOT / "build" / "signoff" / "icerect" / "spec" / "steady" / "tt")
    parser.add_argument("--cold", type=Path, default=ROOT / "build" / "signoff" / "icerect" / "spec" / "cold_start" / "ss")
    parser.add_argument("--gds", type=Path, default=ROOT / "build" / "layout" / "hs_diode.gds")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    options = parser.parse_args()

    options.out.mkdir(parents=True, exist_ok=True)
    steady_cycle(options.steady, options.out)
    sweep(table(ROOT / "doc" / "model_sweep.csv"), table(ROOT / "doc" / "model_check.csv"), options.out)
    rail(table(ROOT / "doc" / "model_sweep.csv"), table(ROOT / "doc" / "model_temperature.csv"),
         table(ROOT / "doc" / "model_check.csv"), options.out)
    thresholds(options.runs / "r3", options.out)
    cold_start(options.cold, options.out)
    layout(options.gds, options.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
