clamp_start: rail clamp started from zero through 270 kOhm and 1.36 MOhm, on a fast and a pump-like feed

.include ../build/xschem/pump.spice

* feeds that would reach 3.6 V: a 10 us step, and 0.5 V in 100 ms followed by 0.1 V every 100 ms
vfast fast 0 pwl(0 0 10u 3.6)
vslow slow 0 pwl(0 0 100m 0.5 3.2 3.6)

* four rails, each a reservoir with its series resistance, and an ammeter at its clamp
rfeed_fast_low fast rail_fast_low 270k
cres_fast_low rail_fast_low esr_fast_low 470n
rres_fast_low esr_fast_low 0 0.1
vmeter_fast_low rail_fast_low clamp_fast_low 0
xclamp_fast_low clamp_fast_low clamp_fast_low 0 clamp

rfeed_fast_high fast rail_fast_high 1.36meg
cres_fast_high rail_fast_high esr_fast_high 470n
rres_fast_high esr_fast_high 0 0.1
vmeter_fast_high rail_fast_high clamp_fast_high 0
xclamp_fast_high clamp_fast_high clamp_fast_high 0 clamp

rfeed_slow_low slow rail_slow_low 270k
cres_slow_low rail_slow_low esr_slow_low 470n
rres_slow_low esr_slow_low 0 0.1
vmeter_slow_low rail_slow_low clamp_slow_low 0
xclamp_slow_low clamp_slow_low clamp_slow_low 0 clamp

rfeed_slow_high slow rail_slow_high 1.36meg
cres_slow_high rail_slow_high esr_slow_high 470n
rres_slow_high esr_slow_high 0 0.1
vmeter_slow_high rail_slow_high clamp_slow_high 0
xclamp_slow_high clamp_slow_high clamp_slow_high 0 clamp

.control
set num_threads=1
save v(rail_fast_low) v(rail_fast_high) v(rail_slow_low) v(rail_slow_high)
+ i(vmeter_fast_low) i(vmeter_fast_high) i(vmeter_slow_low) i(vmeter_slow_high)
* every capacitor starts empty, and the 1.36 MOhm rails settle about 2 s after the slow feed ends
tran 100u 6 0 1m uic

* final rails, the mean of the last 100 ms
meas tran vaux_final_fast_low_v avg v(rail_fast_low) from=5.9 to=6
meas tran vaux_final_fast_high_v avg v(rail_fast_high) from=5.9 to=6
meas tran vaux_final_slow_low_v avg v(rail_slow_low) from=5.9 to=6
meas tran vaux_final_slow_high_v avg v(rail_slow_high) from=5.9 to=6
compose finals values $&vaux_final_fast_low_v $&vaux_final_fast_high_v $&vaux_final_slow_low_v $&vaux_final_slow_high_v
let vaux_final_min_v = vecmin(finals)
let vaux_final_max_v = vecmax(finals)

* highest clamp current while the rail is still below 2.0 V and 2.8 V
meas tran t_2v0_fast_low when v(rail_fast_low)=2.0 cross=1
meas tran t_2v0_fast_high when v(rail_fast_high)=2.0 cross=1
meas tran t_2v0_slow_low when v(rail_slow_low)=2.0 cross=1
meas tran t_2v0_slow_high when v(rail_slow_high)=2.0 cross=1
meas tran t_2v8_fast_low when v(rail_fast_low)=2.8 cross=1
meas tran t_2v8_fast_high when v(rail_fast_high)=2.8 cross=1
meas tran t_2v8_slow_low when v(rail_slow_low)=2.8 cross=1
meas tran t_2v8_slow_high when v(rail_slow_high)=2.8 cross=1
meas tran draw_2v0_fast_low max i(vmeter_fast_low) from=0 to=$&t_2v0_fast_low
meas tran draw_2v0_fast_high max i(vmeter_fast_high) from=0 to=$&t_2v0_fast_high
meas tran draw_2v0_slow_low max i(vmeter_slow_low) from=0 to=$&t_2v0_slow_low
meas tran draw_2v0_slow_high max i(vmeter_slow_high) from=0 to=$&t_2v0_slow_high
meas tran draw_2v8_fast_low max i(vmeter_fast_low) from=0 to=$&t_2v8_fast_low
meas tran draw_2v8_fast_high max i(vmeter_fast_high) from=0 to=$&t_2v8_fast_high
meas tran draw_2v8_slow_low max i(vmeter_slow_low) from=0 to=$&t_2v8_slow_low
meas tran draw_2v8_slow_high max i(vmeter_slow_high) from=0 to=$&t_2v8_slow_high
compose draws_2v0 values $&draw_2v0_fast_low $&draw_2v0_fast_high $&draw_2v0_slow_low $&draw_2v0_slow_high
compose draws_2v8 values $&draw_2v8_fast_low $&draw_2v8_fast_high $&draw_2v8_slow_low $&draw_2v8_slow_high
let start_draw_2v0_na = vecmax(draws_2v0)*1e9
let start_draw_2v8_na = vecmax(draws_2v8)*1e9

print vaux_final_min_v vaux_final_max_v start_draw_2v0_na start_draw_2v8_na
.endc
.end
