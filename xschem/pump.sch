v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -800 -460 0 0 {name=p40 lab=VIN}
C {iopin.sym} -800 300 0 1 {name=p41 lab=P1}
C {iopin.sym} -800 0 0 1 {name=p42 lab=P2}
C {iopin.sym} -800 -300 0 1 {name=p43 lab=P3}
C {opin.sym} 1300 -600 0 0 {name=p44 lab=VAUX}
C {iopin.sym} -800 600 0 1 {name=p45 lab=VSS}
N -420 -600 -200 -600 {}
N -200 -600 620 -600 {}
N 620 -600 1300 -600 {}
N -800 600 -200 600 {}
N -200 600 -100 600 {}
N -100 600 620 600 {}
T {wire loads of the long nets} -520 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -420 -570 0 0 {name=C5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} -420 -540 0 0 {name=p29 lab=VSS}
N -800 -460 -420 -460 {}
C {sg13g2_pr/cap_cpara.sym} -420 -430 0 0 {name=C1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} -420 -400 0 0 {name=p21 lab=VSS}
C {sg13g2_pr/schottky_nbl1.sym} -200 -450 0 0 {name=D4 model=schottky_nbl1 Nx=4 Ny=1 spiceprefix=X}
N -200 -600 -200 -480 {}
N -190 -440 -190 -400 {}
N -190 -400 -100 -400 {}
N -200 -420 -200 -300 {}
N -200 -300 -200 -180 {}
N -800 -300 -420 -300 {}
N -420 -300 -200 -300 {}
C {sg13g2_pr/cap_cpara.sym} -420 -270 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} -420 -240 0 0 {name=p27 lab=VSS}
C {sg13g2_pr/schottky_nbl1.sym} -200 -150 0 0 {name=D3 model=schottky_nbl1 Nx=4 Ny=1 spiceprefix=X}
N -190 -140 -190 -100 {}
N -190 -100 -100 -100 {}
N -200 -120 -200 0 {}
N -200 0 -200 120 {}
N -800 0 -420 0 {}
N -420 0 -200 0 {}
C {sg13g2_pr/cap_cpara.sym} -420 30 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} -420 60 0 0 {name=p25 lab=VSS}
T {four units, 0.27 V at 5 uA at ss 0 C} -70 -30 0 0 0.2 0.2 {}
T {one Nx=4 device in one guard ring, smaller than four units, as a pump diode needs no matching} -70 -5 0 0 0.2 0.2 {}
C {sg13g2_pr/schottky_nbl1.sym} -200 150 0 0 {name=D2 model=schottky_nbl1 Nx=4 Ny=1 spiceprefix=X}
N -190 160 -190 200 {}
N -190 200 -100 200 {}
N -200 180 -200 300 {}
N -200 300 -200 420 {}
N -800 300 -420 300 {}
N -420 300 -200 300 {}
C {sg13g2_pr/cap_cpara.sym} -420 330 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} -420 360 0 0 {name=p23 lab=VSS}
C {sg13g2_pr/schottky_nbl1.sym} -200 450 0 0 {name=D1 model=schottky_nbl1 Nx=4 Ny=1 spiceprefix=X}
N -190 460 -190 500 {}
N -190 500 -100 500 {}
N -200 480 -200 600 {}
N -100 -400 -100 -100 {}
N -100 -100 -100 200 {}
N -100 200 -100 500 {}
N -100 500 -100 600 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -480 0 0 {name=M1 l=1u w=150u ng=15 m=1 model=sg13_hv_pmos spiceprefix=X}
N 620 -600 620 -510 {}
N 620 -480 620 -510 {}
N 580 -480 550 -480 {}
N 550 -480 550 -400 {}
N 550 -400 620 -400 {}
N 620 -450 620 -400 {}
N 620 -400 620 -350 {}
C {lab_pin.sym} 620 -400 0 1 {name=p101 lab=clamp1}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -320 0 0 {name=M2 l=1u w=150u ng=15 m=1 model=sg13_hv_pmos spiceprefix=X}
N 620 -320 620 -350 {}
N 580 -320 550 -320 {}
N 550 -320 550 -240 {}
N 550 -240 620 -240 {}
N 620 -290 620 -240 {}
N 620 -240 620 -190 {}
C {lab_pin.sym} 620 -240 0 1 {name=p105 lab=clamp2}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -160 0 0 {name=M3 l=1u w=150u ng=15 m=1 model=sg13_hv_pmos spiceprefix=X}
N 620 -160 620 -190 {}
N 580 -160 550 -160 {}
N 550 -160 550 -80 {}
N 550 -80 620 -80 {}
N 620 -130 620 -80 {}
N 620 -80 620 -30 {}
C {lab_pin.sym} 620 -80 0 1 {name=p109 lab=clamp3}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=M4 l=1u w=150u ng=15 m=1 model=sg13_hv_pmos spiceprefix=X}
N 620 0 620 -30 {}
N 580 0 550 0 {}
N 550 0 550 80 {}
N 550 80 620 80 {}
N 620 30 620 80 {}
N 620 80 620 130 {}
C {lab_pin.sym} 620 80 0 1 {name=p113 lab=clamp4}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 160 0 0 {name=M5 l=1u w=150u ng=15 m=1 model=sg13_hv_pmos spiceprefix=X}
N 620 160 620 130 {}
N 580 160 550 160 {}
N 550 160 550 240 {}
N 550 240 620 240 {}
N 620 190 620 240 {}
N 620 240 620 290 {}
C {lab_pin.sym} 620 240 0 1 {name=p117 lab=clamp5}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 320 0 0 {name=M6 l=1u w=150u ng=15 m=1 model=sg13_hv_pmos spiceprefix=X}
N 620 320 620 290 {}
N 580 320 550 320 {}
N 550 320 550 400 {}
N 550 400 620 400 {}
N 620 350 620 400 {}
N 620 400 620 450 {}
C {lab_pin.sym} 620 400 0 1 {name=p121 lab=clamp6}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 480 0 0 {name=M7 l=1u w=150u ng=15 m=1 model=sg13_hv_pmos spiceprefix=X}
N 620 480 620 450 {}
N 580 480 550 480 {}
N 550 480 550 560 {}
N 550 560 620 560 {}
N 620 510 620 560 {}
N 620 560 620 600 {}
T {clamp of seven diode-connected pmos, each in its own well} 780 -40 0 0 0.2 0.2 {}
T {seven in series: the rail stays near 2.9 V at tt, 1.0 V peak} 780 -10 0 0 0.2 0.2 {}
T {150u/1u: a 50 Hz rail at 1.1 V peak stays below 3.3 V at tt, where the load is lightest} 780 20 0 0 0.2 0.2 {}
