#!/usr/bin/env python3
"""Cold start of the whole rectifier from every node at zero, run a cycle at a time."""

import os
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import steady  # noqa: E402
from cold_start_post import PERIOD, SIGNALS, TARGET_VOLTS, HEADROOM_VOLTS, cycle_table, settle_figures, start_figures  # noqa: E402
from measure.waveform import WaveformError, read_wrdata  # noqa: E402

MAXIMUM_CYCLES = 20
CLEAR_CYCLES = 3

# the coil and its pin are solved afresh at each cycle boundary, where the coil current is near zero
FREE = {"emf", "coil_r", "vin"}


def start_deck(header, netlist, vdd, load, start, step, cold, signals):
    return f"""* icerect cold start, one cycle at 10 Hz
.include {header}
.include {netlist}
.include {steady.ROOT}/spice/icerect.spice

* harvester
vemf emf vmid sin(0 {vdd} {1 / PERIOD:g})
rsource emf coil_r 40
lcoil coil_r vin 1m

* board
cupper vout vmid 47u
clower vmid 0 47u
rload vout 0 {load:g}
cres vaux 0 470n
cp1 vin p1 220n
cp2 p2 0 220n
cp3 vin p3 220n

* pin ammeters, positive in each switch's forward direction
vout_pin vout_ip vout 0
vpgnd_pin 0 pgnd_ip 0
vctl_pin vaux vctl_ip 0

xdut vin vout_ip 0 pgnd_ip vaux vctl_ip p1 p2 p3 icerect

{start}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
tran {PERIOD:g} {PERIOD:g} 0 {step:.3g}{' uic' if cold else ''}
wrdata cold.txt {' '.join(signals)}
* every node at the end of the cycle, the state from which the next one starts
linearize
wrdata state.txt all
.endc
.end
"""


def boundary_state(path):
    nodes = steady.cycle_state(path)
    return [(name, value) for name, value in nodes if name not in FREE]


def run_cycle(header, netlist, vdd, load, folder, cycle, boundary, signals):
    """The first cycle starts from zero with uic; the others from the state at the end of the one before."""
    for attempt, step in enumerate(steady.MAXIMUM_STEPS, 1):
        start = "" if cycle == 0 else steady.node_card(".ic", boundary)
        deck = start_deck(header, netlist, vdd, load, start, step, cycle == 0, signals)
        try:
            text = steady.run_ngspice(deck, "cold", folder)
        except steady.SimulationError as error:
            if "Timestep too small" not in str(error) or attempt == len(steady.MAXIMUM_STEPS):
                raise
            (folder / "cold.log").rename(folder / f"cold_cycle{cycle + 1}_attempt{attempt}.log")
            continue
        if cycle > 0 and "Transient op started" in text:
            raise steady.SimulationError(f"the operating point of cycle {cycle + 1} fell back to a transient one, which drops its initial state")
        if attempt > 1:
            print(f"attempts_cycle{cycle + 1} = {attempt}")
        return steady.CPU_SECONDS["cold"]
    raise steady.SimulationError(f"no attempt finished cycle {cycle + 1}")


def run_start(header, netlist, vdd, load, folder, settle):
    # the post-processing reads the high-side gate by its schematic name
    probe = f"v({steady.GATE_HS})"
    signals = [probe if name == "v(xdut.xhs.x2.gate)" else name for name in SIGNALS]
    pieces, boundary, cpu = [], None, 0.0
    ready_seen, clear = False, 0
    for cycle in range(MAXIMUM_CYCLES):
        cpu += run_cycle(header, netlist, vdd, load, folder, cycle, boundary, signals)
        columns = read_wrdata(folder / "cold.txt", signals)
        columns["v(xdut.xhs.x2.gate)"] = columns.pop(probe)
        columns["time"] = columns["time"] + cycle * PERIOD
        pieces.append(columns if cycle == 0 else {name: values[1:] for name, values in columns.items()})
        boundary = boundary_state(folder / "state.txt")

        if not settle:
            if numpy.max(columns["v(vout)"]) > TARGET_VOLTS:
                break
            continue
        # after READY, three whole cycles in a row must keep VAUX 0.3 V above VOUT
        if ready_seen:
            clear = clear + 1 if numpy.min(columns["v(vaux)"] - columns["v(vout)"]) > HEADROOM_VOLTS else 0
        if numpy.max(columns["v(xdut.ready)"] - 0.5 * columns["v(vaux)"]) > 0:
            ready_seen = True
        if clear >= CLEAR_CYCLES:
            break
    columns = {name: numpy.concatenate([piece[name] for piece in pieces]) for name in pieces[0]}
    return columns, cycle + 1, cpu


def keep_waveform(columns, path, points=4000):
    """The start resampled on an even grid, for the datasheet's picture; the run's own files keep one cycle each."""
    time = numpy.linspace(columns["time"][0], columns["time"][-1], points)
    names = ["v(vin)", "v(vout)", "v(vaux)", "v(xdut.ready)"]
    table = numpy.column_stack([time] + [numpy.interp(time, columns["time"], columns[name]) for name in names])
    numpy.savetxt(path, table, header=" ".join(["time"] + names), comments="", fmt="%.6g")


def load_setting(environment):
    load = float(environment.get("SIGNOFF_LOAD", "") or steady.LOAD_OHMS)
    if not 0 < load < float("inf"):
        raise ValueError(f"SIGNOFF_LOAD {load:g} is not a resistance")
    return load


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        folder = Path(os.environ.get("SIGNOFF_DIR", "."))
        settle = float(os.environ.get("SIGNOFF_SETTLE", "0") or 0) > 0.5
        load = load_setting(os.environ)
    except (KeyError, ValueError) as error:
        print(f"cold_start: missing or bad setting {error}", file=sys.stderr)
        return 2

    try:
        steady.use_gate_names(netlist)
        columns, cycles, cpu = run_start(header, netlist, vdd, load, folder, settle)
        figures = start_figures(columns)
        switch_cycles = settle_figures(columns, figures) if settle else []
        table = cycle_table(columns)
        keep_waveform(columns, folder / "start.txt")
    except (steady.SimulationError, WaveformError) as error:
        print(f"cold_start: {error}", file=sys.stderr)
        return 1

    for cycle, vout, vaux in table:
        print(f"cycle {cycle:2d}: vout {vout:.4f} V, vaux {vaux:.4f} V")
    for row in switch_cycles:
        state = f"closed, reverse share {row['share_pct']:.4g} %" if row["closed"] else "open"
        print(f"cycle {row['cycle']:2d} {row['side']}: forward {1e12 * row['forward']:.4g} pC, "
              f"reverse {1e12 * row['reverse']:.4g} pC, {state}")
    figures["load_ohm"] = load
    figures["cycles"] = cycles
    figures["cpu_s"] = cpu
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
