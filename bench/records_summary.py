#!/usr/bin/env python3
"""Markdown tables of the runs recorded outside CI, read from signoff's run folders and the logs kept beside them."""

import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent

# every threshold sample should keep 3 mV clear of both edges of the 0 to 20 mV window
INNER_LOW_MV = 3.0
INNER_HIGH_MV = 17.0

# the threshold decks print the low-rail case first, then the steady-rail one
RAIL_CASES = ("low", "steady")

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
ERROR = re.compile(r"Timestep too small|simulation\(s\) aborted|^\s*(Error|ERROR|Fatal)\b|no such vector")


def run_log(folder):
    """Target, command, revision, exit status and output of one run, from the log that the Makefile keeps."""
    path = Path(f"{folder}.log")
    try:
        text = path.read_text(errors="replace")
    except OSError:
        return {"target": "", "command": "", "revision": "", "changed": [], "status": None, "text": "", "missing": True}
    fields = dict(re.findall(r"^(target|command|revision|changed|exit): ?(.*)$", text, re.M))
    status = fields.get("exit", "").strip()
    return {
        "target": fields.get("target", ""),
        "command": fields.get("command", ""),
        "revision": fields.get("revision", ""),
        "changed": fields.get("changed", "").split(),
        "status": int(status) if re.fullmatch(r"-?\d+", status) else None,
        "text": text,
        "missing": False,
    }


def state(log):
    if log["missing"]:
        return "not run"
    if log["status"] is None:
        return "still running, or stopped without an exit status"
    return "exit 0" if log["status"] == 0 else f"exit {log['status']}"


def heading(logs):
    lines = []
    for log in logs:
        lines += [f"    make {log['target']}" if log["target"] else "    (no target recorded)",
                  f"    {log['command']}" if log["command"] else "    (no command recorded)",
                  f"revision {log['revision'] or 'unknown'}, {state(log)}", ""]
        if log["changed"]:
            lines += [f"changed in the work tree: {', '.join(log['changed'])}", ""]
        netlists = re.findall(r"(?m)^Not a sign-off\. (.*?);", log["text"])
        if netlists:
            lines += [f"netlists: {netlists[-1]}", ""]
    return lines


def bench_lines(log):
    """signoff's own summary of each bench point, as printed at the end of a run."""
    return [line for line in log["text"].splitlines() if re.match(r"^[\w-]+ \S.*?: ", line)
            and not line.startswith(("row ", "command:", "revision:", "changed:", "target:", "exit:"))]


def table_rows(folder):
    """Each row of signoff's spec/table.md, in its order."""
    rows = []
    path = Path(folder) / "spec" / "table.md"
    if not path.exists():
        return rows
    for line in path.read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in re.split(r"(?<!\\)\|", line.strip().strip("|"))]
        if len(cells) == 8:
            rows.append(dict(zip(("about", "limit", "worst", "unit", "where", "least", "greatest", "status"), cells)))
    return rows


def configuration_rows(path):
    """[[spec]] rows of a configuration and of everything it includes, keyed by the about text that table.md shows."""
    found, pending = {}, [Path(path)]
    while pending:
        entry = tomllib.loads((ROOT / pending.pop()).read_text())
        include = entry.get("include", [])
        pending += [Path(name) for name in ([include] if isinstance(include, str) else include)]
        for row in entry.get("spec", []):
            found[row.get("about") or row["name"]] = row["name"]
    return found


def judged(folder, configuration):
    names = configuration_rows(configuration)
    lines = ["| Row | Limit | Worst | Unit | Where | Least | Greatest | signoff |", "|---|---|---|---|---|---|---|---|"]
    for row in table_rows(folder):
        name = names.get(row["about"].replace("\\|", "|"), row["about"])
        lines.append(f"| {name} | {row['limit']} | {row['worst']} | {row['unit']} | {row['where']} | {row['least']} "
                     f"| {row['greatest']} | {row['status']} |")
    return lines if len(lines) > 2 else ["No row of the configuration judged these benches."]


def printed_figures(path):
    try:
        text = Path(path).read_text(errors="replace")
    except OSError:
        return {}
    return {name: value for name, value in (match.groups() for match in map(FIGURE.match, text.splitlines()) if match)}


def first_error(path):
    try:
        for line in Path(path).read_text(errors="replace").splitlines():
            if ERROR.search(line):
                return line.strip()
    except OSError:
        return "no log"
    return ""


def window_count(values, low=INNER_LOW_MV, high=INNER_HIGH_MV):
    """How many of the values that are numbers fall outside low to high."""
    return sum(1 for value in values if math.isfinite(value) and not low <= value <= high)


def statistics(values):
    finite = numpy.array([value for value in values if math.isfinite(value)])
    if len(finite) == 0:
        return None
    sigma = float(numpy.std(finite, ddof=1)) if len(finite) > 1 else math.nan
    return {"least": float(finite.min()), "greatest": float(finite.max()), "mean": float(finite.mean()), "sigma": sigma}


def point_folders(folder, bench):
    return sorted(path for path in (Path(folder) / "spec" / bench).glob("*") if path.is_dir())


def rail_stops(text):
    """The rail cases of one ngspice log that stopped with a too-small time step, as (rail case, time)."""
    stops = []
    for block in re.split(r"(?m)^Reset re-loads circuit", text):
        if "Timestep too small" in block:
            when = re.search(r"Timestep too small; time = (\S+),", block)
            case = re.search(r"no turn-off in the (\w+) rail case", block)
            stops.append((case[1] if case else "unknown", float(when[1]) if when else math.nan))
    return stops


def sample_values(point):
    """Every threshold that one sample printed, the rail cases that gave none, and those that bench/threshold.py
    ran again at a shorter step after a stop."""
    output = point / "command.log"
    if output.exists():
        text = output.read_text(errors="replace")
        values = [float(word) for word in re.findall(r"(?m)^threshold_mv = (\S+)$", text)]
        retried = [stop for attempt in sorted(point.glob("threshold_attempt*.log"))
                   for stop in rail_stops(attempt.read_text(errors="replace"))]
        last = point / "threshold.log"
        stops = rail_stops(last.read_text(errors="replace")) if not values and last.exists() else []
        return values, stops, retried
    try:
        text = (point / "run.log").read_text(errors="replace")
    except OSError:
        return [], [], []
    values = [float(word) for word in re.findall(r"(?m)^threshold_mv = (\S+)$", text)]
    return values, rail_stops(text), []


def thresholds(folders, configuration):
    """Threshold statistics over every value that every sample printed, read from the samples' own logs.

    signoff voids a sample whose ngspice run stopped, and then writes no values at all for the row, so the logs are
    the only place where the other samples' values remain."""
    logs = [run_log(folder) for folder in folders]
    lines = ["| Bench | Corner | Samples | Values | No value | Least (mV) | Greatest (mV) | Mean (mV) | Sigma (mV) "
             "| Outside 3 to 17 mV | signoff |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    notes = []
    for folder, log in zip(folders, logs):
        bench, _, corner = Path(folder).name.partition(".")
        samples = [path for path in point_folders(folder, bench) if "_sample_" in path.name]
        values, stopped, outside, retried = [], [], [], []
        for point in samples:
            found, stops, again = sample_values(point)
            values += found
            stopped += [(point.name, case, when) for case, when in stops]
            retried += [(point.name, case, when) for case, when in again]
            outside += [(point.name, case, value) for case, value in zip(RAIL_CASES, found)
                        if math.isfinite(value) and not INNER_LOW_MV <= value <= INNER_HIGH_MV]
        missing = sum(not math.isfinite(value) for value in values)
        figures = statistics(values)
        cells = ["", "", "", ""] if figures is None else [f"{figures[name]:.2f}" for name in ("least", "greatest", "mean")] + [f"{figures['sigma']:.3f}"]
        status = "; ".join(row["status"] for row in table_rows(folder)) or "no table"
        lines.append(f"| {bench} | {corner} | {len(samples)} | {len(values)} | {missing} | {' | '.join(cells)} "
                     f"| {window_count(values)} | {status} |")
        if outside:
            notes.append(f"{bench} at {corner}, values outside 3 to 17 mV: "
                         + ", ".join(f"{name.rsplit('_', 1)[-1]} {case} {value:.6g} mV" for name, case, value in sorted(outside, key=lambda entry: entry[2])))
        if stopped:
            notes.append(f"{bench} at {corner}, rail cases stopped by ngspice with a too-small time step: "
                         + ", ".join(f"{name.rsplit('_', 1)[-1]} {case} at {1e3 * when:.3f} ms" for name, case, when in stopped))
        if retried:
            notes.append(f"{bench} at {corner}, rail cases stopped by ngspice and run again at a shorter maximum step: "
                         + ", ".join(f"{name.rsplit('_', 1)[-1]} {case} at {1e3 * when:.3f} ms" for name, case, when in retried))
    return heading(logs) + lines + [""] + [f"- {note}" for note in notes], logs


def cold_start(folders, configuration):
    """Figures and cycle ends as bench/cold_start.py printed them; a start that stopped prints its reason instead."""
    logs = [run_log(folder) for folder in folders]
    lines = []
    for folder in folders:
        points = point_folders(folder, "cold_start")
        figures, cycles, sources = {}, {}, {}
        for point in points:
            output = point / "command.log"
            text = output.read_text(errors="replace") if output.exists() else ""
            figures[point.name] = printed_figures(output)
            cycles[point.name] = [(int(cycle), float(vout), float(vaux)) for cycle, vout, vaux in re.findall(
                r"(?m)^cycle\s+(\d+): vout (\S+) V, vaux (\S+) V$", text)]
            sources[point.name] = "bench output" if cycles[point.name] else "none"
            found = re.findall(r"(?m)^\.param vdd=(\S+)", (point / "header.spice").read_text()) if (point / "header.spice").exists() else []
            figures[point.name]["vdd in the header"] = found[-1] if found else "not found"
        lines += ["| Figure | " + " | ".join(point.name for point in points) + " |", "|---|" + "---|" * len(points),
                  "| read from | " + " | ".join(sources[point.name] for point in points) + " |"]
        names = list(dict.fromkeys(name for point in points for name in figures[point.name]))
        for name in names:
            lines.append(f"| {name} | " + " | ".join(figures[point.name].get(name, "") for point in points) + " |")
        lines.append("")
        for point in points:
            stop = re.search(r"(?m)^cold_start: (.*)$", (point / "command.log").read_text(errors="replace")) \
                if (point / "command.log").exists() else None
            if stop:
                lines += [f"{point.name} did not finish: `{stop.group(1)}`", ""]
            elif not (point / "command.log").exists():
                lines += [f"{point.name} left no bench output", ""]
        last = max((len(entries) for entries in cycles.values()), default=0)
        lines += ["| Cycle | " + " | ".join(f"VOUT, VAUX (V) {point.name}" for point in points) + " |",
                  "|---|" + "---|" * len(points)]
        for index in range(last):
            cells = [f"{cycles[point.name][index][1]:.4f}, {cycles[point.name][index][2]:.4f}"
                     if index < len(cycles[point.name]) else "" for point in points]
            lines.append(f"| {index + 1} | " + " | ".join(cells) + " |")
        lines += [""] + judged(folder, configuration) + [""]
    return heading(logs) + lines, logs


def step(folders, configuration):
    logs = [run_log(folder) for folder in folders]
    lines = []
    for folder in folders:
        for point in point_folders(folder, "amplitude_step"):
            lines += [f"Point {point.name}:", ""]
            for attempt in sorted(point.glob("step_attempt*.log")):
                lines.append(f"- {attempt.stem}: `{first_error(attempt)}`")
            if (point / "step.log").exists() and (error := first_error(point / "step.log")):
                lines.append(f"- last attempt: `{error}`")
            lines.append("")
            path = point / "cycles.csv"
            if path.exists():
                with open(path, newline="") as stream:
                    entries = list(csv.DictReader(stream))
                lines += ["| Cycle | Forward HS (uC) | Reverse HS (nC) | Reverse HS (%) | Forward LS (uC) | Reverse LS (nC) "
                          "| Reverse LS (%) | Least VAUX - VOUT (V) | Highest VAUX (V) | VOUT at end (V) |",
                          "|---|---|---|---|---|---|---|---|---|---|"]
                for entry in entries:
                    lines.append("| " + " | ".join(entry[name] for name in (
                        "cycle", "forward_hs_uc", "reverse_hs_nc", "reverse_hs_pct", "forward_ls_uc", "reverse_ls_nc",
                        "reverse_ls_pct", "headroom_least_v", "vaux_highest_v", "vout_end_v")) + " |")
                lines.append("")
            figures = printed_figures(point / "command.log")
            if figures:
                lines += ["| Figure | Value |", "|---|---|"] + [f"| {name} | {value} |" for name, value in figures.items()] + [""]
        benches = bench_lines(run_log(folder))
        lines += [f"    {line}" for line in benches] + [""]
    return heading(logs) + lines, logs


def crossings(folders, configuration):
    logs = [run_log(folder) for folder in folders]
    lines = []
    for folder, log in zip(folders, logs):
        lines += [f"### {Path(folder).name}", "", *heading([log]), *judged(folder, configuration), ""]
        benches = bench_lines(log)
        lines += [f"    {line}" for line in benches] + [""]
    return lines, logs


# the rail must stay at or below this at every point of the clamp's crossings
RAIL_LIMIT_V = 3.3


def point_setting(point):
    """Process, temperature and peak of one point, from the header that signoff wrote for it."""
    try:
        header = (point / "header.spice").read_text(errors="replace")
    except OSError:
        return None
    process = re.search(r"cornerMOShv\.lib mos_(\w+)", header)
    temperature = re.search(r"(?m)^\.temp (\S+)", header)
    peak = re.search(r"(?m)^\.param vdd=(\S+)", header)
    opened = re.search(r"(?m)^\.param open=(\S+)", header)
    if not (process and temperature and peak):
        return None
    return {"process": process[1], "temp": float(temperature[1]), "peak": float(peak[1]),
            "open": bool(opened) and float(opened[1]) > 0.5}


def number(figures, name):
    try:
        return float(figures[name])
    except (KeyError, ValueError):
        return math.nan


def cell(value, digits):
    return "" if not math.isfinite(value) else f"{value:.{digits}f}"


def clamp(folders, configuration):
    """Highest rail and clamp current of every steady point, with each rail above the limit named."""
    logs = [run_log(folder) for folder in folders]
    lines = ["| Point | Process | Temp (C) | Peak (V) | Output | Highest VAUX (V) | Highest VAUX, 50 Hz (V) | VAUX - VOUT (V) "
             "| Clamp (nA) | Clamp, 50 Hz (nA) | Result |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    over = []
    for folder in folders:
        for point in point_folders(folder, "steady"):
            setting = point_setting(point)
            figures = printed_figures(point / "command.log")
            stop = re.search(r"(?m)^steady: (.*)$", (point / "command.log").read_text(errors="replace")) \
                if (point / "command.log").exists() else None
            highest = number(figures, "vaux_max_v")
            if setting is None:
                lines.append(f"| {point.name} | | | | | | | | | | no header |")
                continue
            if stop or not math.isfinite(highest):
                result = f"failed: {stop.group(1)}" if stop else "no rail figure"
            else:
                result = "above 3.3 V" if highest > RAIL_LIMIT_V else "met"
            if math.isfinite(highest) and highest > RAIL_LIMIT_V:
                over.append(f"{point.name}: {highest:.4f} V")
            lines.append(f"| {point.name} | {setting['process']} | {setting['temp']:g} | {setting['peak']:g} "
                         f"| {'open' if setting['open'] else '40 kOhm'} | {cell(highest, 4)} "
                         f"| {cell(number(figures, 'vaux_max_50hz_v'), 4)} | {cell(number(figures, 'vaux_headroom_v'), 3)} "
                         f"| {cell(number(figures, 'clamp_na'), 1)} | {cell(number(figures, 'clamp_50hz_na'), 1)} | {result} |")
    notes = [f"- rail above 3.3 V at {entry}" for entry in over]
    # signoff sim exits 1 here for the rows that an open output leaves unmeasured (pce, reverse), so the run counts
    # as done when every point gave its rail figure
    done = len(lines) > 2 and all(line.endswith(("| met |", "| above 3.3 V |")) for line in lines[2:])
    return heading(logs) + lines + [""] + notes, logs, done


# a point is named where it breaks a limit of the specification: the rail and the reverse share at 1.1 V peak,
# and the mean output at 40 kOhm and the corner's own peak
OWN_PEAK_V = {"tt": 1.0, "ss": 0.9, "ff": 1.1}
HIGH_PEAK_V = 1.1
REVERSE_LIMIT_PCT = 1.0
OUTPUT_LIMIT_V = 1.55
SWEEP_FIELDS = ("process", "temp", "peak", "frequency_hz", "load", "pce_pct", "vout_mean_v", "vaux_max_v",
                "reverse_hs_pct", "reverse_ls_pct", "cpu_s", "status", "named")


SWEEP_DIGITS = {"temp": "g", "peak": "g", "frequency_hz": "g", "pce_pct": ".2f", "vout_mean_v": ".3f", "vaux_max_v": ".4f",
                "reverse_hs_pct": ".2g", "reverse_ls_pct": ".2g"}


def shown(value, digits):
    """A table entry: a number in the given format, anything else as it is; nan (no figure) stays empty."""
    if digits is None:
        return str(value)
    try:
        number = float(value)
    except (TypeError, ValueError):
        return str(value)
    return "" if math.isnan(number) else format(number, digits)


def sweep_rows(folders):
    """Every point of the model's sweeps, with the corner each was run at and the limits it breaks."""
    rows = []
    for folder in folders:
        for bench in ("model_sweep", "model_temperature"):
            for point in point_folders(folder, bench):
                setting = point_setting(point)
                path = point / "sweep.csv"
                if setting is None or not path.exists():
                    rows.append({"process": point.name, "status": "failed: no header or no sweep.csv", "named": ""})
                    continue
                with open(path, newline="") as stream:
                    for entry in csv.DictReader(stream):
                        row = {"process": setting["process"], "temp": setting["temp"], "peak": setting["peak"], **entry}
                        row["named"] = "; ".join(sweep_breaks(row))
                        rows.append(row)
    return rows


def sweep_breaks(row):
    if row.get("status") != "settled":
        return []
    missing = [name for name in ("peak", "vaux_max_v", "vout_mean_v") if row.get(name) in (None, "")]
    if missing:
        raise ValueError(f"a settled point has no {', '.join(missing)}")
    named = []
    peak = float(row["peak"])
    high = abs(peak - HIGH_PEAK_V) < 1e-6
    if float(row["vaux_max_v"]) > RAIL_LIMIT_V:
        named.append("rail above 3.3 V")
    for side in ("hs", "ls"):
        value = row.get(f"reverse_{side}_pct", "")
        if high and value not in ("", None) and math.isfinite(float(value)) and float(value) > REVERSE_LIMIT_PCT:
            named.append(f"reverse share {side} above 1%")
    own = abs(peak - OWN_PEAK_V.get(row["process"], math.nan)) < 1e-6
    if own and row["load"] == "40000" and float(row["vout_mean_v"]) < OUTPUT_LIMIT_V:
        named.append("VOUT below 1.55 V")
    return named


def table_heading(stream, kind, logs):
    stream.write(f"# written by bench/records_summary.py {kind} from the runs below\n")
    for log in logs:
        stream.write(f"# {log['command'] or 'no command recorded'} (revision {log['revision'] or 'unknown'}, {state(log)})\n")


def model_sweep(folders, configuration, table=None):
    """The model's sweeps as a Markdown table, and as CSV where asked, with every failed point kept."""
    logs = [run_log(folder) for folder in folders]
    rows = sweep_rows(folders)
    lines = ["| Process | Temp (C) | Peak (V) | Freq (Hz) | Load (Ohm) | PCE (%) | VOUT (V) | Highest VAUX (V) "
             "| Reverse hs (%) | Reverse ls (%) | Status |", "|---|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        status = row.get("status", "")
        if row.get("named"):
            status += f", {row['named']}"
        values = [shown(row.get(name, ""), SWEEP_DIGITS.get(name)) for name in SWEEP_FIELDS[:10]]
        lines.append("| " + " | ".join(values) + f" | {status} |")
    if table:
        with open(table, "w", newline="") as stream:
            table_heading(stream, "model-sweep", logs)
            writer = csv.DictWriter(stream, SWEEP_FIELDS, restval="", extrasaction="ignore")
            writer.writeheader()
            writer.writerows(rows)
    done = bool(rows) and all(row.get("status") == "settled" for row in rows)
    return heading(logs) + lines, logs, done


CHECK_FIGURES = ("pce_pct", "model_pce_pct", "pce_error_pp", "vout_mean_v", "model_vout_mean_v", "vaux_max_v",
                 "model_vaux_max_v", "reverse_hs_pct", "model_reverse_hs_pct", "reverse_ls_pct", "model_reverse_ls_pct")


def model_check(folders, configuration, table=None):
    """The steady runs of the transistors beside the model's figures at the same points."""
    logs = [run_log(folder) for folder in folders]
    lines = ["| Point | " + " | ".join(CHECK_FIGURES) + " | Status |", "|---|" + "---|" * (len(CHECK_FIGURES) + 1)]
    rows = []
    for folder in folders:
        for point in point_folders(folder, "steady"):
            figures = printed_figures(point / "command.log")
            text = (point / "command.log").read_text(errors="replace") if (point / "command.log").exists() else ""
            stop = re.search(r"(?m)^steady: (.*)$", text)
            status = f"failed: {stop.group(1)}" if stop else ("done" if "vaux_max_v" in figures else "no figures")
            row = {"point": f"{Path(folder).name}/{point.name}", **{name: figures.get(name, "") for name in CHECK_FIGURES},
                   "status": status}
            rows.append(row)
            lines.append(f"| {row['point']} | " + " | ".join(str(row[name]) for name in CHECK_FIGURES) + f" | {status} |")
    if table:
        with open(table, "w", newline="") as stream:
            table_heading(stream, "model-check", logs)
            writer = csv.DictWriter(stream, ("point", *CHECK_FIGURES, "status"))
            writer.writeheader()
            writer.writerows(rows)
    done = bool(rows) and all(row["status"] == "done" for row in rows)
    return heading(logs) + lines, logs, done


KINDS = {"thresholds": thresholds, "cold-start": cold_start, "step": step, "crossings": crossings, "clamp": clamp,
         "model-sweep": model_sweep, "model-check": model_check}
TABLES = ("model-sweep", "model-check")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("kind", choices=list(KINDS))
    parser.add_argument("--configuration", default="signoff/icerect.toml")
    parser.add_argument("--csv", help="model-sweep and model-check: also write the points as CSV")
    parser.add_argument("folders", nargs="+")
    options = parser.parse_args()
    if options.kind in TABLES:
        result = KINDS[options.kind](options.folders, options.configuration, options.csv)
    else:
        result = KINDS[options.kind](options.folders, options.configuration)
    lines, logs = result[:2]
    print("\n".join(lines))
    done = result[2] if len(result) > 2 else all(log["status"] == 0 for log in logs)
    return 0 if done else 1


if __name__ == "__main__":
    sys.exit(main())
