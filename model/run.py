"""Runs of the Verilog-A model of icerect in ngspice: steady state on the board and the threshold ramp."""

import subprocess
from pathlib import Path

import numpy

from measure.board import LOAD_OHMS, board
from measure.ngspice import CPU_SECONDS, SimulationError, run_ngspice
from measure.waveform import WaveformError, read_wrdata, window

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "model" / "icerect.va"

PARAMETERS = ("ron_hs", "ron_ls", "vth_hs", "vth_ls", "von_hs", "von_ls", "lag_hs", "lag_ls", "iq", "iaux",
              "vd_pump", "n_pump", "ir_pump", "iq_clamp", "vtrip_clamp", "vs_clamp",
              "width", "lag_hold", "v_ready", "g_off", "c_vin")

BOARD = ["v(vin)", "v(vmid)", "v(vout)", "v(vaux)", "v(p1)", "v(p2)", "v(p3)",
         "i(vcoil_pin)", "i(vout_pin)", "i(vpgnd_pin)", "i(vctl_pin)"]
STATE = ("vout", "vmid", "vin", "vaux", "p1", "p2", "p3")
SETTLED = ("vout", "vmid", "vaux", "p1", "p2", "p3")

# steady state
TOLERANCE_VOLTS = 0.1e-3
LARGEST_JUMP_VOLTS = 0.5
CHUNKS = 10
CHUNK_CYCLES = 8
STEPS_PER_CYCLE = (2000, 2600, 1600)
RELTOL = 1e-4

# threshold ramp
RAMP_HIGH = 0.08
RAMP_START = 0.04
RAMP_LOW = -0.04
RAMP_STEP = 2e-6
RAMP_SAVED = ["v(vin)", "v(vout)", "v(pgnd)", "i(vout_source)", "i(vpgnd_source)"]


def compile_model(folder, source=None):
    source = Path(source) if source else SOURCE
    osdi = Path(folder) / "icerect.osdi"
    try:
        done = subprocess.run(["openvaf", str(source), "-o", str(osdi)], capture_output=True, text=True)
    except OSError as error:
        raise SimulationError(f"cannot run openvaf: {error}") from None
    if done.returncode != 0 or not osdi.is_file():
        lines = (done.stderr or done.stdout).strip().splitlines()
        raise SimulationError(f"openvaf failed on {source}: {lines[0] if lines else f'exit code {done.returncode}'}")
    return osdi


def model_card(params):
    unknown = sorted(set(params) - set(PARAMETERS))
    if unknown:
        raise ValueError(f"unknown model parameters: {', '.join(unknown)}")
    words = [f"{name}={float(value):.9g}" for name, value in params.items()]
    lines = [".model rect icerect_model"]
    for start in range(0, len(words), 6):
        lines.append("+ " + " ".join(words[start:start + 6]))
    return "\n".join(lines)


def initial_guess(params, vdd, output_load):
    """A rough start: the doubler near 1.7 vdd and the pump from its stage equations."""
    drop = params["vd_pump"]
    # with the output open, a start below the peaks lets the switches close and charge it up to them
    output = 1.9 * vdd if output_load is None else 1.7 * vdd
    middle = output / 2
    store = output - 2 * drop
    rail = min(2 * output - 4 * drop, params["vtrip_clamp"] - 0.05)
    return {"vout": output, "vmid": middle, "vin": middle, "vaux": rail,
            "p1": middle - drop, "p2": store, "p3": middle + store - drop}


def control(osdi, step, stop, path, saved):
    """The .control block of a model run: the compiled model loaded, one transient, the saved signals written."""
    return f""".control
set num_threads=1
pre_osdi {osdi}
set wr_singlescale
set wr_vecnames
option numdgt=9
tran {step} {stop} 0 {step}
wrdata {path} {' '.join(saved)}
.endc"""


def steady_deck(osdi, params, vdd, frequency, output_load, state, cycles, temp, steps=STEPS_PER_CYCLE[0]):
    period = 1 / frequency
    step = period / steps
    stop = cycles * period
    # vin is left to the operating point, which puts it at vmid and the coil current near zero
    start = " ".join(f"v({name})={state[name]:.9g}" for name in STATE if name != "vin")
    return f"""* icerect model, {cycles} cycles at {frequency:g} Hz
{board(vdd, frequency, output_load)}
nrect vin vout_ip 0 pgnd_ip vaux vctl_ip p1 p2 p3 rect
{model_card(params)}

.temp {temp:g}
.option reltol={RELTOL:g} method=gear
.ic {start}

{control(osdi, f"{step:.6g}", f"{stop:.9g}", "chunk.txt", BOARD)}
.end
"""


def cycle_ends(columns, frequency, cycles):
    """State at every cycle boundary of a run, one row per boundary, in the order of STATE."""
    time = columns["time"]
    ends = numpy.arange(cycles + 1) / frequency
    if ends[-1] > time[-1] * (1 + 1e-9):
        raise WaveformError(f"the run ends at {time[-1]:g} s, before its last cycle at {ends[-1]:g} s")
    return numpy.array([numpy.interp(ends, time, columns[f"v({name})"]) for name in STATE]).T


def last_change(ends):
    """Largest move of a settled node over the last cycle, in volts."""
    chosen = [STATE.index(name) for name in SETTLED]
    return float(numpy.max(numpy.abs(ends[-1, chosen] - ends[-2, chosen])))


def extrapolate(ends):
    """Limit of the cycle ends, assuming they approach it through at most two geometric modes.

    The modes' ratios are fitted as one recurrence d[k+2] = a d[k+1] + b d[k] of the cycle-to-cycle moves
    over every node, and the moves still to come are summed. Returns None when no decaying fit is found."""
    moves = numpy.diff(ends, axis=0)
    for order in (2, 1):
        if len(moves) < order + 3:
            continue
        rows = [moves[k:len(moves) - order + k] for k in range(order + 1)]
        past = numpy.stack([row.ravel() for row in rows[:-1]], axis=1)
        coefficients, *_ = numpy.linalg.lstsq(past, rows[-1].ravel(), rcond=None)
        ratios = numpy.roots(numpy.concatenate([[1.0], -coefficients[::-1]]))
        if numpy.any(numpy.abs(ratios) >= 0.995) or numpy.any(numpy.abs(ratios.imag) > 1e-9):
            continue
        if numpy.any(ratios.real < 0):
            continue
        total = 1 - coefficients.sum()
        if total <= 0:
            continue
        # sum of the moves after the last one, from the recurrence
        remaining = numpy.zeros(ends.shape[1])
        for lag, coefficient in enumerate(coefficients[::-1]):
            remaining += coefficient * moves[len(moves) - 1 - lag:].sum(axis=0)
        jump = remaining / total
        if numpy.max(numpy.abs(jump)) > LARGEST_JUMP_VOLTS:
            return None
        return ends[-1] + jump
    return None


def run_chunk(osdi, params, vdd, frequency, output_load, state, temp, name, folder):
    """One chunk of cycles, tried at each maximum step in turn where ngspice stops; returns its CPU seconds."""
    cpu = 0.0
    for attempt, steps in enumerate(STEPS_PER_CYCLE, 1):
        deck = steady_deck(osdi, params, vdd, frequency, output_load, state, CHUNK_CYCLES, temp, steps)
        try:
            log = run_ngspice(deck, name, folder)
        except SimulationError as error:
            cpu += CPU_SECONDS[name]
            if "Timestep too small" not in str(error) or attempt == len(STEPS_PER_CYCLE):
                raise
            (folder / f"{name}.log").rename(folder / f"{name}_attempt{attempt}.log")
            continue
        cpu += CPU_SECONDS[name]
        if "Transient op started" in log:
            raise SimulationError(f"the operating point of {name} fell back to a transient one, which drops its initial state")
        return cpu
    raise SimulationError(f"{name}: no attempt finished its chunk")


def steady_state(osdi, params, vdd, frequency, output_load=LOAD_OHMS, folder=Path("."), temp=27):
    """The state at a cycle boundary that the model reaches and holds, its last two cycles, and the run's counts."""
    folder = Path(folder)
    state = initial_guess(params, vdd, output_load)
    name = f"model_{frequency:g}hz" + ("_open" if output_load is None else "")
    cpu = 0.0
    cycles = 0
    change = None
    for chunk in range(CHUNKS):
        cpu += run_chunk(osdi, params, vdd, frequency, output_load, state, temp, name, folder)
        cycles += CHUNK_CYCLES
        columns = read_wrdata(folder / "chunk.txt", BOARD)
        ends = cycle_ends(columns, frequency, CHUNK_CYCLES)
        change = last_change(ends)
        if change < TOLERANCE_VOLTS:
            stop = CHUNK_CYCLES / frequency
            last = window(columns, stop - 2 / frequency, stop)
            info = {"cycles": cycles, "chunks": chunk + 1, "cpu_s": cpu, "change_mv": 1e3 * change}
            return dict(zip(STATE, (float(value) for value in ends[-1]))), last, info
        limit = extrapolate(ends)
        state = dict(zip(STATE, ends[-1] if limit is None else limit))
    raise SimulationError(f"{name} moved {1e3 * change:.3g} mV in its last cycle after {cycles} cycles")


def ramp_deck(osdi, params, side, vout_level, rail, slope, temp):
    # mV/ms is V/s
    fall = (RAMP_START - RAMP_LOW) / slope
    stop = 1.2e-3 + fall
    sign = 1 if side == "hs" else -1
    base = vout_level if side == "hs" else 0.0
    points = [(0, 0), (100e-6, 0), (200e-6, base + sign * RAMP_HIGH), (1e-3, base + sign * RAMP_HIGH),
              (1.2e-3, base + sign * RAMP_START), (stop, base + sign * RAMP_LOW)]
    ramp = " ".join(f"{t:.9g} {v:.6f}" for t, v in points)
    return f"""* icerect model, {side} turn-off threshold on a falling ramp
vrail vaux 0 pwl(0 0 100u {rail:.6f})
vout_source out_source 0 pwl(0 0 100u 0 200u {vout_level:.6f})
rout out_source vout 0.5
vpgnd_source pgnd_source 0 0
rpgnd pgnd_source pgnd 0.5
vin_source in_source 0 pwl({ramp})
rin in_source vin 1
cp1 vin p1 220n
cp2 p2 0 220n
cp3 vin p3 220n
nrect vin vout 0 pgnd vaux vaux p1 p2 p3 rect
{model_card(params)}

.temp {temp:g}

{control(osdi, f"{RAMP_STEP:.3g}", f"{stop:.9g}", "ramp.txt", RAMP_SAVED)}
.end
"""


def opening(time, vak, current, ron, after):
    """V_AK where the switch conductance first falls through half of 1/ron after the given time."""
    half = 0.5 / ron
    with numpy.errstate(divide="ignore", invalid="ignore"):
        conductance = numpy.where(numpy.abs(vak) > 1e-9, current / vak, 0.0)
    closed = (time >= after) & (conductance >= half)
    if not numpy.any(closed):
        raise SimulationError("the switch never closed before the ramp")
    first = int(numpy.argmax(closed))
    below = numpy.nonzero((conductance[first:] < half) & (time[first:] >= after))[0]
    if len(below) == 0:
        raise SimulationError("the switch never opened on the ramp")
    index = first + int(below[0])
    share = (conductance[index - 1] - half) / (conductance[index - 1] - conductance[index])
    return float(vak[index - 1] + share * (vak[index] - vak[index - 1]))


def threshold_ramp(osdi, params, side, vout_level, rail, folder=Path("."), slope=15.0, temp=27):
    """Anode-cathode voltage in mV at which the switch of one side opens on a falling ramp of slope mV/ms."""
    if side not in ("hs", "ls"):
        raise ValueError(f"side {side!r} is neither hs nor ls")
    folder = Path(folder)
    name = f"model_threshold_{side}"
    run_ngspice(ramp_deck(osdi, params, side, vout_level, rail, slope, temp), name, folder)
    columns = read_wrdata(folder / "ramp.txt", RAMP_SAVED)
    if side == "hs":
        vak = columns["v(vin)"] - columns["v(vout)"]
        current = columns["i(vout_source)"]
    else:
        vak = columns["v(pgnd)"] - columns["v(vin)"]
        current = -columns["i(vpgnd_source)"]
    return 1e3 * opening(columns["time"], vak, current, params[f"ron_{side}"], 1e-3)
