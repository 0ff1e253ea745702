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

# ---------------------------------------------------------------- trim DAC
load trim_dac

set unit [device sg13_lv_nmos w 4 l 4 nf 1 guard 1]
set switch(0) [device sg13_lv_nmos w 1 l 0.13 nf 1 guard 1]
set switch(1) [device sg13_lv_nmos w 2 l 0.13 nf 1 guard 1]
set switch(2) [device sg13_lv_nmos w 4 l 0.13 nf 1 guard 1]
# the narrowest device has no room for metal2 on both gate pads beside its drain and source vias
set inverter_n [device sg13_lv_nmos w 0.5 l 0.13 nf 1 guard 1 viasrc 50 viadrn 50 viagate 0]
set inverter_p [device sg13_lv_pmos w 1 l 0.13 nf 1 guard 1]
# output mirror: 60 fingers of 9.5 um in six devices, between five single 10 um fingers of the diode.
# Full-length drain and source vias put metal2 within 0.15 um of the gate pads, so they are shortened.
set mirror_out [device sg13_lv_pmos w 9.5 l 1 nf 10 guard 1 conn_gates 1 viasrc 70 viadrn 70]
set mirror_diode [device sg13_lv_pmos w 10 l 1 nf 1 guard 1 viasrc 70 viadrn 70]

# tracks on metal4, two channels
set margin 12.0
set track1 [dict create nbias 7.5 gnd 8.5 sum 9.5 tail0 10.5 tail1 11.5 tail2 12.5 vcc 13.5 nb0 14.5 nb1 15.5 nb2 16.5]
set row_b 18.0
set track2 [dict create sum 25.5 out 26.5 b0 27.5 b1 28.5 b2 29.5 nb0 30.5 nb1 31.5 nb2 32.5 vcc 33.5]
set row_c 35.0

# unit sinks with a dummy at each end: f fixed, 0 to 2 bit tails, d dummy
set order {d f 2 f 1 2 f 0 f f 2 1 f 2 f d}
set pitch 6.4
set x [expr {$margin - [left_of $unit]}]
set y [expr {-[bottom_of $unit]}]
set units {}
foreach role $order {
    set instance [place $unit $x $y]
    lappend units $instance
    set sx [x_of $instance S]
    set ring [expr {$x + [lindex $extent($unit) 2] - 0.38}]
    rect metal1 $sx [expr {$y - 0.4}] $ring [expr {$y + 0.4}]
    if {$role eq "d"} {
        set dx [x_of $instance D]
        rect metal1 [expr {$x - ($ring - $x)}] [expr {$y - 0.4}] $dx [expr {$y + 0.4}]
        rect metal1 [expr {[x_of $instance G] - 0.2}] [y_of $instance G] [expr {[x_of $instance G] + 0.2}] [expr {$y - [y_of $instance B] + $y + 0.08}]
    } else {
        set net [expr {$role eq "f" ? "sum" : "tail$role"}]
        to_track [x_of $instance D] [y_of $instance D] [dict get $track1 $net]
        to_track [x_of $instance G] [y_of $instance G] [dict get $track1 nbias]
    }
    set x [expr {$x + $pitch}]
}
set first [lindex $units 0]
set last [lindex $units end]
set ring_top [expr {2 * $y - [y_of $first B]}]
rect metal1 [expr {$margin + 0.38}] [expr {$ring_top - 0.08}] [expr {$x - $pitch + [lindex $extent($unit) 2] - 0.38}] [expr {$ring_top + 0.08}]
rect metal1 [expr {$margin + 0.38}] [expr {[y_of $first B] - 0.08}] [expr {$x - $pitch + [lindex $extent($unit) 2] - 0.38}] [expr {[y_of $first B] + 0.08}]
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
foreach net {sum vcc nb0 nb1 nb2} k {5 6 7 8 9} {
    set link [expr {[lindex $origin([lindex $units $k]) 0] + $pitch / 2}]
    dot $link [dict get $track1 $net] 3 4
    vwire 3 $link [dict get $track1 $net] [dict get $track2 $net] 0.3
    dot $link [dict get $track2 $net] 3 4
}

# pmos row: bit inverters, then the mirror interdigitated
set x $margin
set row_c_devices {}
foreach {cell role} [list $inverter_p 0 $inverter_p 1 $inverter_p 2 \
        $mirror_out o $mirror_diode d $mirror_out o $mirror_diode d $mirror_out o $mirror_diode d \
        $mirror_out o $mirror_diode d $mirror_out o $mirror_diode d $mirror_out o] {
    set instance [place $cell [expr {$x - [left_of $cell]}] [expr {$row_c - [bottom_of $cell]}]]
    lappend row_c_devices $instance
    ring_row $instance
    set cy [lindex $origin($instance) 1]
    switch $role {
        o {
            set step [expr {[x_of $instance S1] - [x_of $instance D0]}]
            for {set finger 0} {$finger <= 10} {incr finger} {
                set net [expr {$finger % 2 ? "vcc" : "out"}]
                to_track [expr {[x_of $instance D0] + $finger * $step}] $cy [dict get $track2 $net]
            }
            to_track [x_of $instance G] [y_of $instance G] [dict get $track2 sum]
        }
        d {
            to_track [x_of $instance D] $cy [dict get $track2 sum]
            to_track [x_of $instance S] $cy [dict get $track2 vcc]
            to_track [x_of $instance G] [y_of $instance G] [dict get $track2 sum]
        }
        default {
            gate_pads $instance
            to_track_aside [x_of $instance D] $cy -1 [dict get $track2 nb$role]
            to_track_aside [x_of $instance S] $cy 1 [dict get $track2 vcc]
            to_track [x_of $instance G] [y_of $instance G] [dict get $track2 b$role]
        }
    }
    set x [expr {$x + [width_of $cell]}]
}
set row_c_ring [y_of [lindex $row_c_devices 0] B]
rect metal1 [expr {$margin - 1.2}] [expr {$row_c_ring - 0.08}] [expr {$x - 0.38}] [expr {$row_c_ring + 0.08}]
dot [expr {$margin - 1.0}] $row_c_ring 1 5
vwire 5 [expr {$margin - 1.0}] [dict get $track2 vcc] $row_c_ring 0.3
dot [expr {$margin - 1.0}] [dict get $track2 vcc] 4 5
set dac_width [expr {$x + 4.0}]
set dac_height [expr {$row_c + [height_of $mirror_diode]}]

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
set out_line [expr {$dac_width - 2.0}]
dot $out_line [dict get $track2 out] 4 5
vwire 5 $out_line 0 [dict get $track2 out] 0.6
label_on out 5 [expr {$out_line - 0.3}] 0 [expr {$out_line + 0.3}] 0.6
label_on nbias 4 0 [expr {[dict get $track1 nbias] - 0.25}] 0.5 [expr {[dict get $track1 nbias] + 0.25}]
puts "DAC $dac_width x $dac_height"
