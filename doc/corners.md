# Runs outside CI

icerect is signed off at the three corners of `signoff/icerect.limits.toml`, where vdd is the harvester's open-circuit peak voltage.

| Corner | MOS | Temperature | vdd | res, cap, hbt |
|---|---|---|---|---|
| tt | tt | 27 C | 1.0 V | typical |
| ss | ss | 0 C | 0.9 V | wcs |
| ff | ff | 70 C | 1.1 V | bcs |

The runs in this document take the circuit beyond those points, once each and outside CI. They are the cold start at ff with the lowest peak (finding R1 of the design review), 300 mismatch samples of each comparator's turn-off threshold at ss and ff (R3), an amplitude step from 0.9 to 1.1 V peak at ss (R5), the short block benches at four crossings of the specification's ranges, the rail clamp at every process at both ends of the temperature range (D1), and a start at ss into 20 kOhm (D5). hs_diode is simulated from its extracted layout in every run, and pump, bias and ls_diode from their schematics. No circuit was changed for them.

r1-ff and step were repeated with the bandgap clamp on revision 1004a8e. r3 involves no pump. r3 was repeated on revision 44f937d, whose threshold circuits and decks are those of the final revision, and the earlier run on 54ae89d is replaced here.

| Run | Revision | Result |
|---|---|---|
| r1-ff | 1004a8e | VOUT reaches 1.3 V after 0.376 s (limit 1 s). The longer start runs to its end at 1.5 s and meets start_fallback (0 mV), start_reverse_hs (0.0078 %), start_reverse_ls (0.00016 %) and both idle-cycle rows. |
| r3 | 44f937d | All 2400 rail cases gave a value, 20 of them on a second attempt at a shorter step. Every value lies inside 0 to 20 mV. At ss, 7 COMP_1 values (least 2.45 mV) lie below the 3 mV aim, and every COMP_2 value lies inside 3 to 17 mV. |
| model-sweep, model-temperature | 4d00165, 55de5df | All 81 points of the model settled. No point has a rail above 3.3 V, a reverse share above 1% at 1.1 V peak, or VOUT below 1.55 V at 40 kOhm and its own peak. |
| model-check | 9a3e382 | The transistors at ff, 70 C, 1.1 V, 50 Hz give 92.10% against the model's 91.93%, at tt, 160 kOhm 95.96% against 96.04%, and at ff, 70 C, 50 Hz, open a highest VAUX of 3.250 V against the model's 3.224 V. |
| r6 | 55de5df | Moving the pump and rail precharge by +0.2 and -0.2 V at ff, 1.1 V moves PCE by -0.0004 and +0.022 pp and the highest VAUX by +0.1 and -0.3 mV. |
| step | 1004a8e | VAUX stays at least 0.469 V above VOUT, the worst reverse share is 3.4e-5 %, and VAUX reaches 2.977 V. The run passed on its second attempt, started from the idle state with uic at a 7 us maximum step. |
| crossings | 14bac9c | Every judged row is met at all four crossings but the stretch row clamp_start_draw at ff_low (35.9 nA against 30 nA), and every bench gave its values. |

The records were made from a clean clone of each revision, with no uncommitted change (the summaries list none). Revision 54ae89d holds the 40u x 40u READY capacitor. Revision 2404ea1 adds the redrawn schematics of bias, comp_p, pump and switch_ls, whose netlists are unchanged, and the ron deck that reads the switches after 2.7 ms. The first crossings run, on 54ae89d, read the switches at 1.2 to 1.5 ms, before READY had risen at ss_high (ron_hs 1065 Ohm), and stopped in ngspice at the READY edge at ff_low. It is kept in `build/runs/crossings.54ae89d.md` of that clone and is not used here.

## Running the records

Every run is a make target, and `make records` runs them all. A target fails when any of its signoff runs failed, so `make -k records` is needed to carry on past one. RECORD_JOBS (default 3) sets the ngspice runs of r3 side by side. The records above were made with `make -k -j4 records RECORD_JOBS=5`, and crossings and step were run again alone with `make crossings` and `make step`.

| Target | Runs | Configuration | Cores | Summary |
|---|---|---|---|---|
| r1-ff | cold_start at ff with vdd = 0.9 V | signoff/icerect.toml | 2 | build/runs/r1-ff.md |
| r3 | threshold_hs and threshold_ls, 300 samples, seed 1, at ss and ff | signoff/icerect.toml | RECORD_JOBS | build/runs/r3.md |
| step | amplitude_step at ss | bench/records.toml | 1 | build/runs/step.md |
| crossings | nine block benches at each of four crossing corners | bench/records.toml | 2 | build/runs/crossings.md |
| clamp | steady at 1.1 V peak and 50 Hz for tt, ss and ff at 0 and 70 C, 40 kOhm and open, then steady at each corner's own point | signoff/icerect.toml | RECORD_JOBS, then 1 | build/runs/clamp.md |
| start-heavy | cold_start at ss, 0.9 V, 20 kOhm, settle=1 | signoff/icerect.toml | 1 | build/runs/start-heavy.md |
| model-sweep | model_sweep at tt, ss and ff at their own peaks and at 1.1 V, and at ss, 70 C, 1.1 V | bench/records.toml | RECORD_JOBS | build/runs/model-sweep.md, doc/model_sweep.csv |
| model-temperature | model_temperature at tt, ss and ff, 1.1 V, 0, 27 and 70 C | bench/records.toml | RECORD_JOBS | build/runs/model-temperature.md, doc/model_temperature.csv |
| model-check | steady at three points of the sweeps, one target each | signoff/icerect.toml | 1 each | build/runs/model-check.md, doc/model_check.csv |
| r6 | steady at ff, 1.1 V with the precharge offset 0, +0.2 and -0.2 V, one target each | signoff/icerect.toml | 1 each | build/runs/r6.md |

Each signoff run writes its folder under `build/runs/` and, beside it, a log (`FOLDER.log`) and the work tree's uncommitted diff (`FOLDER.diff`). The log holds the make target, the command, the revision from `git rev-parse --short HEAD`, the files changed in the work tree, signoff's own output and its exit status. `bench/records_summary.py` reads these and writes the summary named in the table, from which the tables below are copied.

`bench/records.toml` includes `signoff/icerect.toml` and adds the four crossing corners, the amplitude_step bench and two rows that judge the thresholds without mismatch. It lies outside `signoff/` so that CI does not run it, and `signoff validate bench/records.toml` accepts it. signoff took the extra corners, the bench and the rows from the including file without complaint.

Note that `signoff sim --corner` replaces the corners of every row that it runs. Rows written for tt alone (ron_hs_tt, ron_ls_tt) or for ss and ff (holdoff_p, holdoff_n, comp_p_vsd) are therefore judged at the corner named on the command line. Their verdicts are recorded as signoff gave them.

## Cold start at ff, 70 C, 0.9 V peak (R1)

    make r1-ff
    signoff sim signoff/icerect.toml cold_start --corner ff --at vdd=0.9 -j 2 --out build/runs/r1-ff

Revision 1004a8e, with the bandgap clamp, exit status 0, from a clean clone beside one other record run. `--at vdd=0.9` is merged into every cold_start row, so signoff ran two points. The point ff_vdd_0.9 serves cold_start and cold_start_stretch and stops at the 1.3 V crossing. The point ff_settle_1_vdd_0.9 serves the start rows whose own `at` holds settle = 1. It runs a cycle at a time and ends three whole cycles after VAUX has risen 0.3 V above VOUT.

| Figure | Start to 1.3 V | Longer start |
|---|---|---|
| t_start_s | 0.3756 s | 0.3756 s |
| t_ready_s | 0.1180 s | 0.1180 s |
| VCTL at READY | 0.537 V | 0.537 V |
| VCTL at the first high-side turn-on | 0.537 V | 0.537 V |
| VCTL at the first low-side turn-on | 0.820 V | 0.820 V |
| reverse charge before 1.3 V, high side, share of forward | 0.0027 % | 0.0026 % |
| reverse charge before 1.3 V, low side, share of forward | 0.00004 % | 0.00009 % |
| cycles after READY with the high side closed / open | | 12 / 1 |
| VAUX 0.3 V above VOUT from | | 1.107 s |
| end of the run | 0.4 s (4 cycles) | 1.5 s (15 cycles) |
| CPU time | 86 s | 377 s |

| Cycle | VOUT (V) | VAUX (V) |
|---|---|---|
| 1 | 0.5462 | 0.2758 |
| 2 | 0.7438 | 0.5606 |
| 3 | 1.2549 | 0.8190 |
| 4 | 1.3023 | 1.0850 |
| 5 | 1.3510 | 1.2840 |
| 6 | 1.4647 | 1.4371 |
| 7 | 1.6347 | 1.5593 |
| 8 | 1.6454 | 1.6705 |
| 9 | 1.6477 | 1.7704 |
| 10 | 1.6490 | 1.8600 |
| 11 | 1.6499 | 1.9406 |
| 12 | 1.6507 | 2.0131 |
| 13 | 1.6513 | 2.0782 |
| 14 | 1.6518 | 2.1367 |
| 15 | 1.6522 | 2.1893 |

The values are those at the end of each cycle. The first four cycles are common to both points.

| Row | Limit | Value | signoff |
|---|---|---|---|
| cold_start | at most 1 s | 0.3756 s | met |
| cold_start_stretch | at most 1 s | 0.3756 s | met (stretch) |
| start_fallback | at most 10 mV | 0 mV | met |
| start_reverse_hs | at most 1 % | 0.0078 % | met |
| start_reverse_ls | at most 1 % | 0.00016 % | met |
| start_reverse_idle_hs | at most 1 % | 0.0061 % | met |
| start_reverse_idle_ls | at most 1 % | 0 % | met |

At ff and 70 C, READY rises at VCTL = 0.54 V, and the high side turns on first, at READY itself, while the low side follows at 0.82 V. This is the reverse of the order budgeted at ss. VOUT passes 1.3 V in the fourth cycle. COMP_1's input-range hold keeps the high side off while VOUT is above VCTL, so VOUT rises with VAUX and stops at about 1.65 V once VAUX passes it in cycle 8. The output never falls from one cycle end to the next. The earlier run on revision 54ae89d, with the seven-PMOS clamp, gave the same start time, cycle-end VOUT within 3.2 mV, and VAUX within 10 mV up to cycle 14 and 17 mV lower at cycle 15. Its start_reverse_hs read 0.111 %. Since revision 305a956 the bench counts the cycles after READY in which a switch stays open apart from the closed ones.

## Threshold spread, 300 samples at ss and ff (R3)

    make r3
    signoff sim signoff/icerect.toml threshold_hs --corner ss --samples 300 --seed 1 -j 5 --out build/runs/r3/threshold_hs.ss
    signoff sim signoff/icerect.toml threshold_hs --corner ff --samples 300 --seed 1 -j 5 --out build/runs/r3/threshold_hs.ff
    signoff sim signoff/icerect.toml threshold_ls --corner ss --samples 300 --seed 1 -j 5 --out build/runs/r3/threshold_ls.ss
    signoff sim signoff/icerect.toml threshold_ls --corner ff --samples 300 --seed 1 -j 5 --out build/runs/r3/threshold_ls.ff

Revision 44f937d, every run exited with status 0, from a clean clone with `make r3 RECORD_JOBS=4` at nice 19 while other runs shared the machine. Seed 1 gives the samples 10001 to 10300. threshold_hs ran on the extracted hs_diode. Each sample prints two values, one with VCTL at VOUT + 0.3 V (low rail) and one at the settled rail 3.5 vdd - 0.65 V (steady rail). `bench/threshold.py` runs a rail case again at 1.5 us and then 1 us when ngspice stops it at the 2 us maximum step. Sigma is the sample standard deviation.

| Bench | Corner | Values | No value | Least (mV) | Greatest (mV) | Mean (mV) | Sigma (mV) | Outside 3 to 17 mV | signoff |
|---|---|---|---|---|---|---|---|---|---|
| threshold_hs | ss | 600 | 0 | 2.45 | 8.35 | 5.42 | 1.017 | 7 | met |
| threshold_hs | ff | 600 | 0 | 7.51 | 12.71 | 10.16 | 0.943 | 0 | met |
| threshold_ls | ss | 600 | 0 | 3.02 | 8.11 | 5.80 | 0.913 | 0 | met |
| threshold_ls | ff | 600 | 0 | 7.70 | 12.10 | 10.17 | 0.798 | 0 | met |

The aim is every sample at least 3 mV inside both edges of the 0 to 20 mV window. COMP_1 misses it at ss, and COMP_2 meets it at both corners. Every value meets the locked row. The values below 3 mV are those of COMP_1 at ss: 10193 (steady 2.446, low 2.763 mV), 10138 (steady 2.456, low 2.804 mV), 10014 (steady 2.491, low 2.969 mV) and 10277 (steady 2.705 mV).

At ss the COMP_1 mean lies 2.4 sigma above 3 mV and the COMP_2 mean 3.1 sigma. The centres sit 4.7 mV (COMP_1) and 4.4 mV (COMP_2) lower at ss than at ff, against the 3 mV budget of the threshold centre.

The per-sample values differ from those of the earlier run on 54ae89d (there 12 COMP_1 and 5 COMP_2 values at ss lay below 3 mV), while the statistics agree within 0.1 mV in mean and sigma. The redrawn schematics of revision 2404ea1 have the same devices in another order, which hands the mismatch draws of each sample to other devices. This is an explanation that was not checked by a run.

Twenty rail cases stopped in ngspice at 2 us and gave their value on a second attempt: twelve of COMP_1 and eight of COMP_2, all at ff. All but one stopped between 3.07 and 3.25 ms, near the turn-off crossing, and the other at 0.60 ms. `build/runs/r3.md` lists them.

## Amplitude step from 0.9 to 1.1 V peak at ss (R5)

    make step
    signoff sim bench/records.toml amplitude_step --corner ss -j 1 --out build/runs/step

Revision 1004a8e, with the bandgap clamp and the model's precharge, exit status 0, with the extracted hs_diode, from a clean clone beside one other record run. The first attempt, at 10 us, fell back to a transient operating point, so the second, at 7 us, started from the idle state with uic and ran to its end in 390 s of CPU.

The command bench `bench/amplitude_step.py` characterises the blocks at the corner and runs the Verilog-A model to its steady state at the corner's 0.9 V peak, as the steady bench does. It then takes the deck from `steady_deck` and changes three lines: the title, a second source `vstep` of 0.2 V at 10 Hz with a delay of 0.3 s in series with the harvester's EMF, and a stop time of 1.3 s. The step therefore falls on a rising zero crossing of the EMF after three cycles at 0.9 V, and ten cycles at 1.1 V follow. The charges are split at the VOUT and PGND pin ammeters with `measure.metrics.split_charge`, as in steady. Like steady, the bench retries with maximum steps of 10, 7, 5 and 4 us. Its [[bench]] entry lists the four cells pump, bias, hs_diode and ls_diode and allows 90 minutes.

Cycles are numbered from the step, so cycles -2 to 0 are the last at 0.9 V.

| Cycle | Forward HS (uC) | Reverse HS (%) | Forward LS (uC) | Reverse LS (%) | Least VAUX - VOUT (V) | Highest VAUX (V) | VOUT at end (V) |
|---|---|---|---|---|---|---|---|
| -2 | 4.151 | 3.8e-5 | 4.129 | 5.0e-7 | 0.776 | 2.480 | 1.656 |
| -1 | 4.149 | 3.1e-5 | 4.148 | 2.1e-7 | 0.776 | 2.480 | 1.656 |
| 0 | 4.149 | 3.1e-5 | 4.149 | 1.3e-7 | 0.776 | 2.480 | 1.656 |
| 1 | 12.871 | 1.1e-5 | 13.241 | 1.9e-7 | 0.469 | 2.538 | 2.013 |
| 2 | 5.463 | 3.1e-5 | 5.444 | 6.9e-7 | 0.512 | 2.637 | 2.030 |
| 3 | 5.113 | 3.3e-5 | 5.120 | 5.4e-7 | 0.594 | 2.703 | 2.031 |
| 4 | 5.090 | 3.4e-5 | 5.095 | 4.8e-7 | 0.659 | 2.757 | 2.031 |
| 5 | 5.089 | 3.4e-5 | 5.092 | 4.4e-7 | 0.712 | 2.804 | 2.032 |
| 6 | 5.090 | 3.4e-5 | 5.092 | 3.4e-7 | 0.757 | 2.846 | 2.032 |
| 7 | 5.091 | 3.4e-5 | 5.092 | 3.9e-7 | 0.795 | 2.884 | 2.032 |
| 8 | 5.091 | 2.6e-5 | 5.092 | 3.0e-7 | 0.829 | 2.918 | 2.032 |
| 9 | 5.091 | 3.2e-5 | 5.092 | 3.5e-7 | 0.859 | 2.949 | 2.032 |
| 10 | 5.092 | 2.6e-5 | 5.092 | 3.3e-7 | 0.887 | 2.977 | 2.032 |

After the step the reverse charge per cycle is 1.3 to 1.7 pC on the high side and 15 to 38 fC on the low side. `build/runs/step.md` gives every charge to six digits.

| Figure, ten cycles after the step | Value |
|---|---|
| worst reverse share, high side | 3.43e-5 % |
| worst reverse share, low side | 6.90e-7 % |
| least VAUX - VOUT | 0.469 V (cycle 1) |
| highest VAUX | 2.977 V (cycle 10) |

The three cycles before the step repeat to within 0.2 mV of VOUT, so the model's precharge starts the run at its steady state. VOUT follows the step within its first cycle, from 1.656 to 2.013 V, while VAUX rises by only 0.06 V, so the headroom falls from 0.78 V to its least value of 0.47 V. That is still above the 0.3 V budget, and it grows in every cycle after. VAUX is still rising by about 28 mV a cycle at the end of the run, so the highest VAUX here is not the settled rail at 1.1 V peak, which the aux_max row covers. The earlier run on revision 0446d60, with the seven-PMOS clamp and the closed-form precharge, gave a least headroom of 0.494 V and a highest VAUX of 2.995 V.

## Crossings of the specification's ranges

CI pairs slow transistors with the cold end, the low supply and high passives, and fast transistors with the other ends. The crossings take other pairings of the same ends. The passive cases are run at 27 C and 1.0 V, so that only the process split differs from typical. The IP holds bipolar devices only in the clamp's reference, whose hbt corner is left at its typical section in the two passive cases.

| Corner | Case | MOS | Temperature | vdd | res | cap | hbt |
|---|---|---|---|---|---|---|---|
| ss_high | slow and cold at high supply | ss | 0 C | 1.1 V | wcs | wcs | wcs |
| ff_low | fast and hot at low supply | ff | 70 C | 0.9 V | bcs | bcs | bcs |
| ss_bcs | slow transistors, low passives | ss | 27 C | 1.0 V | bcs | bcs | typical |
| ff_wcs | fast transistors, high passives | ff | 27 C | 1.0 V | wcs | wcs | typical |

    make crossings
    signoff sim bench/records.toml pump clamp_loop clamp_start bias_start threshold_hs ron holdoff threshold_ls comp_p_op --corner ss_high --samples 0 -j 2 --out build/runs/crossings/ss_high
    (the same for ff_low, ss_bcs and ff_wcs)

All four ran on revision 14bac9c, on a clean clone, and exited with status 0. The benches are pump, clamp_loop and clamp_start for the pump and its clamp, bias_start for the bias, threshold_hs, ron and holdoff for hs_diode, and threshold_ls and comp_p_op for ls_diode. ron and holdoff hold both diodes. The clamp's benches do not use vdd, so ss_high and ff_low repeat the clamp figures of ss and ff.

`--samples 0` leaves out the rows that carry 30 samples (the two locked threshold rows and clamp_trip). The rows threshold_hs_nominal and threshold_ls_nominal of `bench/records.toml` judge the threshold without mismatch against the same 0 to 20 mV window, and their value is the worse of the two rail cases.

| Row | Limit | ss_high | ff_low | ss_bcs | ff_wcs |
|---|---|---|---|---|---|
| bias_start | 0.9 to 1.1 | 1.000 | 1.000 | 1.000 | 1.000 |
| clamp_sink | at least 3000 nA | 4004 | 6565 | 6409 | 4124 |
| clamp_quiescent | at most 40 nA | 14.0 | 37.2 | 27.3 | 17.5 |
| clamp_stability | at least 45 degrees | 70.7 | 70.5 | 69.0 | 71.7 |
| clamp_start_low | at least 3.0 V | 3.136 | 3.218 | 3.187 | 3.156 |
| clamp_start_high | at most 3.3 V | 3.139 | 3.220 | 3.189 | 3.158 |
| clamp_start_draw (stretch) | at most 30 nA | 14.1 | 35.9 | 27.2 | 16.8 |
| ron_hs | 50 to 100 Ohm | 67.30 | 70.23 | 76.99 | 57.52 |
| ron_ls | 50 to 100 Ohm | 50.68 | 66.59 | 59.55 | 52.31 |
| ron_hs_tt | 50 to 80 Ohm | 67.30 | 70.23 | 76.99 | 57.52 |
| ron_ls_tt | 50 to 80 Ohm | 50.68 | 66.59 | 59.55 | 52.31 |
| holdoff_p | at least -0.1 V | -0.011 | 0.014 | 0.012 | 0.124 |
| holdoff_n | at most 0.1 V | 0.00064 | 0.00060 | 0.00062 | 0.00044 |
| comp_p_vsd | at least 0.15 V | 0.414 | 0.293 | 0.347 | 0.360 |
| threshold_hs_nominal | 0 to 20 mV | 4.83 | 10.38 | 8.09 | 6.62 |
| threshold_ls_nominal | 0 to 20 mV | 5.04 | 10.51 | 8.36 | 6.60 |

Every row is met but the stretch row clamp_start_draw at ff_low, where 35.9 nA is the clamp's own current at 70 C. ron_ls at ss_high is 0.7 Ohm above its lower limit, because the higher rail at 1.1 V peak drives the NMOS gate harder. holdoff_p is least at ss_high, 0.089 V inside its limit. The tt rows hold at every crossing, although they bind only at tt.

Figures that no row judges at these corners, as signoff printed them:

| Figure | ss_high | ff_low | ss_bcs | ff_wcs |
|---|---|---|---|---|
| pump, mean VAUX over the last cycle | 2.912 V | 2.509 V | 2.638 V | 2.729 V |
| pump, highest VAUX | 2.935 V | 2.536 V | 2.662 V | 2.753 V |
| pump, VAUX ripple | 47 mV | 56 mV | 49 mV | 49 mV |
| pump, clamp current at the settled rail | 14.0 nA | 34.9 nA | 27.2 nA | 16.7 nA |
| pump, clamp current at 2.0 / 2.8 / 3.2 V | 0.01 / 14.0 / 3804 nA | 34.4 / 35.9 / 39.1 nA | 27.2 / 27.2 / 5795 nA | 16.3 / 16.8 / 3877 nA |
| clamp_loop, trip (1 uA) | 3.138 V | 3.219 V | 3.188 V | 3.157 V |
| clamp_loop, crossover at 3 uA | 146 Hz | 277 Hz | 260 Hz | 157 Hz |
| bias_start, reference current | 6.93 nA | 16.88 nA | 13.43 nA | 8.04 nA |
| bias_start, VCTL at READY | 0.694 V | 0.535 V | 0.684 V | 0.562 V |
| bias_start, highest load during the ramp | 42 nA | 94 nA | 77 nA | 45 nA |

At ss_high the clamp's core has not started by 2.0 V, so the clamp draws 0.01 nA there. At ff_low the bias with its comparator and enable loads draws up to 94 nA during the slow ramp, and the clamp 34 nA at 2.0 V, so the two together pass the 100 nA start-up budget (start_budget in `signoff/pending`). The first crossings run of the earlier pump (revision 2404ea1, seven-PMOS clamp) read 152 nA of clamp current at ff_low's 2.36 V rail.

## Rail clamp across process and temperature (D1)

The corners pair ss with 0 C and ff with 70 C, but the rail is highest with any process at 70 C and with a light or open output, which lifts the coil pin's swing. `make clamp` runs steady at 1.1 V peak and 50 Hz alone, where the pump droops least, for ss, tt and ff at 0 and 70 C, each with the 40 kOhm load and with the output open, and then steady at each corner's own point (10 Hz, 40 kOhm).

    make clamp
    signoff sim signoff/icerect.toml steady --corner tt,ss,ff --at vdd=1.1 --at temp=0,70 --at freq=50 --at open=0,1 -j 5 --out build/runs/clamp/rail
    signoff sim signoff/icerect.toml steady --corner tt --at vdd=1.0 --at temp=27 --at open=0 -j 1 --out build/runs/clamp/normal-tt
    (the same for ss at 0.9 V, 0 C and ff at 1.1 V, 70 C)

Revision eb559e9, clean clone. The rail run exits with status 1 because the rows on efficiency and reverse charge find no value with the output open, and records_summary.py counts the run as done when every point gave its rail figure, which all twelve did. The clamp current is the mean over the measured cycles of the run's own frequency. On eb559e9 steady held its clamp copy at the first rail level for only 50 ms before reading it, while the core still starts at ss and 0 C, so these currents can read a few nA low there (11.1 in place of 14.0 nA at ss's own point, replayed by hand); revision d3c583c holds it for 0.5 s.

| Process | Temperature | Output | Highest VAUX | VAUX - VOUT | Clamp current |
|---|---|---|---|---|---|
| tt | 0 C | 40 kOhm | 3.156 V | 1.087 V | 277 nA |
| tt | 0 C | open | 3.163 V | 0.969 V | 550 nA |
| tt | 70 C | 40 kOhm | 3.224 V | 1.151 V | 1006 nA |
| tt | 70 C | open | 3.235 V | 1.024 V | 1273 nA |
| ss | 0 C | 40 kOhm | 3.142 V | 1.082 V | 234 nA |
| ss | 0 C | open | 3.148 V | 0.955 V | 484 nA |
| ss | 70 C | 40 kOhm | 3.209 V | 1.144 V | 915 nA |
| ss | 70 C | open | 3.220 V | 1.010 V | 1178 nA |
| ff | 0 C | 40 kOhm | 3.171 V | 1.096 V | 315 nA |
| ff | 0 C | open | 3.177 V | 0.984 V | 601 nA |
| ff | 70 C | 40 kOhm | 3.239 V | 1.160 V | 1063 nA |
| ff | 70 C | open | 3.250 V | 1.040 V | 1344 nA |

Every point stays below 3.3 V, and the highest rail, 3.250 V (ff, 70 C, open), passes the 3.2 V aim by 50 mV at 70 C (clamp_rail_aim in `signoff/pending`), because the trip rises about 0.7 mV/K. VAUX stays at least 0.95 V above VOUT. The seven-PMOS clamp of revision d91068d reached 3.339 V (ss, 70 C, 40 kOhm) and 3.401 V (ss, 70 C, open) at the same points.

At each corner's own operating point the clamp draws 20.7 nA (tt), 14.0 nA (ss) and 186.8 nA (ff) in the CI run of revision d3c583c (11.2 nA at ss on eb559e9, read too early), against 250 nA for clamp_idle. Only ff's rail (3.208 V mean) reaches the trip there, and there the clamp's current is 0.9% of the output power by the pump's cost of 2 x 2.1 V per ampere, while PCE at ff rose from 94.46% with the seven-PMOS clamp to 95.32%.

The clamp's own benches (CI run of revision eb559e9) give a trip of 3.116 to 3.259 V over 30 mismatch samples at each of tt, ss and ff, at least 69.5 degrees of phase margin with the 470 nF reservoir and its 0.1 Ohm at 0.1 uA and 3 uA, and final rails of 3.136 to 3.220 V in four starts from zero through 270 kOhm and 1.36 MOhm, none of which settles low.

## Start at ss into 20 kOhm (D5)

A start with settle=1 at ss, 0.9 V peak and half the board load, where the high side pauses for a whole cycle after READY while VOUT is above VCTL.

    make start-heavy
    signoff sim signoff/icerect.toml cold_start --corner ss --at vdd=0.9 --at settle=1 --at load=20000 -j 1 --out build/runs/start-heavy

Revision eb559e9, clean clone, 478 s of CPU.

| Figure | Value | Row |
|---|---|---|
| t_start_s | 0.380 s | |
| t_ready_s | 0.227 s | |
| vout_fallback_mv | 8.88 mV | start_fallback: at most 10 mV (judged at 1.1 V in CI) |
| closed and open cycles after READY, high side | 12 and 1 | |
| closed and open cycles after READY, low side | 13 and 0 | |
| reverse_after_ready_hs_pct (worst closed cycle) | 0.0017% | start_reverse_hs: at most 1% |
| reverse_idle_hs_pc (open cycle) | 156 pC | |
| reverse_idle_hs_pct | 0.0017% | start_reverse_idle_hs: at most 1% |
| reverse_after_ready_ls_pct | 0.0000008% | start_reverse_ls: at most 1% |
| t_headroom_s | 1.290 s | |

The open cycle is the fifth, which carried 6e-6 pC forward and 156 pC in reverse, so its per-cycle share read 2.55e9% before open cycles were counted apart. VOUT falls 8.88 mV in it, 1.1 mV inside the 10 mV of start_fallback.

## The model against load, frequency and temperature

    make model-sweep
    signoff sim bench/records.toml model_sweep --corner tt,ss,ff -j 3 --out build/runs/model-sweep/own
    signoff sim bench/records.toml model_sweep --corner tt,ss,ff --at vdd=1.1 -j 3 --out build/runs/model-sweep/high
    signoff sim bench/records.toml model_sweep --corner ss --at vdd=1.1 --at temp=70 -j 1 --out build/runs/model-sweep/hot
    make model-temperature
    signoff sim bench/records.toml model_temperature --corner tt,ss,ff --at vdd=1.1 --at temp=0,27,70 -j 3 --out build/runs/model-temperature

Revisions 4d00165 (own peaks) and 55de5df (the rest), every run exited with status 0. The model_sweep bench characterises the blocks at its corner and peak, then runs the model to its steady state at 10, 20, 40, 80 and 160 kOhm and open at 10 Hz, and at 20, 30 and 50 Hz with 40 kOhm. model_temperature runs 50 Hz with 40 kOhm and open. Every point is in doc/model_sweep.csv and doc/model_temperature.csv, with the commands and revisions in their first lines. All 81 points settled (at most 0.1 mV of change in the last cycle), in 0.25 to 1.9 s of CPU each. The ff rows appear twice in doc/model_sweep.csv, because ff's own peak is 1.1 V.

| Worst point | Where | Model |
|---|---|---|
| lowest PCE | ss, 70 C, 1.1 V, 10 Hz, 10 kOhm | 91.39% |
| lowest PCE at 40 kOhm | ff, 70 C, 1.1 V, 50 Hz | 91.93% |
| highest VAUX | ff, 70 C, 1.1 V, 50 Hz, open | 3.2236 V |
| highest reverse share, high / low side | ss, 0 C, 1.1 V, 50 Hz, 40 kOhm | 0.644 / 0.289% |
| lowest VOUT at 40 kOhm and the own peak | ss, 0 C, 0.9 V, 10 Hz | 1.660 V |

No point has a rail above 3.3 V, a reverse share above 1% at 1.1 V peak, or VOUT below 1.55 V at 40 kOhm and its own peak, so the summary names none. VOUT falls below 1.55 V at 10 kOhm (1.446 V at ss, 0.9 V), which no row bounds.

### Transistor checks

    make -j3 model-check
    signoff sim signoff/icerect.toml steady --corner ff --at vdd=1.1 --at temp=70 --at open=0 --at freq=50 -j 1 --out build/runs/model-check/freq50
    signoff sim signoff/icerect.toml steady --corner tt --at vdd=1.0 --at temp=27 --at open=0 --at load=160000 -j 1 --out build/runs/model-check/load160k
    signoff sim signoff/icerect.toml steady --corner ff --at vdd=1.1 --at temp=70 --at open=1 --at freq=50 -j 1 --out build/runs/model-check/rail

Revision 9a3e382. Each run exited with status 1, because rows of the steady bench that its setting leaves unmeasured (the 50 Hz reverse rows at a 50 Hz-only point, the efficiency rows with the output open) read as missing. Every point printed its figures. The points are the sweep's lowest PCE at 40 kOhm, a load away from 40 kOhm, and the model's highest rail.

| Point | PCE, transistors | PCE, model | Difference | Highest VAUX, transistors | Highest VAUX, model |
|---|---|---|---|---|---|
| ff, 70 C, 1.1 V, 50 Hz, 40 kOhm | 92.10% | 91.93% | -0.17 pp | 3.2390 V | 3.2236 V |
| tt, 27 C, 1.0 V, 10 Hz, 160 kOhm | 95.96% | 96.04% | +0.08 pp | 3.0331 V | 3.0360 V |
| ff, 70 C, 1.1 V, 50 Hz, open | | | | 3.2503 V | 3.2236 V |

The model reads the highest rail 15 to 27 mV low at ff and 70 C, because its clamp answers at once while the transistor clamp's loop lets each pump pulse lift the rail a little. The CI run's 50 Hz point at ss, 1.1 V reads reverse shares of 0.895 and 0.493% on the transistors against the model's 0.644 and 0.289% from the sweep.

### Pump precharge offset (R6)

    make -j3 r6

Revision 55de5df, steady at ff, 70 C, 1.1 V (10 and 50 Hz) with the pump and rail precharge moved from the model's state by 0, +0.2 and -0.2 V. Each run exited with status 0.

| Offset | PCE | Highest VAUX | VAUX drift, 10 Hz |
|---|---|---|---|
| 0 | 95.3249% | 3.23900 V | 0.030 mV |
| +0.2 V | 95.3245% | 3.23913 V | 0.021 mV |
| -0.2 V | 95.3472% | 3.23866 V | 0.090 mV |

PCE stays within 0.1 pp and the highest VAUX within 10 mV of the plain run, so the measured cycles do not depend on the pump precharge.

## Open items

| Item | Run | State |
|---|---|---|
| 7 COMP_1 values at ss lie below 3 mV (least 2.45 mV) | r3 | the aim is missed, the locked rows are met; listed as R3_aim in `signoff/pending` |
| the threshold centres move 4.4 to 4.7 mV from ss to ff | r3 | listed as threshold_centre in `signoff/pending` |
| the model reads the highest rail up to 27 mV low and the 50 Hz reverse share about a third low | model-check, CI | stated in the datasheet's limits of the models |
| VAUX has not settled ten cycles after the step | step | the highest VAUX after the step is a lower bound |
| the highest rail at 70 C passes the 3.2 V aim (3.250 V at ff, open) | clamp | the 3.3 V rows are met; listed as clamp_rail_aim in `signoff/pending` |
