v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VCTL}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=IB1}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=IB2}
C {opin.sym} -400 -320 0 0 {name=p5 lab=READY}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=M3 l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l1 lab=VCTL}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=pbias}
C {lab_pin.sym} 20 -170 0 1 {name=l3 lab=pbias}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=VCTL}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -200 0 0 {name=M4 l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -230 0 1 {name=l5 lab=VCTL}
C {lab_pin.sym} 180 -200 0 0 {name=l6 lab=pbias}
C {lab_pin.sym} 220 -170 0 1 {name=l7 lab=nbias}
C {lab_pin.sym} 220 -200 0 1 {name=l8 lab=VCTL}
T {mirror 8u/4u: VSG about 0.7 V at ss and 0 C leaves headroom at VCTL = 1 V} 40 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=M1 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l9 lab=nbias}
C {lab_pin.sym} 180 0 0 0 {name=l10 lab=nbias}
C {lab_pin.sym} 220 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 220 0 0 1 {name=l12 lab=VSS}
T {unit 4u/4u: weak inversion at 10 nA} 240 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 200 0 0 {name=M2a l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -380 170 0 1 {name=l13 lab=pbias}
C {lab_pin.sym} -420 200 0 0 {name=l14 lab=nbias}
C {lab_pin.sym} -380 230 0 1 {name=l15 lab=degen}
C {lab_pin.sym} -380 200 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -280 200 0 0 {name=M2b l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -260 170 0 1 {name=l17 lab=pbias}
C {lab_pin.sym} -300 200 0 0 {name=l18 lab=nbias}
C {lab_pin.sym} -260 230 0 1 {name=l19 lab=degen}
C {lab_pin.sym} -260 200 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -160 200 0 0 {name=M2c l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -140 170 0 1 {name=l21 lab=pbias}
C {lab_pin.sym} -180 200 0 0 {name=l22 lab=nbias}
C {lab_pin.sym} -140 230 0 1 {name=l23 lab=degen}
C {lab_pin.sym} -140 200 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -40 200 0 0 {name=M2d l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 170 0 1 {name=l25 lab=pbias}
C {lab_pin.sym} -60 200 0 0 {name=l26 lab=nbias}
C {lab_pin.sym} -20 230 0 1 {name=l27 lab=degen}
C {lab_pin.sym} -20 200 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 80 200 0 0 {name=M2e l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 100 170 0 1 {name=l29 lab=pbias}
C {lab_pin.sym} 60 200 0 0 {name=l30 lab=nbias}
C {lab_pin.sym} 100 230 0 1 {name=l31 lab=degen}
C {lab_pin.sym} 100 200 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 200 0 0 {name=M2f l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l33 lab=pbias}
C {lab_pin.sym} 180 200 0 0 {name=l34 lab=nbias}
C {lab_pin.sym} 220 230 0 1 {name=l35 lab=degen}
C {lab_pin.sym} 220 200 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 200 0 0 {name=M2g l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 170 0 1 {name=l37 lab=pbias}
C {lab_pin.sym} 300 200 0 0 {name=l38 lab=nbias}
C {lab_pin.sym} 340 230 0 1 {name=l39 lab=degen}
C {lab_pin.sym} 340 200 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 200 0 0 {name=M2h l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 460 170 0 1 {name=l41 lab=pbias}
C {lab_pin.sym} 420 200 0 0 {name=l42 lab=nbias}
C {lab_pin.sym} 460 230 0 1 {name=l43 lab=degen}
C {lab_pin.sym} 460 200 0 1 {name=l44 lab=VSS}
T {8 units against M1 set the PTAT drop on the resistor} -400 250 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 400 0 0 {name=R1 w=0.5e-6 l=600u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 370 0 0 {name=l45 lab=degen}
C {lab_pin.sym} 0 430 0 0 {name=l46 lab=degen_1}
C {sg13g2_pr/rhigh.sym} 0 500 0 0 {name=R2 w=0.5e-6 l=600u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 470 0 0 {name=l47 lab=degen_1}
C {lab_pin.sym} 0 530 0 0 {name=l48 lab=degen_2}
C {sg13g2_pr/rhigh.sym} 0 600 0 0 {name=R3 w=0.5e-6 l=600u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 570 0 0 {name=l49 lab=degen_2}
C {lab_pin.sym} 0 630 0 0 {name=l50 lab=VSS}
T {3 x 600u of rhigh, about 5.6 MOhm: 10 nA at typical} 40 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -400 0 0 {name=M19 l=20u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -430 0 1 {name=l51 lab=VCTL}
C {lab_pin.sym} 580 -400 0 0 {name=l52 lab=detect}
C {lab_pin.sym} 620 -370 0 1 {name=l53 lab=pbias}
C {lab_pin.sym} 620 -400 0 1 {name=l54 lab=VCTL}
T {keeper 0.5u/20u: holds pbias at VCTL while detect is low, far weaker than M15} 640 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 -400 0 0 {name=C10 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -430 0 0 {name=l55 lab=VCTL}
C {lab_pin.sym} 200 -370 0 0 {name=l56 lab=pbias}
T {C10 8u x 8u holds the mirror off on VCTL steps} 240 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 200 0 0 {name=M5 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=l57 lab=sense}
C {lab_pin.sym} 980 200 0 0 {name=l58 lab=nbias}
C {lab_pin.sym} 1020 230 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 1020 200 0 1 {name=l60 lab=VSS}
T {4u/4u copy of IB for the detector} 1040 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -200 0 0 {name=M6 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -230 0 1 {name=l61 lab=VCTL}
C {lab_pin.sym} 980 -200 0 0 {name=l62 lab=sense}
C {lab_pin.sym} 1020 -170 0 1 {name=l63 lab=sense}
C {lab_pin.sym} 1020 -200 0 1 {name=l64 lab=VCTL}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -200 0 0 {name=M7 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 1 {name=l65 lab=VCTL}
C {lab_pin.sym} 1180 -200 0 0 {name=l66 lab=sense}
C {lab_pin.sym} 1220 -170 0 1 {name=l67 lab=detect}
C {lab_pin.sym} 1220 -200 0 1 {name=l68 lab=VCTL}
T {2u/4u as the comparator input: same headroom as IB1} 1040 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 200 0 0 {name=M8a l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l69 lab=detect}
C {lab_pin.sym} 1180 200 0 0 {name=l70 lab=nbias}
C {lab_pin.sym} 1220 230 0 1 {name=l71 lab=detect_degen}
C {lab_pin.sym} 1220 200 0 1 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1320 200 0 0 {name=M8b l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 170 0 1 {name=l73 lab=detect}
C {lab_pin.sym} 1300 200 0 0 {name=l74 lab=nbias}
C {lab_pin.sym} 1340 230 0 1 {name=l75 lab=detect_degen}
C {lab_pin.sym} 1340 200 0 1 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 200 0 0 {name=M8c l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 170 0 1 {name=l77 lab=detect}
C {lab_pin.sym} 1420 200 0 0 {name=l78 lab=nbias}
C {lab_pin.sym} 1460 230 0 1 {name=l79 lab=detect_degen}
C {lab_pin.sym} 1460 200 0 1 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 200 0 0 {name=M8d l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 170 0 1 {name=l81 lab=detect}
C {lab_pin.sym} 1540 200 0 0 {name=l82 lab=nbias}
C {lab_pin.sym} 1580 230 0 1 {name=l83 lab=detect_degen}
C {lab_pin.sym} 1580 200 0 1 {name=l84 lab=VSS}
T {4 units on R4 to R7 (4/3 of the core resistor) outrun the copy below half current} 1200 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 200 0 0 {name=M9 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 170 0 1 {name=l85 lab=hold}
C {lab_pin.sym} 1780 200 0 0 {name=l86 lab=nbias}
C {lab_pin.sym} 1820 230 0 1 {name=l87 lab=detect_degen}
C {lab_pin.sym} 1820 200 0 1 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 0 0 0 {name=M10 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l89 lab=detect}
C {lab_pin.sym} 1780 0 0 0 {name=l90 lab=idle}
C {lab_pin.sym} 1820 30 0 1 {name=l91 lab=hold}
C {lab_pin.sym} 1820 0 0 1 {name=l92 lab=VSS}
T {M10 0.5u/1u switches in M9 while idle: hysteresis} 1840 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1200 400 0 0 {name=R4 w=0.5e-6 l=600u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 370 0 0 {name=l93 lab=detect_degen}
C {lab_pin.sym} 1200 430 0 0 {name=l94 lab=detect_1}
C {sg13g2_pr/rhigh.sym} 1300 400 0 0 {name=R5 w=0.5e-6 l=600u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 370 0 0 {name=l95 lab=detect_1}
C {lab_pin.sym} 1300 430 0 0 {name=l96 lab=detect_2}
C {sg13g2_pr/rhigh.sym} 1400 400 0 0 {name=R6 w=0.5e-6 l=600u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 370 0 0 {name=l97 lab=detect_2}
C {lab_pin.sym} 1400 430 0 0 {name=l98 lab=detect_3}
C {sg13g2_pr/rhigh.sym} 1500 400 0 0 {name=R7 w=0.5e-6 l=600u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 370 0 0 {name=l99 lab=detect_3}
C {lab_pin.sym} 1500 430 0 0 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 -200 0 0 {name=M11 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -230 0 1 {name=l101 lab=VCTL}
C {lab_pin.sym} 2180 -200 0 0 {name=l102 lab=detect}
C {lab_pin.sym} 2220 -170 0 1 {name=l103 lab=idle}
C {lab_pin.sym} 2220 -200 0 1 {name=l104 lab=VCTL}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 0 0 0 {name=M12 l=8u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 1 {name=l105 lab=idle}
C {lab_pin.sym} 2180 0 0 0 {name=l106 lab=detect}
C {lab_pin.sym} 2220 30 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 2220 0 0 1 {name=l108 lab=VSS}
T {M11 2u/1u against M12 0.5u/8u: detect counts as high only near VCTL} 2240 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -400 0 0 {name=M18 l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -430 0 1 {name=l109 lab=VCTL}
C {lab_pin.sym} 2380 -400 0 0 {name=l110 lab=sense}
C {lab_pin.sym} 2420 -370 0 1 {name=l111 lab=ready_supply}
C {lab_pin.sym} 2420 -400 0 1 {name=l112 lab=VCTL}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -200 0 0 {name=M13 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -230 0 1 {name=l113 lab=ready_supply}
C {lab_pin.sym} 2380 -200 0 0 {name=l114 lab=idle}
C {lab_pin.sym} 2420 -170 0 1 {name=l115 lab=READY}
C {lab_pin.sym} 2420 -200 0 1 {name=l116 lab=VCTL}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 0 0 0 {name=M14 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l117 lab=READY}
C {lab_pin.sym} 2380 0 0 0 {name=l118 lab=idle}
C {lab_pin.sym} 2420 30 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 2420 0 0 1 {name=l120 lab=VSS}
T {READY rises only on the copy of IB through M18, so it stays low while the core is off} 2440 -460 0 0 0.2 0.2 {}
T {M14 1u/1u outruns M13 1u/2u, so READY defaults low} 2440 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2200 -400 0 0 {name=C8 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2200 -430 0 0 {name=l121 lab=VCTL}
C {lab_pin.sym} 2200 -370 0 0 {name=l122 lab=idle}
T {C8 6u x 6u lifts idle with every VCTL rise, so the start-up leg is on during ramps} 2240 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2600 -400 0 0 {name=C9 model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2600 -430 0 0 {name=l123 lab=READY}
C {lab_pin.sym} 2600 -370 0 0 {name=l124 lab=VSS}
T {C9 40u x 40u (2.4 pF) on a quarter of IB holds READY low until a comparator output left high at power-up has settled low; 30u x 30u lost that race at ff} 2640 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -60 0 0 {name=M15 l=8u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -90 0 1 {name=l125 lab=pbias}
C {lab_pin.sym} 380 -60 0 0 {name=l126 lab=idle}
C {lab_pin.sym} 420 -30 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 420 -60 0 1 {name=l128 lab=VSS}
T {start-up 0.3u/8u: pulls pbias while idle, weak to keep the start-up load low} 440 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 0 0 0 {name=M16 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 -30 0 1 {name=l129 lab=IB1}
C {lab_pin.sym} 2580 0 0 0 {name=l130 lab=nbias}
C {lab_pin.sym} 2620 30 0 1 {name=l131 lab=VSS}
C {lab_pin.sym} 2620 0 0 1 {name=l132 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 0 0 0 {name=M17 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 1 {name=l133 lab=IB2}
C {lab_pin.sym} 2780 0 0 0 {name=l134 lab=nbias}
C {lab_pin.sym} 2820 30 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 2820 0 0 1 {name=l136 lab=VSS}
T {outputs 4u/4u, equal to M1} 2600 50 0 0 0.2 0.2 {}
T {wire loads} 1800 720 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 800 0 0 {name=C1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1800 770 0 0 {name=l137 lab=nbias}
C {lab_pin.sym} 1800 830 0 0 {name=l138 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1900 800 0 0 {name=C2 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 1900 770 0 0 {name=l139 lab=pbias}
C {lab_pin.sym} 1900 830 0 0 {name=l140 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2000 800 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2000 770 0 0 {name=l141 lab=degen}
C {lab_pin.sym} 2000 830 0 0 {name=l142 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2100 800 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2100 770 0 0 {name=l143 lab=detect}
C {lab_pin.sym} 2100 830 0 0 {name=l144 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2200 800 0 0 {name=C5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2200 770 0 0 {name=l145 lab=idle}
C {lab_pin.sym} 2200 830 0 0 {name=l146 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2300 800 0 0 {name=C6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2300 770 0 0 {name=l147 lab=detect_degen}
C {lab_pin.sym} 2300 830 0 0 {name=l148 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2400 800 0 0 {name=C7 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2400 770 0 0 {name=l149 lab=sense}
C {lab_pin.sym} 2400 830 0 0 {name=l150 lab=VSS}
