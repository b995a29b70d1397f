# Wave core layout

drc off
snap internal
set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
file mkdir $out

# Pitches in um
set track_pitch 0.8
set track_width 0.4
set vertical_width 0.2
set item_gap 1.5
set trunk_pitch 1.4
set trunk_width 0.6

# ----------------------------------------------------------------------
# Geometry helpers

proc grid {v} {expr {int(round($v * 200.0))}}
proc um {v} {expr {$v / 200.0}}

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint $layer
}

proc at {x y w h} {
    set left [grid [expr {$x - $w / 2.0}]]
    set bottom [grid [expr {$y - $h / 2.0}]]
    box values $left $bottom [expr {$left + [grid $w]}] [expr {$bottom + [grid $h]}]
}

proc mcon_at {x y} {at $x $y 0.17 0.17; sky130::mcon_draw vert; at $x $y 0.23 0.17; paint li}
proc via1_at {x y} {at $x $y 0.26 0.26; sky130::via1_draw}
proc via2_at {x y} {at $x $y 0.28 0.28; sky130::via2_draw}
proc via3_at {x y} {at $x $y 0.32 0.32; sky130::via3_draw}

# Bounding box of one layer inside a cell, in um
proc extent {layer x1 y1 x2 y2} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    select clear
    select area $layer
    if {[catch {select bbox} b] || [llength $b] != 4 || [lindex $b 2] - [lindex $b 0] < 2} {
        select clear
        return {}
    }
    select clear
    return [lmap v $b {um $v}]
}

# ----------------------------------------------------------------------
# Device cells, drawn once each by the kit's generators

set cells [dict create]

# Open a new cell for a generator; false when it is drawn already
proc start_cell {name} {
    global cells
    if {[dict exists $cells $name]} {return 0}
    load $name
    box 0 0 0 0
    return 1
}

proc mos_cell {type w l nf} {
    global cells
    set w [expr {round($w * 200) / 200.0}]
    set name [string map {. p} "[string range $type 14 end]_w${w}_l${l}_f${nf}"]
    if {![start_cell $name]} {return $name}
    set params [dict create w $w l $l nf $nf m 1 guard 1 topc 1 botc 0 min_allc 0 \
        full_metal 1 viasrc 100 viadrn 100 viagate 100 diffcov 100 polycov 100 \
        glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 poverlap 0 doverlap 1 \
        lmin 0.15 wmin 0.42 class mosfet viagb 0 viagr 0 viagl 0 viagt 0]
    sky130::${type}_draw $params

    # Read back stripes, gate contacts and guard ring
    if {[string match *nfet* $type]} {
        set diff ndiff; set dcont ndc; set tap psc
    } else {
        set diff pdiff; set dcont pdc; set tap nsc
    }
    set d [extent $diff -500 -500 500 500]
    set c [extent $dcont -500 -500 500 500]
    set g [extent pc -500 -500 500 500]
    set r [extent $tap -500 -500 500 500]
    select top cell
    set bb [lmap v [box values] {um $v}]
    select clear
    set first [expr {[lindex $c 0] + 0.085}]
    set last [expr {[lindex $c 2] - 0.085}]
    set pitch [expr {$nf > 0 ? ($last - $first) / $nf : 0}]
    set stripes {}
    for {set i 0} {$i <= $nf} {incr i} {lappend stripes [expr {$first + $i * $pitch}]}
    set gates {}
    for {set i 0} {$i < $nf} {incr i} {lappend gates [expr {$first + ($i + 0.5) * $pitch}]}
    dict set cells $name [dict create stripes $stripes gates $gates \
        diff_bottom [lindex $d 1] diff_top [lindex $d 3] \
        gate_y [expr {([lindex $g 1] + [lindex $g 3]) / 2.0}] \
        ring_x [expr {[lindex $r 0] + 0.085}] ring_y [expr {[lindex $r 3] - 0.085}] \
        bottom [lindex $bb 1] top [lindex $bb 3] left [lindex $bb 0] right [lindex $bb 2]]
    return $name
}

proc res_cell {w l} {
    global cells
    set name [string map {. p} "res_high_po_w${w}_l${l}"]
    if {![start_cell $name]} {return $name}
    set wn [string map {. p} [format %.2f $w]]
    sky130::sky130_fd_pr__res_high_po_${wn}_draw [dict merge \
        [sky130::sky130_fd_pr__res_high_po_${wn}_defaults] [list w $w l $l nx 1 guard 0]]
    set top [extent m1 -10 0 10 500]
    set body [extent xpc -10 -500 10 500]
    dict set cells $name [dict create pad_y [expr {([lindex $top 1] + [lindex $top 3]) / 2.0}] \
        pad_bottom [lindex $top 1] pad_top [lindex $top 3] half_width [lindex $top 2] \
        bottom [lindex $body 1] top [lindex $body 3] left [lindex $body 0] right [lindex $body 2]]
    return $name
}

proc cap_cell {w l} {
    global cells
    set name [string map {. p} "cap_mim_w${w}_l${l}"]
    if {![start_cell $name]} {return $name}
    sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge \
        [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list w $w l $l]]
    set bottom_plate [extent m3 -100 -100 100 100]
    set strip_left [expr {[lindex [extent capm -100 -100 100 100] 2] + 0.5}]
    set strip [extent m4 $strip_left -100 100 100]
    set plate [extent m4 -100 -100 [expr {$strip_left - 0.1}] 100]
    dict set cells $name [dict create plate $plate strip $strip \
        left [lindex $bottom_plate 0] bottom [lindex $bottom_plate 1] \
        right [lindex $bottom_plate 2] top [lindex $bottom_plate 3]]
    return $name
}

proc place {name x y} {
    global top_cell
    load $top_cell
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    getcell $name child 0 0
}

# ----------------------------------------------------------------------
# Rows: items placed left to right on a baseline, every terminal taken
# straight up to one metal3 track per net in the channel above the row

proc row_begin {name height} {
    global row row_exits row_x row_top row_y row_ceiling row_floor
    set row $name
    set row_exits {}
    set row_x 0.0
    set row_top $row_y
    set row_ceiling [expr {$row_y + $height}]
    set row_floor $row_ceiling
}

# Hang an item from the row's ceiling, so that every wire up to the
# channel stays short
proc hang {top bottom} {
    global row row_y row_ceiling row_floor
    set y [expr {$row_ceiling - $top}]
    if {$y + $bottom < $row_y - 0.001} {
        error "row $row is too low for an item [expr {$top - $bottom}] um tall"
    }
    if {$y + $bottom < $row_floor} {set row_floor [expr {$y + $bottom}]}
    raise_top $row_ceiling
    return $y
}

# Place a generated cell at the row's cursor, hung from the ceiling
proc put {name} {
    global cells row_x
    set g [dict get $cells $name]
    set x [expr {$row_x - [dict get $g left]}]
    set y [hang [dict get $g top] [dict get $g bottom]]
    place $name $x $y
    return [list $x $y]
}

proc exit_to {x y kind net} {
    global row_exits
    lappend row_exits [list $x $y $kind $net]
}

proc advance {left right} {
    global row_x item_gap row_top
    set row_x [expr {$row_x + $right - $left + $item_gap}]
}

proc raise_top {y} {
    global row_top
    if {$y > $row_top} {set row_top $y}
}

proc gap {dx} {
    global row_x
    set row_x [expr {$row_x + $dx}]
}

# One MOS device: drains each straight up, sources joined by a metal1
# bar under the diffusion, gates by a bar over their contacts
proc mos {type w l nf drain gate source body} {
    global cells
    set name [mos_cell $type [expr {$w / $nf}] $l $nf]
    set g [dict get $cells $name]
    lassign [put $name] x y
    set mid [expr {$y + ([dict get $g diff_bottom] + [dict get $g diff_top]) / 2.0}]
    set stripes [dict get $g stripes]
    set gates [dict get $g gates]

    # Drains and sources alternate from the left
    set i 0
    set sources {}
    foreach s $stripes {
        set sx [expr {$x + $s}]
        if {$i % 2 == 0} {exit_to $sx $mid m1 $drain} else {lappend sources $sx}
        incr i
    }
    set bar_y [expr {$y + [dict get $g diff_bottom] - 0.3}]
    if {[llength $sources] > 1} {
        rect m1 [expr {[lindex $sources 0] - 0.115}] [expr {$bar_y - 0.1}] \
            [expr {[lindex $sources end] + 0.115}] [expr {$bar_y + 0.1}]
        foreach sx $sources {
            rect m1 [expr {$sx - 0.115}] [expr {$bar_y - 0.1}] [expr {$sx + 0.115}] \
                [expr {$y + [dict get $g diff_bottom] + 0.1}]
        }
    }
    exit_to [lindex $sources 0] $mid m1 $source

    # Take the gate out beside the last stripe, clear of the stripes' wires
    set gate_y [expr {$y + [dict get $g gate_y]}]
    set gate_x [expr {$x + [lindex $stripes end] + 0.5}]
    rect m1 [expr {$x + [lindex $gates 0] - 0.13}] [expr {$gate_y - 0.115}] \
        [expr {$gate_x + 0.18}] [expr {$gate_y + 0.18}]
    exit_to $gate_x [expr {$gate_y + 0.05}] m1 $gate
    exit_to [expr {$x + [dict get $g ring_x]}] [expr {$y + [dict get $g ring_y]}] li $body
    advance [dict get $g left] [dict get $g right]
}

# Fingers with their own nets, for the MOS-C pairs and their dummies
proc fingers {type w l stripe_nets gate_nets body} {
    global cells
    set nf [llength $gate_nets]
    set name [mos_cell $type $w $l $nf]
    set g [dict get $cells $name]
    lassign [put $name] x y
    set mid [expr {$y + ([dict get $g diff_bottom] + [dict get $g diff_top]) / 2.0}]
    foreach s [dict get $g stripes] net $stripe_nets {exit_to [expr {$x + $s}] $mid m1 $net}
    set gate_y [expr {$y + [dict get $g gate_y]}]
    foreach s [dict get $g gates] net $gate_nets {exit_to [expr {$x + $s}] $gate_y m1 $net}
    exit_to [expr {$x + [dict get $g ring_x]}] [expr {$y + [dict get $g ring_y]}] li $body
    advance [dict get $g left] [dict get $g right]
}

# A poly resistor in series segments, joined at alternate ends on metal1;
# an even count leaves both ends at the bottom
proc resistor {w l segments a b} {
    global cells row_x
    set name [res_cell $w [expr {double($l) / $segments}]]
    set g [dict get $cells $name]
    set pitch [expr {$w + 1.6}]
    set y [hang [dict get $g top] [dict get $g bottom]]
    set half [dict get $g half_width]
    set x0 [expr {$row_x - [dict get $g left]}]
    for {set i 0} {$i < $segments} {incr i} {
        place $name [expr {$x0 + $i * $pitch}] $y
    }
    for {set i 0} {$i < $segments - 1} {incr i} {
        set xa [expr {$x0 + $i * $pitch - $half}]
        set xb [expr {$x0 + ($i + 1) * $pitch + $half}]
        if {$i % 2 == 0} {
            rect m1 $xa [expr {$y + [dict get $g pad_bottom]}] $xb [expr {$y + [dict get $g pad_top]}]
        } else {
            rect m1 $xa [expr {$y - [dict get $g pad_top]}] $xb [expr {$y - [dict get $g pad_bottom]}]
        }
    }
    set last [expr {$x0 + ($segments - 1) * $pitch}]
    set pad [dict get $g pad_y]
    exit_to $x0 [expr {$y - $pad}] m1 $a
    set right [expr {$last + [dict get $g right]}]
    if {$segments % 2 == 0} {
        exit_to $last [expr {$y - $pad}] m1 $b
    } else {
        # Step the top end aside, clear of the wire from the bottom end
        set stub [expr {$last + 1.0}]
        rect m1 [expr {$last - $half}] [expr {$y + $pad - 0.13}] [expr {$stub + 0.18}] [expr {$y + $pad + 0.13}]
        exit_to $stub [expr {$y + $pad}] m1 $b
        set right [expr {$stub + 0.5}]
    }
    set row_x $right
    advance 0 0
}

# A MIM capacitor, top plate first
proc capacitor {w l top bottom} {
    global cells
    set name [cap_cell $w $l]
    set g [dict get $cells $name]
    lassign [put $name] x y
    set plate [dict get $g plate]
    set strip [dict get $g strip]
    exit_to [expr {$x + ([lindex $plate 0] + [lindex $plate 2]) / 2.0}] \
        [expr {$y + [lindex $plate 3] - 0.3}] m4 $top
    exit_to [expr {$x + ([lindex $strip 0] + [lindex $strip 2]) / 2.0}] \
        [expr {$y + [lindex $strip 3] - 0.3}] m4 $bottom
    advance [dict get $g left] [dict get $g right]
}

# Channel: one track per net, in order of first use from the left
proc row_end {} {
    global row row_exits row_top row_y row_x track_pitch track_width vertical_width tracks section_right
    if {$row_x > $section_right} {set section_right $row_x}
    set nets {}
    foreach e [lsort -real -index 0 $row_exits] {
        set net [lindex $e 3]
        if {[lsearch -exact $nets $net] < 0} {lappend nets $net}
    }
    set base [expr {$row_top + 1.5}]
    set i 0
    foreach net $nets {
        set ty [expr {$base + $track_width / 2.0 + $i * $track_pitch}]
        set xs {}
        foreach e $row_exits {
            lassign $e x y kind n
            if {$n ne $net} continue
            lappend xs $x
            switch $kind {
                li {mcon_at $x $y; via1_at $x $y}
                m1 {via1_at $x $y}
            }
            if {$kind eq "m4"} {
                rect m4 [expr {$x - 0.2}] $y [expr {$x + 0.2}] [expr {$ty + 0.2}]
                via3_at $x $ty
            } else {
                rect m2 [expr {$x - $vertical_width / 2.0}] $y [expr {$x + $vertical_width / 2.0}] \
                    [expr {$ty + 0.19}]
                via2_at $x $ty
            }
        }
        set xs [lsort -real $xs]
        dict lappend tracks $net [list $ty [lindex $xs 0] [lindex $xs end]]
        rect m3 [expr {[lindex $xs 0] - 0.3}] [expr {$ty - $track_width / 2.0}] \
            [expr {[lindex $xs end] + 0.3}] [expr {$ty + $track_width / 2.0}]
        incr i
    }
    set row_y [expr {$base + $i * $track_pitch + 2.0}]
}

# Guard ring: a substrate tap ring around the rows of one section, tied to
# vss where each row's vss track crosses its right side
proc section_begin {} {
    global row_y section_bottom section_right
    set section_bottom $row_y
    set section_right 0.0
    set row_y [expr {$row_y + 2.0}]
}

proc section_end {} {
    global row_y section_bottom section_right tracks
    set left -1.5
    set right [expr {$section_right + 1.0}]
    set top [expr {$row_y - 0.5}]
    box values [grid $left] [grid [expr {$section_bottom + 0.5}]] [grid $right] [grid $top]
    sky130::subconn_guard_draw
    foreach t [dict get $tracks vss] {
        set ty [lindex $t 0]
        if {$ty > $section_bottom && $ty < $top} {
            mcon_at $right $ty
            via1_at $right $ty
            via2_at $right $ty
        }
    }
    set row_y [expr {$top + 2.5}]
}

# Trunks: a metal4 line at the right for each net that leaves its row,
# ports first in port order, beside the pairs and the output stages
proc trunks {ports} {
    global tracks trunk_pitch trunk_width top_cell
    load $top_cell
    set order $ports
    foreach net [lsort [dict keys $tracks]] {
        if {[llength [dict get $tracks $net]] > 1 && [lsearch -exact $order $net] < 0} {
            lappend order $net
        }
    }
    set ymax 0
    set xmax 0
    dict for {net list} $tracks {
        foreach t $list {
            if {[lindex $t 0] > $ymax} {set ymax [lindex $t 0]}
            if {[lindex $t 2] > $xmax} {set xmax [lindex $t 2]}
        }
    }
    set base [expr {$xmax + 4.0}]
    set i 0
    foreach net $order {
        set x [expr {$base + $i * $trunk_pitch}]
        set ys {}
        foreach t [dict get $tracks $net] {
            lassign $t ty x1 x2
            rect m3 $x2 [expr {$ty - 0.2}] [expr {$x + 0.3}] [expr {$ty + 0.2}]
            via3_at $x $ty
            lappend ys $ty
        }
        set ys [lsort -real $ys]
        rect m4 [expr {$x - $trunk_width / 2.0}] [expr {[lindex $ys 0] - 0.4}] \
            [expr {$x + $trunk_width / 2.0}] [expr {$ymax + 3.0}]
        if {$i < [llength $ports]} {
            box values [grid [expr {$x - 0.3}]] [grid [expr {$ymax + 2.0}]] \
                [grid [expr {$x + 0.3}]] [grid [expr {$ymax + 3.0}]]
            label $net c met4
            port make [expr {$i + 1}]
        }
        incr i
    }
}

# ----------------------------------------------------------------------
# MOS-C pairs in a deep n-well whose ring and p-well both sit on vcm

set nfet sky130_fd_pr__nfet_01v8_lvt
set pfet sky130_fd_pr__pfet_01v8_lvt
set nfet_svt sky130_fd_pr__nfet_01v8

proc pairs {list} {
    global row_x row_ceiling row_floor nfet
    gap 6.0
    set left $row_x
    set top $row_ceiling
    set outer_floor $row_floor
    set row_floor $row_ceiling
    set row_ceiling [expr {$top - 2.6}]
    gap 2.6

    # Each pair as one diffusion: dummy, a, b, b, a, dummy
    foreach pair $list {
        lassign $pair s p n
        fingers $nfet 9.35 5.5 [list $p $p $s $n $s $p $p] [list vcm ga gb gb ga vcm] vcm
    }
    set right [expr {$row_x - 1.5 + 2.6}]
    set bottom [expr {$row_floor - 2.6}]
    box values [grid $left] [grid $bottom] [grid $right] [grid $top]
    sky130::deep_nwell_draw
    exit_to [expr {$left + 0.7}] [expr {$top - 0.035}] li vcm
    set row_ceiling $top
    set row_floor [expr {min($outer_floor, $bottom)}]
    raise_top [expr {$top + 0.4}]
    set row_x $right
    gap 6.0
}

# ----------------------------------------------------------------------
# Integrating and balancing capacitors: 2 x 4 units in common centroid
# inside a ring of dummy units, whose plates are shorted and tied to vss

proc cap_array {side a_top a_bottom b_top b_bottom} {
    global cells row_x
    set name [cap_cell $side $side]
    set g [dict get $cells $name]
    set width [expr {[dict get $g right] - [dict get $g left]}]
    set height [expr {[dict get $g top] - [dict get $g bottom]}]
    set lane_gap 4.0
    set xpitch [expr {$width + $lane_gap}]
    set ypitch [expr {$height + 1.5}]
    set x0 [expr {$row_x - [dict get $g left]}]
    set y0 [hang [expr {3 * $ypitch + [dict get $g top]}] [dict get $g bottom]]
    set plate [dict get $g plate]
    set strip [dict get $g strip]
    set pattern {{D D D D D D} {D A B B A D} {D B A A B D} {D D D D D D}}

    for {set r 0} {$r < 4} {incr r} {
        for {set c 0} {$c < 6} {incr c} {
            set x [expr {$x0 + $c * $xpitch}]
            set y [expr {$y0 + $r * $ypitch}]
            place $name $x $y
            set kind [lindex $pattern $r $c]
            if {$kind eq "D"} {
                # Short the dummy and join it to its neighbours in the ring
                rect m4 [expr {$x + [lindex $plate 2] - 0.5}] [expr {$y - 0.5}] \
                    [expr {$x + [lindex $strip 0] + 0.2}] [expr {$y + 0.5}]
                if {($r == 0 || $r == 3) && $c < 5} {
                    rect m3 [expr {$x + [dict get $g right] - 0.5}] [expr {$y - 0.5}] \
                        [expr {$x + $xpitch + [dict get $g left] + 0.5}] [expr {$y + 0.5}]
                }
                if {($c == 0 || $c == 5) && $r < 3} {
                    rect m3 [expr {$x - 0.5}] [expr {$y + [dict get $g top] - 0.5}] \
                        [expr {$x + 0.5}] [expr {$y + $ypitch + [dict get $g bottom] + 0.5}]
                }
                continue
            }
            if {$kind eq "A"} {set top $a_top; set bottom $a_bottom} else {set top $b_top; set bottom $b_bottom}

            # Lanes in the gaps: the upper unit's wires keep nearer its column
            set right_gap [expr {$x + [dict get $g right]}]
            set left_gap [expr {$x + [dict get $g left]}]
            if {$r == 2} {
                set bottom_lane [expr {$right_gap + 0.7}]
                set top_lane [expr {$left_gap - 0.7}]
            } else {
                set bottom_lane [expr {$right_gap + 1.5}]
                set top_lane [expr {$left_gap - 1.5}]
            }
            set jog_low [expr {$y - 2.0}]
            set jog_high [expr {$y + 2.0}]
            rect m4 [expr {$x + [lindex $strip 0]}] [expr {$jog_low - 0.3}] \
                [expr {$bottom_lane + 0.2}] [expr {$jog_low + 0.3}]
            rect m4 [expr {$top_lane - 0.2}] [expr {$jog_high - 0.3}] \
                [expr {$x + [lindex $plate 0] + 0.5}] [expr {$jog_high + 0.3}]
            exit_to $bottom_lane $jog_low m4 $bottom
            exit_to $top_lane $jog_high m4 $top
        }
    }
    set corner_x [expr {$x0 + ([lindex $plate 0] + [lindex $plate 2]) / 2.0}]
    exit_to $corner_x [expr {$y0 + 3 * $ypitch + [lindex $plate 3] - 0.3}] m4 vss
    set row_x [expr {$x0 + 5 * $xpitch + [dict get $g right]}]
    advance 0 0
}

# ----------------------------------------------------------------------
# OTRA

# Two matched devices as halves in A B B A order
proc abba {type wa wb l nf a b body} {
    foreach half [list $a $b $b $a] width [list $wa $wb $wb $wa] {
        lassign $half drain gate source
        mos $type [expr {$width / 2.0}] $l $nf $drain $gate $source $body
    }
}

# Net names inside one OTRA
proc otra_nets {name} {
    set nets {}
    foreach net {pbias gate_cg cas_p cas_n casg mir_in mir_top out_top gain pcasg
                 pull copy hlp help_bias help_mid miller_r ctail ca cgn cgn_ref cam cgp cgp_ref} {
        lappend nets $net ${name}_$net
    }
    return $nets
}

# Bias, clamps and inputs, left of the pairs
proc otra_inputs {name inp inn ib} {
    global nfet pfet nfet_svt
    dict for {net value} [otra_nets $name] {set $net $value}

    # Bias decoupling
    capacitor 30 30 $gate_cg vss
    capacitor 10 10 $casg vss
    capacitor 10 10 $pcasg vdd

    # Clamp gate resistors
    resistor 0.35 645 20 $cgn $cgn_ref
    resistor 0.35 645 20 $cgp $cgp_ref

    # Bias
    mos $nfet_svt 4 2 1 $ib $ib vss vss
    mos $nfet_svt 4 2 1 $pbias $ib vss vss
    mos $nfet_svt 3 2 1 vcm $ib vss vss
    mos $nfet_svt 1 2 1 $pcasg $ib vss vss
    mos $nfet_svt 0.42 8 1 $cgp_ref $ib vss vss
    mos $pfet 8 2 1 $pbias $pbias vdd vdd
    mos $pfet 4 2 1 $gate_cg $pbias vdd vdd
    mos $pfet 2 2 1 $casg $pbias vdd vdd
    mos $pfet 2.3 3 1 $pcasg $pcasg vdd vdd
    mos $pfet 4 2 1 $ctail $pbias vdd vdd
    mos $pfet 4.3 2 1 $cgp $pbias vdd vdd
    mos $pfet 0.42 8 1 $cgn_ref $pbias vdd vdd
    mos $pfet 24 1 1 $cgp_ref $cgp_ref vdd vdd
    mos $nfet 29.5 0.5 1 $gate_cg $gate_cg vcm vss
    mos $nfet 0.9 2 1 $casg $casg vcm vss
    mos $nfet 2.2 4 1 $cgn $ca vss vss
    mos $nfet 8 1 1 $cgn_ref $cgn_ref vss vss
    mos $nfet 2 4 1 $ca $ca vss vss
    mos $nfet 4 4 1 $cam $ca vss vss
    mos $nfet 4 1 1 $cgp $gate_cg $cam vss

    # Common-mode detector, clamps and inputs, p side on the left
    mos $pfet 2 0.5 1 $cgn vcm $ctail vdd
    mos $pfet 2 0.5 1 $ca $inp $ctail vdd
    mos $pfet 2 0.5 1 $ca $inn $ctail vdd
    mos $pfet 2 0.5 1 $cgn vcm $ctail vdd
    abba $pfet 24 24 1 1 [list $inp $cgp vdd] [list $inn $cgp vdd] vdd
    abba $nfet 8 8 1 1 [list $inp $cgn vss] [list $inn $cgn vss] vss
    abba $nfet 240 240 0.5 4 [list $cas_p $gate_cg $inp] [list $cas_n $gate_cg $inn] vss
    resistor 2.85 105 4 $inp vss
    resistor 2.85 105 4 $inn vss
}

# Current difference and output stage, right of the pairs, so that the
# gain node and the output stay short
proc otra_output {name out miller_side rz_l} {
    global nfet pfet
    dict for {net value} [otra_nets $name] {set $net $value}

    # Current difference
    abba $nfet 48 48 1 1 [list $mir_in $casg $cas_p] [list $gain $casg $cas_n] vss
    abba $pfet 60 60.3 1 1 [list $mir_top $mir_in vdd] [list $out_top $mir_in vdd] vdd
    abba $pfet 360 360 1 6 [list $mir_in $pcasg $mir_top] [list $gain $pcasg $out_top] vdd

    # Miller compensation
    capacitor $miller_side $miller_side $gain $miller_r
    resistor 0.69 $rz_l 1 $miller_r $out

    # Class-AB drive
    capacitor 10 10 $hlp vdd
    capacitor 10 10 $help_bias vss
    mos $pfet 0.42 2 1 $help_bias $pbias vdd vdd
    mos $nfet 2 0.25 1 $help_bias $help_bias $help_mid vss
    mos $nfet 2.4 0.25 1 $help_mid $help_mid vss vss
    mos $pfet 27.6 2 1 $pull $pbias vdd vdd
    mos $pfet 7.5 1 1 $copy $gain vdd vdd
    mos $pfet 2 0.5 1 $hlp $hlp vdd vdd
    mos $nfet 2 0.25 1 $copy $copy vss vss
    mos $nfet 4 0.25 1 $pull $copy vss vss
    mos $nfet 2.4 0.25 1 $pull $pull vss vss
    mos $nfet 4 0.25 1 $hlp $help_bias $pull vss

    # Output devices
    mos $pfet 30 1 1 $out $gain vdd vdd
    mos $pfet 40 0.5 2 $out $hlp vdd vdd
    mos $nfet 48 0.25 2 $out $pull vss vss
}

# ----------------------------------------------------------------------
# Sections, bottom to top

set top_cell wave_core
load $top_cell
set row_y 0.0
set tracks [dict create]

# First shunt-capacitor section
section_begin
row_begin c1_y 48.5
otra_inputs c1_y c1_py c1_ny ib0
cap_array 10 y1 c1_ny c1_py vcm
pairs {{vin c1_py c1_ny} {b12 c1_py c1_ny} {y1 c1_ny c1_py} {vcm c1_ny c1_py}}
otra_output c1_y y1 15 4
row_end

row_begin c1_b2 37
otra_inputs c1_b2 c1_pb c1_nb ib1
pairs {{y1 c1_pb c1_nb} {b12 c1_nb c1_pb} {b21 c1_nb c1_pb} {vcm c1_pb c1_nb}}
otra_output c1_b2 b21 21 4
row_end

section_end

# Series-inductor section
section_begin
row_begin l2_x 64.5
otra_inputs l2_x l2_px l2_nx ib2
cap_array 14 x2 l2_nx l2_px vcm
pairs {{b21 l2_px l2_nx} {b13 l2_nx l2_px} {x2 l2_nx l2_px} {vcm l2_px l2_nx}}
otra_output l2_x x2 20 4
row_end

row_begin l2_b1 37
otra_inputs l2_b1 l2_p1 l2_n1 ib3
pairs {{b21 l2_p1 l2_n1} {x2 l2_n1 l2_p1} {b12 l2_n1 l2_p1} {vcm l2_p1 l2_n1}}
otra_output l2_b1 b12 21 4
row_end

row_begin l2_b2 37
otra_inputs l2_b2 l2_p2 l2_n2 ib4
pairs {{b13 l2_p2 l2_n2} {x2 l2_p2 l2_n2} {b22 l2_n2 l2_p2} {vcm l2_n2 l2_p2}}
otra_output l2_b2 b22 21 4
row_end

section_end

# Second shunt-capacitor section
section_begin
row_begin c3_y 48.5
otra_inputs c3_y c3_py c3_ny ib5
cap_array 10 y3 c3_ny c3_py vcm
pairs {{b22 c3_py c3_ny} {y3 c3_ny c3_py}}
otra_output c3_y y3 18 1
row_end

row_begin c3_b1 37
otra_inputs c3_b1 c3_pb c3_nb ib6
pairs {{y3 c3_pb c3_nb} {b22 c3_nb c3_pb} {b13 c3_nb c3_pb} {vcm c3_pb c3_nb}}
otra_output c3_b1 b13 21 4
row_end
section_end

trunks {vin y3 ga gb vcm ib0 ib1 ib2 ib3 ib4 ib5 ib6 vdd vss}

# Write the layout
load $top_cell
select top cell
puts "wave_core: [lmap v [box values] {um $v}] um"
gds write $out/wave_core.gds
quit -noprompt
