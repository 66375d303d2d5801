"""Parameters of the behavioural model at one corner, from short runs of the blocks that the model stands for."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy

from measure.ngspice import CPU_SECONDS, SimulationError, node_card, run_ngspice
from measure.waveform import read_wrdata, window

ROOT = Path(__file__).resolve().parent.parent

BOLTZMANN_OVER_CHARGE = 8.617333262e-5
KELVIN = 273.15

PARAMETERS = ("ron_hs", "ron_ls", "vth_hs", "vth_ls", "von_hs", "von_ls", "lag_hs", "lag_ls", "iq", "iaux",
              "vd_pump", "n_pump", "ir_pump", "iq_clamp", "vtrip_clamp", "vs_clamp")

# anode-cathode ramps of the comparator run, in V and V/s
SLOW_SLOPE = 15.0
FAST_SLOPE = 75.0
RISE_SLOPE = 75.0
OPEN_LEVEL = -0.040
CLOSED_LEVEL = 0.080
SLOW_START = 0.040
FAST_START = CLOSED_LEVEL
# READY rises about 1.2 ms after the rail at ss and 0 C
READY_WAIT = 1.8e-3
CLOSED_HOLD = 0.4e-3
RECLOSE_RAMP = 0.1e-3
JUMP = 1e-6
# a reading closer than this to the start of its ramp still carries the step before it
RAMP_SETTLE = 0.5e-3
SLOPE_SPAN = (0.3e-3, 0.02e-3)
COMPARATOR_STEPS = (2e-6, 1.5e-6, 1e-6)

RON_CURRENT = 0.4e-3
RON_WINDOW = (2.7e-3, 3e-3)
RON_STEPS = (2e-6, 1.5e-6, 1e-6)
# a body diode drops 0.5 V or more at 0.4 mA, a closed switch a few tens of mV
RON_CLOSED_DROP = 0.2

IDLE_RAIL_MAX = 3.0
# the clamp's reference takes over 50 ms to start at ss and 0 C, so the idle run is long and coarse
IDLE_STOP = 0.5
IDLE_READ = 0.4
IDLE_STEPS = (1e-3, 0.2e-3, 50e-6, 10e-6)
# the rail current may fall short of the VCTL and clamp currents by this much before the run is refused
IDLE_SHORTFALL = 1e-9

DIODE_CURRENTS = (0.1e-6, 1e-6, 10e-6)
DIODE_REVERSE = 1.0

# clamp staircase: voltage levels through a low resistance, then set currents from a feed 1 V above the
# expected trip, so that each conductance step sets its current within about 10%
CLAMP_LEVELS = (2.5, 3.0)
CLAMP_CURRENTS = (0.1e-6, 0.3e-6, 1e-6, 3e-6)
CLAMP_TRIP_GUESS = 3.2
CLAMP_FEED_MARGIN = 1.0
CLAMP_LEVEL_OHMS = 10e3
CLAMP_RAIL_FARAD = 10e-9
# the clamp's reference takes over 50 ms to start at ss and 0 C
CLAMP_FIRST_HOLD = 0.5
CLAMP_HOLD = 30e-3
# the first set current lifts the rail from its last level to the trip
CLAMP_FIRST_CURRENT_HOLD = 60e-3
CLAMP_CHANGE = 1e-3
CLAMP_STEPS = (0.5e-3, 0.2e-3, 0.1e-3)


class CharacterisationError(SimulationError):
    pass


@dataclass
class Characterisation:
    params: dict
    readings: dict
    idle_state: list
    cpu_s: float


# log readings

def printed(text, names):
    """The values that a log prints as 'name = number', each exactly once."""
    values = {}
    for name in names:
        found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text)
        if len(found) != 1:
            raise CharacterisationError(f"the log prints {name} {len(found)} times")
        try:
            value = float(found[0])
        except ValueError:
            raise CharacterisationError(f"the log prints {name} = {found[0]}, which is not a number") from None
        if not math.isfinite(value):
            raise CharacterisationError(f"the log prints {name} = {found[0]}")
        values[name] = value
    return values


def header_temperature(header):
    try:
        text = Path(header).read_text(errors="replace")
    except OSError as error:
        raise CharacterisationError(f"cannot read the header: {error}") from None
    found = re.findall(r"(?mi)^\s*\.temp\s+(\S+)", text)
    if len(found) != 1:
        raise CharacterisationError(f"{header} sets the temperature {len(found)} times")
    try:
        return float(found[0])
    except ValueError:
        raise CharacterisationError(f"{header} sets the temperature to {found[0]}") from None


def gate_node(netlist, cell):
    """The switch gate of a diode cell in the deck's instance xdut: x2_gate in an extracted, flat core."""
    text = Path(netlist).read_text(errors="replace")
    body = re.search(rf"(?msi)^\.subckt\s+{cell}\b(.*?)^\.ends", text)
    if body is None:
        raise CharacterisationError(f"{netlist} holds no {cell}")
    return "xdut.x2_gate" if re.search(r"\bx2_gate\b", body.group(1)) else "xdut.x2.gate"


# fits

def lag_and_threshold(slow_reading, fast_reading, slow_slope, fast_slope):
    """First-order lag and static threshold from the turn-off readings on two falling ramps (slopes as magnitudes)."""
    if not 0 < slow_slope < fast_slope:
        raise CharacterisationError(f"ramp slopes {slow_slope:g} and {fast_slope:g} V/s are not a slow and a fast one")
    lag = (slow_reading - fast_reading) / (fast_slope - slow_slope)
    if lag <= 0:
        raise CharacterisationError(f"the fast ramp reads {1e3 * fast_reading:.3f} mV, not below the slow ramp's "
                                    f"{1e3 * slow_reading:.3f} mV")
    return lag, slow_reading + slow_slope * lag


def exponential_fit(currents, volts):
    """Least squares of volts against the logarithm of current: (volts at 1 A, volts per e-fold)."""
    currents = numpy.asarray(currents, dtype=float)
    volts = numpy.asarray(volts, dtype=float)
    if len(currents) < 3 or len(currents) != len(volts):
        raise CharacterisationError("an exponential fit needs three or more pairs")
    if not numpy.all(numpy.isfinite(currents)) or not numpy.all(numpy.isfinite(volts)) or numpy.any(currents <= 0):
        raise CharacterisationError("an exponential fit needs finite, positive currents")
    slope, intercept = numpy.polyfit(numpy.log(currents), volts, 1)
    if slope <= 0:
        raise CharacterisationError(f"the voltage falls as the current rises ({slope:g} V per e-fold)")
    return float(intercept), float(slope)


def clamp_fit(rails, currents):
    """Rail at 1 uA and volts per e-fold of clamp current."""
    intercept, slope = exponential_fit(currents, rails)
    return intercept + slope * math.log(1e-6), slope


def diode_fit(currents, drops, temperature):
    """Forward drop at 1 uA and ideality factor at the temperature in degrees C."""
    intercept, slope = exponential_fit(currents, drops)
    thermal = BOLTZMANN_OVER_CHARGE * (temperature + KELVIN)
    return intercept + slope * math.log(1e-6), slope / thermal


# waveform readings

def first_crossing(time, values, level, rising, start, stop):
    """Time at which values first cross level (an array or a number) in the given direction inside start to stop."""
    difference = values - level
    inside = (time >= start) & (time <= stop)
    indices = numpy.nonzero(inside[:-1] & inside[1:])[0]
    before, after = difference[indices], difference[indices + 1]
    edges = (before < 0) & (after >= 0) if rising else (before > 0) & (after <= 0)
    if not numpy.any(edges):
        return None
    index = indices[numpy.argmax(edges)]
    share = difference[index] / (difference[index] - difference[index + 1])
    return float(time[index] + share * (time[index + 1] - time[index]))


def ramp_reading(time, anode_cathode, gate, half, rising_gate, ramp, label):
    """Anode-cathode voltage and its slope where the gate first crosses half the rail on a ramp (start, stop)."""
    start, stop = ramp
    crossing = first_crossing(time, gate, half, rising_gate, start, stop)
    if crossing is None:
        raise CharacterisationError(f"the switch does not {label} on its ramp")
    if crossing < start + RAMP_SETTLE:
        raise CharacterisationError(f"the switch {label}s {1e6 * (crossing - start):.0f} us into its ramp, "
                                    "before the ramp has settled")
    reading = float(numpy.interp(crossing, time, anode_cathode))
    fit = (time >= crossing - SLOPE_SPAN[0]) & (time <= crossing - SLOPE_SPAN[1])
    if numpy.count_nonzero(fit) < 10:
        raise CharacterisationError(f"too few points before the {label} crossing to read the slope")
    slope = float(numpy.polyfit(time[fit], anode_cathode[fit], 1)[0])
    return reading, slope, crossing


# comparator thresholds and lag

def comparator_ramp():
    """Anode-cathode source points, and the rising, slow falling and fast falling ramps as (start, stop)."""
    points = [(0.0, 0.0), (100e-6, 0.0), (200e-6, OPEN_LEVEL), (READY_WAIT, OPEN_LEVEL)]
    rise = (READY_WAIT, READY_WAIT + (CLOSED_LEVEL - OPEN_LEVEL) / RISE_SLOPE)
    points.append((rise[1], CLOSED_LEVEL))
    slow_start = rise[1] + CLOSED_HOLD
    slow = (slow_start + JUMP, slow_start + JUMP + (SLOW_START - OPEN_LEVEL) / SLOW_SLOPE)
    points += [(slow_start, CLOSED_LEVEL), (slow[0], SLOW_START), (slow[1], OPEN_LEVEL)]
    fast_start = slow[1] + RECLOSE_RAMP + CLOSED_HOLD
    fast = (fast_start + JUMP, fast_start + JUMP + (FAST_START - OPEN_LEVEL) / FAST_SLOPE)
    points += [(slow[1] + RECLOSE_RAMP, CLOSED_LEVEL), (fast_start, CLOSED_LEVEL), (fast[0], FAST_START),
               (fast[1], OPEN_LEVEL)]
    return points, {"rise": rise, "slow": slow, "fast": fast}


def rail_block(rail):
    """The rail source behind 10 Ohm, the board's reservoir, and VCTL taken from it through 10 Ohm."""
    # the reservoir's series resistance keeps ngspice past the driver edges
    return f"""vrail rail 0 pwl(0 0 100u {rail:.6f})
rvaux rail vaux 10
cres vaux reservoir_esr 470n
rres reservoir_esr 0 0.1
rvctl vaux vctl 10"""


def comparator_deck(side, header, netlist, vout_level, rail, gate, step):
    points, ramps = comparator_ramp()
    if side == "hs":
        anode = " ".join(f"{time:.9g} {output_at(time, vout_level) + level:.6f}" for time, level in points)
        block = f"""xbias vctl 0 ib vctl ready bias

* output held at its level, anode driven
vout out_source 0 pwl(0 0 100u 0 200u {vout_level:.6f})
rout out_source vout 0.5
vin in_source 0 pwl({anode})
rin in_source vin 1
xdut vin vout vaux vctl 0 ib ready hs_diode"""
        saved = f"v(vin) v(vout) v(vaux) v(ready) v({gate})"
    else:
        cathode = " ".join(f"{time:.9g} {-level:.6f}" for time, level in points)
        block = f"""xbias vctl 0 vctl ib ready bias

* source held at ground, cathode driven
vpgnd pgnd_source 0 0
rpgnd pgnd_source pgnd 0.5
vin in_source 0 pwl({cathode})
rin in_source vin 1
xdut vin pgnd vaux vctl 0 ib ready ls_diode"""
        saved = f"v(vin) v(pgnd) v(vaux) v(ready) v({gate})"
    return f"""* {side} comparator on a rising, a slow falling and a fast falling ramp
.include {header}
.include {netlist}

* rails and bias
{rail_block(rail)}
{block}

.option abstol=1e-11 vntol=1e-5

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save {saved}
tran 2u {ramps['fast'][1]:.9g} 0 {step:.3g} uic
wrdata comparator_{side}.txt {saved}
.endc
.end
"""


def output_at(time, vout_level):
    """The held output of the high-side deck, ramped from zero between 100 and 200 us."""
    return vout_level * min(max((time - 100e-6) / 100e-6, 0.0), 1.0)


class Runs:
    """The ngspice runs of one characterisation, with their CPU seconds and attempts."""

    def __init__(self, folder):
        self.folder = folder
        self.cpu = 0.0
        self.attempts = {}

    def run(self, name, deck):
        CPU_SECONDS.pop(name, None)
        try:
            return run_ngspice(deck, name, self.folder)
        finally:
            self.cpu += CPU_SECONDS.get(name, 0.0)

    def retried(self, name, build, steps):
        """A run tried again at each shorter maximum step in turn where ngspice stops with too small a time step."""
        for attempt, step in enumerate(steps, 1):
            try:
                text = self.run(name, build(step))
            except SimulationError as error:
                if "Timestep too small" not in str(error) or attempt == len(steps):
                    raise
                (self.folder / f"{name}.log").rename(self.folder / f"{name}_attempt{attempt}.log")
                continue
            self.attempts[name] = attempt
            return text
        raise CharacterisationError(f"{name}: no maximum step to try")


def comparator(runs, side, header, netlist, vout_level, rail):
    gate = gate_node(netlist, f"{side}_diode")
    runs.retried(f"comparator_{side}", lambda step: comparator_deck(side, header, netlist, vout_level, rail, gate, step),
                 COMPARATOR_STEPS)
    anode, cathode = ("v(vin)", "v(vout)") if side == "hs" else ("v(pgnd)", "v(vin)")
    gate_column = f"v({gate})"
    columns = read_wrdata(runs.folder / f"comparator_{side}.txt", [anode, cathode, "v(vaux)", "v(ready)", gate_column])
    time = columns["time"]
    anode_cathode = columns[anode] - columns[cathode]
    gate_volts = columns[gate_column]
    half = 0.5 * columns["v(vaux)"]
    _, ramps = comparator_ramp()

    # the PMOS gate rises as the high side opens, the NMOS gate falls as the low side opens
    opens_rising = side == "hs"
    rise, rise_slope, closing = ramp_reading(time, anode_cathode, gate_volts, half, not opens_rising, ramps["rise"], "close")
    if numpy.interp(closing, time, columns["v(ready)"]) < numpy.interp(closing, time, half):
        raise CharacterisationError(f"READY of the {side} run is still low where its switch closes")
    for name in ("slow", "fast"):
        start = ramps[name][0]
        closed = numpy.interp(start, time, gate_volts) < numpy.interp(start, time, half)
        if closed != opens_rising:
            raise CharacterisationError(f"the {side} switch is open at the start of the {name} ramp")
    slow, slow_slope, _ = ramp_reading(time, anode_cathode, gate_volts, half, opens_rising, ramps["slow"], "open")
    fast, fast_slope, _ = ramp_reading(time, anode_cathode, gate_volts, half, opens_rising, ramps["fast"], "open")

    lag, threshold = lag_and_threshold(slow, fast, -slow_slope, -fast_slope)
    params = {f"vth_{side}": threshold, f"von_{side}": rise - rise_slope * lag, f"lag_{side}": lag}
    # slopes in V/s read as mV/ms
    readings = {f"vth_eff_{side}_mv": 1e3 * slow, f"vth_fast_{side}_mv": 1e3 * fast, f"von_eff_{side}_mv": 1e3 * rise,
                f"slope_slow_{side}_mv_per_ms": -slow_slope, f"slope_fast_{side}_mv_per_ms": -fast_slope,
                f"slope_rise_{side}_mv_per_ms": rise_slope}
    return params, readings


# switch on-resistance

def ron_deck(header, netlist, vout_level, rail, step):
    return f"""* switch on-resistance at 0.4 mA, comparators, bias and drivers running
.include {header}
.include {netlist}

* rails and bias
{rail_block(rail)}
xbias vctl 0 ib1 ib2 ready bias

* high side
vout out_source 0 pwl(0 0 100u 0 200u {vout_level:.6f})
rout out_source vout 1
ihs 0 vin_hs {RON_CURRENT:g}
xhs vin_hs vout vaux vctl 0 ib1 ready hs_diode

* low side
vpgnd pgnd_source 0 0
rpgnd pgnd_source pgnd 1
ils vin_ls 0 {RON_CURRENT:g}
xls vin_ls pgnd vaux vctl 0 ib2 ready ls_diode

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(vin_hs) v(vout) v(vin_ls) v(pgnd)
tran 5u {RON_WINDOW[1]:.9g} 0 {step:.3g} uic
wrdata ron.txt v(vin_hs) v(vout) v(vin_ls) v(pgnd)
.endc
.end
"""


def mean(time, values):
    return float(numpy.trapezoid(values, time) / (time[-1] - time[0]))


def on_resistance(runs, header, netlist, vout_level, rail):
    runs.retried("ron", lambda step: ron_deck(header, netlist, vout_level, rail, step), RON_STEPS)
    columns = read_wrdata(runs.folder / "ron.txt", ["v(vin_hs)", "v(vout)", "v(vin_ls)", "v(pgnd)"])
    # READY rises after about 1.2 ms at ss and 0 C
    cut = window(columns, *RON_WINDOW)
    return switch_resistances({"hs": mean(cut["time"], cut["v(vin_hs)"] - cut["v(vout)"]),
                               "ls": mean(cut["time"], cut["v(pgnd)"] - cut["v(vin_ls)"])})


def switch_resistances(drops):
    """R_on of each side from its forward drop at the test current; a drop that only a body diode gives fails."""
    for side, drop in drops.items():
        if not 0 < drop < RON_CLOSED_DROP:
            raise CharacterisationError(f"the {side} switch drops {1e3 * drop:.1f} mV at 0.4 mA, so it is not closed")
    return {f"ron_{side}": drop / RON_CURRENT for side, drop in drops.items()}


# pump diode

def diode_deck(header, netlist):
    forward = []
    for index, current in enumerate(DIODE_CURRENTS):
        forward.append(f"iforward{index} p1_f{index} 0 {current:g}\n"
                       f"efollow{index} follow_f{index} 0 p1_f{index} 0 1\n"
                       f"xforward{index} 0 p1_f{index} follow_f{index} follow_f{index} 0 0 pump")
    drops = " ".join(f"drop{index}" for index in range(len(DIODE_CURRENTS)))
    lets = "\n".join(f"let drop{index} = -v(p1_f{index})" for index in range(len(DIODE_CURRENTS)))
    newline = "\n"
    return f"""* first pump diode, VSS to P1, forward and reverse
.include {header}
.include {netlist}

* forward: P2 and P3 follow P1 from their own source, so only the first diode carries the drawn current
{newline.join(forward)}

* reverse: P2, P3 and VAUX held with P1 from their own source, so no other diode is biased
vreverse p1_r 0 {DIODE_REVERSE:g}
vfollow follow_r 0 {DIODE_REVERSE:g}
xreverse 0 p1_r follow_r follow_r follow_r 0 pump

.control
set num_threads=1
op
{lets}
let reverse = -i(vreverse)
print {drops} reverse
.endc
.end
"""


def pump_diode(runs, header, netlist, temperature):
    text = runs.run("diode", diode_deck(header, netlist))
    names = [f"drop{index}" for index in range(len(DIODE_CURRENTS))]
    found = printed(text, names + ["reverse"])
    drops = [found[name] for name in names]
    if found["reverse"] <= 0:
        raise CharacterisationError(f"the reverse current of the pump diode reads {found['reverse']:g} A")
    drop, ideality = diode_fit(DIODE_CURRENTS, drops, temperature)
    params = {"vd_pump": drop, "n_pump": ideality, "ir_pump": found["reverse"]}
    readings = {"vd_pump_0u1_mv": 1e3 * drops[0], "vd_pump_10u_mv": 1e3 * drops[-1]}
    return params, readings


# rail clamp

def clamp_schedule(idle_rail):
    """Feed voltage and conductance points, and the (time, kind, set value) of each reading at the end of a hold."""
    levels = sorted({round(level, 4) for level in (*CLAMP_LEVELS, idle_rail)})
    low = 1 / CLAMP_LEVEL_OHMS
    feed = [(0.0, 0.0), (5e-3, levels[0]), (CLAMP_FIRST_HOLD, levels[0])]
    gain = [(0.0, low)]
    now = CLAMP_FIRST_HOLD
    reads = [(now, "level", levels[0])]
    for level in levels[1:]:
        feed.append((now + CLAMP_CHANGE, level))
        now += CLAMP_CHANGE + CLAMP_HOLD
        feed.append((now, level))
        reads.append((now, "level", level))

    # conductance down first, then the feed up, so that no large current flows between them
    top = CLAMP_TRIP_GUESS + CLAMP_FEED_MARGIN
    gain += [(now, low), (now + CLAMP_CHANGE, CLAMP_CURRENTS[0] / CLAMP_FEED_MARGIN)]
    feed += [(now + CLAMP_CHANGE, levels[-1]), (now + 2 * CLAMP_CHANGE, top)]
    now += 2 * CLAMP_CHANGE
    for index, current in enumerate(CLAMP_CURRENTS):
        siemens = current / CLAMP_FEED_MARGIN
        if index:
            now += CLAMP_CHANGE
            gain.append((now, siemens))
        now += CLAMP_FIRST_CURRENT_HOLD if index == 0 else CLAMP_HOLD
        gain.append((now, siemens))
        reads.append((now, "current", current))
    feed.append((now, top))
    return feed, gain, reads


def clamp_deck(header, netlist, feed, gain, step):
    feed_points = " ".join(f"{time:.9g} {volts:.6f}" for time, volts in feed)
    gain_points = " ".join(f"{time:.9g} {siemens:.6g}" for time, siemens in gain)
    return f"""* rail clamp on a staircase of rail levels and set currents
.include {header}
.include {netlist}

* feed behind a stepped conductance, read in volts as siemens
vfeed feed 0 pwl({feed_points})
vconductance conductance 0 pwl({gain_points})
bfeed feed rail i=v(feed,rail)*v(conductance)
crail rail 0 {CLAMP_RAIL_FARAD:g}

* P3 follows the rail from its own source, so that neither of the copy's last two diodes loads the rail
ep3 top 0 rail 0 1
xcopy 0 0 0 top rail 0 pump

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(rail) i(vfeed)
tran {step / 10:.3g} {feed[-1][0]:.9g} 0 {step:.3g} uic
wrdata clamp.txt v(rail) i(vfeed)
.endc
.end
"""


def clamp(runs, header, netlist, idle_rail):
    feed, gain, reads = clamp_schedule(idle_rail)
    runs.retried("clamp", lambda step: clamp_deck(header, netlist, feed, gain, step), CLAMP_STEPS)
    columns = read_wrdata(runs.folder / "clamp.txt", ["v(rail)", "i(vfeed)"])
    time = columns["time"]

    levels, rails, currents, readings = {}, [], [], {}
    for when, kind, value in reads:
        rail = float(numpy.interp(when, time, columns["v(rail)"]))
        current = -float(numpy.interp(when, time, columns["i(vfeed)"]))
        if kind == "level":
            if abs(rail - value) > 5e-3:
                raise CharacterisationError(f"the clamp rail reads {rail:.4f} V at its {value:.3f} V level")
            levels[value] = current
            continue
        if not 0.5 * value < current < 2 * value:
            raise CharacterisationError(f"the clamp takes {1e9 * current:.1f} nA at a set {1e9 * value:.0f} nA, "
                                        f"rail {rail:.4f} V")
        rails.append(rail)
        currents.append(current)
        label = f"{1e6 * value:g}".replace(".", "u") if value < 1e-6 else f"{1e6 * value:g}u"
        readings[f"clamp_rail_{label}_v"] = rail
        readings[f"clamp_current_{label}_na"] = 1e9 * current

    trip, spread = clamp_fit(rails, currents)
    for level in CLAMP_LEVELS:
        readings[f"i_clamp_{level:.2f}".replace(".", "v") + "_na"] = 1e9 * levels[round(level, 4)]
    params = {"iq_clamp": levels[round(3.0, 4)], "vtrip_clamp": trip, "vs_clamp": spread}
    return params, readings, levels[round(idle_rail, 4)]


# idle load of the auxiliary rail

def idle_deck(header, netlist, output, rail, step):
    return f"""* idle load of the auxiliary rail, both switches open
.include {header}
.include {netlist}
.include {ROOT}/spice/icerect.spice

vrail vaux 0 pwl(0 0 100u {rail:.6f})
* the pump's nodes follow the rail from their own source, so that no pump diode loads the rail
vpump pump_nodes 0 pwl(0 0 100u {rail:.6f})
vout vout 0 pwl(0 0 100u 0 200u {output:.6f})
vin vin 0 pwl(0 0 100u 0 200u {output / 2:.6f})
vctl_pin vaux vctl 0
vpgnd_pin 0 pgnd 0
xdut vin vout 0 pgnd vaux vctl pump_nodes pump_nodes pump_nodes icerect

.control
set num_threads=1
* from zero with ramped rails, as the operating point of the idle IP often fails
tran 10m {IDLE_STOP:g} 0 {step:.3g} uic
meas tran rail_avg avg i(vrail) from={IDLE_READ:g} to={IDLE_STOP:g}
meas tran ctl_avg avg i(vctl_pin) from={IDLE_READ:g} to={IDLE_STOP:g}
let rail_current = -rail_avg
let ctl_current = ctl_avg
print rail_current ctl_current
* only the final state is kept: linearize resamples every node at the 10 ms print step
linearize
set wr_singlescale
set wr_vecnames
wrdata idle_state.txt all
.endc
.end
"""


def idle_load(runs, header, netlist, output, rail):
    """Rail and VCTL currents of the idle IP, and its inner nodes at the end of the run."""
    text = runs.retried("idle", lambda step: idle_deck(header, netlist, output, rail, step), IDLE_STEPS)
    found = printed(text, ["rail_current", "ctl_current"])
    return found["rail_current"], found["ctl_current"], idle_state(runs.folder / "idle_state.txt")


def idle_state(path):
    """The IP's own nodes at the end of the idle run, as (name, volts) pairs."""
    try:
        names = path.read_text().split("\n", 1)[0].split()
    except OSError as error:
        raise CharacterisationError(f"the idle run left no state: {error}") from None
    columns = read_wrdata(path, [name for name in names if name != "time"])
    inner = [name for name in names if name.startswith("xdut.") and "#" not in name]
    if not inner:
        raise CharacterisationError("the idle run holds no node of the IP")
    return [(name, float(columns[name][-1])) for name in inner]


# the whole characterisation

def characterise(header, netlist, vdd, folder, vout_level=None, rail=None):
    folder = Path(folder)
    vout_level = 1.85 * vdd if vout_level is None else vout_level
    rail = 3.5 * vdd - 0.65 if rail is None else rail
    # the idle rail stays below the clamp's trip, so that the clamp's share is its quiescent current
    idle_rail = min(rail, IDLE_RAIL_MAX)
    temperature = header_temperature(header)
    runs = Runs(folder)
    params = {}
    readings = {"vout_level_v": vout_level, "rail_v": rail, "idle_rail_v": idle_rail}

    for side in ("hs", "ls"):
        found, read = comparator(runs, side, header, netlist, vout_level, rail)
        params.update(found)
        readings.update(read)
    params.update(on_resistance(runs, header, netlist, vout_level, rail))
    found, read = pump_diode(runs, header, netlist, temperature)
    params.update(found)
    readings.update(read)
    found, read, clamp_idle = clamp(runs, header, netlist, idle_rail)
    params.update(found)
    readings.update(read)

    rail_current, ctl_current, state = idle_load(runs, header, netlist, vout_level, idle_rail)
    params["iq"] = ctl_current
    params["iaux"] = rail_current - ctl_current - clamp_idle
    if params["iaux"] < -IDLE_SHORTFALL:
        raise CharacterisationError(f"the idle rail draws {1e9 * rail_current:.2f} nA, less than VCTL's "
                                    f"{1e9 * ctl_current:.2f} nA and the clamp's {1e9 * clamp_idle:.2f} nA")
    readings.update({"i_rail_idle_na": 1e9 * rail_current, "i_clamp_idle_na": 1e9 * clamp_idle})
    for name, attempt in runs.attempts.items():
        readings[f"attempts_{name}"] = attempt

    missing = set(PARAMETERS) ^ set(params)
    if missing:
        raise CharacterisationError(f"parameters missing or extra: {', '.join(sorted(missing))}")
    for name, value in params.items():
        if not math.isfinite(value):
            raise CharacterisationError(f"{name} reads {value}")
    return Characterisation({name: params[name] for name in PARAMETERS}, readings, state, runs.cpu)
