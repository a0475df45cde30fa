set out [lindex $argv end]

# sizes in um, total width for a transistor
set lmin 0.13

# ring
set w_p1 7.5
set w_n1 4.5
set w_n2 7.5
set w_p2 1.5
set w_n2off 0.3
set w_n3 7.5
set rload_w 0.75
set rload_l 6

# injection
set cinj_side 8
set rinj_w 0.5
set rinj_l 40
set w_dum 4.5

# fixed caps
set cfix_side 8.3

# trim bits, bit 0 first
set ctrim_side {2.42 3.44 4.89 6.93 9.83}
set w_trim {0.35 0.6 1.2 2.4 4.8}

# slicers, one cell drawn for every ilfd_slicer
set rs_w 0.5
set rs_l 60
set rs_bends 1
set cf_side 5.8
set w_sp 3
set w_sn 2
set l_slice 0.13
set w_sf 4
set w_su 0.5
set cs_node 3
set cs_square 8.2
set cs_sum 8.2

# duty correction
set ri_w 0.5
set ri_l 9
set ci_side 6

# buffers, feedback pair and enable
set w_rn 0.75
set w_rp 1.5
set w_a1n 0.5
set w_a1p 1
set w_tgn 0.5
set w_tgp 1
set w_a2n 1
set w_a2p 2
set w_kn 0.6
set w_kp 1.2
set w_fbn 1
set w_fbp 2
set w_enbn 0.5
set w_enbp 1

# interpolators and phase drivers
set w_tp 4
set nf_tp 2
set w_tn 2
set w_tnoff 0.5
set rsum_w 0.5
set rsum_l 15
set rsum_bends 3
set csum_side 3
set w_drn 2
set w_drp 4
set nf_dr 2

# drawing rules kept here
set track_pitch 0.7
set tap_height 1.3
set group_gap 2.0
set stub_w 0.26
set contact_gap 0.19

# paint helpers

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc pad {layer x y hw hh} {
    rect $layer [expr {$x - $hw}] [expr {$y - $hh}] [expr {$x + $hw}] [expr {$y + $hh}]
}

proc cut {layer x y {half 0.1}} {
    pad $layer $x $y $half $half
}

proc name_at {net layer x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $net c $layer
}

proc label_at {net layer x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $net c $layer
    port make
}

# one via from metal n to metal n+1; the lower pad is no taller than a track,
# so that pads on neighbouring tracks and rails leave no notch
proc via {n x y} {
    if {$n == 1} {
        pad m1 $x $y 0.13 0.2
        pad m2 $x $y 0.2 0.15
    } else {
        pad m$n $x $y 0.2 0.15
        pad m[expr {$n + 1}] $x $y 0.2 0.2
    }
    cut via$n $x $y
}

proc stack {from to x y} {
    for {set n $from} {$n < $to} {incr n} {
        via $n $x $y
    }
}

# top via from metal5 to TopMetal1
proc topvia {x y} {
    pad m5 $x $y 0.4 0.4
    pad m6 $x $y 0.85 0.85
    cut via5 $x $y 0.31
}

# vertical metal4 risers, checked against each other
set risers {}
proc riser {x y1 y2 {net ""}} {
    global risers
    if {$y1 > $y2} {lassign [list $y1 $y2] y2 y1}
    foreach r $risers {
        lassign $r rx ry1 ry2 rnet
        if {$rnet ne $net && abs($rx - $x) < 0.65 && $ry1 < $y2 + 0.5 && $y1 < $ry2 + 0.5} {
            error "riser $net at $x overlaps riser $rnet at $rx"
        }
    }
    lappend risers [list $x $y1 $y2 $net]
    rect m4 [expr {$x - 0.15}] [expr {$y1 - 0.2}] [expr {$x + 0.15}] [expr {$y2 + 0.2}]
}

# horizontal metal3 jogs
proc jog {y x1 x2} {
    if {$x1 > $x2} {lassign [list $x1 $x2] x2 x1}
    rect m3 [expr {$x1 - 0.2}] [expr {$y - 0.2}] [expr {$x2 + 0.2}] [expr {$y + 0.2}]
}

# device cells from the kit's generators

box values 0 0 0 0
load ilfd_scratch
set cells [dict create]
proc device_cell {gen args} {
    global cells
    set key [list $gen {*}$args]
    if {![dict exists $cells $key]} {
        box values 0 0 0 0
        magic::gencell sg13g2::$gen scratch {*}$args
        dict set cells $key [instance list celldef scratch]
        select cell scratch
        delete
    }
    return [dict get $cells $key]
}

# the stubs assume the generator's plain contacts, which it draws from a
# finger width of 0.3 um up
proc mos_cell {kind w nf l} {
    set gen [expr {$kind eq "n" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
    set wf [expr {double($w) / $nf}]
    if {$wf < 0.3} {
        error "finger width $wf um is below 0.3 um"
    }
    return [device_cell $gen w $wf l $l nf $nf guard 0 topc 1 botc 0 \
        viasrc 0 viadrn 0 viagate 0]
}

proc cap_cell {side} {
    return [device_cell cap_cmim w $side l $side]
}

# a bent resistor is drawn as straight segments in series, since Magic
# reads its own snake back as broken pieces
proc res_cell {w l {segments 1}} {
    return [device_cell rppd w $w l $l nx $segments bar 0]
}

proc cell_size {cell} {
    load $cell
    select top cell
    lassign [box values] x1 y1 x2 y2
    load ilfd
    return [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}

proc place {inst cell x y {orient 0}} {
    load ilfd
    getcell $cell $orient child 0 0 parent ${x}um ${y}um
    identify $inst
}

units microns
load ilfd

# rows of transistors
#
# A row is a tap strip with the ground and body rails, a lower channel for
# sources and drains, the transistors with their gates at the top, and an
# upper channel for gates.  Each net gets a metal2 track in a channel, and a
# net in both channels gets a metal3 jumper at one of its gates.

proc mos {inst kind w nf d g s {l ""}} {
    global lmin
    if {$l eq ""} {
        set l $lmin
    }
    return [list mos $inst $kind $w $nf $d $g $s $l]
}

proc space {width} {
    return [list space $width]
}

# room in a row where a net leaves it for a riser
proc outlet {net channel} {
    return [list port $net $channel]
}

proc span_add {varname net x} {
    upvar $varname spans
    if {[dict exists $spans $net]} {
        lassign [dict get $spans $net] lo hi
        dict set spans $net [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
    } else {
        dict set spans $net [list $x $x]
    }
}

# greedy packing of spans onto track lines, each line keeps its right end;
# an isolated net gets a line of its own beyond the others, with an empty
# line on either side, because neighbours at the track pitch would add more
# capacitance than the track itself
proc pack {spans isolated} {
    set order [lsort -real -index 1 [lmap {net span} $spans {list $net [lindex $span 0]}]]
    set ends {}
    set lines [dict create]
    foreach item $order {
        set net [lindex $item 0]
        if {$net in $isolated} continue
        lassign [dict get $spans $net] lo hi
        set line -1
        for {set i 0} {$i < [llength $ends]} {incr i} {
            if {[lindex $ends $i] + 1.0 <= $lo} {
                set line $i
                break
            }
        }
        if {$line < 0} {
            set line [llength $ends]
            lappend ends $hi
        } else {
            lset ends $line $hi
        }
        dict set lines $net $line
    }
    set count [llength $ends]
    foreach net $isolated {
        if {[dict exists $spans $net]} {
            dict set lines $net [incr count]
            incr count
        }
    }
    return [list $lines $count]
}

# device centres, tap groups and ports of a row, and its right end
proc positions {x0 devices} {
    global group_gap contact_gap
    set x $x0
    set previous ""
    set placed {}
    set groups {}
    set ports {}
    foreach item $devices {
        switch [lindex $item 0] {
            space {
                set x [expr {$x + [lindex $item 1]}]
                continue
            }
            port {
                lappend ports [list [lindex $item 1] [lindex $item 2] [expr {$x + 0.7}]]
                set x [expr {$x + 1.4}]
                continue
            }
        }
        lassign $item - inst kind w nf d g s l
        if {$previous ne "" && $previous ne $kind} {
            set x [expr {$x + $group_gap}]
        }
        set pitch [expr {$nf * ($l + 2 * $contact_gap) + 0.9}]
        if {$previous ne $kind} {
            lappend groups [list $kind $x $x]
        }
        lset groups end 2 [expr {$x + $pitch}]
        lappend placed [list $inst $kind $w $nf $d $g $s $l [expr {$x + $pitch / 2.0}]]
        set x [expr {$x + $pitch}]
        set previous $kind
    }
    return [list $placed $groups $x $ports]
}

proc port_x {x0 devices net} {
    foreach item [lindex [positions $x0 $devices] 3] {
        if {[lindex $item 0] eq $net} {
            return [lindex $item 2]
        }
    }
    error "no port for $net"
}

proc centres {x0 devices} {
    set result [dict create]
    foreach dev [lindex [positions $x0 $devices] 0] {
        dict set result [lindex $dev 0] [lindex $dev end]
    }
    return $result
}

# place and wire a row; exits is a list of {net lower|upper x ?label?}, where
# a stack up to metal4 is drawn for a riser unless the item says label
proc row {name x0 y0 body devices exits {isolated {}}} {
    global track_pitch tap_height group_gap stub_w contact_gap rows

    lassign [positions $x0 $devices] placed groups x ports
    foreach item $ports {
        lappend exits $item
    }
    set x1 $x
    foreach exit $exits {
        set x1 [expr {max($x1, [lindex $exit 2] + 0.5)}]
    }
    set rails [list gnd $body]

    # terminals: lower stubs on signal nets, rail stubs, gates
    set lower [dict create]
    set upper [dict create]
    set stubs {}
    set jumpers [dict create]
    foreach dev $placed {
        lassign $dev inst kind w nf d g s l xc
        for {set k 0} {$k <= $nf} {incr k} {
            set net [expr {$k % 2 == 0 ? $d : $s}]
            set xs [expr {$xc + ($k - $nf / 2.0) * ($l + 2 * $contact_gap)}]
            set tap [expr {$kind eq "n" ? "gnd" : $body}]
            if {$net eq $tap} {
                lappend stubs [list rail $net $xs $inst]
            } elseif {$net in $rails} {
                error "$inst: $net on a transistor that does not tap it"
            } else {
                lappend stubs [list lower $net $xs $inst]
                span_add lower $net $xs
            }
        }
        lappend stubs [list upper $g $xc $inst]
        span_add upper $g $xc
        if {![dict exists $jumpers $g]} {
            dict set jumpers $g $xc
        }
    }
    foreach exit $exits {
        lassign $exit net channel xe
        if {$net in $rails && $channel eq "lower"} continue
        span_add $channel $net $xe
        foreach {jnet jx} $jumpers {
            if {abs($jx - $xe) < 0.6 && ([llength $exit] < 4)} {
                error "$name: exit $net at $xe is too near the jumper of $jnet"
            }
        }
    }

    # a net that leaves the row from its upper track is jumped there, which
    # keeps its lower track short
    foreach exit $exits {
        lassign $exit net channel xe what
        if {$channel eq "upper" && $what eq "" && [dict exists $lower $net]} {
            dict set jumpers $net $xe
        }
    }

    # jumpers only where a gate net also has a lower track or is a rail
    dict for {net xj} $jumpers {
        if {[dict exists $lower $net]} {
            span_add lower $net $xj
        } elseif {$net ni $rails} {
            dict unset jumpers $net
        }
    }
    dict for {net span} $lower {
        if {[lindex $span 0] == [lindex $span 1]} {
            dict set lower $net [list [expr {[lindex $span 0] - 0.2}] [expr {[lindex $span 1] + 0.2}]]
        }
    }
    dict for {net span} $upper {
        if {[lindex $span 0] == [lindex $span 1]} {
            dict set upper $net [list [expr {[lindex $span 0] - 0.2}] [expr {[lindex $span 1] + 0.2}]]
        }
    }
    lassign [pack $lower {}] lower_line lower_count
    lassign [pack $upper $isolated] upper_line upper_count

    # heights
    set rail_y [dict create gnd [expr {$y0 + 0.35}] $body [expr {$y0 + 0.95}]]
    set lower_y0 [expr {$y0 + $tap_height + 0.45}]
    set yb [expr {$lower_y0 + max($lower_count - 1, 0) * $track_pitch + 0.7}]
    set wmax 0
    foreach dev $placed {
        lassign $dev inst kind w nf
        set wmax [expr {max($wmax, double($w) / $nf)}]
    }
    set upper_y0 [expr {$yb + $wmax + 0.9}]
    set top [expr {$upper_y0 + max($upper_count - 1, 0) * $track_pitch + 0.5}]

    # transistors
    set gates [dict create]
    foreach dev $placed {
        lassign $dev inst kind w nf d g s l xc
        set wf [expr {double($w) / $nf}]
        place $inst [mos_cell $kind $w $nf $l] $xc [expr {$yb + $wf / 2.0 + 0.095}]
        set gate_y [expr {$yb + $wf + 0.22}]
        if {$nf > 1} {
            set half [expr {($nf - 1) * ($l + 2 * $contact_gap) / 2.0 + 0.215}]
            rect m1 [expr {$xc - $half}] [expr {$gate_y - 0.105}] [expr {$xc + $half}] [expr {$gate_y + 0.105}]
        }
        dict set gates $inst [list $xc $gate_y [expr {$yb + $wf / 2.0}]]
    }

    # taps, wells and rails
    foreach group $groups {
        lassign $group kind gx0 gx1
        set tx0 [expr {$gx0 + 0.2}]
        set tx1 [expr {$gx1 - 0.2}]
        if {$kind eq "n"} {
            rect psubdiff $tx0 [expr {$y0 + 0.15}] $tx1 [expr {$y0 + 1.15}]
            rect psubdiffcont [expr {$tx0 + 0.1}] [expr {$y0 + 0.57}] [expr {$tx1 - 0.1}] [expr {$y0 + 0.73}]
            set rail gnd
        } else {
            rect nwell [expr {$gx0 - 0.3}] [expr {$y0 - 0.2}] [expr {$gx1 + 0.3}] [expr {$yb + $wmax + 0.5}]
            rect nsubdiff $tx0 [expr {$y0 + 0.15}] $tx1 [expr {$y0 + 1.15}]
            rect nsubdiffcont [expr {$tx0 + 0.1}] [expr {$y0 + 0.57}] [expr {$tx1 - 0.1}] [expr {$y0 + 0.73}]
            set rail $body
        }
        rect m1 $tx0 [expr {$y0 + 0.15}] $tx1 [expr {$y0 + 1.15}]
        for {set xv [expr {$tx0 + 0.3}]} {$xv < $tx1 - 0.25} {set xv [expr {$xv + 0.8}]} {
            via 1 $xv [dict get $rail_y $rail]
        }
    }
    set rx0 $x0
    foreach exit $exits {
        set rx0 [expr {min($rx0, [lindex $exit 2] - 0.5)}]
    }
    foreach net $rails {
        set ry [dict get $rail_y $net]
        rect m2 [expr {$rx0 - 0.3}] [expr {$ry - 0.15}] [expr {$x1 + 0.3}] [expr {$ry + 0.15}]
    }

    # stubs
    foreach stub $stubs {
        lassign $stub channel net xs inst
        lassign [dict get $gates $inst] xc gate_y ymid
        set hw [expr {$stub_w / 2.0}]
        switch $channel {
            rail {
                rect m1 [expr {$xs - $hw}] [expr {$y0 + 0.6}] [expr {$xs + $hw}] $ymid
            }
            lower {
                set ty [expr {$lower_y0 + [dict get $lower_line $net] * $track_pitch}]
                rect m1 [expr {$xs - $hw}] [expr {$ty - 0.2}] [expr {$xs + $hw}] $ymid
                via 1 $xs $ty
            }
            upper {
                set ty [expr {$upper_y0 + [dict get $upper_line $net] * $track_pitch}]
                rect m1 [expr {$xs - $hw}] $gate_y [expr {$xs + $hw}] [expr {$ty + 0.2}]
                via 1 $xs $ty
            }
        }
    }

    # tracks
    foreach {channel base} [list lower $lower_y0 upper $upper_y0] {
        set lines [set ${channel}_line]
        dict for {net span} [set $channel] {
            lassign $span lo hi
            set ty [expr {$base + [dict get $lines $net] * $track_pitch}]
            rect m2 [expr {$lo - 0.2}] [expr {$ty - 0.15}] [expr {$hi + 0.2}] [expr {$ty + 0.15}]
        }
    }

    # jumpers
    dict for {net xj} $jumpers {
        set yu [expr {$upper_y0 + [dict get $upper_line $net] * $track_pitch}]
        if {$net in $rails} {
            set yl [dict get $rail_y $net]
        } else {
            set yl [expr {$lower_y0 + [dict get $lower_line $net] * $track_pitch}]
        }
        rect m3 [expr {$xj - 0.15}] [expr {$yl - 0.2}] [expr {$xj + 0.15}] [expr {$yu + 0.2}]
        via 2 $xj $yu
        via 2 $xj $yl
    }

    # exits
    set ends [dict create]
    foreach exit $exits {
        lassign $exit net channel xe what
        if {$net in $rails && $channel eq "lower"} {
            set ty [dict get $rail_y $net]
        } else {
            set base [set ${channel}_y0]
            set ty [expr {$base + [dict get [set ${channel}_line] $net] * $track_pitch}]
        }
        if {$what eq "label"} {
            label_at $net m2 $xe $ty
        } elseif {$what eq "name"} {
            name_at $net m2 $xe $ty
        } else {
            stack 2 4 $xe $ty
        }
        dict set ends "$net $channel $xe" $ty
    }
    dict set rows $name [dict create x0 $x0 x1 $x1 y0 $y0 top $top ends $ends placed $placed]
    return $top
}

proc end_y {row net channel x} {
    global rows
    return [dict get $rows $row ends "$net $channel $x"]
}

# passives whose terminals all face up, each ending on a metal4 pad

proc resistor {inst w l segments x y0 {face up}} {
    set cell [res_cell $w $l $segments]
    lassign [cell_size $cell] width height
    set single [lindex [cell_size [res_cell $w $l]] 0]
    set segment_pitch [expr {($width - $single) / ($segments - 1)}]
    set yc [expr {$y0 + $height / 2.0}]
    place $inst $cell $x $yc
    set top [expr {$yc + $l / 2.0 + 0.28}]
    set bottom [expr {$yc - $l / 2.0 - 0.28}]
    set first [expr {$x - ($segments - 1) * $segment_pitch / 2.0}]
    if {$face eq "down"} {
        lassign [list $top $bottom] bottom top
    }
    for {set k 0} {$k < $segments - 1} {incr k} {
        set y [expr {$k % 2 == 0 ? $bottom : $top}]
        set xa [expr {$first + $k * $segment_pitch}]
        rect m2 [expr {$xa - 0.2}] [expr {$y - 0.15}] [expr {$xa + $segment_pitch + 0.2}] [expr {$y + 0.15}]
    }
    set last [expr {$first + ($segments - 1) * $segment_pitch}]
    stack 2 4 $first $top
    stack 2 4 $last $top
    return [list [list $first $top] [list $last $top] [expr {$y0 + $height}]]
}

# the top plate leaves through TopMetal1 and a TopVia1 above the plate, the
# bottom plate through a metal5 tab at its right or left edge
proc capacitor {inst side x yc {tab right}} {
    set half [expr {$side / 2.0 + 0.6}]
    place $inst [cap_cell $side] $x $yc
    set y [expr {$yc + $half + 0.65}]
    rect m6 [expr {$x - 0.85}] $yc [expr {$x + 0.85}] [expr {$y + 0.85}]
    topvia $x $y
    via 4 $x $y
    set xb [expr {$x + ($tab eq "right" ? 1 : -1) * ($side / 2.0 + 0.3)}]
    rect m5 [expr {$xb - 0.2}] [expr {$yc + $half - 0.3}] [expr {$xb + 0.2}] [expr {$y + 0.2}]
    via 4 $xb $y
    return [list [list $x $y] [list $xb $y] [expr {$y + 0.85}]]
}

# a slicer's filter capacitor, over its split resistor or at the given
# centre, the filtered node joined on metal3 just over the resistor ends;
# gives the ground tab's point
proc filter_cap {inst left right top net {centre {}}} {
    global cf_side
    lassign $left xl y
    set xr [lindex $right 0]
    set yj [expr {$y + 0.8}]
    riser $xl $y $yj $net
    riser $xr $y $yj $net
    via 3 $xl $yj
    via 3 $xr $yj
    if {$centre eq {}} {
        set centre [list $xl [expr {$top + 0.6 + $cf_side / 2.0 + 0.6}]]
    }
    lassign $centre xc yc
    lassign [capacitor $inst $cf_side $xc $yc left] pad ground cap_top
    if {$xc != $xl && $xc != $xr} {
        via 3 $xc $yj
    }
    jog $yj [expr {min($xl, $xc)}] [expr {max($xr, $xc)}]
    riser $xc $yj [lindex $pad 1] $net
    return [list $ground $cap_top]
}

proc cap_offset {side} {
    return [expr {$side / 2.0 + 0.3}]
}

# a band of metal3 lines under a row, one line for each net; every point of
# a net rises from below or falls from the row above (y 0 until the row is
# built) on metal4 to the net's line.  A net falling at the x of another
# net's rising riser must have its line above that net's line, and the
# lines are ordered so, or the result is empty.
proc band_order {points {roles {}}} {
    set below [dict create]
    dict for {net list} $points {
        dict set below $net {}
    }
    dict for {upper list} $points {
        foreach fall $list {
            if {[lindex $fall 1] != 0} continue
            dict for {lower others} $points {
                if {$lower eq $upper} continue
                foreach rise $others {
                    if {[lindex $rise 1] != 0 && abs([lindex $rise 0] - [lindex $fall 0]) < 0.7} {
                        dict lappend below $upper $lower
                    }
                }
            }
        }
    }
    set ranked [dict create]
    foreach net [dict keys $below] {
        foreach role $roles {
            if {[string match $role $net]} {
                dict set ranked $net [lsearch $roles $role]
            }
        }
    }

    # nets of one role share a line at the bottom of the band, where their
    # tiles lie apart
    set spans [dict create]
    dict for {net list} $points {
        foreach point $list {
            span_add spans $net [lindex $point 0]
        }
    }
    set lines [dict create]
    dict for {net rank} $ranked {
        dict for {other used} $lines {
            if {$used == $rank} {
                lassign [dict get $spans $other] lo hi
                lassign [dict get $spans $net] from to
                if {$from < $hi + 1.0 && $lo < $to + 1.0} {
                    return {}
                }
            }
        }
        dict set lines $net $rank
    }
    set count [llength $roles]
    while {[dict size $lines] < [dict size $below]} {
        set progress 0
        foreach net [lsort [dict keys $below]] {
            if {[dict exists $lines $net]} continue
            set ready 1
            foreach lower [dict get $below $net] {
                if {![dict exists $lines $lower]} {
                    set ready 0
                }
            }
            if {$ready} {
                dict set lines $net $count
                incr count
                set progress 1
            }
        }
        if {!$progress} {
            return {}
        }
    }
    dict for {net lower} $below {
        foreach other $lower {
            if {[dict get $lines $other] >= [dict get $lines $net]} {
                return {}
            }
        }
    }
    return [list $lines $count]
}

proc band_draw {y0 lines points {groups {}} {spread 1}} {
    global track_pitch
    set length [dict create]
    dict for {net list} $points {
        set xs [lmap point $list {lindex $point 0}]
        dict set length $net [expr {[tcl::mathfunc::max {*}$xs] - [tcl::mathfunc::min {*}$xs]}]
    }
    dict for {net line} $lines {
        set list [dict get $points $net]
        if {[llength $list] < 2} continue
        set y [expr {$y0 + 0.5 + $line * $spread * $track_pitch}]
        set xs {}
        foreach point $list {
            lassign $point x yp
            riser $x $yp $y $net
            lappend xs $x
        }

        # risers closer than a via pitch share one via and a metal4 bar
        set xs [lsort -real $xs]
        set last ""
        foreach x $xs {
            if {$last ne "" && $x - $last < 1.0} {
                rect m4 [expr {$last - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
            }
            if {$last eq "" || $x - $last >= 0.45} {
                via 3 $x $y
                set last $x
            }
        }
        jog $y [lindex $xs 0] [lindex $xs end]

        # lines of one group run on past their last riser to the longest
        # line's length, so that the nets of the three nodes carry alike
        foreach group $groups {
            if {$net ni $group} continue
            set longest [tcl::mathfunc::max {*}[lmap other $group {dict get $length $other}]]
            set extra [expr {$longest - [dict get $length $net]}]
            if {$extra > 0.1} {
                jog $y [lindex $xs end] [expr {[lindex $xs end] + $extra}]
            }
        }
    }
}

# widen a device list in front of any port whose riser would come within
# 0.7 um of another net's riser from below
proc dodge {x0 devices fixed} {
    for {set pass 0} {$pass < 400} {incr pass} {
        set moved 0
        set index 0
        foreach item $devices {
            if {[lindex $item 0] eq "port"} {
                set net [lindex $item 1]
                set x [expr {$x0 + [lindex [positions 0 [lrange $devices 0 $index]] 2] - 0.7}]
                foreach point $fixed {
                    if {[lindex $point 0] ne $net && abs([lindex $point 1] - $x) < 0.7} {
                        set devices [linsert $devices $index [space 0.1]]
                        set moved 1
                        break
                    }
                }
            }
            if {$moved} break
            incr index
        }
        if {!$moved} {
            return $devices
        }
    }
    error "ports could not be moved clear of the risers below them"
}

proc band_height {count} {
    global track_pitch
    return [expr {max($count, 1) * $track_pitch + 0.6}]
}

# floorplan, bottom to top: row B (ring core, trim switches, injection
# dummy), the capacitor columns of the three ring nodes, row S (node slicers
# and feedback pairs), the duty correction passives, row A (square slicers
# and buffers), the interpolator passives and row C (interpolators)

set h_inj [expr {$cinj_side / 2.0 + 0.6}]
# the ring core sits right of the left edge by x_core, which brings column 2
# under the duty correction passives of node 2 and shortens the slicer
# outputs' lines to the outer nodes
set x_core 60
set x_rdum [expr {$x_core + 1.2}]
set x_rinj [expr {$x_core + 3.7}]
set x_cdum [expr {$x_rinj + 1.6 + $h_inj}]
set x_cinj [expr {$x_cdum + 2 * $h_inj + 0.8}]
set x_enb 0.0
set x_en 0.8
set x_gnd -0.8
set x_vdd -1.6

# row B
set row_b [list [space [expr {$x_cdum + 1.2}]] [mos xdum n $w_dum 1 gnd dgate gnd]]
set lane_start [expr {$x_cinj + $h_inj + 0.6}]
lappend row_b [space [expr {$lane_start - $x_cdum - 1.2 - 1.41}]]
set stage(1) [list [mos xn1 n $w_n1 1 n1 gate gnd] [mos xp1 p $w_p1 1 n1 n3 vddr] [space 2.9]]
set stage(2) [list [mos xn2 n $w_n2 1 n2 n1 gnd] [mos xn2off n $w_n2off 1 n2 enb gnd] \
    [mos xp2 p $w_p2 1 n2 enb vddr] [space 4.0]]
set stage(3) [list [mos xn3 n $w_n3 1 n3 n2 gnd] [space 2.0]]
foreach i {1 2 3} {
    for {set j 0} {$j < 5} {incr j} {
        lappend row_b [mos xst$j$i n [lindex $w_trim $j] 1 sw$j$i t$j gnd]
    }
    lappend row_b [space 1.4]
    lappend row_b {*}$stage($i)
}
set centre_b [centres 0 $row_b]

# column centres and the lane risers of each column
set column(1) [expr {([dict get $centre_b xn1] + [dict get $centre_b xp1]) / 2.0}]
set column(2) [expr {([dict get $centre_b xn2off] + [dict get $centre_b xp2]) / 2.0}]
set column(3) [expr {[dict get $centre_b xn3] + 1.7}]

# each slicer's split feedback resistor sits between its column and the next
set segments [expr {$rs_bends + 1}]
set rs_cell [res_cell $rs_w $rs_l $segments]
lassign [cell_size $rs_cell] rs_width rs_height
set half_pitch [expr {($rs_width - [lindex [cell_size [res_cell $rs_w $rs_l]] 0]) / 2.0}]
set h_big [expr {[lindex $ctrim_side end] / 2.0 + 0.6}]
# the half on the slicer's gate comes first, to keep that small-swing net short
foreach i {1 2 3} {
    set x_rg($i) [expr {$column($i) + $h_big + 0.2 + $rs_width / 2.0}]
    set x_rf($i) [expr {$x_rg($i) + $rs_width + 0.6}]
    set x_s($i) [expr {$x_rg($i) - $half_pitch}]
    set x_q($i) [expr {$x_rf($i) + $half_pitch}]
    if {$i < 3 && $x_rf($i) + $rs_width / 2.0 + 0.2 > $column([expr {$i + 1}]) - $h_big} {
        error "no room for the feedback resistors of node $i between columns $i and [expr {$i + 1}]"
    }
}
set x_rload [expr {$x_rf(3) + $rs_width / 2.0 + 1.6}]
set exits_b [list [list dgate upper $x_rdum] [list gate upper $x_rinj] \
    [list dgate upper $x_cdum] [list gate upper $x_cinj] [list enb upper $x_enb] \
    [list gate upper $x_cinj name] [list dgate upper $x_cdum name] [list enb upper $x_enb name] \
    [list gnd lower $x_gnd] [list n3 upper $x_rload] [list vddr lower [expr {$x_rload + 1.2}]] \
    [list vddr lower 0.0 label] [list gnd lower 0.0 label]]
foreach i {1 2 3} {
    for {set j 0} {$j < 5} {incr j} {
        set lane($j,$i) [expr {[dict get $centre_b xst$j$i] + 0.705}]
        lappend exits_b [list sw$j$i lower $lane($j,$i)]
    }
    set lane(gnd,$i) [expr {[dict get $centre_b xst4$i] + 1.405}]
    lappend exits_b [list gnd lower $lane(gnd,$i)] [list n$i upper $column($i)] \
        [list n$i upper $column($i) name]
}
for {set j 0} {$j < 5} {incr j} {
    lappend exits_b [list t$j upper [dict get $centre_b xst${j}1] label]
}
set top_b [row b 0 0 vddr $row_b $exits_b {n1 n2 n3}]

# capacitor columns, fixed capacitor at the bottom and the node slicer's
# coupling capacitor on top; the trim capacitors hang from the node's
# TopMetal1 spine
set base [expr {$top_b + 1.0}]
set via_low [expr {$base + 0.5}]
set y [expr {$via_low + 0.65}]
set stack_sides [list $cfix_side {*}[lreverse $ctrim_side]]
set stack_y {}
set previous 0
foreach side $stack_sides {
    set half [expr {$side / 2.0 + 0.6}]
    if {$previous > 0} {
        set y [expr {$y + $previous + 0.6}]
    }
    set y [expr {$y + $half}]
    lappend stack_y $y
    set y [expr {$y + 0}]
    set previous $half
}
set via_high [expr {[lindex $stack_y end] + $previous + 0.65}]
set h_cs [expr {$cs_node / 2.0 + 0.6}]
set y_cs [expr {$via_high + 4.6}]
set via_cs [expr {$y_cs + $h_cs + 0.65}]

foreach i {1 2 3} {
    set xc $column($i)
    place xcfix$i [cap_cell $cfix_side] $xc [lindex $stack_y 0]
    set half [expr {$cfix_side / 2.0 + 0.6}]
    rect m5 [expr {$lane(gnd,$i) - 0.3}] [expr {[lindex $stack_y 0] - 0.3}] \
        [expr {$xc - $half + 0.3}] [expr {[lindex $stack_y 0] + 0.3}]
    via 4 $lane(gnd,$i) [lindex $stack_y 0]
    riser $lane(gnd,$i) [end_y b gnd lower $lane(gnd,$i)] [lindex $stack_y 0] gnd

    for {set j 0} {$j < 5} {incr j} {
        set side [lindex $ctrim_side $j]
        set yj [lindex $stack_y [expr {5 - $j}]]
        set half [expr {$side / 2.0 + 0.6}]
        place xct$j$i [cap_cell $side] $xc $yj
        rect m5 [expr {$lane($j,$i) - 0.3}] [expr {$yj - 0.3}] [expr {$xc - $half + 0.3}] [expr {$yj + 0.3}]
        via 4 $lane($j,$i) $yj
        riser $lane($j,$i) [end_y b sw$j$i lower $lane($j,$i)] $yj sw$j$i
    }

    # node spine, from row B up to the slicer capacitor's bottom plate
    riser $xc [end_y b n$i upper $xc] $via_low n$i
    via 4 $xc $via_low
    topvia $xc $via_low
    rect m6 [expr {$xc - 0.85}] [expr {$via_low - 0.85}] [expr {$xc + 0.85}] [expr {$via_high + 0.85}]
    topvia $xc $via_high
    rect m5 [expr {$xc - 0.4}] $via_high [expr {$xc + 0.4}] [expr {$y_cs - $h_cs + 0.3}]

    place xcs$i [cap_cell $cs_node] $xc $y_cs
    rect m6 [expr {$xc - 0.85}] $y_cs [expr {$xc + 0.85}] [expr {$via_cs + 0.85}]
    topvia $xc $via_cs
    via 4 $xc $via_cs
}

# injection coupling and dummy, top plates down to row B
foreach {cap x net port} [list xcdum $x_cdum dgate injn xcinj $x_cinj gate injp] {
    set yc [expr {$via_low + 0.65 + $h_inj}]
    place $cap [cap_cell $cinj_side] $x $yc
    rect m6 [expr {$x - 0.85}] [expr {$via_low - 0.85}] [expr {$x + 0.85}] $yc
    topvia $x $via_low
    via 4 $x $via_low
    riser $x [end_y b $net upper $x] $via_low $net
    rect m5 [expr {$x + $h_inj - 1.0}] [expr {$yc - 0.5}] [expr {$x + $h_inj}] [expr {$yc + 0.5}]
    label_at $port m5 [expr {$x + $h_inj - 0.5}] $yc
}

# gate bias resistors, vinj joined on metal2 at their far ends
set y_rinj [expr {$base + $rinj_l / 2.0 + 1.17}]
foreach {res x net} [list xrdum $x_rdum dgate xrinj $x_rinj gate] {
    place $res [res_cell $rinj_w $rinj_l] $x $y_rinj
    set y_end [expr {$y_rinj - $rinj_l / 2.0 - 0.28}]
    stack 2 4 $x $y_end
    riser $x [end_y b $net upper $x] $y_end $net
}
set y_vinj [expr {$y_rinj + $rinj_l / 2.0 + 0.28}]
rect m2 [expr {$x_rdum - 0.2}] [expr {$y_vinj - 0.15}] [expr {$x_rinj + 0.2}] [expr {$y_vinj + 0.15}]
label_at vinj m2 [expr {($x_rdum + $x_rinj) / 2.0}] $y_vinj

# stage 3 load, vddr end taken to row B's rail
set y_rload [expr {$base + $rload_l / 2.0 + 1.3}]
place xrload [res_cell $rload_w $rload_l] $x_rload $y_rload
set y_end [expr {$y_rload - $rload_l / 2.0 - 0.28}]
stack 2 4 $x_rload $y_end
riser $x_rload [end_y b n3 upper $x_rload] $y_end n3
set y_end [expr {$y_rload + $rload_l / 2.0 + 0.28}]
stack 2 3 $x_rload $y_end
jog $y_end $x_rload [expr {$x_rload + 1.2}]
via 3 [expr {$x_rload + 1.2}] $y_end
riser [expr {$x_rload + 1.2}] [end_y b vddr lower [expr {$x_rload + 1.2}]] $y_end vddr

# split feedback resistors of the node slicers, the filter capacitor over
# the column's coupling capacitor; the filtered node is joined on metal3 just
# over the resistors
set top_cf 0
foreach i {1 2 3} {
    lassign [resistor xrg$i $rs_w $rs_l $segments $x_rg($i) $base] - filtered top_r
    lassign [resistor xrf$i $rs_w $rs_l $segments $x_rf($i) $base] filtered_too -
    set centre [list [expr {$column($i) + 2.0}] [expr {$via_cs + 0.85 + 1.64 + $cf_side / 2.0 - 0.2}]]
    lassign [filter_cap xcf$i $filtered $filtered_too $top_r filtered$i $centre] cf_ground($i) top
    set top_cf [expr {max($top_cf, $top, $top_r)}]
}
set y_rs_end [lindex $filtered 1]

# row S, each node's first slicer and its feedback pair over the node's
# column, with the slicer's input exit at the column centre
set row_s {}
set x 0
set feeds {1 {fdp1 fdn1} 2 {fdp2 fdn2} 3 {fbp fbn}}
foreach i {1 2 3} {
    lassign [dict get $feeds $i] feedp feedn
    set start [expr {$column($i) - 1.0 - 4 * 1.41}]
    set gap [expr {$i == 1 ? 0 : $group_gap}]
    lappend row_s [space [expr {$start - $x - $gap}]] \
        [mos xfnn$i n $w_fbn 1 $feedn $feedp gnd] [mos xfpn$i n $w_fbn 1 $feedp q$i gnd] \
        [mos xsf$i n $w_sf 1 f$i en gnd] [mos xsn$i n $w_sn 1 q$i s$i f$i $l_slice] \
        [mos xsp$i p $w_sp 1 q$i s$i vdd $l_slice] [mos xsu$i p $w_su 1 q$i en vdd] \
        [mos xfpp$i p $w_fbp 1 $feedp q$i vdd] [mos xfnp$i p $w_fbp 1 $feedn $feedp vdd]
    set x [expr {$column($i) + 1.0 + 4 * 1.41}]
}
set centre_s [centres 0 $row_s]
set exits_s [list [list gnd lower $x_gnd] [list vdd lower $x_vdd] [list en upper $x_en] \
    [list fbp lower [expr {[dict get $centre_s xfpn3] - 0.255}] label] \
    [list fbn lower [expr {[dict get $centre_s xfnn3] - 0.255}] label]]
foreach i {1 2 3} {
    lappend exits_s [list s$i upper $column($i)] [list s$i upper $x_s($i)] [list q$i lower $x_q($i)] \
        [list gnd lower [lindex $cf_ground($i) 0]]
}
set y_s [expr {max($via_cs + 0.85, $top_cf, $y_vinj) + 1.0}]
set top_s [row s 0 $y_s vdd $row_s $exits_s]
foreach i {1 2 3} {
    riser $column($i) $via_cs [end_y s s$i upper $column($i)] s$i
    riser $x_s($i) $y_rs_end [end_y s s$i upper $x_s($i)] s$i
    lassign $cf_ground($i) x y
    riser $x $y [end_y s gnd lower $x] gnd
}


# the interpolator tiles of row C, in an order that puts the two sources of
# each node next to each other and the node's true output on the left
set tile_width 35.0
set order {3 0 1 4 5 2}
set sources {0 v1 1 u2 2 v3 3 u1 4 v2 5 u3}
set x 3.0
foreach k $order {
    set tile_x($k) $x
    set lane($k) [expr {$x + 28.2}]
    set x [expr {$x + $tile_width}]
}

# row A: the enable inverter, then each node's square slicer, squaring
# inverter, true and complement paths and cross-coupled pair, mirrored about
# the ports of the square slicer's passives and placed over the node's tiles
set row_a [list [space 1.6] [mos xenbn n $w_enbn 1 enb en gnd] [mos xenbp p $w_enbp 1 enb en vdd]]
foreach i {1 2 3} {
    set nmos [list [mos xsn2$i n $w_sn 1 square$i gate2$i f2$i $l_slice] [mos xsf2$i n $w_sf 1 f2$i en gnd] \
        [mos xrn$i n $w_rn 1 sharp$i square$i gnd] [mos xa1n$i n $w_a1n 1 x$i sharp$i gnd] \
        [mos xtgn$i n $w_tgn 1 y$i vdd sharp$i] [mos xa2n$i n $w_a2n 1 v$i x$i gnd] \
        [mos xb2n$i n $w_a2n 1 u$i y$i gnd] [mos xkun$i n $w_kn 1 u$i v$i gnd] \
        [mos xkvn$i n $w_kn 1 v$i u$i gnd]]
    set pmos [list [mos xsp2$i p $w_sp 1 square$i gate2$i vdd $l_slice] [mos xsu2$i p $w_su 1 square$i en vdd] \
        [mos xrp$i p $w_rp 1 sharp$i square$i vdd] [mos xa1p$i p $w_a1p 1 x$i sharp$i vdd] \
        [mos xtgp$i p $w_tgp 1 y$i gnd sharp$i] [mos xa2p$i p $w_a2p 1 v$i x$i vdd] \
        [mos xb2p$i p $w_a2p 1 u$i y$i vdd] [mos xkup$i p $w_kp 1 u$i v$i vdd] \
        [mos xkvp$i p $w_kp 1 v$i u$i vdd]]
    set start [expr {$lane([lindex $order [expr {2 * $i - 2}]]) - 0.7 - [lindex [positions 0 $row_a] 2]}]
    lappend row_a [space $start] [outlet u$i lower] {*}[lreverse $nmos] [outlet x$i lower] [space 3.7] \
        [outlet gate2$i upper] {*}$pmos [outlet v$i lower]
}
set lanes [dict create]
foreach k $order {
    dict lappend lanes [dict get $sources $k] [list $lane($k) 0]
}
set fixed {}
dict for {net list} $lanes {
    foreach point $list {
        lappend fixed [list $net [lindex $point 0]]
    }
}
set row_a [dodge 0 $row_a $fixed]

# duty correction passives between row S and row A, one group under each
# section of row A: the square slicer's split resistor right under the
# section's x and gate2 ports with its filter capacitor over it, the ramp
# resistor in two segments with both ends facing row S, the ramp capacitor
# above it and the square slicer's coupling capacitor above that; the ramp
# joins them on one riser
set band_s [expr {$top_s + 1.0}]
set points_s [dict create]
foreach i {1 2 3} {
    riser $x_q($i) $y_rs_end [end_y s q$i lower $x_q($i)] q$i
    dict lappend points_s q$i [list $x_q($i) [end_y s q$i lower $x_q($i)]] \
        [list [expr {[port_x 0 $row_a x$i] - 1.87 + 10.39}] 0]
}
set lines_s [band_order $points_s]
if {$lines_s eq {}} {
    error "the slicer outputs cannot be ordered between row S and the duty correction passives"
}
set base_p1 [expr {$band_s + [band_height [expr {2 * [lindex $lines_s 1]}]] + 0.5}]
set points_a [dict create]
set top_p1 0
foreach i {1 2 3} {
    set x0 [expr {[port_x 0 $row_a x$i] - 1.87}]
    lassign [resistor xrf2$i $rs_w $rs_l $segments [expr {$x0 + 2.36}] $base_p1] feedback filtered top_r
    lassign [resistor xrg2$i $rs_w $rs_l $segments [expr {$x0 + 6.48}] $base_p1] filtered_too gate2
    set top_p1 [expr {max($top_p1, $top_r)}]
    dict lappend points_a x$i $feedback
    dict lappend points_a gate2$i $gate2
    lassign [resistor xri$i $ri_w [expr {$ri_l / 2.0}] 2 [expr {$x0 + 10.88}] $base_p1 down] sliced ramp ri_top
    dict set points_s q$i [list [lindex [dict get $points_s q$i] 0] $sliced]
    set yc [expr {$ri_top + 0.6 + $ci_side / 2.0 + 0.6}]
    lassign [capacitor xci$i $ci_side [lindex $ramp 0] $yc] - ground ci_top
    dict lappend points_a gnd $ground
    set xc [expr {[lindex $ramp 0] - [cap_offset $cs_square]}]
    set yc [expr {$ci_top + 1.64 + $cs_square / 2.0 - 0.2}]
    lassign [capacitor xcc2$i $cs_square $xc $yc] gate2_top ramp_bottom cc_top
    riser [lindex $ramp 0] [lindex $ramp 1] [lindex $ramp_bottom 1] ramp$i
    riser [lindex $gate2_top 0] [lindex $gate2_top 1] [lindex $gate2 1] gate2$i

    # the filter capacitor sits over the coupling capacitor, below the
    # resistor ends
    set yc [expr {$cc_top + 1.64 + $cf_side / 2.0 - 0.2}]
    lassign [filter_cap xcf2$i $filtered $filtered_too $top_r filtered2$i [list [lindex $filtered 0] $yc]] ground top
    if {$top > [lindex $filtered 1]} {
        error "the filter capacitor of node $i reaches over its resistor ends"
    }
    dict lappend points_a gnd $ground
}
band_draw $band_s [lindex $lines_s 0] $points_s {{q1 q2 q3}} 2
set band_a [expr {$top_p1 + 1.0}]
set exits_a [list [list gnd lower $x_gnd] [list vdd lower $x_vdd] [list enb lower $x_enb] \
    [list en upper $x_en] [list vdd lower 0.0 label] [list en upper $x_en label]]
foreach i {1 2 3} {
    foreach net [list gate2$i x$i] {
        dict lappend points_a $net [list [port_x 0 $row_a $net] 0]
    }
}
dict lappend points_a gnd [list $x_gnd 0]
set lines_a [band_order $points_a]
if {$lines_a eq {}} {
    error "band A cannot be ordered"
}
set y_a [expr {$band_a + [band_height [lindex $lines_a 1]]}]
set top_a [row a 0 $y_a vdd $row_a $exits_a]
foreach net [dict keys $points_a] {
    set list {}
    foreach point [dict get $points_a $net] {
        lassign $point x y
        if {$y == 0} {
            set channel [expr {$net in {gnd} || [string match x* $net] ? "lower" : "upper"}]
            set y [end_y a $net $channel $x]
        }
        lappend list [list $x $y]
    }
    dict set points_a $net $list
}
band_draw $band_a [lindex $lines_a 0] $points_a

# row C: the six interpolators, each mirrored about its ports
proc interpolator {k source} {
    global w_tn w_tnoff w_tp nf_tp w_sn w_sf w_sp w_su l_slice w_a1n w_a1p w_a2n w_a2p w_drn w_drp nf_dr
    set nmos [list [mos xtn1$k n $w_tn 1 tap$k $source gnd] [mos xtn2$k n $w_tnoff 1 tap$k enb gnd] \
        [mos xisn$k n $w_sn 1 isl$k igate$k ifoot$k $l_slice] [mos xisf$k n $w_sf 1 ifoot$k en gnd] \
        [mos xgn$k n $w_a1n 1 middle$k isl$k gnd] [mos xhn$k n $w_a2n 1 restored$k middle$k gnd] \
        [mos xdph${k}n n $w_drn $nf_dr ph$k restored$k gnd]]
    set pmos [list [mos xtp2$k p $w_tp $nf_tp tap$k $source tapx$k] [mos xtp1$k p $w_tp $nf_tp tapx$k enb vdd] \
        [mos xisp$k p $w_sp 1 isl$k igate$k vdd $l_slice] [mos xisu$k p $w_su 1 isl$k en vdd] \
        [mos xgp$k p $w_a1p 1 middle$k isl$k vdd] [mos xhp$k p $w_a2p 1 restored$k middle$k vdd] \
        [mos xdph${k}p p $w_drp $nf_dr ph$k restored$k vdd]]
    return [list {*}[lreverse $nmos] [outlet tap$k lower] [outlet $source upper] [outlet igate$k upper] \
        [outlet restored$k lower] {*}$pmos]
}
set row_c [list [space 3.0]]
foreach k $order {
    set section [interpolator $k [dict get $sources $k]]
    set width [lindex [positions 0 $section] 2]
    if {$width + $group_gap > $tile_width} {
        error "interpolator section is [expr {$width + $group_gap}] um wide, the tile $tile_width"
    }
    lappend row_c {*}$section [space [expr {$tile_width - $width}]]
}

# interpolator passives under row C: three tap resistors with the sum and
# slicer capacitors stacked over them, and the slicer's split resistor with
# its filter capacitor; each source comes up a lane at the tile's right edge
set band_a2 [expr {$top_a + 1.0}]
set points_a2 $lanes
foreach k $order {
    set net [dict get $sources $k]
    set x [port_x 0 $row_a $net]
    dict lappend points_a2 $net [list $x [end_y a $net lower $x]]
}
set lines_a2 [band_order $points_a2]
if {$lines_a2 eq {}} {
    error "band A2 cannot be ordered"
}
set base_p2 [expr {$band_a2 + [band_height [lindex $lines_a2 1]] + 0.5}]
foreach net [dict keys $points_a2] {
    set list {}
    foreach point [dict get $points_a2 $net] {
        lassign $point x y
        lappend list [list $x [expr {$y == 0 ? $base_p2 : $y}]]
    }
    dict set points_a2 $net $list
}
band_draw $band_a2 [lindex $lines_a2 0] $points_a2

set points_c [dict create]
set top_p2 0
foreach k $order {
    set x0 $tile_x($k)
    set previous [expr {($k + 5) % 6}]
    set next [expr {($k + 1) % 6}]
    set width [lindex [cell_size [res_cell $rsum_w $rsum_l [expr {$rsum_bends + 1}]]] 0]
    set r_top 0
    foreach {name from place} [list xr1$k tap$previous 0 xr2$k tap$k 1 xr3$k tap$next 2] {
        lassign [resistor $name $rsum_w $rsum_l [expr {$rsum_bends + 1}] \
            [expr {$x0 + 0.6 + $width / 2.0 + $place * ($width + 0.6) + ($place == 2 ? 0.9 : 0)}] \
            $base_p2] end sum r_top
        dict lappend points_c $from $end
        lassign $sum sum_x($place) sum_y
    }
    set yc [expr {$r_top + 0.6 + $csum_side / 2.0 + 0.6}]
    lassign [capacitor xcsum$k $csum_side $sum_x(1) $yc] sum_top ground csum_top
    dict lappend points_c gnd $ground
    set xc [expr {$sum_x(0) + [cap_offset $cs_sum]}]
    set yc [expr {$csum_top + 1.64 + $cs_sum / 2.0 - 0.2}]
    lassign [capacitor xics$k $cs_sum $xc $yc left] igate sum_bottom cs_top
    dict lappend points_c igate$k $igate

    # the sum node stays inside its tile, so that all six are drawn alike
    set y [expr {$sum_y + 0.8}]
    riser $sum_x(0) $sum_y [lindex $sum_bottom 1] sum$k
    riser $sum_x(1) $sum_y [lindex $sum_top 1] sum$k
    riser $sum_x(2) $sum_y $y sum$k
    foreach place {0 1 2} {
        via 3 $sum_x($place) $y
    }
    jog $y $sum_x(0) $sum_x(2)

    set x_f [expr {$sum_x(2) - 1.47 + $width / 2.0 + 0.6 + $rs_width / 2.0}]
    lassign [resistor xirf$k $rs_w $rs_l $segments $x_f $base_p2] restored filtered top_r
    lassign [resistor xirg$k $rs_w $rs_l $segments [expr {$x_f + $rs_width + 0.6}] $base_p2] \
        filtered_too igate_end
    set yc [expr {$cs_top + 1.64 + $cf_side / 2.0 - 0.2}]
    lassign [filter_cap xicf$k $filtered $filtered_too $top_r ifiltered$k [list [expr {$x0 + 3.3}] $yc]] \
        ground top
    if {$top > [lindex $filtered 1]} {
        error "the filter capacitor of interpolator $k reaches over its resistor ends"
    }
    dict lappend points_c restored$k $restored
    dict lappend points_c igate$k $igate_end
    dict lappend points_c gnd $ground
    dict lappend points_c [dict get $sources $k] [list $lane($k) $base_p2]
    set top_p2 [expr {max($top_p2, $top_r, $cs_top)}]
}
set band_c [expr {$top_p2 + 1.0}]
set roles_c {igate* restored* u? v?}
set fixed {}
dict for {net list} $points_c {
    foreach point $list {
        lappend fixed [list $net [lindex $point 0]]
    }
}
# the row puts a well gap ahead of every section after the first
set row_c [list [space 3.0]]
foreach k $order {
    set gap [expr {$k == [lindex $order 0] ? 0 : $group_gap}]
    set section [dodge [expr {$tile_x($k) + $gap}] [interpolator $k [dict get $sources $k]] $fixed]
    set width [expr {[lindex [positions 0 $section] 2] + $gap}]
    if {$width + $group_gap - $gap > $tile_width} {
        error "interpolator section is $width um wide, the tile $tile_width"
    }
    lappend row_c {*}$section [space [expr {$tile_width - $width}]]
}
foreach k $order {
    foreach net [list tap$k [dict get $sources $k] igate$k restored$k] {
        dict lappend points_c $net [list [port_x 0 $row_c $net] 0]
    }
}
dict lappend points_c gnd [list $x_gnd 0]
set lines_c [band_order $points_c $roles_c]
if {$lines_c eq {}} {
    error "band C cannot be ordered"
}
set y_c [expr {$band_c + [band_height [lindex $lines_c 1]]}]
set exits_c [list [list gnd lower $x_gnd] [list vdd lower $x_vdd] [list enb upper $x_enb] \
    [list en upper $x_en]]
foreach k $order {
    lappend exits_c [list ph$k lower [dict get [centres 0 $row_c] xdph${k}n] label]
}
set top_c [row c 0 $y_c vdd $row_c $exits_c]
foreach net [dict keys $points_c] {
    set list {}
    foreach point [dict get $points_c $net] {
        lassign $point x y
        if {$y == 0} {
            set channel [expr {[regexp {^(tap|restored|gnd)} $net] ? "lower" : "upper"}]
            set y [end_y c $net $channel $x]
        }
        lappend list [list $x $y]
    }
    dict set points_c $net $list
}
band_draw $band_c [lindex $lines_c 0] $points_c

# links between the rows
riser $x_enb [end_y b enb upper $x_enb] [end_y c enb upper $x_enb] enb
riser $x_en [end_y s en upper $x_en] [end_y c en upper $x_en] en
riser $x_gnd [end_y b gnd lower $x_gnd] [end_y c gnd lower $x_gnd] gnd
riser $x_vdd [end_y s vdd lower $x_vdd] [end_y c vdd lower $x_vdd] vdd

load ilfd
select top cell
puts "ilfd: [box values]"
gds write $out
quit -noprompt
