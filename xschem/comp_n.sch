v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1900 -600 0 1 {name=p0 lab=VCTL}
C {iopin.sym} -1900 600 0 1 {name=p1 lab=VSS}
C {iopin.sym} -1900 -440 0 1 {name=p2 lab=IB}
C {ipin.sym} -1900 -60 0 0 {name=p3 lab=INP}
C {ipin.sym} -1900 -140 0 0 {name=p4 lab=INN}
C {opin.sym} 3900 0 0 0 {name=p5 lab=OUT}
C {ipin.sym} -1900 -220 0 0 {name=p178 lab=CLOSED}
N -1900 -600 -1620 -600 {}
N -1620 -600 -1420 -600 {}
N -1420 -600 -1080 -600 {}
N -1080 -600 1400 -600 {}
N 1400 -600 1640 -600 {}
N 1640 -600 1900 -600 {}
N 1900 -600 2500 -600 {}
N -1900 600 -1620 600 {}
N -1620 600 -1420 600 {}
N -1420 600 -700 600 {}
N -700 600 1180 600 {}
N 1180 600 1300 600 {}
N 1300 600 1400 600 {}
N 1400 600 1640 600 {}
N 1640 600 1740 600 {}
N 1740 600 2500 600 {}
N 2500 600 2640 600 {}
N 2640 600 2800 600 {}
N 2800 600 2960 600 {}
N 2960 600 3000 600 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1600 -520 0 1 {name=M1 l=30u w=1.5u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
N -1620 -550 -1620 -600 {}
N -1620 -520 -1620 -550 {}
N -1620 -490 -1620 -440 {}
N -1900 -440 -1620 -440 {}
N -1620 -440 -1540 -440 {}
N -1540 -440 -1540 -520 {}
N -1580 -520 -1540 -520 {}
N -1540 -520 -1460 -520 {}
T {diode: 4 long units take the 10 nA} -1720 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1440 -520 0 0 {name=M2 l=30u w=1.5u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
N -1420 -550 -1420 -600 {}
N -1420 -520 -1420 -550 {}
N -1420 -490 -1420 -420 {}
C {lab_pin.sym} -1420 -420 0 1 {name=p6 lab=bias_n}
T {2 units: 5 nA for the nmos bias} -1400 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1100 -520 0 0 {name=M5 l=40u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N -1080 -550 -1080 -600 {}
N -1080 -520 -1080 -550 {}
N -1080 -490 -1080 -440 {}
N -1080 -440 -1080 -420 {}
N -1080 -440 -1160 -440 {}
N -1160 -440 -1160 -520 {}
N -1160 -520 -1120 -520 {}
C {lab_pin.sym} -1080 -420 0 1 {name=p7 lab=cascode}
T {long and narrow: cascode gate 0.7 v below vctl} -1060 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1600 520 0 1 {name=M8 l=20u w=1.5u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
N -1620 550 -1620 600 {}
N -1620 520 -1620 550 {}
N -1620 490 -1620 440 {}
N -1620 440 -1540 440 {}
N -1540 440 -1540 520 {}
N -1580 520 -1540 520 {}
N -1540 520 -1460 520 {}
C {lab_pin.sym} -1620 440 0 0 {name=p8 lab=bias_n}
T {nmos diode, 2 units} -1760 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1440 520 0 0 {name=M10 l=20u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -1420 550 -1420 600 {}
N -1420 520 -1420 550 {}
N -1420 490 -1420 440 {}
C {lab_pin.sym} -1420 440 0 1 {name=p9 lab=cascode}
T {1 unit: 2.5 nA cascode bias} -1400 565 0 0 0.2 0.2 {}
N -1900 -60 -1000 -60 {}
N -1000 -60 -1000 -30 {}
C {sg13g2_pr/rhigh.sym} -1000 0 0 1 {name=R1 w=0.5e-6 l=550e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
N -1000 30 -1000 50 {}
N -1000 50 -1000 70 {}
C {lab_pin.sym} -1000 50 0 1 {name=p10 lab=inp_filtered_1}
C {sg13g2_pr/rhigh.sym} -1000 100 0 1 {name=R2 w=0.5e-6 l=550e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
N -1000 130 -1000 150 {}
N -1000 150 -1000 170 {}
C {lab_pin.sym} -1000 150 0 1 {name=p11 lab=inp_filtered_2}
C {sg13g2_pr/rhigh.sym} -1000 200 0 1 {name=R3 w=0.5e-6 l=550e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
N -1000 230 -1000 250 {}
N -1000 250 -1000 270 {}
C {lab_pin.sym} -1000 250 0 1 {name=p12 lab=inp_filtered_3}
C {sg13g2_pr/rhigh.sym} -1000 300 0 1 {name=R4 w=0.5e-6 l=550e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
N -1000 330 -1000 380 {}
N -1000 380 -800 380 {}
N -800 380 -700 380 {}
N -700 380 -700 410 {}
N -800 380 -800 -100 {}
T {four 550u segments, about 6 MOhm with the cap: 30 us, which averages the ringing of the coil against the pin capacitance after each turn-off} -1560 400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -700 440 0 0 {name=C5 model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
N -700 470 -700 600 {}
T {5 pF} -685 475 0 0 0.2 0.2 {}
N -1900 -140 -580 -140 {}
N -580 -140 -440 -140 {}
N -440 -140 -300 -140 {}
N -300 -140 -160 -140 {}
N -160 -140 -20 -140 {}
N -20 -140 120 -140 {}
N 120 -140 260 -140 {}
N -800 -100 -600 -100 {}
N -600 -100 580 -100 {}
N 580 -100 720 -100 {}
N 720 -100 860 -100 {}
N 860 -100 1000 -100 {}
N 1000 -100 1140 -100 {}
C {lab_wire.sym} -600 -100 0 0 {name=p13 lab=inp_filtered}
N -540 -400 -400 -400 {}
N -400 -400 -260 -400 {}
N -260 -400 -120 -400 {}
N -120 -400 20 -400 {}
N 20 -400 160 -400 {}
N 160 -400 300 -400 {}
N 300 -400 1300 -400 {}
N 1300 -400 1400 -400 {}
C {lab_wire.sym} 1300 -400 0 0 {name=p14 lab=fold_n}
N 540 -360 680 -360 {}
N 680 -360 820 -360 {}
N 820 -360 960 -360 {}
N 960 -360 1100 -360 {}
N 1100 -360 1300 -360 {}
N 1300 -360 1640 -360 {}
C {lab_wire.sym} 1300 -360 0 0 {name=p15 lab=fold_p}
N -540 -190 -400 -190 {}
N -400 -190 -260 -190 {}
N -260 -190 -120 -190 {}
N -120 -190 20 -190 {}
N 20 -190 160 -190 {}
N 160 -190 300 -190 {}
N 300 -190 540 -190 {}
N 540 -190 680 -190 {}
N 680 -190 820 -190 {}
N 820 -190 960 -190 {}
N 960 -190 1100 -190 {}
N 1100 -190 1180 -190 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -560 -260 0 0 {name=M18 l=6u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -540 -290 -540 -400 {}
N -540 -230 -540 -190 {}
N -580 -260 -580 -140 {}
N -540 -260 -500 -260 {}
C {lab_pin.sym} -500 -260 0 1 {name=p16 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -420 -260 0 0 {name=M19 l=6u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -400 -290 -400 -400 {}
N -400 -230 -400 -190 {}
N -440 -260 -440 -140 {}
N -400 -260 -360 -260 {}
C {lab_pin.sym} -360 -260 0 1 {name=p17 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -280 -260 0 0 {name=M20 l=6u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -260 -290 -260 -400 {}
N -260 -230 -260 -190 {}
N -300 -260 -300 -140 {}
N -260 -260 -220 -260 {}
C {lab_pin.sym} -220 -260 0 1 {name=p18 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -140 -260 0 0 {name=M21 l=6u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -120 -290 -120 -400 {}
N -120 -230 -120 -190 {}
N -160 -260 -160 -140 {}
N -120 -260 -80 -260 {}
C {lab_pin.sym} -80 -260 0 1 {name=p19 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -260 0 0 {name=M22 l=6u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 20 -290 20 -400 {}
N 20 -230 20 -190 {}
N -20 -260 -20 -140 {}
N 20 -260 60 -260 {}
C {lab_pin.sym} 60 -260 0 1 {name=p20 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 140 -260 0 0 {name=M23 l=6u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 160 -290 160 -400 {}
N 160 -230 160 -190 {}
N 120 -260 120 -140 {}
N 160 -260 200 -260 {}
C {lab_pin.sym} 200 -260 0 1 {name=p21 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 -260 0 0 {name=M24 l=6u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 300 -290 300 -400 {}
N 300 -230 300 -190 {}
N 260 -260 260 -140 {}
N 300 -260 340 -260 {}
C {lab_pin.sym} 340 -260 0 1 {name=p22 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 -260 0 1 {name=M13 l=6u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 540 -290 540 -360 {}
N 540 -230 540 -190 {}
N 580 -260 580 -100 {}
N 540 -260 500 -260 {}
C {lab_pin.sym} 500 -260 0 0 {name=p23 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -260 0 1 {name=M14 l=6u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 680 -290 680 -360 {}
N 680 -230 680 -190 {}
N 720 -260 720 -100 {}
N 680 -260 640 -260 {}
C {lab_pin.sym} 640 -260 0 0 {name=p24 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 -260 0 1 {name=M15 l=6u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 820 -290 820 -360 {}
N 820 -230 820 -190 {}
N 860 -260 860 -100 {}
N 820 -260 780 -260 {}
C {lab_pin.sym} 780 -260 0 0 {name=p25 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 -260 0 1 {name=M16 l=6u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 960 -290 960 -360 {}
N 960 -230 960 -190 {}
N 1000 -260 1000 -100 {}
N 960 -260 920 -260 {}
C {lab_pin.sym} 920 -260 0 0 {name=p26 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 -260 0 1 {name=M17 l=6u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1100 -290 1100 -360 {}
N 1100 -230 1100 -190 {}
N 1140 -260 1140 -100 {}
N 1100 -260 1060 -260 {}
C {lab_pin.sym} 1060 -260 0 0 {name=p27 lab=VSS}
T {unit finger: 5 on inp to 7 on inn sets 10 mV} 170 -70 0 0 0.2 0.2 {}
N 1180 -190 1180 100 {}
N 1180 100 1180 200 {}
N 1180 200 1180 490 {}
C {lab_pin.sym} 1180 100 0 1 {name=p28 lab=tail}
C {sg13g2_pr/sg13_hv_nmos.sym} 1160 520 0 0 {name=M9 l=20u w=1.5u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
N 1180 550 1180 600 {}
N 1180 520 1180 550 {}
C {lab_pin.sym} 1140 520 0 0 {name=p29 lab=bias_n}
T {4 units: 10 nA tail} 1195 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1420 -520 0 1 {name=M4 l=30u w=1.5u ng=1 m=3 model=sg13_hv_pmos spiceprefix=X}
N 1400 -550 1400 -600 {}
N 1400 -520 1400 -550 {}
N 1400 -490 1400 -400 {}
N 1400 -400 1400 -270 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1620 -520 0 0 {name=M3 l=30u w=1.5u ng=1 m=3 model=sg13_hv_pmos spiceprefix=X}
N 1640 -550 1640 -600 {}
N 1640 -520 1640 -550 {}
N 1640 -490 1640 -360 {}
N 1640 -360 1640 -270 {}
N 1440 -520 1520 -520 {}
N 1520 -520 1600 -520 {}
N 1520 -520 1520 -560 {}
C {lab_pin.sym} 1520 -560 0 1 {name=p30 lab=IB}
T {3 units: 7.5 nA fold, long for matching} 1420 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1420 -240 0 1 {name=M7 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1400 -240 1340 -240 {}
C {lab_pin.sym} 1340 -240 0 0 {name=p31 lab=VCTL}
N 1400 -210 1400 100 {}
N 1400 100 1400 440 {}
N 1400 440 1400 490 {}
C {lab_pin.sym} 1400 100 0 0 {name=p32 lab=mirror}
C {sg13g2_pr/sg13_hv_pmos.sym} 1620 -240 0 0 {name=M6 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1640 -240 1700 -240 {}
C {lab_pin.sym} 1700 -240 0 1 {name=p33 lab=VCTL}
N 1640 -210 1640 200 {}
N 1640 200 1640 490 {}
N 1440 -240 1520 -240 {}
N 1520 -240 1600 -240 {}
N 1520 -240 1520 -280 {}
C {lab_pin.sym} 1520 -280 0 1 {name=p34 lab=cascode}
T {cascode: folds sit 0.15 v below vctl} 1420 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1420 520 0 1 {name=M12 l=40u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1400 550 1400 600 {}
N 1400 520 1400 550 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1620 520 0 0 {name=M11 l=40u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1640 550 1640 600 {}
N 1640 520 1640 550 {}
N 1400 440 1520 440 {}
N 1520 440 1520 520 {}
N 1440 520 1520 520 {}
N 1520 520 1600 520 {}
T {2.5 nA each, long for matching} 1430 400 0 0 0.2 0.2 {}
N 1640 200 1740 200 {}
N 1740 200 1900 200 {}
N 1900 200 2100 200 {}
N 2100 200 2460 200 {}
C {lab_wire.sym} 2100 200 0 0 {name=p35 lab=stage}
C {sg13g2_pr/sg13_hv_pmos.sym} 1880 -520 0 0 {name=M35 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1900 -550 1900 -600 {}
N 1900 -520 1900 -550 {}
N 1900 -490 1900 -420 {}
N 1900 -420 1900 -350 {}
C {lab_pin.sym} 1860 -520 0 0 {name=p36 lab=CLOSED}
C {lab_pin.sym} 1900 -420 0 1 {name=p37 lab=hysteresis}
T {turn-on hysteresis, on while the driver holds the switch open. It sits on the supply side, so its gate edge does not kick the stage} 1920 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1880 -320 0 0 {name=M34 l=30u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1900 -290 1900 200 {}
N 1900 -320 1960 -320 {}
C {lab_pin.sym} 1960 -320 0 1 {name=p38 lab=VCTL}
C {lab_pin.sym} 1860 -320 0 0 {name=p39 lab=IB}
T {1 unit: 2.5 nA into the stage while the switch is open} 1920 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2480 -520 0 0 {name=M31 l=30u w=1.5u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
N 2500 -550 2500 -600 {}
N 2500 -520 2500 -550 {}
N 2500 -490 2500 0 {}
N 2500 0 2500 170 {}
C {lab_pin.sym} 2460 -520 0 0 {name=p40 lab=IB}
T {2 units: 5 nA pull-up} 2520 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2480 200 0 0 {name=M30 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2500 200 2560 200 {}
C {lab_pin.sym} 2560 200 0 1 {name=p41 lab=VSS}
N 2500 230 2500 360 {}
N 2500 360 2500 490 {}
C {lab_pin.sym} 2500 360 0 0 {name=p42 lab=sink}
T {switches the limited pull-down} 2300 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2480 520 0 0 {name=M33 l=20u w=1.5u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
N 2500 550 2500 600 {}
N 2500 520 2500 550 {}
C {lab_pin.sym} 2460 520 0 0 {name=p43 lab=bias_n}
T {4 units: 10 nA pull-down, twice the pull-up, so both output edges slew at 5 nA} 2060 560 0 0 0.2 0.2 {}
N 2500 0 2640 0 {}
N 2640 0 2800 0 {}
N 2800 0 3000 0 {}
N 3000 0 3160 0 {}
N 3160 0 3520 0 {}
N 3520 0 3900 0 {}
N 2640 0 2640 70 {}
C {sg13g2_pr/cap_cmim.sym} 2640 100 0 0 {name=C4 model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
N 2640 130 2640 600 {}
T {0.2 pF at 5 nA: about 60 us to the driver's trip point, longer than the coil's L/R, so the switch does not chatter at turn-on} 2520 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2980 520 0 0 {name=M32 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3000 0 3000 490 {}
N 2960 520 2960 600 {}
N 3000 550 3000 600 {}
N 3000 520 3000 550 {}
T {gate at vss: leaks more than m31 when ib is open} 3040 440 0 0 0.2 0.2 {}
T {input-range hold: COMP_1 reads VOUT only up to about VCTL + 0.2 V, so above VCTL the output is held low and the body diode conducts, as before READY} 3100 -120 0 0 0.2 0.2 {}
N 3000 600 3160 600 {}
N 3160 600 3320 600 {}
N 3320 600 3480 600 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3180 520 0 1 {name=M42 l=1u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3160 0 3160 490 {}
N 3160 520 3160 550 {}
N 3160 550 3160 600 {}
N 3200 520 3200 400 {}
N 3200 400 3320 400 {}
T {holds OUT low, far stronger than the 5 nA pull-up} 2900 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3300 260 0 0 {name=M40 l=40u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 200 0 1 {name=p179 lab=INN}
N 3320 200 3320 230 {}
N 3320 230 3320 260 {}
C {lab_pin.sym} 3280 260 0 0 {name=p180 lab=cascode}
N 3320 290 3320 330 {}
N 3320 330 3320 400 {}
N 3320 400 3320 490 {}
C {lab_wire.sym} 3240 400 0 0 {name=p181 lab=held}
T {as M5, in its own well on VOUT: one unit flows once VOUT passes VCTL} 3340 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 520 0 0 {name=M41 l=20u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3280 520 0 0 {name=p182 lab=bias_n}
N 3320 520 3320 550 {}
N 3320 550 3320 600 {}
T {1 unit, as M10} 3240 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3500 380 0 1 {name=M43 l=1u w=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3320 330 3480 330 {}
N 3480 330 3480 350 {}
N 3520 380 3520 0 {}
N 3480 380 3420 380 {}
C {lab_pin.sym} 3420 380 0 0 {name=p185 lab=VSS}
N 3480 410 3480 490 {}
C {lab_pin.sym} 3480 450 0 1 {name=p183 lab=latch}
T {adds M44 while OUT is high} 3540 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3460 520 0 0 {name=M44 l=20u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3440 520 0 0 {name=p184 lab=bias_n}
N 3480 520 3480 550 {}
N 3480 550 3480 600 {}
T {1 more unit while the switch is on: hysteresis of roughly 30 mV (estimate), so the hold cannot chatter against the comparator} 3440 660 0 0 0.2 0.2 {}
