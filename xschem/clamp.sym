v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 -80 60 80 60 {}
L 4 -80 -60 -80 60 {}
L 4 80 -60 80 60 {}
L 4 0 -80 0 -60 {}
L 4 -100 0 -80 0 {}
L 4 0 60 0 80 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VAUX dir=inout sim_pinnumber=1}
B 5 -102.5 -2.5 -97.5 2.5 {name=SENSE dir=in sim_pinnumber=2}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout sim_pinnumber=3}
T {VAUX} 5 -55 0 0 0.15 0.15 {}
T {SENSE} -75 -5 0 0 0.15 0.15 {}
T {VSS} 5 45 0 0 0.15 0.15 {}
T {@symname} -30 -20 0 0 0.25 0.25 {}
T {@name} 85 -75 0 0 0.2 0.2 {}
