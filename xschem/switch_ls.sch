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
C {iopin.sym} 1400 -240 0 0 {name=p4 lab=VIN}
C {iopin.sym} 1400 -40 0 0 {name=p5 lab=PGND}
C {opin.sym} 1400 80 0 0 {name=p90 lab=CLOSED}
N -1300 -560 -860 -560 {}
N -860 -560 -640 -560 {}
N -640 -560 -340 -560 {}
N -340 -560 60 -560 {}
N 60 -560 420 -560 {}
N -1300 200 -1100 200 {}
N -1100 200 -710 200 {}
N -710 200 -340 200 {}
N -340 200 60 200 {}
N 60 200 420 200 {}
N 420 200 660 200 {}
N 660 200 840 200 {}
N -1300 -200 -1100 -200 {}
N -1100 -200 -940 -200 {}
C {sg13g2_pr/cap_cpara.sym} -1100 -170 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
N -1100 -140 -1100 200 {}
T {wire load} -1085 -130 0 0 0.2 0.2 {}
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
C {lab_pin.sym} -600 -320 0 1 {name=p11 lab=EN}
T {small and long} -600 -290 0 0 0.2 0.2 {}
N -860 -250 -710 -250 {}
N -710 -250 -640 -250 {}
N -640 -250 -460 -250 {}
N -460 -250 -420 -250 {}
N -710 -250 -710 -130 {}
C {lab_wire.sym} -460 -250 0 0 {name=p8 lab=enable_n}
C {sg13g2_pr/sg13_hv_nmos.sym} -730 -100 0 0 {name=M3 l=5u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -710 -100 -650 -100 {}
C {lab_pin.sym} -650 -100 0 1 {name=p17 lab=VSS}
N -710 -70 -710 -20 {}
N -710 -20 -710 30 {}
C {lab_pin.sym} -710 -20 0 0 {name=p16 lab=stack}
T {small and long} -695 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -690 60 0 1 {name=M4 l=5u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -710 60 -710 90 {}
N -710 90 -710 200 {}
C {lab_pin.sym} -670 60 0 1 {name=p19 lab=EN}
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
C {lab_wire.sym} -180 -130 0 0 {name=p22 lab=CLOSED}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 -320 0 0 {name=M8 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 60 -320 60 -350 {}
N 60 -350 60 -560 {}
N 60 -290 60 -130 {}
N 60 -130 60 30 {}
T {taper stage} 80 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 60 0 0 {name=M7 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 60 60 60 90 {}
N 60 90 60 200 {}
T {taper stage} 80 100 0 0 0.2 0.2 {}
N 20 -320 -20 -320 {}
N -20 -320 -20 -130 {}
N -20 -130 -20 60 {}
N -20 60 20 60 {}
N 60 -130 200 -130 {}
N 200 -130 340 -130 {}
C {lab_wire.sym} 200 -130 0 0 {name=p30 lab=drive2}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -320 0 0 {name=M10 l=10u w=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 420 -320 420 -350 {}
N 420 -350 420 -560 {}
N 420 -290 420 -130 {}
N 420 -130 420 30 {}
T {starved, with the gate cap: about 1 uA into 3 pF} 440 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 60 0 0 {name=M9 l=20u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 420 60 420 90 {}
N 420 90 420 200 {}
T {starved: gate edges of a few us} 440 100 0 0 0.2 0.2 {}
N 380 -320 340 -320 {}
N 340 -320 340 -130 {}
N 340 -130 340 60 {}
N 340 60 380 60 {}
N 420 -130 540 -130 {}
N 540 -130 660 -130 {}
N 660 -130 840 -130 {}
N 840 -130 980 -130 {}
C {lab_wire.sym} 540 -130 0 0 {name=p38 lab=gate}
C {sg13g2_pr/cap_cpara.sym} 660 -100 0 0 {name=C1 model=cparasitic C=20f spiceprefix=X}
N 660 -70 660 200 {}
T {wire load} 675 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 -100 0 0 {name=C3 model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
N 840 -70 840 200 {}
T {sets the gate edge with the starved inverter} 855 -15 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -130 0 0 {name=M20 l=0.45u w=27u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1020 -160 1020 -240 {}
N 1020 -240 1400 -240 {}
N 1020 -100 1020 -40 {}
N 1020 -40 1400 -40 {}
N 1020 -130 1110 -130 {}
C {lab_pin.sym} 1110 -130 0 1 {name=p49 lab=VSS}
T {27 um: 64 ohm at 2.4 v vgs, 62 to 72 over corners} 1040 -220 0 0 0.2 0.2 {}
