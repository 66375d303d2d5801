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
C {xschem/clamp.sym} 620 0 0 0 {name=x1}
N 620 -600 620 -200 {}
N 620 -200 620 -80 {}
N 620 80 620 600 {}
N 520 0 480 0 {}
N 480 0 480 -200 {}
N 480 -200 620 -200 {}
T {shunt clamp with a bandgap trip near 3.2 V (xschem/clamp.sch)} 700 -40 0 0 0.2 0.2 {}
T {SENSE is tied to VAUX here, so the loop can be broken at SENSE in a testbench} 700 -10 0 0 0.2 0.2 {}
