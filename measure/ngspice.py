"""One ngspice run in batch mode, with its CPU time and a scan of its log for failures."""

import re
import resource
import subprocess

CPU_SECONDS = {}


class SimulationError(RuntimeError):
    pass


def node_card(card, values):
    """An .ic or .nodeset card of (node, volts) pairs, six to a line."""
    lines = []
    for start in range(0, len(values), 6):
        words = " ".join(f"v({name})={value:.6g}" for name, value in values[start:start + 6])
        lines.append((f"{card} " if start == 0 else "+ ") + words)
    return "\n".join(lines)


def run_ngspice(deck, name, folder):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    CPU_SECONDS[name] = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    text = log.read_text(errors="replace")
    bad = [line for line in text.splitlines()
           if re.search(r"^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted|no such vector", line)]
    if done.returncode != 0 or bad:
        raise SimulationError(f"ngspice failed in {log}: {bad[0] if bad else f'exit code {done.returncode}'}")
    return text
