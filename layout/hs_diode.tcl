set output [file normalize [file join [file dirname [info script]] .. build layout]]
set gds [file join $output hs_diode.gds]
file mkdir $output
file delete $gds

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc via {layers x y {half 0.15}} {
    foreach layer $layers {
        rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

proc mos {type w l {fingers 1} args} {
    magic::gencell_makecell sg13g2::sg13_hv_$type w $w l $l nf $fingers m 1 guard 0 doports 0 {*}$args
}

proc place {cell x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0
}

# substrate (p) or well (n) tie along a stripe
proc tap {kind x1 y1 x2 y2} {
    rect hv${kind}sd $x1 $y1 $x2 $y2
    set xc [expr {($x1 + $x2) / 2.0}]
    set yc [expr {($y1 + $y2) / 2.0}]
    if {$x2 - $x1 < $y2 - $y1} {
        rect hv${kind}sc [expr {$xc - 0.08}] [expr {$y1 + 0.17}] [expr {$xc + 0.08}] [expr {$y2 - 0.17}]
        rect m1 [expr {$xc - 0.13}] [expr {$y1 + 0.12}] [expr {$xc + 0.13}] [expr {$y2 - 0.12}]
    } else {
        rect hv${kind}sc [expr {$x1 + 0.17}] [expr {$yc - 0.08}] [expr {$x2 - 0.17}] [expr {$yc + 0.08}]
        rect m1 [expr {$x1 + 0.12}] [expr {$yc - 0.13}] [expr {$x2 - 0.12}] [expr {$yc + 0.13}]
    }
}

# Unit devices stacked upwards from y, one row {drain gate source} each. Drains
# (left unless flipped) and sources run in metal2 to a metal3 bus at the x in
# buses or to a metal2 bar {x1 x2}; gates drop onto metal3 buses. A row on one
# net is a dummy, shorted in metal1 from x1 to x2.
proc column {cell w l x y pitch rows buses gates {dummy {}} {flip 0}} {
    # the generator puts diffusion contacts 0.19 beyond the gate and the top
    # poly contact 0.22 above the channel
    set side [expr {$flip ? 1 : -1}]
    set drain [expr {$x + $side * ($l / 2.0 + 0.19)}]
    set source [expr {$x - $side * ($l / 2.0 + 0.19)}]
    set half [expr {$w < 1 ? 0.1 : 0.15}]
    foreach row $rows {
        lassign $row d g s
        place $cell $x $y
        if {$d eq $g && $g eq $s} {
            lassign $dummy x1 x2
            rect m1 $x1 [expr {$y - $w / 2.0 - 0.37}] $x2 [expr {$y + $w / 2.0 + 0.37}]
        } else {
            foreach net [list $d $s] pad [list $drain $source] {
                if {$net eq $g && [dict exists $gates $g]} continue
                set bus [dict get $buses $net]
                if {[llength $bus] == 2} {
                    set end [expr {[lindex $bus 0] > $pad ? [lindex $bus 0] : [lindex $bus 1]}]
                } else {
                    set end [expr {$bus > $pad ? $bus + 0.2 : $bus - 0.2}]
                    via via2 $bus $y
                }
                rect m2 [expr {min($pad, $end)}] [expr {$y - $half}] [expr {max($pad, $end)}] [expr {$y + $half}]
            }
            if {$d eq $g} {
                # diode, drain to gate in metal1
                rect m2 [expr {min($drain, $drain + $side * 0.6)}] [expr {$y - $half}] [expr {max($drain, $drain + $side * 0.6)}] [expr {$y + $half}]
                set inner [expr {$x + $side * max($l / 2.0 - 0.5, 0)}]
                rect m1 [expr {min($drain - 0.15, $inner)}] $y [expr {max($drain + 0.15, $inner)}] [expr {$y + $w / 2.0 + 0.365}]
            }
            if {[dict exists $gates $g]} {
                via via2 [dict get $gates $g] [expr {$y + $w / 2.0 + 0.22}] 0.1
            }
        }
        set y [expr {$y + $pitch}]
    }
}

# vias stepped along y, since Magic cannot stack one contact on another
proc stack {vias x y {step 0.45} {half 0.2}} {
    set i 0
    foreach layer $vias {
        set at [expr {$y + $i * $step}]
        via $layer $x $at 0.1
        if {$i > 0} {
            set before [expr {$at - $step}]
            rect m[string index $layer end] [expr {$x - $half}] [expr {min($at, $before) - 0.15}] \
                [expr {$x + $half}] [expr {max($at, $before) + 0.15}]
        }
        incr i
    }
}

proc label_port {name layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
}

# Magic writes rhigh without its nSD (7/0) and EXTBlock (111/0), so the GDS
# structure gets them here. Magic writes a database unit of 1 nm.
proc add_shapes {path cell shapes} {
    set file [open $path rb]
    set data [read $file]
    close $file
    set offset 0
    set inside 0
    while {$offset < [string length $data]} {
        binary scan $data @${offset}Sucu length type
        if {$length < 4} {
            error "$path: bad GDS record at $offset"
        }
        if {$type == 0x06} {
            set name [string trimright [string range $data [expr {$offset + 4}] [expr {$offset + $length - 1}]] "\0"]
            set inside [expr {$name eq $cell}]
        } elseif {$type == 0x07 && $inside} {
            break
        }
        incr offset $length
    }
    if {!$inside} {
        error "$path: no structure $cell"
    }
    set records {}
    foreach {layer datatype x1 y1 x2 y2} $shapes {
        set points {}
        foreach {x y} [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1] {
            lappend points [expr {round($x * 1000)}] [expr {round($y * 1000)}]
        }
        append records [binary format SS 4 0x0800] [binary format SSS 6 0x0D02 $layer] \
            [binary format SSS 6 0x0E02 $datatype] [binary format SSI10 44 0x1003 $points] [binary format SS 4 0x1100]
    }
    set file [open $path wb]
    puts -nonewline $file [string range $data 0 [expr {$offset - 1}]]$records[string range $data $offset end]
    close $file
}

cellname create work
load work

# comp_n input pair: unit fingers of 6u/6u drawn as 3u/6u halves, mirror-symmetric
set pair_order {D N P N P N N P N P N P N N P N P N P N N P N P N D}
set pair_roles {P {fold_p inp_filtered tail} N {fold_n VOUT tail} D {VSS VSS VSS}}

set x 8.0
set y 6.0
set rows {}
foreach finger $pair_order {
    lappend rows [dict get $pair_roles $finger]
}
column [mos nmos 3 6] 3 6 $x $y 4.2 $rows \
    [dict create fold_n [expr {$x - 4.1}] fold_p [expr {$x - 4.9}] tail [list [expr {$x + 3.8}] [expr {$x + 4.4}]]] \
    [dict create inp_filtered [expr {$x - 1.4}] VOUT [expr {$x + 1.4}]] \
    [list [expr {$x - 6.13}] [expr {$x + 5.63}]]
set top [expr {$y + 4.2 * [llength $rows] - 4.2}]
tap p [expr {$x - 6.25}] [expr {$y - 2.2}] [expr {$x - 5.75}] [expr {$top + 2.2}]
tap p [expr {$x + 5.25}] [expr {$y - 2.2}] [expr {$x + 5.75}] [expr {$top + 2.2}]
rect m2 [expr {$x + 3.8}] [expr {$y - 2.0}] [expr {$x + 4.4}] [expr {$top + 2.0}]
foreach bus {-4.9 -4.1 -1.4 1.4} {
    rect m3 [expr {$x + $bus - 0.2}] [expr {$y - 2.0}] [expr {$x + $bus + 0.2}] [expr {$top + 2.0}]
}

# comp_n current sources on IB, every centroid on the middle row. XM3 and XM4
# have three units each, so no mirror order exists for them; rows 5, 9, 10 and
# 6, 7, 11 give both the same first moment about row 8 instead.
set mirror_order {D XM1 XM2 XM31 XM1 XM3 XM4 XM4 XM34 XM3 XM3 XM4 XM1 XM31 XM2 XM1 D}
set mirror_roles {
    XM1 {IB IB VCTL} XM2 {bias_n IB VCTL} XM3 {fold_p IB VCTL} XM4 {fold_n IB VCTL}
    XM31 {OUT IB VCTL} XM34 {hysteresis IB stage} D {VCTL VCTL VCTL}
}

set x 97.0
set y 2.5
set rows {}
foreach unit $mirror_order {
    lappend rows [dict get $mirror_roles $unit]
}
set buses [dict create VCTL [list [expr {$x + 15.7}] [expr {$x + 16.3}]]]
foreach net {OUT hysteresis bias_n fold_p fold_n} offset {16.0 16.8 17.6 18.4 19.2} {
    dict set buses $net [expr {$x - $offset}]
}
# XM34 feeds the stage from its right-hand side, in metal3 past the VCTL bar
dict set buses stage [expr {$x + 15.19}]
column [mos pmos 1.5 30] 1.5 30 $x $y 2.64 $rows $buses [dict create IB $x] \
    [list [expr {$x - 20.43}] [expr {$x + 16.13}]]
set top [expr {$y + 2.64 * 16}]
tap n [expr {$x - 20.55}] [expr {$y - 1.6}] [expr {$x - 20.05}] [expr {$top + 1.6}]
tap n [expr {$x + 15.75}] [expr {$y - 1.6}] [expr {$x + 16.25}] 62.5
rect via1 [expr {$x + 15.9}] [expr {$y - 1.3}] [expr {$x + 16.1}] 62.2
rect m2 [expr {$x + 15.7}] [expr {$y - 1.4}] [expr {$x + 16.3}] 62.3
rect m3 [expr {$x - 0.2}] [expr {$y - 1.4}] [expr {$x + 0.2}] [expr {$top + 1.4}]
rect nwell [expr {$x - 21.2}] [expr {$y - 2.3}] [expr {$x + 16.9}] [expr {$top + 2.3}]

# cascode bias XM5, cascodes XM6 and XM7, hysteresis switch XM35
column [mos pmos 0.5 40] 0.5 40 92.0 48.4 0 {{cascode cascode VCTL}} \
    [dict create VCTL {112.7 113.3}] [dict create cascode 100.0]
tap n 71.7 49.6 113.25 50.1
set buses [dict create fold_p [expr {$x - 18.4}] fold_n [expr {$x - 19.2}] hysteresis [expr {$x - 16.8}] \
    stage 102.1 mirror 102.9]
column [mos pmos 4 2] 4 2 100.0 52.9 5.2 {{stage cascode fold_p} {mirror cascode fold_n}} $buses \
    [dict create cascode 100.0] {} 1
# the hysteresis switch sits on the supply side of XM34, so its gate edge does not kick the stage
column [mos pmos 0.5 1] 0.5 1 100.0 61.5 0 {{VCTL closed hysteresis}} \
    [dict create hysteresis [expr {$x - 16.8}] VCTL {112.7 113.3}] [dict create closed 100.0] {} 1
rect m3 [expr {$x + 14.99}] 23.42 [expr {$x + 15.39}] 51.2
rect m3 101.9 50.8 [expr {$x + 15.39}] 51.2
rect m3 101.9 50.8 102.3 52.9
via via2 84.0 48.87 0.1
rect m3 99.8 48.6 100.2 60.47
rect nwell 71.0 [expr {$top + 2.3}] [expr {$x + 16.9}] 63.3
foreach offset {-16.0 -17.6 -18.4 -19.2} {
    rect m3 [expr {$x + $offset - 0.2}] [expr {$y - 1.4}] [expr {$x + $offset + 0.2}] [expr {$top + 1.4}]
}
rect m3 [expr {$x - 17.0}] [expr {$y - 1.4}] [expr {$x - 16.6}] 61.8

# input range hold XM40, drawn as XM5 in its own well on VOUT
# viagate 0 keeps the gate in metal1, because the VSS landings cross the device in metal2
column [mos pmos 0.5 40 1 viagate 0] 0.5 40 92.0 66.1 0 {{held cascode VOUT}} \
    [dict create held 71.0 VOUT 113.0] {}
rect m1 83.8 66.42 84.2 66.72
stack {via1 via2} 84.0 66.57
rect m3 83.8 65.6 84.2 67.17
tap n 71.7 67.3 113.25 67.8
via via1 112.8 67.55 0.1
rect m2 112.6 66.0 113.2 67.7
rect nwell 71.0 65.2 113.9 68.5

# comp_n bias sinks on bias_n, centroids on the middle. XM41 sits beside XM10,
# which it matches, and a dummy takes the mirror place of the single XM44.
set bias_order {D D XM33 XM9 XM8 XM9 XM33 XM10 XM41 XM33 XM9 XM8 XM9 XM33 XM44 D}
set bias_roles {
    XM8 {bias_n bias_n VSS} XM9 {tail bias_n VSS} XM10 {cascode bias_n VSS}
    XM33 {sink bias_n VSS} XM41 {held bias_n VSS} XM44 {latch bias_n VSS} D {VSS VSS VSS}
}

set x 30.0
set y 76.0
set rows {}
foreach unit $bias_order {
    lappend rows [dict get $bias_roles $unit]
}
set buses [dict create VSS [list [expr {$x + 10.7}] [expr {$x + 11.3}]]]
foreach net {tail cascode sink latch held} offset {11.0 11.8 12.6 13.4 14.2} {
    dict set buses $net [expr {$x - $offset}]
}
column [mos nmos 1.5 20] 1.5 20 $x $y 2.64 $rows $buses [dict create bias_n $x] \
    [list [expr {$x - 13.83}] [expr {$x + 11.13}]]
set top [expr {$y + 2.64 * ([llength $rows] - 1)}]
tap p [expr {$x - 13.95}] [expr {$y - 1.6}] [expr {$x - 13.45}] [expr {$top + 1.6}]
tap p [expr {$x + 10.75}] [expr {$y - 1.6}] [expr {$x + 11.25}] [expr {$top + 1.6}]
rect via1 [expr {$x + 10.9}] [expr {$y - 1.3}] [expr {$x + 11.1}] [expr {$top + 1.3}]
rect m2 [expr {$x + 10.7}] [expr {$y - 1.4}] [expr {$x + 11.3}] [expr {$top + 1.4}]
foreach offset {0 -11.0 -11.8 -12.6} {
    rect m3 [expr {$x + $offset - 0.2}] [expr {$y - 1.4}] [expr {$x + $offset + 0.2}] [expr {$top + 1.4}]
}
# held runs only up to XM41 and latch only from XM44, so held has no bus beside it
rect m3 15.6 74.6 16.0 97.32
rect m3 16.4 112.76 16.8 114.0

# comp_n output mirror XM11 and XM12, each drawn as two 1u/40u halves
set x 66.0
set y 77.0
set rows {{VSS VSS VSS} {stage mirror VSS} {mirror mirror VSS} {mirror mirror VSS} {stage mirror VSS} {VSS VSS VSS}}
column [mos nmos 1 40] 1 40 $x $y 2.14 $rows \
    [dict create VSS [list [expr {$x + 20.7}] [expr {$x + 21.3}]] stage [expr {$x - 21.0}]] \
    [dict create mirror $x] [list [expr {$x - 22.23}] [expr {$x + 21.13}]]
set top [expr {$y + 2.14 * 5}]
tap p [expr {$x - 22.35}] [expr {$y - 1.6}] [expr {$x - 21.85}] [expr {$top + 1.6}]
tap p [expr {$x + 20.75}] [expr {$y - 1.6}] [expr {$x + 21.25}] [expr {$top + 1.6}]
tap p [expr {$x - 22.35}] [expr {$y - 2.1}] [expr {$x + 21.25}] [expr {$y - 1.6}]
tap p [expr {$x - 22.35}] [expr {$top + 1.6}] [expr {$x + 21.25}] [expr {$top + 2.1}]
rect via1 [expr {$x + 20.9}] [expr {$y - 1.3}] [expr {$x + 21.1}] [expr {$top + 1.3}]
rect m2 [expr {$x + 20.7}] [expr {$y - 1.4}] [expr {$x + 21.3}] [expr {$top + 1.4}]
foreach offset {0 -21.0} {
    rect m3 [expr {$x + $offset - 0.2}] [expr {$y - 1.4}] [expr {$x + $offset + 0.2}] [expr {$top + 1.4}]
}

# input filter: 40 rhigh segments of 55u in series
set x 45.1
set y 32.0
set segments 40
place [magic::gencell_makecell sg13g2::rhigh w 0.5 l 55 nx $segments bar 0 guard 0 vias 0 doports 0] $x $y
for {set i 0} {$i < $segments - 1} {incr i} {
    set head [expr {$i % 2 ? -27.74 : 27.74}]
    set left [expr {$x - 19.34 + 0.98 * $i}]
    rect m1 $left [expr {$y + $head - 0.145}] [expr {$left + 1.44}] [expr {$y + $head + 0.145}]
}

# filter ends: VIN up to the channel, inp_filtered under the pair to its gate bus
foreach x {25.99 64.21} {
    rect m1 [expr {$x - 0.23}] 4.115 [expr {$x + 0.23}] 4.405
}
stack {via1 via2} 25.99 4.26 0.6 0.1
via via1 64.21 4.26 0.1
rect m2 64.11 2.9 64.31 4.41
rect m2 6.4 2.9 64.31 3.3
via via2 6.6 3.1 0.1
rect m3 6.4 2.9 6.8 4.0

# XC5 over the filter, top plate down to the pair's inp_filtered bus
# Drawn as four 29u squares in parallel, because the generator stops at 30u
# and Magic's rules want slots in a wider top plate.
place [magic::gencell_makecell sg13g2::cap_cmim w 29 l 29 nx 2 ny 2 doports 0] 45.1 32.0
rect m5 44.6 1.2 45.6 62.8
rect m6 28.88 62.8 30.52 64.0
rect m6 59.68 62.8 61.32 64.0
rect m6 5.0 63.34 61.32 64.98
via via5 6.6 64.16 0.45
rect m5 5.7 61.4 7.5 65.0
stack {via3 via4} 6.6 61.1 0.6
rect m5 39.0 62.0 41.0 63.3
rect m4 39.6 62.7 40.4 64.8
via via4 40.0 62.95

# comp_n output stage XM30, pull-down XM32 and XC4
set x 50.0
set buses [dict create OUT 48.5 sink 51.5 VSS {52.3 52.9}]
column [mos nmos 1 1] 1 1 $x 93.0 0 {{OUT stage sink}} $buses [dict create stage $x]
place [mos nmos 2 0.45 1 viagate 0 botc 0] $x 95.8
rect m2 48.3 95.65 49.585 95.95
via via2 48.5 95.8
rect m2 50.415 95.65 52.9 95.95
rect m1 50.0 95.8 50.565 97.165
rect m3 51.3 92.8 51.7 110.7
rect m4 17.2 110.3 51.7 110.7
via via3 17.4 110.5 0.1
via via3 51.5 110.5 0.1
rect m2 52.3 89.4 52.9 96.0
via via1 52.6 89.55 0.1
place [magic::gencell_makecell sg13g2::cap_cmim w 12 l 12 doports 0] 60.5 98.0
rect m6 47.5 98.4 55.0 100.2
via via5 48.5 99.2 0.45
rect m5 47.6 97.9 49.4 99.9
stack {via3 via4} 48.5 97.7 0.5
rect m3 48.3 92.8 48.7 97.8
stack {via2 via3} 52.6 94.0
rect m4 52.4 94.25 53.8 94.65
rect m5 53.0 94.0 54.2 95.0
via via4 53.5 94.45 0.1

# hold switch XM42 and latch switch XM43
column [mos nmos 0.45 1] 0.45 1 46.6 93.0 0 {{OUT held VSS}} \
    [dict create OUT 48.5 VSS {40.7 41.3}] [dict create held 46.6] {} 1
column [mos nmos 0.45 1] 0.45 1 48.5 99.8 0 {{held OUT latch}} \
    [dict create held 46.6 latch 50.3] [dict create OUT 48.5]
rect m3 48.3 97.8 48.7 100.4
rect m3 50.1 99.65 50.5 114.0
via via3 50.3 113.8 0.1
via via3 16.6 113.8 0.1
rect m4 16.4 113.6 50.5 114.0

# switch_hs driver: NAND of IN and EN (XM1 to XM4), inverters XM5/XM6 and XM7/XM8
set x 96.0
set buses [dict create VSS {89.6 90.2} VAUX {89.6 90.2} closed 102.2 enable_n 103.0 gate 103.8]
place [mos nmos 4 0.45 1 botc 0] $x 77.5
rect m2 90.2 77.35 95.585 77.65
rect m2 96.415 77.35 104.0 77.65
via via2 103.8 77.5
via via2 $x 79.72 0.1
rect m2 95.885 79.575 96.115 80.17
place [mos nmos 0.45 5 2 viasrc 0] $x 81.0
rect m1 95.82 80.845 96.18 81.155
rect m2 90.2 80.9 90.72 81.1
rect m2 101.28 80.9 103.2 81.1
via via2 103.0 81.0 0.1
via via2 94.0 81.445 0.1
via via2 98.0 81.445 0.1
place [mos nmos 1 0.45 1 botc 0] $x 83.0
place [mos pmos 2 0.45 1 topc 0] $x 86.0
foreach y {83.0 86.0} {
    rect m2 90.2 [expr {$y - 0.15}] 95.585 [expr {$y + 0.15}]
    rect m2 96.415 [expr {$y - 0.15}] 102.4 [expr {$y + 0.15}]
    via via2 102.2 $y
}
rect m2 95.885 83.575 96.115 84.925
column [mos pmos 0.45 5] 0.45 5 $x 88.3 1.5 {{enable_n IN VAUX} {enable_n EN VAUX}} $buses \
    [dict create IN 98.0 EN 94.0] {} 1
rect m3 93.8 81.345 94.2 90.345
rect m2 96.0 84.1 103.15 84.4
via via2 103.0 84.25 0.1
rect m3 102.8 80.8 103.2 90.0
rect m3 103.6 77.3 104.0 98.9
tap p 89.65 75.3 90.15 83.4
rect via1 89.8 75.6 90.0 83.1
rect m2 89.6 64.4 90.2 83.5
tap n 89.65 84.9 90.15 90.9
rect via1 89.8 85.2 90.0 90.6
rect m2 89.6 84.9 90.2 91.0
rect nwell 88.9 84.15 104.5 91.7
stack {via2 via3} 89.9 90.2
rect m4 89.7 90.45 90.1 103.0
rect m4 89.7 102.4 108.2 103.0

# high-rail selector XM21, XM22 and the last driver stage XM8
set y 101.5
foreach x {108.0 110.0 112.0} w {10 10 8} {
    place [mos pmos $w 0.45 1 botc 0] $x $y
    set pad [expr {$y + $w / 2.0 + 0.22}]
    rect m2 [expr {$x - 0.115}] [expr {$pad - 0.145}] [expr {$x + 0.115}] [expr {$pad + 0.45}]
}
rect m3 106.2 104.1 113.0 105.3
rect m3 107.8 101.8 110.6 103.7
rect m3 108.1 99.3 129.0 101.2
rect m3 103.6 97.6 112.9 98.9
foreach x {107.585 109.585 112.415} {
    rect via2 [expr {$x - 0.1}] 104.2 [expr {$x + 0.1}] 105.2
}
rect via2 110.315 101.9 110.515 103.6
rect via2 108.315 99.4 108.515 101.1
rect via2 111.485 97.7 111.685 98.8
stack {via2 via3} 108.0 106.72
rect m4 107.8 102.4 108.2 107.32
via via3 108.0 102.7 0.1
stack {via2 via3} 110.0 106.72
rect m4 109.8 100.1 110.2 107.32
via via3 110.0 100.3 0.1
via via2 112.0 105.72 0.1
rect m3 102.0 105.62 112.25 105.92
rect m3 102.0 80.8 102.4 105.92
tap n 106.4 97.0 106.9 106.0
rect via1 106.55 97.3 106.75 105.7
rect m2 106.45 97.2 106.85 105.8
via via2 106.65 104.7 0.1
rect nwell 105.7 95.8 113.3 107.2

# PMOS switch XM20, sources on VIN above, drains on VOUT below
set x 121.5
place [mos pmos 10 0.45 13 conn_gates 1 viagate 0] $x $y
rect m3 116.0 101.8 127.0 106.1
rect m3 116.0 96.9 129.0 101.2
for {set k 0} {$k <= 13} {incr k} {
    set contact [expr {$x - 5.395 + 0.83 * $k}]
    if {$k % 2} {
        rect via2 [expr {$contact - 0.1}] 101.9 [expr {$contact + 0.1}] 106.0
    } else {
        rect via2 [expr {$contact - 0.1}] 97.0 [expr {$contact + 0.1}] 101.1
    }
}
rect m3 112.5 95.4 112.9 98.9
rect m3 112.5 95.4 124.2 95.9
foreach finger {0 6 9} {
    set gate [expr {$x - 4.98 + 0.83 * $finger}]
    rect m1 [expr {$gate - 0.15}] 95.98 [expr {$gate + 0.15}] 96.3
    stack {via1 via2} $gate 96.13 -0.5 0.1
}
tap n 127.9 97.0 128.4 106.0
rect via1 128.05 97.3 128.25 105.7
rect m2 127.95 97.2 128.35 105.8
via via2 128.15 100.2 0.1
rect nwell 115.3 95.88 129.05 107.12
via via3 126.0 104.0 0.1
rect m4 125.8 94.8 126.2 104.2
via via3 126.0 95.0 0.1
rect m3 125.8 94.8 126.2 95.2
rect m3 127.3 96.9 127.7 97.0

# XC3 over the driver and selector, four 22.5u squares as XC5, bottom plate on VAUX
place [magic::gencell_makecell sg13g2::cap_cmim w 22.5 l 22.5 nx 2 ny 2 doports 0] 102.5 90.9
rect m5 102.0 66.6 103.0 115.2
via via4 95.0 102.7

# top plate to the high rail through a pad at the top right
rect m6 89.53 115.2 91.17 116.4
rect m6 113.83 115.2 115.47 116.4
rect m6 89.53 115.74 129.0 117.38
via via5 128.0 116.56 0.45
rect m5 127.1 113.9 128.9 117.38
stack {via3 via4} 128.0 114.4 0.6
rect m3 127.8 107.9 128.2 114.5
rect m3 112.6 105.3 113.0 108.3
rect m3 112.6 107.9 128.2 108.3

# channel: a metal4 trunk for each net, landings {x y} at the end of a metal3
# bus, {x y m2} on a metal2 bar or {x y m1} on a tap. The fold trunks lie
# between the quiet cascode and bias_n trunks, so both see the same load.
# held, a high-impedance node, lies beside VOUT and away from VIN.
set trunks {
    VSS {{2.0 64.6 m1} {13.5 64.6 m1} {41.0 74.6 m2} {87.0 75.6 m2} {89.9 75.3 m2}}
    cascode {{18.2 74.6} {84.0 48.72}}
    fold_p {{3.1 66.2} {78.6 46.14}}
    fold_n {{3.9 67.0} {77.8 46.14}}
    bias_n {{30.0 74.6} {79.4 46.14}}
    tail {{12.1 68.6 m2} {19.0 74.6}}
    stage {{45.0 75.6} {50.0 93.87} {102.1 52.7}}
    mirror {{66.0 75.6} {102.9 52.7}}
    OUT {{48.5 92.8} {81.0 46.14} {98.0 88.845}}
    closed {{96.0 79.82} {100.0 61.87} {102.2 80.8}}
    held {{15.8 74.6} {46.6 100.0} {71.0 65.95}}
    VOUT {{9.4 72.6} {127.5 96.9} {113.0 65.95}}
    VIN {{25.99 4.66} {126.0 94.8}}
}
set y 64.6
foreach {net landings} $trunks {
    set xs {}
    foreach landing $landings {
        lassign $landing x from layer
        lappend xs $x
        switch -- $layer {
            m1 {stack {via1 via2 via3} $x [expr {$y - 0.9}]}
            m2 {
                rect m2 [expr {$x - 0.3}] [expr {min($from, $y - 0.65)}] [expr {$x + 0.3}] [expr {max($from, $y - 0.65)}]
                stack {via2 via3} $x [expr {$y - 0.45}]
            }
            default {
                rect m3 [expr {$x - 0.2}] [expr {min($from, $y - 0.2)}] [expr {$x + 0.2}] [expr {max($from, $y + 0.2)}]
                via via3 $x $y 0.1
            }
        }
    }
    rect m4 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$y - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$y + 0.2}]
    set y [expr {$y + 0.8}]
}

# ports
label_port VIN m3 120.0 103.0 121.0 104.0
label_port VOUT m3 118.0 98.0 119.0 99.0
label_port VAUX m2 89.6 86.0 90.2 87.0
label_port VCTL m2 112.7 20.0 113.3 21.0
label_port VSS m4 30.0 64.4 31.0 64.8
label_port IB m3 96.8 20.0 97.2 21.0
label_port EN m3 93.8 85.0 94.2 86.0

flatten hs_diode
load hs_diode
cellname delete work
gds write $gds
add_shapes $gds hs_diode {7 0 25.56 3.89 64.64 60.11  111 0 25.56 3.89 64.64 60.11}
quit -noprompt
