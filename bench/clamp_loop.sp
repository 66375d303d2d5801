clamp_loop: loop gain of the rail clamp, broken at SENSE, at light and full clamp current

.include ../build/xschem/pump.spice

* board reservoir with its series resistance, fed a DC current that the clamp must sink
ifeed 0 vaux dc {feed}
cres vaux reservoir_esr 470n
rres reservoir_esr 0 0.1

* A current feed alone also admits an operating point with the clamp off and the rail far above its rating.
* The guide pins the rail at DC and is open at loop frequencies, so the clamp's state depends on the guide alone.
vguide guide 0 dc {rail}
lguide guide vaux 1e15

* series injection at SENSE, whose input is a gate and a divider of nA
vinject sense vaux dc 0 ac 1
xclamp vaux sense 0 clamp

.param feed=1u rail=3.0

* node guesses
* The core carries nA, so an operating point solved from zero finds the clamp's state only by chance.
* The values below are typical at 3.0 V, and each AC point replaces them with the sweep's own.
.param at_pbias=2.11 at_ngate=1.2 at_vref=1.25 at_tap=1.2 at_div1=0.6 at_div3=1.8 at_div4=2.4
+ at_tail=1.63 at_mirror=0.35 at_gate=0.01 at_emitter_one=0.59 at_r1_top=0.59 at_emitter_n=0.5
+ at_emitter_ref=0.59 at_degen=0 at_enable=0
.nodeset v(xclamp.pbias)={at_pbias} v(xclamp.ngate)={at_ngate} v(xclamp.vref)={at_vref}
+ v(xclamp.tap)={at_tap} v(xclamp.div1)={at_div1} v(xclamp.div3)={at_div3} v(xclamp.div4)={at_div4}
+ v(xclamp.tail)={at_tail} v(xclamp.mirror)={at_mirror} v(xclamp.gate)={at_gate}
+ v(xclamp.emitter_one)={at_emitter_one} v(xclamp.r1_top)={at_r1_top} v(xclamp.emitter_n)={at_emitter_n}
+ v(xclamp.emitter_ref)={at_emitter_ref} v(xclamp.degen)={at_degen} v(xclamp.enable)={at_enable}

* Even from the sweep's own values a few ff samples need more than the default 100 iterations.
.option itl1=500

.control
set num_threads=1
save all

* clamp current over the rail from one sweep, where i(vguide) is the 1 uA feed less the clamp current
dc vguide 3.0 3.5 0.1m
meas dc trip_v when i(vguide)=0
meas dc guide_light_v when i(vguide)=0.9u
meas dc guide_full_v when i(vguide)=-2u
set guide_light = $&guide_light_v
set guide_full = $&guide_full_v
set sweep = $curplot

* sweep steps of the two points, and the nodes that take their values before each
* Levels change through alterparam and reset, because after alter some mismatch samples failed to converge.
let step_light = floor((guide_light_v - 3.0)/0.1m + 0.5)
let step_full = floor((guide_full_v - 3.0)/0.1m + 0.5)
set nodes = ( pbias ngate vref tap div1 div3 div4 tail mirror gate emitter_one r1_top emitter_n emitter_ref degen enable )

* light point
setplot $sweep
foreach node $nodes
  let value = v(xclamp.{$node})[step_light]
  alterparam at_{$node} = $&value
end
alterparam feed = 100n
alterparam rail = $guide_light
reset
op
let vaux_light_v = v(vaux)
let guide_light_na = i(vguide)*1e9
print vaux_light_v guide_light_na
ac dec 40 1m 10meg
let loop_gain = -v(vaux)/v(sense)
let loop_db = db(loop_gain)
let loop_phase = 180/pi*cph(loop_gain)
meas ac crossover_light_hz when loop_db=0 fall=1
meas ac phase_light find loop_phase at=$&crossover_light_hz
let phase_margin_light_deg = 180 + phase_light
meas ac gain_light_1hz_db find loop_db at=1
print phase_margin_light_deg
set margin_light = $&phase_margin_light_deg
set crossover_light = $&crossover_light_hz

* full point
setplot $sweep
foreach node $nodes
  let value = v(xclamp.{$node})[step_full]
  alterparam at_{$node} = $&value
end
alterparam feed = 3u
alterparam rail = $guide_full
reset
op
let vaux_full_v = v(vaux)
let guide_full_na = i(vguide)*1e9
print vaux_full_v guide_full_na
ac dec 40 1m 10meg
let loop_gain = -v(vaux)/v(sense)
let loop_db = db(loop_gain)
let loop_phase = 180/pi*cph(loop_gain)
meas ac crossover_full_hz when loop_db=0 fall=1
meas ac phase_full find loop_phase at=$&crossover_full_hz
let phase_margin_full_deg = 180 + phase_full
meas ac gain_full_1hz_db find loop_db at=1
print phase_margin_full_deg
set margin_full = $&phase_margin_full_deg
set crossover_full = $&crossover_full_hz

* the lower margin, with the crossover of the point that sets it
let phase_margin_deg = $margin_light
let crossover_hz = $crossover_light
if $margin_full < $margin_light
  let phase_margin_deg = $margin_full
  let crossover_hz = $crossover_full
end
print phase_margin_deg crossover_hz
.endc
.end
