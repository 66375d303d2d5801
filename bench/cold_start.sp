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

* settle=1 carries the run on past READY until three whole cycles in a row keep VAUX 0.3 V above VOUT
.param settle=0
.csparam settle={settle}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(vin) v(vout) v(vaux) i(vout_pin) i(vpgnd_pin) v(xdut.ready) v(xdut.xhs.x2.gate) v(xdut.xls.x2.gate)
* every node and external capacitor starts at zero
if settle < 0.5
  stop when v(vout) > 1.3
  tran 5u 2 0 10u uic
else
  * one cycle at a time, at most the 2 s of the start
  let cycle_end = 0.1
  let cycles = 0
  let clear = 0
  let ready_seen = 0
  stop when time > 0.1
  tran 5u 2 0 10u uic
  while cycles < 20
    * a run that ngspice aborted ends short of the cycle, and resume would start it again from zero
    let reached = time[length(time) - 1]
    if reached < cycle_end - 1u
      break
    end
    let cycles = cycles + 1
    let cycle_start = cycle_end - 0.1
    let headroom = v(vaux) - v(vout)
    let ready_margin = v(xdut.ready) - 0.5 * v(vaux)
    meas tran ready_high max ready_margin from=$&cycle_start to=$&cycle_end
    meas tran headroom_least min headroom from=$&cycle_start to=$&cycle_end
    if ready_seen > 0.5
      if headroom_least > 0.3
        let clear = clear + 1
      else
        let clear = 0
      end
    end
    if ready_high > 0
      let ready_seen = 1
    end
    if clear ge 3
      break
    end
    if cycles ge 20
      break
    end
    let cycle_end = cycle_end + 0.1
    delete all
    stop when time > $&cycle_end
    resume
  end
  echo "settle_cycles = $&cycles"
  echo "settle_clear_cycles = $&clear"
end
wrdata cold.txt v(vin) v(vout) v(vaux) i(vout_pin) i(vpgnd_pin) v(xdut.ready) v(xdut.xhs.x2.gate) v(xdut.xls.x2.gate)
.endc
.end
