# Output stage layout

drc off
load output_stage
units microns
snap internal
file mkdir build/gds

# set the tail unit counts
set gm1_ntail 27
set gm1_ptail_fixed 22
set gm1_ptail_ctrl 8
set gm2_ntail 17
set gm2_ptail 17

# set the added units of the tap segments, A on tap0 and B on tap1
set gm1_tail_a 2
set gm1_tail_b 3
set gm2_tail_a 1
set gm2_tail_b 2

# The kit allows 2.8 mA/um on met1 and met2 and 6.8 mA/um on met3 at 90 C.
# Every strap that carries tail or output current is held to 1 mA/um at 125 C to leave margin for the higher temperature.

set tracks [dict create]
set cap_tabs [dict create]
set vias {}
set right_edge 0

proc on_grid {v} {
    return [format %.3f [expr {round($v * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    set xa [expr {min($x1, $x2)}]
    set xb [expr {max($x1, $x2)}]
    set ya [expr {min($y1, $y2)}]
    set yb [expr {max($y1, $y2)}]
    box values [on_grid $xa]um [on_grid $ya]um [on_grid $xb]um [on_grid $yb]um
    paint $layer
}

# Contacts are painted last so that no wire paints over them.
proc via {type x1 y1 x2 y2} {
    global vias
    lappend vias [list $type $x1 $y1 $x2 $y2]
}

proc note_right {x} {
    global right_edge
    if {$x > $right_edge} {set right_edge $x}
}

# stack tracks from an edge, giving {net ylo yhi} rows and the far edge
# A spec is {net width} or {net width space}, the space added to the usual 0.5 um above the track.
proc stack_tracks {specs y direction} {
    set rows {}
    foreach spec $specs {
        lassign $spec net width space
        if {$space eq ""} {set space 0}
        if {$direction eq "down"} {
            set y [expr {$y - $space}]
            lappend rows [list $net [expr {$y - $width}] $y]
            set y [expr {$y - $width - 0.5}]
        } else {
            lappend rows [list $net $y [expr {$y + $width}]]
            set y [expr {$y + $width + 0.5 + $space}]
        }
    }
    return [list $rows $y]
}

proc add_tracks {rows} {
    global tracks
    foreach row $rows {
        lassign $row net ylo yhi
        dict lappend tracks $net [list $ylo $yhi]
    }
}

proc find_track {rows net} {
    foreach row $rows {
        if {[lindex $row 0] eq $net} {return $row}
    }
    error "no track for $net"
}

# drop a terminal on met1 to its track
proc drop_to {rows net x width ytop} {
    lassign [find_track $rows $net] name ylo yhi
    rect metal1 [expr {$x - $width / 2.0}] $ylo [expr {$x + $width / 2.0}] $ytop
    via via1 [expr {$x - 0.13}] [expr {$ylo + 0.1}] [expr {$x + 0.13}] [expr {$yhi - 0.1}]
}

# raise a terminal on met1 to its track
proc rise_to {rows net x width ybottom} {
    lassign [find_track $rows $net] name ylo yhi
    rect metal1 [expr {$x - $width / 2.0}] $ybottom [expr {$x + $width / 2.0}] $yhi
    via via1 [expr {$x - 0.13}] [expr {$ylo + 0.1}] [expr {$x + 0.13}] [expr {$yhi - 0.1}]
}

# draw a tap ring on li
proc ring {kind x1 y1 x2 y2} {
    if {$kind eq "p"} {
        set diff psd
        set cont psc
    } else {
        set diff nsd
        set cont nsc
    }
    foreach side [list \
            [list [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x2 + 0.085}] [expr {$y1 + 0.085}] h] \
            [list [expr {$x1 - 0.085}] [expr {$y2 - 0.085}] [expr {$x2 + 0.085}] [expr {$y2 + 0.085}] h] \
            [list [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x1 + 0.085}] [expr {$y2 + 0.085}] v] \
            [list [expr {$x2 - 0.085}] [expr {$y1 - 0.085}] [expr {$x2 + 0.085}] [expr {$y2 + 0.085}] v]] {
        lassign $side a b c d dir
        rect li $a $b $c $d
        if {$dir eq "h"} {
            rect $cont [expr {$a + 0.3}] $b [expr {$c - 0.3}] $d
        } else {
            rect $cont $a [expr {$b + 0.3}] $c [expr {$d - 0.3}]
        }
        rect $diff $a $b $c $d
    }
}

# tie a ring to its track at the right-hand side
proc ring_tie {rows net x y1 y2} {
    via mcon [expr {$x - 0.085}] [expr {$y1 + 0.4}] [expr {$x + 0.085}] [expr {$y2 - 0.4}]
    rect metal1 [expr {$x - 0.115}] [expr {$y1 + 0.34}] [expr {$x + 0.115}] [expr {$y2 - 0.34}]
    drop_to $rows $net [expr {$x + 0.5}] 0.3 [expr {$y1 + 0.6}]
    rect metal1 [expr {$x - 0.115}] [expr {$y1 + 0.34}] [expr {$x + 0.65}] [expr {$y1 + 0.7}]
}

# interleave unit kinds symmetrically, the last kind at the centre
proc interleave {counts} {
    set half {}
    set centre {}
    set spread {}
    set total 0
    foreach pair [lrange $counts 0 end-1] {
        lassign $pair type n
        lappend spread [list $type [expr {$n / 2}]]
        incr total [expr {$n / 2}]
        if {$n % 2} {lappend centre $type}
    }
    set placed [dict create]
    foreach pair $spread {dict set placed [lindex $pair 0] 0}
    for {set i 1} {$i <= $total} {incr i} {
        set best ""
        set lag -1e9
        foreach pair $spread {
            lassign $pair type n
            set want [expr {double($n) * $i / $total - [dict get $placed $type]}]
            if {$want > $lag} {
                set lag $want
                set best $type
            }
        }
        lappend half $best
        dict incr placed $best
    }
    # Lay out the centre so that alternate units of the last kind fall in alternate rows.
    lassign [lindex $counts end] type n
    set inner {}
    for {set i 0} {$i < $n} {incr i} {lappend inner $type}
    if {[llength $centre] % 2 == 0} {
        set centre [concat [lrange $inner 0 [expr {$n / 2 - 1}]] $centre [lrange $inner [expr {$n / 2}] end]]
    } else {
        set centre [concat $centre $inner]
    }
    return [concat $half $centre [lreverse $half]]
}

# give a switch finger its drain and source, mirrored in every other unit
# Neighbouring units then face each other with the same net, output to output and tail to tail.
proc flip {i drain source} {
    if {$i % 2} {return [list $source $drain]}
    return [list $drain $source]
}

# order two matched halves A B B A
proc pair_order {n} {
    set order {}
    for {set i 0} {$i < $n} {incr i} {
        if {$i % 2} {lappend order B A} else {lappend order A B}
    }
    return $order
}

# measure rows before drawing them
proc mos_row_width {kind units} {
    set well [expr {$kind eq "pfet" ? 0.18 : 0}]
    set gap [expr {$kind eq "pfet" ? 0.1 : 0.4}]
    set width 1.8
    foreach unit $units {
        lassign $unit name w l nf
        set width [expr {$width + $nf * ($l + 0.29) + 0.29 + 2 * $well + $gap}]
    }
    return [expr {$width - $gap + 1.0}]
}

proc res_row_width {units} {
    set width 1.5
    foreach unit $units {
        set width [expr {$width + ([lindex $unit 1] eq "5p73" ? 5.73 : 0.35) + 1.5}]
    }
    return [expr {$width + 1.0}]
}

# set a row against the widest row so far
proc flush_right {width} {
    global right_edge
    return [expr {max(0.0, $right_edge - $width)}]
}

# draw a row of transistors, gate tracks above and source and drain tracks below
# With all_gates set, every gate track is kept, so that rows side by side share their track heights.
# With all_sd set, every source and drain track is kept as well, and band sets the least height from
# the ring's top to its bottom, so that a PMOS and an NMOS row side by side share every track.
# A unit is {name w l nf gate drain source}. Gates are contacted on top only, which leaves the space below free for the source and drain tracks.
proc mos_row {kind units gate_specs sd_specs ring_net x0 ytop {to_spines 1} {all_gates 0} {all_sd 0} {band 0}} {
    global row_gate row_sd row_right row_band
    if {$kind eq "pfet"} {
        set below 0.31
        set padlo 0.205
        set padhi 0.435
        set well 0.18
        set gap 0.1
    } else {
        set below 0.13
        set padlo 0.16
        set padhi 0.39
        set well 0
        set gap 0.4
    }

    # keep the tracks this row uses
    set gate_nets {}
    set sd_nets [list $ring_net]
    foreach unit $units {
        lappend gate_nets [lindex $unit 4]
        lappend sd_nets [lindex $unit 5] [lindex $unit 6]
    }
    set used_gate {}
    foreach spec $gate_specs {
        if {$all_gates || [lindex $spec 0] in $gate_nets} {lappend used_gate $spec}
    }
    set used_sd {}
    foreach spec $sd_specs {
        if {$all_sd || [lindex $spec 0] in $sd_nets} {lappend used_sd $spec}
    }
    set gate_specs $used_gate
    set sd_specs $used_sd

    # stack the row from the top
    set maxw 0
    foreach unit $units {
        set w [lindex $unit 1]
        if {$w > $maxw} {set maxw $w}
    }
    set gate_height 0
    foreach spec $gate_specs {set gate_height [expr {$gate_height + [lindex $spec 1] + 0.5 + max(0, [lindex [concat $spec 0] 2])}]}
    set gate_bottom [expr {$ytop - $gate_height}]
    lassign [stack_tracks [lreverse $gate_specs] $gate_bottom up] gate_rows
    set ring_top [expr {$gate_bottom - 0.8}]
    set ybot [expr {$ring_top - 0.8 - $padhi - $maxw}]
    set row_band [expr {max($band, $padhi + $maxw + $below)}]
    set ring_bottom [expr {$ring_top - 0.8 - $row_band - 0.8}]
    lassign [stack_tracks $sd_specs [expr {$ring_bottom - 1.0}] down] sd_rows next_top

    # place the units
    set x [expr {$x0 + 0.9}]
    foreach unit $units {
        lassign $unit name w l nf gate drain source
        set pitch [expr {$l + 0.29}]
        set half [expr {$nf * $pitch / 2.0 + 0.145 + $well}]
        set cx [expr {$x + $half}]
        box [on_grid [expr {$cx - $half}]] [on_grid [expr {$ybot - $below}]] [on_grid [expr {$cx - $half}]] [on_grid [expr {$ybot - $below}]]
        magic::gencell sky130::sky130_fd_pr__${kind}_01v8 $name w $w l $l nf $nf m 1 guard 0 topc 1 botc 0
        select cell $name
        lassign [box values] bx1 by1 bx2 by2
        if {abs($bx1 - ($cx - $half)) > 0.01 || abs($by1 - ($ybot - $below)) > 0.01} {
            error "$name placed at $bx1 $by1, expected [expr {$cx - $half}] [expr {$ybot - $below}]"
        }
        select clear

        # take sources and drains down and gates up
        for {set k 0} {$k <= $nf} {incr k} {
            set column_x [expr {$cx + ($k - $nf / 2.0) * $pitch}]
            set net [expr {$k % 2 ? $source : $drain}]
            drop_to $sd_rows $net $column_x 0.23 [expr {$ybot + 0.3}]
        }
        set pad_width [expr {max(0.29, $l - 0.04)}]
        for {set j 0} {$j < $nf} {incr j} {
            set gate_x [expr {$cx + ($j - ($nf - 1) / 2.0) * $pitch}]
            rise_to $gate_rows $gate $gate_x $pad_width [expr {$ybot + $w + $padlo}]
        }
        set x [expr {$cx + $half + $gap}]
    }

    # ring the row and tie the ring
    set ring_right [expr {$x - $gap + 0.9}]
    ring [expr {$kind eq "pfet" ? "n" : "p"}] $x0 $ring_bottom $ring_right $ring_top
    if {$kind eq "pfet"} {
        rect nwell [expr {$x0 - 0.4}] [expr {$ring_bottom - 0.4}] [expr {$ring_right + 0.4}] [expr {$ring_top + 0.4}]
    }
    ring_tie $sd_rows $ring_net $ring_right $ring_bottom $ring_top
    note_right [expr {$ring_right + 1.0}]

    puts "output_stage: [llength $units] transistors in the row at y [on_grid $ytop]"
    set row_gate $gate_rows
    set row_sd $sd_rows
    set row_right [expr {$ring_right + 1.0}]
    if {$to_spines} {
        add_tracks $gate_rows
        add_tracks $sd_rows
    }
    return $next_top
}

# find how far a track's contacts reach
proc track_reach {tlo thi} {
    global vias
    set xmin 1e9
    set xmax -1e9
    foreach v $vias {
        lassign $v type x1 y1 x2 y2
        if {$y1 >= $tlo && $y2 <= $thi} {
            set xmin [expr {min($xmin, $x1)}]
            set xmax [expr {max($xmax, $x2)}]
        }
    }
    return [list [expr {$xmin - 0.2}] [expr {$xmax + 0.2}]]
}

# strap a lower row's track to the upper row's on met3
proc join_rows {upper lower net width x} {
    lassign [find_track $upper $net] name alo ahi
    lassign [find_track $lower $net] name blo bhi
    lassign [track_reach $blo $bhi] reach_lo reach_hi
    rect metal2 $reach_lo $blo [expr {$x + $width}] $bhi
    rect metal3 $x $blo [expr {$x + $width}] $ahi
    via via2 [expr {$x + 0.1}] [expr {$blo + 0.1}] [expr {$x + $width - 0.1}] [expr {$bhi - 0.1}]
    via via2 [expr {$x + 0.1}] [expr {$alo + 0.1}] [expr {$x + $width - 0.1}] [expr {$ahi - 0.1}]
    return [expr {$x + $width + 0.8}]
}

# draw poly resistors standing in a row, one end up to its track and the other down
# A resistor is {name type l top bottom}.
proc res_row {units gate_specs sd_specs x0 ytop} {
    set gate_height 0
    foreach spec $gate_specs {set gate_height [expr {$gate_height + [lindex $spec 1] + 0.5 + max(0, [lindex [concat $spec 0] 2])}]}
    set gate_bottom [expr {$ytop - $gate_height}]
    lassign [stack_tracks [lreverse $gate_specs] $gate_bottom up] gate_rows
    set ring_top [expr {$gate_bottom - 0.8}]
    set maxh 0
    foreach unit $units {
        set h [expr {[lindex $unit 2] + 4.32}]
        if {$h > $maxh} {set maxh $h}
    }
    set ybot [expr {$ring_top - 1.5 - $maxh}]
    set ring_bottom [expr {$ybot - 1.5}]
    lassign [stack_tracks $sd_specs [expr {$ring_bottom - 1.0}] down] sd_rows next_top

    set x [expr {$x0 + 1.5}]
    foreach unit $units {
        lassign $unit name type l top bottom
        box [on_grid $x] [on_grid $ybot] [on_grid $x] [on_grid $ybot]
        magic::gencell sky130::sky130_fd_pr__res_high_po_$type $name l $l guard 0
        select cell $name
        lassign [box values] bx1 by1 bx2 by2
        select clear
        set cx [expr {($bx1 + $bx2) / 2.0}]
        set width [expr {min(0.25, $bx2 - $bx1)}]
        if {$bx2 - $bx1 > 1} {set width 1.0}
        drop_to $sd_rows $bottom $cx $width [expr {$by1 + 0.6}]
        rise_to $gate_rows $top $cx $width [expr {$by2 - 0.6}]
        set x [expr {$bx2 + 1.5}]
    }
    set ring_right [expr {$x}]
    ring p $x0 $ring_bottom $ring_right $ring_top
    ring_tie $sd_rows vss $ring_right $ring_bottom $ring_top
    puts "output_stage: [llength $units] resistors in the row at y [on_grid $ytop]"
    note_right [expr {$ring_right + 1.0}]
    add_tracks $gate_rows
    add_tracks $sd_rows
    return $next_top
}

proc cap_row_width {units} {
    set width -1.0
    foreach unit $units {
        set width [expr {$width + [lindex $unit 1] + 1.86 + 2.0}]
    }
    return $width
}

# draw MIM capacitors in a row, both plates taken down to tracks
# A capacitor is {name w l top bottom} or {name w l top bottom ccov}.
proc cap_row {units sd_specs x0 ytop} {
    global cap_tabs
    set maxh 0
    foreach unit $units {
        set h [lindex $unit 2]
        if {$h > $maxh} {set maxh $h}
    }
    set ybot [expr {$ytop - $maxh - 0.4}]
    set plate_gap 3.0
    lassign [stack_tracks $sd_specs [expr {$ybot - $plate_gap - 0.5}] down] sd_rows next_top
    set x [expr {$x0}]
    foreach unit $units {
        lassign $unit name w l top bottom ccov
        if {$ccov eq ""} {set ccov 100}
        box [on_grid $x] [on_grid $ybot] [on_grid $x] [on_grid $ybot]
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $l ccov $ccov
        select cell $name
        lassign [box values] bx1 by1 bx2 by2
        select clear

        # take the bottom plate down on met3, or leave it for a strap drawn later
        set bx [expr {$bx1 + 1.0}]
        if {[lsearch -index 0 $sd_rows $bottom] < 0} {
            dict set cap_tabs $name [list $bx $by1]
        } else {
        lassign [find_track $sd_rows $bottom] net ylo yhi
        rect metal3 [expr {$bx - 0.5}] $ylo [expr {$bx + 0.5}] [expr {$by1 + 0.5}]
        via via2 [expr {$bx - 0.35}] [expr {$ylo + 0.1}] [expr {$bx + 0.35}] [expr {$yhi - 0.1}]
        }

        # take the top plate out on met4 and down on met3
        # The met3 of the top plate stays 1.6 um clear of the plate, beyond the capm.11 spacing.
        set tx [expr {($bx1 + $bx2) / 2.0}]
        rect metal4 [expr {$tx - 0.5}] [expr {$by1 - 2.4}] [expr {$tx + 0.5}] [expr {$by1 + 1.0}]
        via via3 [expr {$tx - 0.3}] [expr {$by1 - 2.3}] [expr {$tx + 0.3}] [expr {$by1 - 1.7}]
        lassign [find_track $sd_rows $top] net ylo yhi
        rect metal3 [expr {$tx - 0.5}] $ylo [expr {$tx + 0.5}] [expr {$by1 - 1.6}]
        via via2 [expr {$tx - 0.35}] [expr {$ylo + 0.1}] [expr {$tx + 0.35}] [expr {$yhi - 0.1}]
        set x [expr {$bx2 + 2.0}]
    }
    puts "output_stage: [llength $units] capacitors in the row at y [on_grid $ytop]"
    note_right [expr {$x + 1.0}]
    add_tracks $sd_rows
    return $next_top
}

# deal a tail array's units to two rows
# Each kind is dealt alternately, so both rows hold the same mix and see the same gradient.
proc split_rows {sequence dummy} {
    set base [lindex $dummy 0]
    set rest [lrange $dummy 1 end]
    set rows {{} {}}
    set seen [dict create]
    foreach unit $sequence {
        set type [regsub {_[0-9]+$} [lindex $unit 0] ""]
        dict incr seen $type
        lset rows [expr {[dict get $seen $type] % 2}] end+1 $unit
    }
    set result {}
    foreach row $rows side {a b} {
        lappend result [concat [list [concat ${base}_${side}1 $rest]] $row [list [concat ${base}_${side}2 $rest]]]
    }
    return $result
}

# draw the PMOS tail array, Gm1 and Gm2 units interleaved around the reference diode
set sequence {}
set count [dict create]
foreach type [interleave [list [list tp1 $gm1_ptail_fixed] [list tpc $gm1_ptail_ctrl] [list tp2 $gm2_ptail] \
        [list tp1a $gm1_tail_a] [list tp1b $gm1_tail_b] [list tp2a $gm2_tail_a] [list tp2b $gm2_tail_b] [list ref 2]]] {
    dict incr count $type
    set name xp${type}_[dict get $count $type]
    switch $type {
        ref {lappend sequence [list $name 12 0.5 2 pbias pbias vdd]}
        tpc {lappend sequence [list $name 12 0.5 2 pctrl tp1 vdd]}
        default {lappend sequence [list $name 12 0.5 2 pbias $type vdd]}
    }
}

# set the dumps of the added units at the end of the upper row, in the array's well
set dumps {
    {xdtp1a 4 0.15 1 dump_pa tp1a vss}
    {xdtp2a 2 0.15 1 dump_pa tp2a vss}
    {xdtp2b 4 0.15 1 dump_pb tp2b vss}
    {xdtp1b 6 0.15 1 dump_pb tp1b vss}
}

set y 0
# met2 at 125 C and TAP 3: vdd 5 um for 5 mA (1 mA/um), tp1 3.5 um for 2.7 mA (0.77 mA/um), tp2 2 um for 1.5 mA (0.75 mA/um),
# tp1a to tp2b 0.6 um for 0.27 mA at most (0.44 mA/um), vss 1 um for 0.71 mA at TAP 0 with every added unit dumped
set rows {}
foreach units [split_rows $sequence {xpdummy 12 0.5 2 vdd vdd vdd}] {
    if {[llength $rows] == 0} {set units [concat $units $dumps]}
    set y [mos_row pfet $units {{pbias 0.6} {pctrl 0.6} {vdd 0.6} {dump_pa 0.6} {dump_pb 0.6}} \
            {{tp1 3.5} {tp2 2.0} {tp1a 0.6} {tp1b 0.6} {tp2a 0.6} {tp2b 0.6} {pbias 0.6} {vdd 5.0} {vss 1.0}} \
            vdd 0 $y [expr {[llength $rows] == 0}]]
    lappend rows [list $row_gate $row_sd $row_right]
    set y [expr {$y - 1.5}]
}

# join the lower tail row to the upper one beside the array
# met3 at 125 C and TAP 3: vdd 3 um for 2.5 mA (0.83 mA/um), tp1 2 um for 1.4 mA (0.7 mA/um),
# tp1a to tp2b 0.6 um for 0.18 mA at most (0.3 mA/um)
lassign $rows upper lower
set x [expr {max([lindex $upper 2], [lindex $lower 2])}]
set x [join_rows [lindex $upper 0] [lindex $lower 0] pbias 0.6 $x]
set x [join_rows [lindex $upper 0] [lindex $lower 0] pctrl 0.6 $x]
set x [join_rows [lindex $upper 0] [lindex $lower 0] vdd 0.6 $x]
set x [join_rows [lindex $upper 1] [lindex $lower 1] tp1 2.0 $x]
set x [join_rows [lindex $upper 1] [lindex $lower 1] tp2 1.0 $x]
foreach net {tp1a tp1b tp2a tp2b} {
    set x [join_rows [lindex $upper 1] [lindex $lower 1] $net 0.6 $x]
}
set x [join_rows [lindex $upper 1] [lindex $lower 1] pbias 0.6 $x]
set x [join_rows [lindex $upper 1] [lindex $lower 1] vdd 3.0 $x]
note_right $x

# draw the NMOS shift return resistors
set units {
    {xrdnp 0p35 17 dlyp sinkp}
    {xrdnn 0p35 17 dlyn sinkn}
}
set y [res_row $units {{dlyp 0.6} {dlyn 0.6 1.0}} {{sinkp 0.6} {sinkn 0.6} {vss 0.6 1.0}} [flush_right [res_row_width $units]] $y]
set y [expr {$y - 1.5}]

# draw the Gm2 PMOS delay capacitors
# The Gm2 gates take the top plates, so the bottom plates load the delay nodes instead.
# A contact stripe of a tenth of the plate keeps met4 off most of the top plate, which Magic
# otherwise extracts as met4 to met3 wiring in parallel with the capacitor.
set units {
    {xcdnp 22 22 gp2p dlyp 10}
    {xcdnn 22 22 gp2n dlyn 10}
}
set y [cap_row $units {{dlyp 0.6} {gp2p 0.6 1.0} {gp2n 0.6 1.5} {dlyn 0.6 1.0}} [flush_right [cap_row_width $units]] $y]
set y [expr {$y - 1.5}]

# draw the shift sinks
set units {
    {xdndp 8 1 1 nsink gp2p vss}
    {xdnp 8 1 1 nsink sinkp vss}
    {xsbn 8 1 2 nsink nsink vss}
    {xdnn 8 1 1 nsink sinkn vss}
    {xdndn 8 1 1 nsink gp2n vss}
}
set y [mos_row nfet $units {{nsink 0.6}} {{gp2p 0.6} {gp2n 0.6 1.5} {sinkp 0.6} {sinkn 0.6} {nsink 0.6 1.0} {vss 1.0}} vss [flush_right [mos_row_width nfet $units]] $y]
set y [expr {$y - 1.5}]

# The switch rows below sit against the left edge, where the outputs run on met3.
# In each row the tail track lies next to the devices and the output tracks 2 um beyond it.

# draw the Gm2 PMOS pair and the Gm2 steering switches in their own well on tp2
# The steering switches follow the pair, so their gate and drain tracks begin past it and cross none of its pads.
# met2 at 125 C and TAP 3: txp and txn 3 um for 2.7 mA peak (0.9 mA/um), tp2 2 um for 1.8 mA (0.9 mA/um),
# tp2a and tp2b 0.6 um for 0.18 mA at most (0.3 mA/um)
set units {}
set i 0
foreach side [concat dummy [pair_order 19] [lrepeat 6 tp2a] [lrepeat 12 tp2b] dummy] {
    incr i
    switch $side {
        dummy {lappend units [list xsp2d_$i 10 0.15 1 tp2 tp2 tp2]}
        A {lappend units [list xsp2p_$i 10 0.15 1 gp2p {*}[flip $i txp tp2]]}
        B {lappend units [list xsp2n_$i 10 0.15 1 gp2n {*}[flip $i txn tp2]]}
        tp2a {lappend units [list xitp2a_$i 10 0.15 1 steer_pa {*}[flip $i tp2a tp2]]}
        tp2b {lappend units [list xitp2b_$i 10 0.15 1 steer_pb {*}[flip $i tp2b tp2]]}
    }
}
set y [mos_row pfet $units {{tp2 0.6} {gp2p 0.6 1.0} {gp2n 0.6 1.5} {steer_pa 0.6 1.5} {steer_pb 0.6}} \
        {{tp2 2.0} {txp 3.0 1.5} {txn 3.0} {tp2a 0.6} {tp2b 0.6}} tp2 0 $y]
set y [expr {$y - 1.5}]

# draw the Gm1 PMOS switches and the Gm1 steering switches in their own well on tp1
# The Gm1 fingers of each side are grouped rather than interleaved, so that neither output's drains
# cross the other output's track. The Gm1 pairs switch fully, and the Gm2 pairs, whose gates swing
# little, stay interleaved.
# met2 at 125 C and TAP 3: txp and txn 5 um for 4.7 mA peak (0.95 mA/um), tp1 3.5 um for 3.1 mA (0.89 mA/um),
# tp1a and tp1b 0.6 um for 0.27 mA at most (0.44 mA/um)
set units {}
set i 0
foreach side [concat dummy [lrepeat 24 A] [lrepeat 24 B] [lrepeat 12 tp1a] [lrepeat 18 tp1b] dummy] {
    incr i
    switch $side {
        dummy {lappend units [list xsp1d_$i 10 0.15 1 tp1 tp1 tp1]}
        A {lappend units [list xsp1p_$i 10 0.15 1 gate_pp {*}[flip $i txp tp1]]}
        B {lappend units [list xsp1n_$i 10 0.15 1 gate_pn {*}[flip $i txn tp1]]}
        tp1a {lappend units [list xitp1a_$i 10 0.15 1 steer_pa {*}[flip $i tp1a tp1]]}
        tp1b {lappend units [list xitp1b_$i 10 0.15 1 steer_pb {*}[flip $i tp1b tp1]]}
    }
}
set y [mos_row pfet $units {{tp1 0.6} {gate_pp 0.6} {gate_pn 0.6} {steer_pa 0.6} {steer_pb 0.6}} \
        {{tp1 3.5} {txp 5.0 1.5} {txn 5.0} {tp1a 0.6} {tp1b 0.6}} tp1 0 $y]
set y [expr {$y - 1.5}]

# draw the delay resistors between the switch rows
set units {
    {xrdlyp_1 5p73 1.1 txn dlyp}
    {xrdlyp_2 5p73 1.1 txn dlyp}
    {xrdlyn_1 5p73 1.1 txp dlyn}
    {xrdlyn_2 5p73 1.1 txp dlyn}
}
set y [res_row $units {{txp 0.6} {txn 0.6}} {{dlyp 0.6} {dlyn 0.6} {vss 0.6}} 0 $y]
set y [expr {$y - 1.5}]

# draw the Gm1 NMOS switches
# met2 at 125 C and TAP 3: txp and txn 5 um for 4.7 mA peak (0.95 mA/um), tn1 3.5 um for 2.8 mA (0.81 mA/um)
set units {}
set i 0
foreach side [concat dummy [lrepeat 15 A] [lrepeat 15 B] dummy] {
    incr i
    switch $side {
        dummy {lappend units [list xsn1d_$i 10 0.15 1 tn1 tn1 tn1]}
        A {lappend units [list xsn1p_$i 10 0.15 1 gate_np {*}[flip $i txp tn1]]}
        B {lappend units [list xsn1n_$i 10 0.15 1 gate_nn {*}[flip $i txn tn1]]}
    }
}
set y [mos_row nfet $units {{tn1 0.6} {gate_np 0.6} {gate_nn 0.6}} \
        {{tn1 3.5} {txp 5.0 1.5} {txn 5.0} {vss 1.0}} vss 0 $y]
set y [expr {$y - 1.5}]

# draw the Gm2 PMOS gate diodes, each in its own well on its NMOS gate
# The rows sit beside the Gm2 NMOS pair to keep the NMOS gate spines short.
# Single fingers as in the switch rows. One six-finger cell with this row's gate pads extracted with its gate shorted to its source.
foreach {name gate top} {xdiop gp2p gn2p xdion gp2n gn2n} {
    set units {}
    for {set i 1} {$i <= 10} {incr i} {
        lappend units [list ${name}_$i 4 0.15 1 $gate {*}[flip $i $gate $top]]
    }
    set y [mos_row pfet $units [list [list $gate 0.6]] [list [list $gate 0.6] [list $top 0.6]] $top [flush_right [mos_row_width pfet $units]] $y]
    set y [expr {$y - 1.5}]
}

# draw the Gm2 NMOS pair
# met2 at 125 C and TAP 3: txp and txn 3 um for 2.7 mA peak (0.9 mA/um), tn2 2 um for 1.8 mA (0.9 mA/um)
set units {}
set i 0
foreach side [concat dummy [pair_order 5] dummy] {
    incr i
    switch $side {
        dummy {lappend units [list xsn2d_$i 10 0.15 1 tn2 tn2 tn2]}
        A {lappend units [list xsn2p_$i 10 0.15 1 gn2p {*}[flip $i txp tn2]]}
        B {lappend units [list xsn2n_$i 10 0.15 1 gn2n {*}[flip $i txn tn2]]}
    }
}
set y [mos_row nfet $units {{tn2 0.6} {gn2p 0.6 1.0} {gn2n 0.6 1.5}} \
        {{tn2 2.0} {txp 3.0 1.5} {txn 3.0} {vss 1.0}} vss 0 $y]
set y [expr {$y - 1.5}]

# draw the level-shift sources, sink bias, pull-off and enable inverter
set units {
    {xupp 6 0.5 1 pbias gn2p vdd}
    {xupn 6 0.5 1 pbias gn2n vdd}
    {xsbp 6 0.5 1 pbias nsink vdd}
    {xpoff 2 0.15 1 en pbias vdd}
    {xenp 1 0.15 1 en enb vdd}
}
set y [mos_row pfet $units {{pbias 0.6} {en 0.6}} \
        {{gn2p 0.6} {gn2n 0.6 1.5} {nsink 0.6 1.0} {pbias 0.6} {enb 0.6} {vdd 1.0}} vdd 0 $y]
set y [expr {$y - 1.5}]

# draw the Gm2 NMOS delay capacitors
set units {
    {xcupp 16 16 gn2p dlyp 10}
    {xcupn 16 16 gn2n dlyn 10}
}
set y [cap_row $units {{gn2p 0.6} {gn2n 0.6 1.5} {dlyp 0.6 1.0} {dlyn 0.6 1.0}} [flush_right [cap_row_width $units]] $y]
set y [expr {$y - 1.5}]

# draw the Gm2 NMOS gate shift resistors
set units {
    {xrupp 0p35 21.8 gn2p dlyp}
    {xrupn 0p35 21.8 gn2n dlyn}
}
set y [res_row $units {{gn2p 0.6} {gn2n 0.6 1.5}} {{dlyp 0.6} {dlyn 0.6 1.0} {vss 0.6}} [flush_right [res_row_width $units]] $y]
set y [expr {$y - 1.5}]

# draw the C_D trim banks
# Each bank's switches sit under it and its bottom plate comes straight down to them,
# because wire load on a switch node adds to the delay node while the switch is off.
set units {
    {xct1p 13.2 13.2 dlyp s1p 10}
    {xct0p 8.9 8.9 dlyp s0p 10}
    {xct0n 8.9 8.9 dlyn s0n 10}
    {xct1n 13.2 13.2 dlyn s1n 10}
}
set y [cap_row $units {{dlyp 0.6} {dlyn 0.6 1.0}} [flush_right [cap_row_width $units]] $y]
set y [expr {$y - 1.5}]

# draw the trim switches under their banks
foreach {cap node gate count} {xct1p s1p trim1 4 xct0p s0p trim0 2 xct0n s0n trim0 2 xct1n s1n trim1 4} {
    set units {}
    for {set i 1} {$i <= $count} {incr i} {
        lappend units [list [string map {xct xst} $cap]_$i 10 0.15 1 $gate $node vss]
    }
    lassign [dict get $cap_tabs $cap] tab_x tab_y
    set x0 [expr {$tab_x - 1.5}]
    set next [mos_row nfet $units {{trim1 0.6} {trim0 0.6}} [list [list $node 0.6] {vss 1.0}] vss $x0 $y 0 1]
    add_tracks [lsearch -all -inline -index 0 $row_gate $gate]
    add_tracks [lrange $row_sd 1 end]

    # join the switch drains to the plate
    lassign [lindex $row_sd 0] net ylo yhi
    rect metal2 [expr {$tab_x - 0.5}] $ylo [expr {$row_right - 1.0}] $yhi
    rect metal3 [expr {$tab_x - 0.5}] $ylo [expr {$tab_x + 0.5}] [expr {$tab_y + 0.5}]
    via via2 [expr {$tab_x - 0.35}] [expr {$ylo + 0.1}] [expr {$tab_x + 0.35}] [expr {$yhi - 0.1}]
}
set y [expr {$next - 1.5}]

# draw the reference switch and enable inverter
set units {
    {xenn 0.5 0.15 1 en enb vss}
    {xrefsw 8 0.15 1 en pbias ncopy}
}
set y [mos_row nfet $units {{en 0.6}} {{enb 0.6} {pbias 0.6} {ncopy 0.6} {vss 1.0}} vss [flush_right [mos_row_width nfet $units]] $y]
set y [expr {$y - 1.5}]

# set the tracks of the segment logic
# The PMOS and NMOS rows stand side by side and keep every track, so each track runs through both.
set logic_gates {
    {tap0 0.6} {tap1 0.6} {en 0.6} {sega 0.6} {sega_b 0.6} {segb 0.6} {segb_b 0.6}
    {steer_na 0.6} {dump_na 0.6} {steer_pa 0.6} {dump_pa 0.6} {steer_nb 0.6} {dump_nb 0.6} {steer_pb 0.6} {dump_pb 0.6}
}
set logic_sd {
    {sega 0.6} {sega_b 0.6} {segb 0.6} {segb_b 0.6}
    {steer_na 0.6} {dump_na 0.6} {steer_pa 0.6} {dump_pa 0.6} {steer_nb 0.6} {dump_nb 0.6} {steer_pb 0.6} {dump_pb 0.6}
    {snora 0.6} {dnora 0.6} {snorb 0.6} {dnorb 0.6}
    {nanda 0.6} {nandb 0.6} {snanda 0.6} {dnanda 0.6} {snandb 0.6} {dnandb 0.6}
    {vdd 1.0} {vss 1.0}
}

# set the PMOS halves of the segment enables and switch drivers
set pmos_units {
    {xnaap 1 0.15 1 tap0 sega_b vdd}
    {xnabp 1 0.15 1 en sega_b vdd}
    {xinap 1 0.15 1 sega_b sega vdd}
    {xsnap1 2 0.15 1 sega_b steer_na vdd}
    {xsnap2 2 0.15 1 dump_na steer_na vdd}
    {xdnap2 2 0.15 1 steer_na dump_na vdd}
    {xdnap1 2 0.15 1 sega dump_na vdd}
    {xspap1 4 0.15 1 sega snora vdd}
    {xspap2 4 0.15 1 dump_pa steer_pa snora}
    {xdpap2 4 0.15 1 steer_pa dump_pa dnora}
    {xdpap1 4 0.15 1 sega_b dnora vdd}
    {xdpbp1 4 0.15 1 segb_b dnorb vdd}
    {xdpbp2 4 0.15 1 steer_pb dump_pb dnorb}
    {xspbp2 4 0.15 1 dump_pb steer_pb snorb}
    {xspbp1 4 0.15 1 segb snorb vdd}
    {xdnbp1 2 0.15 1 segb dump_nb vdd}
    {xdnbp2 2 0.15 1 steer_nb dump_nb vdd}
    {xsnbp2 2 0.15 1 dump_nb steer_nb vdd}
    {xsnbp1 2 0.15 1 segb_b steer_nb vdd}
    {xinbp 1 0.15 1 segb_b segb vdd}
    {xnbbp 1 0.15 1 en segb_b vdd}
    {xnbap 1 0.15 1 tap1 segb_b vdd}
}

# set the NMOS halves
set nmos_units {
    {xnaan 1 0.15 1 tap0 sega_b nanda}
    {xnabn 1 0.15 1 en nanda vss}
    {xinan 0.5 0.15 1 sega_b sega vss}
    {xsnan1 2 0.15 1 sega_b steer_na snanda}
    {xsnan2 2 0.15 1 dump_na snanda vss}
    {xdnan2 2 0.15 1 steer_na dnanda vss}
    {xdnan1 2 0.15 1 sega dump_na dnanda}
    {xspan1 1 0.15 1 sega steer_pa vss}
    {xspan2 1 0.15 1 dump_pa steer_pa vss}
    {xdpan2 1 0.15 1 steer_pa dump_pa vss}
    {xdpan1 1 0.15 1 sega_b dump_pa vss}
    {xdpbn1 1 0.15 1 segb_b dump_pb vss}
    {xdpbn2 1 0.15 1 steer_pb dump_pb vss}
    {xspbn2 1 0.15 1 dump_pb steer_pb vss}
    {xspbn1 1 0.15 1 segb steer_pb vss}
    {xdnbn1 2 0.15 1 segb dump_nb dnandb}
    {xdnbn2 2 0.15 1 steer_nb dnandb vss}
    {xsnbn2 2 0.15 1 dump_nb snandb vss}
    {xsnbn1 2 0.15 1 segb_b steer_nb snandb}
    {xinbn 0.5 0.15 1 segb_b segb vss}
    {xnbbn 1 0.15 1 en nandb vss}
    {xnban 1 0.15 1 tap1 segb_b nandb}
}

# draw both halves at one height, NMOS against the right edge
set nmos_x [flush_right [mos_row_width nfet $nmos_units]]
set pmos_x [expr {$nmos_x - 3.0 - [mos_row_width pfet $pmos_units]}]
mos_row pfet $pmos_units $logic_gates $logic_sd vdd $pmos_x $y 1 1 1
set y [mos_row nfet $nmos_units $logic_gates $logic_sd vss $nmos_x $y 1 1 1 $row_band]
set y [expr {$y - 1.5}]

# draw the NMOS tail array, Gm1 and Gm2 units interleaved around the reference
set sequence {}
set count [dict create]
foreach type [interleave [list [list tn1 $gm1_ntail] [list tn2 $gm2_ntail] \
        [list tn1a $gm1_tail_a] [list tn1b $gm1_tail_b] [list tn2a $gm2_tail_a] [list tn2b $gm2_tail_b] [list ref 2]]] {
    dict incr count $type
    set name xn${type}_[dict get $count $type]
    switch $type {
        ref {lappend sequence [list $name 4 0.5 1 vbn ncopy vss]}
        default {lappend sequence [list $name 4 0.5 1 vbn $type vss]}
    }
}

# set the steering switches and dumps of the added units at the end of the upper row
# The steering switches are drawn as fingers of 4.5 um, twice as many as the schematic's 9 um
# fingers, so that they stand no taller than the tail units. Their drains go to the tail tracks,
# which lie next to the devices.
set steering {}
set i 0
foreach {node tail count} {tn1a tn1 8 tn2a tn2 4 tn1b tn1 12 tn2b tn2 8} {
    set gate [expr {[string index $node end] eq "a" ? "steer_na" : "steer_nb"}]
    for {set k 0} {$k < $count} {incr k} {
        incr i
        lappend steering [list xi${node}_$i 4.5 0.15 1 $gate {*}[flip $i $tail $node]]
    }
}
lappend steering {xdtn1a 2 0.15 1 dump_na vdd tn1a} {xdtn2a 1 0.15 1 dump_na vdd tn2a}
lappend steering {xdtn1b 3 0.15 1 dump_nb vdd tn1b} {xdtn2b 2 0.15 1 dump_nb vdd tn2b}

# met2 at 125 C and TAP 3: vss 5 um for 5 mA (1 mA/um), tn1 3 um for 2.8 mA (0.93 mA/um), tn2 2 um for 1.8 mA (0.9 mA/um),
# tn1a to tn2b 0.6 um for 0.26 mA at most (0.44 mA/um), vdd 1 um for 0.7 mA at TAP 0 with every added unit dumped
set rows {}
foreach units [split_rows $sequence {xndummy 4 0.5 1 vss vss vss}] {
    if {[llength $rows] == 0} {set units [concat $units $steering]}
    set y [mos_row nfet $units {{vbn 0.6} {vss 0.6} {steer_na 0.6} {steer_nb 0.6} {dump_na 0.6} {dump_nb 0.6}} \
            {{tn1 3.0} {tn2 2.0} {tn1a 0.6} {tn1b 0.6} {tn2a 0.6} {tn2b 0.6} {ncopy 0.6} {vdd 1.0} {vss 5.0}} \
            vss 0 $y [expr {[llength $rows] == 0}]]
    lappend rows [list $row_gate $row_sd $row_right]
    set y [expr {$y - 1.5}]
}

# join the lower tail row to the upper one beside the array
# met3 at 125 C and TAP 3: vss 3 um for 2.5 mA (0.83 mA/um), tn1 2 um for 1.4 mA (0.7 mA/um),
# tn1a to tn2b 0.6 um for 0.18 mA at most (0.3 mA/um)
lassign $rows upper lower
set x [expr {max([lindex $upper 2], [lindex $lower 2])}]
set x [join_rows [lindex $upper 0] [lindex $lower 0] vbn 0.6 $x]
set x [join_rows [lindex $upper 0] [lindex $lower 0] vss 0.6 $x]
set x [join_rows [lindex $upper 1] [lindex $lower 1] tn1 2.0 $x]
set x [join_rows [lindex $upper 1] [lindex $lower 1] tn2 1.0 $x]
foreach net {tn1a tn1b tn2a tn2b} {
    set x [join_rows [lindex $upper 1] [lindex $lower 1] $net 0.6 $x]
}
set x [join_rows [lindex $upper 1] [lindex $lower 1] ncopy 0.6 $x]
set x [join_rows [lindex $upper 1] [lindex $lower 1] vss 3.0 $x]
note_right $x


# run a met3 spine for each net
# The outputs run down the left edge beside the switch rows and nothing else reaches that side.
# Every other net runs down the right, and its port reaches the top edge. A net that stays inside
# one row, or inside a tail array and its joins, keeps its met2 track and takes no spine. The NMOS
# steering gates stay below the NMOS logic, so they run under the added PMOS units' drain spines.
# The Gm2 gate and delay spines come first and stand 2 um from their neighbours, because wire load on
# them cuts the fast part of the Gm2 gate swing that the delay capacitors divide down.
# met3 at 125 C and TAP 3: txp and txn 5 um for 4.7 mA peak (0.95 mA/um), tp1 and tn1 3.5 um for 3.1 and 2.8 mA
# (0.89 mA/um or less), tp2 and tn2 3 um for 1.8 mA (0.6 mA/um), vdd and vss 5.5 um for 5 mA (0.91 mA/um),
# tp1a to tp2b 0.6 um for 0.27 mA at most (0.44 mA/um)
# The TAP pins stand apart from pbias and vbn, with static nets between, because a pin beside
# pbias put about 60 fC on it in every write and moved every PMOS tail by about 10 mV.
set spines {
    {txp 5 left} {txn 5 left}
    {gp2p 0.6 gate} {gp2n 0.6 gate} {gn2p 0.6 gate} {gn2n 0.6 gate} {dlyp 0.6 gate} {dlyn 0.6 gate}
    {gate_pp 0.6 inner} {gate_pn 0.6 inner} {gate_np 0.6 inner} {gate_nn 0.6 inner}
    {tp1 3.5 inner} {tp2 3 inner} {tn1 3.5 inner} {tn2 3 inner}
    {tp1a 0.6 inner} {tp1b 0.6 inner} {tp2a 0.6 inner} {tp2b 0.6 inner}
    {ncopy 0.6 inner} {nsink 0.6 inner} {sinkp 0.6 inner} {sinkn 0.6 inner} {enb 0.6 inner}
    {sega 0.6 inner} {sega_b 0.6 inner} {segb 0.6 inner} {segb_b 0.6 inner}
    {steer_pa 0.6 inner} {steer_pb 0.6 inner} {dump_pa 0.6 inner} {dump_pb 0.6 inner}
    {steer_na 0.6 under tp1a} {steer_nb 0.6 under tp1b} {dump_na 0.6 under tp2a} {dump_nb 0.6 under tp2b}
    {tap1 0.6 port} {tap0 0.6 port} {en 0.6 port} {trim1 0.6 port} {trim0 0.6 port}
    {vbn 0.6 port} {pctrl 0.6 port} {pbias 0.6 port}
    {vdd 5.5 port} {vss 5.5 port}
    {tn1a 0.6 local} {tn1b 0.6 local} {tn2a 0.6 local} {tn2b 0.6 local}
    {nanda 0.6 local} {nandb 0.6 local} {snanda 0.6 local} {dnanda 0.6 local} {snandb 0.6 local} {dnandb 0.6 local}
    {snora 0.6 local} {dnora 0.6 local} {snorb 0.6 local} {dnorb 0.6 local}
}
foreach net [dict keys $tracks] {
    if {[lsearch -index 0 $spines $net] < 0} {error "no spine for $net"}
}

set top_edge 0
set right_x [expr {$right_edge + 2.0}]
set left_x -2.0
foreach spine $spines {
    lassign $spine net width role above

    # keep a local net on met2 between its contacts
    if {$role eq "local"} {
        foreach track [dict get $tracks $net] {
            lassign $track tlo thi
            lassign [track_reach $tlo $thi] reach_lo reach_hi
            if {$reach_lo > $reach_hi} {error "track of $net at $tlo has no contact"}
            rect metal2 $reach_lo $tlo $reach_hi $thi
        }
        dict set spine_box $net [list [expr {$reach_lo + 0.1}] $tlo [expr {$reach_lo + 0.4}] $thi]
        continue
    }

    if {$role eq "left"} {
        set x2 $left_x
        set x1 [expr {$x2 - $width}]
        set left_x [expr {$x1 - 2.0}]
    } elseif {$role eq "under"} {
        lassign [dict get $spine_box $above] x1 above_lo
        set x2 [expr {$x1 + $width}]
    } elseif {$role eq "gate"} {
        set x1 [expr {$right_x + 1.2}]
        set x2 [expr {$x1 + $width}]
        set right_x [expr {$x2 + 2.0}]
    } else {
        set x1 $right_x
        set x2 [expr {$x1 + $width}]
        set right_x [expr {$x2 + 0.8}]
    }
    set ylo 1e9
    set yhi -1e9
    foreach track [dict get $tracks $net] {
        lassign $track tlo thi
        lassign [track_reach $tlo $thi] reach_lo reach_hi
        if {$reach_lo > $reach_hi} {error "track of $net at $tlo has no contact"}
        if {$role eq "left"} {
            rect metal2 $x1 $tlo $reach_hi $thi
        } else {
            rect metal2 $reach_lo $tlo $x2 $thi
        }
        via via2 [expr {$x1 + 0.1}] [expr {$tlo + 0.1}] [expr {$x2 - 0.1}] [expr {$thi - 0.1}]
        set ylo [expr {min($ylo, $tlo)}]
        set yhi [expr {max($yhi, $thi)}]
    }
    if {$role eq "port"} {set yhi $top_edge}
    set yhi [expr {max($yhi, $ylo + 2.0)}]
    if {$role eq "under" && $yhi > $above_lo - 2.0} {error "spine of $net reaches the spine of $above"}
    rect metal3 $x1 $ylo $x2 $yhi
    dict set spine_box $net [list $x1 $ylo $x2 $yhi]
}

# paint the contacts
foreach v $vias {
    lassign $v type x1 y1 x2 y2
    rect $type $x1 $y1 $x2 $y2
}

# label each spine at its top and each local net at its track's left end
foreach spine $spines {
    lassign $spine net width role
    lassign [dict get $spine_box $net] x1 ylo x2 yhi
    if {$role eq "local"} {
        box [on_grid $x1] [on_grid $ylo] [on_grid $x2] [on_grid $yhi]
        label $net center metal2
        continue
    }
    box [on_grid $x1] [on_grid [expr {$yhi - 1.0}]] [on_grid $x2] [on_grid $yhi]
    label $net center metal3
}

select top cell
puts "output_stage: bounding box [box values]"
gds write build/gds/output_stage.gds
quit -noprompt
