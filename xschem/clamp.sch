v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -3100 -800 0 1 {name=p1 lab=VAUX}
C {ipin.sym} -3100 -640 0 0 {name=p2 lab=SENSE}
C {iopin.sym} -3100 800 0 1 {name=p3 lab=VSS}
N -3100 -800 -2080 -800 {}
N -2080 -800 -1080 -800 {}
N -1080 -800 -440 -800 {}
N -440 -800 -320 -800 {}
N -320 -800 -200 -800 {}
N -200 -800 -80 -800 {}
N -80 -800 560 -800 {}
N 560 -800 1020 -800 {}
N -3100 800 -2880 800 {}
N -2880 800 -2180 800 {}
N -2180 800 -2100 800 {}
N -2100 800 -2020 800 {}
N -2020 800 -1940 800 {}
N -1940 800 -1860 800 {}
N -1860 800 -1780 800 {}
N -1780 800 -1700 800 {}
N -1700 800 -1620 800 {}
N -1620 800 -1540 800 {}
N -1540 800 -1460 800 {}
N -1460 800 -1380 800 {}
N -1380 800 -1300 800 {}
N -1300 800 -1080 800 {}
N -1080 800 -380 800 {}
N -380 800 -280 800 {}
N -280 800 -180 800 {}
N -180 800 -80 800 {}
N -80 800 500 800 {}
N 500 800 620 800 {}
N 620 800 1020 800 {}
N 1020 800 1200 800 {}
N 1200 800 1330 800 {}
N 1330 800 1460 800 {}
N 1460 800 1590 800 {}
N 1590 800 1720 800 {}
N 1720 800 1850 800 {}
T {divider on SENSE} -3090 -700 0 0 0.2 0.2 {}
N -3100 -640 -2880 -640 {}
N -2880 -640 -2880 -590 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -2900 -560 0 0 {name=M17 l=40u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N -2880 -560 -2880 -590 {}
N -2880 -530 -2880 -480 {}
N -2880 -480 -2880 -430 {}
N -2920 -560 -2950 -560 {}
N -2950 -560 -2950 -480 {}
N -2950 -480 -2880 -480 {}
N -2880 -480 -2780 -480 {}
C {lab_pin.sym} -2780 -480 0 1 {name=l1 lab=div4}
C {sg13g2_pr/sg13_hv_pmos.sym} -2900 -400 0 0 {name=M18 l=40u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N -2880 -400 -2880 -430 {}
N -2880 -370 -2880 -320 {}
N -2880 -320 -2880 -270 {}
N -2920 -400 -2950 -400 {}
N -2950 -400 -2950 -320 {}
N -2950 -320 -2880 -320 {}
N -2880 -320 -2780 -320 {}
C {lab_pin.sym} -2780 -320 0 1 {name=l2 lab=div3}
C {sg13g2_pr/sg13_hv_pmos.sym} -2900 -240 0 0 {name=M19 l=40u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N -2880 -240 -2880 -270 {}
N -2880 -210 -2880 -160 {}
N -2880 -160 -2880 -110 {}
N -2920 -240 -2950 -240 {}
N -2950 -240 -2950 -160 {}
N -2950 -160 -2880 -160 {}
N -2880 -160 -2780 -160 {}
C {lab_pin.sym} -2780 -160 0 1 {name=l3 lab=tap}
C {sg13g2_pr/sg13_hv_pmos.sym} -2900 -80 0 0 {name=M20 l=40u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N -2880 -80 -2880 -110 {}
N -2880 -50 -2880 0 {}
N -2880 0 -2880 50 {}
N -2920 -80 -2950 -80 {}
N -2950 -80 -2950 0 {}
N -2950 0 -2880 0 {}
N -2880 0 -2780 0 {}
C {lab_pin.sym} -2780 0 0 1 {name=l4 lab=div1}
C {sg13g2_pr/sg13_hv_pmos.sym} -2900 80 0 0 {name=M21 l=40u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N -2880 80 -2880 50 {}
N -2880 110 -2880 160 {}
N -2880 160 -2880 800 {}
N -2920 80 -2950 80 {}
N -2950 80 -2950 160 {}
N -2950 160 -2880 160 {}
T {five equal pmos, each in its own well: the tap is 2/5 of SENSE at any current} -2840 200 0 0 0.2 0.2 {}
T {1u/40u: moderate inversion at 0.64 V a unit, and 40 um2 keeps} -2840 225 0 0 0.2 0.2 {}
T {the tap within 0.8 mV (1 sigma) of 2/5 of SENSE} -2840 250 0 0 0.2 0.2 {}
T {PTAT core} -2200 -850 0 0 0.2 0.2 {}
T {mirror 1u/300u: gm/Id near 7/V at 2.9 nA, so a unit's VT and width offsets give 0.35 % of current (1 sigma)} -2200 -900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -2100 -700 0 0 {name=M1 l=300u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N -2080 -730 -2080 -800 {}
N -2080 -700 -2080 -730 {}
N -2120 -700 -2120 -760 {}
N -2080 -670 -2080 -640 {}
N -2080 -640 -2140 -640 {}
N -2140 -640 -2140 -760 {}
N -2080 -640 -2080 -480 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1100 -700 0 0 {name=M2 l=300u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N -1080 -730 -1080 -800 {}
N -1080 -700 -1080 -730 {}
N -1120 -700 -1120 -760 {}
N -1080 -670 -1080 -520 {}
N -1080 -520 -1080 -480 {}
N -2140 -760 -2120 -760 {}
N -2120 -760 -1900 -760 {}
C {lab_wire.sym} -1900 -760 0 0 {name=l5 lab=pbias}
N -1900 -760 -1120 -760 {}
N -1120 -760 -480 -760 {}
N -480 -760 -360 -760 {}
N -360 -760 -240 -760 {}
N -240 -760 -120 -760 {}
N -120 -760 520 -760 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -2060 -450 0 1 {name=M9 l=32u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -2080 -450 -2120 -450 {}
C {lab_pin.sym} -2120 -450 0 0 {name=l6 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -1100 -450 0 0 {name=M10 l=32u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -1080 -450 -1040 -450 {}
C {lab_pin.sym} -1040 -450 0 1 {name=l7 lab=VSS}
N -2040 -450 -1600 -450 {}
C {lab_wire.sym} -1600 -450 0 0 {name=l8 lab=ngate}
N -1600 -450 -1120 -450 {}
N -1120 -450 -1120 -520 {}
N -1120 -520 -1080 -520 {}
T {pair 16u/32u forces the two emitter nodes equal; 512 um2 a device} -1960 -400 0 0 0.2 0.2 {}
T {keeps its share of the trip spread near 7 mV (1 sigma)} -1960 -375 0 0 0.2 0.2 {}
N -2080 -420 -2080 -350 {}
C {lab_wire.sym} -2080 -380 0 0 {name=l9 lab=r1_top}
C {sg13g2_pr/rhigh.sym} -2080 -320 0 0 {name=R1a w=0.5e-6 l=2215u model=rhigh body=VSS spiceprefix=X b=0 m=1}
N -2080 -290 -2080 -230 {}
C {sg13g2_pr/rhigh.sym} -2080 -200 0 0 {name=R1b w=0.5e-6 l=2215u model=rhigh body=VSS spiceprefix=X b=0 m=1}
N -2080 -170 -2080 -110 {}
C {sg13g2_pr/rhigh.sym} -2080 -80 0 0 {name=R1c w=0.5e-6 l=2215u model=rhigh body=VSS spiceprefix=X b=0 m=1}
N -2080 -50 -2080 10 {}
C {sg13g2_pr/rhigh.sym} -2080 40 0 0 {name=R1d w=0.5e-6 l=2215u model=rhigh body=VSS spiceprefix=X b=0 m=1}
N -2080 70 -2080 300 {}
T {R1 4 x 2215u, 29 MOhm: Ut ln 24 / R1 = 2.9 nA at typical} -2060 -130 0 0 0.2 0.2 {}
T {Q2 to Q25, 24 units against Q1 (a 5 x 5 array with Q1 in the centre):} -2040 160 0 0 0.2 0.2 {}
T {Ut ln 24 = 82 mV across R1, so an offset in the pair reaches VREF 8 times larger} -2040 185 0 0 0.2 0.2 {}
T {unit pnpMPA 1u x 2u, base and collector at VSS (beta near 1)} -2040 210 0 0 0.2 0.2 {}
N -2260 300 -2180 300 {}
N -2180 300 -2100 300 {}
N -2100 300 -2080 300 {}
N -2080 300 -2020 300 {}
N -2020 300 -1940 300 {}
C {lab_wire.sym} -1980 300 0 0 {name=l10 lab=emitter_n}
N -1940 300 -1860 300 {}
N -1860 300 -1780 300 {}
N -1780 300 -1700 300 {}
N -1700 300 -1620 300 {}
N -1620 300 -1540 300 {}
N -1540 300 -1460 300 {}
N -1460 300 -1380 300 {}
N -1380 300 -1300 300 {}
N -2260 300 -2260 520 {}
C {sg13g2_pr/pnpMPA.sym} -2200 380 0 0 {name=Q2 model=pnpMPA spiceprefix=X w=1.0e-6 l=2.0e-6 m=1}
N -2180 350 -2180 300 {}
N -2220 380 -2220 440 {}
N -2220 440 -2180 440 {}
N -2180 410 -2180 440 {}
N -2180 440 -2140 440 {}
C {sg13g2_pr/pnpMPA.sym} -2120 380 0 0 {name=Q3 model=pnpMPA spiceprefix=X w=1.0e-6 l=2.0e-6 m=1}
N -2100 350 -2100 300 {}
N -2140 380 -2140 440 {}
N -2140 440 -2100 440 {}
N -2100 410 -2100 440 {}
N -2100 440 -2060 440 {}
C {sg13g2_pr/pnpMPA.sym} -2040 380 0 0 {name=Q4 model=pnpMPA spiceprefix=X w=1.0e-6 l=2.0e-6 m=1}
N -2020 350 -2020 300 {}
N -2060 380 -2060 440 {}
N -2060 440 -2020 440 {}
N -2020 410 -2020 440 {}
N -2020 440 -1980 440 {}
C {sg13g2_pr/pnpMPA.sym} -1960 380 0 0 {name=Q5 model=pnpMPA spiceprefix=X w=1.0e-6 l=2.0e-6 m=1}
N -1940 350 -1940 300 {}
N -1980 380 -1980 440 {}
N -1980 440 -1940 440 {}
N -1940 410 -1940 440 {}
N -1940 440 -1900 440 {}
C {sg13g2_pr/pnpMPA.sym} -1880 380 0 0 {name=Q6 model=pnpMPA spiceprefix=X w=1.0e-6 l=2.0e-6 m=1}
N -1860 350 -1860 300 {}
N -1900 380 -1900 440 {}
N -1900 440 -1860 440 {}
N -1860 410 -1860 440 {}
N -1860 440 -1820 440 {}
C {sg13g2_pr/pnpMPA.sym} -1800 380 0 0 {name=Q7 model=pnpMPA spiceprefix=X w=1.0e-6 l=2.0e-6 m=1}
N -1780 350 -1780 300 {}
N -1820 380 -1820 440 {}
N -1820 440 -1780 440 {}
N -1780 410 -1780 440 {}
N -1780 440 -1740 440 {}
C {sg13g2_pr/pnpMPA.sym} -1720 380 0 0 {name=Q8 model=pnpMPA spiceprefix=X w=1.0e-6 l=2.0e-6 m=1}
N -1700 350 -1700 300 {}
N -1740 380 -1740 440 {}
N -1740 440 -1700 440 {}
N -1700 410 -1700 440 {}
N -1700 440 -1660 440 {}
C {sg13g2_pr/pnpMPA.sym} -1640 380 0 0 {name=Q9 model=pnpMPA spiceprefix=X w=1.0e-6 l=2.0e-6 m=1}
N -1620 350 -1620 300 {}
N -1660 380 -1660 440 {}
N -1660 440 -1620 440 {}
N -1620 410 -1620 440 {}
N -1620 440 -1580 440 {}
C {sg13g2_pr/pnpMPA.sym} -1560 380 0 0 {name=Q10 model=pnpMPA spiceprefix=X w=1.0e-6 l=2.0e-6 m=1}
N -1540 350 -1540 300 {}
N -1580 380 -1580 440 {}
N -1580 440 -1540 440 {}
N -1540 410 -1540 440 {}
N -1540 440 -1500 440 {}
C {sg13g2_pr/pnpMPA.sym} -1480 380 0 0 {name=Q11 model=pnpMPA spiceprefix=X w=1.0e-6 l=2.0e-6 m=1}
N -1460 350 -1460 300 {}
N -1500 380 -1500 440 {}
N -1500 440 -1460 440 {}
N -1460 410 -1460 440 {}
N -1460 440 -1420 440 {}
C {sg13g2_pr/pnpMPA.sym} -1400 380 0 0 {name=Q12 model=pnpMPA spiceprefix=X w=1.0e-6 l=2.0e-6 m=1}
N -1380 350 -1380 300 {}
N -1420 380 -1420 440 {}
N -1420 440 -1380 440 {}
N -1380 410 -1380 440 {}
N -1380 440 -1340 440 {}
C {sg13g2_pr/pnpMPA.sym} -1320 380 0 0 {name=Q13 model=pnpMPA spiceprefix=X w=1.0e-6 l=2.0e-6 m=1}
N -1300 350 -1300 300 {}
N -1340 380 -1340 440 {}
N -1340 440 -1300 440 {}
N -1300 410 -1300 440 {}
N -1300 440 -1260 440 {}
C {lab_pin.sym} -1260 440 0 1 {name=l11 lab=VSS}
N -2260 520 -2180 520 {}
N -2180 520 -2100 520 {}
N -2100 520 -2020 520 {}
N -2020 520 -1940 520 {}
N -1940 520 -1860 520 {}
N -1860 520 -1780 520 {}
N -1780 520 -1700 520 {}
N -1700 520 -1620 520 {}
N -1620 520 -1540 520 {}
N -1540 520 -1460 520 {}
N -1460 520 -1380 520 {}
N -1380 520 -1300 520 {}
C {sg13g2_pr/pnpMPA.sym} -2200 600 0 0 {name=Q14 model=pnpMPA spiceprefix=X w=1.0e-6 l=2.0e-6 m=1}
N -2180 570 -2180 520 {}
N -2220 600 -2220 660 {}
N -2220 660 -2180 660 {}
N -2180 630 -2180 660 {}
N -2180 660 -2180 800 {}
C {sg13g2_pr/pnpMPA.sym} -2120 600 0 0 {name=Q15 model=pnpMPA spiceprefix=X w=1.0e-6 l=2.0e-6 m=1}
N -2100 570 -2100 520 {}
N -2140 600 -2140 660 {}
N -2140 660 -2100 660 {}
N -2100 630 -2100 660 {}
N -2100 660 -2100 800 {}
C {sg13g2_pr/pnpMPA.sym} -2040 600 0 0 {name=Q16 model=pnpMPA spiceprefix=X w=1.0e-6 l=2.0e-6 m=1}
N -2020 570 -2020 520 {}
N -2060 600 -2060 660 {}
N -2060 660 -2020 660 {}
N -2020 630 -2020 660 {}
N -2020 660 -2020 800 {}
C {sg13g2_pr/pnpMPA.sym} -1960 600 0 0 {name=Q17 model=pnpMPA spiceprefix=X w=1.0e-6 l=2.0e-6 m=1}
N -1940 570 -1940 520 {}
N -1980 600 -1980 660 {}
N -1980 660 -1940 660 {}
N -1940 630 -1940 660 {}
N -1940 660 -1940 800 {}
C {sg13g2_pr/pnpMPA.sym} -1880 600 0 0 {name=Q18 model=pnpMPA spiceprefix=X w=1.0e-6 l=2.0e-6 m=1}
N -1860 570 -1860 520 {}
N -1900 600 -1900 660 {}
N -1900 660 -1860 660 {}
N -1860 630 -1860 660 {}
N -1860 660 -1860 800 {}
C {sg13g2_pr/pnpMPA.sym} -1800 600 0 0 {name=Q19 model=pnpMPA spiceprefix=X w=1.0e-6 l=2.0e-6 m=1}
N -1780 570 -1780 520 {}
N -1820 600 -1820 660 {}
N -1820 660 -1780 660 {}
N -1780 630 -1780 660 {}
N -1780 660 -1780 800 {}
C {sg13g2_pr/pnpMPA.sym} -1720 600 0 0 {name=Q20 model=pnpMPA spiceprefix=X w=1.0e-6 l=2.0e-6 m=1}
N -1700 570 -1700 520 {}
N -1740 600 -1740 660 {}
N -1740 660 -1700 660 {}
N -1700 630 -1700 660 {}
N -1700 660 -1700 800 {}
C {sg13g2_pr/pnpMPA.sym} -1640 600 0 0 {name=Q21 model=pnpMPA spiceprefix=X w=1.0e-6 l=2.0e-6 m=1}
N -1620 570 -1620 520 {}
N -1660 600 -1660 660 {}
N -1660 660 -1620 660 {}
N -1620 630 -1620 660 {}
N -1620 660 -1620 800 {}
C {sg13g2_pr/pnpMPA.sym} -1560 600 0 0 {name=Q22 model=pnpMPA spiceprefix=X w=1.0e-6 l=2.0e-6 m=1}
N -1540 570 -1540 520 {}
N -1580 600 -1580 660 {}
N -1580 660 -1540 660 {}
N -1540 630 -1540 660 {}
N -1540 660 -1540 800 {}
C {sg13g2_pr/pnpMPA.sym} -1480 600 0 0 {name=Q23 model=pnpMPA spiceprefix=X w=1.0e-6 l=2.0e-6 m=1}
N -1460 570 -1460 520 {}
N -1500 600 -1500 660 {}
N -1500 660 -1460 660 {}
N -1460 630 -1460 660 {}
N -1460 660 -1460 800 {}
C {sg13g2_pr/pnpMPA.sym} -1400 600 0 0 {name=Q24 model=pnpMPA spiceprefix=X w=1.0e-6 l=2.0e-6 m=1}
N -1380 570 -1380 520 {}
N -1420 600 -1420 660 {}
N -1420 660 -1380 660 {}
N -1380 630 -1380 660 {}
N -1380 660 -1380 800 {}
C {sg13g2_pr/pnpMPA.sym} -1320 600 0 0 {name=Q25 model=pnpMPA spiceprefix=X w=1.0e-6 l=2.0e-6 m=1}
N -1300 570 -1300 520 {}
N -1340 600 -1340 660 {}
N -1340 660 -1300 660 {}
N -1300 630 -1300 660 {}
N -1300 660 -1300 800 {}
N -1080 -420 -1080 570 {}
C {lab_wire.sym} -1080 100 0 0 {name=l12 lab=emitter_one}
C {sg13g2_pr/pnpMPA.sym} -1100 600 0 0 {name=Q1 model=pnpMPA spiceprefix=X w=1.0e-6 l=2.0e-6 m=1}
N -1120 600 -1120 660 {}
N -1120 660 -1080 660 {}
N -1080 630 -1080 660 {}
N -1080 660 -1080 800 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -2320 -450 0 0 {name=M8 l=1u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -2300 -480 -2300 -640 {}
N -2300 -640 -2140 -640 {}
N -2300 -450 -2260 -450 {}
C {lab_pin.sym} -2260 -450 0 1 {name=l13 lab=VSS}
N -2340 -450 -2380 -450 {}
C {lab_pin.sym} -2380 -450 0 0 {name=l14 lab=tap}
N -2300 -420 -2300 -380 {}
C {lab_pin.sym} -2300 -380 0 0 {name=l15 lab=vref}
T {start-up 20u/1u: pulls pbias once the tap is about 0.4 V above VREF} -2740 -270 0 0 0.2 0.2 {}
T {(a rail near 2.3 V at tt), off (VGS below 0.17 V)} -2740 -245 0 0 0.2 0.2 {}
T {once the core is up, up to 3.6 V} -2740 -220 0 0 0.2 0.2 {}
T {reference} -500 -850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -460 -700 0 0 {name=M3 l=300u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N -440 -730 -440 -800 {}
N -440 -700 -440 -730 {}
N -480 -700 -480 -760 {}
N -440 -670 -440 -620 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -340 -700 0 0 {name=M4 l=300u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N -320 -730 -320 -800 {}
N -320 -700 -320 -730 {}
N -360 -700 -360 -760 {}
N -320 -670 -320 -620 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -220 -700 0 0 {name=M5 l=300u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N -200 -730 -200 -800 {}
N -200 -700 -200 -730 {}
N -240 -700 -240 -760 {}
N -200 -670 -200 -620 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -100 -700 0 0 {name=M6 l=300u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N -80 -730 -80 -800 {}
N -80 -700 -80 -730 {}
N -120 -700 -120 -760 {}
N -80 -670 -80 -620 {}
N -440 -620 -320 -620 {}
N -320 -620 -260 -620 {}
N -260 -620 -200 -620 {}
N -200 -620 -80 -620 {}
C {lab_wire.sym} -260 -620 0 0 {name=l16 lab=vref}
T {M3 to M6, four mirror units: 11.6 nA through R2} -500 -900 0 0 0.2 0.2 {}
N -80 -620 -80 -570 {}
C {sg13g2_pr/rhigh.sym} -80 -540 0 0 {name=R2a w=0.5e-6 l=2215u model=rhigh body=VSS spiceprefix=X b=0 m=1}
N -80 -510 -80 -470 {}
C {sg13g2_pr/rhigh.sym} -80 -440 0 0 {name=R2b w=0.5e-6 l=2215u model=rhigh body=VSS spiceprefix=X b=0 m=1}
N -80 -410 -80 -370 {}
C {sg13g2_pr/rhigh.sym} -80 -340 0 0 {name=R2c w=0.5e-6 l=2215u model=rhigh body=VSS spiceprefix=X b=0 m=1}
N -80 -310 -80 -270 {}
C {sg13g2_pr/rhigh.sym} -80 -240 0 0 {name=R2d w=0.5e-6 l=2215u model=rhigh body=VSS spiceprefix=X b=0 m=1}
N -80 -210 -80 -170 {}
C {sg13g2_pr/rhigh.sym} -80 -140 0 0 {name=R2e w=0.5e-6 l=2215u model=rhigh body=VSS spiceprefix=X b=0 m=1}
N -80 -110 -80 -70 {}
C {sg13g2_pr/rhigh.sym} -80 -40 0 0 {name=R2f w=0.5e-6 l=2215u model=rhigh body=VSS spiceprefix=X b=0 m=1}
N -80 -10 -80 30 {}
C {sg13g2_pr/rhigh.sym} -80 60 0 0 {name=R2g w=0.5e-6 l=2215u model=rhigh body=VSS spiceprefix=X b=0 m=1}
N -80 90 -80 130 {}
C {sg13g2_pr/rhigh.sym} -80 160 0 0 {name=R2h w=0.5e-6 l=2215u model=rhigh body=VSS spiceprefix=X b=0 m=1}
N -80 190 -80 230 {}
C {sg13g2_pr/rhigh.sym} -80 260 0 0 {name=R2i w=0.5e-6 l=360u model=rhigh body=VSS spiceprefix=X b=0 m=1}
N -80 290 -80 420 {}
T {R2 8 x 2215u (R1's segment) + 360u trim, 58 MOhm:} -50 -10 0 0 0.2 0.2 {}
T {VREF = VEB + 4 I R2 near 1.27 V, so the trip} -50 15 0 0 0.2 0.2 {}
T {2.5 VREF is 3.14 to 3.22 V over the corners} -50 40 0 0 0.2 0.2 {}
T {(the tap ratio fixes VREF above the flat point,} -50 65 0 0 0.2 0.2 {}
T {about 1.2 V, so the trip rises 0.7 mV/K)} -50 90 0 0 0.2 0.2 {}
C {sg13g2_pr/pnpMPA.sym} -400 500 0 0 {name=Q26 model=pnpMPA spiceprefix=X w=1.0e-6 l=2.0e-6 m=1}
N -380 470 -380 420 {}
N -380 530 -380 560 {}
N -380 560 -380 800 {}
N -420 500 -420 560 {}
N -420 560 -380 560 {}
C {sg13g2_pr/pnpMPA.sym} -300 500 0 0 {name=Q27 model=pnpMPA spiceprefix=X w=1.0e-6 l=2.0e-6 m=1}
N -280 470 -280 420 {}
N -280 530 -280 560 {}
N -280 560 -280 800 {}
N -320 500 -320 560 {}
N -320 560 -280 560 {}
C {sg13g2_pr/pnpMPA.sym} -200 500 0 0 {name=Q28 model=pnpMPA spiceprefix=X w=1.0e-6 l=2.0e-6 m=1}
N -180 470 -180 420 {}
N -180 530 -180 560 {}
N -180 560 -180 800 {}
N -220 500 -220 560 {}
N -220 560 -180 560 {}
C {sg13g2_pr/pnpMPA.sym} -100 500 0 0 {name=Q29 model=pnpMPA spiceprefix=X w=1.0e-6 l=2.0e-6 m=1}
N -80 470 -80 420 {}
N -80 530 -80 560 {}
N -80 560 -80 800 {}
N -120 500 -120 560 {}
N -120 560 -80 560 {}
N -380 420 -280 420 {}
N -280 420 -230 420 {}
C {lab_wire.sym} -230 420 0 0 {name=l17 lab=emitter_ref}
N -230 420 -180 420 {}
N -180 420 -80 420 {}
T {Q26 to Q29, four units at the current density of Q1} -1000 470 0 0 0.2 0.2 {}
T {error amplifier} 420 -850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 540 -700 0 0 {name=M7 l=300u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 560 -730 560 -800 {}
N 560 -700 560 -730 {}
N 520 -700 520 -760 {}
N 560 -670 560 -560 {}
T {tail, one mirror unit:} 600 -720 0 0 0.2 0.2 {}
T {no current while the core is off} 600 -695 0 0 0.2 0.2 {}
N 500 -560 560 -560 {}
N 560 -560 620 -560 {}
N 620 -560 700 -560 {}
N 700 -560 820 -560 {}
C {lab_wire.sym} 700 -560 0 0 {name=l18 lab=tail}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 -480 0 0 {name=M11 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 500 -560 500 -510 {}
N 500 -480 500 -510 {}
N 460 -480 420 -480 {}
C {lab_pin.sym} 420 -480 0 0 {name=l19 lab=tap}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 -480 0 1 {name=M12 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 620 -560 620 -510 {}
N 620 -480 620 -510 {}
N 660 -480 700 -480 {}
C {lab_pin.sym} 700 -480 0 1 {name=l20 lab=vref}
T {pair 10u/2u in its own well: 20 um2} 0 -700 0 0 0.2 0.2 {}
T {for matching, and the short L keeps} 0 -675 0 0 0.2 0.2 {}
T {the gain near 100, so the output pole} 0 -650 0 0 0.2 0.2 {}
T {stays well above crossover} 0 -625 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 820 -500 0 0 {name=C1 model=cap_cmim w=52e-6 l=52e-6 m=1 spiceprefix=X}
N 820 -560 820 -530 {}
N 820 -470 820 -440 {}
C {lab_pin.sym} 820 -440 0 1 {name=l21 lab=VSS}
T {C1 52u x 52u (4 pF) holds the tail low} 640 -650 0 0 0.2 0.2 {}
T {until VREF is up, so the shunt does not} 640 -625 0 0 0.2 0.2 {}
T {pulse while the long-gate core starts} 640 -600 0 0 0.2 0.2 {}
N 500 -450 500 -320 {}
C {lab_wire.sym} 500 -390 0 0 {name=l22 lab=mirror}
N 500 -320 500 -280 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 -250 0 1 {name=M13 l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 500 -250 500 -220 {}
N 500 -220 500 800 {}
N 540 -250 540 -320 {}
N 540 -320 500 -320 {}
N 540 -250 580 -250 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -250 0 0 {name=M14 l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 620 -250 620 -220 {}
N 620 -220 620 800 {}
N 620 -450 620 -360 {}
N 620 -360 620 -280 {}
T {load 10u/2u, sized as the pair} 150 -265 0 0 0.2 0.2 {}
T {for the same two reasons} 150 -240 0 0 0.2 0.2 {}
N 620 -360 800 -360 {}
N 800 -360 980 -360 {}
C {lab_wire.sym} 800 -360 0 0 {name=l23 lab=gate}
T {shunt} 960 -850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -360 0 0 {name=M15 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1020 -390 1020 -800 {}
N 1020 -360 1060 -360 {}
C {lab_pin.sym} 1060 -360 0 1 {name=l24 lab=VSS}
T {shunt 2u/1u: over 4 uA at 3.3 V at ss with the gate near 1.8 V, small gate load} 1080 -400 0 0 0.2 0.2 {}
N 1020 -330 1020 -280 {}
C {lab_wire.sym} 1020 -305 0 0 {name=l25 lab=degen}
C {sg13g2_pr/rhigh.sym} 1020 -250 0 0 {name=R3 w=0.5e-6 l=46u model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 1020 -220 1020 -150 {}
C {lab_wire.sym} 1020 -185 0 0 {name=l26 lab=enable}
T {R3 46u, 150 kOhm: holds the shunt gm near 6 uS, crossover below 300 Hz at 3 uA} 1080 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -120 0 0 {name=M16 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1020 -120 1020 -90 {}
N 1020 -90 1020 800 {}
N 980 -120 940 -120 {}
C {lab_pin.sym} 940 -120 0 0 {name=l27 lab=vref}
T {M16 4u/1u: the shunt path conducts only once VREF is up, under 0.1 V drop at 6 uA} 1080 -130 0 0 0.2 0.2 {}
T {wire loads} 1200 520 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 680 0 0 {name=C2 model=cparasitic C=20f spiceprefix=X}
N 1200 650 1200 610 {}
C {lab_pin.sym} 1200 610 0 1 {name=l28 lab=pbias}
N 1200 710 1200 800 {}
C {sg13g2_pr/cap_cpara.sym} 1330 680 0 0 {name=C3 model=cparasitic C=10f spiceprefix=X}
N 1330 650 1330 610 {}
C {lab_pin.sym} 1330 610 0 1 {name=l29 lab=ngate}
N 1330 710 1330 800 {}
C {sg13g2_pr/cap_cpara.sym} 1460 680 0 0 {name=C4 model=cparasitic C=15f spiceprefix=X}
N 1460 650 1460 610 {}
C {lab_pin.sym} 1460 610 0 1 {name=l30 lab=vref}
N 1460 710 1460 800 {}
C {sg13g2_pr/cap_cpara.sym} 1590 680 0 0 {name=C5 model=cparasitic C=10f spiceprefix=X}
N 1590 650 1590 610 {}
C {lab_pin.sym} 1590 610 0 1 {name=l31 lab=tap}
N 1590 710 1590 800 {}
C {sg13g2_pr/cap_cpara.sym} 1720 680 0 0 {name=C6 model=cparasitic C=5f spiceprefix=X}
N 1720 650 1720 610 {}
C {lab_pin.sym} 1720 610 0 1 {name=l32 lab=gate}
N 1720 710 1720 800 {}
C {sg13g2_pr/cap_cpara.sym} 1850 680 0 0 {name=C7 model=cparasitic C=5f spiceprefix=X}
N 1850 650 1850 610 {}
C {lab_pin.sym} 1850 610 0 1 {name=l33 lab=tail}
N 1850 710 1850 800 {}
