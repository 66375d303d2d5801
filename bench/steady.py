#!/usr/bin/env python3
"""Steady-state run of the whole rectifier at one corner, measured over its last two cycles.

Until the Verilog-A model exists, the output capacitors are precharged from the closed-form charge
balance of the doubler, and the pump capacitors from a short run of the pump alone under that waveform.
"""

import os
import re
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.board import (COIL_HENRY, LOAD_OHMS, OUTPUT_FARAD, PUMP_FARAD, RESERVOIR_FARAD,  # noqa: E402,F401
                           SOURCE_OHMS, board, run_figures)
from measure.ngspice import CPU_SECONDS, SimulationError, run_ngspice  # noqa: E402,F401
from measure.waveform import WaveformError, read_wrdata, value_at, window  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent


# closed-form precharge: switch resistance and threshold at their design centres
SWITCH_OHMS = 75.0
THRESHOLD_VOLTS = 0.010

CYCLES = 10
MAXIMUM_STEPS = (10e-6, 7e-6, 5e-6, 4e-6)
MEASURED = 2
PUMP_CYCLES = 40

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
                "reverse_ls_pct": "reverse_ls_50hz_pct", "clamp_na": "clamp_50hz_na", "cpu_s": "cpu_50hz_s"}

def doubler_balance(peak, frequency, output_load=LOAD_OHMS):
    """Output voltage at which each half of the doubler replaces exactly the charge that the load draws.

    With the output open (output_load None) the balance is the peak of each half, less the threshold."""
    phase = numpy.linspace(0, 2 * numpy.pi, 20001)
    resistance = SOURCE_OHMS + SWITCH_OHMS

    def surplus(output):
        drive = numpy.clip(peak * numpy.sin(phase) - output / 2 - THRESHOLD_VOLTS, 0, None) / resistance
        delivered = numpy.trapezoid(drive, phase) / (2 * numpy.pi * frequency)
        drawn = 0.0 if output_load is None else output / output_load / frequency
        return delivered - drawn

    low, high = 0.0, 2 * peak
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if surplus(middle) > 0 else (low, middle)
    return (low + high) / 2


def coil_node(peak, frequency, output, points):
    """The coil pin of the doubler over one cycle: a sine about the midpoint, held near each rail by its switch."""
    time = numpy.linspace(0, 1 / frequency, points, endpoint=False)
    emf = peak * numpy.sin(2 * numpy.pi * frequency * time)
    resistance = SOURCE_OHMS + SWITCH_OHMS
    high = numpy.clip(emf - output / 2 - THRESHOLD_VOLTS, 0, None) / resistance
    low = numpy.clip(-emf - output / 2 - THRESHOLD_VOLTS, 0, None) / resistance
    node = output / 2 + emf - SOURCE_OHMS * (high - low)
    return time, node


def load_current(header, netlist, vdd, output, rail, folder, step=10e-6):
    """Current from the auxiliary rail into the idle IP (both switches open), read late in a transient from zero."""
    deck = f"""* idle load of the auxiliary rail
.include {header}
.include {netlist}
.include {ROOT}/spice/icerect.spice
vrail vaux 0 pwl(0 0 100u {rail:.6f})
vout vout 0 pwl(0 0 100u 0 200u {output:.6f})
vin vin 0 pwl(0 0 100u 0 200u {output / 2:.6f})
vctl_pin vaux vctl 0
vpgnd_pin 0 pgnd 0
cp1 vin p1 {PUMP_FARAD}
cp2 p2 0 {PUMP_FARAD}
cp3 vin p3 {PUMP_FARAD}
xdut vin vout 0 pgnd vaux vctl p1 p2 p3 icerect
.control
set num_threads=1
* from zero with ramped rails, as the operating point of the idle IP often fails
tran 10m 20m 0 {step:.3g} uic
* the first half charges the IP's own capacitors, so only the second is read
meas tran rail_avg avg i(vrail) from=10m to=20m
meas tran ctl_avg avg i(vctl_pin) from=10m to=20m
let rail_na = -1e9 * rail_avg
let ctl_na = 1e9 * ctl_avg
print rail_na ctl_na
* only the final state is kept: linearize resamples every node at the 10 ms print step
linearize
set wr_singlescale
set wr_vecnames
wrdata state.txt all
.endc
.end
"""
    text = run_ngspice(deck, "load", folder)
    found = dict(re.findall(r"^(rail_na|ctl_na)\s*=\s*(\S+)", text, re.M))
    if "rail_na" not in found:
        raise SimulationError("the idle load run printed no rail current")
    return float(found["rail_na"]) * 1e-9, idle_state(folder / "state.txt")


def idle_state(path):
    """The IP's own nodes at the end of the idle run, as .nodeset lines that lead the operating point there."""
    try:
        names = path.read_text().split("\n", 1)[0].split()
    except OSError as error:
        raise SimulationError(f"the idle run left no state: {error}") from None
    columns = read_wrdata(path, [name for name in names if name != "time"])
    inner = [name for name in names if name.startswith("xdut.") and "#" not in name]
    if not inner:
        raise SimulationError("the idle run holds no node of the IP")
    return [(name, float(columns[name][-1])) for name in inner]


def node_card(card, values):
    lines = []
    for start in range(0, len(values), 6):
        words = " ".join(f"v({name})={value:.6g}" for name, value in values[start:start + 6])
        lines.append((f"{card} " if start == 0 else "+ ") + words)
    return "\n".join(lines)


def idle_run(header, netlist, vdd, output, rail, folder):
    """The idle load run, tried again at another maximum step where ngspice stops as the bias starts."""
    for attempt, step in enumerate(MAXIMUM_STEPS, 1):
        try:
            return load_current(header, netlist, vdd, output, rail, folder, step)
        except SimulationError as error:
            if "Timestep too small" not in str(error) or attempt == len(MAXIMUM_STEPS):
                raise
            (folder / "load.log").rename(folder / f"load_attempt{attempt}.log")


def pump_precharge(header, netlist, vdd, frequency, output, load, rail, folder):
    """Pump capacitor and reservoir voltages after a run of the pump alone under the doubler's coil node."""
    time, node = coil_node(vdd, frequency, output, 400)
    period = 1 / frequency
    points = " ".join(f"{t:.9g} {v:.6f}" for t, v in zip(time, node))
    # the idle load as a resistor at the rail where it was measured
    resistor = max(rail, 0.5) / max(load, 1e-9)
    deck = f"""* pump settling under the doubler waveform
.include {header}
.include {netlist}
vin drive 0 pwl({points} {period:.9g} {node[0]:.6f}) r=0
rsource drive vin 1
cp1 vin p1 {PUMP_FARAD}
cp2 p2 0 {PUMP_FARAD}
cp3 vin p3 {PUMP_FARAD}
cres vaux 0 {RESERVOIR_FARAD}
rload vaux 0 {resistor:.6g}
xpump vin p1 p2 p3 vaux 0 pump
.ic v(vaux)={2 * output - 1.0:.4f} v(p2)={output - 0.5:.4f}
.tran {period / 2000:.6g} {PUMP_CYCLES * period:.6g} uic
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
run
wrdata pump.txt v(vin) v(p1) v(p2) v(p3) v(vaux)
.endc
.end
"""
    run_ngspice(deck, "pump", folder)
    columns = read_wrdata(folder / "pump.txt", ["v(vin)", "v(p1)", "v(p2)", "v(p3)", "v(vaux)"])
    end = PUMP_CYCLES * period
    at = {name: value_at(columns["time"], columns[name], end) for name in columns if name != "time"}
    return {"p1": at["v(p1)"] - at["v(vin)"], "p2": at["v(p2)"], "p3": at["v(p3)"] - at["v(vin)"], "vaux": at["v(vaux)"]}


def precharge_card(output, pump, state, cold):
    """Initial state of the first cycle: the closed-form precharge, with the idle state of the IP's own nodes."""
    middle = output / 2
    # either the idle state guides the operating point, or, where that fails, it is the initial state itself
    start = node_card(".ic", state) if cold else node_card(".nodeset", state)
    return f"""{start}
.ic v(vout)={output:.5f} v(vmid)={middle:.5f} v(vin)={middle:.5f} v(vaux)={pump['vaux']:.5f}
+ v(p1)={middle + pump['p1']:.5f} v(p2)={pump['p2']:.5f} v(p3)={middle + pump['p3']:.5f}"""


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


def run_steady(header, netlist, vdd, frequency, folder, tag, output_load=LOAD_OHMS):
    output = doubler_balance(vdd, frequency, output_load)
    rail = min(2 * output - 1.0, 3.2)
    # the load and the rail depend on each other through the clamp, so the pair is settled twice
    for _ in range(2):
        load, state = idle_run(header, netlist, vdd, output, rail, folder)
        pump = pump_precharge(header, netlist, vdd, frequency, output, load, rail, folder)
        rail = pump["vaux"]
    # ngspice can stop with a too-small time step at a switch edge, in the kit's Schottky model. The run goes a
    # cycle at a time, each cycle starting from every node at the end of the one before, so a stopped cycle is
    # tried again alone at another maximum step, which moves the time points
    period = 1 / frequency
    pieces = []
    boundary = None
    cpu = 0.0
    for cycle in range(CYCLES):
        cpu += run_cycle(header, netlist, vdd, frequency, folder, tag, cycle, output, pump, state, boundary, output_load)
        columns = read_wrdata(folder / "steady.txt", SAVED)
        columns["time"] = columns["time"] + cycle * period
        pieces.append(columns if cycle == 0 else {name: values[1:] for name, values in columns.items()})
        boundary = cycle_state(folder / "state.txt")
    columns = {name: numpy.concatenate([piece[name] for piece in pieces]) for name in pieces[0]}
    figures = measure_run(columns, frequency, output_load)
    figures["clamp_na"] = clamp_current(header, netlist, columns, frequency, folder, tag)
    figures["precharge_vout_v"] = output
    figures["precharge_vaux_v"] = pump["vaux"]
    figures["load_na"] = 1e9 * load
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


def run_cycle(header, netlist, vdd, frequency, folder, tag, cycle, output, pump, state, boundary, output_load=LOAD_OHMS):
    """One cycle, tried at each maximum step in turn until ngspice finishes it; returns the CPU seconds spent."""
    # ngspice's transient fallback for a failed operating point drops the .ic values, so a first cycle that
    # takes it starts again from the idle state with uic
    cold = False
    name = f"steady_{tag}"
    cpu = 0.0
    for attempt, step in enumerate(MAXIMUM_STEPS, 1):
        start = precharge_card(output, pump, state, cold) if cycle == 0 else node_card(".ic", boundary)
        deck = steady_deck(header, netlist, vdd, frequency, start, step, cold, output_load=output_load)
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
        if frequency < 0:
            raise ValueError(f"frequency {frequency:g}")
    except (KeyError, ValueError) as error:
        print(f"steady: missing or bad setting {error}", file=sys.stderr)
        return 2

    try:
        use_gate_names(netlist)
        if open_output or frequency:
            # a sleeping load lifts the coil pin's swing and with it the rail, most at the top of the band
            frequency = frequency or 50.0
            tag = f"{frequency:g}hz" + ("_open" if open_output else "")
            figures = run_steady(header, netlist, vdd, frequency, folder, tag, output_load=None if open_output else LOAD_OHMS)
        else:
            figures = run_steady(header, netlist, vdd, 10.0, folder, "10hz")
            # the clamp must also hold at the top of the harvester band, where the pump droops least and the
            # comparators lag most against the coil current
            if vdd >= 1.1 - 1e-9:
                fast = run_steady(header, netlist, vdd, 50.0, folder, "50hz")
                for name, printed in FAST_FIGURES.items():
                    print(f"{printed} = {fast[name]:.6g}")
                figures["vaux_max_v"] = max(figures["vaux_max_v"], fast["vaux_max_v"])
    except (SimulationError, WaveformError) as error:
        print(f"steady: {error}", file=sys.stderr)
        return 1

    print("precharge: closed-form doubler balance and a pump-only settling run; pce_error_pp needs the model")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
