set out build/layout
source $out/npn13g2.tcl
gds readonly true
gds rescale false
gds read $out/npn13g2.gds

# drawing helpers, all in um
set metals {metal1 metal2 metal3 metal4 metal5 metal6 metal7}
set cuts {via1 via2 via3 via4 via5 via6}

proc snap {value} { return [expr {round($value * 200) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box values [snap [expr {min($x1, $x2)}]] [snap [expr {min($y1, $y2)}]] [snap [expr {max($x1, $x2)}]] [snap [expr {max($y1, $y2)}]]
    paint $layer
}

# metals low to high over a box, with the cuts between them
proc stack {x1 y1 x2 y2 low high} {
    global metals cuts
    for {set level $low} {$level <= $high} {incr level} {
        rect [lindex $metals [expr {$level - 1}]] $x1 $y1 $x2 $y2
    }
    for {set level $low} {$level < $high} {incr level} {
        set inset [expr {$level >= 5 ? 0.6 : 0.06}]
        rect [lindex $cuts [expr {$level - 1}]] [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
    }
}

# one cut of each level at a point, up to metal5
proc dot {x y low high} { stack [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}] $low $high }

# the same on a device's own narrow metal, which gets no wider pad
proc tap {x y low high} {
    global cuts
    rect [lindex $cuts [expr {$low - 1}]] [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    if {$high > $low + 1} { dot $x $y [expr {$low + 1}] $high }
}

proc hwire {level x1 x2 y {width 0.4}} {
    global metals
    set half [expr {$width / 2.0}]
    rect [lindex $metals [expr {$level - 1}]] $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {level x y1 y2 {width 0.4}} {
    global metals
    set half [expr {$width / 2.0}]
    rect [lindex $metals [expr {$level - 1}]] [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc label_on {name level x1 y1 x2 y2} {
    global metals
    rect [lindex $metals [expr {$level - 1}]] $x1 $y1 $x2 $y2
    label $name c [lindex $metals [expr {$level - 1}]]
}

# kit device cells, drawn once for each size
proc device {kind args} { return [magic::gencell_makecell sg13g2::$kind {*}$args] }

# cell extent and label points, read once for each cell
array set extent {}
array set points {}
proc survey {cell} {
    global extent points
    if {[info exists extent($cell)]} return
    set parent [cellname list self]
    load $cell
    select top cell
    set extent($cell) [box values]
    for {set port [port first]} {$port != -1} {set port [port $port next]} {
        set name [port $port name]
        findlabel $name
        set points($cell,$name) [lrange [box values] 0 1]
    }
    load $parent
}

# instance origin at x y; returns the instance name
array set origin {}
proc place {cell x y {orient 0}} {
    global origin
    survey $cell
    box values [snap $x] [snap $y] [snap $x] [snap $y]
    set instance [getcell $cell $orient child 0 0]
    set origin($instance) [list [snap $x] [snap $y] $cell]
    return $instance
}

proc width_of {cell} { global extent; survey $cell; return [expr {[lindex $extent($cell) 2] - [lindex $extent($cell) 0]}] }
proc height_of {cell} { global extent; survey $cell; return [expr {[lindex $extent($cell) 3] - [lindex $extent($cell) 1]}] }
proc left_of {cell} { global extent; survey $cell; return [lindex $extent($cell) 0] }
proc bottom_of {cell} { global extent; survey $cell; return [lindex $extent($cell) 1] }

# a terminal of an unturned instance, as x y in the parent
proc at {instance name} {
    global origin points
    lassign $origin($instance) x y cell
    lassign $points($cell,$name) dx dy
    return [list [expr {$x + $dx}] [expr {$y + $dy}]]
}
proc x_of {instance name} { return [lindex [at $instance $name] 0] }
proc y_of {instance name} { return [lindex [at $instance $name] 1] }

# a terminal with a metal2 strip, taken to a metal4 track along a vertical stub:
# metal3 stubs go up from the row below a track, metal5 stubs come down from the row above
proc to_track {x y track} {
    if {$track > $y} {
        tap $x $y 2 3
        rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        vwire 3 $x $y $track 0.3
        dot $x $track 3 4
    } else {
        tap $x $y 2 5
        vwire 5 $x $track $y 0.3
        dot $x $track 4 5
    }
}

# npn13G2 from the PCell, turned so that its base faces left and its emitters run downwards
proc npn_at {emitters x y} {
    global npn origin
    set instance [place npn13g2_nx$emitters $x $y 90]
    foreach key {b c e} {
        lassign $npn($emitters,$key) x1 y1 x2 y2
        set origin($instance,$key) [list [expr {$x + $y1}] [expr {$y - $x2}] [expr {$x + $y2}] [expr {$y - $x1}]]
    }
    return $instance
}

# a terminal of a short-channel device, moved sideways on metal2 before it goes to its track
proc to_track_aside {x y side track} {
    set moved [expr {$x + 0.5 * $side}]
    hwire 2 [expr {$x + 0.05 * $side}] [expr {$moved + 0.2 * $side}] $y 0.4
    to_track $moved $y $track
}

# a short device's gate pads are under the metal2 minimum area, so both are lengthened away from the channel
proc gate_pads {instance} {
    set gx [x_of $instance G]
    set gy [y_of $instance G]
    set cy [lindex [set ::origin($instance)] 1]
    rect metal2 [expr {$gx - 0.1}] [expr {$gy - 0.145}] [expr {$gx + 0.1}] [expr {$gy + 0.6}]
    rect metal2 [expr {$gx - 0.1}] [expr {2 * $cy - $gy + 0.145}] [expr {$gx + 0.1}] [expr {2 * $cy - $gy - 0.6}]
}

# the ring's metal1 row along the bottom of a guarded device
proc ring_row {instance} {
    global origin extent
    lassign $origin($instance) x y cell
    lassign $extent($cell) left bottom right top
    set row [y_of $instance B]
    rect metal1 [expr {$x + $left + 0.38}] [expr {$row - 0.08}] [expr {$x + $right - 0.38}] [expr {$row + 0.08}]
}

# trim DAC cells
set unit [device sg13_lv_nmos w 4 l 4 nf 1 guard 1]
set switch(0) [device sg13_lv_nmos w 1 l 0.13 nf 1 guard 1]
set switch(1) [device sg13_lv_nmos w 2 l 0.13 nf 1 guard 1]
set switch(2) [device sg13_lv_nmos w 4 l 0.13 nf 1 guard 1]
# the narrowest device has no room for metal2 on both gate pads beside its drain and source vias
set inverter_n [device sg13_lv_nmos w 0.5 l 0.13 nf 1 guard 1 viasrc 50 viadrn 50 viagate 0]
set inverter_p [device sg13_lv_pmos w 1 l 0.13 nf 1 guard 1]

# tracks on metal4, two channels
set margin 12.0
set track1 [dict create nbias 12.7 gnd 13.7 sum 14.7 tail0 15.7 tail1 16.7 tail2 17.7 vcc 18.7 nb0 19.7 nb1 20.7 nb2 21.7]
set row_b 23.2
set track2 [dict create b0 32.7 b1 33.7 b2 34.7 nb0 35.7 nb1 36.7 nb2 37.7 vcc 38.7]
set row_c 40.2

# unit sinks in two rows that share a ring, each unit between dummies: f fixed, 0 to 2 bit tails, d dummy
# a unit in the lower row reaches its tracks on metal3 over the dummy above it.
set rows {
    {d d 2 d 1 d f d f d 2 d f d f d}
    {d f d f d 2 d 0 d f d 1 d 2 d d}
}
set pitch 6.4
set row_pitch 5.18

# the output mirror is drawn beside each stage's reference, so the DAC cell ends at its sum node
load trim_dac

set units {}
foreach row $rows level {0 1} {
    set x [expr {$margin - [left_of $unit]}]
    set y [expr {$level * $row_pitch - [bottom_of $unit]}]
    foreach role $row {
        set instance [place $unit $x $y]
        lappend units $instance
        set sx [x_of $instance S]
        set ring [expr {$x + [lindex $extent($unit) 2] - 0.38}]
        # a dummy's drain, gate and source are tied to each other and kept off gnd, because Magic gives
        # a device whose drain and source share a net the metal1 area of that whole net as its source
        if {$role eq "d"} {
            rect metal1 [x_of $instance D] [expr {$y - 0.4}] $sx [expr {$y + 0.4}]
            rect metal1 [expr {[x_of $instance G] - 0.2}] $y [expr {[x_of $instance G] + 0.2}] [y_of $instance G]
        } else {
            rect metal1 $sx [expr {$y - 0.4}] $ring [expr {$y + 0.4}]
            set net [expr {$role eq "f" ? "sum" : "tail$role"}]
            to_track [x_of $instance D] [y_of $instance D] [dict get $track1 $net]
            to_track [x_of $instance G] [y_of $instance G] [dict get $track1 nbias]
        }
        set x [expr {$x + $pitch}]
    }
}
set ring_bottom [y_of [lindex $units 0] B]
set ring_right [expr {$x - $pitch + [lindex $extent($unit) 2] - 0.38}]
foreach k {0 1 2} {
    set ring [expr {$ring_bottom + $k * $row_pitch}]
    rect metal1 [expr {$margin + 0.38}] [expr {$ring - 0.08}] $ring_right [expr {$ring + 0.08}]
}
set ring_top [expr {$ring_bottom + 2 * $row_pitch}]
foreach k {3 11} {
    set tap [expr {[lindex $origin([lindex $units $k]) 0] + $pitch / 2}]
    dot $tap $ring_top 1 3
    vwire 3 $tap $ring_top [dict get $track1 gnd] 0.3
    dot $tap [dict get $track1 gnd] 3 4
}

# switches and bit inverters, bottom-aligned so that their ring rows line up
set x $margin
set row_b_devices {}
foreach {cell role bit} [list \
        $switch(0) out 0 $switch(0) vcc 0 $switch(1) out 1 $switch(1) vcc 1 $switch(2) out 2 $switch(2) vcc 2 \
        $inverter_n inv 0 $inverter_n inv 1 $inverter_n inv 2] {
    set instance [place $cell [expr {$x - [left_of $cell]}] [expr {$row_b - [bottom_of $cell]}]]
    lappend row_b_devices $instance
    ring_row $instance
    set cx [lindex $origin($instance) 0]
    set cy [lindex $origin($instance) 1]
    switch $role {
        out {
            gate_pads $instance
            to_track_aside [x_of $instance D] $cy -1 [dict get $track1 sum]
            to_track_aside [x_of $instance S] $cy 1 [dict get $track1 tail$bit]
            to_track [x_of $instance G] [y_of $instance G] [dict get $track2 b$bit]
        }
        vcc {
            gate_pads $instance
            to_track_aside [x_of $instance D] $cy -1 [dict get $track1 vcc]
            to_track_aside [x_of $instance S] $cy 1 [dict get $track1 tail$bit]
            to_track [x_of $instance G] [y_of $instance G] [dict get $track2 nb$bit]
        }
        inv {
            to_track_aside [x_of $instance D] $cy -1 [dict get $track1 nb$bit]
            set gx [x_of $instance G]
            set gy [y_of $instance G]
            foreach pad [list $gy [expr {2 * $cy - $gy}]] {
                rect metal1 [expr {$gx - 0.3}] [expr {$pad - 0.105}] [expr {$gx + 0.3}] [expr {$pad + 0.105}]
            }
            rect via1 [expr {$gx - 0.1}] [expr {$gy - 0.1}] [expr {$gx + 0.1}] [expr {$gy + 0.1}]
            rect metal2 [expr {$gx - 0.15}] [expr {$gy - 0.1}] [expr {$gx + 0.15}] [expr {$gy + 0.75}]
            to_track $gx [expr {$gy + 0.45}] [dict get $track2 b$bit]
            rect metal1 [x_of $instance S] [expr {$cy - 0.18}] [expr {$cx + [lindex $extent($cell) 2] - 0.38}] [expr {$cy + 0.18}]
            hwire 2 [x_of $instance S] [expr {[x_of $instance S] + 0.5}] $cy 0.3
        }
    }
    set x [expr {$x + [width_of $cell]}]
}
set row_b_ring [y_of [lindex $row_b_devices 0] B]
rect metal1 [expr {$margin - 1.2}] [expr {$row_b_ring - 0.08}] [expr {$x - 0.38}] [expr {$row_b_ring + 0.08}]
dot [expr {$margin - 1.0}] $row_b_ring 1 5
vwire 5 [expr {$margin - 1.0}] [dict get $track1 gnd] $row_b_ring 0.3
dot [expr {$margin - 1.0}] [dict get $track1 gnd] 4 5

# links between the channels, between unit sinks
foreach net {vcc nb0 nb1 nb2} k {6 7 8 9} {
    set link [expr {[lindex $origin([lindex $units $k]) 0] + $pitch / 2}]
    dot $link [dict get $track1 $net] 3 4
    vwire 3 $link [dict get $track1 $net] [dict get $track2 $net] 0.3
    dot $link [dict get $track2 $net] 3 4
}

# pmos bit inverters
set x $margin
set row_c_devices {}
foreach bit {0 1 2} {
    set instance [place $inverter_p [expr {$x - [left_of $inverter_p]}] [expr {$row_c - [bottom_of $inverter_p]}]]
    lappend row_c_devices $instance
    ring_row $instance
    set cy [lindex $origin($instance) 1]
    gate_pads $instance
    to_track_aside [x_of $instance D] $cy -1 [dict get $track2 nb$bit]
    to_track_aside [x_of $instance S] $cy 1 [dict get $track2 vcc]
    to_track [x_of $instance G] [y_of $instance G] [dict get $track2 b$bit]
    set x [expr {$x + [width_of $inverter_p]}]
}
set row_c_ring [y_of [lindex $row_c_devices 0] B]
rect metal1 [expr {$margin - 1.2}] [expr {$row_c_ring - 0.08}] [expr {$x - 0.38}] [expr {$row_c_ring + 0.08}]
dot [expr {$margin - 1.0}] $row_c_ring 1 5
vwire 5 [expr {$margin - 1.0}] [dict get $track2 vcc] $row_c_ring 0.3
dot [expr {$margin - 1.0}] [dict get $track2 vcc] 4 5
set dac_width [expr {$ring_right + 4.38}]
set dac_height [expr {$row_c + [height_of $inverter_p]}]

# tracks, and the wires that leave the cell
dict for {net y} $track1 { hwire 4 0 $dac_width $y 0.5 }
dict for {net y} $track2 { hwire 4 0.5 $dac_width $y 0.5 }
foreach bit {0 1 2} {
    set line [expr {1.0 + $bit}]
    dot $line [dict get $track2 b$bit] 3 4
    vwire 3 $line [dict get $track2 b$bit] $dac_height 0.3
    label_on b$bit 3 [expr {$line - 0.15}] [expr {$dac_height - 0.6}] [expr {$line + 0.15}] $dac_height
}
vwire 4 5.0 [dict get $track2 vcc] $dac_height 0.6
label_on vcc 4 4.7 [expr {$dac_height - 0.6}] 5.3 $dac_height
vwire 5 7.0 0 [dict get $track1 gnd] 0.6
dot 7.0 [dict get $track1 gnd] 4 5
label_on gnd 5 6.7 0 7.3 0.6
set sum_line [expr {$dac_width - 2.0}]
dot $sum_line [dict get $track1 sum] 4 5
vwire 5 $sum_line 0 [dict get $track1 sum] 0.6
label_on sum 5 [expr {$sum_line - 0.3}] 0 [expr {$sum_line + 0.3}] 0.6
label_on nbias 4 0 [expr {[dict get $track1 nbias] - 0.25}] 0.5 [expr {[dict get $track1 nbias] + 0.25}]

# core
load dunkar_core

# a terminal of a resistor or a MIM plate is left on metal2 above the ring, then stacked up
proc lift {instance name dy high} {
    set x [x_of $instance $name]
    set y [y_of $instance $name]
    set to [expr {$y + $dy}]
    dot $x $y 1 2
    vwire 2 $x $y $to 0.6
    stack [expr {$x - 1.75}] [expr {$to - 1.75}] [expr {$x + 1.75}] [expr {$to + 1.75}] 2 $high
    return [list $x $to]
}

# a narrow stack for an RF terminal, because a full 3.5 um stack adds about 2 fF to its node
proc pillar {x y low high} {
    global metals cuts
    for {set level $low} {$level <= $high} {incr level} {
        set half [expr {$level >= 6 ? 1.0 : 0.75}]
        rect [lindex $metals [expr {$level - 1}]] [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
    for {set level $low} {$level < $high} {incr level} {
        set half [lindex {0.69 0.69 0.69 0.69 0.45 0.95} [expr {$level - 1}]]
        rect [lindex $cuts [expr {$level - 1}]] [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

# a collector's pillar runs down its pin strap, Metal1 to Metal4 for the length low, the upper levels for high;
# its cuts must carry the collector current at code 777 at 0.4 mA for each of Via1 to Via4, 1.4 mA for TopVia1
# and 10 mA for TopVia2 (SG13G2 Process Specification Rev. 1.2, section 2.15)
proc collector_pillar {x y low high} {
    global metals cuts
    set top [expr {$y + 0.75}]
    for {set level 1} {$level <= 7} {incr level} {
        set length [expr {$level >= 5 ? $high : $low}]
        set half [expr {$level >= 6 ? 1.1 : 0.75}]
        rect [lindex $metals [expr {$level - 1}]] [expr {$x - $half}] [expr {$top - $length}] [expr {$x + $half}] $top
    }
    for {set level 1} {$level < 7} {incr level} {
        set length [expr {$level >= 5 ? $high : $low}]
        set half [lindex {0.69 0.69 0.69 0.69 0.73 0.95} [expr {$level - 1}]]
        set inset [expr {$level == 5 ? 0.32 : 0.06}]
        rect [lindex $cuts [expr {$level - 1}]] [expr {$x - $half}] [expr {$top - $length + $inset}] [expr {$x + $half}] [expr {$top - $inset}]
    }
}

proc pin {name level x1 y1 x2 y2} { label_on $name $level $x1 $y1 $x2 $y2 }

# a MIM bottom plate taken down to a pin on the lower edge
proc plate_pin {name x top} {
    rect metal5 [expr {$x - 0.75}] 1.5 [expr {$x + 0.75}] $top
    pillar $x 1.5 5 7
    pin $name 7 [expr {$x - 1.0}] 0 [expr {$x + 1.0}] 2.5
}

# a cap_cmim with its lower left corner at x y: {instance left bottom right top}
proc cap_at {size x y {length ""}} {
    if {$length eq ""} { set length $size }
    set cell [device cap_cmim w $size l $length]
    set instance [place $cell [expr {$x - [left_of $cell]}] [expr {$y - [bottom_of $cell]}]]
    return [list $instance $x $y [expr {$x + [width_of $cell]}] [expr {$y + [height_of $cell]}]]
}

proc rppd_at {width length x y terminal} {
    set cell [device rppd w $width l $length bar 0 vias 0]
    survey $cell
    set instance [place $cell $x [expr {$y - [lindex $::points($cell,$terminal) 1]}]]
    return $instance
}

# a ground plate's strap up to the rail
proc to_rail {x y} {
    global gnd_rail
    rect metal5 [expr {$x - 1.5}] $y [expr {$x + 1.5}] $gnd_rail
    dot $x $gnd_rail 4 5
}

# collector pillar lengths by stage, 42 cuts of Via1 to Via4, 12 of TopVia1 and 3 of TopVia2 each
set collector_lengths {1 {6.0 6.0} 2 {6.0 6.0} 3 {6.0 6.0}}
set gnd_rail 129.5
set tier 133.0
set dac_row 136.5
set mirror_row 76.5
# the bypass caps stand on the supply rail, so its height places the vcc and gnd pins
set vcc_rail 193.3

# stage: transistor, emitter strap, base and collector pillars, reference HBT with its resistors and filter cap
proc stage {n xq emitters feed reference filter {base_pin 8.25}} {
    set length [expr {1.85 * ($emitters - 1)}]
    set yq [expr {$length + 7.725}]
    set ym [expr {$yq - $length / 2.0}]
    set q [npn_at $emitters $xq $yq]
    lassign [set ::origin($q,e)] ex1 ey1 ex2 ey2
    lassign [set ::origin($q,b)] bx1 by1 bx2 by2
    lassign [set ::origin($q,c)] cx1 cy1 cx2 cy2

    # emitter strap, stacked at both ends
    # the device's own metal2 strip carries half the emitter current to each end, so Metal3 and Metal4 run
    # over it along its whole length and the end links are widened towards the base side
    rect metal2 [expr {$xq - 1.75}] [expr {$ey1 - 3.0}] $ex2 $ey1
    rect metal2 [expr {$xq - 1.75}] $ey2 $ex2 [expr {$ey2 + 3.0}]
    rect via2 [expr {$ex1 + 0.06}] [expr {$ey1 - 2.94}] [expr {$ex2 - 0.06}] [expr {$ey2 + 2.94}]
    stack [expr {$xq - 3.5}] [expr {$ey1 - 3.0}] $ex2 [expr {$ey2 + 3.0}] 3 4
    stack [expr {$xq - 1.75}] [expr {$ey1 - 6.3}] [expr {$xq + 1.75}] [expr {$ey1 - 2.8}] 2 7
    stack [expr {$xq - 1.75}] [expr {$ey2 + 2.8}] [expr {$xq + 1.75}] [expr {$ey2 + 6.3}] 2 7
    rect metal7 [expr {$xq - 1.75}] 0 [expr {$xq + 1.75}] [expr {$ey2 + 6.3}]
    pin e$n 7 [expr {$xq - 1.75}] 0 [expr {$xq + 1.75}] 3

    # collector plate on Metal2 to Metal4, tapped along the device's 0.44 um metal1 strip and joined to the pillar;
    # it starts at the strip's edge, 0.25 um from the emitter strap, since both are wider than 0.39 um (Mn.e)
    lassign [dict get $::collector_lengths $n] low high
    rect via1 [expr {$cx1 + 0.12}] [expr {$cy1 + 0.1}] [expr {$cx2 - 0.12}] [expr {$cy2 - 0.1}]
    stack $cx1 $cy1 [expr {$xq + 5.5}] $cy2 2 4
    stack [expr {$xq + 5.0}] [expr {$ym + 0.75 - $low}] [expr {$xq + 8.25}] [expr {$ym + 0.75}] 2 4

    # base and collector, straight down to their pins
    foreach {name edge side} [list b $bx2 -1 c $cx1 1] {
        set x [expr {$xq + 8.25 * $side}]
        if {$name eq "c"} {
            collector_pillar $x $ym $low $high
        } else {
            rect metal1 $x [expr {$ym - 0.5}] $edge [expr {$ym + 0.5}]
            pillar $x $ym 1 7
        }
        if {$name eq "b" && $base_pin > 8.25} {
            # the base strap steps aside below the device to make room for a pin beside the emitter
            set xp [expr {$xq - $base_pin}]
            rect metal7 [expr {$x - 1.0}] 8.0 [expr {$x + 1.0}] $ym
            rect metal7 [expr {$xp - 1.0}] 8.0 [expr {$x + 1.0}] 10.0
            set x $xp
            set top 10.0
        } else {
            set top $ym
        }
        rect metal7 [expr {$x - 1.0}] 0 [expr {$x + 1.0}] $top
        pin $name$n 7 [expr {$x - 1.0}] 0 [expr {$x + 1.0}] 3
    }

    # reference HBT, its emitter up to the filter cap's ground plate
    set xr [expr {$xq - 24.0}]
    set qr [npn_at 1 $xr $ym]
    lassign [set ::origin($qr,e)] rx1 ry1 rx2 ry2
    lassign [set ::origin($qr,b)] rbx1 rby1 rbx2 rby2
    lassign [set ::origin($qr,c)] rcx1 rcy1 rcx2 rcy2
    set cf_bottom [expr {$ey2 + 7.5}]
    rect metal2 $rx1 $ry2 $rx2 [expr {$ry2 + 3.0}]
    stack [expr {$xr - 1.75}] [expr {$ry2 + 2.8}] [expr {$xr + 1.75}] [expr {$ry2 + 6.3}] 2 5
    rect metal5 [expr {$xr - 1.75}] [expr {$ry2 + 2.8}] [expr {$xr + 1.75}] [expr {$cf_bottom + 1.0}]

    # base feed, b to ref
    set rb [rppd_at 0.5 $feed [expr {$xq - 12.0}] $ym R2]
    dot [x_of $rb R2] $ym 1 2
    hwire 2 [x_of $rb R2] [expr {$xq - 8.25}] $ym 0.6

    # reference base resistor, bref to ref
    set rr [rppd_at 0.5 $reference [expr {$xq - 40.5}] $ym R2]
    dot [x_of $rr R2] $ym 1 2
    hwire 2 [x_of $rr R2] [expr {$xr - 5.0}] $ym 0.6
    dot [expr {$xr - 5.0}] $ym 1 2
    rect metal1 [expr {$xr - 5.2}] [expr {$ym - 0.3}] $rbx2 [expr {$ym + 0.3}]

    # ref: collector, both resistors and the DAC meet on the filter cap's top plate
    lassign [cap_at $filter [expr {$xq - 36.0}] $cf_bottom] cf cf_left cf_bottom cf_right cf_top
    rect metal1 $rcx1 [expr {$ym - 0.3}] [expr {$xr + 5.2}] [expr {$ym + 0.3}]
    dot [expr {$xr + 5.0}] $ym 1 2
    set hub [expr {$xq - 16.0}]
    set hub_y [expr {$cf_bottom - 3.5}]
    hwire 2 [expr {$xr + 5.0}] $hub $ym 0.6
    vwire 2 $hub $ym $hub_y 0.6
    dot [x_of $rb R1] [y_of $rb R1] 1 2
    hwire 2 [x_of $rb R1] $hub [y_of $rb R1] 0.6
    stack [expr {$hub - 1.75}] [expr {$hub_y - 1.75}] [expr {$hub + 1.75}] [expr {$hub_y + 1.75}] 2 6
    rect metal6 [expr {$hub - 1.75}] $hub_y [expr {$hub + 1.75}] [expr {$cf_bottom + 3.0}]
    # a short reference resistor is lifted clear of the base stabilizer's route under the filter cap
    lassign [lift $rr R1 [expr {max(2.5, $cf_bottom + 6.0 - [y_of $rr R1])}] 6] top_x top_y
    set join [expr {min($top_y, $cf_top - 5.0)}]
    rect metal6 [expr {$top_x - 1.75}] [expr {$join - 1.75}] [expr {$top_x + 1.75}] [expr {$top_y + 1.75}]
    rect metal6 $top_x [expr {$join - 1.75}] [expr {$cf_left + 3.0}] [expr {$join + 1.75}]
    to_rail [expr {$cf_left + 4.0}] $cf_top

    return [dict create xq $xq ym $ym hub $hub cf_bottom $cf_bottom cf_top $cf_top]
}

# base stabilizer on the base pillar
# its capacitor lies beyond the reference and is reached under the filter cap, away from the base pin.
proc base_stabilizer {stage width length size} {
    set xq [dict get $stage xq]
    set ym [dict get $stage ym]
    set x [expr {$xq - 8.25}]
    set r [rppd_at $width $length $x [expr {$ym + 2.2}] R2]
    dot $x [y_of $r R2] 1 2
    vwire 2 $x $ym [y_of $r R2] 0.6
    set route [expr {[dict get $stage cf_bottom] + 2.5}]
    set column [expr {$xq - 46.45}]
    dot $x [y_of $r R1] 1 3
    vwire 3 $x [y_of $r R1] $route 0.4
    hwire 3 $column $x $route 0.4
    stack [expr {$column - 1.75}] [expr {$route - 1.75}] [expr {$column + 1.75}] [expr {$route + 1.75}] 3 6
    lassign [cap_at $size [expr {$xq - 50.0 - $size}] [expr {$route - ($size + 1.2) / 2.0}]] cap left bottom right top
    rect metal6 [expr {$right - 1.5}] [expr {$route - 1.75}] $column [expr {$route + 1.75}]
    to_rail [expr {$left + 4.0}] $top
}

# collector stabilizer on the collector pillar, its capacitor above and clear of the pin
proc collector_stabilizer {stage width length size floor} {
    set xq [dict get $stage xq]
    set ym [dict get $stage ym]
    set x [expr {$xq + 8.0}]
    set r [rppd_at $width $length $x [expr {$ym + 2.2}] R2]
    dot $x [y_of $r R2] 1 2
    vwire 2 $x $ym [y_of $r R2] 0.6
    set lift_y [expr {[y_of $r R1] + 3.3}]
    dot $x [y_of $r R1] 1 2
    vwire 2 $x [y_of $r R1] $lift_y 0.6
    stack [expr {$x - 1.75}] [expr {$lift_y - 1.75}] [expr {$x + 1.75}] [expr {$lift_y + 1.75}] 2 6
    lassign [cap_at $size [expr {$xq + 3.0}] [expr {max($lift_y + 2.4, $floor)}]] cap left bottom right top
    rect metal6 [expr {$x - 1.75}] $lift_y [expr {$x + 1.75}] [expr {$bottom + 3.0}]
    to_rail [expr {$right - 4.0}] $top
}

# shunt feedback from the collector pillar through its resistor to the cap's bottom plate, and from the
# top plate back to the base pillar on TopMetal2, which passes over the filter cap and clears the emitter strap
proc feedback {stage width length size floor} {
    set xq [dict get $stage xq]
    set ym [dict get $stage ym]
    set x [expr {$xq + 8.0}]
    set r [rppd_at $width $length $x [expr {$ym + 2.2}] R2]
    dot $x [y_of $r R2] 1 2
    vwire 2 $x $ym [y_of $r R2] 0.6
    set lift_y [expr {[y_of $r R1] + 3.3}]
    dot $x [y_of $r R1] 1 2
    vwire 2 $x [y_of $r R1] $lift_y 0.6
    stack [expr {$x - 1.75}] [expr {$lift_y - 1.75}] [expr {$x + 1.75}] [expr {$lift_y + 1.75}] 2 5
    lassign [cap_at $size [expr {$xq + 3.0}] [expr {max($lift_y + 2.4, $floor)}]] cap left bottom right top
    rect metal5 [expr {$x - 1.75}] $lift_y [expr {$x + 1.75}] [expr {$bottom + 3.0}]
    set y [expr {($bottom + $top) / 2.0}]
    set xb [expr {$xq - 8.25}]
    stack [expr {$left + 1.0}] [expr {$y - 1.75}] [expr {$left + 4.5}] [expr {$y + 1.75}] 6 7
    rect metal7 [expr {$xb - 1.0}] [expr {$y - 1.0}] [expr {$left + 4.5}] [expr {$y + 1.0}]
    rect metal7 [expr {$xb - 1.0}] $ym [expr {$xb + 1.0}] [expr {$y + 1.0}]
}

# a series cap beside the collector pillar: {instance left bottom right top}
proc series_cap {stage size {floor 0}} {
    set xq [dict get $stage xq]
    set ym [dict get $stage ym]
    set cap [cap_at $size [expr {$xq + 11.0}] [expr {max($ym - ($size + 1.2) / 2.0, $floor)}]]
    lassign $cap instance left bottom right top
    rect metal6 [expr {$xq + 7.25}] [expr {$ym - 1.0}] [expr {$left + 1.5}] [expr {$ym + 1.0}]
    return $cap
}

# choke return pin with its bypass, and the two damper resistors and their cap stacked above
proc choke_return {name x bypass width length damper_width damper_length} {
    lassign [cap_at $bypass $x 8.0] cr left bottom right top
    stack [expr {$left + 1.0}] 3.0 [expr {$left + 4.5}] 6.5 6 7
    rect metal6 [expr {$left + 1.0}] 3.0 [expr {$left + 4.5}] [expr {$bottom + 3.0}]
    pin $name 7 [expr {$left + 0.75}] 0 [expr {$left + 4.75}] 6.5

    # two wide resistors in parallel, both heads strapped on metal2 over their whole width;
    # the return reaches the upper one on metal3 at the right end, the damper side joins on metal4
    set xr [expr {$left + $width / 2.0 + 1.02}]
    set ra [rppd_at $width $length $xr [expr {$top + 4.9}] R2]
    set low [y_of $ra R2]
    set high [y_of $ra R1]
    set rb [rppd_at $width $length $xr [expr {$high + 4.0}] R2]
    set low_b [y_of $rb R2]
    set high_b [y_of $rb R1]
    set x1 [expr {$left + 3.0}]
    set x2 [expr {$left + $width - 7.0}]
    foreach y [list $low $high $low_b $high_b] {
        stack [expr {$left + 1.5}] [expr {$y - 0.2}] [expr {$left + $width + 0.5}] [expr {$y + 0.2}] 1 2
    }
    stack $x1 [expr {$top + 0.7}] $x2 [expr {$top + 4.2}] 2 6
    rect metal6 $x1 [expr {$top - 3.0}] $x2 [expr {$top + 4.2}]
    rect metal2 $x1 [expr {$top + 0.7}] $x2 $low
    set xv [expr {$left + $width - 4.0}]
    foreach y [list $low $low_b] {
        stack [expr {$xv - 1.5}] [expr {$y - 0.2}] [expr {$xv + 1.5}] [expr {$y + 0.2}] 2 3
    }
    rect metal3 [expr {$xv - 1.5}] [expr {$low - 0.2}] [expr {$xv + 1.5}] [expr {$low_b + 0.2}]
    foreach y [list $high $high_b] {
        stack $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}] 2 4
    }
    rect metal4 $x1 [expr {$high - 0.2}] $x2 [expr {$high_b + 0.2}]
    stack $x1 [expr {$high_b + 1.4}] $x2 [expr {$high_b + 4.9}] 2 6
    rect metal2 $x1 $high_b $x2 [expr {$high_b + 1.4}]
    lassign [cap_at $damper_width $left [expr {$high_b + 5.6}] $damper_length] cd damper_left damper_bottom damper_right damper_top
    rect metal6 $x1 [expr {$high_b + 1.4}] $x2 [expr {$damper_bottom + 3.0}]

    # the bypass ground plate joins the damper's beside the resistors
    set column [expr {$left + $width + 4.0}]
    rect metal5 [expr {$right - 1.0}] 20.0 [expr {$column + 1.5}] 23.0
    rect metal5 [expr {$column - 1.5}] 20.0 [expr {$column + 1.5}] [expr {$damper_bottom + 1.0}]
    to_rail [expr {$damper_right - 4.0}] $damper_top
    return [list $cr $left $bottom $right $top]
}

# input DC block, its bottom plate on the port
lassign [cap_at 51.64 2.0 8.0] cin cin_left cin_bottom cin_right cin_top
rect metal5 4.25 4.5 7.75 [expr {$cin_bottom + 0.6}]
stack 4.25 3.0 7.75 6.5 5 7
pin rfin 7 4.0 0 8.0 6.5
stack [expr {$cin_right - 5.75}] 3.0 [expr {$cin_right - 2.25}] 6.5 6 7
rect metal6 [expr {$cin_right - 5.75}] 3.0 [expr {$cin_right - 2.25}] [expr {$cin_bottom + 3.0}]
pin in1 7 [expr {$cin_right - 6.0}] 0 [expr {$cin_right - 2.0}] 6.5

# stage 1, with the series cap to x1, the neutralization cap and its damping resistor
set s1 [stage 1 100.0 10 5.63 58.78 36.46 12.25]
lassign [series_cap $s1 8.04] cc1 cc1_left cc1_bottom cc1_right cc1_top
plate_pin x1 [expr {($cc1_left + $cc1_right) / 2.0}] [expr {$cc1_bottom + 0.6}]
set ym [dict get $s1 ym]
lassign [cap_at 28.23 [expr {$cc1_right + 2.5}] 1.0] cn cn_left cn_bottom cn_right cn_top
rect metal6 [expr {$cc1_right - 1.5}] [expr {$ym - 1.0}] [expr {$cn_left + 1.5}] [expr {$ym + 1.0}]

# the branch resistor stands between the base and emitter pins, so the neutralization coil's pins sit side by
# side; its far end reaches the cap's bottom plate on TopMetal1, under the emitter and collector straps
set rn [rppd_at 2 1.23 [expr {[dict get $s1 xq] - 5.5}] 2.2 R2]
set x [x_of $rn R2]
dot $x 2.2 1 2
pillar $x 2.2 2 7
pin nt1 7 [expr {$x - 1.0}] 0 [expr {$x + 1.0}] 2.2
set y [expr {max([y_of $rn R1] + 2.2, 7.0)}]
dot $x [y_of $rn R1] 1 2
vwire 2 $x [y_of $rn R1] $y 0.6
pillar $x $y 2 6
rect metal6 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$cn_left - 1.5}] [expr {$y + 1.0}]
stack [expr {$cn_left - 5.0}] [expr {$y - 1.75}] [expr {$cn_left - 1.5}] [expr {$y + 1.75}] 5 6
rect metal5 [expr {$cn_left - 5.0}] [expr {$y - 0.75}] [expr {$cn_left + 1.0}] [expr {$y + 0.75}]
collector_stabilizer $s1 1.53 0.5 30.5 [expr {$cn_top + 4.0}]
choke_return vr1 [expr {[dict get $s1 xq] + 62.5}] 36.46 30 0.5 51.59 64.61

# stage 2
set s2 [stage 2 295.0 7 1.69 13.5 36.46]
base_stabilizer $s2 2.3 0.5 30.5
collector_stabilizer $s2 3.98 0.5 30.5 0
lassign [series_cap $s2 6.89] cc2 cc2_left cc2_bottom cc2_right cc2_top
plate_pin x2 [expr {($cc2_left + $cc2_right) / 2.0}] [expr {$cc2_bottom + 0.6}]
set cr2 [choke_return vr2 [expr {[dict get $s2 xq] + 37.0}] 36.46 30 0.5 51.59 64.61]

# stage 3 and the output, with the bleed resistor from rfout to the bypass ground plate
set s3 [stage 3 468.0 6 1.3 9.19 36.46]
# the output cap stands clear of its own plate pin's TopMetal1, and the feedback cap 0.6 um above the output
# cap's cell, since both Metal5 plates are wider than 10 um (Mn.f)
lassign [series_cap $s3 25 4.5] cout cout_left cout_bottom cout_right cout_top
plate_pin rfout [expr {($cout_left + $cout_right) / 2.0}] [expr {$cout_bottom + 0.6}]
feedback $s3 1 2.86 30.5 [expr {$cout_top + 0.6}]
set cr3 [choke_return vr3 [expr {[dict get $s3 xq] + 43.0}] 36.46 30 0.5 51.59 64.61]
set bleed [rppd_at 0.5 1.69 [expr {[dict get $s3 xq] + 39.4}] 20.0 R1]
set x [x_of $bleed R1]
dot $x 20.0 1 2
vwire 2 $x 20.0 21.8 0.6
pillar $x 21.8 2 5
rect metal5 [expr {$cout_right - 0.6}] 21.05 $x 22.55
rect metal5 [expr {$cout_right - 1.5}] [expr {$cout_top - 1.5}] $cout_right 22.55
set y [y_of $bleed R2]
dot $x $y 1 2
vwire 2 $x $y [expr {$y - 1.8}] 0.6
pillar $x [expr {$y - 1.8}] 2 5
rect metal5 $x [expr {$y - 2.55}] [expr {[lindex $cr3 1] + 0.6}] [expr {$y - 1.05}]

# ground rail under the DAC row
set core_right [expr {[dict get $s3 xq] + 98.0}]
hwire 4 2.0 $core_right $gnd_rail 2.0

# pmos output mirror over a stage's filter cap, in four rows of 10 um fingers; returns the sum spine's top as x y
# each row is one device whose odd strips are vcc and whose even strips are sum or out, so the diode and
# the output share a row. the diode takes one sum strip in the middle of every row, two fingers each, and
# the end strip of the lowest row, one finger, for its nine.
set diode_rows {3 2 2 2}
proc mirror {stage out_fingers left} {
    global mirror_row vcc_rail diode_rows
    set hub [dict get $stage hub]
    set cf_top [dict get $stage cf_top]

    set rows {}
    set y $mirror_row
    set right $left
    for {set row 0} {$row < 4} {incr row} {
        set fingers [expr {$out_fingers / 4 + ($row < $out_fingers % 4) + [lindex $diode_rows $row]}]
        # full-length drain and source vias put metal2 within 0.15 um of the gate straps, so they are shortened
        set cell [device sg13_lv_pmos w 10 l 0.35 nf $fingers guard 1 conn_gates 1 viasrc 70 viadrn 70]
        lappend rows [place $cell [expr {$left - [left_of $cell]}] [expr {$y - [bottom_of $cell]}]] $fingers
        set right [expr {max($right, $left + [width_of $cell])}]
        set y [expr {$y + [height_of $cell]}]
    }
    set top $y
    set vcc_spine [expr {$left - 2.5}]
    set sum_spine [expr {$right + 1.5}]

    foreach {instance fingers} $rows row {0 1 2 3} {
        set cy [lindex [set ::origin($instance)] 1]
        set first [x_of $instance D0]
        set step [expr {[x_of $instance S1] - $first}]
        set last [expr {$first + $fingers * $step}]
        set sums [list [expr {2 * round($fingers / 4.0)}]]
        if {[lindex $diode_rows $row] % 2} { lappend sums 0 }

        # vcc on metal3, out and sum on metal4, along the row
        hwire 3 $vcc_spine [expr {$last + 0.3}] [expr {$cy - 2.0}] 1.0
        hwire 4 [expr {$first - 0.2}] [expr {$last + 0.2}] [expr {$cy + 0.8}] 0.8
        hwire 4 [expr {$first - 0.2}] $sum_spine [expr {$cy + 2.6}] 0.8
        for {set strip 0} {$strip <= $fingers} {incr strip} {
            set x [expr {$first + $strip * $step}]
            if {$strip % 2} {
                tap $x [expr {$cy - 2.0}] 2 3
            } elseif {$strip in $sums} {
                tap $x [expr {$cy + 2.6}] 2 4
            } else {
                tap $x [expr {$cy + 0.8}] 2 4
            }
        }

        # gate strap to sum near both ends
        set gy [y_of $instance G]
        foreach strip [list 1 [expr {$fingers % 2 ? $fingers - 2 : $fingers - 1}]] {
            set x [expr {$first + $strip * $step}]
            tap $x $gy 2 3
            rect metal3 [expr {$x - 0.2}] [expr {$gy - 0.2}] [expr {$x + 0.2}] [expr {$gy + 0.2}]
            vwire 3 $x [expr {$cy + 2.6}] $gy 0.3
            dot $x [expr {$cy + 2.6}] 3 4
        }

        # ring to the vcc spine, out line to the column over the hub
        set ring [y_of $instance B]
        rect metal1 [expr {$vcc_spine - 0.2}] [expr {$ring - 0.08}] [expr {$left + 0.5}] [expr {$ring + 0.08}]
        dot $vcc_spine $ring 1 3
        stack [expr {$hub - 0.75}] [expr {$cy + 0.4}] [expr {$hub + 0.75}] [expr {$cy + 1.2}] 4 5
        if {$row == 0} { set sum_bottom [expr {$cy + 2.2}] }
    }

    # vcc spine fed from the rail on topmetal1, sum spine up to the DAC
    vwire 3 $vcc_spine [y_of [lindex $rows 0] B] $top 2.0
    stack [expr {$vcc_spine - 1.75}] [expr {$top - 3.5}] [expr {$vcc_spine + 1.75}] $top 3 6
    vwire 6 $vcc_spine [expr {$top - 3.5}] $vcc_rail 3.0
    vwire 4 $sum_spine $sum_bottom [expr {$top + 1.0}] 1.0
    dot $sum_spine [expr {$top + 0.6}] 4 5

    # out down to the filter cap's top plate
    vwire 5 $hub [expr {$cf_top + 2.0}] [expr {$cy + 1.2}] 1.5
    stack [expr {$hub - 1.75}] [expr {$cf_top + 0.5}] [expr {$hub + 1.75}] [expr {$cf_top + 4.0}] 5 6
    rect metal6 [expr {$hub - 1.75}] [expr {$cf_top - 3.0}] [expr {$hub + 1.75}] [expr {$cf_top + 4.0}]
    return [list $sum_spine [expr {$top + 0.6}]]
}

# DACs, each sum node down to its mirror; the finger counts are wout / 10u of xbias1 to xbias3
set dac_x {42.0 180.4 318.8}
set dac_top [expr {$dac_row + $dac_height}]
foreach n {1 2 3} x $dac_x left {74.5 269.0 442.0} fingers {69 105 147} {
    place trim_dac $x $dac_row
    lassign [mirror [set s$n] $fingers $left] spine_x spine_y
    set line [expr {$x + $sum_line}]
    vwire 5 $spine_x $spine_y $tier 0.6
    hwire 5 $spine_x $line $tier 0.6
    vwire 5 $line $tier [expr {$dac_row + 0.6}] 0.6
    vwire 5 [expr {$x + 7.0}] $gnd_rail [expr {$dac_row + 0.6}] 0.6
    dot [expr {$x + 7.0}] $gnd_rail 4 5
}
foreach left [lrange $dac_x 0 end-1] right [lrange $dac_x 1 end] {
    hwire 4 [expr {$left + $dac_width - 0.5}] [expr {$right + 0.5}] [expr {$dac_row + [dict get $track1 nbias]}] 0.5
}

# bias reference: diode pair, gate line filter
set nbias_y [expr {$dac_row + [dict get $track1 nbias]}]
set iref_y [expr {$dac_row + [dict get $track1 gnd]}]
set diodes {}
foreach k {0 1} {
    set instance [place $unit [expr {2.0 - [left_of $unit] + $k * $pitch}] [expr {$dac_row - [bottom_of $unit]}]]
    lappend diodes $instance
    set y [lindex $origin($instance) 1]
    rect metal1 [x_of $instance S] [expr {$y - 0.4}] [expr {[lindex $origin($instance) 0] + [lindex $extent($unit) 2] - 0.38}] [expr {$y + 0.4}]
    to_track [x_of $instance D] [y_of $instance D] $iref_y
    to_track [x_of $instance G] [y_of $instance G] $iref_y
}
set ring_bottom [y_of [lindex $diodes 0] B]
rect metal1 2.38 [expr {$ring_bottom - 0.08}] [expr {2.0 + 2 * $pitch - 0.38}] [expr {$ring_bottom + 0.08}]
dot 2.6 $ring_bottom 1 5
hwire 4 2.0 36.0 $iref_y 0.5
hwire 4 2.0 [expr {[lindex $dac_x 0] + 0.5}] $nbias_y 0.5

set filter [rppd_at 0.5 39 35.0 [expr {$iref_y + 4.0}] R2]
to_track [x_of $filter R2] [y_of $filter R2] $iref_y
dot [x_of $filter R2] [y_of $filter R2] 1 2
dot [x_of $filter R1] [y_of $filter R1] 1 2
hwire 2 [x_of $filter R1] 38.8 [y_of $filter R1] 0.6
to_track 38.5 [y_of $filter R1] $nbias_y
lassign [cap_at 20 2.0 [expr {$iref_y + 6.0}]] xc xc_left xc_bottom xc_right xc_top
rect metal6 [expr {$xc_right - 3.0}] [expr {$xc_bottom + 5.0}] 29.5 [expr {$xc_bottom + 8.5}]
stack 26.0 [expr {$xc_bottom + 5.0}] 29.5 [expr {$xc_bottom + 8.5}] 3 6
vwire 3 27.75 $nbias_y [expr {$xc_bottom + 5.0}] 0.6
dot 27.75 $nbias_y 3 4
vwire 5 2.6 $gnd_rail [expr {$xc_bottom + 1.0}] 0.6
dot 2.6 $gnd_rail 4 5

# supply: rail on topmetal1 over the DACs, bypass caps above it
# the vcc pin sits straight above vr2, so the supply star over the core has one straight arm
set caps_bottom [expr {$vcc_rail + 5.0}]
hwire 6 20.0 $core_right $vcc_rail 3.0
foreach x $dac_x {
    vwire 4 [expr {$x + 5.0}] [expr {$dac_top - 0.6}] $vcc_rail 0.6
    stack [expr {$x + 3.25}] [expr {$vcc_rail - 1.75}] [expr {$x + 6.75}] [expr {$vcc_rail + 1.75}] 4 6
}
set hub [expr {[lindex $cr2 1] + 2.75}]
set cb_x [expr {$hub - 7.5 - 2 * [width_of [device cap_cmim w 57.68 l 57.68]]}]
set cb_plates {}
foreach k {1 2 3 4} {
    lassign [cap_at 57.68 $cb_x $caps_bottom] cb left bottom right top
    set middle [expr {($left + $right) / 2.0}]
    rect metal6 [expr {$middle - 2.5}] [expr {$vcc_rail - 1.5}] [expr {$middle + 2.5}] [expr {$bottom + 3.0}]
    lappend cb_plates $left $right
    set cb_x [expr {$right + ($k == 2 ? 9.0 : 3.0)}]
}
set top_edge [expr {$top + 8.0}]
rect metal5 40.0 [expr {$caps_bottom + 10.0}] [lindex $cb_plates end] [expr {$caps_bottom + 13.0}]
vwire 5 40.5 $gnd_rail [expr {$top_edge - 4.0}] 1.0
dot 40.5 $gnd_rail 4 5
stack 38.75 [expr {$top_edge - 7.5}] 42.25 [expr {$top_edge - 4.0}] 5 7
pin gnd 7 38.5 [expr {$top_edge - 7.5}] 42.5 $top_edge
stack [expr {$hub - 1.75}] [expr {$top_edge - 7.5}] [expr {$hub + 1.75}] [expr {$top_edge - 4.0}] 6 7
vwire 6 $hub $vcc_rail [expr {$top_edge - 4.0}] 3.5
pin vcc 7 [expr {$hub - 2.0}] [expr {$top_edge - 7.5}] [expr {$hub + 2.0}] $top_edge

# reference input and trim bits, on metal3 at the top edge
dot 31.0 $iref_y 3 4
vwire 3 31.0 $iref_y $top_edge 0.6
pin iref 3 30.7 [expr {$top_edge - 1.0}] 31.3 $top_edge
foreach n {1 2 3} x $dac_x {
    foreach bit {0 1 2} {
        set line [expr {$x + 1.0 + $bit}]
        vwire 3 $line [expr {$dac_top - 0.6}] $top_edge 0.3
        pin t${n}b$bit 3 [expr {$line - 0.15}] [expr {$top_edge - 1.0}] [expr {$line + 0.15}] $top_edge
    }
}

select top cell
puts "CORE [box values]"
gds write $out/dunkar_core_magic.gds
quit -noprompt
