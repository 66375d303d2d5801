* pump rail build-up and clamp
.include ../build/xschem/pump.spice

.param freq=10
.param cycles=100
.param tstop={cycles/freq}
.csparam tstop={tstop}
.csparam tlast={(cycles-1)/freq}
.csparam tprev={(cycles-2)/freq}
.csparam maxstep={1/(400*freq)}
.csparam hold={tstop/4}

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

* clamp at 2.0, 2.8, 3.0 and 3.2 V, each held a quarter of the run
vstep aux_step 0 pwl(0 0 10m 2.0 {tstop/4} 2.0 {tstop/4+10m} 2.8 {tstop/2} 2.8 {tstop/2+10m} 3.0 {3*tstop/4} 3.0 {3*tstop/4+10m} 3.2 {tstop} 3.2)
vstep3 p3_step 0 pwl(0 0 10m 2.0 {tstop/4} 2.0 {tstop/4+10m} 2.8 {tstop/2} 2.8 {tstop/2+10m} 3.0 {3*tstop/4} 3.0 {3*tstop/4+10m} 3.2 {tstop} 3.2)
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

* fixed levels, read at the end of each hold
let t20 = hold - 1m
let t28 = 2*hold - 1m
let t30 = 3*hold - 1m
let t32 = 4*hold - 1m
meas tran clamp_2v0_a find i(vstep) at=$&t20
meas tran clamp_2v8_a find i(vstep) at=$&t28
meas tran clamp_3v0_a find i(vstep) at=$&t30
meas tran clamp_3v2_a find i(vstep) at=$&t32
let i_clamp_2v0_na = -clamp_2v0_a*1e9
let i_clamp_2v8_na = -clamp_2v8_a*1e9
let i_clamp_3v0_na = -clamp_3v0_a*1e9
let i_clamp_3v2_na = -clamp_3v2_a*1e9

print vaux_mean_v vaux_max_v vaux_ripple_mv vaux_drift_mv i_clamp_na
print i_clamp_2v0_na i_clamp_2v8_na i_clamp_3v0_na i_clamp_3v2_na
.endc
.end
