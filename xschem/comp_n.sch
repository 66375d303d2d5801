v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p0 lab=VCTL}
C {iopin.sym} -400 -370 0 0 {name=p1 lab=VSS}
C {iopin.sym} -400 -340 0 0 {name=p2 lab=IB}
C {ipin.sym} -400 -310 0 0 {name=p3 lab=INP}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=INN}
C {opin.sym} -400 -250 0 0 {name=p5 lab=OUT}
C {ipin.sym} -400 -220 0 0 {name=p178 lab=CLOSED}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1 l=30u w=1.5u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=p6 lab=VCTL}
C {lab_pin.sym} -20 0 0 0 {name=p7 lab=IB}
C {lab_pin.sym} 20 30 0 1 {name=p8 lab=IB}
C {lab_pin.sym} 20 0 0 1 {name=p9 lab=VCTL}
T {diode: 4 long units take the 10 nA} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=M2 l=30u w=1.5u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=p10 lab=VCTL}
C {lab_pin.sym} 280 0 0 0 {name=p11 lab=IB}
C {lab_pin.sym} 320 30 0 1 {name=p12 lab=bias_n}
C {lab_pin.sym} 320 0 0 1 {name=p13 lab=VCTL}
T {2 units: 5 nA for the nmos bias} 360 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=M3 l=30u w=1.5u ng=1 m=3 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=p14 lab=VCTL}
C {lab_pin.sym} 580 0 0 0 {name=p15 lab=IB}
C {lab_pin.sym} 620 30 0 1 {name=p16 lab=fold_p}
C {lab_pin.sym} 620 0 0 1 {name=p17 lab=VCTL}
T {3 units: 7.5 nA fold, long for matching} 660 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 0 0 0 {name=M4 l=30u w=1.5u ng=1 m=3 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=p18 lab=VCTL}
C {lab_pin.sym} 880 0 0 0 {name=p19 lab=IB}
C {lab_pin.sym} 920 30 0 1 {name=p20 lab=fold_n}
C {lab_pin.sym} 920 0 0 1 {name=p21 lab=VCTL}
T {3 units: 7.5 nA fold, long for matching} 960 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=M5 l=40u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=p22 lab=VCTL}
C {lab_pin.sym} 1180 0 0 0 {name=p23 lab=cascode}
C {lab_pin.sym} 1220 30 0 1 {name=p24 lab=cascode}
C {lab_pin.sym} 1220 0 0 1 {name=p25 lab=VCTL}
T {long and narrow: cascode gate 0.7 v below vctl} 1260 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 0 0 0 {name=M6 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=p26 lab=fold_p}
C {lab_pin.sym} 1480 0 0 0 {name=p27 lab=cascode}
C {lab_pin.sym} 1520 30 0 1 {name=p28 lab=stage}
C {lab_pin.sym} 1520 0 0 1 {name=p29 lab=VCTL}
T {cascode: folds sit 0.15 v below vctl} 1560 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=M7 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=p30 lab=fold_n}
C {lab_pin.sym} -20 200 0 0 {name=p31 lab=cascode}
C {lab_pin.sym} 20 230 0 1 {name=p32 lab=mirror}
C {lab_pin.sym} 20 200 0 1 {name=p33 lab=VCTL}
T {cascode: folds sit 0.15 v below vctl} 60 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 200 0 0 {name=M8 l=20u w=1.5u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=p34 lab=bias_n}
C {lab_pin.sym} 280 200 0 0 {name=p35 lab=bias_n}
C {lab_pin.sym} 320 230 0 1 {name=p36 lab=VSS}
C {lab_pin.sym} 320 200 0 1 {name=p37 lab=VSS}
T {nmos diode, 2 units} 360 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 200 0 0 {name=M9 l=20u w=1.5u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=p38 lab=tail}
C {lab_pin.sym} 580 200 0 0 {name=p39 lab=bias_n}
C {lab_pin.sym} 620 230 0 1 {name=p40 lab=VSS}
C {lab_pin.sym} 620 200 0 1 {name=p41 lab=VSS}
T {4 units: 10 nA tail} 660 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 200 0 0 {name=M10 l=20u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 1 {name=p42 lab=cascode}
C {lab_pin.sym} 880 200 0 0 {name=p43 lab=bias_n}
C {lab_pin.sym} 920 230 0 1 {name=p44 lab=VSS}
C {lab_pin.sym} 920 200 0 1 {name=p45 lab=VSS}
T {1 unit: 2.5 nA cascode bias} 960 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 200 0 0 {name=M11 l=40u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=p46 lab=stage}
C {lab_pin.sym} 1180 200 0 0 {name=p47 lab=mirror}
C {lab_pin.sym} 1220 230 0 1 {name=p48 lab=VSS}
C {lab_pin.sym} 1220 200 0 1 {name=p49 lab=VSS}
T {2.5 nA each, long for matching} 1260 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 200 0 0 {name=M12 l=40u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 170 0 1 {name=p50 lab=mirror}
C {lab_pin.sym} 1480 200 0 0 {name=p51 lab=mirror}
C {lab_pin.sym} 1520 230 0 1 {name=p52 lab=VSS}
C {lab_pin.sym} 1520 200 0 1 {name=p53 lab=VSS}
T {2.5 nA each, long for matching} 1560 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=M13 l=6u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=p54 lab=fold_p}
C {lab_pin.sym} -20 400 0 0 {name=p55 lab=inp_filtered}
C {lab_pin.sym} 20 430 0 1 {name=p56 lab=tail}
C {lab_pin.sym} 20 400 0 1 {name=p57 lab=VSS}
T {unit finger: 5 on inp to 7 on inn sets 10 mV} 60 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 400 0 0 {name=M14 l=6u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 370 0 1 {name=p58 lab=fold_p}
C {lab_pin.sym} 280 400 0 0 {name=p59 lab=inp_filtered}
C {lab_pin.sym} 320 430 0 1 {name=p60 lab=tail}
C {lab_pin.sym} 320 400 0 1 {name=p61 lab=VSS}
T {unit finger: 5 on inp to 7 on inn sets 10 mV} 360 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 400 0 0 {name=M15 l=6u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=p62 lab=fold_p}
C {lab_pin.sym} 580 400 0 0 {name=p63 lab=inp_filtered}
C {lab_pin.sym} 620 430 0 1 {name=p64 lab=tail}
C {lab_pin.sym} 620 400 0 1 {name=p65 lab=VSS}
T {unit finger: 5 on inp to 7 on inn sets 10 mV} 660 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 400 0 0 {name=M16 l=6u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 370 0 1 {name=p66 lab=fold_p}
C {lab_pin.sym} 880 400 0 0 {name=p67 lab=inp_filtered}
C {lab_pin.sym} 920 430 0 1 {name=p68 lab=tail}
C {lab_pin.sym} 920 400 0 1 {name=p69 lab=VSS}
T {unit finger: 5 on inp to 7 on inn sets 10 mV} 960 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 400 0 0 {name=M17 l=6u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=p70 lab=fold_p}
C {lab_pin.sym} 1180 400 0 0 {name=p71 lab=inp_filtered}
C {lab_pin.sym} 1220 430 0 1 {name=p72 lab=tail}
C {lab_pin.sym} 1220 400 0 1 {name=p73 lab=VSS}
T {unit finger: 5 on inp to 7 on inn sets 10 mV} 1260 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 400 0 0 {name=M18 l=6u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 370 0 1 {name=p74 lab=fold_n}
C {lab_pin.sym} 1480 400 0 0 {name=p75 lab=INN}
C {lab_pin.sym} 1520 430 0 1 {name=p76 lab=tail}
C {lab_pin.sym} 1520 400 0 1 {name=p77 lab=VSS}
T {unit finger: 5 on inp to 7 on inn sets 10 mV} 1560 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=M19 l=6u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=p78 lab=fold_n}
C {lab_pin.sym} -20 600 0 0 {name=p79 lab=INN}
C {lab_pin.sym} 20 630 0 1 {name=p80 lab=tail}
C {lab_pin.sym} 20 600 0 1 {name=p81 lab=VSS}
T {unit finger: 5 on inp to 7 on inn sets 10 mV} 60 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 600 0 0 {name=M20 l=6u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 570 0 1 {name=p82 lab=fold_n}
C {lab_pin.sym} 280 600 0 0 {name=p83 lab=INN}
C {lab_pin.sym} 320 630 0 1 {name=p84 lab=tail}
C {lab_pin.sym} 320 600 0 1 {name=p85 lab=VSS}
T {unit finger: 5 on inp to 7 on inn sets 10 mV} 360 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 600 0 0 {name=M21 l=6u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=p86 lab=fold_n}
C {lab_pin.sym} 580 600 0 0 {name=p87 lab=INN}
C {lab_pin.sym} 620 630 0 1 {name=p88 lab=tail}
C {lab_pin.sym} 620 600 0 1 {name=p89 lab=VSS}
T {unit finger: 5 on inp to 7 on inn sets 10 mV} 660 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 600 0 0 {name=M22 l=6u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 570 0 1 {name=p90 lab=fold_n}
C {lab_pin.sym} 880 600 0 0 {name=p91 lab=INN}
C {lab_pin.sym} 920 630 0 1 {name=p92 lab=tail}
C {lab_pin.sym} 920 600 0 1 {name=p93 lab=VSS}
T {unit finger: 5 on inp to 7 on inn sets 10 mV} 960 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 600 0 0 {name=M23 l=6u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=p94 lab=fold_n}
C {lab_pin.sym} 1180 600 0 0 {name=p95 lab=INN}
C {lab_pin.sym} 1220 630 0 1 {name=p96 lab=tail}
C {lab_pin.sym} 1220 600 0 1 {name=p97 lab=VSS}
T {unit finger: 5 on inp to 7 on inn sets 10 mV} 1260 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 600 0 0 {name=M24 l=6u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 570 0 1 {name=p98 lab=fold_n}
C {lab_pin.sym} 1480 600 0 0 {name=p99 lab=INN}
C {lab_pin.sym} 1520 630 0 1 {name=p100 lab=tail}
C {lab_pin.sym} 1520 600 0 1 {name=p101 lab=VSS}
T {unit finger: 5 on inp to 7 on inn sets 10 mV} 1560 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 800 0 0 {name=M30 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=p102 lab=OUT}
C {lab_pin.sym} -20 800 0 0 {name=p103 lab=stage}
C {lab_pin.sym} 20 830 0 1 {name=p104 lab=sink}
C {lab_pin.sym} 20 800 0 1 {name=p105 lab=VSS}
T {switches the limited pull-down} 60 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 800 0 0 {name=M31 l=30u w=1.5u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 770 0 1 {name=p106 lab=VCTL}
C {lab_pin.sym} 280 800 0 0 {name=p107 lab=IB}
C {lab_pin.sym} 320 830 0 1 {name=p108 lab=OUT}
C {lab_pin.sym} 320 800 0 1 {name=p109 lab=VCTL}
T {2 units: 5 nA pull-up} 360 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 800 0 0 {name=M32 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 770 0 1 {name=p110 lab=OUT}
C {lab_pin.sym} 580 800 0 0 {name=p111 lab=VSS}
C {lab_pin.sym} 620 830 0 1 {name=p112 lab=VSS}
C {lab_pin.sym} 620 800 0 1 {name=p113 lab=VSS}
T {gate at vss: leaks more than m31 when ib is open} 660 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 800 0 0 {name=C1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 900 770 0 0 {name=p114 lab=OUT}
C {lab_pin.sym} 900 830 0 0 {name=p115 lab=VSS}
T {wire load} 960 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 800 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1200 770 0 0 {name=p116 lab=stage}
C {lab_pin.sym} 1200 830 0 0 {name=p117 lab=VSS}
T {wire load} 1260 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 800 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1500 770 0 0 {name=p118 lab=tail}
C {lab_pin.sym} 1500 830 0 0 {name=p119 lab=VSS}
T {wire load} 1560 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1000 0 0 {name=M33 l=20u w=1.5u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=p130 lab=sink}
C {lab_pin.sym} -20 1000 0 0 {name=p131 lab=bias_n}
C {lab_pin.sym} 20 1030 0 1 {name=p132 lab=VSS}
C {lab_pin.sym} 20 1000 0 1 {name=p133 lab=VSS}
T {4 units: 10 nA pull-down, twice the pull-up, so both output edges slew at 5 nA} 60 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 1000 0 0 {name=C4 model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 970 0 0 {name=p134 lab=OUT}
C {lab_pin.sym} 300 1030 0 0 {name=p135 lab=VSS}
T {0.2 pF at 5 nA: about 60 us to the driver's trip point, longer than the coil's L/R, so the switch does not chatter at turn-on} 360 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 1300 0 0 {name=R1 w=0.5e-6 l=550e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1270 0 0 {name=p160 lab=INP}
C {lab_pin.sym} 0 1330 0 0 {name=p161 lab=inp_filtered_1}
C {sg13g2_pr/rhigh.sym} 300 1300 0 0 {name=R2 w=0.5e-6 l=550e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 1270 0 0 {name=p162 lab=inp_filtered_1}
C {lab_pin.sym} 300 1330 0 0 {name=p163 lab=inp_filtered_2}
C {sg13g2_pr/rhigh.sym} 600 1300 0 0 {name=R3 w=0.5e-6 l=550e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 1270 0 0 {name=p164 lab=inp_filtered_2}
C {lab_pin.sym} 600 1330 0 0 {name=p165 lab=inp_filtered_3}
C {sg13g2_pr/rhigh.sym} 900 1300 0 0 {name=R4 w=0.5e-6 l=550e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 1270 0 0 {name=p166 lab=inp_filtered_3}
C {lab_pin.sym} 900 1330 0 0 {name=p167 lab=inp_filtered}
T {four 550u segments, about 6 MOhm with the cap: 30 us, which averages the ringing of the coil against the pin capacitance after each turn-off} 0 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 1300 0 0 {name=C5 model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 1270 0 0 {name=p168 lab=inp_filtered}
C {lab_pin.sym} 1300 1330 0 0 {name=p169 lab=VSS}
T {5 pF} 1360 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1600 0 0 {name=M34 l=30u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=p170 lab=VCTL}
C {lab_pin.sym} -20 1600 0 0 {name=p171 lab=IB}
C {lab_pin.sym} 20 1630 0 1 {name=p172 lab=hysteresis}
C {lab_pin.sym} 20 1600 0 1 {name=p173 lab=VCTL}
T {1 unit: 2.5 nA into the stage while the switch is open} 60 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1600 0 0 {name=M35 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1570 0 1 {name=p174 lab=hysteresis}
C {lab_pin.sym} 280 1600 0 0 {name=p175 lab=CLOSED}
C {lab_pin.sym} 320 1630 0 1 {name=p176 lab=stage}
C {lab_pin.sym} 320 1600 0 1 {name=p177 lab=VCTL}
T {turn-on hysteresis: on while the driver holds the switch open, so it follows the switch itself} 360 1640 0 0 0.2 0.2 {}
