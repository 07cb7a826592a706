drc off
snap internal

set pitch 1.6

proc um {value} {
    return [format %.3fum $value]
}

proc grid {value} {
    return [expr {round($value * 200)}]
}

# a row drawn upside down: every y given is mirrored about mirror_axis while it is set
set mirror_axis ""

proc mirror_y {y} {
    global mirror_axis
    if {$mirror_axis eq ""} {
        return $y
    }
    return [expr {2 * $mirror_axis - $y}]
}

proc rect {layer x1 y1 x2 y2} {
    set y1 [mirror_y $y1]
    set y2 [mirror_y $y2]
    box values [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
        [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    paint $layer
}

# cuts are painted last so that no later wire paints over them
proc cut {layer x1 y1 x2 y2} {
    global cuts
    lappend cuts [list $layer $x1 [mirror_y $y1] $x2 [mirror_y $y2]]
}

proc paint_cuts {} {
    global cuts mirror_axis
    set axis $mirror_axis
    set mirror_axis ""
    foreach item $cuts {
        rect {*}$item
    }
    set cuts {}
    set mirror_axis $axis
}

proc place {name x y} {
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set half_width [expr {($x2 - $x1) / 400.0}]
    set half_height [expr {($y2 - $y1) / 400.0}]
    move to [um [expr {$x - $half_width}]] [um [expr {[mirror_y $y] - $half_height}]]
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

# m2 track along y with a via at every x given
proc track {name y args} {
    global occupied
    set xs [lsort -real $args]
    wire $name m2 [lindex $xs 0] $y [lindex $xs end] $y 0.26
    foreach x $xs {
        via1 $x $y
    }
    lappend occupied($y) [list [expr {[lindex $xs 0] - 0.18}] [expr {[lindex $xs end] + 0.18}]]
}

# vss fill along a track row wherever no track runs, tied to the shield above it, so that every
# riser and gate strip crosses the same metal whatever lies above its column
proc fill {name y x1 x2 shield} {
    global occupied
    set start $x1
    foreach span [lsort -real -index 0 $occupied($y)] {
        lassign $span left right
        if {$left - 0.3 - $start > 0.6} {
            fill_segment $name $y $start [expr {$left - 0.3}] $shield
        }
        set start [expr {max($start, $right + 0.3)}]
    }
    if {$x2 - $start > 0.6} {
        fill_segment $name $y $start $x2 $shield
    }
}

proc fill_segment {name y x1 x2 shield} {
    rect m2 $x1 [expr {$y - 0.13}] $x2 [expr {$y + 0.13}]
    set middle [expr {($x1 + $x2) / 2.0}]
    wire ${name}_tie m2 $middle $y $middle $shield 0.26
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

# strip into the channel with a via at y, the metal1 carried on to reach where given
proc to_track {name device side y {reach ""}} {
    set x [strip_x $device $side]
    set toward [expr {$y > [device $device y] ? -1 : 1}]
    set end $y
    if {$reach ne ""} {
        set end [expr {$toward < 0 ? max($y, $reach) : min($y, $reach)}]
    }
    wire $name m1 $x [strip_end $device $toward] $x [expr {$end - $toward * 0.18}]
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
    wire $name li $x $bottom $x $top 0.25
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
    rect $layer [expr {$x - 0.115}] [expr {$y - 0.115}] [expr {$x + 0.115}] [expr {$y + 0.115}]
    box values [grid $x] [grid [mirror_y $y]] [grid $x] [grid [mirror_y $y]]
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

# mirror symmetric about the restoring inverter, so that a and b see the same wiring
proc draw_wiltap_interp {} {
    global pitch devices
    load wiltap_interp -force
    set devices [dict create]

    set yn 1.6
    set yp 5.4
    set centre 11.6
    rails 0 23.2 0.24 7.14
    rect nwell [expr {$centre - $pitch - 1.2}] 3.9 [expr {$centre + $pitch + 1.2}] 7.7

    set track_pin 2.75
    set track_half 3.3
    set track_blend 4.1

    foreach {half side} {a -1 b 1} {
        set x [expr {$centre + $side * $pitch}]
        mos nblend$half nfet_01v8 0.63 0.15 $x $yn
        mos pblend$half pfet_01v8 1.26 0.15 $x $yp
        to_rail vss_$half nblend$half [expr {-$side}]
        to_rail vdd_$half pblend$half [expr {-$side}]
        set drain [through half_$half nblend$half pblend$half $side]
        set input($half) [gate $half nblend$half pblend$half [expr {-$side}] $track_pin 0]

        lassign [resistor rblend$half 3 [expr {$centre + $side * 7.2}] $track_half] left right
        set inner [expr {$side < 0 ? $right : $left}]
        set outer [expr {$side < 0 ? $left : $right}]
        track half_$half $track_half $drain $inner
        wire blend_$half m1 $outer $track_half $outer $track_blend 0.25
        set blend_end($half) $outer
    }

    mos nrestore nfet_01v8 0.7 0.15 $centre $yn
    mos prestore pfet_01v8 1.26 0.15 $centre $yp
    to_rail vss_restore nrestore -1
    to_rail vdd_restore prestore -1
    set out_x [through out nrestore prestore 1]
    set blend_x [gate blend nrestore prestore -1 $track_blend]
    track blend $track_blend $blend_end(a) $blend_x $blend_end(b)

    # blend capacitor under the vss rail, its top plate brought up the centre line
    set mim_y -1.8
    set mim_x [expr {$centre + 3.4}]
    mim cblend 2 2 $mim_x $mim_y
    wire blend_plate m4 $centre $mim_y [expr {$mim_x - 1.2}] $mim_y 0.6
    via3 $centre $mim_y
    via2 $centre $mim_y
    wire blend_drop m2 $centre $mim_y $centre $track_blend 0.26
    set plate_x [expr {$mim_x + 0.9}]
    set plate_y [expr {$mim_y - 0.5}]
    via2 $plate_x $plate_y
    via1 $plate_x $plate_y
    wire vss_mim m1 $plate_x $plate_y $plate_x 0.24 0.26

    pin a 1 m1 $input(a) [expr {$track_pin + 0.13}]
    pin b 2 m1 $input(b) [expr {$track_pin + 0.13}]
    pin out 3 m1 $out_x $track_half
    pin vdd 4 m1 2.0 7.14
    pin vss 5 m1 2.0 0.24

    finish wiltap_interp
}

# gate sizes by tree level, pfet and nfet width: pair, quad, half, merge and the output inverter
set mux_size(1) {2.4 0.8}
set mux_size(2) {2.52 1.2}
set mux_size(3) {3.0 1.0}
set mux_size(4) {2.52 1.2}
set mux_size(out) {1.26 0.5}
set mux_pitch 1.2

# one row of eight legs and its tree from the vss rail at base. Channel tracks bottom to top:
# stacks, pins, the tree levels between vss shields, pfet stacks.
proc mux_row_at {base} {
    global mux_track mux_row mux_size
    set mux_track(stack0) [expr {$base + 3.01}]
    set mux_track(stack1) [expr {$base + 3.56}]
    set mux_track(pin) [expr {$base + 4.11}]
    for {set level 0} {$level < 4} {incr level} {
        set mux_track(level$level) [expr {$base + 5.21 + 1.1 * $level}]
    }
    set mux_track(pstack0) [expr {$mux_track(level3) + 1.1}]
    set mux_track(pstack1) [expr {$mux_track(pstack0) + 0.55}]
    set widest 0
    foreach key [array names mux_size] {
        set widest [expr {max($widest, [lindex $mux_size($key) 0])}]
    }
    set mux_row(n) [expr {$base + 2.08}]
    set mux_row(p) [expr {$mux_track(pstack1) + 0.85}]
    set mux_row(vdd) [expr {$mux_row(p) + $widest + 0.95}]
    set mux_row(well) [expr {$mux_row(p) - 0.7}]
}

# nfets hang from the top of their row and pfets stand on the bottom of theirs, so that every
# strip into the channel is as short as the narrowest device's
proc mux_mos {name type w x} {
    global mux_row
    if {$type eq "nfet_01v8"} {
        set y [expr {$mux_row(n) - $w / 2.0}]
    } else {
        set y [expr {$mux_row(p) + $w / 2.0}]
    }
    mos $name $type $w 0.15 $x $y
}

proc column_x {column} {
    global mux_pitch
    return [expr {1.0 + $column * $mux_pitch}]
}

# leg i: nand of in_i and en_i, dir +1 when its parent lies to the right
proc leg {index first dir} {
    global mux_pitch mux_track mux_row
    set a [column_x [expr {$dir > 0 ? $first : $first + 1}]]
    set b [expr {$a + $dir * $mux_pitch}]
    mux_mos nleg$index nfet_01v8 0.84 $a
    mux_mos pleg$index pfet_01v8 0.84 $a
    mux_mos nleg${index}e nfet_01v8 0.84 $b
    mux_mos pleg${index}e pfet_01v8 0.42 $b

    set output [through leg$index nleg$index pleg$index $dir]
    to_rail vdd_leg$index pleg$index [expr {-$dir}]
    to_track leg${index}_stack nleg$index [expr {-$dir}] $mux_track(stack0)
    to_track leg${index}_stack_e nleg${index}e [expr {-$dir}] $mux_track(stack0)
    track leg${index}_stack $mux_track(stack0) [strip_x nleg$index [expr {-$dir}]] [strip_x nleg${index}e [expr {-$dir}]]
    to_rail vss_leg$index nleg${index}e $dir
    to_rail vdd_leg${index}e pleg${index}e $dir
    to_track leg${index}_pull pleg${index}e [expr {-$dir}] $mux_track(pstack0)
    track leg${index}_pull $mux_track(pstack0) $output [strip_x pleg${index}e [expr {-$dir}]]

    set tap [gate in$index nleg$index pleg$index [expr {-$dir}] $mux_track(pin) 0]
    pin in$index [expr {$index + 1}] m1 $tap [expr {$mux_track(pin) + 0.13}]
    set enable [gate en$index nleg${index}e pleg${index}e $dir $mux_track(pin) 0]
    pin en$index [expr {$index + 17}] m1 $enable [expr {$mux_track(pin) + 0.13}]
    return [list $output]
}

# split-stack nand (pair and half gates), mirror symmetric about its centre; gap columns between
# its halves hold the merge gate's half in the half gates
proc nand {name level first {gap 0}} {
    global mux_track mux_row mux_size
    lassign $mux_size($level) wp wn
    set input $mux_track(level[expr {$level - 1}])
    set output $mux_track(level$level)
    foreach {side half column} [list -1 a 0 1 b [expr {3 + $gap}]] {
        set outer [column_x [expr {$first + $column}]]
        set inner [column_x [expr {$first + $column - $side}]]
        mux_mos p$name$half pfet_01v8 $wp $outer
        mux_mos n$name${half}t nfet_01v8 $wn $outer
        mux_mos n$name${half}b nfet_01v8 $wn $inner
        lappend drains [through $name$half n$name${half}t p$name$half [expr {-$side}]]
        to_rail vdd_$name$half p$name$half $side
        to_rail vss_$name$half n$name${half}b [expr {-$side}]
        lappend inputs($half) [gate $name$half n$name${half}t p$name$half $side $input]
        lappend inputs($half) [gate $name${half}b n$name${half}b "" $side $input]
    }
    # stack a joins the a-gated top device to the b-gated bottom device, and the other way round.
    # The risers of the lower track reach the upper one too, so that both stacks carry the same metal.
    foreach {half other track} {a b stack0 b a stack1} {
        set top_side [expr {$half eq "a" ? -1 : 1}]
        to_track ${name}_stack_$half n$name${half}t $top_side $mux_track($track) $mux_track(stack1)
        to_track ${name}_stack_${half}_bottom n$name${other}b [expr {-$top_side}] $mux_track($track) $mux_track(stack1)
        track ${name}_stack_$half $mux_track($track) [strip_x n$name${half}t $top_side] [strip_x n$name${other}b [expr {-$top_side}]]
    }
    return [list $inputs(a) $inputs(b) $drains]
}

# split-stack nor of the quad gates, mirror symmetric about its centre
proc nor {name level columns} {
    global mux_track mux_row mux_size
    lassign $mux_size($level) wp wn
    set input $mux_track(level[expr {$level - 1}])
    foreach {side half other outer inner track} [list -1 a b [lindex $columns 0] [lindex $columns 1] pstack0 \
            1 b a [lindex $columns 3] [lindex $columns 2] pstack1] {
        set outer [column_x $outer]
        set inner [column_x $inner]
        mux_mos p$name${half}t pfet_01v8 $wp $outer
        mux_mos n$name$half nfet_01v8 $wn $outer
        mux_mos p$name${half}b pfet_01v8 $wp $inner
        to_rail vdd_$name$half p$name${half}t $side
        to_rail vss_$name$half n$name$half $side
        to_track ${name}_$half n$name$half [expr {-$side}] $mux_track(level$level)
        lappend drains [strip_x n$name$half [expr {-$side}]]
        to_track ${name}_${half}_bottom p$name${half}b [expr {-$side}] $mux_track(level$level)
        lappend drains [strip_x p$name${half}b [expr {-$side}]]
        lappend inputs($half) [gate $name$half n$name$half p$name${half}t $side $input]
        lappend inputs($half) [gate $name${half}b "" p$name${half}b $side $input]
    }
    # stack a runs from the a-gated top device to the b-gated bottom device, the risers of both
    # stacks reaching the lower track
    foreach {half other track} {a b pstack0 b a pstack1} {
        set top_side [expr {$half eq "a" ? 1 : -1}]
        to_track ${name}_stack_$half p$name${half}t $top_side $mux_track($track) $mux_track(pstack0)
        to_track ${name}_stack_${half}_bottom p$name${other}b $top_side $mux_track($track) $mux_track(pstack0)
        track ${name}_stack_$half $mux_track($track) [strip_x p$name${half}t $top_side] [strip_x p$name${other}b $top_side]
    }
    return [list $inputs(a) $inputs(b) $drains]
}

# one half of the merge nor in the gap of a half gate: the devices gated by this row's half node,
# the outer column (top pfet and nfet) and the inner one (bottom pfet), inner to the right when
# dir is +1. Returns the gate pads, the drains and the pfet strips of the own and the other stack.
proc merge_half {half dir column} {
    global mux_track mux_row mux_size
    lassign $mux_size(4) wp wn
    set outer [column_x [expr {$dir > 0 ? $column : $column + 1}]]
    set inner [expr {$outer + $dir * [column_x 1] - $dir * [column_x 0]}]
    mux_mos pmerge${half}t pfet_01v8 $wp $outer
    mux_mos nmerge$half nfet_01v8 $wn $outer
    mux_mos pmerge${half}b pfet_01v8 $wp $inner
    to_rail vdd_merge$half pmerge${half}t [expr {-$dir}]
    to_rail vss_merge$half nmerge$half [expr {-$dir}]
    to_track merge_$half nmerge$half $dir $mux_track(level2)
    to_track merge_${half}_bottom pmerge${half}b $dir $mux_track(level2)
    set inputs [list [gate merge$half nmerge$half pmerge${half}t [expr {-$dir}] $mux_track(level3)] \
        [gate merge${half}b "" pmerge${half}b [expr {-$dir}] $mux_track(level3)]]
    return [list $inputs [list [strip_x nmerge$half $dir] [strip_x pmerge${half}b $dir]] \
        [strip_x pmerge${half}t $dir] [strip_x pmerge${half}b [expr {-$dir}]]]
}

set mux_width(0) 2
for {set level 1} {$level < 4} {incr level} {
    set mux_width($level) [expr {2 * $mux_width([expr {$level - 1}]) + 4}]
}
# merge half and output inverter between the two halves of the half gate
set mux_gap 3
incr mux_width(3) $mux_gap

# in-order tree, so that every leg sees the same wire to its half gate
proc subtree {level index first dir} {
    global mux_width mux_track mux_gap
    if {$level == 0} {
        return [leg $index $first $dir]
    }
    set names {{} pair quad half}
    set node [lindex $names $level]$index
    set below [expr {$level - 1}]
    set gap [expr {$level == 3 ? $mux_gap : 0}]
    set left [subtree $below [expr {2 * $index}] $first 1]
    set centre [expr {$first + $mux_width($below)}]
    set right [subtree $below [expr {2 * $index + 1}] [expr {$centre + 4 + $gap}] -1]
    if {$level == 2} {
        lassign [nor $node $level [list $centre [expr {$centre + 1}] [expr {$centre + 2}] [expr {$centre + 3}]]] a b drains
    } else {
        lassign [nand $node $level $centre $gap] a b drains
    }
    set child [lindex {leg pair quad} $below]
    track $child[expr {2 * $index}] $mux_track(level$below) {*}$left {*}$a
    track $child[expr {2 * $index + 1}] $mux_track(level$below) {*}$right {*}$b
    return $drains
}

# vss rail of one row to the other's, and the same for vdd, on metal3
proc mux_supply_strap {x y1 y2} {
    foreach y [list $y1 $y2] {
        via1 $x $y
        via2 $x $y
    }
    wire supply_strap m3 $x $y1 $x $y2 0.3
}

# two rows of eight legs, legs 0 to 7 below and 8 to 15 above, the upper row the mirror image of
# the lower one about their common vdd rail, so that both halves carry the same wiring. The merge
# nor is split between the rows: each row's half node drives its own nfet and the pfets it gates,
# in the middle of its half gate, the upper row's inner and outer columns swapped so that each
# pfet stack runs straight across the vdd rail.
proc draw_wiltap_mux16 {} {
    global pitch devices mux_width mux_track mux_row occupied mux_size mux_gap mirror_axis
    load wiltap_mux16 -force
    set devices [dict create]
    set left [expr {[column_x 0] - 2.4}]
    set right [expr {[column_x [expr {$mux_width(3) - 1}]] + 2.4}]
    set centre [expr {$mux_width(2) + 2}]
    set base 0.24
    mux_row_at $base
    set axis $mux_row(vdd)

    foreach index {0 1} half {a b} dir {1 -1} {
        array unset occupied
        set mirror_axis [expr {$index == 0 ? "" : $axis}]
        rails [expr {$left - 0.4}] [expr {$right + 0.4}] $base $mux_row(vdd)
        rect nwell [expr {$left - 0.6}] $mux_row(well) [expr {$right + 0.6}] [expr {$mux_row(vdd) + 0.5}]

        # shields keep every node of a level in the same surroundings, whatever crosses above it;
        # the top one gives both pfet stack tracks a shield beside them
        set shields [list [expr {$mux_track(pstack1) + 0.55}]]
        for {set level 0} {$level <= 4} {incr level} {
            lappend shields [expr {$mux_track(level0) - 0.55 + 1.1 * $level}]
        }
        foreach y $shields {
            wire shield m2 $left $y $right $y 0.26
        }
        foreach x [list $left $right] {
            wire shield_tie m1 $x $base $x [expr {$mux_track(pstack1) + 0.55}] 0.26
            foreach y $shields {
                via1 $x $y
            }
        }

        set drains [subtree 3 $index 0 1]
        lassign [merge_half $half $dir $centre] inputs merge_points own_stack($index) other_stack($index)
        track half$index $mux_track(level3) {*}$drains {*}$inputs
        set merge_drain($index) [lindex $merge_points 1]

        if {$index == 0} {
            # output inverter beside the merge half, then the slow resistor under the vss rail;
            # its drains stay apart, the resistor in the pull-up only
            set x [column_x [expr {$centre + 2}]]
            lassign $mux_size(out) wp wn
            mux_mos pout pfet_01v8 $wp $x
            mux_mos nout nfet_01v8 $wn $x
            to_rail vdd_out pout -1
            to_rail vss_out nout -1
            set drive [strip_x nout 1]
            wire out m1 $drive [strip_end nout -1] $drive [strip_end nout 1]
            wire drive m1 $drive [strip_end pout -1] $drive [strip_end pout 1]
            lappend merge_points [gate merge nout pout -1 $mux_track(level2)]
        }
        track merge$index $mux_track(level2) {*}$merge_points

        for {set level 0} {$level < 4} {incr level} {
            set y $mux_track(level$level)
            fill fill$level $y $left $right [expr {$y + 0.55}]
        }
    }
    set mirror_axis ""

    # pfet stacks straight across the vdd rail, reached near the rail; the merge drains are
    # reached further in, on metal3 across the stacks
    set near [expr {$mux_row(p) + [lindex $mux_size(4) 0] - 0.45}]
    set far [expr {$mux_row(p) + 0.45}]
    foreach index {0 1} {
        set x $own_stack($index)
        foreach y [list $near [expr {2 * $axis - $near}]] {
            via1 $x $y
        }
        wire merge_stack m2 $x $near $x [expr {2 * $axis - $near}] 0.26
    }
    foreach {x y} [list $merge_drain(0) $far $merge_drain(1) [expr {2 * $axis - $far}]] {
        via1 $x $y
        via2 $x $y
    }
    wire merge_link m3 $merge_drain(0) $far $merge_drain(0) $axis 0.3
    wire merge_link m3 $merge_drain(0) $axis $merge_drain(1) $axis 0.3
    wire merge_link m3 $merge_drain(1) $axis $merge_drain(1) [expr {2 * $axis - $far}] 0.3

    # vss rails joined at both ends
    set vss_upper [expr {2 * $axis - $base}]
    foreach x [list [expr {$left + 0.6}] [expr {$right - 0.6}]] {
        mux_supply_strap $x $base $vss_upper
    }

    # the nfet drain straight down to the near head of the resistor, which is out; the pfet drain
    # over its row on metal3 to the far head, so the resistor slows only the rising edge
    set resistor_y -1.6
    lassign [resistor rout 16 [expr {$drive + 9.0}] $resistor_y] near far_head
    via1 $drive [device nout y]
    wire out m2 $drive [device nout y] $drive $resistor_y 0.26
    via1 $drive $resistor_y
    set pull_y [device pout y]
    via1 $drive $pull_y
    via2 $drive $pull_y
    wire drive m3 $drive $pull_y $far_head $pull_y 0.3
    wire drive m3 $far_head $pull_y $far_head $resistor_y 0.3
    via2 $far_head $resistor_y
    via1 $far_head $resistor_y

    pin out 33 m1 $drive $resistor_y
    pin vdd 34 m1 2.0 $axis
    pin vss 35 m1 2.0 $base
    finish wiltap_mux16
}

# strobe buffer: two rows of columns, the set half in row a under the reset half in row b with
# the same column order, so that set and reset nets carry the same wiring; the gate flop sits
# in row b beside the reset input, the enable flop on rise in row a under it beside the set
# input, and the stop detector in row a left of the enable flop. Every net has a
# channel row of its own in its row (sbuf_net_row), risers are checked against the gate pads
# beside them before anything is drawn, and nets of both rows meet on metal3 straps.
set sbuf_row(pitch) 0.55

# rows bottom up: rails, device rows and channel from the number of channel rows
proc sbuf_level {level vss_y channel_rows} {
    global sbuf_level_y sbuf_row
    set y0 [expr {$vss_y + 3.06}]
    set top [expr {$y0 + $sbuf_row(pitch) * ($channel_rows - 1)}]
    set p [expr {$top + 1.4}]
    set sbuf_level_y($level) [list $vss_y [expr {$vss_y + 1.66}] $y0 $p [expr {$p + 2.0}]]
    return [expr {$p + 2.0}]
}

# make a row current, keeping the x reached in the other
proc use_row {level} {
    global sbuf_level_y sbuf_row rail sbuf_x sbuf_last_half sbuf_level sbuf_row_x
    if {[info exists sbuf_level]} {
        set sbuf_row_x($sbuf_level) [list $sbuf_x $sbuf_last_half]
    }
    set sbuf_level $level
    lassign $sbuf_level_y($level) vss_y sbuf_row(n) sbuf_row(y0) sbuf_row(p) vdd_y
    set rail(vss) [list [expr {$vss_y - 0.24}] [expr {$vss_y + 0.24}]]
    set rail(vdd) [list [expr {$vdd_y - 0.24}] [expr {$vdd_y + 0.24}]]
    lassign $sbuf_row_x($level) sbuf_x sbuf_last_half
}

proc row_y {net} {
    global sbuf_row sbuf_net_row sbuf_level_y
    if {![info exists sbuf_net_row($net)]} {
        error "net $net has no channel row"
    }
    set row $sbuf_net_row($net)
    set y0 [lindex $sbuf_level_y([string index $row 0]) 2]
    return [expr {$y0 + $sbuf_row(pitch) * [string range $row 1 end]}]
}

proc reach {net x} {
    global sbuf_points
    lappend sbuf_points($net) $x
}

# m1 occupancy beside a column, kept to check that no gate pad sits on a riser
proc occupy {x side bottom top what} {
    global sbuf_occupied sbuf_level
    lappend sbuf_occupied($sbuf_level,$x,$side) [list $bottom $top $what]
}

# one column: n and p are {name w l} or {}, strips nl nr pl pr are a net, "rail" or "",
# a strip net shared by the n and p strip on one side runs straight through; gate is
# {net side} for a shared gate, ngate and pgate {net side} for gates of their own
proc scol {name args} {
    global sbuf_x sbuf_last_half sbuf_row
    array set opt {n {} p {} nl rail nr rail pl rail pr rail gate {} ngate {} pgate {}}
    array set opt $args
    set length 0.15
    foreach device [list $opt(n) $opt(p)] {
        if {$device ne ""} {
            set length [expr {max($length, [lindex $device 2])}]
        }
    }
    set half [expr {$length / 2.0 + 0.525}]
    set x [expr {$sbuf_x + $sbuf_last_half + $half}]
    set sbuf_x $x
    set sbuf_last_half $half

    if {$opt(n) ne ""} {
        lassign $opt(n) device w l
        mos $device nfet_01v8 $w $l $x $sbuf_row(n)
        set nfet $device
    } else {
        set nfet ""
    }
    if {$opt(p) ne ""} {
        lassign $opt(p) device w l
        mos $device pfet_01v8 $w $l $x $sbuf_row(p)
        set pfet $device
    } else {
        set pfet ""
    }

    foreach side {-1 1} key {l r} {
        set nnet [expr {$nfet eq "" ? "" : $opt(n$key)}]
        set pnet [expr {$pfet eq "" ? "" : $opt(p$key)}]
        if {$nnet ne "" && $nnet eq $pnet && $nnet ne "rail" && [strip_x $nfet $side] == [strip_x $pfet $side]} {
            set xs [through ${name}_$nnet $nfet $pfet $side]
            occupy $x $side [strip_end $nfet -1] [strip_end $pfet 1] through
            reach_through $nnet $xs
            continue
        }
        if {$nnet eq "rail"} {
            to_rail ${name}_vss $nfet $side
        } elseif {$nnet ne ""} {
            set y [row_y $nnet]
            to_track ${name}_$nnet $nfet $side $y
            occupy $x $side [strip_end $nfet -1] [expr {$y + 0.18}] $nnet
            reach $nnet [strip_x $nfet $side]
        }
        if {$pnet eq "rail"} {
            to_rail ${name}_vdd $pfet $side
        } elseif {$pnet ne ""} {
            set y [row_y $pnet]
            to_track ${name}_$pnet $pfet $side $y
            occupy $x $side [expr {$y - 0.18}] [strip_end $pfet 1] $pnet
            reach $pnet [strip_x $pfet $side]
        }
    }

    if {$opt(gate) ne ""} {
        lassign $opt(gate) net side
        set y [row_y $net]
        check_pad $x $side $y $net
        reach $net [gate ${name}_$net $nfet $pfet $side $y]
    }
    if {$opt(ngate) ne ""} {
        lassign $opt(ngate) net side
        set y [row_y $net]
        check_pad $x $side $y $net
        reach $net [gate ${name}_$net $nfet "" $side $y]
        set nfet_gate_top $y
    }
    if {$opt(pgate) ne ""} {
        lassign $opt(pgate) net side
        set y [row_y $net]
        check_pad $x $side $y $net
        reach $net [gate ${name}_$net "" $pfet $side $y]
        if {[info exists nfet_gate_top] && $y - $nfet_gate_top < 0.5} {
            error "$name: the pfet gate row must lie above the nfet gate row"
        }
    }
    return $x
}

proc reach_through {net x} {
    global sbuf_net_row sbuf_points
    if {[info exists sbuf_net_row($net)]} {
        lappend sbuf_points($net) $x
    }
}

proc check_pad {x side y net} {
    global sbuf_occupied sbuf_level
    if {![info exists sbuf_occupied($sbuf_level,$x,$side)]} {
        return
    }
    foreach item $sbuf_occupied($sbuf_level,$x,$side) {
        lassign $item bottom top what
        if {$y + 0.18 + 0.14 > $bottom && $y - 0.18 - 0.14 < $top} {
            error "gate pad of $net at x $x side $side meets the riser of $what"
        }
    }
}

# column with no device, tying channel rows to the rails
proc tie {args} {
    global sbuf_x sbuf_last_half rail
    set x [expr {$sbuf_x + $sbuf_last_half + 0.6}]
    set sbuf_x $x
    set sbuf_last_half 0.6
    foreach {net rail_name} $args {
        set y [row_y $net]
        if {$rail_name eq "vdd"} {
            wire ${net}_tie m1 $x [expr {[lindex $rail(vdd) 0] + 0.1}] $x [expr {$y - 0.18}] 0.26
        } else {
            wire ${net}_tie m1 $x [expr {[lindex $rail(vss) 1] - 0.1}] $x [expr {$y + 0.18}] 0.26
        }
        via1 $x $y
        reach $net $x
    }
    return $x
}

# empty column width, so that a device faces its counterpart in the other row
proc skip {width} {
    global sbuf_x
    set sbuf_x [expr {$sbuf_x + $width}]
}

# metal3 strap at x from a track of row a to the track of the same net in row b
proc strap {lower upper x} {
    global sbuf_straps
    set y1 [row_y $lower]
    set y2 [row_y $upper]
    via2 $x $y1
    via2 $x $y2
    wire ${lower}_strap m3 $x $y1 $x $y2 0.3
    lappend sbuf_straps($lower) $x
    lappend sbuf_straps($upper) $x
}

# metal3 strap from one rail to the same rail of the other row
proc rail_strap {x y1 y2} {
    foreach y [list $y1 $y2] {
        via1 $x $y
        via2 $x $y
    }
    wire rail_strap m3 $x $y1 $x $y2 0.3
}

# one m2 track a net, with vias to metal1 at its points and to metal3 at its straps;
# tracks sharing a row must leave room between them
proc sbuf_tracks {} {
    global sbuf_points sbuf_net_row sbuf_straps
    foreach net [lsort [array names sbuf_net_row]] {
        set xs {}
        set ends {}
        if {[info exists sbuf_points($net)]} {
            set xs [lsort -real -unique $sbuf_points($net)]
            set ends $xs
        }
        if {[info exists sbuf_straps($net)]} {
            set ends [lsort -real [concat $ends $sbuf_straps($net)]]
        }
        if {[llength $ends] == 0} {
            continue
        }
        if {[llength $ends] < 2} {
            error "net $net reaches its row only once"
        }
        set row $sbuf_net_row($net)
        set left [lindex $ends 0]
        set right [lindex $ends end]
        lappend used($row) [list $left $right $net]
        set y [row_y $net]
        wire $net m2 $left $y $right $y 0.26
        foreach x $xs {
            via1 $x $y
        }
    }
    foreach row [array names used] {
        set spans [lsort -real -index 0 $used($row)]
        for {set i 1} {$i < [llength $spans]} {incr i} {
            lassign [lindex $spans [expr {$i - 1}]] left right before
            lassign [lindex $spans $i] next_left next_right net
            if {$next_left - $right < 0.36 + 0.2} {
                error "tracks $before and $net overlap on row $row"
            }
        }
    }
}

# static master-slave flop in twelve columns, master transparent while its clock input is low;
# net is a dict of its nets, prefix starts every device name; returns the x of the clear column
# and of the output inverter
proc sbuf_flop {prefix net} {
    dict with net {}
    scol ${prefix}masterp p [list p${prefix}master 0.84 0.15] pgate [list $clock 1] pl $in pr $master
    scol ${prefix}mastern n [list n${prefix}master 0.84 0.15] ngate [list $clock_b -1] nl $in nr $master
    scol ${prefix}masterb n [list n${prefix}masterb 0.84 0.15] p [list p${prefix}masterb 1.68 0.15] \
        gate [list $master -1] nr $master_b pr $master_b
    scol ${prefix}mkeep n [list n${prefix}mkeep 0.84 0.15] p [list p${prefix}mkeep 0.84 0.15] \
        gate [list $master_b -1] nr $master_keep_n pr $master_keep_p
    scol ${prefix}mkeepc n [list n${prefix}mkeepc 0.84 0.15] p [list p${prefix}mkeepc 0.84 0.15] \
        ngate [list $clock -1] pgate [list $clock_b -1] nl $master_keep_n pl $master_keep_p nr $master pr $master
    # the clear devices sit between the latches to keep master and slave short
    set clear_x [scol ${prefix}clr n [list n${prefix}mclear 0.84 0.15] p [list p${prefix}sclear 1.26 0.15] \
        ngate [list $clear -1] pgate [list $clear_b -1] nr $master pr $slave]
    scol ${prefix}slaven n [list n${prefix}slave 0.84 0.15] ngate [list $clock -1] nl $master_b nr $slave
    scol ${prefix}slavep p [list p${prefix}slave 0.84 0.15] pgate [list $clock_b 1] pl $master_b pr $slave
    set out_x [scol ${prefix}gateinv n [list n${prefix}gate 0.84 0.15] p [list p${prefix}gate 1.68 0.15] \
        gate [list $slave -1] nr $out pr $out]
    scol ${prefix}skeep n [list n${prefix}skeep 0.42 0.3] p [list p${prefix}skeep 0.42 0.3] \
        gate [list $out -1] nr $slave_keep_n pr $slave_keep_p
    scol ${prefix}skeepcn n [list n${prefix}skeepc 0.42 0.3] ngate [list $clock_b -1] nl $slave_keep_n nr $slave
    scol ${prefix}skeepcp p [list p${prefix}skeepc 0.42 0.3] pgate [list $clock -1] pl $slave_keep_p pr $slave
    return [list $clear_x $out_x]
}

# the columns that the set and reset halves share, drawn by one procedure so that both carry the
# same devices in the same order: the flop clock pair on the input, the input's inverse through
# three inverters, and the nand's input and delayed-input stacks; returns the input's x
proc pulse_generator {input dev net clocks clock_nets} {
    lassign $clocks clock_col input_col
    lassign $clock_nets clock clock_b
    scol $clock_col n [list n$clock_col 0.42 0.15] p [list p$clock_col 0.84 0.15] \
        gate [list $clock_b -1] nr $clock pr $clock
    set input_x [scol $input_col n [list n$input_col 0.42 0.15] p [list p$input_col 1.26 0.15] \
        gate [list $input -1] nr $clock_b pr $clock_b]
    foreach stage {1 2 3} previous [list $input ${net}_d1 ${net}_d2] {
        scol ${dev}d$stage n [list n${dev}d$stage 0.42 0.2] p [list p${dev}d$stage 0.42 0.2] \
            gate [list $previous -1] nr ${net}_d$stage pr ${net}_d$stage
    }
    scol ${dev}in n [list n${dev}in 1.26 0.15] p [list p${dev}in 0.42 0.15] gate [list $input -1] \
        nl ${net}_stack1 nr ${net}_b pr ${net}_b
    scol ${dev}dl n [list n${dev}dl 1.26 0.15] p [list p${dev}dl 0.42 0.15] \
        gate [list ${net}_d3 -1] nl ${net}_stack1 nr ${net}_stack2 pr ${net}_b
    return $input_x
}

proc draw_wiltap_sbuf {} {
    global devices sbuf_x sbuf_last_half sbuf_points sbuf_occupied sbuf_net_row sbuf_row rail \
        sbuf_level sbuf_level_y sbuf_row_x sbuf_straps
    load wiltap_sbuf -force
    set devices [dict create]
    foreach name {sbuf_points sbuf_occupied sbuf_net_row sbuf_level_y sbuf_row_x sbuf_straps} {
        array unset $name
    }
    unset -nocomplain sbuf_level

    # channel rows, a (set half, enable flop, stop detector, first buffer) and b (reset half, gate
    # flop) from the bottom; nets on one row never overlap, and a net of both rows is named twice.
    # The enable flop takes the gate flop's rows with its clock phases swapped, because it samples
    # on the falling edge of rise, so that the clock phases of rise and fall carry the same wiring;
    # rise and fall then take the top row, where no other track runs beside them.
    foreach {row nets} {
        a0 {en_b rise_master_keep_n rise_slave_keep_n set_d1 set_stack1 keep_n}
        a1 {en rise_master_b set_d2 set_stack2 tie_vss out}
        a2 {idle_tail set_clock_b gate set_pulse_b}
        a3 {clear set_d3 tie_vdd state}
        a4 {idle_on set_clock set_b state_b}
        a5 {rise_master en_rise}
        a6 {idle rise_master_keep_p rise_slave}
        a7 {clear_b rise_slave_keep_p rise}
        b0 {master_keep_n slave_keep_n clear_up reset_d1 reset_stack1}
        b1 {master_b reset_d2 reset_stack2 tie_vdd_reset idle_up out_up}
        b2 {clock reset_pulse}
        b3 {en_rise_up reset_d3 state_up}
        b4 {clock_b reset_b state_b_up}
        b5 {master gate_up keep_p}
        b6 {master_keep_p slave}
        b7 {clear_b_up slave_keep_p fall}
    } {
        foreach net $nets {
            set sbuf_net_row($net) $row
        }
    }
    set top_a [sbuf_level a 0.24 8]
    set top_b [sbuf_level b [expr {$top_a + 1.5}] 8]
    set sbuf_row_x(a) {1.0 0}
    set sbuf_row_x(b) {1.0 0}

    # stop detector left of the enable flop
    use_row a
    set en_x [scol enb n {nenb 0.42 0.15} p {penb 0.42 0.15} gate {en -1} nr en_b pr en_b]
    scol idlesw n {nidleen 0.42 0.15} ngate {en_b -1} nr idle_tail
    set idle_x [scol idlen n {nidle 0.42 8} ngate {idle_on -1} nl idle_tail nr idle]
    tie idle_on vdd
    scol clear n {nclear 1.26 0.15} p {pclear 0.42 0.15} gate {idle -1} nr clear pr clear
    scol clearb n {nclearb 0.42 0.15} p {pclearb 0.42 0.15} gate {clear -1} nr clear_b pr clear_b
    set flop_start [list $sbuf_x $sbuf_last_half]

    # enable flop on the falling edge of rise, its clock inverters on the right next to the set input
    lassign [sbuf_flop r {clock set_clock_b clock_b set_clock in en master rise_master
        master_b rise_master_b master_keep_n rise_master_keep_n master_keep_p rise_master_keep_p
        clear clear clear_b clear_b slave rise_slave slave_keep_n rise_slave_keep_n
        slave_keep_p rise_slave_keep_p out en_rise}] - rise_gate_x

    # gate flop on fall over it, its clock inverters on the right next to the reset input
    use_row b
    lassign $flop_start sbuf_x sbuf_last_half
    set clear_x [lindex [sbuf_flop "" {clock clock clock_b clock_b in en_rise_up master master
        master_b master_b master_keep_n master_keep_n master_keep_p master_keep_p
        clear clear_up clear_b clear_b_up slave slave slave_keep_n slave_keep_n
        slave_keep_p slave_keep_p out gate_up}] 0]

    # both halves start at the same x
    set start [expr {max($sbuf_x + $sbuf_last_half, [lindex $sbuf_row_x(a) 0] + [lindex $sbuf_row_x(a) 1])}]
    set sbuf_x $start
    set sbuf_last_half 0
    use_row a
    set sbuf_x $start
    set sbuf_last_half 0

    # set half; the enable flop's clock inverters face the gate flop's
    set rise_x [pulse_generator rise set set {setclkl setclk} {set_clock set_clock_b}]
    set set_gate_x [scol setg n {nsetg 1.26 0.15} p {psetg 0.42 0.15} gate {gate 1} nl set_stack2 pl set_b]
    tie tie_vss vss tie_vdd vdd
    scol setpassn n {nsetpass 0.42 0.15} ngate {tie_vdd 1} nl set_b nr set_pulse_b
    scol setpassp p {psetpass 0.42 0.15} pgate {tie_vss 1} pl set_b pr set_pulse_b
    scol setdummy p {psetdummy 0.84 0.15} pgate {set_b -1}
    set state_x [scol pstatea p {pstatea 1.26 0.15} pgate {set_pulse_b -1} pr state]
    scol pstateb p {pstateb 1.26 0.15} pgate {set_pulse_b -1} pr state
    scol nkeepc n {nkeepc 0.42 0.3} ngate {set_pulse_b -1} nl keep_n nr state
    scol nkeep n {nkeep 0.42 0.3} ngate {state_b 1} nl keep_n

    # first buffer and half the output stage, each wide device split into columns
    foreach part {a b c} {
        scol buf1$part n [list nbuf1$part 0.8 0.15] p [list pbuf1$part 2.0 0.15] gate {state -1} nr state_b pr state_b
    }
    foreach part {a b c d} w {0.81 0.815 0.81 0.815} {
        set out_x [scol buf2$part n [list nbuf2$part $w 0.15] p [list pbuf2$part 2.0 0.15] gate {state_b -1} nr out pr out]
    }

    # reset half, column for column over the set half. The pulse inverter is split into two columns
    # facing the pass gate, so that its gate and drain strips run side by side only part of the way.
    use_row b
    set sbuf_x $start
    set sbuf_last_half 0
    set fall_x [pulse_generator fall res reset {clk clkb} {clock clock_b}]
    scol resg n {nresg 1.26 0.15} p {presg 0.42 0.15} gate {tie_vdd_reset 1} nl reset_stack2 pl reset_b
    tie tie_vdd_reset vdd
    scol resetn n {nreset 0.42 0.15} ngate {reset_b -1} nr reset_pulse
    scol resetp p {preset 1.2 0.15} pgate {reset_b -1} pr reset_pulse
    set pidle_x [scol pidle p {pidle 1.68 0.15} pgate {reset_b -1} pr idle_up]
    scol nstate n {nstate 0.75 0.15} ngate {reset_pulse 1} nl state_up
    scol pkeepc p {pkeepc 0.42 0.3} pgate {reset_pulse -1} pl keep_p pr state_up
    scol pkeep p {pkeep 0.42 0.3} pgate {state_b_up -1} pr keep_p
    foreach part {e f g h} w {0.81 0.815 0.81 0.815} {
        scol buf2$part n [list nbuf2$part $w 0.15] p [list pbuf2$part 2.0 0.15] gate {state_b_up -1} nr out_up pr out_up
    }
    set sbuf_row_x(b) [list $sbuf_x $sbuf_last_half]

    set right [expr {max($sbuf_x + $sbuf_last_half, [lindex $sbuf_row_x(a) 0] + [lindex $sbuf_row_x(a) 1]) + 1.8}]
    foreach level {a b} {
        lassign $sbuf_level_y($level) vss_y n_y y0 p_y vdd_y
        rails 0 $right $vss_y $vdd_y
        rect nwell -0.2 [expr {$p_y - 1.6}] [expr {$right + 0.2}] [expr {$vdd_y + 0.6}]
    }
    lassign $sbuf_level_y(a) vss_a - - - vdd_a
    lassign $sbuf_level_y(b) vss_b - - - vdd_b
    rail_strap [expr {$right - 0.5}] $vss_a $vss_b
    rail_strap [expr {$right - 1.3}] $vdd_a $vdd_b

    # nets of both rows
    strap en_rise en_rise_up [expr {$rise_gate_x + 0.6}]
    strap clear clear_up [expr {$clear_x + 0.6}]
    strap clear_b clear_b_up [expr {$clear_x - 1.0}]
    strap gate gate_up [expr {$set_gate_x + 0.95}]
    strap state state_up [expr {$state_x + 0.7}]
    strap state_b state_b_up [expr {$state_x + 5.0}]
    strap out out_up [expr {$out_x - 4.0}]

    # idle capacitor under the vss rail, its top plate brought up in metal3 to the idle row and
    # on over metal4 between the rows to pidle
    set drop [expr {$idle_x - 2.0}]
    set mim_y -2.2
    set mim_x [expr {$drop + 3.4}]
    mim cidle 2 2 $mim_x $mim_y
    wire idle_plate m4 $drop $mim_y [expr {$mim_x - 1.2}] $mim_y 0.6
    via3 $drop $mim_y
    set between [expr {($vdd_a + $vss_b) / 2.0}]
    wire idle_drop m3 $drop $mim_y $drop $between 0.4
    via2 $drop [row_y idle]
    lappend sbuf_straps(idle) $drop
    via3 $drop $between
    set idle_up_x [expr {$pidle_x + 0.8}]
    wire idle_over m4 $drop $between $idle_up_x $between 0.3
    via3 $idle_up_x $between
    wire idle_rise m3 $idle_up_x $between $idle_up_x [row_y idle_up] 0.3
    via2 $idle_up_x [row_y idle_up]
    lappend sbuf_straps(idle_up) $idle_up_x
    set plate_x [expr {$mim_x + 0.9}]
    set plate_y [expr {$mim_y - 0.5}]
    via2 $plate_x $plate_y
    via1 $plate_x $plate_y
    wire vss_mim m1 $plate_x $plate_y $plate_x 0.24 0.26

    sbuf_tracks

    pin rise 1 m1 [expr {$rise_x - 0.4}] [expr {[row_y rise] + 0.13}]
    pin fall 2 m1 [expr {$fall_x - 0.4}] [expr {[row_y fall] + 0.13}]
    pin en 3 m1 [expr {$en_x - 0.4}] [expr {[row_y en] + 0.13}]
    pin out 4 m1 [expr {$out_x + 0.22}] [row_y out]
    pin vdd 5 m1 1.0 $vdd_a
    pin vss 6 m1 1.0 $vss_a
    finish wiltap_sbuf
}

foreach cell {wiltap_interp wiltap_mux16 wiltap_sbuf} {
    if {[catch {draw_$cell} message]} {
        puts stderr "$cell: $message"
        exit 1
    }
}
exit 0
