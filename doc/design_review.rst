Design review
=============

The plan was broken by hand arithmetic before any circuit existed. Each finding below names the case that
failed, how much it matters, what the design does about it, and the bench or run that shows the fix. A finding
whose run has not been made says so.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - Tag
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Cold start at ss, 0 C, 0.9 V peak. The body diodes lift VOUT to only 0.2 to 0.3 V, the pump needs about
       seven cycles to reach 1.3 V, and a high side that waits for VAUX at VOUT + 0.5 V passes 1.3 V only
       after about 1.3 s.
     - blocks the cold-start row
     - The start is budgeted in cycles (pump 7, low side 1, high side 1). The bias, READY and COMP_2 work from
       VCTL = 1.0 V. COMP_1 is folded, so it works with its input up to VCTL + 0.2 V. The pump diodes are four
       units each.
     - ``cold_start`` prints VOUT and VAUX at every cycle end, the rail at which each switch first turns on,
       and t_start_s. It runs up to 2 s and stops at the 1.3 V crossing. The ff, 70 C run at 0.9 V has not
       been made.
   * - R2
     - Start with VAUX between 0.4 and 1.4 V. The drivers reach full levels before the comparators have any
       bias, so a PMOS gate left low or an NMOS gate left high discharges a capacitor into the coil.
     - costs margin, can block the start
     - READY rises once the bias current passes half its value, and EN holds both switches off until then.
       A comparator with no bias current gives a low output.
     - ``holdoff`` (rows holdoff_p and holdoff_n at ss and ff) forces both comparator outputs on by .ic and
       also runs with IB open, over VOUT 0 to 1.2 V and VCTL 0.6 to 2.2 V. holdoff_n is met. holdoff_p misses
       at -0.114 V (ss, VOUT = VCTL = 0.6 V, just after a 10 us rail step) and is listed. ``cold_start`` prints
       the reverse charge of each switch during the start.
   * - R3
     - Threshold rows at ss, 0 C with 30 samples. A budget of 10 mV centre, 4 mV shift, 2 mV lag and 2 mV
       sigma leaves 2 sigma, so a sample below zero has even odds.
     - blocks the threshold rows
     - The measured threshold, lag included, is budgeted at a 10 mV centre, 3 mV systematic shift and 1.5 mV
       sigma at every corner.
     - threshold_hs and threshold_ls with 30 samples at tt, ss and ff in CI. The 300-sample runs at ss and
       ff have not been made.
   * - R4
     - COMP_2 at turn-off with its inputs at 0 and -10 mV. A PMOS pair with its well at its sources, on an
       NMOS mirror, gets almost no V_SD at a ground-level input and falls into triode.
     - blocks threshold_ls
     - The COMP_2 pair sits in an n-well tied to VCTL, and the body effect gives it about 0.4 V of V_SD.
     - ``comp_p_op`` prints the least V_SD of the pair at INN of -50, -10 and +20 mV (row comp_p_vsd, at
       least 0.15 V at ss and ff), then threshold_ls with samples.
   * - R5
     - steady at ss, 0 C, 0.9 V. The pump droops by 0.17 V and VAUX sits only 0.4 V above VOUT. An amplitude
       step to 1.1 V lifts VOUT within a cycle while VAUX lags.
     - costs margin on the high side
     - Four-unit Schottky diodes and a headroom budget of 0.3 V. COMP_1's folded input removes the
       dependence on the rail.
     - ``steady`` prints mean VAUX and VOUT (row vaux_headroom, at least 0.3 V at every corner). The
       amplitude step at ss has not been run.
   * - R6
     - Any steady run. The pump's slowest mode keeps 35 to 43% of a VAUX precharge error through the
       measured cycles, and vaux_max_v reads 20 to 40 mV off near the 3.3 V limit.
     - costs margin on aux_max
     - ``steady`` runs the Verilog-A model, whose pump has its own diodes and clamp, to its steady state and
       precharges P1, P2, P3 and VAUX from it, counts the energy change of every external capacitor in PCE,
       and prints the VAUX drift over the measured cycles.
     - Row vaux_drift (at most 10 mV, 0.03 to 0.99 mV in CI). ``make -j3 r6`` moves the pump precharge by
       +0.2 V and -0.2 V at ff, 1.1 V: PCE moves by at most 0.022 pp and the highest VAUX by at most 0.3 mV
       (doc/corners.md).
   * - R7
     - bias_start with the reference copy started by .ic on the same ramping supply. A bias whose start-up
       leg never injects gives leakage over leakage, a ratio near 1, and passes.
     - voids the start-up evidence
     - The reference copy has its own supply at the final VCTL. The device under test sees the pump's ramp
       and a fast edge. The ratio is not printed when the reference current is below half its hand value.
     - ``bias_start`` at tt, ss and ff on both ramps, and the planted fault
       tests/faults/bias_no_startup.patch, which disconnects the start-up leg and must fail the row.
   * - R8
     - Each turn-off at tt. The switch opens at about 130 uA, the open-circuit V_AK then exceeds the
       threshold and the switch closes again, so the loop chatters for 0.2 to 0.7 ms.
     - minor
     - The chatter is paid for from the drivers' share of the loss budget. It moves no reverse charge.
     - ``steady`` prints the gate transitions of each switch per cycle at every corner.
   * - R9
     - PCE at tt with 100 Ohm switches. The conduction loss is 4.6%, above its 4% budget.
     - minor
     - R_on is held to 50 to 80 Ohm at typical and 50 to 100 Ohm at ss and ff.
     - ``ron`` prints R_on of each switch at 0.4 mA (rows ron_hs, ron_ls, ron_hs_tt, ron_ls_tt), and
       ``steady`` prints PCE.
   * - R10
     - The analog configuration of the drawn core holds threshold_hs, whose bench also holds the bias, which
       is never drawn, so it reports a missing layout for ever.
     - blocks the analog configuration
     - The threshold decks include the bias netlist as a plain subcircuit, which icerect.toml replaces by
       its listed cell, and the analog configuration will list hs_diode alone.
     - ``signoff run signoff/hs_diode.toml`` once the core is drawn (not built yet).

Second review
-------------

A second reading of the plan found three more cases. Each was run on the schematic at the corner that shows it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - Tag
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - Cold start at 1.1 V peak. After READY the low and high sides lift VOUT to about 1.9 V within a cycle,
       while the pump has brought VAUX only to about 1.0 V. The PMOS switch, whose gate could rise only to
       VAUX, then conducted backwards from VOUT into the coil. The run at tt, 1.1 V showed VOUT at 1.85 V,
       VAUX at 1.03 V and 0.25 mA flowing back through the high side.
     - blocks the start at high amplitude
     - The high-side driver's last stage now runs from the higher of VAUX and VOUT (a cross-coupled pair in
       switch_hs), so the gate can always reach VOUT and hold the switch off.
     - ``cold_start`` with settle=1 at tt and ff, 1.1 V (rows start_fallback, start_reverse_hs,
       start_reverse_ls). These runs stop in ngspice before their end (tt at 0.43 s, ff at 0.38 s), so the
       rows are listed. Over the four cycles that ran at tt, VOUT reached 2.04 V with VAUX at 1.56 V, the
       output never fell back, and the high side carried 0.00004% reverse charge after READY.
   * - S2
     - The clamp is exercised only at 10 Hz, where the loaded rail stays below 3.3 V without it. At 50 Hz the
       pump droops five times less, and without the clamp the rail reached 3.45 V at ff, 1.1 V.
     - device rating
     - The clamp is a stack of seven diode-connected PMOS from VAUX to VSS. The 50 Hz runs gave 3.33 V
       and then 3.31 V at tt, 1.1 V, where the load is lightest, so each clamp device went from 50u to
       100u and then to 150u wide.
     - ``steady`` runs a second time at 50 Hz wherever the peak is 1.1 V and reports the higher maximum as
       vaux_max_v (row aux_max): 3.293 V at tt, 3.242 V at ss and 3.120 V at ff.
   * - S3
     - The threshold benches held VCTL at VOUT + 0.3 V, up to 0.9 V below the real rail, so a sample whose
       threshold moves with VCTL could pass the bench and miss in the circuit.
     - costs margin on the threshold rows
     - Both threshold decks run each sample at two rails, VOUT + 0.3 V and the settled rail of the steady
       run, and every value is judged.
     - threshold_hs and threshold_ls, 30 samples at tt, ss and ff.

Review of the first circuit
---------------------------

The first whole circuit was read as netlists and waveforms and run again on a clean clone. The cases below
needed a change to the circuit or a bench, and each is shown by the run named beside it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - Tag
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - ``steady`` at tt: the high-side gate toggled 6 times a cycle and the low side 10. After turn-off at
       about 0.14 mA the open coil shows about 14 mV of V_AK, above the turn-off threshold, and each re-close
       started with a reverse spike of about 0.1 mA.
     - minor for PCE, costs CPU time
     - Turn-on hysteresis in each comparator: one or two units of the IB mirror are pushed into the first
       stage while the switch is open, which moves the turn-on threshold to 30 to 41 mV and leaves the
       turn-off threshold in place. The hysteresis is switched by the driver's first inverter (port CLOSED),
       because a version switched by the slewing comparator output was still on when the switch closed and
       made the low side chatter at turn-on. The switch sits on the supply side of its current source, since
       on the stage side its gate edge kicked the stage against each decision.
     - Rows chatter_hs and chatter_ls (at most 2.5 transitions a cycle, 2 for one closing and one opening)
       at every corner in ``steady``.
   * - C2
     - comp_n.sch and switch_hs.sch were grids of devices joined by net labels, with no wires.
     - hinders review and layout
     - Both are redrawn by hand with supplies at top and bottom and signal from left to right. bias.sch,
       comp_p.sch, pump.sch and switch_ls.sch followed in the same way, and the bias start-up fault was
       remade against the new bias.sch.
     - The sorted netlists before and after each redraw, compared once and found equal device for device.
   * - C3
     - ``steady``'s idle-load run wrote every node of a 20 ms run (35 MB a corner) to read one point.
     - minor
     - The run resamples its nodes at 10 ms with linearize and writes three rows.
     - ``steady`` at any corner. The currents agreed to the printed digit and the final node voltages within
       0.1 mV with the old run at ss.
   * - C6
     - ``holdoff`` at ss, VOUT = VCTL = 0.6 V: with VAUX and VOUT equal neither selector of high_rail
       conducts, high_rail sat 113 mV below both, and the PMOS gate followed it (row holdoff_p, -0.114 V).
       With VOUT at 0.3 V, high_rail first discharged into VOUT during the 10 us rail step and came back
       only through a selector with 0.3 V of gate drive, so the gate sat 98 mV below VOUT.
     - blocks holdoff_p
     - The selectors are 10u wide in place of 2u, so their source junctions hold high_rail within 40 mV of
       equal rails against the switch gate's leakage, and the high-rail capacitor returns to VAUX in place of
       VSS, so high_rail is lifted with every rail step.
     - Row holdoff_p at ss and ff.
   * - C7
     - ``cold_start`` with settle=1 at 1.1 V ran to 2 s only to cover the phase after READY, and stopped in
       ngspice at 0.43 s (tt) and 0.38 s (ff).
     - blocks the start rows
     - ``cold_start`` is a command bench that runs a cycle at a time, each cycle from the node voltages at
       the end of the one before, and runs a stopped cycle again alone at another maximum step. With settle=1
       it ends three whole cycles after VAUX has risen 0.3 V above VOUT after READY, prints that time
       (t_headroom_s), and fails if the run ends with VAUX within 0.3 V of VOUT. ``steady`` runs the same
       way.
     - Rows start_fallback, start_reverse_hs and start_reverse_ls at tt and ff, each run to its end. The ff
       misses that these runs then showed are C9.
   * - C8
     - 300-sample runs of threshold_hs and threshold_ls at ss and ff: 35 of 2400 rail cases stopped in ngspice
       with 'trouble with node vaux', while the rail and READY came up or at the turn-off, so no 300-sample
       row could be measured. VAUX and VCTL were fed from an ideal ramp through 10 Ohm each.
     - blocks the threshold rows
     - Each block deck holds the board's 470 nF reservoir on VAUX and takes VCTL from it through 10 Ohm, as
       the board does.
     - threshold_hs and threshold_ls, 30 samples at tt, ss and ff. Twelve of the stopped samples finished
       with the reservoir. On the extracted core single samples still stopped at the turn-off, a different
       one at each maximum step, so bench/threshold.py runs a stopped deck again at 1.5 us and then 1 us and
       prints the step it used. The 300-sample runs of revision 54ae89d gave all 2400 values, 20 of them at
       1.5 us (doc/corners.md).
   * - C9
     - ``cold_start`` with settle=1 at ff, 1.1 V peak: in the cycle after READY both switches lifted VOUT to
       1.90 V while VAUX stood at 1.05 V. COMP_1 reads VOUT only up to about VCTL + 0.2 V, so in the next
       cycle it never closed the switch, the body diode did not conduct, and VOUT fell 18.3 mV under the
       load. The same cycle's off-state leakage over its tiny forward charge read 10% reverse.
     - misses start_fallback and start_reverse_hs
     - COMP_1 holds its output low while VOUT is above VCTL: XM40, a copy of the cascode bias device with its
       source on VOUT, against one sink unit, with one more unit switched in while the output is high for
       about 30 mV of hysteresis. The switch's body diode conducts meanwhile, as before READY.
     - Rows start_fallback and start_reverse_hs at tt and ff; cold_start and cold_start_stretch at ss, which
       the hold slows (0.52 s and 0.68 s on the schematic, limit 1.0 s).
   * - C10
     - ``threshold_hs`` low rail (VAUX = VOUT + 0.3 V): at each turn-off the last driver stage charged the
       switch gate from the 20u high-rail capacitor alone, since neither selector conducts with so little
       between the rails. high_rail fell 0.8 V, the switch stayed partly on for about 1 us, and two
       mismatch runs stopped in ngspice at that edge.
     - costs reverse charge at low headroom, blocks threshold_hs
     - The high-rail capacitor is 45u x 45u (3 pF), several times the switch gate, so high_rail falls
       0.39 V and the gate reaches VIN - 0.1 V at once.
     - threshold_hs, 30 samples at tt, ss and ff on the extracted core; holdoff_p at ss and ff.
   * - C11
     - ``holdoff`` at ff on the extracted core, rail stepped to 0.6 V with VOUT at 0.3 V: once COMP_1 had its
       input-range hold, READY rose at about 130 us while the comparator output, high at power-up, was still
       settling, and the switch closed for about 10 us (row holdoff_p, -0.301 V).
     - blocks holdoff_p
     - The READY capacitor C9 is 40u x 40u (2.4 pF) in place of 30u x 30u, so READY rises later. At ss,
       0 C it then rises after 1.2 ms, so ``ron`` reads the switches from 2.7 ms in place of 1.2 ms.
     - Row holdoff_p at ss and ff; ron at every corner and at the four crossings; cold_start at ss
       (0.516 s and 0.677 s at 0.9 V and 0.8 V peak).

Review of the drawn core
------------------------

Revision d91068d, with hs_diode drawn and signed off, was run again on a clean clone and then at points of the
specification's ranges that the three corners do not pair. The cases below needed a change to the circuit or a
bench, and each is shown by the run named beside it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - Tag
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - D1
     - ``steady`` with slow transistors at 70 C, 1.1 V peak, 50 Hz: VAUX reached 3.339 V. With the output
       open at 1.1 V peak and 50 Hz it reached 3.363 V at tt and 3.401 V at ss, 70 C. The seven diode-connected
       PMOS of the clamp have a soft knee that moves with process and temperature (7 nA to 1.96 uA at 3.2 V).
     - device rating, misses the rail row over the specified range
     - A shunt clamp with gain (clamp.sch): a PTAT core on vertical PNPs sets a bandgap reference, a divider
       of five identical PMOS in their own wells compares 2/5 of VAUX with it, and an amplifier drives an
       NMOS shunt to VSS. Its own current is 14 to 37 nA below the trip, and it sinks over 4 uA at 3.3 V.
       The trip spreads by 15 mV (1 sigma) under mismatch.
     - Locked row aux_max_hot; own rows aux_max_open and aux_max_open_hot (open output, 1.1 V, 50 Hz),
       clamp_idle (current at each corner's operating point), clamp_trip, clamp_sink, clamp_quiescent,
       clamp_stability (phase margin with the 470 nF reservoir), clamp_start_low and clamp_start_high (no
       latch). ``make clamp`` records the rail at tt, ss and ff at 0 and 70 C with 40 kOhm and open.
   * - D2
     - ``steady`` at ss, 1.1 V peak, 50 Hz: 0.95% reverse charge on the high side and 0.52% on the low
       side, unread by any row. The high-side switch opened 138 us after V_AK crossed zero.
     - margin on reverse blocking at the top of the band
     - None yet for the lag. The 50 Hz run's reverse shares are printed and held.
     - Own rows reverse_hs_50hz and reverse_ls_50hz (at most 1% at 1.1 V peak, every corner) and the same
       pair at ss and 70 C.
   * - D3
     - ``bias_start`` with the start-up leg cut: the reference copy shares the fault and rests at zero, so
       the fault was caught only because no ratio was printed.
     - voids the start-up evidence
     - A 100 nA pulse into the reference copy's nbias, ending 1.5 s before any reading, starts it without
       its own start-up leg. The design is unchanged.
     - The planted fault bias_no_startup fails bias_start by its figure (0.00047 at tt).
   * - D4
     - ``holdoff`` read the gates from 20 us to 2 ms and never checked that READY rose inside that window.
     - voids the race evidence of C11
     - The deck prints READY's edge in each run. At rails of 1.0 V and above it withholds both gate figures
       when READY did not rise inside the window. At 0.6 V it prints whether READY rose and keeps the gate
       readings.
     - Rows holdoff_p and holdoff_n at ss and ff.
   * - D5
     - A start at ss, 0.9 V into 20 kOhm: in the cycle after READY the input-range hold kept the high side
       open, the cycle's forward charge was near zero, and the per-cycle reverse share read 2.55e9%.
     - the start rows were undefined in such a cycle
     - A cycle counts as closed when the switch gate passes half the rail. Open cycles are counted, and
       their reverse charge is set against the mean forward charge of the closed cycles. The high side
       pauses while VOUT is above VCTL by design.
     - Own rows start_reverse_idle_hs and start_reverse_idle_ls (at most 1%); ``make start-heavy`` records
       the start at ss, 0.9 V and 20 kOhm.
   * - D6
     - The pending rows ci_time and steady_cpu were measured while a record run held a core.
     - pending list not true
     - CI and the steady run are timed on an otherwise idle machine. On revision eb559e9, ``bash .ci/run``
       on a clean clone took 24 min 13 s, and the ten cycles of steady at tt took 321 s of CPU.
     - ci_time is removed from signoff/pending; steady_cpu stays there with the new figure.
