* icerect cold start from zero
.include ../spice/icerect.spice

* harvester
vemf emf vmid sin(0 {vdd} 10)
rsource emf coil_r 40
lcoil coil_r vin 1m

* board
cupper vout vmid 47u
clower vmid 0 47u
rload vout 0 40k
cres vaux 0 470n
cp1 vin p1 220n
cp2 p2 0 220n
cp3 vin p3 220n

* pin ammeters, positive in each switch's forward direction
vout_pin vout_ip vout 0
vpgnd_pin 0 pgnd_ip 0
vctl_pin vaux vctl_ip 0

xdut vin vout_ip 0 pgnd_ip vaux vctl_ip p1 p2 p3 icerect

* settle=1 carries the run on to 2 s so that the phase after READY is seen whole
.param settle=0
.csparam settle={settle}

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(vin) v(vout) v(vaux) i(vout_pin) i(vpgnd_pin) v(xdut.ready) v(xdut.xhs.x2.gate) v(xdut.xls.x2.gate)
* every node and external capacitor starts at zero, and the run ends at the 1.3 V crossing
if settle < 0.5
  stop when v(vout) > 1.3
end
tran 5u 2 0 10u uic
wrdata cold.txt v(vin) v(vout) v(vaux) i(vout_pin) i(vpgnd_pin) v(xdut.ready) v(xdut.xhs.x2.gate) v(xdut.xls.x2.gate)
.endc
.end
