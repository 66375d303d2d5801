# Design failures

Each entry gives what went wrong, its cause and the fix.

## pump

- The clamp current could not be read at the pins, because the diode chain and the clamp share VAUX and VSS and their means cancel. The pump bench now runs a follower copy of the pump whose P3 is held at the rail, so its last diode carries nothing and the follower current is the clamp's alone.
- At 50 Hz, 60 cycles left VAUX about 13 mV short of its steady state (1 mV drift per cycle). The pump bench now runs 100 cycles, after which the drift is at most 0.08 mV.
- The seven-PMOS clamp stack draws 279 nA at ff, 70 C and 1.1 V peak, because each device's gate voltage falls by about 0.12 V from tt to ff, so the knee falls by about 0.6 V. It is kept for now, since a clamp with gain would pin the rail lower at ff. This costs about 1% of PCE at ff.

## bias

- READY rose at VCTL of 0.3 to 0.5 V with IB at the fA level. The detector compared a copy of the PMOS bias with the NMOS bias, and the NMOS bias (about 0.5 pF of gates) lagged the ramp. The detector now compares two copies driven by the NMOS bias, and READY's pull-up is fed through a copy of IB.
- READY rose with IB1 at only 0.33 of its final value at VCTL 0.58 V, because the comparator's 2u/4u input diode starves the output mirror there. The detector's PMOS mirror now uses the same 2u/4u diode.
- At ss, 0 C, READY sat at 0.4 to 0.8 of VCTL for VCTL of 0.1 to 0.3 V, because logic at leakage level cannot follow the 5 V/s ramp of the first cycle. A capacitor from VCTL to the idle node, one from READY to VSS, and skewed inverters hold it low.
- The start-up kick reached 123 nA at ff, above the 100 nA start-up load. The start-up device went from 0.5u/4u to 0.3u/8u.
- With its start-up leg cut, the core still started from leakage and supply coupling, because the weak-inversion loop gain at leakage level is about 8, so the planted fault was not caught. A keeper now holds the PMOS bias at VCTL while the detector is low, with a capacitor from VCTL to that node.
- At ff, ngspice stopped with a too-small timestep at the READY edge when VCTL came through 10 kOhm alone. The slow-ramp copy in bias_start now has the board's 470 nF reservoir.
