#!/usr/bin/env python3
"""Amplitude step of the harvester from the corner's peak to 1.1 V, from the steady state of the lower peak."""

import csv
import os
import re
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import steady  # noqa: E402
from model import characterise, run  # noqa: E402
from measure import metrics  # noqa: E402
from measure.waveform import WaveformError, read_wrdata, window  # noqa: E402

FREQUENCY = 10.0
FINAL_PEAK = 1.1
BEFORE = 3
AFTER = 10


def replace_once(text, pattern, replacement):
    changed, count = re.subn(pattern, replacement, text, flags=re.M)
    if count != 1:
        raise steady.SimulationError(f"the steady deck holds {count} lines matching {pattern!r}, not one")
    return changed


def step_deck(header, netlist, vdd, state, idle, step, cold):
    period = 1 / FREQUENCY
    start = steady.precharge_card(state, idle, cold)
    deck = steady.steady_deck(header, netlist, vdd, FREQUENCY, start, step, cold, BEFORE + AFTER)
    deck = replace_once(deck, r"\A\*.*$", f"* icerect amplitude step, {vdd:g} to {FINAL_PEAK:g} V peak at {FREQUENCY:g} Hz")
    # the added source starts after whole periods, so the step falls on a rising zero crossing of the EMF
    deck = replace_once(deck, r"^vemf emf vmid (.*)$",
                        rf"vemf emf_base vmid \1\n"
                        f"vstep emf emf_base sin(0 {FINAL_PEAK - vdd:.6g} {FREQUENCY:g} {BEFORE * period:.6g})")
    # one run of all the cycles, which keeps only the saved signals and no final state
    deck = replace_once(deck, r"^tran \S+ \S+ 0 ", f"save {' '.join(steady.SAVED)}\ntran 1u {(BEFORE + AFTER) * period:.6g} 0 ")
    deck = replace_once(deck, r"^\* every node at the end of the run.*\n", "")
    deck = replace_once(deck, r"^linearize\n", "")
    return replace_once(deck, r"^wrdata state.txt all\n", "")


def settle(header, netlist, vdd, folder):
    """The model's steady state at the lower peak and the idle state of the IP, as the steady bench takes them."""
    taken = characterise.characterise(header, netlist, vdd, folder)
    osdi = run.compile_model(folder)
    temp = characterise.header_temperature(header)
    state, _, _ = run.steady_state(osdi, taken.params, vdd, FREQUENCY, steady.LOAD_OHMS, folder, temp=temp)
    return state, taken.idle_state


def run_step(header, netlist, vdd, folder):
    state, idle = settle(header, netlist, vdd, folder)

    # same retries as the steady bench: another maximum step for a too-small time step in the Schottky model,
    # and a start from the idle state with uic where the operating point falls back to a transient one
    cold = False
    for attempt, step in enumerate(steady.MAXIMUM_STEPS, 1):
        deck = step_deck(header, netlist, vdd, state, idle, step, cold)
        try:
            text = steady.run_ngspice(deck, "step", folder)
        except steady.SimulationError as error:
            if "Timestep too small" not in str(error) or attempt == len(steady.MAXIMUM_STEPS):
                raise
            # signoff fails a command that prints ngspice's own words, so a retry is told in other words
            print(f"attempt {attempt} at {step * 1e6:g} us stopped on too short a time step, see step_attempt{attempt}.log")
            (folder / "step.log").rename(folder / f"step_attempt{attempt}.log")
            continue
        if "Transient op started" not in text:
            break
        print(f"attempt {attempt} at {step * 1e6:g} us: the operating point fell back to a transient one")
        if cold or attempt == len(steady.MAXIMUM_STEPS):
            raise steady.SimulationError("the operating point of the step run fell back to a transient one, which drops the precharge")
        (folder / "step.log").rename(folder / f"step_attempt{attempt}.log")
        cold = True
    (folder / "steady.txt").rename(folder / "step.txt")
    columns = read_wrdata(folder / "step.txt", steady.SAVED)
    return attempt, step, state, columns


def cycle_figures(columns, start, stop):
    # a run started with uic writes its first point at 10 ns, not at zero
    cut = window(columns, max(start, columns["time"][0]), stop)
    figures = {}
    for side, name in (("hs", "i(vout_pin)"), ("ls", "i(vpgnd_pin)")):
        forward, reverse = metrics.split_charge(cut["time"], cut[name])
        if forward <= 0:
            raise WaveformError(f"the {side} switch carries no forward charge from {start:g} to {stop:g} s")
        figures[f"forward_{side}_uc"] = 1e6 * forward
        figures[f"reverse_{side}_nc"] = 1e9 * reverse
        figures[f"reverse_{side}_pct"] = 100 * reverse / forward
    figures["headroom_least_v"] = float(numpy.min(cut["v(vaux)"] - cut["v(vout)"]))
    figures["vaux_highest_v"] = float(numpy.max(cut["v(vaux)"]))
    figures["vout_end_v"] = float(cut["v(vout)"][-1])
    figures["vaux_end_v"] = float(cut["v(vaux)"][-1])
    return figures


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    except (KeyError, ValueError) as error:
        print(f"amplitude_step: missing or bad setting {error}", file=sys.stderr)
        return 2
    if not vdd < FINAL_PEAK:
        print(f"amplitude_step: the corner's peak of {vdd:g} V leaves no step up to {FINAL_PEAK:g} V", file=sys.stderr)
        return 2

    period = 1 / FREQUENCY
    try:
        steady.use_gate_names(netlist)
        attempt, step, state, columns = run_step(header, netlist, vdd, folder)
        cycles = [cycle_figures(columns, index * period, (index + 1) * period) for index in range(BEFORE + AFTER)]
    except (steady.SimulationError, WaveformError) as error:
        print(f"amplitude_step: {error}", file=sys.stderr)
        return 1

    # cycles are numbered from the step, so the settled ones before it count 0 and below
    names = list(cycles[0])
    with open(folder / "cycles.csv", "w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(["cycle", *names])
        for index, figures in enumerate(cycles):
            table.writerow([index - BEFORE + 1, *(f"{figures[name]:.6g}" for name in names)])
    for index, figures in enumerate(cycles):
        print(f"cycle {index - BEFORE + 1:3d}: "
              + ", ".join(f"{name} {figures[name]:.5g}" for name in names))

    after = cycles[BEFORE:]
    print(f"precharge_vout_v = {state['vout']:.6g}")
    print(f"precharge_vaux_v = {state['vaux']:.6g}")
    print(f"attempts = {attempt}")
    print(f"maximum_step_us = {step * 1e6:.3g}")
    print(f"cpu_s = {steady.CPU_SECONDS['step']:.4g}")
    print(f"headroom_before_v = {min(figures['headroom_least_v'] for figures in cycles[:BEFORE]):.6g}")
    print(f"reverse_hs_worst_pct = {max(figures['reverse_hs_pct'] for figures in after):.6g}")
    print(f"reverse_ls_worst_pct = {max(figures['reverse_ls_pct'] for figures in after):.6g}")
    print(f"headroom_least_v = {min(figures['headroom_least_v'] for figures in after):.6g}")
    print(f"vaux_highest_v = {max(figures['vaux_highest_v'] for figures in after):.6g}")
    print(f"vout_end_v = {after[-1]['vout_end_v']:.6g}")
    print(f"vaux_end_v = {after[-1]['vaux_end_v']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
