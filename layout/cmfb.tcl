# Common-mode feedback layout

drc off
load cmfb
units microns

# Set the floor plan, in um
# NMOS rings sit on the vss rail at y = 0 and PMOS rings hang from the vdd rail.
# Each net runs on its own met2 track between the rows and reaches its pins on
# met3 stubs. Stubs take points of a 0.7 um grid, even ones for NMOS and odd
# ones for PMOS, so that stubs from the two rows never meet.
set grid 0.7
set ring_gap 1.0
set hang_top 10.6
set channel_bottom 12.0
set track_pitch 0.75

# Assign tracks
# The logic gets a short channel of its own below the main one, because its
# minimum-size gates were too slow for the sampled flag on the 30 fF tracks of
# the main channel. hi_raw and lo_raw run in both channels.
set track_index {
    hi_ok -12 lo_ok -11 cm_bad -10 bmid -9 m1 -8 m3 -7 m2 -6 cmp_clk -5
    clkb -4 clki -3 s1 -2 s3 -1 hi_raw 0 lo_raw 1 s2 2 cm_ok 3
    cstep 4 pctrl 5 amir 6 atail 7 vcms 8 en 9 enb 10 btop 11 nb 12
    ccomp 13 hmir 14 htail 15 h1o 16 lmir 17 ltail 18 l1o 19 vref_cm 20
    vcmw 21 vref_lo 22 vdd 23
}
set nets {}
foreach {net index} $track_index {
    set track_y($net) [expr {$channel_bottom + $track_pitch * $index}]
    lappend nets $net
}
set channel_top $track_y(vdd)
set main_rail [expr {$channel_top + 1.6 + 9.31}]
set logic_rail [expr {$track_y(cm_ok) + 1.6 + 2.31}]
set pmos_rail $main_rail

# Snap to the 5 nm grid
proc q {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

# Paint a rectangle
proc rect {layer x1 y1 x2 y2} {
    set xa [q [expr {min($x1, $x2)}]]
    set xb [q [expr {max($x1, $x2)}]]
    set ya [q [expr {min($y1, $y2)}]]
    set yb [q [expr {max($y1, $y2)}]]
    box $xa $ya $xb $yb
    paint $layer
}

# Draw vias with the kit's procs, which read the box in internal units
proc kit_via {draw} {
    units internal
    $draw
    units microns
}

proc via1 {x y} {
    box [q [expr {$x - 0.135}]] [q [expr {$y - 0.135}]] [q [expr {$x + 0.135}]] [q [expr {$y + 0.135}]]
    kit_via sky130::via1_draw
}

proc via2 {x y} {
    box [q [expr {$x - 0.145}]] [q [expr {$y - 0.145}]] [q [expr {$x + 0.145}]] [q [expr {$y + 0.145}]]
    kit_via sky130::via2_draw
}

proc via3 {x y} {
    box [q [expr {$x - 0.165}]] [q [expr {$y - 0.165}]] [q [expr {$x + 0.165}]] [q [expr {$y + 0.165}]]
    kit_via sky130::via3_draw
}

# Place a kit device and return its centre
proc place {name cell params x y} {
    box [q $x] [q $y] [q $x] [q $y]
    magic::gencell $cell $name {*}$params
    select cell $name
    set bbox [box values]
    select clear
    return [list [expr {([lindex $bbox 0] + [lindex $bbox 2]) / 2.0}] \
                [expr {([lindex $bbox 1] + [lindex $bbox 3]) / 2.0}]]
}

# Record a pin for its stub
proc pin {net x y} {
    global stubs
    lappend stubs [list $net $x $y]
}

# Find grid points of a row
proc grid_at_or_above {x parity} {
    global grid
    set k [expr {int(ceil(($x - $parity * $grid) / (2.0 * $grid) - 1e-6))}]
    return [q [expr {$parity * $grid + 2.0 * $grid * $k}]]
}

proc take_grid {row lowest highest} {
    global last_grid grid
    set g [grid_at_or_above [expr {max($lowest, $last_grid($row) + 2.0 * $grid)}] [row_parity $row]]
    if {$g > $highest + 1e-6} {
        return ""
    }
    set last_grid($row) $g
    return $g
}

proc row_parity {row} {
    return [expr {$row eq "n" ? 0 : 1}]
}

# Compute generator geometry
# These offsets are the kit generator's, with gate contacts on top for NMOS and
# at the bottom for PMOS, measured from the generated cells.
proc mos_geometry {row w l nf cx cy} {
    set p [expr {$l + 0.29}]
    set geo [dict create]
    set columns {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend columns [expr {$cx + ($i - $nf / 2.0) * $p}]
    }
    set fingers {}
    for {set j 0} {$j < $nf} {incr j} {
        lappend fingers [expr {$cx + ($j + 0.5 - $nf / 2.0) * $p}]
    }
    dict set geo columns $columns
    dict set geo fingers $fingers
    dict set geo pad_half [expr {max($l / 2.0 - 0.02, 0.145)}]
    if {$row eq "n"} {
        set bottom [expr {$cy - $w / 2.0 - 0.155}]
        set top [expr {$cy + $w / 2.0 - 0.155}]
        dict set geo pad_bottom [expr {$top + 0.16}]
        dict set geo pad_top [expr {$top + 0.39}]
        dict set geo ring [expr {$cy - $w / 2.0 - 0.63}]
    } else {
        set bottom [expr {$cy - $w / 2.0 + 0.18}]
        set top [expr {$cy + $w / 2.0 + 0.18}]
        dict set geo pad_bottom [expr {$bottom - 0.435}]
        dict set geo pad_top [expr {$bottom - 0.205}]
        dict set geo ring [expr {$cy + $w / 2.0 + 0.655}]
    }
    dict set geo bottom $bottom
    dict set geo top $top
    return $geo
}

proc mos_half_height {row w} {
    return [expr {$row eq "n" ? $w / 2.0 + 0.63 : $w / 2.0 + 0.655}]
}

# Strap a source onto its ring
proc rail_strap {row geo x} {
    if {$row eq "n"} {
        rect metal1 [expr {$x - 0.115}] [dict get $geo ring] [expr {$x + 0.115}] [expr {[dict get $geo bottom] + 0.05}]
    } else {
        rect metal1 [expr {$x - 0.115}] [expr {[dict get $geo top] - 0.05}] [expr {$x + 0.115}] [dict get $geo ring]
    }
}

# Stack a gate contact up to met3
proc gate_stack {row geo x} {
    if {$row eq "n"} {
        set y [expr {[dict get $geo pad_bottom] + 0.13}]
    } else {
        set y [expr {[dict get $geo pad_top] - 0.13}]
    }
    via1 $x $y
    via2 $x $y
    return $y
}

# Jog a column to a grid point
proc column_jog {x y g} {
    via1 $x $y
    rect metal2 [expr {min($x, $g) - 0.145}] [expr {$y - 0.2}] [expr {max($x, $g) + 0.145}] [expr {$y + 0.2}]
    via2 $g $y
}

# Pick devices by row
proc rail_net {row} {
    return [expr {$row eq "n" ? "vss" : "vdd"}]
}

proc device_type {row} {
    return [expr {$row eq "n" ? "sky130::sky130_fd_pr__nfet_01v8" : "sky130::sky130_fd_pr__pfet_01v8"}]
}

proc device_params {row w l nf} {
    if {$row eq "n"} {
        return [list w $w l $l nf $nf m 1 guard 1 topc 1 botc 0 viagb 100]
    }
    return [list w $w l $l nf $nf m 1 guard 1 topc 0 botc 1 viagt 100]
}

proc device_y {row half_height} {
    global pmos_rail
    if {$row eq "n"} {
        return 0.0
    }
    return [expr {$pmos_rail - 2.0 * $half_height}]
}

# Place a transistor with sources on even columns
proc mos {row name w l nf drain gate source} {
    global cursor grid ring_gap last_grid
    set hw [expr {$nf * ($l + 0.29) / 2.0 + 0.57}]
    set hh [mos_half_height $row $w]
    set on_rail [expr {$source eq [rail_net $row]}]

    # Put one finger's gate on the grid
    if {$nf == 1} {
        set lowest [expr {$cursor($row) + $hw}]
        set xc [grid_at_or_above $lowest [row_parity $row]]
        while {1} {
            set first [expr {$on_rail ? $xc : $xc - 2.0 * $grid}]
            if {$first >= $last_grid($row) + 2.0 * $grid - 1e-6} {
                break
            }
            set xc [q [expr {$xc + 2.0 * $grid}]]
        }
        set c [place $name [device_type $row] [device_params $row $w $l $nf] [expr {$xc - $hw}] [device_y $row $hh]]
        set geo [mos_geometry $row $w $l $nf [lindex $c 0] [lindex $c 1]]
        set columns [dict get $geo columns]
        set ymid [expr {([dict get $geo bottom] + [dict get $geo top]) / 2.0}]
        if {$on_rail} {
            rail_strap $row $geo [lindex $columns 0]
        } else {
            set g [expr {$xc - 2.0 * $grid}]
            column_jog [expr {[lindex $columns 0] - 0.05}] $ymid $g
            pin $source $g $ymid
        }
        pin $gate $xc [gate_stack $row $geo $xc]
        set g [expr {$xc + 2.0 * $grid}]
        column_jog [expr {[lindex $columns 1] + 0.05}] $ymid $g
        pin $drain $g $ymid
        set last_grid($row) $g
        set cursor($row) [expr {$xc + $hw + $ring_gap}]
        return
    }

    # Bar several fingers
    set x [expr {$cursor($row)}]
    for {set attempt 0} {$attempt < 40} {incr attempt} {
        set saved $last_grid($row)
        set geo [mos_geometry $row $w $l $nf [expr {$x + $hw}] 0.0]
        set columns [dict get $geo columns]
        set fingers [dict get $geo fingers]
        set ranges [list [lindex $columns 0] [lindex $columns end] [lindex $columns 0] [lindex $columns end] \
                        [lindex $fingers 0] [lindex $fingers end]]
        if {$on_rail} {
            set ranges [lrange $ranges 2 end]
        }
        set ok 1
        set grids {}
        foreach {left right} $ranges {
            set g [take_grid $row $left $right]
            if {$g eq ""} {
                set ok 0
                break
            }
            lappend grids $g
        }
        if {$ok} {
            break
        }
        set last_grid($row) $saved
        set x [expr {$x + $grid}]
    }
    if {!$ok} {
        error "no grid points for $name"
    }
    set c [place $name [device_type $row] [device_params $row $w $l $nf] $x [device_y $row $hh]]
    set geo [mos_geometry $row $w $l $nf [lindex $c 0] [lindex $c 1]]
    set columns [dict get $geo columns]
    set fingers [dict get $geo fingers]
    set half [dict get $geo pad_half]
    rect metal1 [expr {[lindex $fingers 0] - $half}] [dict get $geo pad_bottom] \
        [expr {[lindex $fingers end] + $half}] [dict get $geo pad_top]
    set bar_low [expr {[dict get $geo bottom] + 0.35}]
    set bar_high [expr {[dict get $geo top] - 0.35}]
    if {$row eq "n"} {
        set source_y $bar_low
        set drain_y $bar_high
    } else {
        set source_y $bar_high
        set drain_y $bar_low
    }
    set index 0
    if {!$on_rail} {
        set g [lindex $grids $index]
        incr index
        set xs {}
        foreach {xcol _} $columns {
            lappend xs $xcol
            via1 $xcol $source_y
        }
        rect metal2 [expr {min([lindex $xs 0], $g) - 0.145}] [expr {$source_y - 0.2}] \
            [expr {max([lindex $xs end], $g) + 0.145}] [expr {$source_y + 0.2}]
        via2 $g $source_y
        pin $source $g $source_y
    } else {
        foreach {xcol _} $columns {
            rail_strap $row $geo $xcol
        }
    }
    set g [lindex $grids $index]
    incr index
    set xs {}
    foreach {_ xcol} $columns {
        if {$xcol ne ""} {
            lappend xs $xcol
            via1 $xcol $drain_y
        }
    }
    rect metal2 [expr {min([lindex $xs 0], $g) - 0.145}] [expr {$drain_y - 0.2}] \
        [expr {max([lindex $xs end], $g) + 0.145}] [expr {$drain_y + 0.2}]
    via2 $g $drain_y
    pin $drain $g $drain_y
    set g [lindex $grids $index]
    pin $gate $g [gate_stack $row $geo $g]
    set cursor($row) [expr {$x + 2.0 * $hw + $ring_gap}]
}

# Interdigitate an NMOS pair on a common source
proc pair {name w l pattern drain_a gate_a drain_b gate_b tail} {
    global cursor grid ring_gap last_grid
    set nf [llength $pattern]
    set hw [expr {$nf * ($l + 0.29) / 2.0 + 0.57}]
    set hh [mos_half_height n $w]
    set x $cursor(n)
    set c [place $name [device_type n] [device_params n $w $l $nf] $x [device_y n $hh]]
    set geo [mos_geometry n $w $l $nf [lindex $c 0] [lindex $c 1]]
    set columns [dict get $geo columns]
    set fingers [dict get $geo fingers]
    set half [dict get $geo pad_half]
    set pad_bottom [dict get $geo pad_bottom]
    set pad_top [dict get $geo pad_top]
    set bottom [dict get $geo bottom]
    set top [dict get $geo top]

    # Tie dummy gates to the tail
    foreach {finger column} [list 0 0 [expr {$nf - 1}] $nf] {
        set xcol [lindex $columns $column]
        set xf [lindex $fingers $finger]
        if {$xf > $xcol} {
            rect metal1 [expr {$xcol - 0.115}] [expr {$top - 0.2}] [expr {$xf - $half + 0.1}] $pad_top
        } else {
            rect metal1 [expr {$xf + $half - 0.1}] [expr {$top - 0.2}] [expr {$xcol + 0.115}] $pad_top
        }
    }

    # Name the inner columns
    set column_nets {}
    for {set i 0} {$i <= $nf} {incr i} {
        if {$i % 2 == 1 || $i == 0 || $i == $nf} {
            lappend column_nets tail
        } else {
            lappend column_nets [lindex $pattern [expr {$i - 1}]]
        }
    }

    # Join neighbouring gates
    set groups {}
    set start 1
    for {set j 2} {$j <= $nf - 1} {incr j} {
        if {$j == $nf - 1 || [lindex $pattern $j] ne [lindex $pattern $start]} {
            lappend groups [list [lindex $pattern $start] $start [expr {$j - 1}]]
            set start $j
        }
    }
    foreach group $groups {
        lassign $group side first last
        rect metal1 [expr {[lindex $fingers $first] - $half}] $pad_bottom \
            [expr {[lindex $fingers $last] + $half}] $pad_top
    }

    # Take grid points
    set left [lindex $columns 0]
    set right [lindex $columns end]
    set g_tail [take_grid n $left $right]
    set g_drain_a [take_grid n $left $right]
    set b_group [lsearch -inline -index 0 $groups B]
    set b_left [expr {[lindex $fingers [lindex $b_group 1]] - $half + 0.2}]
    set b_right [expr {[lindex $fingers [lindex $b_group 2]] + $half - 0.2}]
    set g_gate_b [take_grid n $b_left $b_right]
    set g_drain_b [take_grid n $left $right]
    set g_gate_a [take_grid n $left $right]
    foreach g [list $g_tail $g_drain_a $g_gate_b $g_drain_b $g_gate_a] {
        if {$g eq ""} {
            error "no grid points for $name"
        }
    }

    # Bar tail and drains
    set levels [list tail [expr {$bottom + 0.35}] A [expr {($bottom + $top) / 2.0}] B [expr {$top - 0.35}]]
    foreach {side grid_x net} [list tail $g_tail $tail A $g_drain_a $drain_a B $g_drain_b $drain_b] {
        set y [dict get $levels $side]
        set xs {}
        foreach xcol $columns column_net $column_nets {
            if {$column_net eq $side} {
                via1 $xcol $y
                lappend xs $xcol
            }
        }
        rect metal2 [expr {min([lindex $xs 0], $grid_x) - 0.145}] [expr {$y - 0.2}] \
            [expr {max([lindex $xs end], $grid_x) + 0.145}] [expr {$y + 0.2}]
        via2 $grid_x $y
        pin $net $grid_x $y
    }

    # Lift gate A over gate B
    pin $gate_b $g_gate_b [gate_stack n $geo $g_gate_b]
    set high [expr {$pad_top + 0.9}]
    set xs {}
    foreach group $groups {
        lassign $group side first last
        if {$side eq "A"} {
            set xg [expr {([lindex $fingers $first] + [lindex $fingers $last]) / 2.0}]
            set y [expr {$pad_bottom + 0.13}]
            via1 $xg $y
            rect metal2 [expr {$xg - 0.13}] $y [expr {$xg + 0.13}] $high
            lappend xs $xg
        }
    }
    lappend xs $g_gate_a
    set xs [lsort -real $xs]
    rect metal2 [expr {[lindex $xs 0] - 0.145}] [expr {$high - 0.2}] [expr {[lindex $xs end] + 0.145}] [expr {$high + 0.2}]
    via2 $g_gate_a $high
    pin $gate_a $g_gate_a $high
    set cursor(n) [expr {$x + 2.0 * $hw + $ring_gap}]
}

# Place a single resistor
proc resistor {name l top_net bottom_net hanging} {
    global cursor hang_top ring_gap
    set hw 0.74
    set hh [expr {$l / 2.0 + 2.645}]
    set y [expr {$hanging ? $hang_top - 2.0 * $hh : 0.0}]
    set params [list w 0.35 l $l nx 1 guard 1 viagb 100]
    set c [place $name sky130::sky130_fd_pr__res_high_po_0p35 $params $cursor(n) $y]
    lassign $c cx cy
    set top_pad [expr {$cy + $l / 2.0 + 1.0}]
    set bottom_pad [expr {$cy - $l / 2.0 - 1.0}]
    set g_bottom [take_grid n [expr {$cx - 1.5}] [expr {$cx + 3.0}]]
    set g_top [take_grid n [expr {$cx - 1.5}] [expr {$cx + 4.5}]]
    column_jog $cx $bottom_pad $g_bottom
    pin $bottom_net $g_bottom $bottom_pad
    column_jog $cx $top_pad $g_top
    pin $top_net $g_top $top_pad
    if {$hanging} {
        rect metal1 [expr {$cx - $hw - 0.115}] [expr {$cy - $hh}] [expr {$cx - $hw + 0.115}] 0.2
    }
    set cursor(n) [expr {max($cx + $hw, $g_top + 0.3) + $ring_gap}]
}

# Place the divider and ladder array
proc resistor_array {name l units} {
    global cursor hang_top ring_gap
    set nx [llength $units]
    set pitch 0.83
    set hw [expr {($nx - 1) * $pitch / 2.0 + 0.74}]
    set hh [expr {$l / 2.0 + 2.645}]
    set params [list w 0.35 l $l nx $nx guard 1 viagt 100 viagb 100]
    set c [place $name sky130::sky130_fd_pr__res_high_po_0p35 $params $cursor(n) [expr {$hang_top - 2.0 * $hh}]]
    lassign $c cx cy
    set top_end [expr {$cy + $l / 2.0 + 2.05}]
    set bottom_end [expr {$cy - $l / 2.0 - 2.05}]

    # Strap neighbours and vss ends
    set previous {}
    set i 0
    foreach unit $units {
        lassign $unit label top_net bottom_net
        set x [expr {$cx + ($i - ($nx - 1) / 2.0) * $pitch}]
        if {$i > 0} {
            set xp [expr {$x - $pitch}]
            if {[lindex $previous 1] eq $top_net} {
                rect metal1 [expr {$xp - 0.125}] [expr {$top_end - 0.3}] [expr {$x + 0.125}] $top_end
            }
            if {[lindex $previous 2] eq $bottom_net} {
                rect metal1 [expr {$xp - 0.125}] $bottom_end [expr {$x + 0.125}] [expr {$bottom_end + 0.3}]
            }
        }
        if {$top_net eq "vss"} {
            rect metal1 [expr {$x - 0.125}] [expr {$top_end - 0.3}] [expr {$x + 0.125}] [expr {$cy + $hh}]
        }
        if {$bottom_net eq "vss"} {
            rect metal1 [expr {$x - 0.125}] [expr {$cy - $hh}] [expr {$x + 0.125}] [expr {$bottom_end + 0.3}]
        }
        set unit_x($label) $x
        set previous $unit
        incr i
    }
    rect metal1 [expr {$cx - $hw - 0.115}] [expr {$cy - $hh}] [expr {$cx - $hw + 0.115}] 0.2
    set cursor(n) [expr {$cx + $hw + $ring_gap}]
    return [list [array get unit_x] $top_end $bottom_end]
}

# Start both rows
set stubs {}
set cursor(n) 0.0
set cursor(p) 0.0
set last_grid(n) -100.0
set last_grid(p) -100.0

# Draw the PMOS row, starting with the vdd track's tap
set vdd_tap [take_grid p 0.7 0.7]
pin vdd $vdd_tap $main_rail
via1 $vdd_tap $main_rail
via2 $vdd_tap $main_rail
set cursor(p) [expr {$vdd_tap + 0.5}]
mos p xcsp 2 0.15 1 cstep en vdd
mos p xpcoff 1 0.15 1 pctrl en vdd
mos p xam1 4 1 1 amir amir vdd
mos p xam2 4 1 1 pctrl amir vdd
mos p xbsw 2 0.15 1 btop enb vdd
mos p xenp 1 0.15 1 enb en vdd
mos p xhm1 8 4 2 hmir hmir vdd
mos p xhm2 8 4 2 h1o hmir vdd
mos p xhs 2 1 2 hi_raw h1o vdd
mos p xhoff 1 0.15 1 hi_raw en vdd
mos p xlm1 8 4 2 lmir lmir vdd
mos p xlm2 8 4 2 l1o lmir vdd
mos p xls 2 1 2 lo_raw l1o vdd
mos p xloff 1 0.15 1 lo_raw en vdd
set pmos_right $cursor(p)

# Draw the NMOS row
set cursor(n) 0.4
mos n xcsn 4 0.15 1 cstep en vss
pair xa 2 0.5 {dummy A A B B B B A A dummy} amir vcms pctrl vref_cm atail
mos n xat 2 1 8 atail nb vss
resistor xrc 3 pctrl ccomp 0
resistor xrb 49.2 btop nb 1

# Order the units so that each chain strap joins neighbours
set units {{dummy_left vss vss} {xrwp vcmw txp} {xrsp vcms txp} {xrsn vcms txn} {xrwn vcmw txn}}
set previous vcmw
for {set k 1} {$k <= 10} {incr k} {
    set next [expr {$k == 10 ? "vss" : "wl$k"}]
    lappend units [expr {$k % 2 ? [list xrwl$k $previous $next] : [list xrwl$k $next $previous]}]
    set previous $next
}
lappend units {xrr1 vref_cm rr1} {xrr2 vref_lo rr1}
set previous vref_lo
for {set k 1} {$k <= 19} {incr k} {
    set next [expr {$k == 19 ? "vss" : "rl$k"}]
    lappend units [expr {$k % 2 ? [list xrrl$k $previous $next] : [list xrrl$k $next $previous]}]
    set previous $next
}
lappend units {dummy_right vss vss}
lassign [resistor_array xrdiv 19.1 $units] unit_positions array_top array_bottom
array set unit_x $unit_positions

# Tap the array
# Each tap takes its own height on the pads so that the jogs never meet.
set level 0
foreach {label net} {xrwp vcmw xrsp vcms xrwn vcmw xrr1 vref_cm xrr2 vref_lo} {
    set x $unit_x($label)
    set y [expr {$array_top - 0.55 - 0.55 * ($level % 3)}]
    set g [take_grid n [expr {$x - 1.4}] [expr {$x + 1.4}]]
    if {$g eq ""} {
        error "no grid point for $label"
    }
    column_jog $x $y $g
    pin $net $g $y
    incr level
}
# Strap and label txp and txn
rect metal1 [expr {$unit_x(xrwp) - 0.125}] $array_bottom [expr {$unit_x(xrsp) + 0.125}] [expr {$array_bottom + 0.3}]
rect metal1 [expr {$unit_x(xrsn) - 0.125}] $array_bottom [expr {$unit_x(xrwn) + 0.125}] [expr {$array_bottom + 0.3}]
set txp_label [list [expr {$unit_x(xrwp) + 0.2}] $array_bottom [expr {$unit_x(xrsp) - 0.2}] [expr {$array_bottom + 0.3}]]
set txn_label [list [expr {$unit_x(xrsn) + 0.2}] $array_bottom [expr {$unit_x(xrwn) - 0.2}] [expr {$array_bottom + 0.3}]]

# Draw bias and comparators
mos n xnb 2 1 4 nb nb vss
mos n xnboff 0.5 0.15 1 nb enb vss
mos n xenn 0.5 0.15 1 enb en vss
mos n xht 2 1 2 htail nb vss
pair xh 8 2 {dummy A A B B B B A A dummy} hmir vref_cm h1o vcmw htail
mos n xhk 2 1 1 hi_raw nb vss
mos n xlt 2 1 2 ltail nb vss
pair xl 8 2 {dummy A A B B B B A A dummy} lmir vcmw l1o vref_lo ltail
mos n xlk 2 1 1 lo_raw nb vss

# Draw the logic
set logic_x [expr {max($cursor(n), $cursor(p)) + 1.5}]
set cursor(n) $logic_x
set cursor(p) $logic_x
set pmos_rail $logic_rail
mos p xhip 1 0.15 1 hi_ok hi_raw vdd
mos p xlop 1 0.15 1 lo_ok lo_raw vdd
mos p xbp1 1 0.15 1 cm_bad hi_ok vdd
mos p xbp2 1 0.15 1 cm_bad lo_ok vdd
mos p xm1p 1 0.15 1 cm_bad clki m1
mos p xm4p 1 0.15 1 m3 clkb m1
mos p xm2p 1 0.15 1 m2 m1 vdd
mos p xm3p 1 0.15 1 m3 m2 vdd
mos p xc1p 1 0.15 1 clkb cmp_clk vdd
mos p xc2p 1 0.15 1 clki clkb vdd
mos p xs1p 1 0.15 1 m2 clkb s1
mos p xs4p 1 0.15 1 s3 clki s1
mos p xs2p 1 0.15 1 s2 s1 vdd
mos p xs3p 1 0.15 1 s3 s2 vdd
mos p xop 1 0.15 1 cm_ok s2 vdd
mos n xhin 0.5 0.15 1 hi_ok hi_raw vss
mos n xlon 0.5 0.15 1 lo_ok lo_raw vss
mos n xbn2 1 0.15 1 bmid lo_ok vss
mos n xbn1 1 0.15 1 cm_bad hi_ok bmid
mos n xm1n 0.5 0.15 1 cm_bad clkb m1
mos n xm4n 0.5 0.15 1 m3 clki m1
mos n xm2n 0.5 0.15 1 m2 m1 vss
mos n xm3n 0.5 0.15 1 m3 m2 vss
mos n xc1n 0.5 0.15 1 clkb cmp_clk vss
mos n xc2n 0.5 0.15 1 clki clkb vss
mos n xs1n 0.5 0.15 1 m2 clki s1
mos n xs4n 0.5 0.15 1 s3 clkb s1
mos n xs2n 0.5 0.15 1 s2 s1 vss
mos n xs3n 0.5 0.15 1 s3 s2 vss
mos n xon 0.5 0.15 1 cm_ok s2 vss
set logic_right [expr {max($cursor(n), $cursor(p))}]

# Draw stubs
foreach stub $stubs {
    lassign $stub net x y
    set yt $track_y($net)
    rect metal3 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $yt
    via2 $x $yt
    lappend track_x($net) $x
}

# Place the compensation capacitor
# All top plates are ccomp. The bottom plates of the upper row and of the lower
# left unit go to vdd, those of the other two lower units to cstep.
set mim_plate 16.93
set mim_plate_y 16.2
set mim_pitch [expr {2.0 * $mim_plate + 2.6}]
set mim_row_pitch [expr {2.0 * $mim_plate_y + 2.6}]
set ccomp_x -2.0
set mim_right [expr {$ccomp_x - 1.6}]
set mim_row_y [list [expr {$track_y(ccomp) - $mim_row_pitch / 2.0}] [expr {$track_y(ccomp) + $mim_row_pitch / 2.0}]]
set mim_col_x {}
for {set k 2} {$k >= 0} {incr k -1} {
    lappend mim_col_x [expr {$mim_right - $mim_plate - $k * $mim_pitch}]
}
set mim_params {w 32 l 32 wmax 0 lmax 0}
foreach row {0 1} {
    foreach col {0 1 2} {
        set mx [lindex $mim_col_x $col]
        set my [lindex $mim_row_y $row]
        place xcc_${row}_$col sky130::sky130_fd_pr__cap_mim_m3_1 $mim_params \
            [expr {$mx - $mim_plate}] [expr {$my - $mim_plate_y}]
    }
}

# Join the bottom plates on met3
foreach row {0 1} {
    set my [lindex $mim_row_y $row]
    foreach col {0 1} {
        if {$row == 0 && $col == 0} {
            continue
        }
        set xa [expr {[lindex $mim_col_x $col] + $mim_plate - 0.5}]
        set xb [expr {[lindex $mim_col_x [expr {$col + 1}]] - $mim_plate + 0.5}]
        rect metal3 $xa [expr {$my - 1.0}] $xb [expr {$my + 1.0}]
    }
}
set mx [lindex $mim_col_x 0]
rect metal3 [expr {$mx - 1.0}] [expr {[lindex $mim_row_y 0] + $mim_plate_y - 0.5}] \
    [expr {$mx + 1.0}] [expr {[lindex $mim_row_y 1] - $mim_plate_y + 0.5}]

# Join the top plates on met4
set yc $track_y(ccomp)
rect metal4 [expr {[lindex $mim_col_x 0] - 10.0}] [expr {$yc - 0.4}] [expr {$ccomp_x + 0.2}] [expr {$yc + 0.4}]
foreach mx $mim_col_x {
    rect metal4 [expr {$mx - 1.0}] [expr {$yc - 2.6}] [expr {$mx + 1.0}] [expr {$yc + 2.6}]
}
via3 $ccomp_x $yc
via2 $ccomp_x $yc
rect metal3 [expr {$ccomp_x - 0.3}] [expr {$yc - 0.3}] [expr {$ccomp_x + 0.3}] [expr {$yc + 0.3}]
lappend track_x(ccomp) $ccomp_x

# Contact the bottom plates
# Via2 must keep off the capm, so the contacts sit in the plate's edge strip.
set plate_x [expr {[lindex $mim_col_x 2] + 15.9}]
via2 $plate_x $track_y(vdd)
lappend track_x(vdd) $plate_x
via2 $plate_x $track_y(cstep)
lappend track_x(cstep) $plate_x

# Draw tracks
foreach net $nets {
    set xs [lsort -real $track_x($net)]
    set yt $track_y($net)
    rect metal2 [expr {[lindex $xs 0] - 0.3}] [expr {$yt - 0.15}] [expr {[lindex $xs end] + 0.3}] [expr {$yt + 0.15}]
}

# Draw rails
# The 0.4 um met1 rails carry at most 0.1 mA at 125 C, or 0.25 mA/um, a tenth
# of the kit's 2.8 mA/um average limit at 90 C.
rect metal1 -0.3 -0.2 $logic_right 0.2
rect metal1 [expr {$vdd_tap - 0.3}] [expr {$main_rail - 0.2}] $logic_x [expr {$main_rail + 0.2}]
rect metal1 [expr {$logic_x - 0.4}] [expr {$logic_rail - 0.2}] $logic_right [expr {$logic_rail + 0.2}]
rect metal1 [expr {$logic_x - 0.4}] [expr {$logic_rail - 0.2}] $logic_x [expr {$main_rail + 0.2}]

# Cover each PMOS row with one n-well
rect nwell [expr {$vdd_tap - 0.3}] [expr {$channel_top + 1.0}] [expr {$pmos_right - $ring_gap + 0.3}] [expr {$main_rail + 0.3}]
rect nwell $logic_x [expr {$track_y(cm_ok) + 1.0}] [expr {$logic_right - $ring_gap + 0.3}] [expr {$logic_rail + 0.3}]

# Label ports and probed nets
proc mark {name layer x1 y1 x2 y2} {
    box [q $x1] [q $y1] [q $x2] [q $y2]
    label $name c $layer
}
foreach net {en cmp_clk vref_cm pctrl cm_ok cm_bad vcms vcmw} {
    set xs [lsort -real $track_x($net)]
    set yt $track_y($net)
    mark $net metal2 [lindex $xs 0] [expr {$yt - 0.1}] [expr {[lindex $xs 0] + 0.2}] [expr {$yt + 0.1}]
}
mark vss metal1 0.0 -0.1 0.2 0.1
mark vdd metal1 [expr {$vdd_tap + 0.3}] [expr {$main_rail - 0.1}] [expr {$vdd_tap + 0.5}] [expr {$main_rail + 0.1}]
mark txp metal1 {*}$txp_label
mark txn metal1 {*}$txn_label

select clear
file mkdir build/gds
gds write build/gds/cmfb.gds
quit -noprompt
