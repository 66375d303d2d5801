# Design failures

Each entry gives what went wrong, its cause and the fix.

## pump

- The clamp current could not be read at the pins, because the diode chain and the clamp share VAUX and VSS and their means cancel. The pump bench now runs a follower copy of the pump whose P3 is held at the rail, so its last diode carries nothing and the follower current is the clamp's alone.
- At 50 Hz, 60 cycles left VAUX about 13 mV short of its steady state (1 mV drift per cycle). The pump bench now runs 100 cycles, after which the drift is at most 0.08 mV.
- The seven-PMOS clamp stack (50u/1u each) drew 279 nA at ff, 70 C and 1.1 V peak, because each device's gate voltage falls by about 0.12 V from tt to ff, so the knee falls by about 0.6 V. A clamp with gain would pin the rail lower still at ff.
- In the whole circuit at tt, 1.1 V peak and 50 Hz the rail reached 3.33 V, because the real load (about 160 nA) is lighter than the 250 nA of the pump bench. The clamp devices went to 100u (3.31 V) and then to 150u (3.293 V). The steady run at ff now shows 94.6% PCE with the rail at 2.74 V.

## bias

- READY rose at VCTL of 0.3 to 0.5 V with IB at the fA level. The detector compared a copy of the PMOS bias with the NMOS bias, and the NMOS bias (about 0.5 pF of gates) lagged the ramp. The detector now compares two copies driven by the NMOS bias, and READY's pull-up is fed through a copy of IB.
- READY rose with IB1 at only 0.33 of its final value at VCTL 0.58 V, because the comparator's 2u/4u input diode starves the output mirror there. The detector's PMOS mirror now uses the same 2u/4u diode.
- At ss, 0 C, READY sat at 0.4 to 0.8 of VCTL for VCTL of 0.1 to 0.3 V, because logic at leakage level cannot follow the 5 V/s ramp of the first cycle. A capacitor from VCTL to the idle node, one from READY to VSS, and skewed inverters hold it low.
- The start-up kick reached 123 nA at ff, above the 100 nA start-up load. The start-up device went from 0.5u/4u to 0.3u/8u.
- With its start-up leg cut, the core still started from leakage and supply coupling, because the weak-inversion loop gain at leakage level is about 8, so the planted fault was not caught. A keeper now holds the PMOS bias at VCTL while the detector is low, with a capacitor from VCTL to that node.
- At ff, ngspice stopped with a too-small timestep at the READY edge when VCTL came through 10 kOhm alone. The slow-ramp copy in bias_start now has the board's 470 nF reservoir.

## active diodes

- The threshold depended on the time step: the pin V_AK read at the gate's half swing jumped by the source drop (0.8 mV with 6 Ohm), depending on where time points fell on the fast gate edge. The threshold benches now drive the anode through 1 Ohm and the cathode through 0.5 Ohm, and the reading holds within 0.13 mV for maximum steps of 2 to 8 us.
- threshold_hs found no operating point at ss with the real bias: gmin and source stepping fail in the bias, and the transient fallback stopped on a too-small time step. Every block deck now starts from zero with uic and a ramped rail, so the bias starts as it does in a cold start.
- With V_AK at -20 mV, the first-stage output of COMP_2 rose to its tail and left the INP fingers with 0.01 to 0.06 V across them. A clamp PMOS with its gate at VSS and its well at the tail holds them in saturation (vsd_min 0.23 V at ss).
- A 4:3 ratio in COMP_1 measured 8.3 to 8.9 mV at tt once the lag was counted, and a 7:5 ratio in COMP_2 measured 11.9 mV. The ratios are now 5:7 and 4:3.
- In the whole circuit the high-side switch chattered at each turn-on with a period of about 60 us. At turn-on V_AK collapses to zero while the coil current builds with L/R of about 9 us, and the comparator reacted faster than that. Each comparator output now slews at 5 nA into 0.2 pF (a 10 nA limit on the pull-down, twice the pull-up), so a dip shorter than about 60 us does not reach the driver.
- After each turn-off the coil current charges the small capacitance of VIN, and V_AK rang at about 240 kHz with peaks of +150 mV. The comparator followed the ringing and toggled every 12 us for up to 8 ms per edge, which also made the steady run far too slow. The VIN input of each comparator now goes through a 30 us RC filter (6 MOhm of rhigh and 5 pF of MIM). The cathode side of COMP_1 (VOUT) is stiff and needs none.
- A comparator output left high at power-up took up to 165 us to settle after the bias came up, while READY rose 5 to 30 us after the rail, so both switches turned on briefly with reverse voltage across them. READY now rises on a quarter of IB into 1.35 pF, about 0.3 ms after the bias, and holdoff reads the gates over the whole run from 20 us on.
- With VOUT at VCTL + 0.8 V the PMOS switch could not be held off, because its gate could rise only to VAUX. threshold_hs_range showed it. The last stage of the high-side driver now runs from high_rail, the higher of VAUX and VOUT, taken by a cross-coupled PMOS pair in switch_hs.
- Both switches closed again after each turn-off (6 gate transitions a cycle on the high side and 10 on the low side at tt). After turn-off at about 0.14 mA the open coil shows V_AK = I (R_on + 40 Ohm), about 14 mV, above the 6 to 11 mV turn-off threshold. Each comparator now adds turn-on hysteresis, a unit of the IB mirror (2.5 nA in COMP_1, 5 nA in COMP_2) pushed into the first-stage output while the switch is open, which puts the turn-on threshold at 30 to 41 mV and leaves the turn-off threshold where it was.
- The first cut of that hysteresis was switched by the comparator's own output. The output slews for about 100 us and the driver flips near mid-rail, so the hysteresis was still on when the switch closed. The closed switch pulled V_AK from the 35 mV turn-on level to about 22 mV, below the turn-on level, and the low side toggled ten times at each turn-on (ss). The hysteresis is now switched by the driver's own first inverter (CLOSED, a new port of each switch and comparator), so it follows the switch exactly.
- With the hysteresis switch between its current source and the first-stage output, the switch's gate edge at each turn-on (CLOSED rising in nanoseconds) coupled charge into the stage node, the wrong way for the decision just made, while the driver chain sat at its trip point. In the 50 Hz steady run at tt, 1.1 V this stopped ngspice at almost every high-side turn-on (6 of 12 runs of 0.1 s with maximum steps of 3.5 to 9.5 us). The switch now sits on the supply side of its current source, so its gate edge lands on a node that the current source isolates from the stage, and the same 12 runs all finished.
- holdoff_p missed at -0.114 V at ss. With VAUX and VOUT equal, neither selector of high_rail conducts, and the rail sat 113 mV below them, held up only by the selectors' source junctions against the switch gate's leakage. Selectors of 10u in place of 2u lift it to 40 mV below. After the bench's 10 us rail step with VOUT at 0.3 V, high_rail had first discharged into VOUT and then recovered only through a selector at 0.3 V of gate drive, and the gate sat 98 mV below VOUT. The high-rail capacitor now returns to VAUX in place of VSS, so high_rail is lifted with every rail step, and holdoff_p read +0.235 V at ss and -0.005 V at ff on the schematic. With the board reservoir in the deck and the extracted core it reads +0.036 V at ss and -0.005 V at ff.
- The finished start at ff, 1.1 V peak missed start_fallback (18.3 mV) and start_reverse_hs (10.0%). In the cycle after READY both switches lifted VOUT from 1.13 to 1.90 V while the pump had VAUX at 1.05 V. COMP_1 reads VOUT only up to about VCTL + 0.2 V, so in the next cycle it never closed the switch, the body diode did not conduct at the 0.15 V of V_AK left, and VOUT fell 18.3 mV under the load. The reverse figure of that cycle was the switch's off-state leakage (43 pC, as in every other cycle) over the 0.41 nC that the body diode carried. COMP_1 now holds its output low while VOUT is above VCTL (XM40 to XM44), so the high side stops before VOUT outruns the rail and the output then rises with VAUX. XM40 copies the cascode bias device XM5 with its source on VOUT and works against one sink unit, so the hold trips where VOUT passes VCTL at every corner.
- The first cut of that hold had no hysteresis. Where VOUT and VCTL were equal it sat half on, fought the comparator's 5 nA pull-up at each turn-on, and toggled with it, and the 1.1 V start at tt stopped in ngspice in all four attempts of its sixth cycle. One more sink unit, switched in by the comparator output while it is high, gives the hold hysteresis, about 30 mV by estimate from the doubled sink current (not measured). Four units (about 0.1 V) let VOUT climb to 1.72 V before the hold, and the output then fell 57 mV while VAUX caught up. With one unit both 1.1 V starts meet the start rows on the schematic (fallback 0 mV, reverse 0.015% at ff and 0.024% at tt). The hold costs start time at ss, because COMP_1 there works to higher VOUT than at ff: 0.37 s became 0.52 s at 0.9 V peak and 0.48 s became 0.68 s at 0.8 V peak (limit 1.0 s), on the schematic.
- At a turn-off with 0.3 V of headroom (VAUX = VOUT + 0.3 V, as in the threshold decks' low rail) the last driver stage took the switch gate's charge from the 20u high-rail capacitor alone, because neither selector conducts with so little between the rails. high_rail fell 0.8 V below VAUX, the gate stopped 0.69 V below VIN, and the switch stayed partly on for about 1 us until the selector's source junction had refilled high_rail from VAUX. Two threshold runs stopped in ngspice at that edge ('trouble with node vaux'). XC3 is now 45u x 45u (3 pF), the dip is 0.39 V and the gate reaches VIN - 0.1 V at once. All 90 schematic runs of threshold_hs then finished (3.97 to 12.81 mV), and holdoff_p rose to +0.031 V at ss and +0.014 V at ff.
- holdoff_p read -0.301 V at ff on the extracted core once COMP_1 had its input-range hold. With the rail stepped to 0.6 V and VOUT at 0.3 V, COMP_1's output, high at power-up, was still settling at about 130 us when READY rose, and the enable gate closed the switch for about 10 us. Removing the hold's two sink units on bias_n (XM41, XM44) from the extracted netlist restored +0.30 V, which points at their gate load on bias_n and shows how close the race between READY and the comparator already was (the slower settling itself was not measured). C9 is now 40u x 40u (2.4 pF) in place of 30u x 30u, which holds READY low for longer, and holdoff_p reads -0.011, +0.181 and +0.014 V at ss, tt and ff on the extracted core (`signoff sim signoff/icerect.toml holdoff bias_start --corner ss,tt,ff`). The cold starts at ss took 0.516 s at 0.9 V peak and 0.677 s at 0.8 V peak in the same tree, against 0.52 s and 0.68 s with the smaller capacitor.

## benches

- Long transient runs stop with 'Timestep too small' at a switch edge, most often naming the main diode of a pump Schottky. A 0.1 s run of the steady deck at 50 Hz, tt and 1.1 V peak, repeated at twelve maximum steps from 3.5 to 9.5 us, was the test case, with abstol 1e-11 and vntol 1e-5 already added to the options. Failing runs: 6 of 12 as it stood, 8 of 12 with reltol 1e-3, 7 of 12 with reltol 3e-4, 5 of 12 with trtol 1, 3 of 12 with gmin 1e-11, 4 of 12 with the KLU solver, 2 and 3 of 12 with 0.1 Ohm of series resistance in every board capacitor, 8 of 12 with 1 Ohm, 6 and 7 of 12 with a slower switch-gate pull-down, and 0 of 12 with the hysteresis switch moved to the supply side (above). The options keep abstol 1e-11 and vntol 1e-5. abstol alone let three shorter failing steady runs (tt, ss, ff) finish, and the two loosen the test only for currents below 100 nA and nodes below 0.1 V. ngspice also ran two threads per run by default, which made a failure time irreproducible from one run to the next. Every deck now sets num_threads=1.
- The start rows at 1.1 V peak (start_fallback, start_reverse_hs, start_reverse_ls) had no value, because every start run stopped in ngspice in a pump Schottky before its end. The 2 s run of the first circuit stopped at 0.43 s (tt) and 0.38 s (ff). The deck now runs a cycle at a time and ends three whole cycles after VAUX has risen 0.3 V above VOUT, and it stopped at 0.528 s at tt. With abstol 1e-11 and vntol 1e-5 it stopped at 0.828 s (tt) and 0.718 s (ff), with trapezoidal integration at 0.718 s (tt), and with trtol 10 at 0.928 s (tt). At ff and 0.9 V peak it ran to 1.478 s, and over the 14 cycles up to the stop VOUT rose at every cycle end and the switches carried 0.00035% (high side) and 0.00009% (low side) reverse charge (doc/corners.md). Run a cycle at a time (below), both runs at 1.1 V now reach their end at 1.4 s.
- A steady run of ten cycles stopped at one switch edge or another in more than half of its attempts on the extracted core, so three or four whole attempts could all fail. steady and cold_start now run a cycle at a time. Each cycle starts from every node voltage at the end of the one before, held by .ic through the operating point, except the coil and its pin, which the operating point solves at the cycle boundary where the coil current is near zero. A cycle that stops is run again alone at the next maximum step (10, 7, 5 and 4 us). The first chunked steady run at tt, 1.0 V peak gave 95.99% PCE, 1.850 V and two gate transitions a cycle on each side, with the sixth cycle finished on its second attempt.
- The threshold decks stopped in about 1.5% of their mismatch runs (35 of 2400 in the 300-sample runs), with 'trouble with node vaux' while the rail and READY came up or at the turn-off. VAUX was fed through 10 Ohm alone. Each block deck now holds the board's 470 nF reservoir on VAUX with VCTL taken from it, and twelve of the failing samples rerun with it all finished. On the extracted core the turn-off edge still stopped 6 of 90 samples at a 4 us maximum step, and none of 68 at 2 us, which the threshold decks now use. One COMP_2 sample still stopped at 2 us and finished once the reservoir had 0.1 Ohm of series resistance, as a board capacitor has, which bounds the conductance that the stiff VAUX node adds at the smallest steps. Two samples of threshold_hs on the extracted core (tt 20 at its turn-off, ss 21 at READY) still stopped with 'trouble with node vaux'. Each finished at maximum steps of 1, 1.5 and 3 us, with 0.5 Ohm in the reservoir and with trtol 3, so the stop moved with any change. The threshold decks now take the tolerances of steady's decks (abstol 1e-11, vntol 1e-5), with which both finished. On the circuit with COMP_1's input-range hold, two other samples at tt stopped at the turn-off edge on the schematic, which the larger high-rail capacitor (active diodes, above) cured on the schematic. On the extracted core one of 90 runs still stopped at the turn-off (ff sample 10), and at a 1 us maximum step another one did (ff sample 1), so the stop moves with the step and no single step clears every sample. threshold_hs and threshold_ls are now run by bench/threshold.py, which runs the deck again at 1.5 us and then 1 us when ngspice stops, and prints the attempt and the step that gave its values. The stopped attempts keep their logs.

- xschem exits with status 10 when its netlister finds a problem, such as a port label that nothing connects to, while still writing a netlist. The Makefile lets that status fail the build.
- The operating point of the whole IP fails gmin and source stepping, and ngspice's transient fallback then drops the .ic values, so the first steady runs started from an output of 0.4 V in place of 1.85 V. steady now reads the IP's node voltages at the end of an idle run and gives them as .nodeset, after which the operating point converges with the precharge held, and it fails if the fallback is ever taken.
- Long runs stopped with a too-small time step inside the kit's Schottky model (most often the main diode of the pump's first stage), at all corners and at times that moved with every change of option. A 1 fF shunt on every node (cshunt), a larger iteration limit, a looser charge tolerance with a larger truncation factor, a larger gmin, backward Euler and a lower reltol were tried on the same runs: none removed it, and the loose charge tolerance made the threshold decks fail in turn, so only cshunt was kept. The first circuit's steady run used a maximum step of 10 us (5 us and 10 us passed an ff run that failed at 20 and 50 us), with two more whole-run attempts at 7 and 5 us. steady and cold_start now start at 10 us and retry a stopped cycle alone at 7, 5 and 4 us (below).
- A starved gate driver (about 1 uA into 3 pF) was tried on both switches to slow the edges at which the coil current commutates into the pump diodes. It did not remove the time-step failures, and at a 0.6 to 1.0 V rail it could not lift the PMOS gate against a half-on pull-down, so holdoff failed by 0.9 V. The high side is back on its strong driver. The low side keeps the slower driver, whose hold-off (gate near VSS) is unaffected.
- Single mismatch samples of threshold_hs stopped with a too-small time step while VOUT and VAUX ramped up together. The decks now bring VOUT up after the rail, as in a start, and use a maximum step of 4 us.
- With the 2.4 pF READY capacitor, ron read 1065 Ohm for the high side at ss, 0 C and 1.1 V peak (crossing ss_high), because it averaged V_AK from 1.2 to 1.5 ms and READY had not yet risen, so both switches were still off. At ff, 70 C, 0.9 V peak with bcs passives the READY edge stopped ngspice at 0.435 ms. The deck now runs to 3 ms at a 2 us maximum step and reads from 2.7 ms, and gave 50.7 to 82.2 Ohm at ss, tt, ff and the four crossings.
- The amplitude step at ss on the extracted core stopped in ngspice at 10 us and 7 us, and at 5 us its operating point fell back to a transient one, so the fourth attempt started from the idle state with uic. That run wrote its first point at 10 ns, and the bench refused to read the first cycle from zero. The first cycle is now read from the first point of the run.

