#!/usr/bin/env python3
"""Turn-off threshold of one comparator: runs a threshold deck, and runs it again at a shorter maximum
step when ngspice stops at the turn-off edge."""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import steady  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
MAXIMUM_STEPS_US = (2, 1.5, 1)
TRAN = re.compile(r"(?m)^(\s*tran 2u 5\.2m 0 )2u( uic)$")


def subcircuits(text):
    return {name.lower() for name in re.findall(r"(?mi)^\.subckt\s+(\S+)", text)}


def deck_text(deck, header, netlist):
    """The deck with the corner's models and the given cells first, and its own copies of those cells left out."""
    given = Path(netlist).read_text(errors="replace")
    cells = subcircuits(given)
    title, body = deck.read_text().split("\n", 1)
    lines = []
    for line in body.splitlines():
        include = re.match(r"(?i)^\.include\s+(\S+)", line)
        if include:
            path = (deck.parent / include.group(1)).resolve()
            if subcircuits(path.read_text(errors="replace")) <= cells:
                continue
            line = f".include {path}"
        lines.append(line)
    text = "\n".join(lines) + "\n"

    # an extracted core is flat: x2_gate in place of x2.gate
    core = re.search(r"(?msi)^\.subckt\s+(hs_diode|ls_diode)\b(.*?)^\.ends", given)
    if core and re.search(r"\bx2_gate\b", core.group(2)):
        text = text.replace("xdut.x2.gate", "xdut.x2_gate")
    if len(TRAN.findall(text)) != 1:
        raise steady.SimulationError(f"{deck} holds no single 'tran 2u 5.2m 0 2u uic' line")
    return f"{title}\n.include {header}\n.include {netlist}\n{text}"


def main():
    try:
        deck = ROOT / sys.argv[1]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    except (IndexError, KeyError) as error:
        print(f"threshold: missing deck or setting {error}", file=sys.stderr)
        return 2

    try:
        text = deck_text(deck, header, netlist)
        for attempt, step in enumerate(MAXIMUM_STEPS_US, 1):
            try:
                log = steady.run_ngspice(TRAN.sub(rf"\g<1>{step}u\g<2>", text), "threshold", folder)
                break
            except steady.SimulationError as error:
                if "Timestep too small" not in str(error) or attempt == len(MAXIMUM_STEPS_US):
                    raise
                (folder / "threshold.log").rename(folder / f"threshold_attempt{attempt}.log")
    except (OSError, steady.SimulationError) as error:
        print(f"threshold: {error}", file=sys.stderr)
        return 1

    for line in log.splitlines():
        if line.startswith(("threshold_mv", "no turn-off", "no reading")):
            print(line)
    print(f"attempts = {attempt}")
    print(f"maximum_step_us = {step}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
