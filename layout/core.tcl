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
set tie_y -10.4
set track_width 0.5

# Collector tracks in the channel, feed tracks under row B (mirrored over row A). The replica
# track runs only over the replica units at the row ends, so the two collectors face each
# other across 1.9 um and nothing else; the line track sits between the two base feeds.
set collector_track [dict create outp [expr {$channel + 1.2}] rep $channel outn [expr {$channel - 1.2}]]
set feed_track [dict create inp -6.8 line -8.0 inn -9.2]

# Site order of row B; row A holds the same sites with the sides swapped, so P, N and R
# share one centroid in both x and y. Replica units sit at the row ends to keep the
# collector tracks short (see doc/core_layout.md).
set row_b_sites [split "RRRRPNPNPNPNPNPNRRRR" ""]
set replica_end 4

set half_width [expr {$gap / 2.0 + 10 * $pitch}]
set spine_x [expr {$half_width + 0.5}]
set joiner_x [dict create line [expr {$half_width + 2.2}]]
set stage_pitch [expr {2.0 * ($half_width + 5.1)}]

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

proc draw_unit {x kind row} {
    global row_a ballast ballast_y collector_track track_width
    lassign [unit_nets $kind] collector feed
    set half [expr {$track_width / 2.0}]
    if {$row eq "B"} {
        place npn13G2 $x 0
        set dir 1.0
        set base_y 0.0
        set stub_x [expr {$x + 0.75}]
    } else {
        place npn13G2 $x $row_a v
        set dir -1.0
        set base_y $row_a
        set stub_x [expr {$x - 0.75}]
    }
    set y_of [list apply {{base dir offset} { expr {$base + $dir * $offset} }} $base_y $dir]

    # collector: Metal1 pad off the C strip, via1, Metal2 stub to its track
    set track [dict get $collector_track $collector]
    rect [expr {$stub_x - 0.25}] [{*}$y_of 1.01] [expr {$stub_x + 0.25}] [{*}$y_of 2.0] m1
    via $stub_x [{*}$y_of 1.75] v1 m1 m2
    rect [expr {$stub_x - 0.15}] [{*}$y_of 1.5] [expr {$stub_x + 0.15}] [expr {$track - $dir * $half}] m2
    via $stub_x $track v2 m2 m3

    # base: Metal1 strap from the B strip to the inner head of the ballast
    set ballast_center [{*}$y_of $ballast_y]
    place $ballast $x $ballast_center
    rect [expr {$x - 0.3}] [{*}$y_of -1.1] [expr {$x + 0.3}] [expr {$ballast_center + $dir * 0.49}] m1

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

proc draw_stage {center mirror prefix} {
    global x0 sign row_b_sites channel collector_track feed_track joiner_x spine_x half_width
    global neutral decap tie_y row_a track_width replica_end pitch
    set x0 $center
    set sign $mirror

    # units of both rows, and the x span of each collector track
    array set span {}
    for {set index 0} {$index < 20} {incr index} {
        set kind_b [lindex $row_b_sites $index]
        set x [site_x $index]
        draw_unit $x $kind_b B
        draw_unit $x [swap_side $kind_b] A
        foreach kind [list $kind_b [swap_side $kind_b]] {
            set net [lindex [unit_nets $kind] 0]
            if {![info exists span($net)]} { set span($net) [list $x $x] }
            lassign $span($net) low high
            set span($net) [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
        }
    }

    # emitter bands across the centre gap, ground spines at both ends
    rect -[expr {$half_width}] -0.77 $half_width 0.785 m2
    rect -[expr {$half_width}] [expr {$row_a - 0.785}] $half_width [expr {$row_a + 0.77}] m2
    set tie_top [mirror_y $tie_y]
    foreach side {-1 1} {
        set x [expr {$side * $spine_x}]
        rect [expr {$x - 0.5}] [expr {$tie_y - 0.4}] [expr {$x + 0.5}] [expr {$tie_top + 0.4}] m2
        rect [expr {$side * $half_width}] -0.77 $x 0.785 m2
        rect [expr {$side * $half_width}] [expr {$row_a - 0.785}] $x [expr {$row_a + 0.77}] m2
        via $x $tie_y v1 m1 m2
        via $x $tie_top v1 m1 m2
    }

    # collector tracks over their units, reaching the capacitor taps in the gap
    foreach net {outp outn} {
        lassign $span($net) low high
        set low [expr {min($low, -0.5) - 1.25}]
        set high [expr {max($high, 3.65) + 1.25}]
        track $low $high [dict get $collector_track $net] m3
    }

    # Replica track in two pieces over the replica groups, joined by a Metal4 ring over the
    # emitter bands of both rows, so that it passes the two neutralization capacitors alike.
    set inner_left [site_x [expr {$replica_end - 1}]]
    set inner_right [site_x [expr {20 - $replica_end}]]
    track [expr {[site_x 0] - 1.25}] [expr {$inner_left + 1.25}] $channel m3
    track [expr {$inner_right - 1.25}] [expr {[site_x 19] + 1.25}] $channel m3
    foreach x [list $inner_left $inner_right] {
        rect [expr {$x - 0.25}] -0.25 [expr {$x + 0.25}] [expr {$row_a + 0.25}] m4
        via $x $channel v3 m3 m4
    }
    track $inner_left $inner_right 0 m4
    track $inner_left $inner_right $row_a m4

    # Line tracks span the stage and are joined at both ends in Metal4. The base feeds span
    # the stage units only and are joined in Metal5 where the replica groups begin.
    foreach net {line inp inn} {
        set y_b [feed_y $net B]
        set y_a [feed_y $net A]
        if {$net eq "line"} {
            set joiner [dict get $joiner_x line]
            set layer m4
        } else {
            set joiner [expr {-$inner_left - $pitch * 0.5 + ($net eq "inp" ? 0.9 : -0.9)}]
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
    # Each top plate leaves sideways in TopMetal1 and drops through a via stack to its
    # collector track; each bottom plate runs out in Metal5 to its feed track on its own
    # side, so the two crossings are mirror images of each other about the channel.
    foreach {net dir feed} {outp 1 inn outn -1 inp} {
        set cy [expr {$channel + $dir * 3.2}]
        place $neutral 0 $cy
        rect 1.0 [expr {$cy - 0.82}] 4.22 [expr {$cy + 0.82}] m6
        rect 2.8 [expr {$cy - 0.6}] 4.0 [expr {$cy + 0.6}] m5
        rect 3.09 [expr {$cy - 0.31}] 3.71 [expr {$cy + 0.31}] v5
        via 3.4 $cy v4 m4 m5
        via 3.4 $cy v3 m3 m4
        rect 3.15 $cy 3.65 [dict get $collector_track $net] m3
        set feed_at [feed_y $feed [expr {$dir > 0 ? "A" : "B"}]]
        rect -2.5 [expr {$cy + $dir * 2.0}] -1.3 [expr {$feed_at + $dir * 0.25}] m5
        via -1.9 $feed_at v4 m4 m5
        via -1.9 $feed_at v3 m3 m4
    }

    # supply decoupling under the stage, its bottom plate tied down to the substrate tie
    set decap_y [expr {$tie_y - 2.4 - 18.6}]
    place $decap 0 $decap_y
    foreach x {-12 12} {
        rect [expr {$x - 0.6}] [expr {$decap_y + 18.1}] [expr {$x + 0.6}] [expr {$tie_y + 0.25}] m5
        via $x $tie_y v4 m4 m5
        via $x $tie_y v3 m3 m4
        via $x $tie_y v2 m2 m3
        via $x $tie_y v1 m1 m2
    }

    # port labels on the stage's tracks
    foreach net {outp outn rep} {
        set y [dict get $collector_track $net]
        lassign $span($net) low high
        if {$net ne "rep"} { set low [expr {$low + 0.75}] }
        rect [expr {$low - 0.2}] [expr {$y - 0.2}] [expr {$low + 0.2}] [expr {$y + 0.2}] m3
        port_label [port_name $prefix $net] m3
    }
    foreach net {inp inn line} {
        set joiner $feed_joiner($net)
        set y [feed_y $net B]
        rect [expr {-$joiner - 0.2}] [expr {$y - 0.2}] [expr {-$joiner + 0.2}] [expr {$y + 0.2}] m3
        port_label [port_name $prefix $net] m3
    }
}

# Peak stages mirrored about the main
set stages [list \
    [list [expr {-$stage_pitch}] 1 p1] \
    [list 0 1 main] \
    [list $stage_pitch -1 p2]]
foreach stage $stages {
    lassign $stage center mirror prefix
    draw_stage $center $mirror $prefix
}

# Substrate ties along both long edges, shared by the three stages
set x0 0
set sign 1
set tie_half [expr {1.5 * $stage_pitch}]
foreach y [list $tie_y [mirror_y $tie_y]] {
    rect -$tie_half [expr {$y - 0.4}] $tie_half [expr {$y + 0.4}] psd
    rect [expr {-$tie_half + 0.2}] [expr {$y - 0.18}] [expr {$tie_half - 0.2}] [expr {$y + 0.18}] psc
    rect -$tie_half [expr {$y - 0.4}] $tie_half [expr {$y + 0.4}] m1
}

# Supply strap over the three decoupling top plates
set decap_y [expr {$tie_y - 2.4 - 18.6}]
rect -$stage_pitch [expr {$decap_y - 1.0}] $stage_pitch [expr {$decap_y + 1.0}] m6

rect -1.0 [expr {$decap_y - 0.8}] 1.0 [expr {$decap_y + 0.8}] m6
port_label vcc m6
rect [expr {-$tie_half + 0.4}] [expr {$tie_y - 0.3}] [expr {-$tie_half + 1.0}] [expr {$tie_y + 0.3}] m1
port_label gnd m1

gds write $::env(CORE_GDS)
quit -noprompt
