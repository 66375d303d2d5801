v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1800 -600 0 1 {name=p1 lab=VCTL}
C {iopin.sym} -1800 600 0 1 {name=p2 lab=VSS}
C {iopin.sym} 3400 300 0 0 {name=p3 lab=IB1}
C {iopin.sym} 3400 400 0 0 {name=p4 lab=IB2}
C {opin.sym} 3400 0 0 0 {name=p5 lab=READY}
N -1800 -600 -1600 -600 {}
N -1600 -600 -1450 -600 {}
N -1450 -600 80 -600 {}
N 80 -600 280 -600 {}
N 280 -600 560 -600 {}
N 560 -600 760 -600 {}
N 760 -600 1780 -600 {}
N 1780 -600 1880 -600 {}
N 1880 -600 2450 -600 {}
N -1800 600 -1600 600 {}
N -1600 600 -1300 600 {}
N -1300 600 -570 600 {}
N -570 600 -440 600 {}
N -440 600 -310 600 {}
N -310 600 -180 600 {}
N -180 600 -50 600 {}
N -50 600 80 600 {}
N 80 600 210 600 {}
N 210 600 280 600 {}
N 280 600 560 600 {}
N 560 600 1560 600 {}
N 1560 600 1780 600 {}
N 1780 600 2450 600 {}
N 2450 600 2650 600 {}
N 2650 600 2900 600 {}
N 2900 600 3100 600 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1620 -520 0 0 {name=M19 l=20u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N -1600 -600 -1600 -550 {}
N -1600 -550 -1600 -520 {}
N -1600 -490 -1600 -80 {}
C {lab_pin.sym} -1640 -520 0 0 {name=l1 lab=detect}
T {keeper 0.5u/20u: holds pbias at VCTL while detect is low, far weaker than M15} -1700 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1620 520 0 0 {name=M15 l=8u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -1600 -80 -1600 490 {}
N -1600 520 -1600 550 {}
N -1600 550 -1600 600 {}
C {lab_pin.sym} -1640 520 0 0 {name=l2 lab=idle}
T {start-up 0.3u/8u: pulls pbias while idle, weak to keep the start-up load low} -1700 630 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -1450 -400 0 0 {name=C10 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
N -1450 -600 -1450 -430 {}
N -1450 -370 -1450 -80 {}
T {C10 8u x 8u holds the mirror off on VCTL steps} -1430 -340 0 0 0.2 0.2 {}
N -1600 -80 -1450 -80 {}
N -1450 -80 -1250 -80 {}
C {lab_wire.sym} -1250 -80 0 0 {name=l3 lab=pbias}
N -1250 -80 -1040 -80 {}
N -1040 -80 -880 -80 {}
N -880 -80 -720 -80 {}
N -720 -80 -560 -80 {}
N -560 -80 -400 -80 {}
N -400 -80 -240 -80 {}
N -240 -80 -80 -80 {}
N -80 -80 80 -80 {}
N -1300 80 -1200 80 {}
C {lab_wire.sym} -1200 80 0 0 {name=l4 lab=degen}
N -1200 80 -1040 80 {}
N -1040 80 -880 80 {}
N -880 80 -720 80 {}
N -720 80 -560 80 {}
N -560 80 -400 80 {}
N -400 80 -240 80 {}
N -240 80 -80 80 {}
N -80 80 80 80 {}
N -1080 140 -920 140 {}
N -920 140 -760 140 {}
N -760 140 -600 140 {}
N -600 140 -440 140 {}
N -440 140 -280 140 {}
N -280 140 -120 140 {}
N -120 140 40 140 {}
N 40 140 240 140 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1060 0 0 0 {name=M2a l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -1040 -30 -1040 -80 {}
N -1040 30 -1040 80 {}
N -1080 0 -1080 140 {}
N -1040 0 -1000 0 {}
C {lab_pin.sym} -1000 0 0 1 {name=l5 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -900 0 0 0 {name=M2b l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -880 -30 -880 -80 {}
N -880 30 -880 80 {}
N -920 0 -920 140 {}
N -880 0 -840 0 {}
C {lab_pin.sym} -840 0 0 1 {name=l6 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -740 0 0 0 {name=M2c l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -720 -30 -720 -80 {}
N -720 30 -720 80 {}
N -760 0 -760 140 {}
N -720 0 -680 0 {}
C {lab_pin.sym} -680 0 0 1 {name=l7 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -580 0 0 0 {name=M2d l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -560 -30 -560 -80 {}
N -560 30 -560 80 {}
N -600 0 -600 140 {}
N -560 0 -520 0 {}
C {lab_pin.sym} -520 0 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -420 0 0 0 {name=M2e l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -400 -30 -400 -80 {}
N -400 30 -400 80 {}
N -440 0 -440 140 {}
N -400 0 -360 0 {}
C {lab_pin.sym} -360 0 0 1 {name=l9 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -260 0 0 0 {name=M2f l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -240 -30 -240 -80 {}
N -240 30 -240 80 {}
N -280 0 -280 140 {}
N -240 0 -200 0 {}
C {lab_pin.sym} -200 0 0 1 {name=l10 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 0 0 0 {name=M2g l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -80 -30 -80 -80 {}
N -80 30 -80 80 {}
N -120 0 -120 140 {}
N -80 0 -40 0 {}
C {lab_pin.sym} -40 0 0 1 {name=l11 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 60 0 0 0 {name=M2h l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 80 30 80 80 {}
N 40 0 40 140 {}
N 80 0 120 0 {}
C {lab_pin.sym} 120 0 0 1 {name=l12 lab=VSS}
T {8 units against M1 set the PTAT drop on the resistor} -1040 160 0 0 0.2 0.2 {}
N -1300 80 -1300 170 {}
C {sg13g2_pr/rhigh.sym} -1300 200 0 0 {name=R1 w=0.5e-6 l=600u model=rhigh body=VSS spiceprefix=X b=0 m=1}
N -1300 230 -1300 250 {}
N -1300 250 -1300 270 {}
C {lab_pin.sym} -1300 250 0 0 {name=l13 lab=degen_1}
C {sg13g2_pr/rhigh.sym} -1300 300 0 0 {name=R2 w=0.5e-6 l=600u model=rhigh body=VSS spiceprefix=X b=0 m=1}
N -1300 330 -1300 350 {}
N -1300 350 -1300 370 {}
C {lab_pin.sym} -1300 350 0 0 {name=l14 lab=degen_2}
C {sg13g2_pr/rhigh.sym} -1300 400 0 0 {name=R3 w=0.5e-6 l=600u model=rhigh body=VSS spiceprefix=X b=0 m=1}
N -1300 430 -1300 600 {}
T {3 x 600u of rhigh, about 5.6 MOhm: 10 nA at typical} -1280 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -520 0 1 {name=M3 l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 80 -600 80 -550 {}
N 80 -550 80 -520 {}
N 80 -490 80 -440 {}
N 80 -440 80 -80 {}
N 80 -80 80 -30 {}
N 120 -520 180 -520 {}
N 180 -520 240 -520 {}
N 80 -440 180 -440 {}
N 180 -440 180 -520 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 -520 0 0 {name=M4 l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 280 -600 280 -550 {}
N 280 -550 280 -520 {}
N 280 -490 280 -250 {}
N 280 -250 280 -60 {}
N 280 -60 280 -30 {}
C {lab_pin.sym} 280 -250 0 1 {name=l15 lab=nbias}
T {mirror 8u/4u: VSG about 0.7 V at ss and 0 C leaves headroom at VCTL = 1 V} -100 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 0 0 0 {name=M1 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 240 140 240 0 {}
N 240 0 240 -60 {}
N 240 -60 280 -60 {}
N 280 0 280 30 {}
N 280 30 280 600 {}
T {unit 4u/4u: weak inversion at 10 nA} 300 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 -520 0 1 {name=M6 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 560 -600 560 -550 {}
N 560 -550 560 -520 {}
N 560 -490 560 -440 {}
N 560 -440 560 -250 {}
N 560 -250 560 -30 {}
C {lab_pin.sym} 560 -250 0 0 {name=l16 lab=sense}
C {sg13g2_pr/sg13_hv_pmos.sym} 740 -520 0 0 {name=M7 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 760 -600 760 -550 {}
N 760 -550 760 -520 {}
N 760 -490 760 -220 {}
N 760 -220 760 -30 {}
N 600 -520 660 -520 {}
N 660 -520 720 -520 {}
N 560 -440 660 -440 {}
N 660 -440 660 -520 {}
T {2u/4u as the comparator input: same headroom as IB1} 500 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 0 0 1 {name=M5 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 560 0 560 30 {}
N 560 30 560 600 {}
N 600 0 600 140 {}
T {4u/4u copy of IB for the detector} 360 60 0 0 0.2 0.2 {}
N 600 140 660 140 {}
C {lab_wire.sym} 660 140 0 0 {name=l17 lab=nbias}
N 660 140 720 140 {}
N 720 140 880 140 {}
N 880 140 1040 140 {}
N 1040 140 1200 140 {}
N 1200 140 1360 140 {}
N 760 80 920 80 {}
N 920 80 1080 80 {}
N 1080 80 1240 80 {}
N 1240 80 1400 80 {}
N 1400 80 1480 80 {}
C {lab_wire.sym} 1480 80 0 0 {name=l18 lab=detect_degen}
N 1480 80 1560 80 {}
N 760 -220 920 -220 {}
N 920 -220 1080 -220 {}
N 1080 -220 1240 -220 {}
N 1240 -220 1400 -220 {}
N 1400 -220 1500 -220 {}
C {lab_wire.sym} 1500 -220 0 0 {name=l19 lab=detect}
N 1500 -220 1700 -220 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 740 0 0 0 {name=M8a l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 760 30 760 80 {}
N 720 0 720 140 {}
N 760 0 800 0 {}
C {lab_pin.sym} 800 0 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 0 0 0 {name=M8b l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 920 -30 920 -220 {}
N 920 30 920 80 {}
N 880 0 880 140 {}
N 920 0 960 0 {}
C {lab_pin.sym} 960 0 0 1 {name=l21 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1060 0 0 0 {name=M8c l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1080 -30 1080 -220 {}
N 1080 30 1080 80 {}
N 1040 0 1040 140 {}
N 1080 0 1120 0 {}
C {lab_pin.sym} 1120 0 0 1 {name=l22 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1220 0 0 0 {name=M8d l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1240 -30 1240 -220 {}
N 1240 30 1240 80 {}
N 1200 0 1200 140 {}
N 1240 0 1280 0 {}
C {lab_pin.sym} 1280 0 0 1 {name=l23 lab=VSS}
T {4 units on R4 to R7 (4/3 of the core resistor) outrun the copy below half current} 720 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 0 0 0 {name=M9 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1400 30 1400 80 {}
N 1360 0 1360 140 {}
N 1400 0 1440 0 {}
C {lab_pin.sym} 1440 0 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 -150 0 0 {name=M10 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1400 -220 1400 -180 {}
N 1400 -120 1400 -75 {}
N 1400 -75 1400 -30 {}
C {lab_pin.sym} 1400 -75 0 1 {name=l25 lab=hold}
N 1400 -150 1440 -150 {}
C {lab_pin.sym} 1440 -150 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} 1360 -150 0 0 {name=l27 lab=idle}
T {M10 0.5u/1u switches in M9 while idle: hysteresis} 1260 -270 0 0 0.2 0.2 {}
N 1560 80 1560 170 {}
C {sg13g2_pr/rhigh.sym} 1560 200 0 1 {name=R4 w=0.5e-6 l=600u model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 1560 230 1560 250 {}
N 1560 250 1560 270 {}
C {lab_pin.sym} 1560 250 0 1 {name=l28 lab=detect_1}
C {sg13g2_pr/rhigh.sym} 1560 300 0 1 {name=R5 w=0.5e-6 l=600u model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 1560 330 1560 350 {}
N 1560 350 1560 370 {}
C {lab_pin.sym} 1560 350 0 1 {name=l29 lab=detect_2}
C {sg13g2_pr/rhigh.sym} 1560 400 0 1 {name=R6 w=0.5e-6 l=600u model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 1560 430 1560 450 {}
N 1560 450 1560 470 {}
C {lab_pin.sym} 1560 450 0 1 {name=l30 lab=detect_3}
C {sg13g2_pr/rhigh.sym} 1560 500 0 1 {name=R7 w=0.5e-6 l=600u model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 1560 530 1560 600 {}
N 1700 -520 1700 -220 {}
N 1700 -220 1700 520 {}
N 1700 -520 1740 -520 {}
N 1700 520 1740 520 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 -520 0 0 {name=M11 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1780 -600 1780 -550 {}
N 1780 -550 1780 -520 {}
N 1780 -490 1780 -300 {}
N 1780 -300 1780 200 {}
N 1780 200 1780 490 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 520 0 0 {name=M12 l=8u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1780 520 1780 550 {}
N 1780 550 1780 600 {}
T {M11 2u/1u against M12 0.5u/8u: detect counts as high only near VCTL} 1650 630 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1880 -400 0 0 {name=C8 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
N 1880 -600 1880 -430 {}
N 1880 -370 1880 -300 {}
N 1880 -300 1780 -300 {}
T {C8 6u x 6u lifts idle with every VCTL rise, so the start-up leg is on during ramps} 1900 -350 0 0 0.2 0.2 {}
N 1780 200 1950 200 {}
C {lab_wire.sym} 1950 200 0 0 {name=l31 lab=idle}
N 1950 200 2370 200 {}
N 2370 -400 2370 200 {}
N 2370 200 2370 520 {}
N 2370 -400 2410 -400 {}
N 2370 520 2410 520 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2430 -520 0 0 {name=M18 l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2450 -600 2450 -550 {}
N 2450 -550 2450 -520 {}
N 2450 -490 2450 -460 {}
N 2450 -460 2450 -430 {}
C {lab_pin.sym} 2410 -520 0 0 {name=l32 lab=sense}
C {lab_pin.sym} 2450 -460 0 0 {name=l33 lab=ready_supply}
T {READY rises only on the copy of IB through M18, so it stays low while the core is off} 2100 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2430 -400 0 0 {name=M13 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2450 -400 2510 -400 {}
C {lab_pin.sym} 2510 -400 0 1 {name=l34 lab=VCTL}
N 2450 -370 2450 0 {}
N 2450 0 2450 490 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2430 520 0 0 {name=M14 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2450 520 2450 550 {}
N 2450 550 2450 600 {}
T {M14 1u/1u outruns M13 1u/2u, so READY defaults low} 2300 630 0 0 0.2 0.2 {}
N 2450 0 2650 0 {}
N 2650 0 3400 0 {}
C {sg13g2_pr/cap_cmim.sym} 2650 100 0 0 {name=C9 model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
N 2650 0 2650 70 {}
N 2650 130 2650 600 {}
T {C9 40u x 40u (2.4 pF) on a quarter of IB holds READY low until a comparator output left high at power-up has settled low; 30u x 30u lost that race at ff} 2480 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2880 520 0 0 {name=M16 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2900 490 2900 300 {}
N 2900 300 3400 300 {}
N 2900 520 2900 550 {}
N 2900 550 2900 600 {}
C {lab_pin.sym} 2860 520 0 0 {name=l35 lab=nbias}
C {sg13g2_pr/sg13_hv_nmos.sym} 3080 520 0 0 {name=M17 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3100 490 3100 400 {}
N 3100 400 3400 400 {}
N 3100 520 3100 550 {}
N 3100 550 3100 600 {}
C {lab_pin.sym} 3060 520 0 0 {name=l36 lab=nbias}
T {outputs 4u/4u, equal to M1} 2860 630 0 0 0.2 0.2 {}
T {wire loads} -570 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -570 480 0 0 {name=C1 model=cparasitic C=20f spiceprefix=X}
N -570 450 -570 410 {}
C {lab_pin.sym} -570 410 0 1 {name=l37 lab=nbias}
N -570 510 -570 600 {}
C {sg13g2_pr/cap_cpara.sym} -440 480 0 0 {name=C2 model=cparasitic C=15f spiceprefix=X}
N -440 450 -440 410 {}
C {lab_pin.sym} -440 410 0 1 {name=l38 lab=pbias}
N -440 510 -440 600 {}
C {sg13g2_pr/cap_cpara.sym} -310 480 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
N -310 450 -310 410 {}
C {lab_pin.sym} -310 410 0 1 {name=l39 lab=degen}
N -310 510 -310 600 {}
C {sg13g2_pr/cap_cpara.sym} -180 480 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
N -180 450 -180 410 {}
C {lab_pin.sym} -180 410 0 1 {name=l40 lab=detect}
N -180 510 -180 600 {}
C {sg13g2_pr/cap_cpara.sym} -50 480 0 0 {name=C5 model=cparasitic C=5f spiceprefix=X}
N -50 450 -50 410 {}
C {lab_pin.sym} -50 410 0 1 {name=l41 lab=idle}
N -50 510 -50 600 {}
C {sg13g2_pr/cap_cpara.sym} 80 480 0 0 {name=C6 model=cparasitic C=5f spiceprefix=X}
N 80 450 80 410 {}
C {lab_pin.sym} 80 410 0 1 {name=l42 lab=detect_degen}
N 80 510 80 600 {}
C {sg13g2_pr/cap_cpara.sym} 210 480 0 0 {name=C7 model=cparasitic C=5f spiceprefix=X}
N 210 450 210 410 {}
C {lab_pin.sym} 210 410 0 1 {name=l43 lab=sense}
N 210 510 210 600 {}
