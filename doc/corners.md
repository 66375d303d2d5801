# Runs outside CI

icerect is signed off at the three corners of `signoff/icerect.limits.toml`, where vdd is the harvester's open-circuit peak voltage.

| Corner | MOS | Temperature | vdd | res, cap, hbt |
|---|---|---|---|---|
| tt | tt | 27 C | 1.0 V | typical |
| ss | ss | 0 C | 0.9 V | wcs |
| ff | ff | 70 C | 1.1 V | bcs |

The runs in this document take the same schematics beyond those points, once each and outside CI. They are the cold start at ff with the lowest peak (finding R1 of the design review), 300 mismatch samples of each comparator's turn-off threshold at ss and ff (R3), an amplitude step from 0.9 to 1.1 V peak at ss (R5), and the short block benches at four crossings of the specification's ranges. No circuit was changed for them.

| Run | Result |
|---|---|
| r1-ff | VOUT reaches 1.3 V after 0.270 s (limit 1 s). The longer start that the settle rows ask for stopped in ngspice at 1.478 s, so those three rows have no value. |
| r3 | Every threshold that was printed lies inside 0 to 20 mV. Four COMP_2 values at ss lie below 3 mV (least 2.48 mV). 35 of the 2400 rail cases stopped in ngspice, so signoff measured none of the four rows. |
| step | VAUX stays at least 0.496 V above VOUT, the worst reverse share is 3.4e-5 %, and VAUX reaches 2.997 V. The run passed on its second attempt. |
| crossings | Every judged row is met at all four crossings, except comp_p_vsd at ff_wcs, which has no value because ngspice stopped. |

The runs were made at revisions db81942 and 0e2940d. Since then the hysteresis switch of both comparators has moved to the supply side of its current source, the wire loads of the drawn core have been removed (signoff simulates its extracted netlist), and every block deck holds the board's 470 nF reservoir on VAUX with VCTL taken from it. The runs have not been repeated on that revision.

## Running the records

Every run is a make target, and `make records` runs all four. A target fails when any of its signoff runs failed, so `make -k records` is needed to carry on past one. The runs use at most three cores together.

| Target | Runs | Configuration | Cores | Summary |
|---|---|---|---|---|
| r1-ff | cold_start at ff with vdd = 0.9 V | signoff/icerect.toml | 2 | build/runs/r1-ff.md |
| r3 | threshold_hs and threshold_ls, 300 samples, seed 1, at ss and ff | signoff/icerect.toml | 3 | build/runs/r3.md |
| step | amplitude_step at ss | bench/records.toml | 1 | build/runs/step.md |
| crossings | seven block benches at each of four crossing corners | bench/records.toml | 2 | build/runs/crossings.md |

Each signoff run writes its folder under `build/runs/` and, beside it, a log (`FOLDER.log`) and the work tree's uncommitted diff (`FOLDER.diff`). The log holds the make target, the command, the revision from `git rev-parse --short HEAD`, the files changed in the work tree, signoff's own output and its exit status. `bench/records_summary.py` reads these and writes the summary named in the table, from which the tables below are copied. The r3 runs were started before the diff and the list of changed files were added to the log, and the tree was clean for their files (see that section).

`bench/records.toml` includes `signoff/icerect.toml` and adds the four crossing corners, the amplitude_step bench and two rows that judge the thresholds without mismatch. It lies outside `signoff/` so that CI does not run it, and `signoff validate bench/records.toml` accepts it. signoff took the extra corners, the bench and the rows from the including file without complaint.

Note that `signoff sim --corner` replaces the corners of every row that it runs. Rows written for tt alone (ron_hs_tt, ron_ls_tt) or for ss and ff (holdoff_p, holdoff_n, comp_p_vsd) are therefore judged at the corner named on the command line. Their verdicts are recorded as signoff gave them.

Other files of the tree were edited while these runs were made. The summaries list them, and the diffs that bear on a run are named in its section.

## Cold start at ff, 70 C, 0.9 V peak (R1)

    make r1-ff
    signoff sim signoff/icerect.toml cold_start --corner ff --at vdd=0.9 -j 2 --out build/runs/r1-ff

Revision 0e2940d, exit status 1. The deck of each point holds `.param vdd=0.9`, so the coil source had a 0.9 V peak. `--at vdd=0.9` is merged into every cold_start row, so signoff ran two points. The point ff_vdd_0.9 serves cold_start and cold_start_stretch and stops at the 1.3 V crossing. The point ff_settle_1_vdd_0.9 serves start_fallback, start_reverse_hs and start_reverse_ls, whose own `at` holds settle = 1, and runs on past READY. At the time, `bench/cold_start.sp` and `bench/cold_start_post.py` held uncommitted changes (the settle branch runs one cycle at a time until three whole cycles keep VAUX 0.3 V above VOUT, at most 2 s). That diff was saved by hand shortly after the start, as `build/runs/r1-ff.diff`, and holds one later line (`set num_threads=1` in `bench/cold_start.sp`) that the decks of this run lack. The decks as run are kept as `run.sp` in each point's folder.

The longer start stopped in ngspice at 1.478 s with `Timestep too small; time = 1.47805, timestep = 1.25e-17: trouble with dmain_mod-instance d.xdut.xpump.xd1.dmain`, the pump's first Schottky diode (VSS to P1). It had counted two of the three clear cycles that it waits for. signoff runs no post after a stop, so the summariser applied `bench/cold_start_post.py` to the waveforms that the deck wrote up to the stop. Those figures are marked below, and signoff judged none of them.

| Figure | Start to 1.3 V | Longer start, up to the stop |
|---|---|---|
| t_start_s | 0.2697 s | 0.2697 s |
| t_ready_s | 0.1179 s | 0.1179 s |
| VCTL at READY | 0.536 V | 0.536 V |
| VCTL at the first high-side turn-on | 0.536 V | 0.536 V |
| VCTL at the first low-side turn-on | 0.806 V | 0.806 V |
| reverse charge, high side, share of forward | 0.00021 % | 0.00035 % |
| reverse charge, low side, share of forward | 0.00004 % | 0.00009 % |
| end of the run | 0.270 s | 1.478 s |

| Cycle | VOUT (V) | VAUX (V) |
|---|---|---|
| 1 | 0.5446 | 0.2759 |
| 2 | 0.9523 | 0.5498 |
| 3 | 1.4743 | 0.8078 |
| 4 | 1.5084 | 1.0738 |
| 5 | 1.6238 | 1.2729 |
| 6 | 1.6386 | 1.4286 |
| 7 | 1.6433 | 1.5594 |
| 8 | 1.6459 | 1.6736 |
| 9 | 1.6476 | 1.7745 |
| 10 | 1.6489 | 1.8637 |
| 11 | 1.6498 | 1.9423 |
| 12 | 1.6505 | 2.0114 |
| 13 | 1.6511 | 2.0717 |
| 14 | 1.6516 | 2.1243 |

The values are those at the end of each cycle. The first two cycles are common to both points, and cycles 3 to 14 come from the longer start.

| Row | Limit | Value | signoff |
|---|---|---|---|
| cold_start | at most 1 s | 0.26973 s | met |
| cold_start_stretch | at most 1 s | 0.26973 s | met (stretch) |
| start_fallback | at most 10 mV | none | not measured, ngspice stopped |
| start_reverse_hs | at most 1 % | none | not measured, ngspice stopped |
| start_reverse_ls | at most 1 % | none | not measured, ngspice stopped |

At ff and 70 C, READY rises at VCTL = 0.54 V, and the high side turns on first, at READY itself, while the low side follows at 0.81 V. This is the reverse of the order budgeted at ss. VOUT passes 1.3 V in the third cycle and then runs ahead of the rail. At the end of cycle 3 it is 0.67 V above VAUX, and VAUX passes VOUT only in cycle 8. The reverse charge stays below 0.001 % of the forward charge through that phase, which shows the PMOS switch held off while the output is above the rail. VAUX is 0.36 V above VOUT from the end of cycle 12.

## Threshold spread, 300 samples at ss and ff (R3)

    make r3
    signoff sim signoff/icerect.toml threshold_hs --corner ss --samples 300 --seed 1 -j 3 --out build/runs/r3/threshold_hs.ss
    signoff sim signoff/icerect.toml threshold_hs --corner ff --samples 300 --seed 1 -j 3 --out build/runs/r3/threshold_hs.ff
    signoff sim signoff/icerect.toml threshold_ls --corner ss --samples 300 --seed 1 -j 3 --out build/runs/r3/threshold_ls.ss
    signoff sim signoff/icerect.toml threshold_ls --corner ff --samples 300 --seed 1 -j 3 --out build/runs/r3/threshold_ls.ff

The first three ran on revision db81942 and the last on 0e2940d. That commit redrew the comp_n and switch_hs schematics with unchanged netlists and does not touch COMP_2. The threshold decks, `spice/` and the netlists of bias, comp_p and switch_ls were unchanged over the four runs. Every run exited with status 1. Seed 1 gives the samples 10001 to 10300.

Each sample prints two values, one with VCTL at VOUT + 0.3 V (low rail) and one at the settled rail 3.5 vdd - 0.65 V (steady rail). The statistics count every value that was printed, and sigma is the sample standard deviation. signoff voids a whole sample when its ngspice run reports any error, and then writes no values for the row at all, so the values were read from the samples' own logs.

| Bench | Corner | Values | No value | Least (mV) | Greatest (mV) | Mean (mV) | Sigma (mV) | Outside 3 to 17 mV | signoff |
|---|---|---|---|---|---|---|---|---|---|
| threshold_hs | ss | 583 | 17 | 3.46 | 9.93 | 6.47 | 0.988 | 0 | not measured |
| threshold_hs | ff | 588 | 12 | 7.95 | 13.66 | 10.77 | 0.886 | 0 | not measured |
| threshold_ls | ss | 599 | 1 | 2.48 | 9.32 | 5.77 | 1.022 | 4 | not measured |
| threshold_ls | ff | 595 | 5 | 7.39 | 13.19 | 10.13 | 0.895 | 0 | not measured |

The aim is every sample at least 3 mV inside both edges of the 0 to 20 mV window. COMP_1 meets it at both corners. COMP_2 misses it at ss with four values, all of which still meet the locked row.

| Sample | Rail | Threshold (mV) |
|---|---|---|
| 10204 | steady | 2.482 |
| 10129 | steady | 2.577 |
| 10098 | steady | 2.726 |
| 10204 | low | 2.99999 |

At ss the COMP_2 mean lies 2.7 sigma above 3 mV and 5.6 sigma above zero. The COMP_1 mean lies 3.5 sigma above 3 mV. Both centres sit 4.3 to 4.4 mV lower at ss than at ff.

A value is missing where ngspice stopped a rail case with `Timestep too small` (trouble with node vaux). The stops fall either in the first 0.27 to 0.73 ms, while the rail and READY come up, or between 3.0 and 3.5 ms, within about 0.2 ms of the turn-off crossing. A sample stopped near its crossing may hide its own threshold, so the statistics above cover 2365 of the 2400 values.

| Bench | Corner | Stopped rail cases (sample, rail, time) |
|---|---|---|
| threshold_hs | ss | 10041 low 0.403 ms, 10043 low 0.512 ms, 10099 steady 3.503 ms, 10106 low 0.405 ms, 10107 low 0.581 ms, 10112 low 3.450 ms, 10117 low 0.480 ms, 10169 low 0.390 ms, 10195 steady 0.413 ms, 10209 steady 0.726 ms, 10215 low 0.576 ms, 10222 steady 3.482 ms, 10236 low 0.388 ms, 10264 steady 0.722 ms, 10281 steady 0.678 ms, 10287 steady 0.673 ms, 10296 steady 0.645 ms |
| threshold_hs | ff | 10070 low 3.206 ms, 10100 steady 3.169 ms, 10120 low 0.315 ms, 10157 steady 2.995 ms, 10161 steady 3.089 ms, 10174 steady 0.272 ms, 10183 steady 3.224 ms, 10184 steady 3.246 ms, 10218 steady 3.298 ms, 10234 low 3.137 ms, 10252 low 3.070 ms, 10267 steady 3.080 ms |
| threshold_ls | ss | 10284 steady 3.447 ms |
| threshold_ls | ff | 10078 steady 3.179 ms, 10132 low 3.252 ms, 10143 steady 0.288 ms, 10183 steady 0.267 ms, 10231 steady 0.279 ms |

## Amplitude step from 0.9 to 1.1 V peak at ss (R5)

    make step
    signoff sim bench/records.toml amplitude_step --corner ss -j 1 --out build/runs/step

Revision 0e2940d, exit status 0. The command bench `bench/amplitude_step.py` imports `bench/steady.py`. It settles the output, the pump capacitors and the idle state for the corner's 0.9 V peak with `doubler_balance`, `load_current` and `pump_precharge`, twice, as the steady bench does. It then takes the deck from `steady_deck` and changes three lines: the title, a second source `vstep` of 0.2 V at 10 Hz with a delay of 0.3 s in series with the harvester's EMF, and a stop time of 1.3 s. The step therefore falls on a rising zero crossing of the EMF after three cycles at 0.9 V, and ten cycles at 1.1 V follow. The charges are split at the VOUT and PGND pin ammeters with `measure.metrics.split_charge`, as in steady. Like steady, the bench retries with maximum steps of 10, 7 and 5 us. Its [[bench]] entry lists the four cells pump, bias, hs_diode and ls_diode and allows 90 minutes. At the time, `bench/steady.py` held an uncommitted change to the print step of its idle-load run. It is kept in `build/runs/step.diff`, which was saved by hand shortly after the start. `bench/steady.py` has not changed since.

The first attempt, at 10 us, stopped at 0.518 s with `Timestep too small; time = 0.518172, timestep = 1.25e-17: trouble with node "xdut.ib1"`. The second, at 7 us, ran to the end in about 500 s of CPU.

Cycles are numbered from the step, so cycles -2 to 0 are the last at 0.9 V.

| Cycle | Forward HS (uC) | Reverse HS (%) | Forward LS (uC) | Reverse LS (%) | Least VAUX - VOUT (V) | Highest VAUX (V) | VOUT at end (V) |
|---|---|---|---|---|---|---|---|
| -2 | 3.043 | 4.4e-5 | 5.179 | 1.4e-7 | 0.798 | 2.502 | 1.658 |
| -1 | 4.008 | 3.3e-5 | 4.218 | 2.1e-7 | 0.802 | 2.505 | 1.656 |
| 0 | 4.133 | 3.2e-5 | 4.155 | 2.0e-7 | 0.803 | 2.506 | 1.656 |
| 1 | 12.868 | 1.3e-5 | 13.248 | 1.9e-7 | 0.496 | 2.563 | 2.014 |
| 2 | 5.463 | 3.1e-5 | 5.439 | 6.6e-7 | 0.539 | 2.662 | 2.030 |
| 3 | 5.113 | 3.3e-5 | 5.119 | 5.3e-7 | 0.621 | 2.728 | 2.031 |
| 4 | 5.090 | 3.3e-5 | 5.095 | 4.6e-7 | 0.685 | 2.781 | 2.031 |
| 5 | 5.090 | 3.3e-5 | 5.092 | 4.2e-7 | 0.738 | 2.827 | 2.032 |
| 6 | 5.090 | 3.3e-5 | 5.092 | 3.9e-7 | 0.781 | 2.869 | 2.032 |
| 7 | 5.091 | 3.4e-5 | 5.092 | 3.7e-7 | 0.818 | 2.906 | 2.032 |
| 8 | 5.091 | 3.4e-5 | 5.092 | 3.5e-7 | 0.851 | 2.940 | 2.032 |
| 9 | 5.092 | 3.4e-5 | 5.092 | 2.7e-7 | 0.881 | 2.970 | 2.032 |
| 10 | 5.092 | 2.4e-5 | 5.092 | 2.5e-7 | 0.908 | 2.997 | 2.032 |

The reverse charge per cycle is 1.2 to 1.7 pC on the high side and 7 to 36 fC on the low side. `build/runs/step.md` gives every charge to six digits.

| Figure, ten cycles after the step | Value |
|---|---|
| worst reverse share, high side | 3.40e-5 % |
| worst reverse share, low side | 6.59e-7 % |
| least VAUX - VOUT | 0.496 V (cycle 1) |
| highest VAUX | 2.997 V (cycle 10) |

VOUT follows the step within its first cycle, from 1.656 to 2.014 V, while VAUX rises by only 0.06 V, so the headroom falls from 0.80 V to its least value of 0.50 V. That is still above the 0.3 V budget, and it grows in every cycle after. VAUX is still rising by about 27 mV a cycle at the end of the run, so the highest VAUX here is not the settled rail at 1.1 V peak, which the aux_max row covers.

## Crossings of the specification's ranges

CI pairs slow transistors with the cold end, the low supply and high passives, and fast transistors with the other ends. The crossings take other pairings of the same ends. The passive cases are run at 27 C and 1.0 V, so that only the process split differs from typical. The IP holds no bipolar device, so hbt is left at its typical section in those two.

| Corner | Case | MOS | Temperature | vdd | res | cap | hbt |
|---|---|---|---|---|---|---|---|
| ss_high | slow and cold at high supply | ss | 0 C | 1.1 V | wcs | wcs | wcs |
| ff_low | fast and hot at low supply | ff | 70 C | 0.9 V | bcs | bcs | bcs |
| ss_bcs | slow transistors, low passives | ss | 27 C | 1.0 V | bcs | bcs | typical |
| ff_wcs | fast transistors, high passives | ff | 27 C | 1.0 V | wcs | wcs | typical |

    make crossings
    signoff sim bench/records.toml pump bias_start threshold_hs ron holdoff threshold_ls comp_p_op --corner ss_high --samples 0 -j 2 --out build/runs/crossings/ss_high
    signoff sim bench/records.toml pump bias_start threshold_hs ron holdoff threshold_ls comp_p_op --corner ff_low --samples 0 -j 2 --out build/runs/crossings/ff_low
    signoff sim bench/records.toml pump bias_start threshold_hs ron holdoff threshold_ls comp_p_op --corner ss_bcs --samples 0 -j 2 --out build/runs/crossings/ss_bcs
    signoff sim bench/records.toml pump bias_start threshold_hs ron holdoff threshold_ls comp_p_op --corner ff_wcs --samples 0 -j 2 --out build/runs/crossings/ff_wcs

All four ran on revision 0e2940d. The first three exited with status 0 and ff_wcs with status 1. At the time, six of the seven decks held an uncommitted `set num_threads=1` line (bias_start had it already), kept in the `.diff` file beside each folder. The benches are pump for the pump, bias_start for the bias, threshold_hs, ron and holdoff for hs_diode, and threshold_ls and comp_p_op for ls_diode. ron and holdoff hold both diodes.

`--samples 0` leaves out the locked threshold rows, which carry 30 samples. The rows threshold_hs_nominal and threshold_ls_nominal of `bench/records.toml` judge the same figure without mismatch against the same 0 to 20 mV window, and their value is the worse of the two rail cases.

| Row | Limit | ss_high | ff_low | ss_bcs | ff_wcs |
|---|---|---|---|---|---|
| bias_start | 0.9 to 1.1 | 1.000 | 1.000 | 1.000 | 1.000 |
| ron_hs | 50 to 100 Ohm | 67.30 | 70.23 | 76.99 | 57.52 |
| ron_ls | 50 to 100 Ohm | 50.68 | 66.59 | 59.55 | 52.31 |
| ron_hs_tt | 50 to 80 Ohm | 67.30 | 70.23 | 76.99 | 57.52 |
| ron_ls_tt | 50 to 80 Ohm | 50.68 | 66.59 | 59.55 | 52.31 |
| holdoff_p | at least -0.1 V | 0.235 | -0.005 | 0.181 | 0.069 |
| holdoff_n | at most 0.1 V | 0.00018 | 0.00034 | 0.00026 | 0.00031 |
| comp_p_vsd | at least 0.15 V | 0.414 | 0.293 | 0.347 | not measured |
| threshold_hs_nominal | 0 to 20 mV | 5.84 | 11.01 | 8.99 | 7.49 |
| threshold_ls_nominal | 0 to 20 mV | 5.07 | 10.53 | 8.39 | 6.62 |

Every value in the table meets its row. At ff_wcs, comp_p_op stopped in ngspice at 0.598 ms with `Timestep too small; time = 0.000597865, timestep = 1.25e-17: trouble with node "vaux"`, before its first reading at 0.95 ms, so comp_p_vsd has no value there and that run failed. ron_ls at ss_high is 0.7 Ohm above its lower limit, because the higher rail at 1.1 V peak drives the NMOS gate harder. holdoff_p at ff_low is 0.095 V inside its limit. The tt rows hold at every crossing, although they bind only at tt.

No row judges the pump bench, and bias_start prints more than its ratio. Their figures are recorded here as signoff printed them.

| Figure | ss_high | ff_low | ss_bcs | ff_wcs |
|---|---|---|---|---|
| pump, mean VAUX over the last cycle | 2.927 V | 2.363 V | 2.667 V | 2.675 V |
| pump, highest VAUX | 2.949 V | 2.397 V | 2.689 V | 2.701 V |
| pump, VAUX ripple | 45 mV | 72 mV | 46 mV | 55 mV |
| pump, clamp current at the settled rail | 2.4 nA | 152 nA | 4.8 nA | 59 nA |
| pump, clamp current at 2.0 / 2.8 / 3.0 / 3.2 V | 0.07 / 1.4 / 3.1 / 6.9 nA | 49 / 587 / 1080 / 1958 nA | 0.47 / 7.6 / 15 / 31 nA | 5.2 / 93 / 193 / 397 nA |
| bias_start, reference current | 6.93 nA | 16.87 nA | 13.43 nA | 8.04 nA |
| bias_start, VCTL at READY | 0.693 V | 0.535 V | 0.684 V | 0.562 V |
| bias_start, highest load during the ramp | 41 nA | 94 nA | 77 nA | 45 nA |

At ff_low the clamp draws 152 nA at a mean rail of 2.36 V, and 49 nA already at 2.0 V, which is a cost in PCE that no row judges. The bias reference current at ss_high is 6.9 nA, which is above the 5 nA below which bias_start prints no ratio. At ff_low the bias with its comparator and enable loads draws up to 94 nA during the slow ramp, close to the 100 nA start-up budget.

## Open items

These results are handed to the integrator. No circuit or existing bench was changed for them.

| Item | Run | State |
|---|---|---|
| ngspice stops a rail case of the threshold decks in 0.3 to 5.7% of the samples, so the 300-sample rows get no value | r3 | the threshold decks need a change, which is left to the integrator |
| COMP_2 at ss has four of 600 values below 3 mV (least 2.48 mV) | r3 | the aim is missed, the locked row is met |
| the settle start at ff, 0.9 V stops in the pump's first Schottky diode at 1.478 s | r1-ff | start_fallback, start_reverse_hs and start_reverse_ls have no value there |
| comp_p_op stops in ngspice at ff_wcs | crossings | comp_p_vsd has no value there |
| VAUX has not settled ten cycles after the step | step | the highest VAUX after the step is a lower bound |
