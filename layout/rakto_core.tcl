# RAKTO delay line core layout

# Device sizes, equal to rakto_dcell, rakto_interp and rakto_core (W is the total width)
set load_w 11.0    ;# tau(V_floor) under 63 ps at ss with the drawn tap wiring
set load_l 0.35
set load_nf 2
set pair_w 8.0
set pair_l 0.15
set pair_nf 2
set tail_w 40.0
set tail_l 0.15
set tail_nf 4
set res_model res_high_po_0p69
set res_w 0.69
set res_l 0.6         ;# even phases and the odd phase resistors from the earlier tap
set res_l_late 1.25   ;# odd phase weighted toward the earlier tap
set replica_w 0.84
set replica_l 0.15
set gate_load_w 8.0
set gate_load_l 0.15

# Floorplan in um: slice pitch, tap bus split, device columns, metal3 jumpers and tap routes
set pitch 15.2
set split 8.3
set res_left 0.415
set replica_x {12.77 14.35}
set tail_x 4.2
set pair_left 8.025
set load_left 3.96
set jumper_in_p 5.2
set jumper_in_n 7.5
# Each output jumper runs down between drain risers of its own side, because a jumper over the
# other side's risers couples p to n, which the differential swing doubles.
set jumper_out_p 11.185
set jumper_out_n 9.0
set tap_route_p 1.5
set tap_route_n 3.2
set out_dir [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "."}]

units internal
drc off

proc u {value} { return [expr {int(round($value * 200.0))}] }

proc check {condition message} {
    if {![uplevel 1 [list expr $condition]]} {
        puts stderr "layout error: $message"
        exit 1
    }
}

# Paint a rectangle and remember it with its net for the short check below
set shapes {}
proc rect {layer x1 y1 x2 y2 {net ""}} {
    set left [expr {min($x1, $x2)}]
    set right [expr {max($x1, $x2)}]
    set low [expr {min($y1, $y2)}]
    set high [expr {max($y1, $y2)}]
    box values [u $left] [u $low] [u $right] [u $high]
    paint $layer
    if {$net ne ""} { lappend ::shapes [list $layer $net $left $low $right $high] }
}

proc hwire {layer y x1 x2 width net} {
    rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}] $net
}

proc vwire {layer x y1 y2 width net} {
    rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2 $net
}

# Fail on own wiring closer than the metal spacing to another net, or on metal1 to a piece of
# its own net that it does not touch; device cells are not included
proc check_shorts {what} {
    set space [dict create metal1 0.14 metal2 0.14 metal3 0.3]
    set count [llength $::shapes]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $::shapes $i] layer net x1 y1 x2 y2
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $::shapes $j] other_layer other_net a1 b1 a2 b2
            if {$other_layer ne $layer} { continue }
            set gap [dict get $space $layer]
            set near [expr {$a1 < $x2 + $gap && $x1 < $a2 + $gap && $b1 < $y2 + $gap && $y1 < $b2 + $gap}]
            set touch [expr {$a1 <= $x2 && $x1 <= $a2 && $b1 <= $y2 && $y1 <= $b2}]
            if {$near && ($other_net ne $net || (!$touch && $layer eq "metal1"))} {
                puts stderr "layout error: $what: $layer of $net at ($x1, $y1) meets $other_net at ($a1, $b1)"
                exit 1
            }
        }
    }
}

# Record vias and paint them last, so that no wire painted later covers a cut
set vias {}
proc via {kind x y net} { lappend ::vias [list $kind $x $y $net] }

proc paint_vias {} {
    foreach item $::vias {
        lassign $item kind x y net
        if {$kind eq "via1"} {
            rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}] $net
            rect metal2 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}] $net
            rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
        } else {
            rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}] $net
            rect via2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
        }
    }
    set ::vias {}
}

# Make one kit device cell, W per finger as the generator takes it
proc device {model w l nf gate} {
    set top [expr {$gate eq "top"}]
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$model w $w l $l nf $nf \
        topc $top botc [expr {1 - $top}] guard 1 viagl 100 viagr 100]
    lassign [cellname list property $cell FIXED_BBOX] x1 y1 x2 y2
    return [list $cell [expr {($x2 - $x1) / 200.0}] [expr {($y2 - $y1) / 200.0}] $l $nf]
}

# Track heights by name, and the x extent of each local track
array set track_y {}
array set track_x {}

proc connect {track net x} {
    via via1 $x $::track_y($track) $net
    if {[info exists ::track_x($track)]} {
        lassign $::track_x($track) name low high
        set ::track_x($track) [list $net [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        set ::track_x($track) [list $net $x $x]
    }
}

proc extend {track net x} {
    connect $track $net $x
    set ::vias [lrange $::vias 0 end-1]
}

proc paint_tracks {} {
    foreach track [array names ::track_x] {
        lassign $::track_x($track) net low high
        hwire metal2 $::track_y($track) [expr {$low - 0.3}] [expr {$high + 0.3}] 0.3 $net
    }
    array unset ::track_x
}

# Run a vertical metal1 wire from a device terminal to a track, past it by 0.2 um
proc riser {x from track net} {
    set y $::track_y($track)
    set end [expr {$y > $from ? $y + 0.2 : $y - 0.2}]
    vwire metal1 $x $from $end 0.23 $net
    connect $track $net $x
}

# Take a strip down on metal3 through the device to a track below it. The load drains leave
# this way because the gate strap blocks metal1 below them, and a rise over the loads to a
# track beside the supply rail costs more tap capacitance.
proc drop {x from track net} {
    set y $::track_y($track)
    set via_y [expr {$from - 0.45}]
    via via1 $x $from $net
    vwire metal2 $x [expr {$via_y - 0.25}] [expr {$from + 0.25}] 0.4 $net
    via via2 $x $via_y $net
    vwire metal3 $x [expr {$y - 0.2}] [expr {$via_y + 0.2}] 0.4 $net
    via via2 $x $y $net
    extend $track $net $x
}

# Place a device by its bottom edge; source and drain strips, gate and guard ring to tracks
proc place {dev x bottom strips strip_tracks gate gate_track guard guard_track} {
    lassign $dev cell width height l nf
    set y [expr {$bottom + $height / 2.0}]
    getcell $cell child 0 0 parent [u $x] [u $y]
    set finger [expr {$l + 0.29}]
    set up [expr {$::track_y($guard_track) > $y}]

    # run each source and drain strip to its track
    for {set i 0} {$i <= $nf} {incr i} {
        set strip_x [expr {$x + ($i - $nf / 2.0) * $finger}]
        set track [lindex $strip_tracks $i]
        if {[string match drop:* $track]} {
            drop $strip_x $y [string range $track 5 end] [lindex $strips $i]
        } else {
            riser $strip_x $y $track [lindex $strips $i]
        }
    }

    # join the gate contacts and run them to the gate track
    set pad [expr {$up ? $bottom + 0.51 : $bottom + $height - 0.51}]
    set first [expr {$x - ($nf - 1) / 2.0 * $finger}]
    if {$nf > 1} {
        hwire metal1 $pad [expr {$first - 0.145}] [expr {2 * $x - $first + 0.145}] 0.23 $gate
    }
    riser $x $pad $gate_track $gate

    # run both guard ring sides to the supply
    foreach side {-1 1} {
        riser [expr {$x + $side * $width / 2.0}] $y $guard_track $guard
    }
}

# Place gate-only loads: source, drain and guard rings on one VSS bar, gates run to tracks
proc gate_loads {dev xs bottom gates gate_tracks} {
    lassign $dev cell width height l nf
    set y [expr {$bottom + $height / 2.0}]
    set up [expr {$::track_y([lindex $gate_tracks 0]) > $y}]
    set bar [expr {$up ? $bottom - 0.25 : $bottom + $height + 0.25}]
    foreach x $xs gate $gates gate_track $gate_tracks {
        getcell $cell child 0 0 parent [u $x] [u $y]
        foreach side {-0.5 0.5} {
            vwire metal1 [expr {$x + $side * ($l + 0.29)}] $y $bar 0.23 VSS
        }
        foreach side {-1 1} {
            vwire metal1 [expr {$x + $side * $width / 2.0}] $bar $y 0.23 VSS
        }
        riser $x [expr {$up ? $bottom + $height - 0.51 : $bottom + 0.51}] $gate_track $gate
    }
    set left [expr {[lindex $xs 0] - $width / 2.0}]
    set right [expr {[lindex $xs end] + $width / 2.0}]
    hwire metal1 $bar [expr {$left - 0.115}] [expr {$right + 0.115}] 0.23 VSS
    riser $right $bar VSS VSS
}

# Make the device cells
set load [device pfet_01v8_lvt [expr {$load_w / $load_nf}] $load_l $load_nf bottom]
set pair [device nfet_01v8_lvt [expr {$pair_w / $pair_nf}] $pair_l [expr {$pair_nf / 2}] top]
# Draw the tail fingers as separate devices, because the kit generator puts the gate contacts
# of 0.15 um fingers on alternate sides.
set tail [device nfet_01v8 [expr {$tail_w / $tail_nf}] $tail_l 1 top]
set replica [device nfet_01v8 $replica_w $replica_l 1 bottom]
set replica_up [device nfet_01v8 $replica_w $replica_l 1 top]
set gate_load [device nfet_01v8_lvt $gate_load_w $gate_load_l 1 bottom]

# Make the two resistor arrays of the interpolator, the second for the odd phase resistors from
# the later tap. The rings stand 0.45 um apart, because abutted rings of unequal height put their
# diffusion contacts too close.
proc res_array {nx l vias} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$::res_model \
        w $::res_w l $l nx $nx guard 1 viagl $vias]
    lassign [cellname list property $cell FIXED_BBOX] x1 y1 x2 y2
    return [list $cell [expr {($x2 - $x1) / 200.0}] [expr {($y2 - $y1) / 200.0}] $l $nx]
}
set res_arrays [list [res_array 6 $res_l 100] [res_array 2 $res_l_late 0]]
set res_gap 0.45
set res_pitch [expr {$res_w + 0.48}]
set res_width 0.0
set res_pos {}
foreach array $res_arrays {
    lassign $array cell width height l nx
    set center [expr {$res_left + $res_width + $width / 2.0}]
    for {set i 0} {$i < $nx} {incr i} {
        lappend res_pos [expr {$center + ($i - ($nx - 1) / 2.0) * $res_pitch}]
    }
    set res_width [expr {$res_width + $width + $res_gap}]
}
set res_width [expr {$res_width - $res_gap}]
set res_height [lindex $res_arrays 0 2]

# Stack the tracks and rows from the bottom edge
set track_y(pe_p) 0.8
set track_y(pe_n) 1.4
set track_y(po_p) $track_y(pe_p)
set track_y(po_n) $track_y(pe_n)
set res_drop 0.0
foreach array $res_arrays { set res_drop [expr {max($res_drop, [lindex $array 2] - $res_height)}] }
set res_y [expr {max(2.0, 1.2 + $res_drop) + $res_height / 2.0}]
set y [expr {$res_y + $res_height / 2.0 + 0.9}]
set track_y(bus_n) $y
set track_y(bus_p) [expr {$y + 1.8}]
set track_y(VSS) [expr {$y + 2.95}]
set track_y(tail) [expr {$y + 3.75}]
set nmos_bottom [expr {$y + 4.25}]
set nmos_height [expr {max([lindex $pair 2], [lindex $tail 2])}]

# Keep the input tracks just above the pair, clear of vbn, so the gate risers stay short
set pair_top [expr {$nmos_bottom + [lindex $pair 2]}]
set track_y(inn) [expr {$pair_top + 0.45}]
set track_y(inp) [expr {$pair_top + 1.35}]

# Stack the gate tracks and the loads. The load drains drop to g_out, so no track runs above them.
set y [expr {$nmos_bottom + $nmos_height + 0.6}]
foreach name {vbn g_out vctrl} gap {0.9 0.7 0.6} {
    set track_y($name) $y
    set y [expr {$y + $gap}]
}
set pmos_bottom $y
set y [expr {$y + [lindex $load 2]}]
set track_y(VPWR) [expr {$y + 0.7}]
set core_top [expr {$y + 1.4}]
set rails [list VPWR 0.8 vctrl 0.3 vbn 0.3 VSS 0.8]

# Check that the rows fit the pitch and the jumpers sit on their own bus segments
set load_width [lindex $load 1]
check {$load_left + 4 * $load_width + 0.3 < $pitch} "load row runs past the slice"
check {$pair_left + 4 * [lindex $pair 1] < $pitch} "input pair runs past the slice"
set tail_width [expr {$tail_nf * [lindex $tail 1]}]
check {$tail_x + $tail_width / 2.0 + 0.3 < $pair_left} "tail reaches the input pair"
check {[lindex $replica_x 0] - [lindex $replica 1] / 2.0 - 0.45 > $res_left + $res_width} \
    "replicas reach the resistor arrays"
check {[lindex $replica_x 1] + [lindex $replica 1] / 2.0 + 0.45 < $pitch + $res_left} \
    "replicas reach the next slice"
check {[lindex $replica_x 0] > $split + 0.5} "replicas off the output bus"
check {$res_left + $res_width + 0.5 < $pitch} "resistor array reaches the next slice"
check {max($jumper_in_p, $jumper_in_n) + 0.45 < $split && min($jumper_out_p, $jumper_out_n) - 0.45 > $split} \
    "bus split between the jumpers"
check {$load_nf % 2 == 0 && $pair_nf % 2 == 0} "loads and input pair need an even finger count"
check {$tap_route_p > 0.6 && max($tap_route_p, $tap_route_n) + 0.75 < min($jumper_in_p, $jumper_in_n) && abs($tap_route_p - $tap_route_n) > 0.8} \
    "tap routes off the input bus segments"

# Draw the delay cell: loads mirrored, input pair ABBA, tail, jumpers and tap bus
cellname create rakto_dcell
load rakto_dcell
foreach {net width} $rails { hwire metal2 $track_y($net) 0 $pitch $width $net }
foreach net {p n} {
    hwire metal2 $track_y(bus_$net) 0 [expr {$split - 0.15}] 0.3 in_$net
    hwire metal2 $track_y(bus_$net) [expr {$split + 0.15}] $pitch 0.3 out_$net
}
rect nwell 0 [expr {$pmos_bottom - 0.265}] $pitch [expr {$pmos_bottom + [lindex $load 2] + 0.265}]

set x [expr {$load_left + $load_width / 2.0}]
foreach net {n n p p} gate {out_n vctrl vctrl out_p} {
    set gate_track [expr {$gate eq "vctrl" ? "vctrl" : "g_out_$net"}]
    set track_y(g_out_$net) $track_y(g_out)
    set strips {}
    set tracks {}
    for {set i 0} {$i <= $load_nf} {incr i} {
        lappend strips [expr {$i % 2 ? "out_$net" : "VPWR"}]
        lappend tracks [expr {$i % 2 ? "drop:g_out_$net" : "VPWR"}]
    }
    place $load $x $pmos_bottom $strips $tracks $gate $gate_track VPWR VPWR
    set x [expr {$x + $load_width}]
}

set x [expr {$pair_left + [lindex $pair 1] / 2.0}]
foreach net {n p p n} gate {in_p in_n in_n in_p} outer {1 0 1 0} {
    set strips {}
    set tracks {}
    for {set i 0} {$i <= $pair_nf / 2} {incr i} {
        set drain [expr {($i + $outer) % 2}]
        lappend strips [expr {$drain ? "out_$net" : "tail"}]
        lappend tracks [expr {$drain ? "bus_$net" : "tail"}]
    }
    place $pair $x $nmos_bottom $strips $tracks $gate [expr {$gate eq "in_p" ? "inp" : "inn"}] VSS VSS
    set x [expr {$x + [lindex $pair 1]}]
}
set x [expr {$tail_x - ($tail_nf - 1) / 2.0 * [lindex $tail 1]}]
for {set i 0} {$i < $tail_nf} {incr i} {
    set strips [expr {$i % 2 ? {tail VSS} : {VSS tail}}]
    place $tail $x $nmos_bottom $strips $strips vbn vbn VSS VSS
    set x [expr {$x + [lindex $tail 1]}]
}

# join the output tracks to the bus right of the split, the input tracks left of it
foreach net {p n} jumper [list $jumper_out_p $jumper_out_n] {
    vwire metal3 $jumper [expr {$track_y(bus_$net) - 0.2}] [expr {$track_y(g_out) + 0.2}] 0.4 out_$net
    extend g_out_$net out_$net $jumper
    via via2 $jumper $track_y(g_out) out_$net
    via via2 $jumper $track_y(bus_$net) out_$net
}
foreach net {p n} jumper [list $jumper_in_p $jumper_in_n] track {inp inn} {
    vwire metal3 $jumper [expr {$track_y(bus_$net) - 0.2}] [expr {$track_y($track) + 0.2}] 0.4 in_$net
    extend $track in_$net $jumper
    via via2 $jumper $track_y($track) in_$net
    via via2 $jumper $track_y(bus_$net) in_$net
}
foreach track {VPWR vctrl vbn VSS} { unset -nocomplain track_x($track) }
paint_tracks
paint_vias

# Draw the interpolator: R1 R2 R3 R5 R6 R7 R8 R4, heads on the tap bus, tails to the phases
# The p and n resistors of each tap stand in groups of their own, because neighbouring p and n
# heads couple the two sides of a tap, which the differential swing doubles.
cellname create rakto_interp
load rakto_interp
set res_top [expr {$res_y + $res_height / 2.0}]
set pad_top [expr {$res_y + ($res_l - 0.16) / 2.0 + 0.5}]
set pad_bottoms {}
set x $res_left
foreach array $res_arrays {
    lassign $array cell width height l nx
    set y [expr {$res_top - $height / 2.0}]
    getcell $cell child 0 0 parent [u [expr {$x + $width / 2.0}]] [u $y]
    for {set i 0} {$i < $nx} {incr i} { lappend pad_bottoms [expr {$y - ($l - 0.16) / 2.0 - 0.5}] }
    set x [expr {$x + $width + $res_gap}]
}
set shift [expr {$res_w / 2.0 - 0.25}]
foreach position {0 1 2 3 4 5 6 7} head {in_p in_p in_p in_n in_n in_n out_n out_p} \
        tail_net {pe_p pe_p po_p pe_n pe_n po_n po_n po_p} {
    set x [lindex $res_pos $position]
    set pad_bottom [lindex $pad_bottoms $position]
    set net [lindex [split $head _] 1]

    # slide the head riser along its contact until it clears the cell wiring
    set top [expr {$track_y(bus_$net) + 0.2}]
    foreach try [list 0.0 [expr {-$shift}] $shift] {
        set offset $try
        set clear 1
        foreach shape $shapes {
            lassign $shape layer other a1 b1 a2 b2
            if {$layer ne "metal1" || $other eq $head} { continue }
            if {$b1 < $top + 0.14 && $b2 > $pad_top - 0.14
                    && $a1 < $x + $try + 0.27 && $a2 > $x + $try - 0.27} { set clear 0 }
        }
        if {$clear} { break }
    }
    vwire metal1 [expr {$x + $offset}] $pad_top [expr {$track_y(bus_$net) + 0.2}] 0.26 $head
    via via1 [expr {$x + $offset}] $track_y(bus_$net) $head
    vwire metal1 $x 0 $pad_bottom 0.26 $tail_net
    connect $tail_net $tail_net $x
}

# tie the guard ring to the VSS rail above
set guard_x $res_left
vwire metal1 $guard_x $res_y [expr {$track_y(VSS) + 0.3}] 0.23 VSS
via via1 $guard_x $track_y(VSS) VSS
paint_tracks
paint_vias

# Make the slice and the gate-only fbbuf input replica pair, which sits on the output taps beside
# the resistors
cellname create rakto_slice
load rakto_slice
getcell rakto_dcell child 0 0 parent 0 0
getcell rakto_interp child 0 0 parent 0 0

cellname create rakto_fbreplica
load rakto_fbreplica
gate_loads $replica_up $replica_x [expr {$res_top - [lindex $replica_up 2]}] {out_n out_p} {bus_n bus_p}
paint_tracks
paint_vias
check_shorts "slice"

# Place cell A, slices 0 to 17 and cell 18
set shapes {}
cellname create rakto_core
load rakto_core
getcell rakto_dcell child 0 0 parent 0 0
for {set k 0} {$k <= 17} {incr k} {
    getcell rakto_slice child 0 0 parent [u [expr {($k + 1) * $pitch}]] 0
    if {$k >= 1 && $k <= 15 && $k != 5} {
        getcell rakto_fbreplica child 0 0 parent [u [expr {($k + 1) * $pitch}]] 0
    }
}
set end [expr {19 * $pitch}]
set gate_load_x [list [expr {$end + 2.0}] [expr {$end + 4.1}]]
set width [expr {$end + 6.5}]
foreach {net rail_width} $rails {
    hwire metal2 $track_y($net) 0 $end $rail_width $net
}
hwire metal2 $track_y(VSS) 0 $width 0.8 VSS

# Draw cell 18 as the gates of an input pair on tap 17, with no tail or loads, because it
# only has to give the last slice the input load of a next cell.
foreach net {p n} {
    hwire metal2 $track_y(bus_$net) [expr {$end - 0.3}] [expr {$end + 5.0}] 0.3 tap17_$net
}
gate_loads $gate_load $gate_load_x $nmos_bottom {tap17_p tap17_n} {bus_p bus_n}
array unset track_x

# bring taps 0, 5 and 16 up to the top edge over equal routes, from the input bus of the next slice
foreach k {0 5 16} {
    set base [expr {($k + 2) * $pitch}]
    foreach net {p n} route [list $tap_route_p $tap_route_n] {
        vwire metal3 [expr {$base + $route}] [expr {$track_y(bus_$net) - 0.2}] $core_top 0.5 tap${k}_$net
        via via2 [expr {$base + $route}] $track_y(bus_$net) tap${k}_$net
    }
}
paint_vias

# Label the ports in the order of the schematic
set index 0
proc pin {name layer x1 y1 x2 y2} {
    incr ::index
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $::index
}
foreach net {p n} {
    set y $track_y(bus_$net)
    pin ref$net metal2 0 [expr {$y - 0.15}] 0.6 [expr {$y + 0.15}]
}
foreach net {vctrl vbn VPWR VSS} {
    set half [expr {[dict get $rails $net] / 2.0}]
    pin $net metal2 0 [expr {$track_y($net) - $half}] 0.6 [expr {$track_y($net) + $half}]
}
foreach k {0 5 16} {
    foreach net {p n} route [list $tap_route_p $tap_route_n] {
        set x [expr {($k + 2) * $pitch + $route}]
        pin tap${k}_$net metal3 [expr {$x - 0.25}] [expr {$core_top - 0.5}] [expr {$x + 0.25}] $core_top
    }
}
proc phase_pins {slice even odd} {
    set base [expr {($slice + 1) * $::pitch}]
    foreach name [list ${even}_p ${even}_n ${odd}_p ${odd}_n] position {0 3 7 6} {
        set x [expr {$base + [lindex $::res_pos $position]}]
        pin $name metal1 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] 0.4
    }
}
for {set k 1} {$k <= 16} {incr k} { phase_pins $k ph[expr {2 * $k - 2}] ph[expr {2 * $k - 1}] }
phase_pins 0 dm2 dm1
phase_pins 17 d32 d33

# Write the GDS and the cells
select top cell
puts "core size [expr {[lindex [box values] 2] / 200.0}] x [expr {[lindex [box values] 3] / 200.0}] um"
cd $out_dir
writeall force
gds write rakto_core.gds
puts "wrote [file normalize rakto_core.gds]"
quit -noprompt
