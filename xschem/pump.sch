v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/schottky_nbl1.sym} 0 0 0 0 {name=D1 model=schottky_nbl1 Nx=4 Ny=1 spiceprefix=X}
C {lab_pin.sym} 0 30 0 0 {name=p1 lab=VSS}
C {lab_pin.sym} 0 -30 0 0 {name=p2 lab=P1}
C {lab_pin.sym} 10 10 0 1 {name=p3 lab=VSS}
C {sg13g2_pr/schottky_nbl1.sym} 100 0 0 0 {name=D2 model=schottky_nbl1 Nx=4 Ny=1 spiceprefix=X}
C {lab_pin.sym} 100 30 0 0 {name=p4 lab=P1}
C {lab_pin.sym} 100 -30 0 0 {name=p5 lab=P2}
C {lab_pin.sym} 110 10 0 1 {name=p6 lab=VSS}
C {sg13g2_pr/schottky_nbl1.sym} 200 0 0 0 {name=D3 model=schottky_nbl1 Nx=4 Ny=1 spiceprefix=X}
C {lab_pin.sym} 200 30 0 0 {name=p7 lab=P2}
C {lab_pin.sym} 200 -30 0 0 {name=p8 lab=P3}
C {lab_pin.sym} 210 10 0 1 {name=p9 lab=VSS}
C {sg13g2_pr/schottky_nbl1.sym} 300 0 0 0 {name=D4 model=schottky_nbl1 Nx=4 Ny=1 spiceprefix=X}
C {lab_pin.sym} 300 30 0 0 {name=p10 lab=P3}
C {lab_pin.sym} 300 -30 0 0 {name=p11 lab=VAUX}
C {lab_pin.sym} 310 10 0 1 {name=p12 lab=VSS}
T {four units, 0.27 V at 5 uA at ss 0 C} 0 60 0 0 0.2 0.2 {}
T {one Nx=4 device in one guard ring, smaller than four units, as a pump diode needs no matching} 0 85 0 0 0.2 0.2 {}
T {wire loads of the long nets} 0 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 -200 0 0 {name=C1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 -230 0 0 {name=p20 lab=VIN}
C {lab_pin.sym} 0 -170 0 0 {name=p21 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 100 -200 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 100 -230 0 0 {name=p22 lab=P1}
C {lab_pin.sym} 100 -170 0 0 {name=p23 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 200 -200 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 200 -230 0 0 {name=p24 lab=P2}
C {lab_pin.sym} 200 -170 0 0 {name=p25 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 300 -200 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 300 -230 0 0 {name=p26 lab=P3}
C {lab_pin.sym} 300 -170 0 0 {name=p27 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 400 -200 0 0 {name=C5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 400 -230 0 0 {name=p28 lab=VAUX}
C {lab_pin.sym} 400 -170 0 0 {name=p29 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=M1 l=1u w=150u ng=15 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=p100 lab=VAUX}
C {lab_pin.sym} 580 0 0 0 {name=p101 lab=clamp1}
C {lab_pin.sym} 620 30 0 1 {name=p102 lab=clamp1}
C {lab_pin.sym} 620 0 0 1 {name=p103 lab=VAUX}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 100 0 0 {name=M2 l=1u w=150u ng=15 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=p104 lab=clamp1}
C {lab_pin.sym} 580 100 0 0 {name=p105 lab=clamp2}
C {lab_pin.sym} 620 130 0 1 {name=p106 lab=clamp2}
C {lab_pin.sym} 620 100 0 1 {name=p107 lab=clamp1}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 200 0 0 {name=M3 l=1u w=150u ng=15 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=p108 lab=clamp2}
C {lab_pin.sym} 580 200 0 0 {name=p109 lab=clamp3}
C {lab_pin.sym} 620 230 0 1 {name=p110 lab=clamp3}
C {lab_pin.sym} 620 200 0 1 {name=p111 lab=clamp2}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 300 0 0 {name=M4 l=1u w=150u ng=15 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=p112 lab=clamp3}
C {lab_pin.sym} 580 300 0 0 {name=p113 lab=clamp4}
C {lab_pin.sym} 620 330 0 1 {name=p114 lab=clamp4}
C {lab_pin.sym} 620 300 0 1 {name=p115 lab=clamp3}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 400 0 0 {name=M5 l=1u w=150u ng=15 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=p116 lab=clamp4}
C {lab_pin.sym} 580 400 0 0 {name=p117 lab=clamp5}
C {lab_pin.sym} 620 430 0 1 {name=p118 lab=clamp5}
C {lab_pin.sym} 620 400 0 1 {name=p119 lab=clamp4}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 500 0 0 {name=M6 l=1u w=150u ng=15 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 470 0 1 {name=p120 lab=clamp5}
C {lab_pin.sym} 580 500 0 0 {name=p121 lab=clamp6}
C {lab_pin.sym} 620 530 0 1 {name=p122 lab=clamp6}
C {lab_pin.sym} 620 500 0 1 {name=p123 lab=clamp5}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 600 0 0 {name=M7 l=1u w=150u ng=15 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=p124 lab=clamp6}
C {lab_pin.sym} 580 600 0 0 {name=p125 lab=VSS}
C {lab_pin.sym} 620 630 0 1 {name=p126 lab=VSS}
C {lab_pin.sym} 620 600 0 1 {name=p127 lab=clamp6}
T {clamp of seven diode-connected pmos, each in its own well} 700 -40 0 0 0.2 0.2 {}
T {seven in series: the rail stays near 2.9 V at tt, 1.0 V peak} 700 -10 0 0 0.2 0.2 {}
T {150u/1u: a 50 Hz rail at 1.1 V peak stays below 3.3 V at tt, where the load is lightest} 700 20 0 0 0.2 0.2 {}
C {ipin.sym} -300 -300 0 0 {name=p40 lab=VIN}
C {iopin.sym} -300 -280 0 0 {name=p41 lab=P1}
C {iopin.sym} -300 -260 0 0 {name=p42 lab=P2}
C {iopin.sym} -300 -240 0 0 {name=p43 lab=P3}
C {opin.sym} -300 -220 0 0 {name=p44 lab=VAUX}
C {iopin.sym} -300 -200 0 0 {name=p45 lab=VSS}
