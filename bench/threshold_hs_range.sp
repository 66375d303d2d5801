threshold_hs_range: COMP_1 turn-off threshold with the input above its own rail

.include ../spice/hs_diode.spice
.include ../build/xschem/bias.spice

.param rail=1.2
.param above=0.2
.param vout_level={rail+above}
.param vak_high={vout_level+0.08}
.param vak_start={vout_level+0.04}
.param vak_stop={vout_level-0.02}

* rails and bias
vrail rail_source 0 pwl(0 0 100u {rail})
rvaux rail_source vaux 10
* board reservoir with 0.1 Ohm of series resistance, VCTL taken from it as on the board; fed through 10 Ohm
* alone, or with no series resistance, VAUX stopped ngspice at the driver edges (trouble with node vaux)
cres vaux reservoir_esr 470n
rres reservoir_esr 0 0.1
rvctl vaux vctl 10
xbias vctl 0 ib1 vctl ready bias

* output above the rail, anode held above the turn-on threshold, then ramped down at 15 mV/ms
vout out_source 0 pwl(0 0 100u 0 200u {vout_level})
rout out_source vout 0.5
vin in_source 0 pwl(0 0 100u 0 200u {vak_high} 1m {vak_high} 1.2m {vak_start} 5.2m {vak_stop})
rin in_source vin 1

xdut vin vout vaux vctl 0 ib1 ready hs_diode

* tolerances as in steady (10 pA and 10 uV against the default 1 pA and 1 uV), far below the mV being read
.option abstol=1e-11 vntol=1e-5

.control
set num_threads=1
set names = ( threshold_low_mv threshold_high_mv )
set currents = ( reverse_low_ua reverse_high_ua )
set offsets = ( 0.2 0.8 )
let case = 1
foreach name $names
  alterparam above = $offsets[$&case]
  reset
  tran 2u 5.2m 0 2u uic
  let crossing = -1
  let half = 0.5 * v(vaux)[length(time) - 1]
  meas tran crossing when v(xdut.x2.gate)=$&half rise=1 from=1m
  if crossing > 0
    let anode_cathode = v(vin) - v(vout)
    meas tran vak find anode_cathode at=$&crossing
    let threshold = 1000 * vak
    echo "$name = $&threshold"
  else
    echo "no turn-off with the output $offsets[$&case] V above the rail"
  end
  let reverse = 1e6 * (v(vin) - v(in_source)) / 1
  let reverse_end = reverse[length(reverse) - 1]
  echo "$currents[$&case] = $&reverse_end"
  let case = case + 1
end
.endc

.end
