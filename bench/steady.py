#!/usr/bin/env python3
"""Steady-state run of the whole rectifier at one corner, measured over its last two cycles.

The blocks are characterised at the corner, the Verilog-A model is run to its steady state with those
parameters, and the transistors start from the model's state on the output, pump and rail capacitors.
"""

import os
import re
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.board import (COIL_HENRY, LOAD_OHMS, OUTPUT_FARAD, PUMP_FARAD, RESERVOIR_FARAD,  # noqa: E402,F401
                           SOURCE_OHMS, board, run_figures)
from measure.ngspice import CPU_SECONDS, SimulationError, node_card, run_ngspice  # noqa: E402,F401
from measure.waveform import WaveformError, read_wrdata, window  # noqa: E402
from model import characterise, run  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

CYCLES = 10
MAXIMUM_STEPS = (10e-6, 7e-6, 5e-6, 4e-6)
MEASURED = 2

# switch gates, as named in the schematics; an extracted core is flat, with x2_gate in place of x2.gate
GATE_HS = "xdut.xhs.x2.gate"
GATE_LS = "xdut.xls.x2.gate"
BOARD = ["v(vin)", "v(vmid)", "v(vout)", "v(vaux)", "v(p1)", "v(p2)", "v(p3)",
         "i(vcoil_pin)", "i(vout_pin)", "i(vpgnd_pin)", "i(vctl_pin)"]
SAVED = BOARD + [f"v({GATE_HS})", f"v({GATE_LS})"]

# nodes that a cycle's operating point solves afresh: the coil, whose current is near zero at the cycle boundary
FREE = {"emf", "coil_r", "coil"}


# figures of the 50 Hz run, as printed
FAST_FIGURES = {"vaux_max_v": "vaux_max_50hz_v", "vaux_drift_mv": "vaux_drift_50hz_mv", "reverse_hs_pct": "reverse_hs_50hz_pct",
                "reverse_ls_pct": "reverse_ls_50hz_pct", "clamp_na": "clamp_50hz_na", "cpu_s": "cpu_50hz_s",
                "model_vaux_max_v": "model_vaux_max_50hz_v", "pce_error_pp": "pce_error_50hz_pp"}

# model figures, printed beside the transistors' own
MODEL_FIGURES = ("pce_pct", "vout_mean_v", "vaux_mean_v", "vaux_max_v", "reverse_hs_pct", "reverse_ls_pct")


def precharge_card(state, idle, cold, offset=0.0):
    """Initial state of the first cycle: the model's steady state on the board and pump nodes, with the idle
    state of the IP's own nodes; offset moves the pump nodes and the rail together."""
    # either the idle state guides the operating point, or, where that fails, it is the initial state itself
    start = node_card(".ic", idle) if cold else node_card(".nodeset", idle)
    board = [("vout", state["vout"]), ("vmid", state["vmid"]), ("vin", state["vin"]), ("vaux", state["vaux"] + offset),
             ("p1", state["p1"] + offset), ("p2", state["p2"] + offset), ("p3", state["p3"] + offset)]
    return f"{start}\n{node_card('.ic', board)}"


def steady_deck(header, netlist, vdd, frequency, start, step, cold, cycles=1, output_load=LOAD_OHMS):
    period = 1 / frequency
    saved = " ".join(SAVED)
    return f"""* icerect steady state, {cycles} cycles at {frequency:g} Hz
.include {header}
.include {netlist}
.include {ROOT}/spice/icerect.spice

* the Schottky diodes' internal nodes sit at pA and uV, where the default tolerances stopped runs at switch edges
.option abstol=1e-11 vntol=1e-5

{board(vdd, frequency, output_load)}
xdut vin vout_ip 0 pgnd_ip vaux vctl_ip p1 p2 p3 icerect

{start}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
tran {cycles * period:.6g} {cycles * period:.6g} 0 {step:.3g}{' uic' if cold else ''}
wrdata steady.txt {saved}
* every node at the end of the run, the state from which the next cycle starts
linearize
wrdata state.txt all
.endc
.end
"""


def measure_run(columns, frequency, output_load=LOAD_OHMS):
    return run_figures(columns, frequency, CYCLES / frequency, MEASURED, output_load, (f"v({GATE_HS})", f"v({GATE_LS})"))


def run_steady(header, netlist, vdd, frequency, folder, tag, taken, osdi, temp, output_load=LOAD_OHMS, offset=0.0):
    state, model_columns, info = run.steady_state(osdi, taken.params, vdd, frequency, output_load, folder, temp=temp)
    model = run_figures(model_columns, frequency, float(model_columns["time"][-1]), MEASURED, output_load)

    # ngspice can stop with a too-small time step at a switch edge, in the kit's Schottky model. The run goes a
    # cycle at a time, each cycle starting from every node at the end of the one before, so a stopped cycle is
    # tried again alone at another maximum step, which moves the time points
    period = 1 / frequency
    pieces = []
    boundary = None
    cpu = 0.0
    for cycle in range(CYCLES):
        if cycle == 0:
            start = lambda cold: precharge_card(state, taken.idle_state, cold, offset)  # noqa: E731
        else:
            start = lambda cold: node_card(".ic", boundary)  # noqa: E731
        cpu += run_cycle(header, netlist, vdd, frequency, folder, tag, cycle, start, output_load)
        columns = read_wrdata(folder / "steady.txt", SAVED)
        columns["time"] = columns["time"] + cycle * period
        pieces.append(columns if cycle == 0 else {name: values[1:] for name, values in columns.items()})
        boundary = cycle_state(folder / "state.txt")
    columns = {name: numpy.concatenate([piece[name] for piece in pieces]) for name in pieces[0]}
    figures = measure_run(columns, frequency, output_load)
    figures["clamp_na"] = clamp_current(header, netlist, columns, frequency, folder, tag)
    for name in MODEL_FIGURES:
        if name in model:
            figures[f"model_{name}"] = model[name]
    if "pce_pct" in model and "pce_pct" in figures:
        figures["pce_error_pp"] = model["pce_pct"] - figures["pce_pct"]
    figures["precharge_vout_v"] = state["vout"]
    figures["precharge_vaux_v"] = state["vaux"] + offset
    figures["model_cycles"] = info["cycles"]
    figures["model_cpu_s"] = info["cpu_s"]
    figures["cpu_s"] = cpu
    return figures


def clamp_current(header, netlist, columns, frequency, folder, tag):
    """Mean current of the rail clamp over the measured cycles, from a copy of the pump driven by the measured rail.

    The copy's pump nodes rest at zero and its P3 follows the rail, so its last diode carries nothing and its rail
    source feeds the clamp alone."""
    period = 1 / frequency
    stop = CYCLES * period
    cut = window(columns, stop - MEASURED * period, stop)
    time = numpy.linspace(cut["time"][0], cut["time"][-1], 2001)
    rail = numpy.interp(time, cut["time"], cut["v(vaux)"])
    # the clamp's reference starts from zero at the first level, then follows the measured rail; its core takes
    # over 50 ms to start at ss and 0 C, so the first level is held for 0.5 s
    settle = 0.5
    points = [(0.0, 0.0), (0.005, rail[0])] + [(settle + t - time[0], v) for t, v in zip(time, rail)]
    source = " ".join(f"{t:.9g} {v:.6f}" for t, v in points)
    end = settle + time[-1] - time[0]
    deck = f"""* rail clamp under the measured rail
.include {header}
.include {netlist}
vrail rail 0 pwl({source})
vtop top 0 pwl({source})
xcopy 0 0 0 top rail 0 pump
.control
set num_threads=1
tran {period / 2000:.6g} {end:.9g} 0 {period / 400:.6g} uic
meas tran clamp_mean avg i(vrail) from={settle:.9g} to={end:.9g}
let clamp_na = -1e9 * clamp_mean
print clamp_na
.endc
.end
"""
    text = run_ngspice(deck, f"clamp_{tag}", folder)
    found = re.findall(r"^clamp_na\s*=\s*(\S+)", text, re.M)
    if len(found) != 1:
        raise SimulationError(f"the clamp run of {tag} printed no clamp current")
    return float(found[0])


def run_cycle(header, netlist, vdd, frequency, folder, tag, cycle, start, output_load=LOAD_OHMS):
    """One cycle, tried at each maximum step in turn until ngspice finishes it; returns the CPU seconds spent.
    start(cold) gives the cycle's initial-state card."""
    # ngspice's transient fallback for a failed operating point drops the .ic values, so a first cycle that
    # takes it starts again from the idle state with uic
    cold = False
    name = f"steady_{tag}"
    cpu = 0.0
    for attempt, step in enumerate(MAXIMUM_STEPS, 1):
        deck = steady_deck(header, netlist, vdd, frequency, start(cold), step, cold, output_load=output_load)
        try:
            text = run_ngspice(deck, name, folder)
        except SimulationError as error:
            cpu += CPU_SECONDS[name]
            if "Timestep too small" not in str(error) or attempt == len(MAXIMUM_STEPS):
                raise
            (folder / f"{name}.log").rename(folder / f"{name}_cycle{cycle + 1}_attempt{attempt}.log")
            continue
        cpu += CPU_SECONDS[name]
        if "Transient op started" not in text:
            if attempt > 1:
                print(f"attempts_{tag}_cycle{cycle + 1} = {attempt}")
            return cpu
        if cold or cycle > 0 or attempt == len(MAXIMUM_STEPS):
            raise SimulationError(f"the operating point of {name}, cycle {cycle + 1}, fell back to a transient one, which drops its initial state")
        (folder / f"{name}.log").rename(folder / f"{name}_cycle{cycle + 1}_attempt{attempt}.log")
        cold = True
    raise SimulationError(f"{name}: no attempt finished cycle {cycle + 1}")


def cycle_state(path):
    """Every node voltage at the end of a cycle, but the coil's, as (name, value) pairs for an .ic card."""
    try:
        lines = path.read_text().split("\n")
    except OSError as error:
        raise SimulationError(f"the cycle left no state: {error}") from None
    names = lines[0].split()
    rows = [line.split() for line in lines[1:] if line.strip()]
    if not rows or len(rows[-1]) != len(names):
        raise SimulationError(f"{path} holds no whole final row")
    values = dict(zip(names, rows[-1]))
    nodes = [(name, float(values[name])) for name in names
             if name != "time" and "#" not in name and not name.startswith("@") and name not in FREE]
    if not any(name.startswith("xdut.") for name, _ in nodes):
        raise SimulationError(f"{path} holds no node of the IP")
    return nodes


def use_gate_names(netlist):
    """Probe the high-side gate as the netlist names it: x2_gate in an extracted, flat hs_diode."""
    global GATE_HS, SAVED
    text = Path(netlist).read_text(errors="replace")
    cell = re.search(r"^\.subckt\s+hs_diode\b(.*?)^\.ends", text, re.M | re.S | re.I)
    if cell is None:
        raise SimulationError(f"{netlist} holds no hs_diode")
    GATE_HS = "xdut.xhs.x2_gate" if re.search(r"\bx2_gate\b", cell.group(1)) else "xdut.xhs.x2.gate"
    SAVED = BOARD + [f"v({GATE_HS})", f"v({GATE_LS})"]


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        folder = Path(os.environ.get("SIGNOFF_DIR", "."))
        open_output = float(os.environ.get("SIGNOFF_OPEN", "0") or 0) > 0.5
        # a frequency setting runs that frequency alone
        frequency = float(os.environ.get("SIGNOFF_FREQ", "0") or 0)
        load = float(os.environ.get("SIGNOFF_LOAD", "0") or 0) or LOAD_OHMS
        # moves the pump and rail precharge away from the model's state
        offset = float(os.environ.get("SIGNOFF_PUMP_OFFSET", "0") or 0)
        if frequency < 0 or load < 0:
            raise ValueError(f"frequency {frequency:g}, load {load:g}")
    except (KeyError, ValueError) as error:
        print(f"steady: missing or bad setting {error}", file=sys.stderr)
        return 2

    try:
        use_gate_names(netlist)
        # the model runs at the temperature of the corner's own simulations
        temp = characterise.header_temperature(header)
        taken = characterise.characterise(header, netlist, vdd, folder)
        print(f"characterisation_cpu_s = {taken.cpu_s:.6g}")
        osdi = run.compile_model(folder)
        if open_output or frequency:
            # a sleeping load lifts the coil pin's swing and with it the rail, most at the top of the band
            frequency = frequency or 50.0
            tag = f"{frequency:g}hz" + ("_open" if open_output else "")
            figures = run_steady(header, netlist, vdd, frequency, folder, tag, taken, osdi, temp,
                                 None if open_output else load, offset)
        else:
            figures = run_steady(header, netlist, vdd, 10.0, folder, "10hz", taken, osdi, temp, load, offset)
            # the clamp must also hold at the top of the harvester band, where the pump droops least and the
            # comparators lag most against the coil current
            if vdd >= 1.1 - 1e-9:
                fast = run_steady(header, netlist, vdd, 50.0, folder, "50hz", taken, osdi, temp, load, offset)
                for name, printed in FAST_FIGURES.items():
                    if name in fast:
                        print(f"{printed} = {fast[name]:.6g}")
                figures["vaux_max_v"] = max(figures["vaux_max_v"], fast["vaux_max_v"])
    except (SimulationError, WaveformError) as error:
        print(f"steady: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
