# ----------------------------------------------------------------------------
# gvs_core.tcl   Magic layout of the vector modulator core
# ----------------------------------------------------------------------------

# ============================================================================
# Device sizes (total width in um, length in um, fingers)
# ============================================================================
set vm_pair_w      12;    set vm_pair_l      0.13;  set vm_pair_ng      4   ;# gvs_vmslice M1, M2
set vm_switch_w    10;    set vm_switch_l    0.13;  set vm_switch_ng    2   ;# gvs_vmslice S1 to S6
set tail_w         48;    set tail_l         0.5;   set tail_ng         8   ;# gvs_dac units and dummies
set vga_pair_w     18;    set vga_pair_l     0.13;  set vga_pair_ng     6   ;# gvs_vgaunit M1, M2
set vga_tail_w     48;    set vga_tail_l     0.5;   set vga_tail_ng     8   ;# gvs_vgaunit M3
set vga_switch_w   6;     set vga_switch_l   0.13;  set vga_switch_ng   1   ;# gvs_vgaunit S1 to S6

# ============================================================================
# Floorplan
# ============================================================================

# Slice order along x, half and segment (segments of 5, 4, 3 and 1 units).
# The I and Q centroids differ by 1/13 of a pitch, the least that 13 units in a
# row allow, and the single-unit segments sit on the centre line.
set vm_order {i1 q0 q1 i0 i0 q0 q2 i2 i2 q1 q2 i1 i3 q3 q1 i1 i0 q0 q0 i0 i0 q2 q0 i2 i1 q1}

# VGA unit order, by group (0 always on, 1 to 7 on lines g_*_0 to g_*_6)
set vga_order {7 4 6 6 7 3 0 5 0 7 6 1 2 4 5 5 0 7 6 3 7 7 4 6}

set device_gap   0.4
set track_pitch  0.7
set rf_pitch     1.4
set rf_nets      {vip vin vqp vqn t1p t1n vgp vgn t2p t2n}
set track_edge   0.6
set end_band     7.0

set out_gds      build/layout/gvs_core.gds

# ============================================================================
# Helpers
# ============================================================================
proc snap {v} { format %.3f [expr {round($v * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box values [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.3}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - 0.15}] [expr {$y - $h}] [expr {max($x1, $x2) + 0.15}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 {width 0.2}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2)}] [expr {$x + $h}] [expr {max($y1, $y2)}]
}

# Via between metal n and n+1, with at least 0.05 um of metal on every side
proc via {n x y {pad 0.3}} {
    set lower m$n
    set upper m[expr {$n + 1}]
    set h [expr {$pad / 2.0}]
    rect $lower [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    rect $upper [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    rect via$n [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Kit device with its gate contacts on one side only, so that the source and
# drain straps leave on the other side. Returns the cell and its terminals.
# The guard ring is pushed 0.1 um further out than the generator's default,
# because on the side without a poly contact its pSD comes within 0.22 um of
# the gate (pSD.j asks for 0.30 um). The drain and source vias cover 40 % of
# the finger. At full cover they come within 0.15 um of the gate strap on long
# devices (M2.b), and the shorter Metal2 straps load the outputs less.
proc device {w l ng gate_side} {
    set topc [expr {$gate_side eq "top"}]
    set cell [magic::gencell_makecell sg13g2::sg13_lv_nmos \
        w [expr {double($w) / $ng}] l $l nf $ng m 1 guard 1 conn_gates 1 \
        doports 1 topc $topc botc [expr {1 - $topc}] set_y_to_guard 0.32 viasrc 40 viadrn 40]
    load $cell
    select top cell
    lassign [box values] left bottom right top
    set first [expr {$ng == 1 ? "D" : "D0"}]
    set second [expr {$ng == 1 ? "S" : "S1"}]
    findlabel $first;  set x0 [lindex [box values] 0]
    findlabel $second; set x1 [lindex [box values] 0]
    findlabel G;       set gate_y [lindex [box values] 1]
    findlabel B;       set ring_y [lindex [box values] 1]
    set bars {}
    for {set k 0} {$k <= $ng} {incr k} {
        lappend bars [list [expr {$x0 + $k * ($x1 - $x0)}] [expr {$k % 2 ? "S" : "D"}]]
    }
    set gate_x [expr {$x0 + ($ng / 2 + 0.5) * ($x1 - $x0)}]
    return [dict create cell $cell left $left right $right bottom $bottom top $top \
        bars $bars gate_x $gate_x gate_y $gate_y ring_y $ring_y]
}

proc place {dev x y} {
    box values [snap $x] [snap $y] [snap $x] [snap $y]
    getcell [dict get $dev cell] child 0 0
}

# The same device mirrored left to right about its origin: its bars and gate
# lie at the negated offsets
proc place_mirrored {dev x y} {
    box values [snap $x] [snap $y] [snap $x] [snap $y]
    getcell [dict get $dev cell] h child 0 0
}

proc mirrored {dev} {
    set bars {}
    foreach bar [dict get $dev bars] {
        lassign $bar dx kind
        lappend bars [list [expr {-$dx}] $kind]
    }
    dict set dev bars $bars
    dict set dev gate_x [expr {-[dict get $dev gate_x]}]
    return $dev
}

# Strap the bars of one kind (D or S) from a device at (x, y) to a track
proc bars_to {dev x y kind ytrack} {
    set xs {}
    foreach bar [dict get $dev bars] {
        lassign $bar dx bkind
        if {$bkind ne $kind} continue
        set bx [expr {$x + $dx}]
        vwire m2 $bx $y $ytrack
        via 2 $bx $ytrack
        lappend xs $bx
    }
    return $xs
}

# The gate leaves over one contact, where the strap's via tabs are
proc gate_to {dev x y ytrack} {
    set gx [expr {$x + [dict get $dev gate_x]}]
    set gy [expr {$y + [dict get $dev gate_y]}]
    vwire m2 $gx $gy $ytrack
    via 2 $gx $ytrack
}

# Source strap of a switch straight up to the pair drain riser at x_riser,
# over the device, so that no source wire runs beside the drain wires
proc source_up {dev x y x_riser} {
    foreach bar [dict get $dev bars] {
        lassign $bar dx kind
        if {$kind ne "S"} continue
        set bx [expr {$x + $dx}]
        via 2 $bx $y
        hwire m3 $y [expr {min($bx, $x_riser) - 0.2}] [expr {max($bx, $x_riser) + 0.2}]
    }
    via 3 $x_riser $y
}

# Local track piece over the given x positions, at least 0.6 um long
proc piece {y xs} {
    set lo [tcl::mathfunc::min {*}$xs]
    set hi [tcl::mathfunc::max {*}$xs]
    if {$hi - $lo < 0.3} { set lo [expr {$lo - 0.15}]; set hi [expr {$hi + 0.15}] }
    hwire m3 $y $lo $hi
}

# Row and channel stacking from the bottom up
set cursor 0.0
array set track {}
set rows {}

# RF tracks get a wider pitch on both sides to keep their load down
proc channel {name nets} {
    global cursor track track_pitch rf_pitch rf_nets track_edge
    set y [expr {$cursor + $track_edge}]
    set previous ""
    foreach net $nets {
        if {$previous ne ""} {
            set rf [expr {$net in $rf_nets || $previous in $rf_nets}]
            set y [expr {$y + ($rf ? $rf_pitch : $track_pitch)}]
        }
        set track($name.$net) $y
        set previous $net
    }
    set cursor [expr {$y + $track_edge}]
}

proc row {dev} {
    global cursor device_gap rows
    set y [expr {$cursor + $device_gap - [dict get $dev bottom]}]
    set cursor [expr {$y + [dict get $dev top] + $device_gap}]
    lappend rows [expr {$y + [dict get $dev ring_y]}]
    return $y
}

# ============================================================================
# Devices and pitch
# ============================================================================
cellname create gvs_core

set tail_dn     [device $tail_w $tail_l $tail_ng top]
set tail_up     [device $vga_tail_w $vga_tail_l $vga_tail_ng bottom]
set vm_pair     [device $vm_pair_w $vm_pair_l $vm_pair_ng top]
set vm_switch   [device $vm_switch_w $vm_switch_l $vm_switch_ng bottom]
set vm_switch_dn [device $vm_switch_w $vm_switch_l $vm_switch_ng top]
set vga_pair    [device $vga_pair_w $vga_pair_l $vga_pair_ng top]
set vga_switch  [device $vga_switch_w $vga_switch_l $vga_switch_ng bottom]
set vga_neutral [mirrored $vga_switch]

load gvs_core

proc width {dev} { expr {[dict get $dev right] - [dict get $dev left]} }
set half_cell 0
foreach dev [list $vm_pair $vm_switch $vga_pair $vga_switch] {
    set half_cell [expr {max($half_cell, [width $dev] + $device_gap)}]
}
set pitch [expr {max([width $tail_dn], [width $tail_up]) + $device_gap}]
set pitch [expr {max($pitch, 2 * $half_cell)}]
set pitch [expr {ceil($pitch / 0.04) * 0.04}]
set quarter [expr {$pitch / 4.0}]
# centre of a VGA on switch and of its mirrored neutralising switch from the riser
set neutral_offset [expr {ceil(([width $vga_switch] + $device_gap) / 2.0 / 0.04) * 0.04}]

set slices [llength $vm_order]
set units  [llength $vga_order]
proc column {p} { global pitch; expr {($p + 0.5) * $pitch} }
set vga_shift [expr {($slices - $units) * $pitch / 2.0}]

set x_left  [expr {-$pitch - $end_band}]
set x_right [expr {($slices + 1) * $pitch + $end_band}]

# ============================================================================
# Unit tail array, one active row inside a ring of dummies
# ============================================================================
channel k0 {vss}
set y_dummy_low [row $tail_dn]
channel k1 {vss_gate vss tail}
set y_tail [row $tail_dn]
channel k2 {nbias vss_gate vss}
set y_dummy_high [row $tail_dn]

for {set p -1} {$p <= $slices} {incr p} {
    set x [column $p]
    place $tail_dn $x $y_dummy_low
    place $tail_dn $x $y_tail
    place $tail_dn $x $y_dummy_high
    bars_to $tail_dn $x $y_dummy_low D $track(k0.vss)
    bars_to $tail_dn $x $y_dummy_low S $track(k0.vss)
    gate_to $tail_dn $x $y_dummy_low $track(k1.vss_gate)
    bars_to $tail_dn $x $y_dummy_high D $track(k2.vss)
    bars_to $tail_dn $x $y_dummy_high S $track(k2.vss)
    bars_to $tail_dn $x $y_tail S $track(k1.vss)
    if {$p < 0 || $p >= $slices} {
        bars_to $tail_dn $x $y_tail D $track(k1.vss)
        gate_to $tail_dn $x $y_tail $track(k2.vss_gate)
    } else {
        piece $track(k1.tail) [bars_to $tail_dn $x $y_tail D $track(k1.tail)]
        gate_to $tail_dn $x $y_tail $track(k2.nbias)
        via 3 $x $track(k1.tail)
    }
}

# ============================================================================
# Vector modulator slices
# ============================================================================
# The plus and minus rows face each other across one pair of output tracks.
# The minus switches sit one device width to the right of the plus switches,
# so that the straps from both rows never share an x position.
channel c0 {vss tail dadb}
set y_pair [row $vm_pair]
channel c1 {vss_a vip vin vss_b vqp vqn vss_c
    i_plus_0 i_plus_1 i_plus_2 i_plus_3 q_plus_0 q_plus_1 q_plus_2 q_plus_3}
set y_plus [row $vm_switch]
channel c2 {t1p t1n}
set y_minus [row $vm_switch_dn]
channel c3 {i_minus_0 i_minus_1 i_minus_2 i_minus_3 q_minus_0 q_minus_1 q_minus_2 q_minus_3
    i_dump_0 i_dump_1 i_dump_2 i_dump_3 q_dump_0 q_dump_1 q_dump_2 q_dump_3}
set y_dump [row $vm_switch]
channel c4 {vdd nbias}

set minus_shift [expr {[llength [dict get $vm_switch bars]] * \
    ([lindex [dict get $vm_switch bars] 1 0] - [lindex [dict get $vm_switch bars] 0 0])}]

for {set p -1} {$p <= $slices} {incr p} {
    gate_to $tail_dn [column $p] $y_dummy_high $track(c0.vss)
}

array set next_unit {i0 0 i1 5 i2 9 i3 12 q0 0 q1 5 q2 9 q3 12}
for {set p 0} {$p < $slices} {incr p} {
    set x [column $p]
    set half [string index [lindex $vm_order $p] 0]
    set segment [string index [lindex $vm_order $p] 1]

    # tail from the unit below
    vwire m4 $x $track(k1.tail) $track(c0.tail) 0.3
    via 3 $x $track(c0.tail)

    set tail_xs [list $x]
    foreach side {a b} sign {-1 1} {
        set xd [expr {$x + $sign * $quarter}]
        place $vm_pair $xd $y_pair
        place $vm_switch $xd $y_plus
        place $vm_switch_dn [expr {$xd + $minus_shift}] $y_minus
        place $vm_switch $xd $y_dump

        # unit pair
        set input [expr {$half eq "i" ? ($side eq "a" ? "vip" : "vin") : ($side eq "a" ? "vqp" : "vqn")}]
        gate_to $vm_pair $xd $y_pair $track(c1.$input)
        piece $track(c0.dadb) [concat [bars_to $vm_pair $xd $y_pair D $track(c0.dadb)] $xd]
        lappend tail_xs {*}[bars_to $vm_pair $xd $y_pair S $track(c0.tail)]

        # plus, minus and dump switches
        set straight [expr {$side eq "a" ? "t1p" : "t1n"}]
        set crossed  [expr {$side eq "a" ? "t1n" : "t1p"}]
        gate_to $vm_switch $xd $y_plus $track(c1.${half}_plus_$segment)
        bars_to $vm_switch $xd $y_plus D $track(c2.$straight)
        source_up $vm_switch $xd $y_plus $xd
        set xm [expr {$xd + $minus_shift}]
        gate_to $vm_switch_dn $xm $y_minus $track(c3.${half}_minus_$segment)
        bars_to $vm_switch_dn $xm $y_minus D $track(c2.$crossed)
        source_up $vm_switch_dn $xm $y_minus $xd
        gate_to $vm_switch $xd $y_dump $track(c3.${half}_dump_$segment)
        bars_to $vm_switch $xd $y_dump D $track(c4.vdd)
        source_up $vm_switch $xd $y_dump $xd

        # pair drain to its three switches
        vwire m4 $xd $track(c0.dadb) $y_dump 0.3
        via 3 $xd $track(c0.dadb)
    }
    piece $track(c0.tail) $tail_xs

    # Name the tail as in gvs_core.spice, so that benches can probe it
    set unit $next_unit($half$segment)
    incr next_unit($half$segment)
    box values [snap [expr {$x - 0.1}]] [snap [expr {$track(c0.tail) - 0.1}]] \
        [snap [expr {$x + 0.1}]] [snap [expr {$track(c0.tail) + 0.1}]]
    label t$half$unit c m3
}

# ============================================================================
# VGA units
# ============================================================================
set y_vga_tail [row $tail_up]
channel v1 {vss vtail dadb}
set y_vga_pair [row $vga_pair]
channel v2 {vss_a vgp vgn vss_b g_on_0 g_on_1 g_on_2 g_on_3 g_on_4 g_on_5 g_on_6 vdd}
set y_vga_on [row $vga_switch]
channel v3 {vss_a t2p t2n vss_b g_off_0 g_off_1 g_off_2 g_off_3 g_off_4 g_off_5 g_off_6 vss}
set y_vga_off [row $vga_switch]
channel v4 {vdd}

for {set u 0} {$u < $units} {incr u} {
    set x [expr {[column $u] + $vga_shift}]
    set group [lindex $vga_order $u]
    set on_line  [expr {$group == 0 ? "vdd" : "g_on_[expr {$group - 1}]"}]
    set off_line [expr {$group == 0 ? "vss" : "g_off_[expr {$group - 1}]"}]

    place $tail_up $x $y_vga_tail
    gate_to $tail_up $x $y_vga_tail $track(c4.nbias)
    bars_to $tail_up $x $y_vga_tail S $track(v1.vss)
    set vtail_xs [bars_to $tail_up $x $y_vga_tail D $track(v1.vtail)]

    foreach side {a b} sign {-1 1} {
        set xd [expr {$x + $sign * $quarter}]
        place $vga_pair $xd $y_vga_pair
        place $vga_switch $xd $y_vga_off

        gate_to $vga_pair $xd $y_vga_pair $track(v2.[expr {$side eq "a" ? "vgp" : "vgn"}])
        lappend vtail_xs {*}[bars_to $vga_pair $xd $y_vga_pair S $track(v1.vtail)]
        piece $track(v1.dadb) [concat [bars_to $vga_pair $xd $y_vga_pair D $track(v1.dadb)] $xd]

        # The on switch and, mirrored beside it, a switch that is always off
        # and goes to the other output: the pair drain riser runs between their
        # drain straps, so an off unit couples equally into t2p and t2n
        set straight [expr {$side eq "a" ? "t2p" : "t2n"}]
        set crossed  [expr {$side eq "a" ? "t2n" : "t2p"}]
        set xs [expr {$xd - $neutral_offset}]
        set xn [expr {$xd + $neutral_offset}]
        place $vga_switch $xs $y_vga_on
        place_mirrored $vga_switch $xn $y_vga_on
        gate_to $vga_switch $xs $y_vga_on $track(v2.$on_line)
        gate_to $vga_neutral $xn $y_vga_on $track(v2.vss_b)
        foreach dev [list $vga_switch $vga_neutral] xc [list $xs $xn] net [list $straight $crossed] {
            # both drain straps run up to the farther output track
            foreach xbar [bars_to $dev $xc $y_vga_on D $track(v3.$net)] {
                if {$net ne "t2n"} { vwire m2 $xbar $track(v3.$net) $track(v3.t2n) }
            }
            source_up $dev $xc $y_vga_on $xd
        }
        gate_to $vga_switch $xd $y_vga_off $track(v3.$off_line)
        bars_to $vga_switch $xd $y_vga_off D $track(v4.vdd)
        source_up $vga_switch $xd $y_vga_off $xd

        vwire m4 $xd $track(v1.dadb) $y_vga_off 0.3
        via 3 $xd $track(v1.dadb)
    }
    piece $track(v1.vtail) $vtail_xs
}

# ============================================================================
# Global tracks, end straps and ports
# ============================================================================
set local_nets {tail dadb vtail}
foreach key [array names track] {
    lassign [split $key .] channel_name net
    if {$net in $local_nets} continue
    hwire m3 $track($key) $x_left $x_right [expr {[string match vss* $net] || $net eq "vdd" ? 0.4 : 0.3}]
}

# Guard rings of every row to vss, through a via stack at each end
set x_vss_left  [expr {$x_left + 1.0}]
set x_vss_right [expr {$x_right - 1.0}]
foreach y_ring $rows {
    hwire m1 $y_ring $x_vss_left $x_vss_right 0.16
    foreach x [list $x_vss_left $x_vss_right] {
        via 1 $x $y_ring 0.4
        via 2 $x $y_ring 0.4
        via 3 $x $y_ring 0.4
    }
}

# Vertical end straps in metal 4, mirrored at both ends
set straps [list \
    vss   [lsort [array names track *.vss*]] \
    nbias {k2.nbias c4.nbias} \
    vdd   {c4.vdd v2.vdd v4.vdd}]
set offset 1.0
foreach {net keys} $straps {
    set ys {}
    foreach key $keys { lappend ys $track($key) }
    if {$net eq "vss"} { lappend ys {*}$rows }
    set lo [tcl::mathfunc::min {*}$ys]
    set hi [tcl::mathfunc::max {*}$ys]
    foreach x [list [expr {$x_left + $offset}] [expr {$x_right - $offset}]] {
        vwire m4 $x [expr {$lo - 0.15}] [expr {$hi + 0.15}] 0.6
        foreach key $keys { via 3 $x $track($key) }
    }
    set offset [expr {$offset + 1.2}]
}

# Port labels on metal 3 at the left end of each track
set ports {vip vin vqp vqn t1p t1n vgp vgn t2p t2n nbias vdd vss}
foreach half {i q} {
    foreach kind {plus minus dump} {
        for {set s 0} {$s < 4} {incr s} { lappend ports ${half}_${kind}_$s }
    }
}
for {set g 0} {$g < 7} {incr g} { lappend ports g_on_$g g_off_$g }
foreach port $ports {
    set key [lindex [lsort [array names track *.$port]] 0]
    set y $track($key)
    box values [snap [expr {$x_left - 0.1}]] [snap [expr {$y - 0.1}]] [snap [expr {$x_left + 0.1}]] [snap [expr {$y + 0.1}]]
    label $port c m3
    port make
}

# ============================================================================
# Write
# ============================================================================
select top cell
puts "gvs_core: [box width] x [box height] um"
file mkdir [file dirname $out_gds]
gds write $out_gds
quit -noprompt
