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
C {iopin.sym} -400 -250 0 0 {name=p5 lab=VOUT}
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
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=M7 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=p30 lab=gate}
C {lab_pin.sym} -20 200 0 0 {name=p31 lab=CLOSED}
C {lab_pin.sym} 20 230 0 1 {name=p32 lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=p33 lab=VSS}
T {drives the switch gate in ns} 60 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 200 0 0 {name=M8 l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=p34 lab=high_rail}
C {lab_pin.sym} 280 200 0 0 {name=p35 lab=CLOSED}
C {lab_pin.sym} 320 230 0 1 {name=p36 lab=gate}
C {lab_pin.sym} 320 200 0 1 {name=p37 lab=high_rail}
T {drives the switch gate in ns, from the higher of VAUX and VOUT} 360 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 200 0 0 {name=M20 l=0.45u w=130u ng=13 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=p38 lab=VIN}
C {lab_pin.sym} 580 200 0 0 {name=p39 lab=gate}
C {lab_pin.sym} 620 230 0 1 {name=p40 lab=VOUT}
C {lab_pin.sym} 620 200 0 1 {name=p41 lab=VOUT}
T {130 um: 66 ohm at 1.85 v vsg, 56 to 82 over corners} 660 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 200 0 0 {name=C1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 900 170 0 0 {name=p42 lab=gate}
C {lab_pin.sym} 900 230 0 0 {name=p43 lab=VSS}
T {wire load} 960 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 200 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1200 170 0 0 {name=p44 lab=IN}
C {lab_pin.sym} 1200 230 0 0 {name=p45 lab=VSS}
T {wire load} 1260 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 500 0 0 {name=M21 l=0.45u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=p60 lab=VAUX}
C {lab_pin.sym} -20 500 0 0 {name=p61 lab=VOUT}
C {lab_pin.sym} 20 530 0 1 {name=p62 lab=high_rail}
C {lab_pin.sym} 20 500 0 1 {name=p63 lab=high_rail}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 500 0 0 {name=M22 l=0.45u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 470 0 1 {name=p64 lab=VOUT}
C {lab_pin.sym} 280 500 0 0 {name=p65 lab=VAUX}
C {lab_pin.sym} 320 530 0 1 {name=p66 lab=high_rail}
C {lab_pin.sym} 320 500 0 1 {name=p67 lab=high_rail}
T {cross-coupled pair: high_rail follows the higher of VAUX and VOUT, so the switch is held off while VOUT runs ahead of the pump in a start. 10u: the source junctions feed the switch gate leakage with the rails equal} 0 560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 500 0 0 {name=C3 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 470 0 0 {name=p68 lab=high_rail}
C {lab_pin.sym} 600 530 0 0 {name=p69 lab=VAUX}
T {to vaux: high_rail holds and follows a rail step while both selectors are off} 660 540 0 0 0.2 0.2 {}
