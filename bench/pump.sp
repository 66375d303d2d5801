* pump rail build-up and clamp
.include ../build/xschem/pump.spice

.param freq=10
.param cycles=100
.param tstop={cycles/freq}
.csparam tstop={tstop}
.csparam tlast={(cycles-1)/freq}
.csparam tprev={(cycles-2)/freq}
.csparam maxstep={1/(400*freq)}
.param hold={tstop/31}
.csparam hold={hold}

* coil node, starting at its low end
vcoil coil 0 sin({0.925*vdd} {0.96*vdd} {freq} 0 0 -90)
rsource coil vin 40

* board
cp1 vin p1 220n
cp2 p2 0 220n
cp3 vin p3 220n
cres vaux 0 470n
* bias, comparators and drivers draw about 250 nA at the rail
rload vaux 0 {10.8meg*vdd}

xdut vin p1 p2 p3 vaux 0 pump

* clamp ammeter
* A second copy follows the rail. Its P3 follows too, so that its D4 carries nothing and the source current is the clamp's.
eaux aux_copy 0 vaux 0 1
ep3 p3_copy 0 vaux 0 1
xcopy 0 0 0 p3_copy aux_copy 0 pump

* clamp curve from 2.00 to 3.50 V in 50 mV steps, each held a 31st of the run, on a copy whose P3 follows too
vstep aux_step 0 pwl(0 0 10m 2.00 {hold} 2.00 {hold+10m} 2.05 {2*hold} 2.05 {2*hold+10m} 2.10
+ {3*hold} 2.10 {3*hold+10m} 2.15 {4*hold} 2.15 {4*hold+10m} 2.20 {5*hold} 2.20 {5*hold+10m} 2.25
+ {6*hold} 2.25 {6*hold+10m} 2.30 {7*hold} 2.30 {7*hold+10m} 2.35 {8*hold} 2.35 {8*hold+10m} 2.40
+ {9*hold} 2.40 {9*hold+10m} 2.45 {10*hold} 2.45 {10*hold+10m} 2.50 {11*hold} 2.50 {11*hold+10m} 2.55
+ {12*hold} 2.55 {12*hold+10m} 2.60 {13*hold} 2.60 {13*hold+10m} 2.65 {14*hold} 2.65 {14*hold+10m} 2.70
+ {15*hold} 2.70 {15*hold+10m} 2.75 {16*hold} 2.75 {16*hold+10m} 2.80 {17*hold} 2.80 {17*hold+10m} 2.85
+ {18*hold} 2.85 {18*hold+10m} 2.90 {19*hold} 2.90 {19*hold+10m} 2.95 {20*hold} 2.95 {20*hold+10m} 3.00
+ {21*hold} 3.00 {21*hold+10m} 3.05 {22*hold} 3.05 {22*hold+10m} 3.10 {23*hold} 3.10 {23*hold+10m} 3.15
+ {24*hold} 3.15 {24*hold+10m} 3.20 {25*hold} 3.20 {25*hold+10m} 3.25 {26*hold} 3.25 {26*hold+10m} 3.30
+ {27*hold} 3.30 {27*hold+10m} 3.35 {28*hold} 3.35 {28*hold+10m} 3.40 {29*hold} 3.40 {29*hold+10m} 3.45
+ {30*hold} 3.45 {30*hold+10m} 3.50 {31*hold} 3.50)
estep3 p3_step 0 aux_step 0 1
xstep 0 0 0 p3_step aux_step 0 pump

.control
set num_threads=1
save v(vaux) i(eaux) i(vstep)
* every capacitor starts empty
tran $&maxstep $&tstop 0 $&maxstep uic

* rail over the last cycle
meas tran vaux_mean_v avg v(vaux) from=$&tlast to=$&tstop
meas tran vaux_prev_v avg v(vaux) from=$&tprev to=$&tlast
meas tran vaux_max_v max v(vaux)
meas tran vaux_pp_v pp v(vaux) from=$&tlast to=$&tstop
meas tran clamp_mean_a avg i(eaux) from=$&tlast to=$&tstop
let vaux_ripple_mv = vaux_pp_v*1e3
let vaux_drift_mv = (vaux_mean_v - vaux_prev_v)*1e3
let i_clamp_na = -clamp_mean_a*1e9

* fixed levels, read at the end of their holds
let t20 = hold - 1m
let t28 = 17*hold - 1m
let t30 = 21*hold - 1m
let t32 = 25*hold - 1m
meas tran clamp_2v0_a find i(vstep) at=$&t20
meas tran clamp_2v8_a find i(vstep) at=$&t28
meas tran clamp_3v0_a find i(vstep) at=$&t30
meas tran clamp_3v2_a find i(vstep) at=$&t32
let i_clamp_2v0_na = -clamp_2v0_a*1e9
let i_clamp_2v8_na = -clamp_2v8_a*1e9
let i_clamp_3v0_na = -clamp_3v0_a*1e9
let i_clamp_3v2_na = -clamp_3v2_a*1e9

* whole curve, one figure a step
let level_index = 0
foreach level 2v00 2v05 2v10 2v15 2v20 2v25 2v30 2v35 2v40 2v45 2v50 2v55 2v60 2v65 2v70 2v75 2v80 2v85 2v90 2v95 3v00 3v05 3v10 3v15 3v20 3v25 3v30 3v35 3v40 3v45 3v50
  let read_time = (level_index + 1)*hold - 1m
  meas tran curve_a find i(vstep) at=$&read_time
  let curve_na = -curve_a*1e9
  echo "i_clamp_{$level}_na = $&curve_na"
  unlet curve_a
  let level_index = level_index + 1
end

print vaux_mean_v vaux_max_v vaux_ripple_mv vaux_drift_mv i_clamp_na
print i_clamp_2v0_na i_clamp_2v8_na i_clamp_3v0_na i_clamp_3v2_na
.endc
.end
