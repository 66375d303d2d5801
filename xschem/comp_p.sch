v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1900 -600 0 1 {name=p0 lab=VCTL}
C {iopin.sym} -1900 600 0 1 {name=p1 lab=VSS}
C {iopin.sym} -1900 -440 0 1 {name=p2 lab=IB}
C {ipin.sym} -1900 -100 0 0 {name=p3 lab=INP}
C {ipin.sym} -1900 -20 0 0 {name=p4 lab=INN}
C {opin.sym} 2680 0 0 0 {name=p5 lab=OUT}
C {ipin.sym} -1900 -220 0 0 {name=p178 lab=CLOSED}
N -1900 -600 -1620 -600 {}
N -1620 -600 -1420 -600 {}
N -1420 -600 -1180 -600 {}
N -1180 -600 1400 -600 {}
N 1400 -600 1800 -600 {}
N -1900 600 -700 600 {}
N -700 600 440 600 {}
N 440 600 660 600 {}
N 660 600 800 600 {}
N 800 600 1240 600 {}
N 1240 600 1600 600 {}
N 1600 600 1800 600 {}
N 1800 600 2080 600 {}
N 2080 600 2240 600 {}
N 2240 600 2380 600 {}
N 2380 600 2420 600 {}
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
C {sg13g2_pr/sg13_hv_pmos.sym} -1440 -520 0 0 {name=M2 l=30u w=1.5u ng=1 m=6 model=sg13_hv_pmos spiceprefix=X}
N -1420 -550 -1420 -600 {}
N -1420 -520 -1420 -550 {}
N -1420 -490 -1420 -400 {}
T {6 units: 15 nA tail} -1400 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1200 -520 0 0 {name=M34 l=30u w=1.5u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
N -1180 -550 -1180 -600 {}
N -1180 -520 -1180 -550 {}
N -1180 -490 -1180 -450 {}
C {lab_pin.sym} -1220 -520 0 0 {name=p6 lab=IB}
C {lab_pin.sym} -1180 -450 0 1 {name=p7 lab=bias_n}
T {2 units: 5 nA into the nmos bias} -1080 -540 0 0 0.2 0.2 {}
N -1420 -400 -960 -400 {}
N -960 -400 -700 -400 {}
N -700 -400 -580 -400 {}
N -580 -400 -420 -400 {}
N -420 -400 -260 -400 {}
N -260 -400 60 -400 {}
N 60 -400 220 -400 {}
N 220 -400 380 -400 {}
N 380 -400 540 -400 {}
C {lab_wire.sym} -700 -400 0 0 {name=p8 lab=tail}
N -960 -400 -960 -360 {}
C {sg13g2_pr/cap_cpara.sym} -960 -330 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
N -960 -300 -960 -270 {}
C {lab_pin.sym} -960 -270 0 0 {name=p9 lab=VSS}
T {wire load} -945 -290 0 0 0.2 0.2 {}
N -1900 -20 -1200 -20 {}
N -1200 -20 -1200 30 {}
C {sg13g2_pr/rhigh.sym} -1200 60 0 1 {name=R1 w=0.5e-6 l=550e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
N -1200 90 -1200 110 {}
N -1200 110 -1200 130 {}
C {lab_pin.sym} -1200 110 0 1 {name=p10 lab=inn_filtered_1}
C {sg13g2_pr/rhigh.sym} -1200 160 0 1 {name=R2 w=0.5e-6 l=550e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
N -1200 190 -1200 210 {}
N -1200 210 -1200 230 {}
C {lab_pin.sym} -1200 210 0 1 {name=p11 lab=inn_filtered_2}
C {sg13g2_pr/rhigh.sym} -1200 260 0 1 {name=R3 w=0.5e-6 l=550e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
N -1200 290 -1200 310 {}
N -1200 310 -1200 330 {}
C {lab_pin.sym} -1200 310 0 1 {name=p12 lab=inn_filtered_3}
C {sg13g2_pr/rhigh.sym} -1200 360 0 1 {name=R4 w=0.5e-6 l=550e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
N -1200 390 -1200 440 {}
N -1200 440 -1000 440 {}
N -1000 440 -700 440 {}
N -700 440 -700 470 {}
N -1000 440 -1000 -140 {}
T {four 550u segments, about 6 MOhm with the cap: 30 us, which averages the ringing of the coil against the pin capacitance after each turn-off} -1700 470 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -700 500 0 0 {name=C5 model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
N -700 530 -700 600 {}
T {5 pF} -685 540 0 0 0.2 0.2 {}
N -1000 -140 -800 -140 {}
N -800 -140 -620 -140 {}
N -620 -140 -460 -140 {}
N -460 -140 -300 -140 {}
C {lab_wire.sym} -800 -140 0 0 {name=p13 lab=inn_filtered}
N -1900 -100 100 -100 {}
N 100 -100 260 -100 {}
N 260 -100 420 -100 {}
N 420 -100 580 -100 {}
N -580 -190 -420 -190 {}
N -420 -190 -260 -190 {}
N -260 -190 -160 -190 {}
N 60 -190 220 -190 {}
N 220 -190 380 -190 {}
N 380 -190 540 -190 {}
N 540 -190 660 -190 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -600 -260 0 0 {name=M7 l=8u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N -580 -290 -580 -400 {}
N -580 -230 -580 -190 {}
N -620 -260 -620 -140 {}
N -580 -260 -540 -260 {}
C {lab_pin.sym} -540 -260 0 1 {name=p14 lab=VCTL}
C {sg13g2_pr/sg13_hv_pmos.sym} -440 -260 0 0 {name=M8 l=8u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N -420 -290 -420 -400 {}
N -420 -230 -420 -190 {}
N -460 -260 -460 -140 {}
N -420 -260 -380 -260 {}
C {lab_pin.sym} -380 -260 0 1 {name=p15 lab=VCTL}
C {sg13g2_pr/sg13_hv_pmos.sym} -280 -260 0 0 {name=M9 l=8u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N -260 -290 -260 -400 {}
N -260 -230 -260 -190 {}
N -300 -260 -300 -140 {}
N -260 -260 -220 -260 {}
C {lab_pin.sym} -220 -260 0 1 {name=p16 lab=VCTL}
C {sg13g2_pr/sg13_hv_pmos.sym} 80 -260 0 1 {name=M3 l=8u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 60 -290 60 -400 {}
N 60 -230 60 -190 {}
N 100 -260 100 -100 {}
N 60 -260 20 -260 {}
C {lab_pin.sym} 20 -260 0 0 {name=p17 lab=VCTL}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 -260 0 1 {name=M4 l=8u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 220 -290 220 -400 {}
N 220 -230 220 -190 {}
N 260 -260 260 -100 {}
N 220 -260 180 -260 {}
C {lab_pin.sym} 180 -260 0 0 {name=p18 lab=VCTL}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -260 0 1 {name=M5 l=8u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 380 -290 380 -400 {}
N 380 -230 380 -190 {}
N 420 -260 420 -100 {}
N 380 -260 340 -260 {}
C {lab_pin.sym} 340 -260 0 0 {name=p19 lab=VCTL}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 -260 0 1 {name=M6 l=8u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 540 -290 540 -400 {}
N 540 -230 540 -190 {}
N 580 -260 580 -100 {}
N 540 -260 500 -260 {}
C {lab_pin.sym} 500 -260 0 0 {name=p20 lab=VCTL}
T {unit finger, well at vctl: 4 on inp to 3 on inn sets 10 mV} -120 -60 0 0 0.2 0.2 {}
N -160 -190 -160 100 {}
N -160 100 -160 400 {}
N -160 400 440 400 {}
N 440 400 440 440 {}
N 440 440 440 490 {}
C {lab_pin.sym} -160 100 0 1 {name=p21 lab=mirror}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 520 0 1 {name=M21 l=40u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 440 550 440 600 {}
N 440 520 440 550 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 520 0 0 {name=M20 l=40u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 660 550 660 600 {}
N 660 520 660 550 {}
N 440 440 550 440 {}
N 550 440 550 520 {}
N 480 520 550 520 {}
N 550 520 620 520 {}
T {7.5 nA each, long for matching} 420 620 0 0 0.2 0.2 {}
N 660 -190 660 200 {}
N 660 200 660 490 {}
N 660 200 800 200 {}
N 800 200 1000 200 {}
N 1000 200 1240 200 {}
N 1240 200 1400 200 {}
N 1400 200 1760 200 {}
C {lab_wire.sym} 1000 200 0 0 {name=p22 lab=stage}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 320 0 0 {name=M22 l=5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 800 290 800 200 {}
N 800 350 800 380 {}
N 800 380 800 600 {}
N 760 320 760 380 {}
N 760 380 800 380 {}
N 800 320 840 320 {}
C {lab_pin.sym} 840 320 0 1 {name=p23 lab=tail}
T {well at the tail: clamps stage 0.2 v below the tail} 820 400 0 0 0.2 0.2 {}
N 1240 200 1240 470 {}
C {sg13g2_pr/cap_cpara.sym} 1240 500 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
N 1240 530 1240 600 {}
T {wire load} 1255 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1380 -520 0 0 {name=M37 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1400 -550 1400 -600 {}
N 1400 -520 1400 -550 {}
N 1400 -490 1400 -420 {}
N 1400 -420 1400 -350 {}
C {lab_pin.sym} 1360 -520 0 0 {name=p24 lab=CLOSED}
C {lab_pin.sym} 1400 -420 0 1 {name=p25 lab=hysteresis}
T {turn-on hysteresis, on while the driver holds the switch open. It sits on the supply side, so its gate edge does not kick the stage} 1340 -470 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1380 -320 0 0 {name=M36 l=30u w=1.5u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
N 1400 -290 1400 200 {}
N 1400 -320 1440 -320 {}
C {lab_pin.sym} 1440 -320 0 1 {name=p26 lab=VCTL}
C {lab_pin.sym} 1360 -320 0 0 {name=p27 lab=IB}
T {2 units: 5 nA into the stage while the switch is open} 1340 -270 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1780 -520 0 0 {name=M31 l=30u w=1.5u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
N 1800 -550 1800 -600 {}
N 1800 -520 1800 -550 {}
N 1800 -490 1800 0 {}
N 1800 0 1800 170 {}
C {lab_pin.sym} 1760 -520 0 0 {name=p28 lab=IB}
T {2 units: 5 nA pull-up} 1820 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1780 200 0 0 {name=M30 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1800 200 1840 200 {}
C {lab_pin.sym} 1840 200 0 1 {name=p29 lab=VSS}
N 1800 230 1800 360 {}
N 1800 360 1800 490 {}
C {lab_pin.sym} 1800 360 0 1 {name=p30 lab=sink}
T {switches the limited pull-down} 1820 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1780 520 0 0 {name=M33 l=20u w=1.5u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
N 1800 550 1800 600 {}
N 1800 520 1800 550 {}
T {4 units: 10 nA pull-down, twice the pull-up, so both output edges slew at 5 nA} 1820 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1620 520 0 1 {name=M35 l=20u w=1.5u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
N 1600 550 1600 600 {}
N 1600 520 1600 550 {}
N 1600 490 1600 440 {}
N 1600 440 1600 400 {}
C {lab_pin.sym} 1600 400 0 0 {name=p31 lab=bias_n}
N 1600 440 1700 440 {}
N 1700 440 1700 520 {}
N 1640 520 1700 520 {}
N 1700 520 1760 520 {}
T {nmos bias diode for the pull-down limit} 1440 620 0 0 0.2 0.2 {}
N 1800 0 2080 0 {}
N 2080 0 2240 0 {}
N 2240 0 2420 0 {}
N 2420 0 2680 0 {}
N 2080 0 2080 70 {}
C {sg13g2_pr/cap_cmim.sym} 2080 100 0 0 {name=C4 model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
N 2080 130 2080 600 {}
T {0.2 pF at 5 nA: about 60 us to the driver's trip point, longer than the coil's L/R, so the switch does not chatter at turn-on} 1820 -40 0 0 0.2 0.2 {}
N 2240 0 2240 70 {}
C {sg13g2_pr/cap_cpara.sym} 2240 100 0 0 {name=C1 model=cparasitic C=10f spiceprefix=X}
N 2240 130 2240 600 {}
T {wire load} 2255 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 520 0 0 {name=M32 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2420 0 2420 490 {}
N 2380 520 2380 600 {}
N 2420 550 2420 600 {}
N 2420 520 2420 550 {}
T {gate at vss: leaks more than m31 when ib is open} 2440 450 0 0 0.2 0.2 {}
