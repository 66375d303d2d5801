# icerect

icerect is an active voltage-doubler rectifier for electromagnetic vibration harvesters, built as hard IP on IHP SG13G2 with sg13_hv devices only. It takes the coil of a harvester (0.9 to 1.1 V peak, 10 to 50 Hz) and charges a split output capacitor for the microcontroller of a battery-less sensor node. It needs no supply of its own: a two-stage Dickson pump builds its auxiliary rail from the coil pin.

Two active diodes take the place of the diodes of a voltage doubler. Each is a comparator whose input pair is unbalanced by a ratio of unit fingers, so its switch opens just before the forward voltage reaches zero. At 10 Hz the offset keeps the turn-off threshold of every mismatch sample simulated above zero (30 samples a corner in CI, 300 at ss and ff in make r3 on revision 44f937d). The comparator's lag lowers the threshold as the forward voltage falls faster, so at ss, 0 C, 1.1 V peak and 50 Hz both switches open after zero and part of the forward charge flows back (0.90% on the high side and 0.49% on the low side, nominal sample, in the CI run of revision 3841ba9). In the same run, at the same peak and frequency, the high side returns 0.030% at tt, and the other shares at tt and ff are 0.00022% or less. The control (bias and both comparators) runs on about 110 nA. While a switch is open, a unit of the bias mirror is added to its comparator's first stage, which raises the turn-on threshold to 30 to 40 mV and leaves the turn-off threshold in place, so the open coil cannot close the switch again just after turn-off.

The pump's rail is held below 3.3 V by a shunt clamp with its own bandgap reference. Five equal PMOS in their own wells divide VAUX, an amplifier compares 2/5 of it with the reference, and an NMOS shunt to VSS takes the surplus above a trip of 3.14 to 3.22 V over process and temperature. The clamp draws 14 to 37 nA below its trip and needs no bias from the rest of the IP.

A Verilog-A model of the whole IP (model/icerect.va) takes its parameters from short runs of the blocks at the corner being run. The steady bench starts the transistors from the model's steady state, and the model is swept against load, frequency and temperature outside CI.

The high side pauses while VOUT is above VCTL. COMP_1 reads VOUT only up to about 0.2 V above its supply, so early in a start its output is held low there and the PMOS switch's body diode conducts, as it does before READY, until the pump has lifted VAUX.

## Block diagram

```
 coil: sine behind 40 Ohm and 1 mH, between VMID and VIN

      VIN o-----+-----------------+-----------------+
                |                 |                 |
          +-----v------+    +-----v------+    +-----v------+
          | pump       |    | hs_diode   |    | ls_diode   |
          | 2 stages   |    | COMP_1     |    | COMP_2     |
          | clamp      |    | driver     |    | driver     |
          +-+--+--+--+-+    | PMOS       |    | NMOS       |
            |  |  |  |      +--+-----+---+    +--+-----+---+
    P1 P2 P3   |  VAUX ------->|     | IB1, EN   |     | IB2, EN
               |               |     +-----------+-----+------< bias <--- VCTL
              VSS              v                 v            (READY drives EN)
                             VOUT o            PGND o

 board: 47 uF VOUT-VMID, 47 uF VMID-VSS, 40 kOhm VOUT-VSS,
        470 nF VAUX-VSS, VCTL and PGND tied at the capacitors,
        220 nF VIN-P1, P2-VSS and VIN-P3
```

## Pins

| Pin | Board connection | Role |
|---|---|---|
| VIN | coil | anode of the high-side diode, cathode of the low-side diode, pump input |
| VOUT | upper 47 uF, load | positive output |
| VSS | lower 47 uF, load | ground, negative output, substrate |
| PGND | VSS at the lower capacitor | source of the NMOS switch |
| VAUX | 470 nF to VSS | pump output, driver supply |
| VCTL | VAUX at the reservoir | supply of the bias and both comparators |
| P1, P3 | 220 nF to VIN | pump capacitors |
| P2 | 220 nF to VSS | first-stage storage capacitor |

## Results

The full datasheet, with the model, its sweeps, the pictures and the source and run of every figure, is doc/datasheet.md.

The hs_diode core (COMP_1, its filter and driver, and the PMOS switch) is drawn by layout/hs_diode.tcl, a Magic script, in 14,960 um2 (doc/hs_diode_layout.png). It passes the kit's DRC and matches its schematic in LVS (SIGNOFF PASS for signoff/hs_diode.toml). The transistor figures below come from the extracted hs_diode core with the pump (and its clamp), bias and ls_diode on the schematic, except the low-side threshold and clamp-bench rows, which concern those blocks alone on the schematic. The model figures come from the Verilog-A model with the parameters that the same run characterised at that corner. Each was printed by `signoff run` in `bash .ci/run` on a clean clone of revision dc82bec, which ended in SIGNOFF PASS for both configurations. The CI run of b48d144 printed the same values, in 21 min 16 s on an otherwise idle machine, and caught both planted faults in circuits (the bias start-up leg by bias_start, the COMP_1 ratio by model_threshold_hs). The CI run of 3841ba9 (22 min 4 s, SIGNOFF PASS) printed the same values at tt and ff, and values at ss that differ by at most 0.007 pp (the 50 Hz reverse share, now 0.903% and 0.490%), after a change to the pump diode's characterisation run. Steady figures are measured over the last two of ten cycles at 10 Hz and 40 kOhm unless the row says otherwise.

| Figure | Limit | tt, 27 C, 1.0 V | ss, 0 C, 0.9 V | ff, 70 C, 1.1 V | Model (tt / ss / ff) |
|---|---|---|---|---|---|
| PCE | at least 85% (92% stretch at tt) | 96.08% | 95.83% | 95.32% | 96.09 / 95.86 / 95.36% |
| model PCE less transistor PCE | -2 to 2 pp at tt | 0.013 pp | 0.031 pp | 0.036 pp | |
| mean output | at least 1.55 V | 1.850 V | 1.660 V | 2.036 V | 1.850 / 1.660 / 2.037 V |
| reverse charge, high side | at most 1% | 0.00004% | 0.00003% | 0.00006% | |
| reverse charge, low side | at most 1% | 0.0000015% | 0.0000002% | 0.00014% | |
| reverse charge at 1.1 V peak and 50 Hz, nominal sample, high / low side | none (the 1% limit is at 10 Hz) | 0.030% / 0.0000018% | 0.90% / 0.49% | 0.0002% / 0.00014% | high 0.012 / 0.64 / 0.000002%, low 0.000002 / 0.29 / 0.000002% (make model-sweep) |
| gate transitions a cycle, high / low side | at most 2.5 | 2 / 2 | 2 / 2 | 2 / 2 | |
| control current from VCTL | at most 200 nA at tt | 108 nA | 72 nA | 186 nA | |
| mean VAUX | | 2.953 V | 2.473 V | 3.197 V | 2.955 / 2.472 / 3.197 V |
| VAUX above VOUT | at least 0.3 V | 1.10 V | 0.81 V | 1.16 V | |
| highest VAUX at 1.1 V peak, 10 and 50 Hz | at most 3.3 V | 3.179 V | 3.141 V (3.209 V at 70 C) | 3.239 V | 3.174 / 3.140 / 3.224 V |
| highest VAUX, output open, 1.1 V peak, 50 Hz | at most 3.3 V | 3.190 V | 3.148 V (3.220 V at 70 C) | 3.250 V | 3.176 / 3.143 / 3.224 V |
| clamp current at the corner's own operating point | at most 250 nA | 21 nA | 14 nA | 187 nA | |
| clamp current at 3.0 V / at 3.3 V | at most 40 nA / at least 3 uA | 21 nA / 5.0 uA | 14 nA / 4.0 uA | 37 nA / 6.6 uA | |
| clamp trip (1 uA), 30 mismatch samples | 3.05 to 3.28 V | 3.147 to 3.205 V | 3.116 to 3.169 V | 3.192 to 3.259 V | |
| clamp loop phase margin, 0.1 and 3 uA, 470 nF reservoir | at least 45 degrees | 69.5 | 70.7 | 70.5 | |
| final VAUX of four clamp starts from zero | 3.0 to 3.3 V | 3.169 to 3.172 V | 3.136 to 3.139 V | 3.218 to 3.220 V | |
| turn-off threshold, high side, extracted, 30 samples, two rails | 0 to 20 mV | 4.95 to 10.47 mV | 2.86 to 8.67 mV | 7.70 to 12.95 mV | 7.43 / 5.30 / 10.25 mV |
| turn-off threshold, low side, 30 samples, two rails | 0 to 20 mV | 4.74 to 9.71 mV | 2.53 to 7.91 mV | 7.55 to 12.02 mV | 7.56 / 5.63 / 10.08 mV |
| cold start to 1.3 V, 0.9 V peak | within 1 s at ss | | 0.516 s | | |
| cold start to 1.3 V, 0.8 V peak (stretch) | within 1 s at ss | | 0.677 s | | |
| start at 1.1 V peak: output fall after READY | at most 10 mV | 0 mV | | 0 mV | |
| start at 1.1 V peak: reverse charge after READY in closed cycles, high / low | at most 1% | 0.0035% / 0.000003% | | 0.0056% / 0.00015% | |
| start at 1.1 V peak: reverse charge of open cycles after READY, high / low | at most 1% | 0.0025% / 0% | | 0.0048% / 0% | |
| bias current after start-up, share of the forced value | 0.9 to 1.1 | 1.00 | 1.00 | 1.00 | |
| lowest PMOS gate above VOUT while held off | at least -0.1 V | | -0.011 V | 0.014 V | |
| highest NMOS gate while held off | at most 0.1 V | | 0.0006 V | 0.0006 V | |
| switch on-resistance at 0.4 mA, high / low | 50 to 80 Ohm at tt, 50 to 100 Ohm | 66 / 56 Ohm | 82 / 59 Ohm | 56 / 56 Ohm | |

The model's thresholds are those of its own switches on the threshold deck's ramp, with the parameters from the model_params bench (row model_threshold_hs, 0 to 20 mV). The highest clamp current while a starting rail is below 2.8 V (stretch, at most 30 nA) reads 20.6, 14.1 and 35.9 nA at tt, ss and ff: at ff it is the clamp's own current at that rail. The 300-sample threshold runs, the model's sweeps against load, frequency and temperature with their transistor checks, the start at ff with 0.9 V peak, the amplitude step, the crossings of the specification's ranges, the clamp across process and temperature and the heavy-load start are recorded outside CI in doc/corners.md. The rows that are not met, and the parts not built, are listed in `signoff/pending`.

## Sign-off

The project needs `signoff`, the sign-off tool installed on the design machines, which runs the benches at the corners and holds every figure to the specification. Only a run whose last line reads SIGNOFF PASS is signed off. Until then its last line is SIGNOFF OPEN, and every row or part that is not met or not built yet stands in `signoff/pending` with its best figure and reason. `make test` prints that list.

## Running

Two commands do all the set-up on a machine with the PDK, ngspice, xschem, Magic, OpenVAF and signoff installed. The Python packages that they need are installed on first use.

| Command | What it does |
|---|---|
| `make steady` | netlists the schematics, draws the core and runs the steady bench at typical and 1.0 V peak, ending with PCE and VOUT (`VDD=1.1` runs another peak) |
| `make test` | netlists the schematics, draws the core, runs the measurement tests, then `signoff run` on every configuration in `signoff/` side by side, prints each run's log (build/test/) and `signoff/pending` |
| `make layout` | draws the hs_diode core with Magic into build/layout/hs_diode.gds |
| `make model` | compiles the Verilog-A model with OpenVAF into build/model/icerect.osdi (the benches compile their own copy into each run folder) |
| `make records` | the runs recorded outside CI in doc/corners.md (`make -k records` carries on past a failed run), among them `make clamp` (the rail at every process at 0 and 70 C, 40 kOhm and open), `make start-heavy` (a start at ss into 20 kOhm), `make model-sweep` and `make model-temperature` (the model against load, frequency and temperature, written to doc/*.csv), `make -j3 model-check` (the transistors at three of the sweeps' points) and `make -j3 r6` (the precharge moved by 0.2 V either way) |
| `make plots` | draws the datasheet's pictures into doc/ from those records and from the CI run's folders |

CI runs `bash .ci/run`, which installs the missing packages and then calls `make test`.

## Folders

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics: pump (with its clamp), bias, comp_n, comp_p, switch_hs, switch_ls |
| spice/ | hs_diode, ls_diode and the top level icerect |
| layout/ | Magic Tcl script of the hs_diode core |
| bench/ | ngspice decks, the steady, cold-start and threshold commands, and the configuration of the runs outside CI |
| measure/ | measurement code read by the benches, the board and the ngspice runner |
| model/ | Verilog-A model, its characterisation from the blocks, the model_params bench and the sweeps |
| signoff/ | configurations (icerect of kind models, hs_diode of kind analog), locked limits, pending list |
| tests/ | measurement and model tests, their cases, planted faults |
| doc/ | datasheet with its pictures and sweep tables, design review, design failures, runs outside CI |
