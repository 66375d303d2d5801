import math

import pytest

import records_summary


def test_window_count_takes_both_edges_as_inside():
    assert records_summary.window_count([3.0, 10.0, 17.0]) == 0
    assert records_summary.window_count([2.99, 17.01, 10.0]) == 2


def test_window_count_leaves_missing_values_to_their_own_column():
    assert records_summary.window_count([math.nan, 8.0, 1.0]) == 1


def test_statistics_skip_values_that_are_not_numbers():
    figures = records_summary.statistics([4.0, math.nan, 6.0, 8.0])
    assert figures["least"] == 4.0
    assert figures["greatest"] == 8.0
    assert figures["mean"] == pytest.approx(6.0)
    assert figures["sigma"] == pytest.approx(2.0)


STOPPED = """doAnalyses: TRAN:  Timestep too small; time = 0.000403489, timestep = 5e-18: trouble with node "vaux"
tran simulation(s) aborted
no turn-off in the low rail case
threshold_mv = nan
"""


def write_run(folder, samples, status="0"):
    """A signoff run folder with one log per sample; None stands for a rail case that ngspice stopped."""
    for index, pair in enumerate(samples):
        point = folder / "spec" / "threshold_hs" / f"ss_sample_{10001 + index}"
        point.mkdir(parents=True)
        cases = [STOPPED if value is None else f"threshold_mv = {value}\n" for value in pair]
        point.joinpath("run.log").write_text("Reset re-loads circuit * run\n".join(cases))
    (folder / "spec" / "table.md").write_text(
        "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
        "| COMP_1 turn-off threshold, anode minus cathode | at least 0, at most 20 |  | mV |  |  |  | not measured |\n")
    command = f"signoff sim signoff/icerect.toml threshold_hs --corner ss --out {folder}"
    folder.with_name(folder.name + ".log").write_text(
        f"target: r3\ncommand: {command}\nrevision: abc1234\nchanged: \nexit: {status}\n")


def table_row(lines):
    row = next(line for line in lines if line.startswith("| threshold_hs |"))
    return [cell.strip() for cell in row.strip("|").split("|")]


def test_thresholds_count_every_value_of_every_sample(tmp_path):
    folder = tmp_path / "threshold_hs.ss"
    write_run(folder, [(2.5, 6.0), (7.0, 9.0)])
    lines, logs = records_summary.thresholds([str(folder)], "signoff/icerect.toml")
    cells = table_row(lines)
    assert cells[:5] == ["threshold_hs", "ss", "2", "4", "0"]
    assert cells[5:7] == ["2.50", "9.00"]
    assert cells[9] == "1"
    assert logs[0]["status"] == 0
    assert logs[0]["revision"] == "abc1234"


def test_a_stopped_rail_case_is_counted_apart_and_named(tmp_path):
    folder = tmp_path / "threshold_hs.ss"
    write_run(folder, [(None, 5.0), (6.0, 7.0)], status="1")
    lines, logs = records_summary.thresholds([str(folder)], "signoff/icerect.toml")
    cells = table_row(lines)
    assert cells[3:7] == ["4", "1", "5.00", "7.00"]
    assert cells[9] == "0"
    assert any("10001 low at 0.403 ms" in line for line in lines)
    assert logs[0]["status"] == 1


def test_a_run_without_exit_status_reads_as_unfinished(tmp_path):
    folder = tmp_path / "threshold_hs.ss"
    write_run(folder, [(5.0, 6.0)])
    log = folder.with_name(folder.name + ".log")
    log.write_text("\n".join(line for line in log.read_text().splitlines() if not line.startswith("exit:")))
    assert records_summary.run_log(str(folder))["status"] is None
    assert "still running" in records_summary.state(records_summary.run_log(str(folder)))


def write_start(folder, output):
    point = folder / "spec" / "cold_start" / "ff"
    point.mkdir(parents=True)
    point.joinpath("command.log").write_text(output)
    point.joinpath("header.spice").write_text("* ff\n.temp 70\n.param vdd=0.9\n")
    (folder / "spec" / "table.md").write_text("| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n")
    folder.with_name(folder.name + ".log").write_text(
        f"target: r1-ff\ncommand: signoff sim signoff/icerect.toml cold_start --out {folder}\nrevision: abc1234\nchanged: \nexit: 0\n")


def test_a_start_is_read_from_the_bench_output_cycle_by_cycle(tmp_path):
    folder = tmp_path / "r1-ff"
    write_start(folder, "cycle  1: vout 0.3060 V, vaux 0.2060 V\ncycle  2: vout 0.4050 V, vaux 0.4720 V\n"
                        "t_start_s = 0.52\ncycles = 2\n")
    lines, _ = records_summary.cold_start([str(folder)], "signoff/icerect.toml")
    assert "| read from | bench output |" in lines
    assert "| t_start_s | 0.52 |" in lines
    assert "| vdd in the header | 0.9 |" in lines
    assert "| 2 | 0.4050, 0.4720 |" in lines


def test_a_start_that_stopped_names_its_reason(tmp_path):
    folder = tmp_path / "r1-ff"
    write_start(folder, "cold_start: no attempt finished cycle 6\n")
    lines, _ = records_summary.cold_start([str(folder)], "signoff/icerect.toml")
    assert "| read from | none |" in lines
    assert "ff did not finish: `no attempt finished cycle 6`" in lines


def test_a_rail_case_run_again_after_a_stop_keeps_its_value_and_is_named(tmp_path):
    folder = tmp_path / "threshold_hs.ss"
    write_run(folder, [(5.0, 6.0)])
    point = folder / "spec" / "threshold_hs" / "ss_sample_10001"
    point.joinpath("run.log").unlink()
    point.joinpath("command.log").write_text("threshold_mv = 5.5\nthreshold_mv = 6.5\nattempts = 2\nmaximum_step_us = 1.5\n")
    point.joinpath("threshold_attempt1.log").write_text(STOPPED)
    point.joinpath("threshold.log").write_text("threshold_mv = 5.5\nReset re-loads circuit * run\nthreshold_mv = 6.5\n")
    lines, _ = records_summary.thresholds([str(folder)], "signoff/icerect.toml")
    cells = table_row(lines)
    assert cells[3:7] == ["2", "0", "5.50", "6.50"]
    assert any("run again at a shorter maximum step: 10001 low at 0.403 ms" in line for line in lines)


def write_steady(folder, name, process, temperature, output, status="0"):
    point = folder / "spec" / "steady" / name
    point.mkdir(parents=True)
    point.joinpath("header.spice").write_text(
        f"* {name}\n.lib /kit/cornerMOShv.lib mos_{process}\n.temp {temperature}\n.param vdd=1.1\n.param open=1.0\n")
    point.joinpath("command.log").write_text(output)
    folder.with_name(folder.name + ".log").write_text(
        f"target: clamp\ncommand: signoff sim signoff/icerect.toml steady --out {folder}\nrevision: abc1234\nchanged: \nexit: {status}\n")


def clamp_row(lines, name):
    row = next(line for line in lines if line.startswith(f"| {name} |"))
    return [cell.strip() for cell in row.strip("|").split("|")]


def test_clamp_names_every_rail_above_the_limit_in_either_order(tmp_path):
    folder = tmp_path / "rail"
    write_steady(folder, "ss_hot", "ss", 70, "vaux_max_v = 3.31\nclamp_na = 1500\nvaux_headroom_v = 1.1\n")
    write_steady(folder, "tt_cold", "tt", 0, "vaux_max_v = 3.29\nclamp_na = 900\nvaux_headroom_v = 1.2\n")
    lines, logs, done = records_summary.clamp([str(folder)], "signoff/icerect.toml")
    assert done
    assert clamp_row(lines, "ss_hot")[1:6] == ["ss", "70", "1.1", "open", "3.3100"]
    assert clamp_row(lines, "ss_hot")[-1] == "above 3.3 V"
    assert clamp_row(lines, "tt_cold")[-1] == "met"
    assert clamp_row(lines, "tt_cold")[8] == "900.0"
    assert [line for line in lines if line.startswith("- rail above")] == ["- rail above 3.3 V at ss_hot: 3.3100 V"]
    assert logs[0]["status"] == 0


def test_clamp_reports_a_failed_point_and_a_missing_header(tmp_path):
    folder = tmp_path / "rail"
    write_steady(folder, "ff_hot", "ff", 70, "steady: ngspice failed in steady_50hz.log: Timestep too small\n", status="1")
    (folder / "spec" / "steady" / "bare").mkdir()
    lines, logs, done = records_summary.clamp([str(folder)], "signoff/icerect.toml")
    assert not done
    assert clamp_row(lines, "ff_hot")[-1].startswith("failed: ngspice failed")
    assert clamp_row(lines, "bare")[-1] == "no header"
    assert logs[0]["status"] == 1


def sweep_point(**changes):
    row = {"process": "ss", "peak": "1.1", "temp": "0", "frequency_hz": "50", "load": "40000", "status": "settled",
           "vaux_max_v": "3.2", "vout_mean_v": "2.0", "reverse_hs_pct": "0.5", "reverse_ls_pct": "0.2"}
    row.update(changes)
    return row


def test_sweep_names_each_limit_it_breaks():
    assert records_summary.sweep_breaks(sweep_point()) == []
    assert records_summary.sweep_breaks(sweep_point(vaux_max_v="3.31")) == ["rail above 3.3 V"]
    assert records_summary.sweep_breaks(sweep_point(reverse_hs_pct="1.2")) == ["reverse share hs above 1%"]
    assert records_summary.sweep_breaks(sweep_point(reverse_ls_pct="2")) == ["reverse share ls above 1%"]


def test_sweep_reverse_share_counts_only_at_the_top_of_the_band():
    assert records_summary.sweep_breaks(sweep_point(peak="0.9", reverse_hs_pct="1.5")) == []


def test_sweep_output_counts_only_at_40_kohm_and_the_own_peak():
    assert records_summary.sweep_breaks(sweep_point(peak="0.9", vout_mean_v="1.5")) == ["VOUT below 1.55 V"]
    assert records_summary.sweep_breaks(sweep_point(peak="0.9", load="10000", vout_mean_v="1.5")) == []
    assert records_summary.sweep_breaks(sweep_point(process="tt", peak="0.9", vout_mean_v="1.5")) == []


def test_sweep_failed_point_is_kept_without_figures(tmp_path):
    point = tmp_path / "run" / "spec" / "model_sweep" / "ss"
    point.mkdir(parents=True)
    (point / "header.spice").write_text(".lib x/cornerMOShv.lib mos_ss\n.temp 0\n.param vdd=0.9\n")
    (point / "sweep.csv").write_text("frequency_hz,load,pce_pct,vout_mean_v,vaux_max_v,status\n"
                                     "10,open,,,,failed: moved 3 mV\n10,40000,95,1.7,3.1,settled\n")
    rows = records_summary.sweep_rows([tmp_path / "run"])
    assert [row["status"] for row in rows] == ["failed: moved 3 mV", "settled"]
    assert rows[0]["named"] == ""


def test_sweep_folder_without_its_table_is_a_failed_point(tmp_path):
    point = tmp_path / "run" / "spec" / "model_sweep" / "tt"
    point.mkdir(parents=True)
    rows = records_summary.sweep_rows([tmp_path / "run"])
    assert rows[0]["status"].startswith("failed")


def test_sweep_settled_point_without_its_figures_fails():
    row = sweep_point()
    del row["vaux_max_v"]
    with pytest.raises(ValueError):
        records_summary.sweep_breaks(row)
