#!/usr/bin/env python3
"""Figures of a cold start, from the waveforms of bench/cold_start.py."""

import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import metrics  # noqa: E402
from measure.waveform import WaveformError, read_wrdata, value_at, window  # noqa: E402

PERIOD = 0.1
TARGET_VOLTS = 1.3
HEADROOM_VOLTS = 0.3
SIGNALS = ["v(vin)", "v(vout)", "v(vaux)", "i(vout_pin)", "i(vpgnd_pin)", "v(xdut.ready)",
           "v(xdut.xhs.x2.gate)", "v(xdut.xls.x2.gate)"]

# each switch: its pin current, its gate, and the side of half the rail on which the gate closes it
SWITCHES = (("hs", "i(vout_pin)", "v(xdut.xhs.x2.gate)", -1), ("ls", "i(vpgnd_pin)", "v(xdut.xls.x2.gate)", +1))


def start_figures(columns):
    time, vout, vaux = columns["time"], columns["v(vout)"], columns["v(vaux)"]
    figures = {}

    crossing = metrics.first_crossing(time, vout, TARGET_VOLTS, +1)
    # a miss prints the end of the run, which is past every limit
    figures["t_start_s"] = crossing if crossing is not None else float(time[-1])
    figures["started"] = 1.0 if crossing is not None else 0.0

    ready = metrics.first_crossing(time, columns["v(xdut.ready)"] - 0.5 * vaux, 0.0, +1)
    if ready is not None:
        figures["t_ready_s"] = ready
        figures["vctl_ready_v"] = value_at(time, vaux, ready)

    # first turn-on of each switch after READY: the PMOS gate falls through half the rail, the NMOS gate rises
    # through it; before READY the gates only follow the rail up from zero
    if ready is not None:
        after = time >= ready
        for side, name, direction in (("hs", "v(xdut.xhs.x2.gate)", -1), ("ls", "v(xdut.xls.x2.gate)", +1)):
            first = metrics.first_crossing(time[after], (columns[name] - 0.5 * vaux)[after], 0.0, direction)
            if first is not None:
                figures[f"vctl_first_{side}_v"] = value_at(time, vaux, first)

    for side, name in (("hs", "i(vout_pin)"), ("ls", "i(vpgnd_pin)")):
        forward, reverse = metrics.split_charge(time, columns[name])
        figures[f"reverse_start_{side}_pct"] = 100 * reverse / forward if forward > 0 else float("nan")
    return figures


def cycle_table(columns):
    time = columns["time"]
    ends = []
    cycle = 1
    while cycle * PERIOD <= time[-1] + 1e-9:
        at = min(cycle * PERIOD, time[-1])
        ends.append((cycle, value_at(time, columns["v(vout)"], at), value_at(time, columns["v(vaux)"], at)))
        cycle += 1
    return ends


def headroom_time(time, headroom, ready):
    """Start of the stretch after READY through to the end of the run in which VAUX stays 0.3 V above VOUT."""
    after = time >= ready
    low = numpy.nonzero(after & (headroom <= HEADROOM_VOLTS))[0]
    if len(low) == 0:
        return float(ready)
    last = low[-1]
    if last == len(time) - 1:
        raise WaveformError("VAUX is not 0.3 V above VOUT at the end of the run")
    return metrics.first_crossing(time[last:], headroom[last:], HEADROOM_VOLTS, +1)


def conducts(cut, gate, closes):
    """Whether the switch closed in the cycle: its gate passed half the rail on the closing side."""
    return bool(numpy.any(closes * (cut[gate] - 0.5 * cut["v(vaux)"]) > 0))


def settle_figures(columns, figures):
    """Behaviour after READY: the output must not fall back, and neither switch may conduct in reverse.

    The reverse share is read in the cycles in which the switch closes. A cycle in which it stays open carries
    next to no forward charge, so its reverse charge is set against the mean forward charge of the closed
    cycles instead. Where a switch closes in no cycle after READY, neither of its reverse figures is printed,
    so a row on either finds no value and fails. Returns the cycles, one row a switch, for the log."""
    if "t_ready_s" not in figures:
        raise WaveformError("READY never rose, so the phase after it cannot be measured")
    missing = [name for name in ("v(vout)", "v(vaux)", *(signal for switch in SWITCHES for signal in switch[1:3]))
               if name not in columns]
    if missing:
        raise WaveformError(f"the start holds no {', '.join(missing)}")
    time = columns["time"]
    first = int(figures["t_ready_s"] / PERIOD) + 1
    last = int(time[-1] / PERIOD + 1e-9)
    if last - first < 2:
        raise WaveformError("the run ends too soon after READY")

    fallback, previous_peak = 0.0, None
    rows = []
    for cycle in range(first, last):
        cut = window(columns, cycle * PERIOD, (cycle + 1) * PERIOD)
        end = cut["v(vout)"][-1]
        if previous_peak is not None:
            fallback = max(fallback, previous_peak - end)
        previous_peak = end if previous_peak is None else max(previous_peak, end)
        for side, current, gate, closes in SWITCHES:
            forward, reverse = metrics.split_charge(cut["time"], cut[current])
            rows.append({"cycle": cycle + 1, "side": side, "closed": conducts(cut, gate, closes),
                         "forward": forward, "reverse": reverse})

    figures["vout_fallback_mv"] = 1e3 * fallback
    figures["t_headroom_s"] = headroom_time(time, columns["v(vaux)"] - columns["v(vout)"], figures["t_ready_s"])
    figures["t_end_s"] = float(time[-1])
    for side, *_ in SWITCHES:
        closed = [row for row in rows if row["side"] == side and row["closed"]]
        open_cycles = [row for row in rows if row["side"] == side and not row["closed"]]
        for row in closed:
            if row["forward"] <= 0:
                raise WaveformError(f"the {side} switch closed in cycle {row['cycle']} but carried no forward charge")
            row["share_pct"] = 100 * row["reverse"] / row["forward"]
        reverse_open = sum(row["reverse"] for row in open_cycles)
        figures[f"closed_cycles_{side}"] = len(closed)
        figures[f"idle_cycles_{side}"] = len(open_cycles)
        figures[f"reverse_idle_{side}_pc"] = 1e12 * reverse_open
        if closed:
            figures[f"reverse_after_ready_{side}_pct"] = max(row["share_pct"] for row in closed)
            mean_forward = sum(row["forward"] for row in closed) / len(closed)
            figures[f"reverse_idle_{side}_pct"] = 100 * reverse_open / mean_forward
    figures["vaux_end_v"] = float(columns["v(vaux)"][-1])
    figures["vout_end_v"] = float(columns["v(vout)"][-1])
    return rows
