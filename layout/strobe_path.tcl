drc off
snap internal

set pitch 1.6

proc um {value} {
    return [format %.3fum $value]
}

proc grid {value} {
    return [expr {round($value * 200)}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
        [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    paint $layer
}

# cuts are painted last so that no later wire paints over them
proc cut {layer x1 y1 x2 y2} {
    global cuts
    lappend cuts [list $layer $x1 $y1 $x2 $y2]
}

proc paint_cuts {} {
    global cuts
    foreach item $cuts {
        rect {*}$item
    }
    set cuts {}
}

proc place {name x y} {
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set half_width [expr {($x2 - $x1) / 400.0}]
    set half_height [expr {($y2 - $y1) / 400.0}]
    move to [um [expr {$x - $half_width}]] [um [expr {$y - $half_height}]]
    select clear
}

# transistor centred on its channel, gate pads top and bottom on li alone
proc mos {name type w l x y} {
    global devices
    set params [sky130::sky130_fd_pr__${type}_defaults]
    dict set params w $w
    dict set params l $l
    dict set params guard 0
    dict set params topc 1
    dict set params botc 1
    dict set params viagate 0
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$type $name {*}$params
    place $name $x $y
    dict set devices $name [dict create type $type w $w l $l x $x y $y]
}

proc device {name key} {
    global devices
    return [dict get $devices $name $key]
}

# x of a source or drain strip, side -1 left, +1 right
proc strip_x {name side} {
    return [expr {[device $name x] + $side * ([device $name l] / 2.0 + 0.145)}]
}

proc strip_end {name toward} {
    return [expr {[device $name y] + $toward * ([device $name w] / 2.0 - 0.1)}]
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect m2 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    cut via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.165}] [expr {$x + 0.19}] [expr {$y + 0.165}]
    cut via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect m4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    cut via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# named wires: every call draws one straight segment
proc wire {name layer x1 y1 x2 y2 {width 0.23}} {
    set half [expr {$width / 2.0}]
    if {$y1 == $y2} {
        rect $layer [expr {min($x1, $x2) - $half}] [expr {$y1 - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {$y1 + $half}]
    } else {
        rect $layer [expr {$x1 - $half}] [expr {min($y1, $y2)}] [expr {$x1 + $half}] [expr {max($y1, $y2)}]
    }
}

# m2 track with a via at each end
proc track {name y x1 x2} {
    wire $name m2 $x1 $y $x2 $y 0.26
    via1 $x1 $y
    via1 $x2 $y
}

# strip to its rail (vss below the nfets, vdd above the pfets)
proc to_rail {name device side} {
    global rail
    set x [strip_x $device $side]
    if {[device $device type] eq "nfet_01v8"} {
        wire $name m1 $x [strip_end $device 1] $x [expr {[lindex $rail(vss) 1] - 0.1}]
    } else {
        wire $name m1 $x [strip_end $device -1] $x [expr {[lindex $rail(vdd) 0] + 0.1}]
    }
}

# strip into the channel, ending on a via at y
proc to_track {name device side y} {
    set x [strip_x $device $side]
    set toward [expr {$y > [device $device y] ? -1 : 1}]
    wire $name m1 $x [strip_end $device $toward] $x [expr {$y - $toward * 0.18}]
    via1 $x $y
}

# drain strip of an nfet straight up to the pfet strip above it
proc through {name nfet pfet side} {
    set x [strip_x $nfet $side]
    wire $name m1 $x [strip_end $nfet -1] $x [strip_end $pfet 1]
    return $x
}

# gate net from the nfet pad up the li to the pfet pad, reached at y beside the column
proc gate {name nfet pfet side y {via 1}} {
    if {$nfet ne ""} {
        set x [device $nfet x]
        set bottom [expr {[device $nfet y] + [device $nfet w] / 2.0 + 0.28}]
    } else {
        set bottom [expr {$y - 0.085}]
    }
    if {$pfet ne ""} {
        set x [device $pfet x]
        set top [expr {[device $pfet y] - [device $pfet w] / 2.0 - 0.28}]
    } else {
        set top [expr {$y + 0.085}]
    }
    set xa [expr {$x + $side * 0.4}]
    wire $name li $x $bottom $x $top 0.17
    wire $name li $x $y $xa $y 0.17
    rect m1 [expr {$xa - 0.15}] [expr {$y - 0.18}] [expr {$xa + 0.15}] [expr {$y + 0.18}]
    cut mcon [expr {$xa - 0.085}] [expr {$y - 0.085}] [expr {$xa + 0.085}] [expr {$y + 0.085}]
    if {$via} {
        via1 $xa $y
    }
    return $xa
}

# rails with their taps, substrate under vss and n-well under vdd
proc rails {x1 x2 vss_y vdd_y} {
    global rail
    set rail(vss) [list [expr {$vss_y - 0.24}] [expr {$vss_y + 0.24}]]
    set rail(vdd) [list [expr {$vdd_y - 0.24}] [expr {$vdd_y + 0.24}]]
    wire vss_rail m1 $x1 $vss_y $x2 $vss_y 0.48
    wire vdd_rail m1 $x1 $vdd_y $x2 $vdd_y 0.48
    foreach {net y diff contact} [list vss $vss_y psd psc vdd $vdd_y nsd nsc] {
        if {$net eq "vdd"} {
            rect nwell [expr {$x1 - 0.2}] [expr {$y - 0.5}] [expr {$x2 + 0.2}] [expr {$y + 0.5}]
        }
        rect $diff [expr {$x1 + 0.1}] [expr {$y - 0.165}] [expr {$x2 - 0.1}] [expr {$y + 0.165}]
        rect li [expr {$x1 + 0.1}] [expr {$y - 0.125}] [expr {$x2 - 0.1}] [expr {$y + 0.125}]
        for {set x [expr {$x1 + 0.3}]} {$x + 0.3 < $x2} {set x [expr {$x + 0.5}]} {
            cut $contact $x [expr {$y - 0.085}] [expr {$x + 0.17}] [expr {$y + 0.085}]
            set xm [expr {$x + 0.25}]
            if {$xm + 0.3 < $x2} {
                cut mcon $xm [expr {$y - 0.085}] [expr {$xm + 0.17}] [expr {$y + 0.085}]
            }
        }
    }
}

# high-resistance poly laid along x, centred at x y; returns the x of its two heads
proc resistor {name l x y} {
    set params [sky130::sky130_fd_pr__res_high_po_0p35_defaults]
    dict set params l $l
    dict set params guard 0
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name {*}$params
    select cell $name
    rotate 90
    place $name $x $y
    set reach [expr {$l / 2.0 + 1.0}]
    return [list [expr {$x - $reach}] [expr {$x + $reach}]]
}

proc mim {name w l x y} {
    set params [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set params w $w
    dict set params l $l
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name {*}$params
    place $name $x $y
}

proc pin {name index layer x y} {
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    label $name c $layer
    port make $index
}

proc finish {cell} {
    paint_cuts
    select top cell
    puts "$cell: bbox [box values]"
    drc on
    drc check
    drc catchup
    puts "$cell: magic drc [drc listall count total]"
    foreach {why boxes} [drc listall why] {
        puts "  $why: [llength $boxes] at [lrange $boxes 0 2]"
    }
    drc off
    gds write build/layout/$cell.gds
}

set cuts {}

proc draw_wiltap_interp {} {
    global pitch devices
    load wiltap_interp -force
    set devices [dict create]

    set yn 1.6
    set yp 5.4
    rails 0 5.4 0.24 7.14
    rect nwell -0.2 3.9 5.6 7.7

    set x0 1.0
    set x1 [expr {$x0 + $pitch}]
    set x2 [expr {$x1 + $pitch}]

    mos nblenda nfet_01v8 0.63 0.15 $x0 $yn
    mos pblenda pfet_01v8 1.26 0.15 $x0 $yp
    mos nblendb nfet_01v8 0.63 0.15 $x1 $yn
    mos pblendb pfet_01v8 1.26 0.15 $x1 $yp
    mos nrestore nfet_01v8 0.7 0.15 $x2 $yn
    mos prestore pfet_01v8 1.26 0.15 $x2 $yp

    set track_a 3.8
    set track_blend 3.3
    set track_b 2.8

    foreach {half nfet pfet x} [list a nblenda pblenda $x0 b nblendb pblendb $x1] {
        to_rail vss_$half $nfet -1
        to_rail vdd_$half $pfet -1
        set drain($half) [through half_$half $nfet $pfet 1]
        set input($half) [gate $half $nfet $pfet -1 $track_blend 0]
    }
    to_rail vss_restore nrestore -1
    to_rail vdd_restore prestore -1
    set out_x [through out nrestore prestore 1]
    set blend_x [gate blend nrestore prestore -1 $track_blend]

    lassign [resistor rblenda 3 10.2 $track_a] head_a blend_a
    lassign [resistor rblendb 3 10.2 $track_b] head_b blend_b
    track half_a $track_a $drain(a) $head_a
    track half_b $track_b $drain(b) $head_b
    wire blend_join m1 $blend_a $track_b $blend_a $track_a 0.25

    mim cblend 2 2 17.6 $track_blend
    track blend $track_blend $blend_x $blend_a
    wire blend_mim m2 $blend_a $track_blend 14.0 $track_blend 0.26
    via2 14.0 $track_blend
    via3 14.0 $track_blend
    wire blend_plate m4 14.0 $track_blend 16.5 $track_blend 0.6

    via2 18.5 [expr {$track_blend - 0.5}]
    via1 18.5 [expr {$track_blend - 0.5}]
    wire vss_mim m1 18.5 [expr {$track_blend - 0.5}] 18.5 0.24 0.26
    wire vss_rail_mim m1 5.4 0.24 18.8 0.24 0.48

    pin a 1 m1 $input(a) [expr {$track_blend + 0.13}]
    pin b 2 m1 $input(b) [expr {$track_blend + 0.13}]
    pin out 3 m1 $out_x $track_blend
    pin vdd 4 m1 2.0 7.14
    pin vss 5 m1 2.0 0.24

    finish wiltap_interp
}

foreach cell {wiltap_interp} {
    if {[catch {draw_$cell} message]} {
        puts stderr "$cell: $message"
        exit 1
    }
}
exit 0
