v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1300 -560 0 1 {name=p0 lab=VAUX}
C {iopin.sym} -1300 200 0 1 {name=p1 lab=VSS}
C {ipin.sym} -1300 -200 0 0 {name=p2 lab=IN}
C {ipin.sym} -1300 0 0 0 {name=p3 lab=EN}
C {iopin.sym} 1100 -40 0 0 {name=p4 lab=VIN}
C {iopin.sym} 1100 -240 0 0 {name=p5 lab=VOUT}
C {opin.sym} 1100 80 0 0 {name=p90 lab=CLOSED}
N -1300 -560 -860 -560 {}
N -860 -560 -640 -560 {}
N -640 -560 -340 -560 {}
N -340 -560 400 -560 {}
N 400 -560 620 -560 {}
N -1300 200 -1100 200 {}
N -1100 200 -710 200 {}
N -710 200 -340 200 {}
N -340 200 60 200 {}
N 60 200 240 200 {}
N 60 -400 300 -400 {}
N 300 -400 400 -400 {}
N 400 -400 620 -400 {}
N 620 -400 820 -400 {}
C {lab_wire.sym} 300 -400 0 0 {name=p6 lab=high_rail}
N -1300 -200 -1100 -200 {}
N -1100 -200 -940 -200 {}
N -900 -320 -940 -320 {}
N -940 -320 -940 -200 {}
N -940 -200 -940 -100 {}
N -940 -100 -750 -100 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -880 -320 0 0 {name=M1 l=5u w=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N -860 -320 -860 -350 {}
N -860 -350 -860 -560 {}
N -860 -290 -860 -250 {}
T {small and long: nA crowbar on the slow input} -1140 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -620 -320 0 1 {name=M2 l=5u w=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N -640 -320 -640 -350 {}
N -640 -350 -640 -560 {}
N -640 -290 -640 -250 {}
C {lab_pin.sym} -600 -320 0 1 {name=p7 lab=EN}
T {small and long} -600 -290 0 0 0.2 0.2 {}
N -860 -250 -710 -250 {}
N -710 -250 -640 -250 {}
N -640 -250 -460 -250 {}
N -460 -250 -420 -250 {}
N -710 -250 -710 -130 {}
C {lab_wire.sym} -460 -250 0 0 {name=p8 lab=enable_n}
C {sg13g2_pr/sg13_hv_nmos.sym} -730 -100 0 0 {name=M3 l=5u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -710 -100 -650 -100 {}
C {lab_pin.sym} -650 -100 0 1 {name=p9 lab=VSS}
N -710 -70 -710 -20 {}
N -710 -20 -710 30 {}
C {lab_pin.sym} -710 -20 0 0 {name=p10 lab=stack}
T {small and long} -695 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -690 60 0 1 {name=M4 l=5u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -710 60 -710 90 {}
N -710 90 -710 200 {}
C {lab_pin.sym} -670 60 0 1 {name=p11 lab=EN}
T {small and long} -660 95 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -360 -320 0 0 {name=M6 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N -340 -320 -340 -350 {}
N -340 -350 -340 -560 {}
N -340 -290 -340 -130 {}
N -340 -130 -340 30 {}
T {taper stage} -330 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -360 60 0 0 {name=M5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -340 60 -340 90 {}
N -340 90 -340 200 {}
T {taper stage} -330 100 0 0 0.2 0.2 {}
N -380 -320 -420 -320 {}
N -420 -320 -420 -250 {}
N -420 -250 -420 60 {}
N -420 60 -380 60 {}
N -340 -130 -180 -130 {}
N -180 -130 -20 -130 {}
C {lab_wire.sym} -180 -130 0 0 {name=p12 lab=CLOSED}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 -320 0 0 {name=M8 l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 60 -320 60 -350 {}
N 60 -350 60 -400 {}
N 60 -290 60 -130 {}
N 60 -130 60 30 {}
T {drives the switch gate in ns, from the higher of VAUX and VOUT} 80 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 60 0 0 {name=M7 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 60 60 60 90 {}
N 60 90 60 200 {}
T {drives the switch gate in ns} 80 100 0 0 0.2 0.2 {}
N 20 -320 -20 -320 {}
N -20 -320 -20 -130 {}
N -20 -130 -20 60 {}
N -20 60 20 60 {}
N 60 -130 240 -130 {}
N 240 -130 360 -130 {}
N 360 -130 420 -130 {}
C {lab_wire.sym} 360 -130 0 0 {name=p13 lab=gate}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 -130 2 1 {name=M20 l=0.45u w=130u ng=13 m=1 model=sg13_hv_pmos spiceprefix=X}
N 460 -130 460 -160 {}
N 460 -160 460 -240 {}
N 460 -240 980 -240 {}
N 980 -240 1100 -240 {}
N 980 -240 980 -540 {}
N 980 -540 820 -540 {}
N 460 -100 460 -40 {}
N 460 -40 1100 -40 {}
T {130 um: 66 ohm at 1.85 v vsg, 56 to 82 over corners} 480 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 -480 2 0 {name=C3 model=cap_cmim w=45e-6 l=45e-6 m=1 spiceprefix=X}
N 400 -510 400 -560 {}
N 400 -450 400 -400 {}
T {to vaux: high_rail holds and follows a rail step while both selectors are off. 3 pF, several times the switch gate, so a turn-off at 0.3 v of headroom leaves high_rail 0.4 v down, not 0.8 v} -90 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 -460 0 1 {name=M21 l=0.45u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 620 -490 620 -540 {}
N 620 -540 620 -560 {}
N 620 -460 620 -430 {}
N 620 -430 620 -400 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -460 0 0 {name=M22 l=0.45u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 820 -490 820 -520 {}
N 820 -520 820 -540 {}
N 820 -460 820 -430 {}
N 820 -430 820 -400 {}
N 660 -460 690 -460 {}
N 690 -460 690 -520 {}
N 690 -520 820 -520 {}
N 780 -460 750 -460 {}
N 750 -460 750 -540 {}
N 750 -540 620 -540 {}
T {cross-coupled pair: high_rail follows the higher of VAUX and VOUT, so the switch is held off while VOUT runs ahead of the pump in a start. 10u: the source junctions feed the switch gate leakage with the rails equal} -200 -610 0 0 0.2 0.2 {}
