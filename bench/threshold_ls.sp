threshold_ls: COMP_2 turn-off threshold, anode minus cathode, at two rails

.include ../spice/ls_diode.spice
.include ../build/xschem/bias.spice

.param vout_level={1.85*vdd}
* settled rail of the steady runs on the schematic: 2.50 V at ss, 0.9 V; 2.89 V at tt, 1.0 V; 3.20 V at 1.1 V
.param vaux_steady={3.5*vdd-0.65}
.param steady=0
.param rail={steady ? vaux_steady : vout_level+0.3}

* rails and bias
vrail rail 0 pwl(0 0 100u {rail})
rvaux rail vaux 10
* board reservoir with 0.1 Ohm of series resistance, VCTL taken from it as on the board; fed through 10 Ohm
* alone, or with no series resistance, VAUX stopped ngspice at the driver edges (trouble with node vaux)
cres vaux reservoir_esr 470n
rres reservoir_esr 0 0.1
rvctl vaux vctl 10
xbias vctl 0 vctl ib2 ready bias

* source held at ground, cathode held below the turn-on threshold, then ramped up at 15 mV/ms
vpgnd pgnd_source 0 0
rpgnd pgnd_source pgnd 0.5
vin in_source 0 pwl(0 0 100u -0.08 1m -0.08 1.2m -0.04 5.2m 0.02)
rin in_source vin 1

xdut vin pgnd vaux vctl 0 ib2 ready ls_diode

* tolerances as in steady (10 pA and 10 uV against the default 1 pA and 1 uV), far below the mV being read
.option abstol=1e-11 vntol=1e-5

.control
set num_threads=1
set rails = ( low steady )
let case = 0
foreach rail $rails
  alterparam steady = $&case
  reset
  tran 2u 5.2m 0 2u uic
  let crossing = -1
  let half = 0.5 * v(vaux)[length(time) - 1]
  meas tran crossing when v(xdut.x2.gate)=$&half fall=1 from=1m
  if crossing > 0
    let anode_cathode = v(pgnd) - v(vin)
    * a failed meas keeps the value of the rail case before, so a sentinel marks it
    let vak = -1000
    meas tran vak find anode_cathode at=$&crossing
    if vak eq -1000
      echo "no reading at the turn-off in the $rail rail case"
      echo "threshold_mv = nan"
    else
      let threshold = 1000 * vak
      echo "threshold_mv = $&threshold"
    end
  else
    echo "no turn-off in the $rail rail case"
    echo "threshold_mv = nan"
  end
  let case = case + 1
end
.endc

.end
