# Power-stage core: main, peak-1 and peak-2 stages with replicas, ballast and neutralization.
# Run in batch Magic with the kit's magicrc; writes build/core/core.gds (see the Makefile).

gds readonly true
gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds

load core
set ballast [magic::gencell_makecell sg13g2::rppd w 4 l 0.5 bar 0 guard 0]
load core
set neutral [magic::gencell_makecell sg13g2::cap_cmim w 3.8 l 3.8]
load core
set decap [magic::gencell_makecell sg13g2::cap_cmim w 36 l 36]
load core

# Unit pitch, centre gap for the neutralization capacitors, and the y of each feature,
# relative to row B of a stage. Row A is row B flipped about the collector channel.
set pitch 7.4
set gap 10.0
set row_a 8.36
set channel [expr {$row_a / 2.0}]
set ballast_y -5.19
set tie_y -11.0
set track_width 0.5
set feed_track [dict create inp -6.8 line -8.0 inn -9.2]

# Collector stack of every unit: Metal1 pad off the C strip, 2.6 um wide for the current
# density of Metal1, and Via1 to Via4 arrays of 15 cuts, 0.7 um above the emitter band.
# Metal5 then runs to two TopVia1 cuts under the unit's band, where a TopMetal1 pad takes it
# into the band (through one TopVia2 under TopMetal2).
set stack_low 1.5
set stack_high 2.75
set stack_half 0.925
set pad_half 1.3
set top_pad_half 1.05
set top_via_half 0.73
set top_via2_half 0.95
set top_via_low -0.11
set top_via_high 0.51

# Collector bands, the lower one over row B's emitter band (outn) and the upper one over
# row A's (outp), clear of the stacks of the units that cross to the other band. Each band is TopMetal1 in one half of the stage and TopMetal2 in the other, so that
# the two collectors never face each other on the same thick metal.
set band_low -0.8
set band_high 1.2
set crossing_offset 2.9

# Ground: a pad on Metal2 to Metal5 below each emitter, a Metal5 strap over the feed tracks,
# and a bus on Metal1 to TopMetal1 along each long edge. Metal3 and Metal4 stay off the feed
# tracks, which they would load heavily.
set ground_half 2.3
set ground_top -1.0
set ground_pad_bottom -4.25
set bus_inner -10.6
set bus_outer -14.5

# Site order of row B; row A holds the same sites with the sides swapped, so P, N and R
# share one centroid in both x and y. Replica units sit at the row ends to keep the
# collector bands short (see doc/core_layout.md).
set row_b_sites [split "RRRRPNPNPNPNPNPNRRRR" ""]
set replica_end 4

set half_width [expr {$gap / 2.0 + 10 * $pitch}]
set spine_x [expr {$half_width + 0.5}]
set joiner_x [dict create line [expr {$half_width + 2.2}]]
set stage_half [expr {$half_width + 5.1}]
set decap_half 18.6
set decap_offset [expr {$stage_half + 1.7 + $decap_half}]
set stage_pitch [expr {2.0 * $stage_half + 2.0 * (1.7 + $decap_half)}]

proc fmt {value} { return [format %.3f $value] }

# Paint a rectangle given in stage coordinates (x mirrored by the stage's sign)
proc rect {x1 y1 x2 y2 layer} {
    global x0 sign
    set a [expr {$x0 + $sign * $x1}]
    set b [expr {$x0 + $sign * $x2}]
    if {$a > $b} { set t $a; set a $b; set b $t }
    if {$y1 > $y2} { set t $y1; set y1 $y2; set y2 $t }
    box [fmt $a] [fmt $y1] [fmt $b] [fmt $y2]
    paint $layer
}

# Small via with its landing pads
proc via {x y cut lower upper} {
    rect [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}] $lower
    rect [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}] $upper
    rect [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}] $cut
}

# Via array over a region. Magic cuts it into squares on writing the GDS, and the metal on
# both sides reaches 0.06 um beyond it for the end-cap enclosure.
proc via_array {x1 y1 x2 y2 cut lower upper} {
    if {$y1 > $y2} { set t $y1; set y1 $y2; set y2 $t }
    if {$x1 > $x2} { set t $x1; set x1 $x2; set x2 $t }
    foreach layer [list $lower $upper] {
        rect [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}] $layer
    }
    rect $x1 $y1 $x2 $y2 $cut
}

proc place {cell x y {orient ""}} {
    global x0 sign
    box 0 0 0 0
    set px [fmt [expr {$x0 + $sign * $x}]]
    if {$orient eq ""} {
        getcell $cell child 0 0 parent $px [fmt $y]
    } else {
        getcell $cell $orient child 0 0 parent $px [fmt $y]
    }
}

proc site_x {index} {
    global pitch gap
    if {$index < 10} {
        return [expr {-($gap / 2.0 + $pitch / 2.0 + (9 - $index) * $pitch)}]
    }
    return [expr {$gap / 2.0 + $pitch / 2.0 + ($index - 10) * $pitch}]
}

proc swap_side {kind} { return [string map {P N N P} $kind] }

# y of a row-B feature seen from row A
proc mirror_y {y} { global channel; return [expr {2.0 * $channel - $y}] }
proc row_y {y row} { if {$row eq "B"} { return $y }; return [mirror_y $y] }

# Collector, base and feed nets of each unit kind
proc unit_nets {kind} {
    switch $kind {
        P { return {outp inp} }
        N { return {outn inn} }
        R { return {rep line} }
    }
}

# Feed nets of row A are row B's with the sides swapped, so track y is mirrored per net
proc feed_y {net row} {
    global feed_track
    if {$row eq "B"} { return [dict get $feed_track $net] }
    set twin [string map {inp inn inn inp} $net]
    return [mirror_y [dict get $feed_track $twin]]
}

# Band of each collector: its row, and its thick metal in each half of the stage
proc band_row {net} { return [expr {$net eq "outn" ? "B" : "A"}] }
proc band_layer {net x} {
    set left [expr {$x < 0}]
    if {$net eq "outp"} { return [expr {$left ? "m7" : "m6"}] }
    return [expr {$left ? "m6" : "m7"}]
}

# From Metal5 up into the band of a row at x: TopVia1, its TopMetal1 pad, and a TopVia2
# where the band is TopMetal2
proc top_vias {x row band_metal} {
    global band_low band_high top_pad_half top_via_low top_via_high top_via_half top_via2_half
    rect [expr {$x - $top_via_half}] [row_y $top_via_low $row] [expr {$x + $top_via_half}] [row_y $top_via_high $row] v5
    set pad_low [row_y [expr {$band_low + 0.05}] $row]
    set pad_high [row_y [expr {$band_high - 0.05}] $row]
    rect [expr {$x - $top_pad_half}] $pad_low [expr {$x + $top_pad_half}] $pad_high m6
    if {$band_metal eq "m7"} {
        rect [expr {$x - $top_via2_half}] $pad_low [expr {$x + $top_via2_half}] $pad_high v6
    }
}

proc draw_unit {x kind row} {
    global row_a ballast ballast_y track_width stack_low stack_high stack_half crossing_offset pad_half
    global ground_half ground_top ground_pad_bottom bus_inner top_via_low
    lassign [unit_nets $kind] collector feed
    set half [expr {$track_width / 2.0}]
    if {$row eq "B"} {
        place npn13G2 $x 0
        set dir 1.0
    } else {
        place npn13G2 $x $row_a v
        set dir -1.0
    }
    set other [expr {$row eq "B" ? "A" : "B"}]

    # collector: Metal1 pad off the C strip, the thin-via stack, and Metal5 to the band
    set low [row_y $stack_low $row]
    set high [row_y $stack_high $row]
    rect [expr {$x - $pad_half}] [row_y 1.01 $row] [expr {$x + $pad_half}] [row_y [expr {$stack_high + 0.06}] $row] m1
    foreach {cut lower upper} {v1 m1 m2 v2 m2 m3 v3 m3 m4 v4 m4 m5} {
        via_array [expr {$x - $stack_half}] $low [expr {$x + $stack_half}] $high $cut $lower $upper
    }
    if {$kind eq "R"} {
        set band $row
        set metal m7
        set tap $x
    } else {
        set band [band_row $collector]
        set tap [expr {$band eq $row ? $x : $x - $dir * $crossing_offset}]
        set metal [band_layer $collector $tap]
    }

    # A crossing unit's Metal5 runs beside its stack and across the channel to the other
    # row's band. Row B leaves to the left, row A to the right, so the two crossings of a
    # site pass each other 5.8 um apart.
    if {$tap != $x} {
        rect $x [expr {$low - $dir * 0.06}] $tap [expr {$high + $dir * 0.06}] m5
    }
    rect [expr {$tap - 0.73}] $low [expr {$tap + 0.73}] [row_y $top_via_low $band] m5
    top_vias $tap $band $metal

    # ground: pad under the emitter on Metal2 to Metal5, strap on Metal5
    set left [expr {$x - $ground_half}]
    set right [expr {$x + $ground_half}]
    rect $left [row_y $ground_pad_bottom $row] $right [row_y 0.77 $row] m2
    rect $left [row_y $ground_pad_bottom $row] $right [row_y $ground_top $row] m3
    rect $left [row_y $ground_pad_bottom $row] $right [row_y $ground_top $row] m4
    rect $left [row_y $bus_inner $row] $right [row_y $ground_top $row] m5
    set inset 0.06
    via_array [expr {$left + $inset}] [row_y [expr {$ground_pad_bottom + $inset}] $row] \
        [expr {$right - $inset}] [row_y [expr {$ground_top - $inset}] $row] v2 m2 m3
    via_array [expr {$left + $inset}] [row_y [expr {$ground_pad_bottom + $inset}] $row] \
        [expr {$right - $inset}] [row_y [expr {$ground_top - $inset}] $row] v3 m3 m4
    via_array [expr {$left + $inset}] [row_y [expr {$ground_pad_bottom + $inset}] $row] \
        [expr {$right - $inset}] [row_y [expr {$ground_top - $inset}] $row] v4 m4 m5

    # base: Metal1 strap from the B strip to the inner head of the ballast
    set ballast_center [row_y $ballast_y $row]
    place $ballast $x $ballast_center
    rect [expr {$x - 0.3}] [row_y -1.1 $row] [expr {$x + 0.3}] [expr {$ballast_center + $dir * 0.49}] m1

    # feed: Metal2 stub from the outer head to the feed track
    set feed_at [feed_y $feed $row]
    rect [expr {$x - 0.25}] [expr {$ballast_center - $dir * 0.45}] [expr {$x + 0.25}] [expr {$feed_at + $dir * $half}] m2
    via $x $feed_at v2 m2 m3
}

proc track {x1 x2 y layer} {
    global track_width
    set half [expr {$track_width / 2.0}]
    rect $x1 [expr {$y - $half}] $x2 [expr {$y + $half}] $layer
}

# Ports in the order of the core subcircuit
set port_order {main_inp main_inn main_outp main_outn line_main rep_main
    p1_inp p1_inn p1_outp p1_outn line_p1 rep_p1
    p2_inp p2_inn p2_outp p2_outn line_p2 rep_p2 vcc gnd}

proc port_name {stage net} {
    if {$net in {line rep}} { return ${net}_$stage }
    return ${stage}_$net
}

proc port_label {name layer} {
    global port_order
    label $name c $layer
    port make [expr {[lsearch $port_order $name] + 1}]
}

# Ground bus along one long edge, Metal1 to TopMetal1 with via arrays between them
proc ground_bus {x1 x2 row} {
    global bus_inner bus_outer
    set inner [row_y $bus_inner $row]
    set outer [row_y $bus_outer $row]
    foreach layer {m1 m2 m3 m4 m5} { rect $x1 $inner $x2 $outer $layer }
    set a [expr {min($x1, $x2) + 0.06}]
    set b [expr {max($x1, $x2) - 0.06}]
    set low [expr {min($inner, $outer) + 0.06}]
    set high [expr {max($inner, $outer) - 0.06}]
    foreach cut {v1 v2 v3 v4} { rect $a $low $b $high $cut }
    rect $x1 $inner $x2 $outer m6
    rect [expr {$a + 0.3}] [expr {$low + 0.3}] [expr {$b - 0.3}] [expr {$high - 0.3}] v5
}

proc draw_stage {center mirror prefix} {
    global x0 sign row_b_sites channel feed_track joiner_x spine_x half_width stage_half
    global neutral tie_y row_a track_width replica_end pitch band_low band_high
    global top_pad_half crossing_offset
    set x0 $center
    set sign $mirror

    # units of both rows
    for {set index 0} {$index < 20} {incr index} {
        set kind_b [lindex $row_b_sites $index]
        set x [site_x $index]
        draw_unit $x $kind_b B
        draw_unit $x [swap_side $kind_b] A
    }

    # emitter bands across the centre gap, spines at both ends joining the two buses
    rect -[expr {$half_width}] -0.77 $half_width 0.785 m2
    rect -[expr {$half_width}] [expr {$row_a - 0.785}] $half_width [expr {$row_a + 0.77}] m2
    set tie_top [mirror_y $tie_y]
    foreach side {-1 1} {
        set x [expr {$side * $spine_x}]
        rect [expr {$x - 0.5}] [expr {$tie_y - 0.4}] [expr {$x + 0.5}] [expr {$tie_top + 0.4}] m2
        rect [expr {$side * $half_width}] -0.77 $x 0.785 m2
        rect [expr {$side * $half_width}] [expr {$row_a - 0.785}] $x [expr {$row_a + 0.77}] m2
    }

    # ground buses along both long edges
    ground_bus -$stage_half $stage_half B
    ground_bus -$stage_half $stage_half A

    # Collector bands. Each half of a band runs from its outermost pad to the centre, where
    # the two halves overlap and join through TopVia2s beside the neutralization capacitor.
    set first [expr {[site_x $replica_end] - $crossing_offset - $top_pad_half}]
    set last [expr {[site_x [expr {19 - $replica_end}]] + $top_pad_half}]
    set inner_first [expr {[site_x $replica_end] + $crossing_offset - $top_pad_half}]
    set low_a [mirror_y $band_high]
    set high_a [mirror_y $band_low]
    rect $first $low_a 1.0 $high_a m7
    rect -7.7 $low_a $last $high_a m6
    rect -7.2 [expr {$low_a + 0.05}] -2.1 [expr {$high_a - 0.05}] v6
    rect $inner_first $band_low 7.7 $band_high m6
    rect -1.0 $band_low $last $band_high m7
    rect 2.1 [expr {$band_low + 0.05}] 7.2 [expr {$band_high - 0.05}] v6

    # Replica plates over the row ends in TopMetal2, joined by a TopMetal2 track outside row B,
    # more than 8 um from the lower band.
    set plate_left [list [expr {[site_x 0] - 1.3}] [expr {[site_x [expr {$replica_end - 1}]] + 1.3}]]
    set plate_right [list [expr {[site_x [expr {20 - $replica_end}]] - 1.3}] [expr {[site_x 19] + 1.3}]]
    foreach plate [list $plate_left $plate_right] {
        lassign $plate a b
        rect $a $band_low $b $high_a m7
    }
    set join_high -11.2
    set join_low -13.2
    foreach x [list [site_x 0] [site_x 19]] {
        rect [expr {$x - 1.0}] $join_low [expr {$x + 1.0}] $band_low m7
    }
    rect [expr {[site_x 0] - 1.0}] $join_low [expr {[site_x 19] + 1.0}] $join_high m7

    # Line tracks span the stage and are joined at both ends in Metal4. The base feeds span
    # the stage units and one replica site, and are joined in Metal5 between the second and
    # third replica site of each end, clear of the outermost crossing.
    set boundary [expr {-[site_x [expr {$replica_end - 2}]] - $pitch * 0.5}]
    foreach net {line inp inn} {
        set y_b [feed_y $net B]
        set y_a [feed_y $net A]
        if {$net eq "line"} {
            set joiner [dict get $joiner_x line]
            set layer m4
        } else {
            set joiner [expr {$boundary + ($net eq "inp" ? 0.6 : -0.6)}]
            set layer m5
        }
        track [expr {-$joiner - 0.25}] [expr {$joiner + 0.25}] $y_b m3
        track [expr {-$joiner - 0.25}] [expr {$joiner + 0.25}] $y_a m3
        foreach side {-1 1} {
            set x [expr {$side * $joiner}]
            rect [expr {$x - 0.25}] [expr {$y_b - 0.25}] [expr {$x + 0.25}] [expr {$y_a + 0.25}] $layer
            via $x $y_b v3 m3 m4
            via $x $y_a v3 m3 m4
            if {$layer eq "m5"} {
                via $x $y_b v4 m4 m5
                via $x $y_a v4 m4 m5
            }
        }
        set feed_joiner($net) $joiner
    }

    # Neutralization: CNP (outp over inn) above the channel, CNN (outn over inp) below it.
    # Each top plate is part of its collector's TopMetal1 band half, and each bottom plate
    # runs out in Metal5 to its feed track on its own side, so the two crossings are mirror
    # images of each other about the channel.
    foreach {net dir feed} {outp 1 inn outn -1 inp} {
        set cy [expr {$channel + $dir * 3.2}]
        place $neutral 0 $cy
        set feed_at [feed_y $feed [expr {$dir > 0 ? "A" : "B"}]]
        rect -2.5 [expr {$cy + $dir * 2.0}] -1.3 [expr {$feed_at + $dir * 0.25}] m5
        via -1.9 $feed_at v4 m4 m5
        via -1.9 $feed_at v3 m3 m4
    }

    # port labels: collectors at the middle of their bands, replica on its left plate
    foreach {net y} [list outp [expr {($low_a + $high_a) / 2.0}] outn [expr {($band_low + $band_high) / 2.0}]] {
        rect -0.5 [expr {$y - 0.5}] 0.5 [expr {$y + 0.5}] m7
        port_label [port_name $prefix $net] m7
    }
    set x [site_x 1]
    rect [expr {$x - 0.5}] [expr {$channel - 0.5}] [expr {$x + 0.5}] [expr {$channel + 0.5}] m7
    port_label [port_name $prefix rep] m7
    foreach net {inp inn line} {
        set joiner $feed_joiner($net)
        set y [feed_y $net B]
        rect [expr {-$joiner - 0.2}] [expr {$y - 0.2}] [expr {-$joiner + 0.2}] [expr {$y + 0.2}] m3
        port_label [port_name $prefix $net] m3
    }
}

# Peak stages mirrored about the main; each stage's decoupling capacitor sits at its left
set stages [list \
    [list [expr {-$stage_pitch}] 1 p1] \
    [list 0 1 main] \
    [list $stage_pitch -1 p2]]
foreach stage $stages {
    lassign $stage center mirror prefix
    draw_stage $center $mirror $prefix
}

# Decoupling capacitors between the stages, their bottom plates on both ground buses and
# their top plates joined by a TopMetal2 strap along row A's edge
set x0 0
set sign 1
set decap_x {}
foreach stage $stages {
    lassign $stage center
    lappend decap_x [expr {$center - $decap_offset}]
}
foreach x $decap_x {
    place $decap $x $channel
    # Metal5 reaches only the bottom plate's rim outside the MIM, since Metal5 drawn over the
    # MIM in the parent cell cuts the plate off the capacitor.
    foreach row {B A} {
        set rim [row_y [expr {$bus_outer + 0.58}] $row]
        rect [expr {$x - $decap_half}] $rim [expr {$x + $decap_half}] [row_y $bus_outer $row] m5
        rect [expr {$x - $decap_half + 0.1}] [row_y [expr {$bus_outer + 0.51}] $row] \
            [expr {$x + $decap_half - 0.1}] [row_y [expr {$bus_outer + 0.07}] $row] v4
        foreach layer {m1 m2 m3 m4} {
            rect [expr {$x - $decap_half - 1.7}] [row_y $bus_inner $row] [expr {$x + $decap_half + 1.7}] [row_y $bus_outer $row] $layer
        }
    }
    rect [expr {$x - 15.0}] [expr {[mirror_y $bus_outer] - 2.86}] [expr {$x + 15.0}] [expr {[mirror_y $bus_outer] - 0.96}] v6
}
set core_left [expr {[lindex $decap_x 0] - $decap_half - 1.7}]
set core_right [expr {$stage_pitch + $stage_half}]
set strap_high [mirror_y $bus_outer]
rect $core_left [expr {$strap_high - 2.91}] $core_right $strap_high m7

# Substrate ties along both long edges, under the ground buses
foreach y [list $tie_y [mirror_y $tie_y]] {
    rect $core_left [expr {$y - 0.4}] $core_right [expr {$y + 0.4}] psd
    rect [expr {$core_left + 0.2}] [expr {$y - 0.18}] [expr {$core_right - 0.2}] [expr {$y + 0.18}] psc
}

# ports: vcc on its strap, gnd along the whole of both ground buses
box [fmt [expr {$core_left + 1.0}]] [fmt [expr {$strap_high - 2.0}]] [fmt [expr {$core_left + 2.0}]] [fmt [expr {$strap_high - 1.0}]]
port_label vcc m7
foreach row {B A} {
    set inner [row_y $bus_inner $row]
    set outer [row_y $bus_outer $row]
    box [fmt $core_left] [fmt [expr {min($inner, $outer)}]] [fmt $core_right] [fmt [expr {max($inner, $outer)}]]
    label gnd c m1
}
port make [expr {[lsearch $port_order gnd] + 1}]

gds write $::env(CORE_GDS)
quit -noprompt
