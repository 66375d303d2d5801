v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p0 lab=VAUX}
C {iopin.sym} -400 -370 0 0 {name=p1 lab=VSS}
C {ipin.sym} -400 -340 0 0 {name=p2 lab=IN}
C {ipin.sym} -400 -310 0 0 {name=p3 lab=EN}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=VIN}
C {iopin.sym} -400 -250 0 0 {name=p5 lab=PGND}
C {opin.sym} -400 -220 0 0 {name=p90 lab=CLOSED}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1 l=5u w=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=p6 lab=VAUX}
C {lab_pin.sym} -20 0 0 0 {name=p7 lab=IN}
C {lab_pin.sym} 20 30 0 1 {name=p8 lab=enable_n}
C {lab_pin.sym} 20 0 0 1 {name=p9 lab=VAUX}
T {small and long: nA crowbar on the slow input} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=M2 l=5u w=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=p10 lab=VAUX}
C {lab_pin.sym} 280 0 0 0 {name=p11 lab=EN}
C {lab_pin.sym} 320 30 0 1 {name=p12 lab=enable_n}
C {lab_pin.sym} 320 0 0 1 {name=p13 lab=VAUX}
T {small and long} 360 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=M3 l=5u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=p14 lab=enable_n}
C {lab_pin.sym} 580 0 0 0 {name=p15 lab=IN}
C {lab_pin.sym} 620 30 0 1 {name=p16 lab=stack}
C {lab_pin.sym} 620 0 0 1 {name=p17 lab=VSS}
T {small and long} 660 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 0 0 0 {name=M4 l=5u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=p18 lab=stack}
C {lab_pin.sym} 880 0 0 0 {name=p19 lab=EN}
C {lab_pin.sym} 920 30 0 1 {name=p20 lab=VSS}
C {lab_pin.sym} 920 0 0 1 {name=p21 lab=VSS}
T {small and long} 960 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=M5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=p22 lab=CLOSED}
C {lab_pin.sym} 1180 0 0 0 {name=p23 lab=enable_n}
C {lab_pin.sym} 1220 30 0 1 {name=p24 lab=VSS}
C {lab_pin.sym} 1220 0 0 1 {name=p25 lab=VSS}
T {taper stage} 1260 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 0 0 0 {name=M6 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=p26 lab=VAUX}
C {lab_pin.sym} 1480 0 0 0 {name=p27 lab=enable_n}
C {lab_pin.sym} 1520 30 0 1 {name=p28 lab=CLOSED}
C {lab_pin.sym} 1520 0 0 1 {name=p29 lab=VAUX}
T {taper stage} 1560 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=M7 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=p30 lab=drive2}
C {lab_pin.sym} -20 200 0 0 {name=p31 lab=CLOSED}
C {lab_pin.sym} 20 230 0 1 {name=p32 lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=p33 lab=VSS}
T {taper stage} 60 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 200 0 0 {name=M8 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=p34 lab=VAUX}
C {lab_pin.sym} 280 200 0 0 {name=p35 lab=CLOSED}
C {lab_pin.sym} 320 230 0 1 {name=p36 lab=drive2}
C {lab_pin.sym} 320 200 0 1 {name=p37 lab=VAUX}
T {taper stage} 360 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 200 0 0 {name=M9 l=20u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=p38 lab=gate}
C {lab_pin.sym} 580 200 0 0 {name=p39 lab=drive2}
C {lab_pin.sym} 620 230 0 1 {name=p40 lab=VSS}
C {lab_pin.sym} 620 200 0 1 {name=p41 lab=VSS}
T {starved: gate edges of a few us} 660 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 200 0 0 {name=M10 l=10u w=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 1 {name=p42 lab=VAUX}
C {lab_pin.sym} 880 200 0 0 {name=p43 lab=drive2}
C {lab_pin.sym} 920 230 0 1 {name=p44 lab=gate}
C {lab_pin.sym} 920 200 0 1 {name=p45 lab=VAUX}
T {starved, with the gate cap: about 1 uA into 3 pF} 960 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 200 0 0 {name=M20 l=0.45u w=27u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=p46 lab=VIN}
C {lab_pin.sym} 1180 200 0 0 {name=p47 lab=gate}
C {lab_pin.sym} 1220 230 0 1 {name=p48 lab=PGND}
C {lab_pin.sym} 1220 200 0 1 {name=p49 lab=VSS}
T {27 um: 64 ohm at 2.4 v vgs, 62 to 72 over corners} 1260 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 200 0 0 {name=C1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1500 170 0 0 {name=p50 lab=gate}
C {lab_pin.sym} 1500 230 0 0 {name=p51 lab=VSS}
T {wire load} 1560 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 400 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 370 0 0 {name=p52 lab=IN}
C {lab_pin.sym} 0 430 0 0 {name=p53 lab=VSS}
T {wire load} 60 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 500 0 0 {name=C3 model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 470 0 0 {name=p80 lab=gate}
C {lab_pin.sym} 900 530 0 0 {name=p81 lab=VSS}
T {sets the gate edge with the starved inverter} 960 540 0 0 0.2 0.2 {}
