bias start-up from zero on a slow and a fast VCTL ramp against a copy held at the final VCTL

.include build/xschem/bias.spice

.param vfinal = {2.9*vdd - 0.3}
.param tramp = {0.1 + (vfinal - 0.5)}
.param tslow = {tramp + 0.1}
.param tfast = 0.1
.param tstop = {tslow + 1m}
.csparam tslow = {tslow}
.csparam tfast = {tfast}
.csparam tramp = {tramp}
.csparam tstop = {tstop}

* pump rate: 0.5 V in the first 100 ms cycle, then 0.1 V a cycle
vslow supply_slow 0 pwl(0 0 0.1 0.5 {tramp} {vfinal})
rslow supply_slow vctl_slow 10k
* board reservoir; behind 10 kOhm alone the READY edge stops ngspice at ff (timestep too small)
cslow vctl_slow 0 470n
vfast supply_fast 0 pwl(0 0 10u {vfinal})
rfast supply_fast vctl_fast 10k
vref supply_ref 0 {vfinal}
rref supply_ref vctl_ref 10k

* kick into the reference's nbias, so that the reference runs with its own start-up leg cut and a start-up
* fault shows as a low ratio, not as a missing reference; it ends long before the readings
.param ikick = 100n
ikick 0 xref.nbias pulse(0 {ikick} 1m 100u 100u 1m)

* ammeters into each copy
vsupply_slow vctl_slow ctl_slow 0
vsupply_fast vctl_fast ctl_fast 0
vsupply_ref vctl_ref ctl_ref 0

xslow ctl_slow 0 ib1_slow ib2_slow ready_slow bias
xfast ctl_fast 0 ib1_fast ib2_fast ready_fast bias
xref ctl_ref 0 ib1_ref ib2_ref ready_ref bias

* comparator inputs: diode-connected PMOS per output
.subckt comparator_input vctl ib
vsense vctl supply 0
xload ib ib supply vctl sg13_hv_pmos w=2u l=4u ng=1 m=1
.ends

* switch enable inputs on READY
.subckt enable_input vctl in
xp out in vctl vctl sg13_hv_pmos w=1u l=0.45u ng=1 m=1
xn out in 0 0 sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
.ends

xin1_slow ctl_slow ib1_slow comparator_input
xin2_slow ctl_slow ib2_slow comparator_input
xin1_fast ctl_fast ib1_fast comparator_input
xin2_fast ctl_fast ib2_fast comparator_input
xin1_ref ctl_ref ib1_ref comparator_input
xin2_ref ctl_ref ib2_ref comparator_input
xen1_slow ctl_slow ready_slow enable_input
xen2_slow ctl_slow ready_slow enable_input
xen1_fast ctl_fast ready_fast enable_input
xen2_fast ctl_fast ready_fast enable_input
xen1_ref ctl_ref ready_ref enable_input
xen2_ref ctl_ref ready_ref enable_input

* ready threshold at half of the slow copy's VCTL
ehalf half_slow 0 ctl_slow 0 0.5

.control
set num_threads=1
save v(ctl_slow) v(ctl_fast) v(ctl_ref) v(ready_slow) v(ready_fast) v(half_slow)
+ i(vsupply_slow) i(vsupply_fast) i(vsupply_ref)
+ i(v.xin1_slow.vsense) i(v.xin1_fast.vsense) i(v.xin1_ref.vsense)
+ i(v.xin2_ref.vsense)
+ @n.xslow.xm15.nsg13_hv_nmos[ids] @n.xfast.xm15.nsg13_hv_nmos[ids]
tran 100u $&tstop 0 1m

meas tran ib_ref find i(v.xin1_ref.vsense) at=$&tslow
meas tran ib_slow find i(v.xin1_slow.vsense) at=$&tslow
meas tran ib_fast find i(v.xin1_fast.vsense) at=$&tfast
meas tran iq_ref find i(vsupply_ref) at=$&tslow
meas tran ib2_ref find i(v.xin2_ref.vsense) at=$&tslow
meas tran startup_slow find @n.xslow.xm15.nsg13_hv_nmos[ids] at=$&tslow
meas tran startup_fast find @n.xfast.xm15.nsg13_hv_nmos[ids] at=$&tfast
meas tran load_ramp_max max i(vsupply_slow) from=0 to=$&tramp
meas tran vctl_ready_v find v(ctl_slow) when v(ready_slow)=v(half_slow) rise=1
meas tran ib_at_ready find i(v.xin1_slow.vsense) when v(ready_slow)=v(half_slow) rise=1

let i_ref_na = ib_ref*1e9
print i_ref_na
* no ratio unless the reference carries half its hand value of 10 nA
if ib_ref ge 5e-9
  let start_ratio = ib_slow/ib_ref
  print start_ratio
  let start_ratio = ib_fast/ib_ref
  print start_ratio
end
let i_startup_na = startup_slow*1e9
print i_startup_na
let i_startup_na = startup_fast*1e9
print i_startup_na
let i_own_na = (iq_ref - ib_ref - ib2_ref)*1e9
print i_own_na
let i_ramp_max_na = load_ramp_max*1e9
print i_ramp_max_na
.endc

.end
