ron: switch on-resistance at 0.4 mA, comparator, bias and driver running

.include ../spice/hs_diode.spice
.include ../spice/ls_diode.spice
.include ../build/xschem/bias.spice

.param vout_level={1.85*vdd}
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
xbias vctl 0 ib1 ib2 ready bias

* high side: 0.4 mA pushed into the anode, cathode held at the output level
vout out_source 0 pwl(0 0 100u 0 200u {vout_level})
rout out_source vout 1
ihs 0 vin_hs 0.4m
xhs vin_hs vout vaux vctl 0 ib1 ready hs_diode

* low side: 0.4 mA pulled out of the cathode, anode held at ground
vpgnd pgnd_source 0 0
rpgnd pgnd_source pgnd 1
ils vin_ls 0 0.4m
xls vin_ls pgnd vaux vctl 0 ib2 ready ls_diode

.control
set num_threads=1
* READY rises after 1.2 ms at ss, 0 C, so the switches are read from 2.7 ms; at the default 5 us
* maximum step the READY edge stopped ngspice at ff, 70 C, 0.9 V peak with bcs passives
tran 5u 3m 0 2u uic
let drop_hs = v(vin_hs) - v(vout)
let drop_ls = v(pgnd) - v(vin_ls)
meas tran vak_hs avg drop_hs from=2.7m to=3m
meas tran vak_ls avg drop_ls from=2.7m to=3m
let ron_hs = vak_hs / 0.4m
let ron_ls = vak_ls / 0.4m
echo "ron_hs_ohm = $&ron_hs"
echo "ron_ls_ohm = $&ron_ls"
.endc

.end
