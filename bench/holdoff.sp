holdoff: both switches held off over a cold start's reachable rails

.include ../spice/hs_diode.spice
.include ../spice/ls_diode.spice
.include ../build/xschem/bias.spice

.param vout_level=0
.param rail=0.6
.param open_bias=0
.param forced_on={open_bias ? 0 : rail}

* rails and bias
vrail rail_source 0 pwl(0 0 10u {rail})
rvaux rail_source vaux 10
* board reservoir with 0.1 Ohm of series resistance, VCTL taken from it as on the board; fed through 10 Ohm
* alone, or with no series resistance, VAUX stopped ngspice at the driver edges (trouble with node vaux)
cres vaux reservoir_esr 470n
rres reservoir_esr 0 0.1
rvctl vaux vctl 10
xbias vctl 0 ib1 ib2 ready bias

* open_bias=1 leaves both comparators without current and ties EN high
rib1 ib1 ib_hs {open_bias ? 1e15 : 1}
rib2 ib2 ib_ls {open_bias ? 1e15 : 1}
ren_ready ready en {open_bias ? 1e15 : 1}
ren_rail vctl en {open_bias ? 1 : 1e15}

* each switch reverse biased by 0.1 V
vout out_source 0 {vout_level}
rout out_source vout 0.5
vin_hs hs_source 0 {vout_level-0.1}
rin_hs hs_source in_hs 1
xhs in_hs vout vaux vctl 0 ib_hs en hs_diode

vpgnd pgnd_source 0 0
rpgnd pgnd_source pgnd 0.5
vin_ls ls_source 0 0.1
rin_ls ls_source in_ls 1
xls in_ls pgnd vaux vctl 0 ib_ls en ls_diode

.ic v(vout)={vout_level} v(in_hs)={vout_level-0.1} v(in_ls)=0.1
.ic v(xhs.on)={forced_on} v(xls.on)={forced_on}
* the PMOS gate and its driver rail start at the rail, as in a cold start, where both rise with VAUX over many
* cycles; uic would otherwise start them at zero with the switch on
.ic v(xhs.x2.gate)={rail} v(xhs.x2.high_rail)={rail}

.control
set num_threads=1
let margin = 10
let highest = -10
let runs = 0
let late = 0
foreach situation 0 1
  alterparam open_bias = $situation
  foreach output 0 0.3 0.6 0.9 1.2
    foreach supply 0.6 1.0 1.4 1.8 2.2
      if $supply ge $output
        alterparam vout_level = $output
        alterparam rail = $supply
        reset
        tran 5u 2m 0 10u uic
        let pgate = 10
        let ngate = -10
        meas tran pgate min v(xhs.x2.gate) from=20u to=2m
        meas tran ngate max v(xls.x2.gate) from=20u to=2m
        if pgate lt 10
          if pgate - $output lt margin
            let margin = pgate - $output
          end
          let runs = runs + 1
        end
        if ngate gt -10
          if ngate gt highest
            let highest = ngate
          end
          let runs = runs + 1
        end

        * READY must rise inside the window read above, or the race with the comparators goes untested
        if $situation eq 0
          let ready_over = v(ready) - 0.5 * v(vctl)
          meas tran ready_start find ready_over at=20u
          meas tran ready_peak max ready_over from=20u to=2m
          let ready_rose = 0
          if ready_start lt 0
            if ready_peak gt 0
              let ready_rose = 1
            end
          end
          echo "vout $output V, rail $supply V"
          echo "ready_rose = $&ready_rose"
          if ready_rose eq 1
            meas tran t_ready_s when ready_over=0 rise=1 td=20u
          else
            if $supply ge 1.0
              let late = late + 1
            end
          end
        end
      end
    end
  end
end

* at 0.6 V READY may stay low at ss, and the gates are then held by the comparators alone
if late gt 0
  echo "no gate figures: READY did not rise between 20 us and 2 ms in $&late runs at rails of 1.0 V and above"
else
  if runs eq 88
    echo "pgate_margin_v = $&margin"
    echo "ngate_max_v = $&highest"
  else
    echo "only $&runs of 88 gate readings were taken"
  end
end
.endc

.end
