comp_p_op: COMP_2 input pair headroom near turn-off

.include ../spice/ls_diode.spice
.include ../build/xschem/bias.spice

* settled rail of the steady runs on the schematic: 2.50 V at ss, 0.9 V; 2.89 V at tt, 1.0 V; 3.20 V at 1.1 V
.param vaux_steady={3.5*vdd-0.65}

* rails and bias
vrail rail 0 pwl(0 0 100u {vaux_steady})
rvaux rail vaux 10
* board reservoir with 0.1 Ohm of series resistance, VCTL taken from it as on the board; fed through 10 Ohm
* alone, or with no series resistance, VAUX stopped ngspice at the driver edges (trouble with node vaux)
cres vaux reservoir_esr 470n
rres reservoir_esr 0 0.1
rvctl vaux vctl 10
xbias vctl 0 vctl ib2 ready bias

* cathode stepped through -50, -10 and +20 mV, 1 ms each
vpgnd pgnd_source 0 0
rpgnd pgnd_source pgnd 0.5
vin in_source 0 pwl(0 0 100u -0.05 1m -0.05 1.01m -0.01 2m -0.01 2.01m 0.02 3m 0.02)
rin in_source vin 1

xdut vin pgnd vaux vctl 0 ib2 ready ls_diode

.control
set num_threads=1
tran 5u 3m 0 10u uic
let least = 10
foreach moment 0.95m 1.95m 2.95m
  meas tran tail find v(xdut.x1.tail) at=$moment
  meas tran stage find v(xdut.x1.stage) at=$moment
  meas tran mirror find v(xdut.x1.mirror) at=$moment
  if tail - stage lt least
    let least = tail - stage
  end
  if tail - mirror lt least
    let least = tail - mirror
  end
end
echo "vsd_min_v = $&least"
.endc

.end
