# =============================================================================
# bias.tcl                Reference mirrors, bias lines and Y node
# =============================================================================
# Run by make layout from build/layout, where it writes bias.gds.

# -----------------------------------------------------------------------------
# Sizes from the schematic
# -----------------------------------------------------------------------------
# Total width and length in um, and fingers, as w, l and ng in bias.sch.

set devices {
    M1    nmos  8     4     2
    M2    nmos  8     4     2
    M3    pmos  8     1     2
    M4    pmos  8     1     2
    M5    nmos  4     1     2
    M6    pmos  8     1     2
    M7    pmos  1     0.13  1
    M8    nmos  0.5   0.13  1
    M9    pmos  1     0.13  1
    M10   nmos  1     0.13  1
    M11   nmos  2     0.13  1
    M12   pmos  1     1     1
    M13   nmos  0.5   0.13  1
    M14   pmos  1     0.13  1
    M15   nmos  0.5   0.13  1
    M16   pmos  2     0.13  1
    M17   nmos  1     0.13  1
}

# capacitor side in um and units a side, resistor width and length in um
set capacitor(C1) {36 2}
set capacitor(C2) {18 1}
set capacitor(C3) {18 1}
set capacitor(C4) {11.5 1}
set resistor(R1)  {1 46.2}

# Stripe order of the two mirror arrays, one letter a stripe: S is a source,
# and a, b, c are drains. The diodes M1 and M3 take the outer stripes, so the
# end dummies have gate, drain and source on one net and drop out of LVS.
# M1 and M2 are common-centroid. M3 is centred on its array, with M4 and M6
# one finger either side. M5 is 1 um long against 4 um for M1 and M2, so it
# stands in its own ring beside their array.
set order(nmos) aaSbSaa
set order(pmos) aaSbScSaa
set letters(nmos) {a M1 b M2}
set letters(pmos) {a M3 b M4 c M6}

foreach {name type width length fingers} $devices {
    set finger_width($name) [expr {double($width) / $fingers}]
    set gate_length($name)  $length
    set finger_count($name) $fingers
}

# -----------------------------------------------------------------------------
# Helpers
# -----------------------------------------------------------------------------

proc um {value} {
    return [format "%.3fum" [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# generator geometry, from the guard ring's centre line
proc pitch {length} {
    return [expr {$length + 0.38}]
}

proc outline_width {fingers length} {
    return [expr {$fingers * [pitch $length] + 1.02}]
}

proc outline_height {width} {
    return [expr {$width + 1.18}]
}

proc stripe_x {key k} {
    global edge_left gate_l
    return [expr {$edge_left($key) + 0.51 + $k * [pitch $gate_l($key)]}]
}

proc gate_x {key j} {
    global gate_l
    return [expr {[stripe_x $key $j] + [pitch $gate_l($key)] / 2.0}]
}

proc middle_y {key} {
    global edge_bottom finger_w
    return [expr {$edge_bottom($key) + [outline_height $finger_w($key)] / 2.0}]
}

# Every device has its own guard ring and its gates joined by the generator's
# bars. The top edges of all rings line up on one row.
proc place {key type width length fingers x top args} {
    global edge_left edge_right edge_bottom edge_top finger_w gate_l
    set finger_w($key)    $width
    set gate_l($key)      $length
    set edge_left($key)   $x
    set edge_right($key)  [expr {$x + [outline_width $fingers $length]}]
    set edge_top($key)    $top
    set edge_bottom($key) [expr {$top - [outline_height $width]}]
    box [um $x] [um $edge_bottom($key)] [um $x] [um $edge_bottom($key)]
    magic::gencell sg13g2::sg13_lv_$type $key w $width l $length nf $fingers \
        guard 1 conn_gates 1 {*}$args
}

# Metal1 from a stripe's top end onto the top gate bar, for diodes
proc jumper {key k} {
    global edge_bottom finger_w
    set x [stripe_x $key $k]
    rect metal1 [expr {$x - 0.13}] [expr {$edge_bottom($key) + $finger_w($key) + 0.45}] \
        [expr {$x + 0.13}] [expr {$edge_bottom($key) + $finger_w($key) + 0.915}]
}

# Metal1 from an outer source stripe across to its own guard ring
proc ring_source {key k side} {
    global edge_left edge_right edge_bottom finger_w
    set x [stripe_x $key $k]
    set low  [expr {$edge_bottom($key) + 0.66}]
    set high [expr {$edge_bottom($key) + $finger_w($key) + 0.52}]
    if {$side eq "left"} {
        rect metal1 $edge_left($key) $low [expr {$x + 0.13}] $high
    } else {
        rect metal1 [expr {$x - 0.13}] $low $edge_right($key) $high
    }
}

# Metal3 bands across an array, Via2 on the stripes of each band's net
proc straps {key owners nets bands} {
    global edge_left edge_right edge_bottom band
    foreach {net low high} $bands {
        set band($key,$net) [list [expr {$edge_bottom($key) + $low}] [expr {$edge_bottom($key) + $high}]]
        rect metal3 [expr {$edge_left($key) + 0.3}] [expr {$edge_bottom($key) + $low}] \
            [expr {$edge_right($key) - 0.3}] [expr {$edge_bottom($key) + $high}]
    }
    set k 0
    foreach owner $owners {
        if {[dict exists $nets $owner]} {
            lassign $band($key,[dict get $nets $owner]) low high
            set x [stripe_x $key $k]
            rect via2 [expr {$x - 0.1}] [expr {$low + 0.06}] [expr {$x + 0.1}] [expr {$high - 0.06}]
        }
        incr k
    }
}

# Metal1 to Metal3 on a guard ring's side, under a source band
proc ring_tap {x low high} {
    rect metal1 [expr {$x - 0.15}] $low [expr {$x + 0.15}] $high
    rect metal2 [expr {$x - 0.1}] $low [expr {$x + 0.1}] $high
    rect metal3 [expr {$x - 0.3}] $low [expr {$x + 0.3}] $high
    rect via1 [expr {$x - 0.1}] [expr {$low + 0.06}] [expr {$x + 0.1}] [expr {$high - 0.06}]
    rect via2 [expr {$x - 0.1}] [expr {$low + 0.06}] [expr {$x + 0.1}] [expr {$high - 0.06}]
}

# Metal4 line from y1 to y2 with Via3 on every listed band
proc riser {x y1 y2 taps} {
    rect metal4 [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] $y2
    foreach {low high} $taps {
        rect via3 [expr {$x - 0.25}] [expr {$low + 0.06}] [expr {$x + 0.25}] [expr {$high - 0.06}]
    }
}

# Metal1 to Metal4 on a point
proc stack_to_metal4 {x y} {
    foreach layer {metal1 metal2 metal3 metal4} {
        rect $layer [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    }
    foreach via {via1 via2 via3} {
        rect $via [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    }
}

# Via4 on a point and TopVia1 to its right, whose centre is returned
proc stack_to_topmetal {x y} {
    rect metal5 [expr {$x - 0.3}] [expr {$y - 0.41}] [expr {$x + 1.22}] [expr {$y + 0.41}]
    rect via4 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect via5 [expr {$x + 0.5}] [expr {$y - 0.31}] [expr {$x + 1.12}] [expr {$y + 0.31}]
    return [expr {$x + 0.81}]
}

# Horizontal Metal3 tracks above the row, drawn last over the span of
# everything that lands on them
proc track_tap {net x} {
    global track_span
    lappend track_span($net) $x
}

# Metal2 from the top gate bar up to a track
proc gate_exit {key j net} {
    global edge_bottom finger_w track_y
    set x [gate_x $key $j]
    set y $track_y($net)
    rect metal2 [expr {$x - 0.1}] [expr {$edge_bottom($key) + $finger_w($key) + 0.71}] \
        [expr {$x + 0.1}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    track_tap $net $x
}

# Metal4 from a band or pad up to a track
proc band_exit {x low high net} {
    global track_y
    set y $track_y($net)
    riser $x $low [expr {$y + 0.2}] [list $low $high [expr {$y - 0.2}] [expr {$y + 0.2}]]
    track_tap $net $x
}

# Drain of a single-finger device: Via1 on stripe 0, Metal2 out over the
# left side of the ring, and Via2 and Via3 in the gap beside it. Metal2 on
# the stripe itself would come too close to the gate pads of the narrow M8.
proc drain_exit {key net} {
    global edge_left
    set x [stripe_x $key 0]
    set y [middle_y $key]
    set gap_x [expr {$edge_left($key) - 0.6}]
    rect metal2 [expr {$gap_x - 0.15}] [expr {$y - 0.1}] [expr {$x + 0.15}] [expr {$y + 0.1}]
    rect metal3 [expr {$gap_x - 0.25}] [expr {$y - 0.25}] [expr {$gap_x + 0.25}] [expr {$y + 0.25}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect via2 [expr {$gap_x - 0.1}] [expr {$y - 0.1}] [expr {$gap_x + 0.1}] [expr {$y + 0.1}]
    band_exit $gap_x [expr {$y - 0.25}] [expr {$y + 0.25}] $net
}

# The bottom gate bar of a single finger is under the Metal2 minimum area
# (M2.d), so it gets a stub down across the ring.
proc bottom_stub {key} {
    global edge_bottom
    set x [gate_x $key 0]
    rect metal2 [expr {$x - 0.1}] [expr {$edge_bottom($key) - 0.4}] \
        [expr {$x + 0.1}] [expr {$edge_bottom($key) + 0.47}]
}

# Metal4 from a track up to a point above it
proc track_drop {net x top} {
    global track_y
    set y $track_y($net)
    riser $x [expr {$y - 0.2}] $top [list [expr {$y - 0.2}] [expr {$y + 0.2}]]
    track_tap $net $x
}

# Top plate from below: a TopMetal1 line down past the Metal5 plate to its
# own via stack. Returns the height of the Via4.
proc top_plate {key x} {
    global caps_bottom
    set y [expr {$caps_bottom($key) - 1.1}]
    set via_x [stack_to_topmetal $x $y]
    rect metal6 [expr {$via_x - 0.82}] [expr {$y - 0.63}] [expr {$via_x + 0.82}] [expr {$caps_bottom($key) + 1.2}]
    return $y
}

# Bottom plate from below, through a Metal5 tab. Returns the height of the
# Via4.
proc bottom_plate {key x} {
    global caps_bottom
    set y [expr {$caps_bottom($key) - 1.25}]
    rect metal5 [expr {$x - 0.4}] [expr {$y - 0.35}] [expr {$x + 0.4}] $caps_bottom($key)
    rect via4 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    return $y
}

load bias

# -----------------------------------------------------------------------------
# Checks on the tables
# -----------------------------------------------------------------------------

foreach key {nmos pmos} {
    set pattern $order($key)
    set first [lindex $letters($key) 1]
    foreach {letter name} $letters($key) {
        if {$finger_width($name) != $finger_width($first) || $gate_length($name) != $gate_length($first)} {
            error "$name and $first share an array but differ in finger width or length"
        }
        set drawn [expr {[regexp -all "S$letter" $pattern] + [regexp -all "${letter}S" $pattern]}]
        if {$drawn != $finger_count($name)} {
            error "order $pattern gives $name $drawn fingers, the table $finger_count($name)"
        }
    }
}

# -----------------------------------------------------------------------------
# Floorplan
# -----------------------------------------------------------------------------
# R1 lies along the bottom edge. Above it the row of transistors, from the
# left: the NMOS mirror array, M5, the power-down switches, the PMOS mirror
# array and the wake-up timer. Seven Metal3 tracks run above the row, and
# the capacitors sit above them, C2 under C3 on the left, then C1, and C4
# above the timer.

set gap(r1)     1.5
set gap(caps)   3.4
set gap(plates) 0.8

lassign $resistor(R1) r1_width r1_length
set r1_height [expr {$r1_width + 1.12}]
set row_top   [expr {$r1_height + $gap(r1) + [outline_height $finger_width(M1)]}]

set track_order {iref en_b en nbias pbias vss vdd}
set k 0
foreach net $track_order {
    set track_y($net) [expr {$row_top + 0.7 + 0.8 * $k}]
    incr k
}
set caps_base [expr {$row_top + 7.0}]

# The timer's own nets stay right of the PMOS array, so they reuse the
# heights of tracks that end before it.
set track_y(timer)      $track_y(iref)
set track_y(late_b)     $track_y(en)
set track_y(en_delayed) $track_y(nbias)
set timer_tracks {timer late_b en_delayed}

# -----------------------------------------------------------------------------
# Transistors
# -----------------------------------------------------------------------------
# The mirror arrays carry Metal2 on 80 % of each stripe, which keeps the
# stripe ends clear of the Metal2 gate bars (M2.b). The others have no
# Metal2 on their stripes at all.

# Gaps before each outline leave room for the drain vias of the switches
# and keep the PMOS wells clear of the NMOS rings. M12 stands 2 um off the
# PMOS array, so its drain via clears the array's vdd riser.
set x 0.0
foreach {key name space vias} {
    nmos  M1   0.0  {viasrc 80 viadrn 80}
    m5    M5   0.8  {viasrc 0 viadrn 0}
    m11   M11  1.2  {viasrc 0 viadrn 0}
    m10   M10  1.2  {viasrc 0 viadrn 0}
    m8    M8   1.2  {viasrc 0 viadrn 0}
    m7    M7   1.4  {viasrc 0 viadrn 0}
    m9    M9   1.2  {viasrc 0 viadrn 0}
    pmos  M3   0.8  {viasrc 80 viadrn 80}
    m12   M12  2.0  {viasrc 0 viadrn 0}
    m14   M14  1.2  {viasrc 0 viadrn 0}
    m16   M16  1.2  {viasrc 0 viadrn 0}
    m13   M13  1.4  {viasrc 0 viadrn 0}
    m15   M15  1.2  {viasrc 0 viadrn 0}
    m17   M17  1.2  {viasrc 0 viadrn 0}
} {
    set type [lindex $devices [expr {[lsearch $devices $name] + 1}]]
    set fingers $finger_count($name)
    if {$key in {nmos pmos}} {
        set fingers [expr {[string length $order($key)] - 1}]
    }
    set x [expr {$x + $space}]
    place $key $type $finger_width($name) $gate_length($name) $fingers $x $row_top {*}$vias
    set x $edge_right($key)
}

# Metal1 along the ring tops joins the NMOS rings on vss and the PMOS rings
# on vdd
rect metal1 $edge_left(nmos) [expr {$row_top - 0.08}] $edge_right(m8) [expr {$row_top + 0.08}]
rect metal1 $edge_left(m7) [expr {$row_top - 0.08}] $edge_right(m16) [expr {$row_top + 0.08}]
rect metal1 $edge_left(m13) [expr {$row_top - 0.08}] $edge_right(m17) [expr {$row_top + 0.08}]

# the wells of M7 and M9, and of M12, M14 and M16, would stand closer than
# NW.b, so one well joins each group
rect nwell $edge_right(m7) [expr {$edge_bottom(m7) - 0.46}] $edge_left(m9) [expr {$row_top + 0.46}]
rect nwell $edge_right(m12) [expr {$edge_bottom(m14) - 0.46}] $edge_left(m16) [expr {$row_top + 0.46}]

# -----------------------------------------------------------------------------
# Mirror arrays
# -----------------------------------------------------------------------------

set owners(nmos) [split $order(nmos) ""]
set owners(pmos) [split $order(pmos) ""]
straps nmos $owners(nmos) {S vss b pbias} {vss 1.1 2.45 pbias 2.75 4.1}
straps pmos $owners(pmos) {S vdd b nbias c y} {vdd 1.1 1.9 nbias 2.2 3.0 y 3.3 4.1}

foreach key {nmos pmos} net {vss vdd} {
    foreach k [lsearch -all $owners($key) a] {
        jumper $key $k
    }
    lassign $band($key,$net) low high
    ring_tap $edge_left($key) $low $high
    ring_tap $edge_right($key) $low $high
}

set nmos_b [lsearch $owners(nmos) b]
set pmos_b [lsearch $owners(pmos) b]
set pmos_c [lsearch $owners(pmos) c]
band_exit [stripe_x nmos $nmos_b] {*}$band(nmos,pbias) pbias
band_exit [stripe_x pmos $pmos_b] {*}$band(pmos,nbias) nbias
band_exit $edge_right(nmos) {*}$band(nmos,vss) vss
band_exit $edge_right(pmos) {*}$band(pmos,vdd) vdd
gate_exit nmos 0 iref
gate_exit pmos $pmos_b pbias

# -----------------------------------------------------------------------------
# M5 and the power-down switches
# -----------------------------------------------------------------------------
# M5's sources are its outer stripes, the drain in the middle is jumped to
# the gate bar. Each switch has its drain on stripe 0 and its source on
# stripe 1, tied straight to the ring.

ring_source m5 0 left
ring_source m5 2 right
jumper m5 1
gate_exit m5 0 nbias

foreach {key drain gate} {
    m11  iref   en_b
    m10  nbias  en_b
    m8   en_b   en
    m7   en_b   en
    m9   pbias  en
} {
    ring_source $key 1 right
    drain_exit $key $drain
    gate_exit $key 0 $gate
    bottom_stub $key
}

# -----------------------------------------------------------------------------
# Wake-up timer
# -----------------------------------------------------------------------------
# M12 takes its gate from the pbias track next to the PMOS array. The PMOS
# rings reach vdd along the ring tops. The NMOS rings have no neighbour on
# vss, so a tap on M17's right side rises to the vss track.

foreach {key drain gate} {
    m12  timer       pbias
    m14  late_b      timer
    m16  en_delayed  late_b
    m13  timer       en_b
    m15  late_b      timer
    m17  en_delayed  late_b
} {
    ring_source $key 1 right
    drain_exit $key $drain
    gate_exit $key 0 $gate
    bottom_stub $key
}

set low  [expr {[middle_y m17] - 0.4}]
set high [expr {[middle_y m17] + 0.4}]
ring_tap $edge_right(m17) $low $high
band_exit $edge_right(m17) $low $high vss

# -----------------------------------------------------------------------------
# R1
# -----------------------------------------------------------------------------
# R1 is turned on its side with its y head under the PMOS array's y stripe.
# Magic's outline of a generated cell lies 0.46 um outside the ring's centre
# line. The vss head is tied to R1's own ring, and the ring to the NMOS
# array's ring above it.

set y_x         [stripe_x pmos $pmos_c]
set r1_span     [expr {$r1_length + 1.98}]
set r1_left     [expr {$y_x - $r1_span / 2.0 - $r1_length / 2.0 - 0.28}]
set r1_middle   [expr {$r1_height / 2.0}]
set r1_vss_head [expr {$r1_left + $r1_span / 2.0 - $r1_length / 2.0 - 0.28}]

box 0um 0um 0um 0um
magic::gencell sg13g2::rppd R1 w $r1_width l $r1_length bar 0 vias 0
select cell R1
clockwise 90
move to [um [expr {$r1_left - 0.46}]] [um -0.46]
select clear

rect metal1 [expr {$r1_vss_head - 0.25}] [expr {$r1_middle - 0.25}] \
    [expr {$r1_vss_head + 0.25}] [expr {$r1_middle + 0.25}]
rect metal1 $r1_left [expr {$r1_middle - 0.25}] $r1_vss_head [expr {$r1_middle + 0.25}]
set tie_x [expr {$r1_left + 2.0}]
rect metal1 [expr {$tie_x - 0.15}] [expr {$r1_height - 0.08}] \
    [expr {$tie_x + 0.15}] [expr {$edge_bottom(nmos) + 0.08}]

# -----------------------------------------------------------------------------
# Capacitors
# -----------------------------------------------------------------------------
# Each capacitor is an array of units whose Metal5 bottom plates abut, and
# one TopMetal1 sheet joins the top plates.

foreach key {C2 C3 C1 C4} {
    lassign $capacitor($key) side count
    set unit_side($key) [expr {double($side) / $count}]
    set unit($key)      [expr {$unit_side($key) + 1.2}]
    switch $key {
        C2 { set caps_left(C2) 0.0
             set caps_bottom(C2) $caps_base }
        C3 { set caps_left(C3) 0.0
             set caps_bottom(C3) [expr {$caps_top(C2) + $gap(plates)}] }
        C1 { set caps_left(C1) [expr {$caps_right(C2) + $gap(caps)}]
             set caps_bottom(C1) $caps_base }
        C4 { set caps_left(C4) [expr {$caps_right(C1) + $gap(plates)}]
             set caps_bottom(C4) $caps_base }
    }
    for {set column 0} {$column < $count} {incr column} {
        for {set row 0} {$row < $count} {incr row} {
            set x [expr {$caps_left($key) + $column * $unit($key)}]
            set y [expr {$caps_bottom($key) + $row * $unit($key)}]
            box [um $x] [um $y] [um $x] [um $y]
            magic::gencell sg13g2::cap_cmim ${key}_$column$row \
                w $unit_side($key) l $unit_side($key)
        }
    }
    set caps_right($key) [expr {$caps_left($key) + $count * $unit($key)}]
    set caps_top($key)   [expr {$caps_bottom($key) + $count * $unit($key)}]
    if {$count > 1} {
        rect metal6 [expr {$caps_left($key) + 0.8}] [expr {$caps_bottom($key) + 0.8}] \
            [expr {$caps_right($key) - 0.8}] [expr {$caps_top($key) - 0.8}]
    }
}

set x [expr {$caps_left(C2) + 4.0}]
track_drop pbias $x [expr {[top_plate C2 $x] + 0.25}]
set x [expr {$caps_left(C2) + 16.0}]
track_drop vdd $x [expr {[bottom_plate C2 $x] + 0.25}]
set x [expr {$caps_left(C1) + 3.4}]
track_drop vss $x [expr {[bottom_plate C1 $x] + 0.25}]

# C3 is reached from the gap beside it. Its bottom plate joins C1's across
# the gap, and its top plate drops on Metal4 down the gap to the nbias track.
set c3_x [expr {$caps_right(C3) + 1.0}]
set c3_y [expr {$caps_bottom(C3) + 3.0}]
set via_x [stack_to_topmetal $c3_x $c3_y]
rect metal6 [expr {$caps_right(C3) - 1.8}] [expr {$c3_y - 0.82}] [expr {$via_x + 0.63}] [expr {$c3_y + 0.82}]
track_drop nbias $c3_x [expr {$c3_y + 0.25}]
rect metal5 $caps_right(C3) [expr {$caps_bottom(C3) + 10.0}] $caps_left(C1) [expr {$caps_top(C1) - 0.2}]

# C4's bottom plate joins C1's across the gap. Its top plate drops on the
# line of M13's drain riser, because the other risers under C4 carry
# late_b and en_delayed up past the timer track.
rect metal5 $caps_right(C1) [expr {$caps_bottom(C4) + 1.0}] $caps_left(C4) [expr {$caps_top(C4) - 1.0}]
set x [expr {$edge_left(m13) - 0.6}]
track_drop timer $x [expr {[top_plate C4 $x] + 0.25}]

# -----------------------------------------------------------------------------
# y: the PMOS array's y band, R1 and C1
# -----------------------------------------------------------------------------

stack_to_metal4 $y_x $r1_middle
riser $y_x [expr {$r1_middle - 0.25}] [expr {[top_plate C1 $y_x] + 0.25}] $band(pmos,y)

# -----------------------------------------------------------------------------
# Tracks
# -----------------------------------------------------------------------------

foreach net [concat $track_order $timer_tracks] {
    set xs [lsort -real $track_span($net)]
    rect metal3 [expr {[lindex $xs 0] - 0.35}] [expr {$track_y($net) - 0.2}] \
        [expr {[lindex $xs end] + 0.35}] [expr {$track_y($net) + 0.2}]
}

# -----------------------------------------------------------------------------
# Ports
# -----------------------------------------------------------------------------

foreach net {iref en en_delayed nbias pbias vss vdd} {
    set x [lindex [lsort -real $track_span($net)] 0]
    pin $net metal3 [expr {$x - 0.3}] [expr {$track_y($net) - 0.2}] [expr {$x + 0.3}] [expr {$track_y($net) + 0.2}]
}
pin y metal4 [expr {$y_x - 0.3}] [expr {$row_top - 0.2}] [expr {$y_x + 0.3}] [expr {$row_top + 0.3}]

# -----------------------------------------------------------------------------
# Output
# -----------------------------------------------------------------------------

gds write bias.gds
exit 0
