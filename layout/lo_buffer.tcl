# =============================================================================
# lo_buffer.tcl           Mirrored LO chains with their shared bias
# =============================================================================
# Run by make layout from build/layout, where it writes lo_buffer.gds.

# -----------------------------------------------------------------------------
# Sizes from the schematic
# -----------------------------------------------------------------------------
# Type, total width and length in um, and fingers, as in lo_buffer.sch. The
# lo_p chain is listed, and the lo_n chain repeats it with 2 for 1 in the
# second character (M11 becomes M21, R14 becomes R24), except that M32, M33
# and M34 become M35, M36 and M37. Every position below follows from this
# table, so a resized footer (M19) is a one-line change.

set devices {
    M1    pmos  32    1     8
    M2    nmos  9     0.13  5
    M5    nmos  8     0.3   4
    M6    pmos  1     2     1
    M7    pmos  2     2     1
    M9    nmos  2     0.13  1
    M30   pmos  1     0.13  1
    M31   nmos  0.5   0.13  1
    M10   pmos  0.5   0.13  1
    M11   pmos  15    0.13  10
    M12   nmos  7.5   0.13  5
    M13   pmos  14    0.13  9
    M14   nmos  6     0.13  4
    M15   pmos  16    0.13  11
    M16   nmos  9     0.13  6
    M17   nmos  2     0.3   1
    M18   nmos  1     0.13  1
    M19   nmos  60    0.13  40
    M32   nmos  0.5   0.13  1
    M33   nmos  1     0.13  1
    M34   pmos  2     0.13  1
}

# capacitor sides, and resistor type, width, total length and segments
set capacitor_side(C11) 13
set capacitor_side(C12) 14
set capacitor_side(C13) 5
set capacitor_side(C14) 16
set resistor(R1)  {rppd  1   11.8 1}
set resistor(R11) {rppd  0.5 19   2}
set resistor(R12) {rppd  0.5 19   2}
set resistor(R13) {rhigh 0.5 0.9  1}
set resistor(R14) {rhigh 0.5 34   2}

foreach {name kind width length fingers} $devices {
    set type($name)         $kind
    set finger_width($name) [expr {double($width) / $fingers}]
    set gate_length($name)  $length
    set finger_count($name) $fingers
}

# -----------------------------------------------------------------------------
# Helpers
# -----------------------------------------------------------------------------
# Shapes are drawn in local coordinates: u runs outward from the cell's axis
# on the current side and y upward from the bottom edge. The lo_p chain has
# side -1, the lo_n chain and the shared parts +1.

set side 1

proc um {value} {
    return [format "%.3fum" [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer u1 y1 u2 y2} {
    global side
    set x1 [expr {$side * $u1}]
    set x2 [expr {$side * $u2}]
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer u y half} {
    rect $layer [expr {$u - $half}] [expr {$y - $half}] [expr {$u + $half}] [expr {$y + $half}]
}

proc pin {name layer u1 y1 u2 y2} {
    rect $layer $u1 $y1 $u2 $y2
    label $name c $layer
    port make
}

proc tag {name layer u1 y1 u2 y2} {
    rect $layer $u1 $y1 $u2 $y2
    label $name c $layer
}

# lo_n names from lo_p names, and the nets of the current chain
array set partner {M32 M35 M33 M36 M34 M37}

proc own {name} {
    global side partner
    if {$side > 0 && [info exists partner($name)]} {
        return $partner($name)
    }
    if {$side > 0 && [regexp {^[MCR]1\d$} $name]} {
        return [string replace $name 1 1 2]
    }
    return $name
}

proc net {name} {
    global side
    return [expr {$side > 0 ? "${name}_n" : "${name}_p"}]
}

# generator geometry, from the outline's inner lower corner
proc pitch {length} {
    return [expr {$length + 0.38}]
}

proc outline_width {key} {
    global finger_count gate_length
    return [expr {$finger_count($key) * [pitch $gate_length($key)] + 1.02}]
}

proc outline_height {key} {
    global finger_width
    return [expr {$finger_width($key) + 1.18}]
}

proc stripe_u {key k} {
    global edge_inner gate_length
    return [expr {$edge_inner($key) + 0.51 + $k * [pitch $gate_length($key)]}]
}

proc gate_u {key j} {
    global gate_length
    return [expr {[stripe_u $key $j] + [pitch $gate_length($key)] / 2.0}]
}

proc middle {key} {
    global edge_bottom
    return [expr {$edge_bottom($key) + [outline_height $key] / 2.0}]
}

# Place a generated cell with its outline's inner lower corner at (u, y). On
# the lo_p side the cell is flipped, so that both chains are mirror images.
# A turned cell lies on its side, its length along u.
proc generate {key kind u y width turned args} {
    global side
    set x [expr {$side > 0 ? $u : -$u - $width}]
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sg13g2::$kind $key {*}$args
    select cell $key
    if {$turned} {
        clockwise 90
    }
    if {$side < 0} {
        sideways
    }
    select clear
}

proc place {name u y args} {
    global type finger_width gate_length finger_count
    global edge_inner edge_outer edge_bottom edge_top
    set key [own $name]
    foreach array {type finger_width gate_length finger_count} {
        set ${array}($key) [set ${array}($name)]
    }
    set edge_inner($key)  $u
    set edge_outer($key)  [expr {$u + [outline_width $key]}]
    set edge_bottom($key) $y
    set edge_top($key)    [expr {$y + [outline_height $key]}]
    if {$args eq ""} {
        set args {conn_gates 1}
    }
    generate $key sg13_lv_$type($key) $u $y [outline_width $key] 0 \
        w $finger_width($key) l $gate_length($key) nf $finger_count($key) guard 1 {*}$args
    return $key
}

# Resistor segments stand side by side, 0.98 um apart, with their heads 0.71
# um inside the cell's ends. A turned resistor lies along u. Returns the
# head positions: segments across, then the two ends along.
proc resistor {name u y turned} {
    global resistor
    lassign $resistor($name) kind width length segments
    set segment [expr {double($length) / $segments}]
    set across  [expr {$segments * ($width + 0.48) + 0.64}]
    set along   [expr {$segment + 1.98}]
    generate [own $name] $kind $u $y [expr {$turned ? $along : $across}] $turned \
        w $width l $segment nx $segments bar 0 vias 0
    set start [expr {$turned ? $y : $u}]
    set rows {}
    for {set k 0} {$k < $segments} {incr k} {
        lappend rows [expr {$start + $across / 2.0 + ($k - ($segments - 1) / 2.0) * ($width + 0.48)}]
    }
    set start [expr {$turned ? $u : $y}]
    return [list $rows [list [expr {$start + 0.71}] [expr {$start + $along - 0.71}]]]
}

# Metal1 pad, Via1 and a Metal2 pad on a resistor head
proc head {u y} {
    rect metal1 [expr {$u - 0.23}] [expr {$y - 0.18}] [expr {$u + 0.23}] [expr {$y + 0.18}]
    square metal2 $u $y 0.2
    square via1 $u $y 0.1
}

# -----------------------------------------------------------------------------
# Wiring helpers
# -----------------------------------------------------------------------------

# Metal3 bands above each outline's bottom. Each row's sources take the low
# band and its drains the high one.
set band_low(low)   0.8
set band_high(low)  1.2
set band_low(high)  1.48
set band_high(high) 1.88

proc band_y {key which} {
    global edge_bottom band_low band_high
    return [list [expr {$edge_bottom($key) + $band_low($which)}] [expr {$edge_bottom($key) + $band_high($which)}]]
}

# bottom and top gate bars of a device drawn with them
proc bar_y {key} {
    global edge_bottom
    return [list [expr {$edge_bottom($key) + 0.27}] [expr {$edge_bottom($key) + 0.47}]]
}

proc top_bar_y {key} {
    global edge_bottom finger_width
    set low [expr {$edge_bottom($key) + $finger_width($key) + 0.71}]
    return [list $low [expr {$low + 0.2}]]
}

# Via2 in a band on the drain (even) or source (odd) stripes
proc stripe_vias {key which parity} {
    global finger_count
    lassign [band_y $key $which] low high
    for {set k $parity} {$k <= $finger_count($key)} {incr k 2} {
        set u [stripe_u $key $k]
        rect via2 [expr {$u - 0.1}] [expr {$low + 0.06}] [expr {$u + 0.1}] [expr {$high - 0.06}]
    }
}

proc band {key which parity} {
    global edge_inner edge_outer
    lassign [band_y $key $which] low high
    rect metal3 [expr {$edge_inner($key) + 0.3}] $low [expr {$edge_outer($key) - 0.3}] $high
    stripe_vias $key $which $parity
}

# Metal1 to Metal3 on a guard ring's side, under the band. The Metal2 runs
# on upward to reach the minimum area.
proc ring_tap {u low high} {
    rect metal1 [expr {$u - 0.15}] $low [expr {$u + 0.15}] $high
    rect metal2 [expr {$u - 0.1}] $low [expr {$u + 0.1}] [expr {$high + 0.35}]
    rect metal3 [expr {$u - 0.3}] $low [expr {$u + 0.3}] $high
    rect via1 [expr {$u - 0.1}] [expr {$low + 0.06}] [expr {$u + 0.1}] [expr {$high - 0.06}]
    rect via2 [expr {$u - 0.1}] [expr {$low + 0.06}] [expr {$u + 0.1}] [expr {$high - 0.06}]
}

# a source band on the odd stripes, tied to the ring at both sides
proc supply_band {key {which low}} {
    global edge_inner edge_outer
    band $key $which 1
    lassign [band_y $key $which] low high
    rect metal3 $edge_inner($key) $low $edge_outer($key) $high
    ring_tap $edge_inner($key) $low $high
    ring_tap $edge_outer($key) $low $high
}

# Via3 from a band to a Metal4 line crossing it at u
proc tap {u low high} {
    rect via3 [expr {$u - 0.2}] [expr {$low + 0.05}] [expr {$u + 0.2}] [expr {$high - 0.05}]
}

# contacts stacked on a point, each with its metals
proc stack {u y vias} {
    set metals {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4} via4 {metal4 metal5}}
    foreach via $vias {
        foreach layer [dict get $metals $via] {
            square $layer $u $y 0.25
        }
        square $via $u $y 0.15
    }
}

# vias stacked to Metal5 on a point (from Metal1 unless named), then
# TopVia1 to TopMetal1 beside it on the outer side
proc stack_to_topmetal {u y {vias {via1 via2 via3 via4}}} {
    stack $u $y $vias
    rect metal5 [expr {$u - 0.3}] [expr {$y - 0.41}] [expr {$u + 1.22}] [expr {$y + 0.41}]
    rect via5 [expr {$u + 0.5}] [expr {$y - 0.31}] [expr {$u + 1.12}] [expr {$y + 0.31}]
    rect metal6 [expr {$u + 0.08}] [expr {$y - 0.82}] [expr {$u + 1.72}] [expr {$y + 0.82}]
}

# The gate bars of a single finger fall short of the Metal2 area, so each
# unused one gets a stub outward over the ring.
proc bar_stub {key which} {
    set gate [gate_u $key 0]
    if {$which eq "top"} {
        lassign [top_bar_y $key] low high
        rect metal2 [expr {$gate - 0.1}] $low [expr {$gate + 0.1}] [expr {$high + 0.45}]
    } else {
        lassign [bar_y $key] low high
        rect metal2 [expr {$gate - 0.1}] [expr {$low - 0.45}] [expr {$gate + 0.1}] $high
    }
}

# Via2 on a gate bar with a Metal3 pad, which stays within the bar's height
# band to keep clear of the stripes
proc bar_drop {u y} {
    rect via2 [expr {$u - 0.1}] [expr {$y - 0.1}] [expr {$u + 0.1}] [expr {$y + 0.1}]
    rect metal3 [expr {$u - 0.25}] [expr {$y - 0.15}] [expr {$u + 0.25}] [expr {$y + 0.15}]
}

# A 0.5 um finger leaves no room between stripe and gate pad on Metal2, so
# such a device, and a 1 um clamp beside one, is drawn without Metal2. Its
# gate pads are padded to the Metal1 area, Via1 joins the bottom pad to a
# Metal2 line through it, its source is tied to its own ring on Metal1 and
# its drain leaves upward on Metal2 to y_out.
proc small_device {name u y y_out} {
    global finger_width
    set key [place $name $u $y conn_gates 0 viagate 0 viasrc 0 viadrn 0]
    set centre [middle $key]
    set gate   [gate_u $key 0]
    set drain  [stripe_u $key 0]
    set pad    [expr {$finger_width($key) / 2.0 + 0.115}]
    foreach direction {-1 1} {
        rect metal1 [expr {$gate - 0.25}] [expr {$centre + $pad * $direction}] \
            [expr {$gate + 0.25}] [expr {$centre + ($pad + 0.21) * $direction}]
    }
    rect via1 [expr {$gate - 0.1}] [expr {$centre - $pad - 0.205}] [expr {$gate + 0.1}] [expr {$centre - $pad - 0.005}]
    rect metal1 [expr {[stripe_u $key 1] + 0.1}] [expr {$centre - 0.05}] \
        [expr {$u + [outline_width $key] - 0.05}] [expr {$centre + 0.15}]
    square via1 $drain $centre 0.1
    rect metal2 [expr {$drain - 0.1}] [expr {$centre - 0.15}] [expr {$drain + 0.1}] [expr {$y_out + 0.2}]
    return $key
}

# bottom gate bar of a small device, on its Via1
proc small_bar {key} {
    global finger_width
    return [expr {[middle $key] - $finger_width($key) / 2.0 - 0.22}]
}

# -----------------------------------------------------------------------------
# Floorplan
# -----------------------------------------------------------------------------
# From the bottom: the detector resistors lie along the bottom edge, where
# lop and lon enter. The input capacitors stand above them with the sense
# capacitors inside, and the detector devices below the sense capacitors and
# on the axis. The three inverters of each chain follow in rows, stage 1 at
# the bottom, each row with its PMOS on the inner side and its NMOS right
# beside it, so that every stage node spans one row of fingers. Outside the
# vss rail the stage 3 coupling capacitor C14 stands level with the top row,
# with the stage 2 riser and the in3 stack at its inner edge. Under it the
# feedback switches M33 and M34 sit above the in3 line, the clamps M18 and
# M32 below it, and R12 lies beneath the clamps. The output capacitors fill
# the top edge, which faces the quad. The shared parts stand on the axis in
# rows level with the chains.

set gap(rows)  0.92
set gap(wells) 1.0
set gap(rings) 0.8
set gap(cells) 0.6

set centre_half 7.5
set r11_inner   [expr {$centre_half + $gap(cells)}]
set spine       [expr {$r11_inner + 3.6}]
set vdd_rail    [expr {$spine + 1.3}]
set pmos_inner  [expr {$spine + 2.2}]

# row members from the inner side: the first is the PMOS
set rows {
    {M10 M19}
    {M11 M12}
    {M13 M14}
    {M15 M16}
}

# the widest stage row sets the vss rail
foreach row {1 2 3} {
    set members [lindex $rows $row]
    set width [expr {[outline_width [lindex $members 0]] + $gap(wells) - $gap(rings)}]
    foreach name [lrange $members 1 end] {
        set width [expr {$width + $gap(rings) + [outline_width $name]}]
    }
    set row_width($row) $width
}
set stage_width [expr {max($row_width(1), $row_width(2), $row_width(3))}]
set vss_rail    [expr {$pmos_inner + $stage_width + 0.8}]

foreach key {C11 C12 C13 C14} {
    set cap_size($key) [expr {$capacitor_side($key) + 1.2}]
}
set c11_inner [expr {$spine - 1.62}]
set c13_inner [expr {$c11_inner - 0.3 - $cap_size(C13)}]
set c12_inner $c11_inner

# bottom band, input capacitors, chain rows
set r14_inner     0.6
set r14_bottom    0.3
set inputs_bottom [expr {$r14_bottom + 3.2}]
set inputs_top    [expr {$inputs_bottom + $cap_size(C11)}]
set row_bottom(0) [expr {$inputs_top + 1.2}]
for {set row 1} {$row < [llength $rows]} {incr row} {
    set tallest 0
    foreach name [lindex $rows [expr {$row - 1}]] {
        set tallest [expr {max($tallest, [outline_height $name])}]
    }
    set row_bottom($row) [expr {$row_bottom([expr {$row - 1}]) + $tallest + $gap(rows)}]
}
set chain_top [expr {$row_bottom(3) + [outline_height M15] + 0.08}]

# stage 3 feedback block, on the in3 line outside the vss rail
set feedback_inner [expr {$vss_rail + 0.8}]
set in3_line       [expr {$row_bottom(3) + 0.37}]
set c14_bottom     [expr {$row_bottom(3) + 1.8}]
set switch_bottom  [expr {$in3_line + 0.22}]
set clamp_top      [expr {$in3_line - 0.67}]
set r12_top        [expr {$in3_line - 3.36}]
set r12_bottom     [expr {$r12_top - 2.6}]
set outer          [expr {$feedback_inner + $cap_size(C14)}]
set column(stage2) [expr {$feedback_inner + 0.4}]
set column(in3)    [expr {$feedback_inner + 1.6}]
set column(en)     [expr {$feedback_inner + 2.9}]
set column(en_b)   [expr {$feedback_inner + 5.2}]

# the stage 1 gate line, on which R11's heads stand
set gate_y [expr {$row_bottom(1) + 0.37}]
lassign $resistor(R11) - width length segments
set r11_top       [expr {$gate_y - 0.71 + double($length) / $segments + 1.98}]
set output_bottom [expr {max($r11_top, $chain_top) + $gap(cells)}]
set cell_top      [expr {$output_bottom + $cap_size(C12)}]

# the detector devices on the axis, M6, M5 and M7 from the bottom, with the
# idle line between M5 and M7
set m6_bottom [expr {$inputs_bottom + 0.4}]
set m5_bottom [expr {$m6_bottom + [outline_height M6] + $gap(rows)}]
set m7_bottom [expr {$m5_bottom + [outline_height M5] + $gap(rows)}]
set idle_line [expr {$m7_bottom - 0.46}]

# M1 sits over R1, and R13 beside M1 clear of its well
set r1_bottom [expr {$row_bottom(2) + max([outline_height M2], [outline_height M9]) + $gap(cells)}]
set m1_bottom [expr {$r1_bottom + 2.12 + 0.85}]
set r13_inner [expr {[outline_width M1] / 2.0 + 0.85}]

# Metal5 straps across the cell, and the shared Metal4 lines on the axis
set strap(vss)  [expr {$row_bottom(0) + 0.9}]
set strap(idle) [expr {$row_bottom(2) + 0.07}]
set strap(vdd)  [expr {$row_bottom(2) + 1.1}]
set strap(en_b) [expr {$row_bottom(1) - 0.7}]
set riser(vss)       -2.6
set riser(en_b)      -1.19
set riser(pbias)     0.0
set riser(idle)      1.19
set riser(gate_bias) 1.19
set riser(vdd)       2.6

load lo_buffer

# -----------------------------------------------------------------------------
# Chains
# -----------------------------------------------------------------------------

proc chain {} {
    global rows row_bottom pmos_inner gap cap_size c11_inner c13_inner c12_inner
    global r11_inner capacitor_side spine vdd_rail vss_rail output_bottom cell_top gate_y
    global edge_inner edge_outer edge_bottom edge_top finger_count centre_half strap
    global r14_inner r14_bottom inputs_bottom inputs_top chain_top idle_line r13_inner side
    global feedback_inner in3_line c14_bottom switch_bottom clamp_top r12_top r12_bottom outer column

    # devices, the PMOS of each row inside and the NMOS beside it
    set row 0
    foreach members $rows {
        set name [lindex $members 0]
        if {$name eq "M10"} {
            set keys [list [small_device $name $pmos_inner $row_bottom(0) \
                [expr {$row_bottom(0) + [outline_height M10] + 0.7}]]]
        } else {
            set keys [list [place $name $pmos_inner $row_bottom($row)]]
        }
        set u [expr {$edge_outer([lindex $keys 0]) + $gap(wells)}]
        foreach name [lrange $members 1 end] {
            set key [place $name $u $row_bottom($row)]
            lappend keys $key
            set u [expr {$edge_outer($key) + $gap(rings)}]
        }
        set row_keys($row) $keys
        incr row
    }
    lassign $row_keys(0) m10 m19
    lassign $row_keys(1) m11 m12
    lassign $row_keys(2) m13 m14
    lassign $row_keys(3) m15 m16

    foreach key {C11 C13 C12} inner [list $c11_inner $c13_inner $c12_inner] \
            bottom [list $inputs_bottom [expr {$inputs_top - $cap_size(C13)}] $output_bottom] {
        generate [own $key] cap_cmim $inner $bottom $cap_size($key) 0 \
            w $capacitor_side($key) l $capacitor_side($key)
    }
    rect metal5 [expr {$c11_inner - 0.4}] [expr {$inputs_top - $cap_size(C13)}] [expr {$c11_inner + 0.1}] $inputs_top

    # -------------------------------------------------------------------------
    # Inverter rows
    # -------------------------------------------------------------------------
    # Stage 1 has its input line and its drain band from the spine, where its
    # output climbs on Metal3 to the stage 2 gate line. The later bands and
    # the stage 3 gate line span their own fingers only.

    foreach row {1 2 3} name {stage1 stage2 drive} {
        set keys  $row_keys($row)
        set first [lindex $keys 0]
        set gated [lindex $keys 1]
        set start [expr {$row == 1 ? $spine - 0.2 : $edge_inner($first) + 0.3}]
        lassign [band_y $first high] low high
        rect metal3 $start $low [expr {$edge_outer([lindex $keys end]) - 0.3}] $high
        tag [net $name] metal3 $start $low [expr {$start + 0.4}] $high
        foreach key $keys {
            stripe_vias $key high 0
        }
        set start [expr {$row == 3 ? [stripe_u $first 0] : $spine - 0.3}]
        lassign [bar_y $first] low high
        rect metal2 $start $low [stripe_u $gated $finger_count($gated)] $high
        set gate_line($row) [list $low $high]
    }
    lassign [band_y $m11 high] low high
    lassign $gate_line(2) gate_low gate_high
    rect metal3 [expr {$spine - 0.2}] $low [expr {$spine + 0.2}] [expr {$gate_high + 0.05}]
    rect via2 [expr {$spine - 0.1}] $gate_low [expr {$spine + 0.1}] $gate_high

    # -------------------------------------------------------------------------
    # Supplies
    # -------------------------------------------------------------------------
    # Metal1 joins the inner sides of the PMOS rings, which ties M10's ring.
    # M12's source is the foot, so its ring is strapped down to M19's.

    set ring_bottom [expr {$row_bottom(0) - 0.08}]
    rect metal1 [expr {$pmos_inner - 0.08}] $ring_bottom [expr {$pmos_inner + 0.08}] $chain_top
    rect metal1 [expr {$edge_outer($m12) - 0.08}] $edge_top($m19) [expr {$edge_outer($m12) + 0.08}] $edge_bottom($m12)
    rect metal4 [expr {$vdd_rail - 0.5}] $ring_bottom [expr {$vdd_rail + 0.5}] $chain_top
    rect metal4 [expr {$vss_rail - 0.5}] $r14_bottom [expr {$vss_rail + 0.5}] $chain_top

    foreach key [list $m11 $m13 $m15] {
        supply_band $key
        lassign [band_y $key low] low high
        rect metal3 [expr {$vdd_rail - 0.5}] $low $edge_inner($key) $high
        tap $vdd_rail $low $high
    }
    foreach key [list $m19 $m14 $m16] {
        supply_band $key
        lassign [band_y $key low] low high
        rect metal3 $edge_outer($key) $low [expr {$vss_rail + 0.5}] $high
        tap $vss_rail $low $high
    }

    foreach {name rail} [list vss $vss_rail vdd $vdd_rail] {
        rect via4 [expr {$rail - 0.35}] [expr {$strap($name) + 0.15}] \
            [expr {$rail + 0.35}] [expr {$strap($name) + 0.85}]
    }

    # -------------------------------------------------------------------------
    # Stage 1 footer and pull-up
    # -------------------------------------------------------------------------
    # en runs on the bottom bars of row 0, out to the cell's edge. A Metal3
    # sheet joins M19's drain band to M12's source band where they overlap.

    lassign [bar_y $m19] low high
    rect metal2 $centre_half $low $outer $high

    band $m19 high 0
    band $m12 low 1
    lassign [band_y $m12 low] low high
    tag [net foot] metal3 [expr {$edge_inner($m12) + 0.3}] $low [expr {$edge_inner($m12) + 0.7}] $high
    lassign [band_y $m19 high] low
    lassign [band_y $m12 low] - high
    rect metal3 [expr {max($edge_inner($m12), $edge_inner($m19)) + 0.3}] $low \
        [expr {min($edge_outer($m12), $edge_outer($m19)) - 0.3}] $high

    # M10's drain climbs to the stage 1 drain band
    set drain [stripe_u $m10 0]
    set turn  [expr {$edge_top($m10) + 0.7}]
    set climb [expr {$drain + 0.4}]
    square via2 $drain $turn 0.1
    rect metal3 [expr {$drain - 0.15}] [expr {$turn - 0.2}] [expr {$climb + 0.25}] [expr {$turn + 0.2}]
    lassign [band_y $m11 high] low high
    rect metal4 [expr {$climb - 0.25}] [expr {$turn - 0.2}] [expr {$climb + 0.25}] $high
    square via3 $climb $turn 0.1
    rect via3 [expr {$climb - 0.1}] [expr {$low + 0.1}] [expr {$climb + 0.1}] [expr {$high - 0.1}]

    # -------------------------------------------------------------------------
    # Input
    # -------------------------------------------------------------------------
    # C11's top plate drops to the stage 1 gate line at the spine. R11 has
    # both ends on that line's level, the input outside and the stage 1
    # output inside, which climbs on Metal3 to the stage 1 drain band.

    stack_to_topmetal $spine $gate_y
    rect metal6 [expr {$spine - 0.3}] [expr {$inputs_top - 1.2}] [expr {$spine + 1.72}] [expr {$gate_y + 0.82}]

    lassign [resistor R11 $r11_inner [expr {$gate_y - 0.71}] 0] columns ends
    lassign $columns output input
    set r11_bottom [expr {[lindex $ends 0] - 0.71}]
    head $input $gate_y
    head $output $gate_y
    lassign $gate_line(1) low high
    rect metal2 $input $low $spine $high
    tag [net input] metal2 [expr {$input + 0.3}] $low [expr {$input + 0.7}] $high
    lassign $ends - far
    rect metal1 [expr {$output - 0.23}] [expr {$far - 0.08}] [expr {$input + 0.23}] [expr {$far + 0.08}]

    square via2 $output $gate_y 0.1
    lassign [band_y $m11 high] low high
    rect metal3 [expr {$output - 0.15}] [expr {$gate_y - 0.2}] [expr {$output + 0.15}] $high
    rect metal3 $output $low $spine $high

    # R11's ring down to the vss strap
    set ring [expr {$r11_inner + 0.3}]
    set tie  [expr {$strap(vss) + 0.5}]
    rect metal1 [expr {$ring - 0.15}] $tie [expr {$ring + 0.15}] $r11_bottom
    stack $ring $tie {via1 via2 via3 via4}

    # -------------------------------------------------------------------------
    # Output
    # -------------------------------------------------------------------------
    # The stage 3 drain band rises through Metal4 into C12's bottom plate.

    lassign [band_y $m15 high] low high
    rect metal4 [expr {$edge_inner($m15) + 0.3}] $low [expr {$edge_outer($m16) - 0.3}] $high
    rect metal5 $edge_inner($m15) $low [expr {$edge_outer($m16) - 0.3}] [expr {$output_bottom + 1.0}]
    foreach key [list $m15 $m16] {
        for {set j 0} {$j < $finger_count($key)} {incr j 2} {
            set u [gate_u $key $j]
            rect via3 [expr {$u - 0.1}] [expr {$low + 0.1}] [expr {$u + 0.1}] [expr {$high - 0.1}]
        }
        for {set k 1} {$k < $finger_count($key)} {incr k 2} {
            set u [stripe_u $key $k]
            rect via4 [expr {$u - 0.1}] [expr {$low + 0.1}] [expr {$u + 0.1}] [expr {$high - 0.1}]
        }
    }

    # R13 inside C12, its ring on R11's: gate_bias below, the gate above
    lassign [resistor R13 $r13_inner $output_bottom 0] columns ends
    set u [lindex $columns 0]
    lassign $ends bias gate
    head $u $bias
    rect metal3 [expr {$u - 0.15}] [expr {$bias - 0.2}] [expr {$u + 0.15}] [expr {$bias + 0.2}]
    square via2 $u $bias 0.1
    stack_to_topmetal $u $gate
    rect metal6 [expr {$u + 0.08}] [expr {$gate - 0.82}] [expr {$c12_inner + 2.0}] [expr {$gate + 0.82}]
    rect metal1 [expr {$r11_inner + 0.05}] [expr {$output_bottom - 0.7}] [expr {$r11_inner + 0.35}] $output_bottom
    set r13_bias [list $u $bias]

    pin [net lo] metal6 [expr {$c12_inner + 0.8}] [expr {$cell_top - 0.8}] [expr {$c12_inner + 2.8}] $cell_top

    # -------------------------------------------------------------------------
    # Stage 3 coupling
    # -------------------------------------------------------------------------
    # The stage 2 drain band runs out past the vss rail and rises on Metal4
    # into C14's bottom plate. The stage 3 gate line runs on as the in3 line,
    # and the in3 stack takes it up into C14's top plate.

    generate [own C14] cap_cmim $feedback_inner $c14_bottom $cap_size(C14) 0 \
        w $capacitor_side(C14) l $capacitor_side(C14)

    set u $column(stage2)
    lassign [band_y $m14 high] low high
    rect metal3 [expr {$edge_outer($m14) - 0.3}] $low [expr {$u + 0.25}] $high
    rect via3 [expr {$u - 0.1}] [expr {$low + 0.1}] [expr {$u + 0.1}] [expr {$high - 0.1}]
    rect metal4 [expr {$u - 0.25}] $low [expr {$u + 0.25}] [expr {$in3_line + 0.75}]
    square via4 $u [expr {$in3_line + 0.5}] 0.1
    rect metal5 [expr {$u - 0.3}] [expr {$in3_line + 0.2}] [expr {$u + 0.3}] [expr {$c14_bottom + 1.0}]

    set u $column(in3)
    stack_to_topmetal $u $in3_line {via2 via3 via4}
    rect metal6 [expr {$u + 0.08}] [expr {$in3_line - 0.82}] [expr {$u + 1.72}] [expr {$c14_bottom + 1.6}]

    # -------------------------------------------------------------------------
    # Stage 3 self-bias
    # -------------------------------------------------------------------------
    # The clamps hang below the in3 line with their drains on it, and R12
    # lies beneath them with its in3 head stubbed up to the line. The
    # switches stand above the line: the stage 3 drain band reaches M33 on
    # Metal3 and M34 on Metal4, and their fb stripes drop on Metal3 to R12's
    # other head.

    set m18 [small_device M18 [expr {$feedback_inner + 1.0}] \
        [expr {$clamp_top - [outline_height M18]}] $in3_line]
    set m32 [small_device M32 [expr {$edge_outer($m18) + $gap(rings)}] \
        [expr {$clamp_top - [outline_height M32]}] $in3_line]
    set m33 [place M33 [expr {$feedback_inner + 3.0}] $switch_bottom]
    set m34 [place M34 [expr {$edge_outer($m33) + $gap(wells)}] $switch_bottom]
    bar_stub $m33 top
    bar_stub $m34 top

    lassign $gate_line(3) low high
    rect metal2 [stripe_u $m16 $finger_count($m16)] $low [expr {[stripe_u $m32 0] + 0.1}] $high
    tag [net in3] metal2 [expr {$edge_outer($m16) + 0.3}] $low [expr {$edge_outer($m16) + 0.7}] $high

    lassign [resistor R12 $feedback_inner $r12_bottom 1] heights ends
    lassign $heights fb in3
    lassign $ends head_u far
    head $head_u $in3
    head $head_u $fb
    rect metal1 [expr {$far - 0.08}] [expr {$fb - 0.18}] [expr {$far + 0.08}] [expr {$in3 + 0.18}]
    rect metal2 [expr {$head_u - 0.1}] $in3 [expr {$head_u + 0.1}] $in3_line

    # drive_p to the switches
    set y [expr {$in3_line + 1.31}]
    lassign [band_y $m16 high] low high
    set u [stripe_u $m33 0]
    rect metal3 [expr {$edge_outer($m16) - 0.3}] $low [expr {$u + 0.11}] $high
    square via2 $u $y 0.1
    square via3 $u $y 0.1
    rect metal4 [expr {$u - 0.25}] $low [expr {[stripe_u $m34 0] + 0.25}] $high
    set u [stripe_u $m34 0]
    rect metal3 [expr {$u - 0.15}] [expr {$y - 0.3}] [expr {$u + 0.15}] [expr {$y + 0.3}]
    square via2 $u $y 0.1
    square via3 $u $y 0.1

    # fb_p from the switches to R12
    foreach key [list $m33 $m34] {
        set u [stripe_u $key 1]
        square via2 $u [expr {$in3_line + 1.1}] 0.1
        rect metal3 [expr {$u - 0.1}] [expr {$fb - 0.1}] [expr {$u + 0.1}] [expr {$in3_line + 1.25}]
    }
    rect metal3 [expr {$head_u - 0.15}] [expr {$fb - 0.1}] [expr {[stripe_u $m34 1] + 0.1}] [expr {$fb + 0.1}]
    square via2 $head_u $fb 0.1
    tag [net fb] metal3 [expr {$head_u + 0.3}] [expr {$fb - 0.1}] [expr {$head_u + 0.7}] [expr {$fb + 0.1}]

    # en up from its line in row 0 to M33's bottom bar
    set u $column(en)
    lassign [bar_y $m33] low high
    set top [expr {($low + $high) / 2.0}]
    rect metal2 [expr {$u - 0.15}] $low [gate_u $m33 0] $high
    lassign [bar_y $m19] low high
    set bottom [expr {($low + $high) / 2.0}]
    foreach y [list $bottom $top] {
        bar_drop $u $y
        square via3 $u $y 0.1
    }
    rect metal4 [expr {$u - 0.25}] [expr {$bottom - 0.25}] [expr {$u + 0.25}] [expr {$top + 0.25}]

    # en_b up from its strap to the bottom bars of M32 and M34
    set u $column(en_b)
    lassign [bar_y $m34] low high
    set top [expr {($low + $high) / 2.0}]
    rect metal2 [expr {$u - 0.15}] $low [gate_u $m34 0] $high
    set y [small_bar $m32]
    rect metal2 [expr {[gate_u $m32 0] - 0.15}] [expr {$y - 0.1}] [expr {$u + 0.15}] [expr {$y + 0.1}]
    foreach y [list $y $top] {
        bar_drop $u $y
        square via3 $u $y 0.1
    }
    rect metal4 [expr {$u - 0.25}] $strap(en_b) [expr {$u + 0.25}] [expr {$top + 0.25}]
    square via4 $u [expr {$strap(en_b) + 0.2}] 0.1

    # idle down from its strap to M18's bottom bar
    set u [gate_u $m18 0]
    set y [small_bar $m18]
    rect metal2 [expr {$u - 0.25}] [expr {$y - 0.15}] [expr {$u + 0.25}] [expr {$y + 0.15}]
    bar_drop $u $y
    square via3 $u $y 0.1
    rect metal4 [expr {$u - 0.25}] [expr {$strap(idle) + 0.05}] [expr {$u + 0.25}] [expr {$y + 0.25}]
    rect via4 [expr {$u - 0.1}] [expr {$strap(idle) + 0.2}] [expr {$u + 0.1}] [expr {$strap(idle) + 0.4}]

    # rings of the clamps and M33 to R12's, and R12's to the vss rail
    foreach key [list $m18 $m32] {
        set u [expr {$edge_inner($key) + 0.18}]
        rect metal1 [expr {$u - 0.08}] $r12_top [expr {$u + 0.08}] $edge_bottom($key)
    }
    set u [expr {$edge_outer($m33) - 0.2}]
    rect metal1 [expr {$u - 0.08}] $edge_top($m32) [expr {$u + 0.08}] $edge_bottom($m33)
    set y [expr {$r12_bottom + 0.46}]
    rect metal1 $vss_rail [expr {$y - 0.15}] $feedback_inner [expr {$y + 0.15}]
    stack $vss_rail $y {via1 via2 via3}

    # M34's ring up from the vdd strap
    set u $edge_outer($m34)
    set y [expr {$in3_line + 2.2}]
    rect metal1 [expr {$u - 0.15}] [expr {$y - 0.25}] [expr {$u + 0.15}] [expr {$y + 0.25}]
    rect metal2 [expr {$u - 0.1}] [expr {$y - 0.3}] [expr {$u + 0.1}] [expr {$y + 0.45}]
    rect metal3 [expr {$u - 0.15}] [expr {$y - 0.3}] [expr {$u + 0.15}] [expr {$y + 0.3}]
    foreach via {via1 via2 via3} {
        square $via $u $y 0.1
    }
    rect metal4 [expr {$u - 0.25}] [expr {$strap(vdd) + 0.25}] [expr {$u + 0.25}] [expr {$y + 0.25}]
    square via4 $u [expr {$strap(vdd) + 0.5}] 0.1

    # -------------------------------------------------------------------------
    # Detector
    # -------------------------------------------------------------------------
    # R14 lies along the bottom edge with both ends inside: sense_ref on the
    # lower segment, the sense node on the upper one. The sense node runs out
    # under M17's gate to a stack below C13, whose top plate comes down on
    # TopMetal1 there.

    lassign [resistor R14 $r14_inner $r14_bottom 1] columns ends
    lassign $columns reference sense
    lassign $ends near far
    head $near $reference
    head $near $sense
    rect metal1 [expr {$far - 0.08}] [expr {$reference - 0.18}] [expr {$far + 0.08}] [expr {$sense + 0.18}]

    set m17 [place M17 [expr {$c13_inner + 0.1}] [expr {$inputs_bottom + 0.5}]]
    set gate [gate_u $m17 0]
    set drop [expr {$c11_inner - 1.64 - 0.82 - 0.5}]
    set stack_y [expr {$inputs_top - $cap_size(C13) - 1.3}]
    rect metal2 $near [expr {$sense - 0.1}] [expr {$drop + 0.15}] [expr {$sense + 0.1}]
    lassign [bar_y $m17] low
    rect metal2 [expr {$gate - 0.1}] [expr {$sense - 0.1}] [expr {$gate + 0.1}] $low
    square via2 $drop $sense 0.1
    tag [net sense] metal2 [expr {$drop - 1.0}] [expr {$sense - 0.1}] [expr {$drop - 0.6}] [expr {$sense + 0.1}]
    rect metal3 [expr {$drop - 0.2}] [expr {$sense - 0.2}] [expr {$drop + 0.2}] $stack_y
    stack_to_topmetal $drop $stack_y
    rect metal6 [expr {$drop + 0.08}] [expr {$stack_y - 0.82}] [expr {$drop + 1.72}] \
        [expr {$inputs_top - $cap_size(C13) + 1.5}]

    # M17: drain to the idle line, ring to R14's ring
    set drain [stripe_u $m17 0]
    set source [stripe_u $m17 1]
    lassign [band_y $m17 low] low high
    rect metal3 [expr {$drain - 0.1}] $low [expr {$drain + 0.1}] [expr {$idle_line + 0.2}]
    rect via2 [expr {$drain - 0.1}] [expr {$low + 0.06}] [expr {$drain + 0.1}] [expr {$high - 0.06}]
    lassign [band_y $m17 high] low high
    rect metal3 [expr {$source - 0.1}] $low $edge_outer($m17) $high
    rect via2 [expr {$source - 0.1}] [expr {$low + 0.06}] [expr {$source + 0.1}] [expr {$high - 0.06}]
    ring_tap $edge_outer($m17) $low $high
    rect metal1 [expr {$edge_outer($m17) - 0.08}] [expr {$r14_bottom + 2.6}] \
        [expr {$edge_outer($m17) + 0.08}] $edge_bottom($m17)

    # R14's ring to the vss rail
    set y [expr {$r14_bottom + 0.6}]
    rect metal1 [expr {$far + 0.5}] [expr {$y - 0.25}] [expr {$vss_rail + 0.25}] [expr {$y + 0.25}]
    stack $vss_rail $y {via1 via2 via3}

    # lon feeds the lo_p chain
    pin [expr {$side > 0 ? "lop" : "lon"}] metal5 [expr {$c11_inner + 11.0}] 0 [expr {$c11_inner + 13.0}] $inputs_bottom

    return [list $r13_bias [list $near $reference]]
}

set chain_ends {}
foreach side {-1 1} {
    lappend chain_ends [chain]
}
set side 1

# -----------------------------------------------------------------------------
# Shared lines
# -----------------------------------------------------------------------------
# en crosses the axis on the bar level of row 0, and Metal5 straps carry
# vss, vdd, idle and en_b across the cell.

lassign [bar_y M19] low high
rect metal2 [expr {-$centre_half}] $low $centre_half $high

rect metal5 [expr {-$outer}] $strap(vss) $outer [expr {$strap(vss) + 1.0}]
rect metal5 [expr {-$outer}] $strap(vdd) $outer [expr {$strap(vdd) + 1.0}]
set reach [expr {[gate_u M28 0] + 0.25}]
rect metal5 [expr {-$reach}] $strap(idle) $reach [expr {$strap(idle) + 0.6}]
set reach [expr {$column(en_b) + 0.25}]
rect metal5 [expr {-$reach}] $strap(en_b) $reach [expr {$strap(en_b) + 0.4}]

# -----------------------------------------------------------------------------
# Detector on the axis
# -----------------------------------------------------------------------------
# M7 is flipped to put its drain on the idle side. idle runs on Metal3
# between M5 and M7 out to both M17 drains.

set m6 [place M6 -1.7 $m6_bottom conn_gates 0]
set m5 [place M5 -1.87 $m5_bottom]
set m7 [place M7 -1.7 $m7_bottom conn_gates 0]
select cell M7
sideways
select clear

# sense_ref from the R14 and R24 heads along M6's drain to M5, a diode
lassign [lindex $chain_ends 1 1] near reference
rect metal2 [expr {-$near}] [expr {$reference - 0.1}] $near [expr {$reference + 0.1}]
tag sense_ref metal2 -0.2 [expr {$reference - 0.1}] 0.2 [expr {$reference + 0.1}]
set u [stripe_u $m6 0]
square via2 $u $reference 0.1
lassign [band_y $m5 low] low high
rect metal3 [expr {$u - 0.15}] [expr {$reference - 0.2}] [expr {$u + 0.15}] $high
square via2 $u [middle $m6] 0.1
band $m5 low 0
set gate [gate_u $m5 0]
lassign [bar_y $m5] bar_low bar_high
rect metal3 [expr {$gate - 0.15}] [expr {$bar_low - 0.05}] [expr {$gate + 0.15}] $low
rect via2 [expr {$gate - 0.1}] $bar_low [expr {$gate + 0.1}] $bar_high

supply_band $m5 high
lassign [band_y $m5 high] low high
rect metal3 [expr {$riser(vss) - 0.3}] $low $edge_inner($m5) $high
tap $riser(vss) $low $high

# M6 and M7 sources: M6's on a pad to the vdd line, M7's on its own ring
set u [stripe_u $m6 1]
set y [middle $m6]
square via2 $u $y 0.1
rect metal3 [expr {$u - 0.1}] [expr {$y - 0.2}] [expr {$riser(vdd) + 0.3}] [expr {$y + 0.2}]
ring_tap $edge_outer($m6) [expr {$y - 0.2}] [expr {$y + 0.2}]
tap $riser(vdd) [expr {$y - 0.2}] [expr {$y + 0.2}]

set y [middle $m7]
rect metal1 [expr {$edge_inner($m7) + 0.05}] [expr {$y - 0.1}] [expr {[stripe_u $m7 0] - 0.1}] [expr {$y + 0.1}]
lassign [band_y $m7 high] low high
ring_tap $edge_outer($m7) $low $high
rect metal3 $edge_outer($m7) $low [expr {$riser(vdd) + 0.3}] $high
tap $riser(vdd) $low $high

# M7's drain, now its outer stripe, down to the idle line
set u [stripe_u $m7 1]
lassign [band_y $m7 low] low high
rect via2 [expr {$u - 0.1}] [expr {$low + 0.06}] [expr {$u + 0.1}] [expr {$high - 0.06}]
rect metal3 [expr {$u - 0.1}] $idle_line [expr {$u + 0.1}] $high
set reach [expr {[stripe_u M17 0] + 0.1}]
rect metal3 [expr {-$reach}] $idle_line $reach [expr {$idle_line + 0.4}]
tag idle metal3 -0.2 $idle_line 0.2 [expr {$idle_line + 0.4}]

# pbias on the gate pads: M6's bottom pad, M7's top pad
stack $riser(pbias) [expr {$m6_bottom + 0.37}] {via2 via3}
stack $riser(pbias) [expr {$edge_top($m7) - 0.37}] {via2 via3}

# -----------------------------------------------------------------------------
# en inverter
# -----------------------------------------------------------------------------
# M31 and M30 stand on the en line. M31's ring is tied to the vss line.

set en_b_line [expr {$row_bottom(1) - 0.65}]
set m31 [small_device M31 -0.765 $row_bottom(0) [expr {$en_b_line + 0.2}]]
set m30 [place M30 1.765 $row_bottom(0)]
bar_stub $m30 top
square via2 [stripe_u $m31 0] [expr {$en_b_line + 0.2}] 0.1

lassign [band_y $m31 low] low high
rect metal3 [expr {$riser(vss) - 0.3}] $low $edge_inner($m31) $high
ring_tap $edge_inner($m31) $low $high
tap $riser(vss) $low $high

# M30: drain up to the en_b line, source on a pad to the vdd line
set y [middle $m30]
set u [stripe_u $m30 0]
square via2 $u $y 0.1
rect metal3 [expr {$u - 0.1}] [expr {$y - 0.2}] [expr {$u + 0.1}] [expr {$en_b_line + 0.4}]
set u [stripe_u $m30 1]
square via2 $u $y 0.1
rect metal3 [expr {$u - 0.1}] [expr {$y - 0.2}] [expr {$edge_outer($m30) + 0.3}] [expr {$y + 0.2}]
ring_tap $edge_outer($m30) [expr {$y - 0.2}] [expr {$y + 0.2}]
square via3 $u $y 0.1

rect metal3 [expr {$riser(en_b) - 0.15}] $en_b_line [stripe_u $m30 0] [expr {$en_b_line + 0.4}]
square via3 $riser(en_b) [expr {$en_b_line + 0.2}] 0.1
square via4 $riser(en_b) [expr {$strap(en_b) + 0.2}] 0.1
tag en_b metal3 0.2 $en_b_line 0.6 [expr {$en_b_line + 0.4}]

# -----------------------------------------------------------------------------
# Gate bias replica
# -----------------------------------------------------------------------------
# M9 and M2 share the level of the chains' second stage, with R1 and then
# M1 above them. M1's drain band reaches both R13 heads.

set m9 [place M9 -3.6 $row_bottom(2)]
set m2 [place M2 [expr {$edge_outer($m9) + $gap(rings)}] $row_bottom(2)]
bar_stub $m9 top
bar_stub $m9 bottom
# en_b to M9's bottom bar
set gate [gate_u $m9 0]
lassign [bar_y $m9] low high
set y [expr {($low + $high) / 2.0}]
bar_drop $gate $y
rect metal3 $gate [expr {$y - 0.15}] [expr {$riser(en_b) + 0.15}] [expr {$y + 0.15}]
rect metal4 [expr {$riser(en_b) - 0.25}] [expr {$en_b_line}] [expr {$riser(en_b) + 0.25}] [expr {$y + 0.15}]
square via3 $riser(en_b) $y 0.1

supply_band $m9
lassign [band_y $m9 low] low high
tap $riser(vss) $low $high
lassign [band_y $m9 high] low high
rect metal3 [expr {$edge_inner($m9) + 0.3}] $low [expr {$edge_outer($m2) - 0.3}] $high
stripe_vias $m9 high 0
stripe_vias $m2 high 0
set gate [gate_u $m2 [expr {$finger_count(M2) - 1}]]
lassign [top_bar_y $m2] bar_low bar_high
rect metal3 [expr {$gate - 0.15}] $low [expr {$gate + 0.15}] [expr {$bar_high + 0.05}]
rect via2 [expr {$gate - 0.1}] $bar_low [expr {$gate + 0.1}] $bar_high
tap $riser(gate_bias) $low $high
band $m2 low 1
lassign [band_y $m2 low] low high
tag y_copy metal3 [expr {$edge_outer($m2) - 0.7}] $low [expr {$edge_outer($m2) - 0.3}] $high
rect metal1 $edge_outer($m9) [expr {$edge_top($m9) - 0.6}] $edge_inner($m2) [expr {$edge_top($m9) - 0.3}]

# R1 from y_copy to vss, its ring on the vss line
lassign [resistor R1 [expr {-([lindex $resistor(R1) 2] + 1.98) / 2.0}] $r1_bottom 1] columns ends
set y [lindex $columns 0]
lassign $ends left right
head $left $y
head $right $y
square via2 $left $y 0.1
square via2 $right $y 0.1
rect metal3 [expr {$left - 0.2}] [expr {$y - 0.2}] [expr {$riser(vss) + 0.3}] [expr {$y + 0.2}]
tap $riser(vss) [expr {$y - 0.2}] [expr {$y + 0.2}]
lassign [band_y $m2 low] low high
rect metal3 [expr {$edge_outer($m2) - 0.3}] $low [expr {$right + 0.2}] $high
rect metal3 [expr {$right - 0.2}] $low [expr {$right + 0.2}] [expr {$y + 0.2}]
stack $riser(vss) [expr {$r1_bottom + 2.12}] {via1 via2 via3}

set m1 [place M1 [expr {-[outline_width M1] / 2.0}] $m1_bottom conn_gates 0]
supply_band $m1
lassign [band_y $m1 low] low high
tap $riser(vdd) $low $high
band $m1 high 0
lassign [band_y $m1 high] low high
lassign [lindex $chain_ends 1 0] bias_u bias_y
rect metal3 [expr {-$bias_u - 0.15}] $low [expr {$bias_u + 0.15}] $high
foreach u [list [expr {-$bias_u}] $bias_u] {
    rect metal3 [expr {$u - 0.15}] $low [expr {$u + 0.15}] [expr {$bias_y + 0.2}]
}
tap $riser(gate_bias) $low $high
tag gate_bias metal3 -0.2 $low 0.2 $high

# gate strap over M1's top pads
set low  [expr {$m1_bottom + $finger_width(M1) + 0.645}]
set high [expr {$m1_bottom + $finger_width(M1) + 0.975}]
rect metal3 [expr {$edge_inner($m1) + 0.3}] $low [expr {$edge_outer($m1) - 0.3}] $high
for {set j 0} {$j < $finger_count(M1)} {incr j} {
    set u [gate_u $m1 $j]
    rect via2 [expr {$u - 0.3}] [expr {$low + 0.02}] [expr {$u + 0.3}] [expr {$high - 0.02}]
}
tap $riser(pbias) $low $high

# -----------------------------------------------------------------------------
# Axis lines
# -----------------------------------------------------------------------------

set top_strap [expr {$m1_bottom + $finger_width(M1) + 0.975}]
rect metal4 [expr {$riser(pbias) - 0.3}] 0 [expr {$riser(pbias) + 0.3}] $top_strap
rect metal4 [expr {$riser(vdd) - 0.3}] [expr {[middle $m6] - 0.3}] [expr {$riser(vdd) + 0.3}] [lindex [band_y $m1 low] 1]
rect metal4 [expr {$riser(vss) - 0.3}] [lindex [band_y $m5 high] 0] [expr {$riser(vss) + 0.3}] [expr {$r1_bottom + 2.37}]
rect metal4 [expr {$riser(idle) - 0.3}] $idle_line [expr {$riser(idle) + 0.3}] [expr {$strap(idle) + 0.6}]
square via3 $riser(idle) [expr {$idle_line + 0.2}] 0.1
square via4 $riser(idle) [expr {$strap(idle) + 0.3}] 0.1
rect metal4 [expr {$riser(gate_bias) - 0.3}] [lindex [band_y $m2 high] 0] \
    [expr {$riser(gate_bias) + 0.3}] [lindex [band_y $m1 high] 1]
foreach name {vss vdd} {
    rect via4 [expr {$riser($name) - 0.2}] [expr {$strap($name) + 0.15}] \
        [expr {$riser($name) + 0.2}] [expr {$strap($name) + 0.85}]
}

# -----------------------------------------------------------------------------
# Ports
# -----------------------------------------------------------------------------

pin pbias metal4 [expr {$riser(pbias) - 0.3}] 0 [expr {$riser(pbias) + 0.3}] 1.0
lassign [bar_y M19] low high
pin en metal2 [expr {$outer - 1.0}] $low $outer $high
foreach name {vdd vss} {
    pin $name metal5 [expr {$outer - 1.0}] $strap($name) $outer [expr {$strap($name) + 1.0}]
}

# -----------------------------------------------------------------------------
# Output
# -----------------------------------------------------------------------------

gds write lo_buffer.gds
exit 0
