# icerect datasheet

icerect is an active voltage-doubler rectifier for electromagnetic vibration harvesters, delivered as hard IP on IHP SG13G2 with sg13_hv devices only. It takes the coil of a harvester (0.9 to 1.1 V peak, 10 to 50 Hz) and charges the split output capacitor of a battery-less sensor node. The IP has no supply pin. A two-stage Dickson pump builds its auxiliary rail from the coil pin, and a shunt clamp with its own bandgap reference keeps that rail below 3.3 V.

Each of the doubler's two diodes is an active diode: a comparator drives a power switch, and the comparator's input pair is unbalanced by a ratio of unit fingers (5 to 7), so the switch opens just before the forward voltage reaches zero. At 10 Hz the offset keeps the turn-off threshold of every mismatch sample simulated above zero (30 samples a corner in CI, 300 at ss and ff in make r3 on revision 44f937d). The comparator's lag lowers the threshold as the forward voltage falls faster, so at ss, 0 C, 1.1 V peak and 50 Hz both switches open after zero and part of the forward charge flows back (0.90% on the high side and 0.49% on the low side, nominal sample, in the CI run of revision 3841ba9). In the same run, at the same peak and frequency, the high side returns 0.030% at tt, and the other shares at tt and ff are 0.00022% or less. The bias and both comparators run on about 110 nA.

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

| Block | Function |
|---|---|
| pump | two Dickson stages of four Schottky diodes (schottky_nbl1, four units each), VAUX from VIN; shunt clamp on VAUX |
| bias | beta multiplier on rhigh with its start-up leg, two current outputs, READY once its current passes half its value |
| hs_diode | COMP_1 (folded NMOS-input comparator with a 30 us input filter), driver on VAUX, PMOS switch from VIN to VOUT |
| ls_diode | COMP_2 (PMOS-input twin in an n-well on VCTL), driver on VAUX, NMOS switch from PGND to VIN |

## Pins

| Pin | Board connection | Function |
|---|---|---|
| VIN | coil | anode of the high-side diode, cathode of the low-side diode, pump input |
| VOUT | upper 47 uF, load | positive output |
| VSS | lower 47 uF, load | ground, negative output, substrate |
| PGND | VSS at the lower capacitor | source of the NMOS switch |
| VAUX | 470 nF to VSS | pump output, driver supply |
| VCTL | VAUX at the reservoir | supply of the bias and both comparators |
| P1, P3 | 220 nF to VIN | pump capacitors |
| P2 | 220 nF to VSS | first-stage storage capacitor |

## Operating conditions

| Quantity | Range |
|---|---|
| harvester | sine of 0.9 to 1.1 V peak behind 40 Ohm and 1 mH, from VMID to VIN |
| frequency | 10 to 50 Hz |
| temperature | 0 to 70 C |
| output capacitors | 2 x 47 uF in series, midpoint to the coil |
| reservoir | 470 nF from VAUX to VSS, VCTL tied to VAUX at the capacitor |
| pump capacitors | 220 nF from VIN to P1, from P2 to VSS and from VIN to P3 |
| load | 40 kOhm across the output (the model is swept from 10 kOhm to open) |

The corners pair the process with the temperature and the harvester's peak: tt at 27 C and 1.0 V, ss at 0 C and 0.9 V with the worst-case passives, and ff at 70 C and 1.1 V with the best-case passives.

## Electrical characteristics

The conditions are those above, at 10 Hz with 40 kOhm, unless a row says otherwise. Typ is the tt corner. Min and max are taken over tt, ss and ff, each at its own peak, and a row that names other points gives them in its conditions. Transistors means ngspice on the PDK's models with the hs_diode core extracted from its layout and the pump, bias and ls_diode from their schematics. Model means the Verilog-A model with the parameters characterised at the same corner. Every figure of the transistors and of the model at the corners comes from the CI run of revision dc82bec (`bash .ci/run` on a clean clone, 24 min, SIGNOFF PASS for both configurations). The CI run of revision b48d144, which adds the planted COMP_1 fault and the records, printed the same values (21 min, SIGNOFF PASS, both planted faults caught). In revision 3841ba9 the pump diode's reverse run holds VAUX with P1, which moved ir_pump at ss from 0.881 to 0.884 nA and with it the model's precharge by 0.6 mV. Its CI run (22 min, SIGNOFF PASS) printed the same values at tt and ff. At ss, PCE moved by 0.0002 pp and the highest VAUX at 1.1 V by 0.06 mV. The 50 Hz reverse shares at ss and 1.1 V moved to 0.903% (high side) and 0.490% (low side). The other runs are listed under Runs.

| Parameter | Conditions | Min | Typ | Max | Unit | Source | Run |
|---|---|---|---|---|---|---|---|
| PCE, coil pins to output | | 95.32 | 96.08 | 96.08 | % | transistors | CI |
| PCE | | 95.36 | 96.09 | 96.09 | % | model | CI |
| model PCE less transistor PCE | 10 Hz, the corners, 1.1 V peak and ss at 70 C | 0.013 | 0.013 | 0.049 | pp | model, transistors | CI |
| model PCE less transistor PCE | 50 Hz, 1.1 V peak, and ss at 70 C | -0.17 | -0.03 | -0.02 | pp | model, transistors | CI |
| mean output voltage | | 1.660 | 1.850 | 2.036 | V | transistors | CI |
| reverse charge, high side, share of forward charge | | 3.1e-5 | 3.6e-5 | 6.4e-5 | % | transistors | CI |
| reverse charge, low side | | 2.2e-7 | 1.5e-6 | 1.4e-4 | % | transistors | CI |
| reverse charge, high side | 1.1 V peak, 50 Hz | 0.0002 | 0.030 | 0.90 | % | transistors | CI |
| reverse charge, low side | 1.1 V peak, 50 Hz | 1.8e-6 | 1.8e-6 | 0.49 | % | transistors | CI |
| reverse charge, high / low side | ss, 1.1 V peak, 50 Hz | | | 0.64 / 0.29 | % | model | model-sweep |
| turn-off threshold, COMP_1 (anode minus cathode) | 30 samples, two rails | 2.86 | 4.95 to 10.47 | 12.95 | mV | transistors, extracted core | CI |
| turn-off threshold, COMP_1 | 300 samples, two rails, ss / ff | 2.45 / 7.51 | mean 5.42 / 10.16, sigma 1.02 / 0.94 | 8.35 / 12.71 | mV | transistors, extracted core | r3 |
| turn-off threshold, COMP_2 | 30 samples, two rails | 2.53 | 4.74 to 9.71 | 12.02 | mV | transistors | CI |
| turn-off threshold, COMP_2 | 300 samples, two rails, ss / ff | 3.02 / 7.70 | mean 5.80 / 10.17, sigma 0.91 / 0.80 | 8.11 / 12.10 | mV | transistors | r3 |
| turn-off threshold of the model's high-side switch | 15 mV/ms ramp | 5.30 | 7.43 | 10.25 | mV | model | CI |
| turn-on threshold, COMP_1 / COMP_2, lag removed | | 30.6 / 29.0 | 32.8 / 32.3 | 36.1 / 37.8 | mV | transistors (characterisation) | CI |
| comparator lag, COMP_1 / COMP_2 | ramps of 15 and 75 mV/ms | 105 / 91 | 165 / 147 | 224 / 207 | us | transistors (characterisation) | CI |
| bias and comparators, current from VCTL | steady state | 72.4 | 108.4 | 186.3 | nA | transistors | CI |
| clamp current at the normal rail | steady state | 14.0 | 20.7 | 187 | nA | transistors | CI |
| clamp current at 3.0 V / 3.3 V | rail held | 14 / 4000 | 21 / 5000 | 37 / 6560 | nA | transistors | CI |
| clamp trip (1 uA) | 30 samples | 3.116 | 3.147 to 3.205 | 3.259 | V | transistors | CI |
| clamp loop phase margin | 470 nF reservoir, 0.1 and 3 uA | 69.5 | 69.5 | 70.7 | deg | transistors | CI |
| mean VAUX | | 2.473 | 2.953 | 3.197 | V | transistors | CI |
| mean VAUX above mean VOUT | | 0.81 | 1.10 | 1.16 | V | transistors | CI |
| highest VAUX, 40 kOhm | 1.1 V peak, 10 and 50 Hz | 3.141 | 3.179 | 3.239 | V | transistors | CI |
| highest VAUX, 40 kOhm | ss, 70 C, 1.1 V peak | | 3.209 | | V | transistors | CI |
| highest VAUX, output open | 1.1 V peak, 50 Hz | 3.148 | 3.190 | 3.250 | V | transistors | CI |
| highest VAUX, output open | ss, 70 C, 1.1 V peak, 50 Hz | | 3.220 | | V | transistors | CI |
| switch on-resistance, high side | 0.4 mA | 56.4 | 66.3 | 82.2 | Ohm | transistors | CI |
| switch on-resistance, low side | 0.4 mA | 56.0 | 56.0 | 59.2 | Ohm | transistors | CI |
| cold start to VOUT = 1.3 V | ss, 0 C, 0.9 V peak | | 0.516 | | s | transistors | CI |
| cold start to VOUT = 1.3 V | ss, 0 C, 0.8 V peak | | 0.677 | | s | transistors | CI |
| hs_diode core area | COMP_1, its filter and driver, PMOS switch | | 14,960 | | um2 | layout | CI |

The thresholds are read where the switch gate crosses half its swing as the anode-cathode voltage falls at 15 mV/ms, so they hold the comparator's lag at that slope. Each sample is read at two rails, VOUT + 0.3 V and the settled rail 3.5 vdd - 0.65 V, and every value lies inside the specification's window of 0 to 20 mV. The control current is taken at VCTL through an ammeter, and the specification bounds it at typical only (at most 200 nA). At ff the rail sits on the clamp's trip, so the clamp takes the pump's surplus (187 nA at 10 Hz). The pump, bias and ls_diode are not drawn, so no area is given for them. The clamp's 87 MOhm of rhigh alone would take about 0.03 mm2 of strip.

## Behavioural model

model/icerect.va is a Verilog-A model of the whole IP (module icerect_model, the same nine pins), compiled by OpenVAF and loaded by ngspice. It uses no event function. Each active diode is a switch of on-resistance R_on, closed by a comparator whose decision is a smooth step of the lagged anode-cathode voltage about its static threshold.

| Part | Equation | Parameters |
|---|---|---|
| comparator lag | lag dv/dt + v = V_AK | lag_hs, lag_ls |
| decision | d = (1 + tanh((v - threshold) / 0.5 mV)) / 2, threshold = vth while closed and von while open | vth_hs, vth_ls, von_hs, von_ls |
| switch | I = d ready range V_AK / R_on, ready for VCTL above 1.0 V, range (high side only) for VOUT below VCTL | ron_hs, ron_ls |
| control and rail loads | iq from VCTL, iaux from VAUX | iq, iaux |
| clamp | I = iq_clamp + 1 uA exp((VAUX - vtrip_clamp) / vs_clamp) | iq_clamp, vtrip_clamp, vs_clamp |
| pump diodes (four) | drop vd_pump at 1 uA with ideality n_pump, leakage ir_pump at 1 V reverse | vd_pump, n_pump, ir_pump |

On a falling ramp of slope S the model's switch opens at V_AK = vth - S lag, so the lag is counted once. model/characterise.py takes every parameter at the corner being run from short runs of the blocks' transistors, in about 25 s of CPU: one run per comparator at the settled rail (a rising ramp for von, then falling ramps at 15 and 75 mV/ms, whose two readings give the lag and vth), both switches at 0.4 mA, an idle run of the whole IP for iq and iaux, a DC point of one pump diode, and a staircase of set currents into a copy of the clamp. The steady bench runs it at each of its points, and the model_params bench runs it alone at every corner and then the compiled model on the threshold deck's ramp.

| Parameter | tt | ss | ff |
|---|---|---|---|
| ron_hs / ron_ls (Ohm) | 66.27 / 56.01 | 82.19 / 59.15 | 56.40 / 56.26 |
| vth_hs / vth_ls, lag removed (mV) | 9.78 / 9.63 | 8.55 / 8.59 | 11.68 / 11.31 |
| effective threshold at 14.7 mV/ms, hs / ls (mV) | 7.36 / 7.48 | 5.25 / 5.57 | 10.15 / 9.98 |
| von_hs / von_ls (mV) | 32.77 / 32.27 | 30.58 / 29.00 | 36.14 / 37.81 |
| lag_hs / lag_ls (us) | 164.9 / 147.3 | 223.9 / 206.7 | 105.3 / 90.8 |
| iq / iaux (nA) | 109.5 / 0.002 | 73.6 / 0.0001 | 186.9 / 0.12 |
| vd_pump (mV) / n_pump / ir_pump (nA) | 204.8 / 1.086 / 3.44 | 247.3 / 1.088 / 0.88 | 139.9 / 1.061 / 25.96 |
| iq_clamp (nA) / vtrip_clamp (V) / vs_clamp (mV) | 20.82 / 3.172 / 1.53 | 14.02 / 3.139 / 1.95 | 37.18 / 3.220 / 1.21 |
| model's high-side / low-side threshold on the deck ramp (mV) | 7.43 / 7.56 | 5.30 / 5.63 | 10.25 / 10.08 |

The parameters come from the model_params bench in the CI run of dc82bec. The slope is the one seen at the pins, slightly below the 15 mV/ms of the source because the switch current falls across the source resistance. One model run to its steady state takes 0.25 to 1.9 s of CPU (0.76 s on average over the 81 points of the sweeps), and the characterisation 25 to 36 s at a steady point of the CI run, where every core was busy.

The steady bench runs the model to its steady state, starts the transistors from the model's state on the output, pump and rail capacitors, and runs them for ten cycles. The model's PCE lies within 0.05 pp of the transistors' at every steady point of the CI run at 10 Hz and within 0.17 pp at 50 Hz (table above), and within 0.08 pp at 160 kOhm. With the pump and rail precharge moved by +0.2 V and -0.2 V at ff and 1.1 V peak, PCE moved by -0.0004 and +0.022 pp and the highest VAUX by +0.1 and -0.3 mV (run r6), so the measured cycles do not depend on the precharge.

### Sweeps

The model was swept against load at 10 Hz and against frequency at 40 kOhm, at each corner's own peak, at 1.1 V peak and at ss with 70 C (doc/model_sweep.csv), and against temperature at 1.1 V peak and 50 Hz with 40 kOhm and with the output open (doc/model_temperature.csv). Every one of the 81 points settled. No point has a rail above 3.3 V, a reverse share above 1% at 1.1 V peak, or a mean output below 1.55 V at 40 kOhm and its corner's own peak.

| Worst point | Where | Model | Transistors |
|---|---|---|---|
| lowest PCE | ss, 70 C, 1.1 V peak, 10 Hz, 10 kOhm | 91.39% | not run |
| lowest PCE at 40 kOhm | ff, 70 C, 1.1 V peak, 50 Hz | 91.93% | 92.10% |
| highest VAUX | ff, 70 C, 1.1 V peak, 50 Hz, output open | 3.224 V | 3.250 V |
| highest reverse share, high / low side | ss, 0 C, 1.1 V peak, 50 Hz, 40 kOhm | 0.64 / 0.29% | 0.90 / 0.49% |
| a load away from 40 kOhm | tt, 1.0 V peak, 10 Hz, 160 kOhm | 96.04% | 95.96% |

The transistors ran at three of these points (doc/model_check.csv) and at ss, 1.1 V, 50 Hz in CI. The model reads the highest VAUX 27 mV low at the open output. That fits a clamp that answers at once against the transistor clamp's loop with its finite crossover, which no separate run has checked. It reads the reverse share at ss and 50 Hz about a third low. Its comparator is one first-order lag fitted at 15 and 75 mV/ms, and the cause of the gap was not investigated further. PCE peaks between 40 and 80 kOhm. Towards 10 kOhm the larger current raises the switches' conduction loss, and towards 160 kOhm the fixed draw of the control and the clamp, paid through the pump, weighs more against a smaller output. At 70 C the Schottky diodes drop less, so the pump pushes more surplus into the clamp, and that surplus grows with frequency. The clamp takes 1.07 uA at ff and 50 Hz against 0.19 uA at 10 Hz (CI), and PCE at 40 kOhm falls from 95.3% to 92.1% on the transistors.
## Operation outside the steady state

From all nodes at zero, the body diodes of the two switches form a passive doubler and carry the first charge to the output, while the pump charges VAUX from the coil pin. EN holds the PMOS gate at VAUX and the NMOS gate at VSS until READY, so that neither switch can return a capacitor's charge to the coil while its comparator has no bias. READY rises once the bias current passes half its value. In the start at ss, 0 C and 0.9 V peak (CI run of dc82bec) VOUT is 0.32 V after the first cycle, READY rises at 0.22 s with VCTL at 0.69 V, VOUT reaches 1.02 V by the end of the third cycle and passes 1.3 V at 0.516 s. VAUX stays below VOUT through the first five cycles of that start. The start at 0.8 V peak passes 1.3 V at 0.677 s.

The high side pauses while VOUT is above VCTL. COMP_1 reads VOUT only up to about 0.2 V above its supply, so an input-range hold keeps its output low there, the PMOS switch stays open and its body diode conducts, as it does before READY. This happens early in a start, and whenever the output runs ahead of the pump, until the pump has lifted VAUX again. The low side has no such pause.

## Limits of the models

The figures above come from ngspice with the PDK's models. hs_diode is simulated from its extracted layout, and the pump, bias and ls_diode from their schematics with estimated wire loads, because only the hs_diode core is drawn.

- The PMOS switch's body diode conducts during the passive start and in the tail of each turn-off. The PDK's MOS model holds no vertical PNP from the switch's source (p+ in the n-well) into the substrate, so the share of that current that the real device injects into the substrate is not simulated.
- ngspice's devices are silent in transient, so transient noise is not simulated. The thresholds above hold no noise, and no noise figure is given here. Any noise figure for this IP would be an estimate from a .noise analysis and would have to say so.
- The Verilog-A model has no start-up: its comparators decide from the first instant once VCTL passes 1.0 V, and it holds no body diodes. It is run only from a state near the steady state.
- The model's clamp answers at once, while the transistor clamp is a loop with a finite crossover. The model reads the highest VAUX low by up to 27 mV (transistor checks above).
- The model's comparator is one first-order lag fitted on ramps of 15 and 75 mV/ms. Where the anode-cathode voltage falls faster or slower than that, its turn-off point is extrapolated, and its reverse charge at ss and 50 Hz reads about a third lower than the transistors'.
- The model's off-state switch conductance is 1 pS, which sets a floor of about 2e-6 % on its reverse shares.
- The model holds 10 pF from VIN to VSS so that its runs do not stop while both switches are open. The real pin carries far more.

## Typical curves

![One steady cycle at tt: VIN, VMID, VOUT and VAUX, the switch gates, and the switch currents at the VOUT and PGND pins](steady_cycle.png)

One steady cycle at tt, 1.0 V peak, 10 Hz and 40 kOhm, the last of the ten cycles of the transistors (steady bench, CI run of dc82bec).

![PCE of the model against load at 10 Hz and against frequency at 40 kOhm, with the transistor checks](pce_sweep.png)

PCE of the model against load and frequency (make model-sweep, revisions 4d00165 and 55de5df), with the transistors at two of its points (make model-check, revision 9a3e382).

![Highest VAUX of the model against load and against temperature, with the 3.3 V rating](vaux_sweep.png)

Highest VAUX of the model against load at 10 Hz (make model-sweep) and against temperature at 1.1 V peak and 50 Hz (make model-temperature, revision 55de5df), with the transistors at the model's highest point (make model-check, revision 9a3e382). The red line is the 3.3 V rating.

![Turn-off thresholds of 300 mismatch samples at ss and ff](threshold_histogram.png)

Turn-off thresholds of 300 mismatch samples of each comparator at ss and ff, two rails each, on the transistors with the extracted core (make r3, revision 44f937d).

![Cold start at ss, 0 C and 0.9 V peak](cold_start.png)

Cold start from all nodes at zero at ss, 0 C and 0.9 V peak, to the cycle in which VOUT passes 1.3 V (cold_start bench, CI run of dc82bec). READY rises at 0.22 s with VCTL at 0.69 V.

![Layout of the hs_diode core](hs_diode_layout.png)

The hs_diode core as drawn by layout/hs_diode.tcl (14,960 um2), rendered from build/layout/hs_diode.gds of the CI run of dc82bec.

The pictures are drawn by `make plots` (bench/plots.py) from the sweep tables in doc/ and from the run folders named here.

## Runs

| Run | Command | Revision | Gives |
|---|---|---|---|
| CI | `bash .ci/run` on a clean clone with an empty HOME, nothing else running | dc82bec | every row of signoff/icerect.toml and signoff/hs_diode.toml at tt, ss and ff, SIGNOFF PASS for both, 24 min |
| model-sweep | `make model-sweep` | 4d00165 (own peaks), 55de5df (1.1 V and 70 C) | doc/model_sweep.csv |
| model-temperature | `make model-temperature` | 55de5df | doc/model_temperature.csv |
| model-check | `make -j3 model-check` | 9a3e382 | doc/model_check.csv |
| r6 | `make -j3 r6` | 55de5df | the precharge offsets above |
| r3 | `make r3` | 44f937d | the 300-sample thresholds |

The model and its characterisation are the same in all these revisions, and so are the circuits. doc/corners.md holds these records with the others made outside CI.
