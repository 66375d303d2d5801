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
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=M2 l=30u w=1.5u ng=1 m=6 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=p10 lab=VCTL}
C {lab_pin.sym} 280 0 0 0 {name=p11 lab=IB}
C {lab_pin.sym} 320 30 0 1 {name=p12 lab=tail}
C {lab_pin.sym} 320 0 0 1 {name=p13 lab=VCTL}
T {6 units: 15 nA tail} 360 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=M3 l=8u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=p14 lab=tail}
C {lab_pin.sym} 580 0 0 0 {name=p15 lab=INP}
C {lab_pin.sym} 620 30 0 1 {name=p16 lab=stage}
C {lab_pin.sym} 620 0 0 1 {name=p17 lab=VCTL}
T {unit finger, well at vctl: 4 on inp to 3 on inn sets 10 mV} 660 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 0 0 0 {name=M4 l=8u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=p18 lab=tail}
C {lab_pin.sym} 880 0 0 0 {name=p19 lab=INP}
C {lab_pin.sym} 920 30 0 1 {name=p20 lab=stage}
C {lab_pin.sym} 920 0 0 1 {name=p21 lab=VCTL}
T {unit finger, well at vctl: 4 on inp to 3 on inn sets 10 mV} 960 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=M5 l=8u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=p22 lab=tail}
C {lab_pin.sym} 1180 0 0 0 {name=p23 lab=INP}
C {lab_pin.sym} 1220 30 0 1 {name=p24 lab=stage}
C {lab_pin.sym} 1220 0 0 1 {name=p25 lab=VCTL}
T {unit finger, well at vctl: 4 on inp to 3 on inn sets 10 mV} 1260 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 0 0 0 {name=M6 l=8u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=p26 lab=tail}
C {lab_pin.sym} 1480 0 0 0 {name=p27 lab=INP}
C {lab_pin.sym} 1520 30 0 1 {name=p28 lab=stage}
C {lab_pin.sym} 1520 0 0 1 {name=p29 lab=VCTL}
T {unit finger, well at vctl: 4 on inp to 3 on inn sets 10 mV} 1560 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=M7 l=8u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=p30 lab=tail}
C {lab_pin.sym} -20 200 0 0 {name=p31 lab=inn_filtered}
C {lab_pin.sym} 20 230 0 1 {name=p32 lab=mirror}
C {lab_pin.sym} 20 200 0 1 {name=p33 lab=VCTL}
T {unit finger, well at vctl: 4 on inp to 3 on inn sets 10 mV} 60 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 200 0 0 {name=M8 l=8u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=p34 lab=tail}
C {lab_pin.sym} 280 200 0 0 {name=p35 lab=inn_filtered}
C {lab_pin.sym} 320 230 0 1 {name=p36 lab=mirror}
C {lab_pin.sym} 320 200 0 1 {name=p37 lab=VCTL}
T {unit finger, well at vctl: 4 on inp to 3 on inn sets 10 mV} 360 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 200 0 0 {name=M9 l=8u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=p38 lab=tail}
C {lab_pin.sym} 580 200 0 0 {name=p39 lab=inn_filtered}
C {lab_pin.sym} 620 230 0 1 {name=p40 lab=mirror}
C {lab_pin.sym} 620 200 0 1 {name=p41 lab=VCTL}
T {unit finger, well at vctl: 4 on inp to 3 on inn sets 10 mV} 660 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 200 0 0 {name=M20 l=40u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 1 {name=p42 lab=stage}
C {lab_pin.sym} 880 200 0 0 {name=p43 lab=mirror}
C {lab_pin.sym} 920 230 0 1 {name=p44 lab=VSS}
C {lab_pin.sym} 920 200 0 1 {name=p45 lab=VSS}
T {7.5 nA each, long for matching} 960 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 200 0 0 {name=M21 l=40u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=p46 lab=mirror}
C {lab_pin.sym} 1180 200 0 0 {name=p47 lab=mirror}
C {lab_pin.sym} 1220 230 0 1 {name=p48 lab=VSS}
C {lab_pin.sym} 1220 200 0 1 {name=p49 lab=VSS}
T {7.5 nA each, long for matching} 1260 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 200 0 0 {name=M22 l=5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 170 0 1 {name=p50 lab=stage}
C {lab_pin.sym} 1480 200 0 0 {name=p51 lab=VSS}
C {lab_pin.sym} 1520 230 0 1 {name=p52 lab=VSS}
C {lab_pin.sym} 1520 200 0 1 {name=p53 lab=tail}
T {well at the tail: clamps stage 0.2 v below the tail} 1560 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=M30 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=p54 lab=OUT}
C {lab_pin.sym} -20 400 0 0 {name=p55 lab=stage}
C {lab_pin.sym} 20 430 0 1 {name=p56 lab=sink}
C {lab_pin.sym} 20 400 0 1 {name=p57 lab=VSS}
T {switches the limited pull-down} 60 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 400 0 0 {name=M31 l=30u w=1.5u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 370 0 1 {name=p58 lab=VCTL}
C {lab_pin.sym} 280 400 0 0 {name=p59 lab=IB}
C {lab_pin.sym} 320 430 0 1 {name=p60 lab=OUT}
C {lab_pin.sym} 320 400 0 1 {name=p61 lab=VCTL}
T {2 units: 5 nA pull-up} 360 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 400 0 0 {name=M32 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=p62 lab=OUT}
C {lab_pin.sym} 580 400 0 0 {name=p63 lab=VSS}
C {lab_pin.sym} 620 430 0 1 {name=p64 lab=VSS}
C {lab_pin.sym} 620 400 0 1 {name=p65 lab=VSS}
T {gate at vss: leaks more than m31 when ib is open} 660 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 400 0 0 {name=C1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 900 370 0 0 {name=p66 lab=OUT}
C {lab_pin.sym} 900 430 0 0 {name=p67 lab=VSS}
T {wire load} 960 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 400 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1200 370 0 0 {name=p68 lab=stage}
C {lab_pin.sym} 1200 430 0 0 {name=p69 lab=VSS}
T {wire load} 1260 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 400 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1500 370 0 0 {name=p70 lab=tail}
C {lab_pin.sym} 1500 430 0 0 {name=p71 lab=VSS}
T {wire load} 1560 440 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1000 0 0 {name=M34 l=30u w=1.5u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 970 0 1 {name=p136 lab=VCTL}
C {lab_pin.sym} 580 1000 0 0 {name=p137 lab=IB}
C {lab_pin.sym} 620 1030 0 1 {name=p138 lab=bias_n}
C {lab_pin.sym} 620 1000 0 1 {name=p139 lab=VCTL}
T {2 units: 5 nA into the nmos bias} 660 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1000 0 0 {name=M35 l=20u w=1.5u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 970 0 1 {name=p140 lab=bias_n}
C {lab_pin.sym} 880 1000 0 0 {name=p141 lab=bias_n}
C {lab_pin.sym} 920 1030 0 1 {name=p142 lab=VSS}
C {lab_pin.sym} 920 1000 0 1 {name=p143 lab=VSS}
T {nmos bias diode for the pull-down limit} 960 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 1300 0 0 {name=R1 w=0.5e-6 l=550e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1270 0 0 {name=p160 lab=INN}
C {lab_pin.sym} 0 1330 0 0 {name=p161 lab=inn_filtered_1}
C {sg13g2_pr/rhigh.sym} 300 1300 0 0 {name=R2 w=0.5e-6 l=550e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 1270 0 0 {name=p162 lab=inn_filtered_1}
C {lab_pin.sym} 300 1330 0 0 {name=p163 lab=inn_filtered_2}
C {sg13g2_pr/rhigh.sym} 600 1300 0 0 {name=R3 w=0.5e-6 l=550e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 1270 0 0 {name=p164 lab=inn_filtered_2}
C {lab_pin.sym} 600 1330 0 0 {name=p165 lab=inn_filtered_3}
C {sg13g2_pr/rhigh.sym} 900 1300 0 0 {name=R4 w=0.5e-6 l=550e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 1270 0 0 {name=p166 lab=inn_filtered_3}
C {lab_pin.sym} 900 1330 0 0 {name=p167 lab=inn_filtered}
T {four 550u segments, about 6 MOhm with the cap: 30 us, which averages the ringing of the coil against the pin capacitance after each turn-off} 0 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 1300 0 0 {name=C5 model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 1270 0 0 {name=p168 lab=inn_filtered}
C {lab_pin.sym} 1300 1330 0 0 {name=p169 lab=VSS}
T {5 pF} 1360 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1600 0 0 {name=M36 l=30u w=1.5u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=p170 lab=hysteresis}
C {lab_pin.sym} -20 1600 0 0 {name=p171 lab=IB}
C {lab_pin.sym} 20 1630 0 1 {name=p172 lab=stage}
C {lab_pin.sym} 20 1600 0 1 {name=p173 lab=VCTL}
T {2 units: 5 nA into the stage while the switch is open} 60 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1600 0 0 {name=M37 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1570 0 1 {name=p174 lab=VCTL}
C {lab_pin.sym} 280 1600 0 0 {name=p175 lab=CLOSED}
C {lab_pin.sym} 320 1630 0 1 {name=p176 lab=hysteresis}
C {lab_pin.sym} 320 1600 0 1 {name=p177 lab=VCTL}
T {turn-on hysteresis, on while the driver holds the switch open. It sits on the supply side, so its gate edge does not kick the stage} 360 1640 0 0 0.2 0.2 {}
