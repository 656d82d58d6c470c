# =============================================================================
# if_load.tcl             IF load with common-mode feedback
# =============================================================================
# Run by make layout from build/layout, where it writes if_load.gds.

# -----------------------------------------------------------------------------
# Sizes from the schematic
# -----------------------------------------------------------------------------
# Total width and length in um, and fingers, as w, l and ng in if_load.sch.
# M6 and M7, and M8 and M9, are matched pairs.

set devices {
    M1    32    1      8
    M2    10    0.5    1
    M3    40    0.5    4
    M4    8     1      1
    M5    4     1      1
    M6    20    2      4
    M7    20    2      4
    M8    2     4      1
    M9    2     4      1
    M10   10    0.13   2
    M11   1     0.13   1
    M12   0.5   0.13   1
    M13   1     0.13   1
}

# resistor width and length in um
set resistor(load)    {2 5.52}
set resistor(divider) {1 116.5}
set resistor(R12)     {1 26}

# capacitor sides in um
set capacitor_side(C1) 24
set capacitor_side(C2) 16

# R1 and R2 are each drawn as two parallel halves of half the width, and
# every divider unit as two series segments of half the length. LVS adds
# widths in parallel and lengths in series.
set halves   2
set segments 2

# Load segments with a dummy at each end: A is half of R1 (ifp), B half of
# R2 (ifn).
set order(load) DABBAD

# Divider units in the left half of the array. The right half repeats them
# in mirror order, and a unit's two segments join across the top, so every
# unit has its centroid on the array's centre line.
set order(divider) {R3 R4 R7 R6 R5 R8 R9 R10 R11}

# Net at each unit's bottom ends, in the left and the right half
set unit_ends {
    R3   ifp_mid   ifp
    R4   ifp_mid   sense
    R7   vss       sense
    R6   ifn_mid   sense
    R5   ifn_mid   ifn
    R8   ref_top   vdd
    R9   ref_top   ref_mid
    R10  ref       ref_mid
    R11  ref       ref_foot
}

# Stripe order of the MOS arrays, S a source. The CMFB pair, A for M6 and B
# for M7, takes two fingers a letter with a dummy at each end. The mirror,
# a for M8 and b for M9, and the other arrays list every stripe: c for M1
# or M3 on centre, t for M5 on tail, T for M2 on trim. A gate between two
# stripes of one net is a dummy.
set order(pair)   ABBA
set order(mirror) aaSbb
set order(bias)   ScScScScSt
set order(trim)   ScScST

foreach {name width length fingers} $devices {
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

# generator geometry, from the outline's lower left corner
proc pitch {length} {
    return [expr {$length + 0.38}]
}

proc outline_width {fingers length} {
    return [expr {$fingers * [pitch $length] + 1.02}]
}

proc stripe_x {key k} {
    global edge_left array_gate_length
    return [expr {$edge_left($key) + 0.51 + $k * [pitch $array_gate_length($key)]}]
}

proc gate_x {key j} {
    global array_gate_length
    return [expr {[stripe_x $key $j] + [pitch $array_gate_length($key)] / 2.0}]
}

proc place {key type device_width device_length fingers gates x y {contacts {}}} {
    global edge_left edge_bottom array_finger_width array_gate_length array_fingers edge_right edge_top
    set edge_left($key)          $x
    set edge_bottom($key)        $y
    set array_finger_width($key) $device_width
    set array_gate_length($key)  $device_length
    set array_fingers($key)      $fingers
    set edge_right($key)         [expr {$x + [outline_width $fingers $device_length]}]
    set edge_top($key)           [expr {$y + $device_width + 1.18}]
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sg13g2::sg13_lv_$type $key w $device_width l $device_length \
        nf $fingers guard 1 conn_gates $gates {*}$contacts
}

# stripe owners of an array with a dummy at each end: S is a source
proc array_owners {pattern} {
    set owners {S S}
    foreach letter [split $pattern ""] {
        lappend owners $letter S
    }
    lappend owners S
    return $owners
}

proc check_fingers {pattern device drawn} {
    global finger_count
    if {$drawn != $finger_count($device)} {
        error "order $pattern gives $device $drawn fingers, the table $finger_count($device)"
    }
}

# fingers between a source and a stripe of the letter
proc check_stripes {owners letter device} {
    set pattern [join $owners ""]
    set drawn [regexp -all "S$letter" $pattern]
    incr drawn [regexp -all "${letter}S" $pattern]
    check_fingers $pattern $device $drawn
}

# gate offsets from the array's centre, in half fingers
proc check_centroid {key owners letters} {
    set fingers [expr {[llength $owners] - 1}]
    foreach letter $letters {
        set offset 0
        for {set finger 0} {$finger < $fingers} {incr finger} {
            set pair [lrange $owners $finger [expr {$finger + 1}]]
            if {[lsort $pair] eq [lsort [list S $letter]]} {
                incr offset [expr {2 * $finger + 1 - $fingers}]
            }
        }
        if {$offset != 0} {
            error "$letter gates of $key are not centred on the array ($offset half fingers summed)"
        }
    }
}

proc check_match {first second} {
    global finger_width gate_length
    if {$finger_width($first) != $finger_width($second) || $gate_length($first) != $gate_length($second)} {
        error "$first and $second are matched but differ in finger width or length"
    }
}

# Metal3 bands between 0.8 um and 0.4 um past the finger width, 0.3 um apart
proc split_bands {key nets} {
    global array_finger_width
    set count [llength $nets]
    set step [expr {($array_finger_width($key) - 0.4 - 0.3 * ($count - 1)) / $count}]
    set bands {}
    set low 0.8
    foreach net $nets {
        lappend bands $net $low [expr {$low + $step}]
        set low [expr {$low + $step + 0.3}]
    }
    return $bands
}

# M3 straps across the stripes and Via2 on the stripes of each strap's net
proc straps {key owners nets} {
    global edge_left edge_right edge_bottom bands
    foreach {net low high} $bands($key) {
        rect metal3 [expr {$edge_left($key) + 0.3}] [expr {$edge_bottom($key) + $low}] \
            [expr {$edge_right($key) - 0.3}] [expr {$edge_bottom($key) + $high}]
    }
    set k 0
    foreach owner $owners {
        set net [dict get $nets $owner]
        set x [stripe_x $key $k]
        foreach {strap low high} $bands($key) {
            if {$strap eq $net} {
                rect via2 [expr {$x - 0.1}] [expr {$edge_bottom($key) + $low + 0.06}] \
                    [expr {$x + 0.1}] [expr {$edge_bottom($key) + $high - 0.06}]
            }
        }
        incr k
    }
}

proc band {key net} {
    global bands edge_bottom
    foreach {strap low high} $bands($key) {
        if {$strap eq $net} {
            return [list [expr {$edge_bottom($key) + $low}] [expr {$edge_bottom($key) + $high}]]
        }
    }
    error "no $net band in $key"
}

# Metal1 to Metal3 on a guard ring's side. The Metal1 stays 0.3 um wide so
# that the first stripe needs no wide-line space.
proc ring_tap {x low high} {
    set reach [expr {max(($high - $low) / 2.0, 0.38)}]
    set mid   [expr {($low + $high) / 2.0}]
    rect metal1 [expr {$x - 0.15}] $low [expr {$x + 0.15}] $high
    rect metal2 [expr {$x - 0.1}] [expr {$mid - $reach}] [expr {$x + 0.1}] [expr {$mid + $reach}]
    rect metal3 [expr {$x - 0.3}] $low [expr {$x + 0.3}] $high
    rect via1 [expr {$x - 0.1}] [expr {$low + 0.06}] [expr {$x + 0.1}] [expr {$high - 0.06}]
    rect via2 [expr {$x - 0.1}] [expr {$low + 0.06}] [expr {$x + 0.1}] [expr {$high - 0.06}]
}

proc tap_rings {key net} {
    global edge_left edge_right
    lassign [band $key $net] low high
    foreach x [list $edge_left($key) $edge_right($key)] {
        ring_tap $x $low $high
    }
}

# Metal3 strap over the top gate pads of an array drawn without gate bars.
# The generator's Metal2 gate pad is 0.29 um tall and 0.22 um narrower than
# the gate, which misses the M2.d area below about 0.72 um of gate. Such pads
# get a Metal2 stub inward between the stripes.
proc gate_strap {key} {
    global edge_left edge_right edge_bottom array_finger_width array_gate_length array_fingers
    set low  [expr {$edge_bottom($key) + $array_finger_width($key) + 0.665}]
    set high [expr {$edge_bottom($key) + $array_finger_width($key) + 0.955}]
    rect metal3 [expr {$edge_left($key) + 0.3}] [expr {$low - 0.02}] \
        [expr {$edge_right($key) - 0.3}] [expr {$high + 0.02}]
    set reach [expr {max($array_gate_length($key) / 2.0 - 0.2, 0.1)}]
    set small [expr {($array_gate_length($key) - 0.22) * 0.29 < 0.144}]
    for {set finger 0} {$finger < $array_fingers($key)} {incr finger} {
        set x [gate_x $key $finger]
        rect via2 [expr {$x - $reach}] $low [expr {$x + $reach}] $high
        if {$small} {
            rect metal2 [expr {$x - 0.1}] [expr {$low - 0.5}] [expr {$x + 0.1}] $high
            rect metal2 [expr {$x - 0.1}] [expr {$edge_bottom($key) + 0.225}] \
                [expr {$x + 0.1}] [expr {$edge_bottom($key) + 1.015}]
        }
    }
    return [list [expr {$low - 0.02}] [expr {$high + 0.02}]]
}

# bottom and top gate pads, 0.29 um tall
proc gate_pads {key} {
    global edge_bottom array_finger_width
    set bottom [expr {$edge_bottom($key) + 0.225}]
    set top    [expr {$edge_bottom($key) + $array_finger_width($key) + 0.665}]
    return [list $bottom [expr {$bottom + 0.29}] $top [expr {$top + 0.29}]]
}

# Each active gate leaves by its top or bottom pad on Metal2, across the
# guard ring, to a Metal3 strap outside it; the pad at its other end gets a
# Metal2 stub for the minimum area. The end dummies tie their gates to the
# outer stripe, so that each one is shorted whole and drops out of LVS.
proc array_gates {key owners sides} {
    global edge_left edge_right edge_bottom edge_top array_fingers
    lassign [gate_pads $key] bottom_low bottom_high top_low top_high
    set strap(top)    [list [expr {$edge_top($key) + 0.26}] [expr {$edge_top($key) + 0.66}]]
    set strap(bottom) [list [expr {$edge_bottom($key) - 0.66}] [expr {$edge_bottom($key) - 0.26}]]

    for {set finger 0} {$finger < $array_fingers($key)} {incr finger} {
        set x [gate_x $key $finger]
        set left  [lindex $owners $finger]
        set right [lindex $owners [expr {$finger + 1}]]
        set owner [expr {$left eq "S" ? $right : $left}]
        if {$left eq $right} {
            set sx [stripe_x $key [expr {$finger == 0 ? 0 : $array_fingers($key)}]]
            foreach {low high} [list $bottom_low $bottom_high $top_low $top_high] {
                rect metal2 [expr {min($sx, $x) - 0.1}] $low [expr {max($sx, $x) + 0.1}] $high
            }
            rect metal2 [expr {$sx - 0.1}] $bottom_low [expr {$sx + 0.1}] $top_high
            continue
        }
        lassign $strap([dict get $sides $owner]) low high
        if {[dict get $sides $owner] eq "top"} {
            rect metal2 [expr {$x - 0.1}] $top_low [expr {$x + 0.1}] $high
            rect metal2 [expr {$x - 0.1}] [expr {$bottom_low - 0.5}] [expr {$x + 0.1}] $bottom_high
        } else {
            rect metal2 [expr {$x - 0.1}] $low [expr {$x + 0.1}] $bottom_high
            rect metal2 [expr {$x - 0.1}] $top_low [expr {$x + 0.1}] [expr {$top_high + 0.5}]
        }
        rect via2 [expr {$x - 0.1}] [expr {$low + 0.05}] [expr {$x + 0.1}] [expr {$high - 0.05}]
    }

    set used {}
    foreach side [lsort -unique [dict values $sides]] {
        lassign $strap($side) low high
        rect metal3 [expr {$edge_left($key) + 0.3}] $low [expr {$edge_right($key) - 0.3}] $high
        lappend used $side $strap($side)
    }
    return $used
}

# Metal4 line from y1 to y2 with Via3 on every listed Metal3 span
proc riser {x y1 y2 taps} {
    rect metal4 [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] $y2
    foreach {low high} $taps {
        set mid  [expr {($low + $high) / 2.0}]
        set half [expr {max(($high - $low) / 2.0 - 0.06, 0.1)}]
        rect via3 [expr {$x - 0.25}] [expr {$mid - $half}] [expr {$x + 0.25}] [expr {$mid + $half}]
    }
}

# Metal1 up to the named metal on a point
proc stack {x y top} {
    set layers {metal1 metal2 metal3 metal4}
    set vias   {via1 via2 via3}
    set count  [expr {[lsearch $layers $top] + 1}]
    foreach layer [lrange $layers 0 [expr {$count - 1}]] {
        rect $layer [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    }
    foreach via [lrange $vias 0 [expr {$count - 2}]] {
        rect $via [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    }
}

# Via4 on a point and TopVia1 to its right
proc stack_to_topmetal {x y} {
    rect metal5 [expr {$x - 0.3}] [expr {$y - 0.41}] [expr {$x + 1.22}] [expr {$y + 0.41}]
    rect via4 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect via5 [expr {$x + 0.5}] [expr {$y - 0.31}] [expr {$x + 1.12}] [expr {$y + 0.31}]
}

# Resistor arrays from the generator: segment centres and head heights
proc resistor {key width length count x y} {
    global res_left res_bottom res_length res_pitch res_count
    set res_left($key)   $x
    set res_bottom($key) $y
    set res_length($key) $length
    set res_pitch($key)  [expr {$width + 0.48}]
    set res_count($key)  $count
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sg13g2::rppd $key w $width l $length nx $count bar 0 vias 0
}

proc segment_x {key k} {
    global res_left res_pitch
    return [expr {$res_left($key) + 0.32 + $res_pitch($key) / 2.0 + $k * $res_pitch($key)}]
}

proc head_y {key side} {
    global res_bottom res_length
    if {$side eq "bottom"} {
        return [expr {$res_bottom($key) + 0.71}]
    }
    return [expr {$res_bottom($key) + $res_length($key) + 1.27}]
}

proc res_right {key} {
    global res_left res_pitch res_count
    return [expr {$res_left($key) + $res_count($key) * $res_pitch($key) + 0.64}]
}

proc res_top {key} {
    global res_bottom res_length
    return [expr {$res_bottom($key) + $res_length($key) + 1.98}]
}

# Metal1 along a row of heads, from segment first to segment last
proc head_bar {key first last side} {
    set y [head_y $key $side]
    rect metal1 [segment_x $key $first] [expr {$y - 0.08}] [segment_x $key $last] [expr {$y + 0.08}]
}

# dummy heads to the guard ring beside them, which is on vss
proc dummy_heads {key} {
    global res_left res_count
    set right [res_right $key]
    foreach side {bottom top} {
        set y [head_y $key $side]
        rect metal1 $res_left($key) [expr {$y - 0.08}] [segment_x $key 0] [expr {$y + 0.08}]
        rect metal1 [segment_x $key [expr {$res_count($key) - 1}]] [expr {$y - 0.08}] $right [expr {$y + 0.08}]
    }
}

# A single small device has Metal1 stripes. Its source joins the guard ring
# on Metal1, its drain leaves to the left on Metal2 at mid height, and its
# gate leaves on Metal2 from one pad while the other pad gets a stub across
# the ring for the M2.d area. Returns the drain's height.
proc small_device {key drain_end side gate_end} {
    global edge_bottom edge_top edge_right array_finger_width
    set mid [expr {$edge_bottom($key) + 0.59 + $array_finger_width($key) / 2.0}]
    set sx  [stripe_x $key 0]
    rect metal1 [stripe_x $key 1] [expr {$mid - 0.14}] $edge_right($key) [expr {$mid + 0.14}]
    rect via1 [expr {$sx - 0.1}] [expr {$mid - 0.1}] [expr {$sx + 0.1}] [expr {$mid + 0.1}]
    rect metal2 $drain_end [expr {$mid - 0.1}] [expr {$sx + 0.15}] [expr {$mid + 0.1}]
    lassign [gate_pads $key] bottom_low bottom_high top_low top_high
    set gx [gate_x $key 0]
    if {$side eq "top"} {
        rect metal2 [expr {$gx - 0.1}] $top_low [expr {$gx + 0.1}] $gate_end
        rect metal2 [expr {$gx - 0.1}] [expr {$edge_bottom($key) - 0.3}] [expr {$gx + 0.1}] $bottom_high
    } else {
        rect metal2 [expr {$gx - 0.1}] $gate_end [expr {$gx + 0.1}] $bottom_high
        rect metal2 [expr {$gx - 0.1}] $top_low [expr {$gx + 0.1}] [expr {$edge_top($key) + 0.3}]
    }
    return $mid
}

# Metal2 from a guard ring's bottom side down to a height, with Via1 on the
# ring widened for it
proc ring_drop {x y_ring y_end} {
    rect metal1 [expr {$x - 0.2}] [expr {$y_ring - 0.15}] [expr {$x + 0.2}] [expr {$y_ring + 0.15}]
    rect via1 [expr {$x - 0.1}] [expr {$y_ring - 0.1}] [expr {$x + 0.1}] [expr {$y_ring + 0.1}]
    rect metal2 [expr {$x - 0.1}] [expr {$y_ring + 0.15}] [expr {$x + 0.1}] $y_end
}

load if_load

# -----------------------------------------------------------------------------
# Floorplan
# -----------------------------------------------------------------------------
# The divider stands on the left over a Metal3 bus along the bottom edge,
# which carries its nets, the IF nodes and the supplies. The CMFB pair sits
# over its mirror, with the centre current sources above them and M4 and
# the power-down devices to their right. RL stands beside the centre
# sources, R12 at the right edge, and the capacitors lie on top. NWell keeps
# 1.8 um from a well of another net and 0.31 um from the NMOS rings.

set bus_nets  {vss vdd ref_foot ref sense ifn ifp}
set bus_pitch 0.6
set bus_right 76.7

set gap(rings)  0.8
set gap(column) 2.76
set gap(wells)  1.2

set divider_bottom 5.2
set row(mirror)    6.5
set row(pair)      [expr {$row(mirror) + 5.0}]
set row(bias)      [expr {$row(pair) + 9.0}]

set index 0
foreach net $bus_nets {
    set y [expr {0.6 + $index * $bus_pitch}]
    set track($net) [list [expr {$y - 0.15}] [expr {$y + 0.15}]]
    incr index
}

set owners(mirror) [split $order(mirror) ""]
set owners(pair)   [array_owners $order(pair)]
set owners(bias)   [split $order(bias) ""]
set owners(trim)   [split $order(trim) ""]

foreach {first second} {M6 M7 M8 M9 M1 M5 M3 M2} {
    check_match $first $second
}
foreach {key letter device} {pair A M6 pair B M7 mirror a M8 mirror b M9 bias c M1 bias t M5
                             trim c M3 trim T M2} {
    check_stripes $owners($key) $letter $device
}
check_centroid pair $owners(pair) {A B}
foreach letter {A B} {
    if {[regexp -all $letter $order(load)] != $halves} {
        error "order $order(load) does not draw each load resistor as $halves halves"
    }
}

# -----------------------------------------------------------------------------
# Divider, R12 and capacitors
# -----------------------------------------------------------------------------
# R12 stands at the right edge with its foot just above the bus.

lassign $resistor(divider) divider_width divider_length
resistor divider $divider_width [expr {$divider_length / $segments}] \
    [expr {2 * [llength $order(divider)] + 2}] 0 $divider_bottom
set column_left [expr {[res_right divider] + $gap(column)}]

lassign $resistor(R12) r12_width r12_length
resistor R12 $r12_width $r12_length 1 [expr {$bus_right - 4.7}] [expr {[lindex $track(ifp) 1] + 0.25}]

foreach key {C1 C2} {
    set side($key) [expr {$capacitor_side($key) + 1.2}]
}
set caps_bottom   [expr {[res_top R12] + 0.42}]
set caps_left(C1) $column_left
set caps_left(C2) [expr {$bus_right - $side(C2)}]
foreach key {C1 C2} {
    box [um $caps_left($key)] [um $caps_bottom] [um $caps_left($key)] [um $caps_bottom]
    magic::gencell sg13g2::cap_cmim $key w $capacitor_side($key) l $capacitor_side($key)
}

# -----------------------------------------------------------------------------
# Transistors
# -----------------------------------------------------------------------------
# The arrays go without gate bars, because the generator leaves their
# stripe ends 0.15 um from the bars (M2.b). M10 keeps its bars. The single
# devices of the power-down logic are drawn without Metal2 on their stripes,
# because at 0.5 um the generator's stripes come within 0.12 um of the gate
# pads (M2.b).

place pair pmos $finger_width(M6) $gate_length(M6) [expr {[llength $owners(pair)] - 1}] 0 \
    $column_left $row(pair)
set mirror_width [outline_width [expr {[llength $owners(mirror)] - 1}] $gate_length(M8)]
place mirror nmos $finger_width(M8) $gate_length(M8) [expr {[llength $owners(mirror)] - 1}] 0 \
    [expr {($column_left + $edge_right(pair) - $mirror_width) / 2.0}] $row(mirror)
place bias pmos $finger_width(M1) $gate_length(M1) [expr {[llength $owners(bias)] - 1}] 0 \
    $column_left $row(bias)
place trim pmos $finger_width(M3) $gate_length(M3) [expr {[llength $owners(trim)] - 1}] 0 \
    [expr {$edge_right(bias) + $gap(rings)}] $row(bias)

set right_left [expr {$edge_right(pair) + $gap(wells)}]
place m4 nmos $finger_width(M4) $gate_length(M4) 1 0 $right_left $row(mirror)
place m10 nmos $finger_width(M10) $gate_length(M10) $finger_count(M10) 1 \
    [expr {$edge_right(m4) + $gap(rings)}] $row(mirror)
place m13 nmos $finger_width(M13) $gate_length(M13) 1 0 \
    [expr {$edge_right(m10) + 1.4}] $row(mirror) {viasrc 0 viadrn 0}
place m12 nmos $finger_width(M12) $gate_length(M12) 1 0 \
    [expr {$edge_right(m13) + 1.0}] $row(mirror) {viasrc 0 viadrn 0}
place m11 pmos $finger_width(M11) $gate_length(M11) 1 0 \
    $edge_left(m12) [expr {$row(mirror) + 2.9}] {viasrc 0 viadrn 0}


# -----------------------------------------------------------------------------
# Source and drain straps
# -----------------------------------------------------------------------------
# The centre current sources share their vdd and centre bands, which run on
# as one line each.

set bands(mirror) [split_bands mirror {vss mirror cm_drive}]
set bands(pair)   [split_bands pair {tail mirror cm_drive}]
set bands(bias)   [split_bands bias {vdd centre tail}]
set bands(trim)   [concat [lrange $bands(bias) 0 5] trim [lindex $bands(bias) 7] \
                       [expr {$finger_width(M3) + 0.4}]]
set bands(m4)     [split_bands m4 {vss trim}]
set bands(m10)    [split_bands m10 {vss ref_foot}]

straps mirror $owners(mirror) {S vss a mirror b cm_drive}
straps pair   $owners(pair)   {S tail A cm_drive B mirror}
straps bias   $owners(bias)   {S vdd c centre t tail}
straps trim   $owners(trim)   {S vdd c centre T trim}
straps m4     {T S}           {S vss T trim}
straps m10    {S f S}         {S vss f ref_foot}

foreach {key net} {mirror vss pair tail bias vdd trim vdd m4 vss m10 vss} {
    tap_rings $key $net
}

lassign [band bias vdd] low high
rect metal3 [expr {$edge_right(bias) - 0.3}] $low [expr {$edge_left(trim) + 0.3}] $high
lassign [band m10 vss] low high
rect metal3 [expr {$edge_right(m4) - 0.3}] $low [expr {$edge_left(m10) + 0.3}] $high

# -----------------------------------------------------------------------------
# Gates
# -----------------------------------------------------------------------------

set mirror_gates [dict get [array_gates mirror $owners(mirror) {a top b top}] top]
set pair_gates   [array_gates pair $owners(pair) {A top B bottom}]
set sense_strap  [dict get $pair_gates top]
set ref_strap    [dict get $pair_gates bottom]
set pbias_strap  [gate_strap bias]
set trim_strap   [gate_strap trim]

# -----------------------------------------------------------------------------
# Divider
# -----------------------------------------------------------------------------
# Segment p + 1 holds position p. The two segments of a unit join across
# the top on nested Metal2 loops, the outermost on top. At the bottom,
# neighbouring heads of one net share a Metal1 bar, and each net that leaves
# the divider drops on Metal2 to its bus track.

foreach {unit left right} $unit_ends {
    set ends($unit) [list $left $right]
}
set positions [concat $order(divider) [lreverse $order(divider)]]
set half      [llength $order(divider)]
for {set p 0} {$p < 2 * $half} {incr p} {
    set bottom_net($p) [lindex $ends([lindex $positions $p]) [expr {$p < $half ? 0 : 1}]]
}

set head_top [head_y divider top]
for {set p 0} {$p < $half} {incr p} {
    set x1 [segment_x divider [expr {$p + 1}]]
    set x2 [segment_x divider [expr {2 * $half - $p}]]
    set y  [expr {[res_top divider] + 0.55 + ($half - 1 - $p) * 0.5}]
    foreach x [list $x1 $x2] {
        stack $x $head_top metal2
        rect metal2 [expr {$x - 0.1}] $head_top [expr {$x + 0.1}] [expr {$y + 0.12}]
    }
    rect metal2 [expr {$x1 - 0.1}] [expr {$y - 0.12}] [expr {$x2 + 0.1}] [expr {$y + 0.12}]
}

set head_bottom [head_y divider bottom]
for {set p 0} {$p < 2 * $half - 1} {incr p} {
    if {$bottom_net($p) eq $bottom_net([expr {$p + 1}])} {
        head_bar divider [expr {$p + 1}] [expr {$p + 2}] bottom
    }
}
set dropped {}
for {set p 0} {$p < 2 * $half} {incr p} {
    set net $bottom_net($p)
    set x [segment_x divider [expr {$p + 1}]]
    if {$net eq "vss"} {
        rect metal1 [expr {$x - 0.08}] $divider_bottom [expr {$x + 0.08}] $head_bottom
    } elseif {[info exists track($net)] && [lsearch $dropped $net] < 0} {
        lassign $track($net) low high
        stack $x $head_bottom metal2
        rect metal2 [expr {$x - 0.1}] $low [expr {$x + 0.1}] $head_bottom
        rect via2 [expr {$x - 0.1}] [expr {$low + 0.05}] [expr {$x + 0.1}] [expr {$high - 0.05}]
        lappend dropped $net
    }
}
dummy_heads divider

# the guard ring, and with it R7's foot and the dummies, to the vss track
lassign $track(vss) low high
set x [expr {[segment_x divider 0] + 0.74}]
ring_drop $x $divider_bottom $low
rect via2 [expr {$x - 0.1}] [expr {$low + 0.05}] [expr {$x + 0.1}] [expr {$high - 0.05}]

# -----------------------------------------------------------------------------
# RL and the centre line
# -----------------------------------------------------------------------------
# RL stands beside the sources with its bottom heads on the centre line. The
# four halves share the centre bar. ifn joins the inner pair at the top, and
# a Metal2 loop over the ring joins the outer pair for ifp.

lassign $resistor(load) load_width load_length
set load_count [string length $order(load)]
resistor load [expr {$load_width / $halves}] $load_length $load_count \
    [expr {$edge_right(trim) + 1.0}] [expr {[lindex [band bias centre] 0] + 0.5 - 0.71}]

head_bar load 1 [expr {$load_count - 2}] bottom
head_bar load 2 3 top
dummy_heads load

set load_top [head_y load top]
set ifp_loop [expr {[res_top load] + 0.55}]
set ifp_x    [expr {$edge_right(m10) + 0.4}]
foreach k [list 1 [expr {$load_count - 2}]] {
    set x [segment_x load $k]
    stack $x $load_top metal2
    rect metal2 [expr {$x - 0.1}] $load_top [expr {$x + 0.1}] [expr {$ifp_loop + 0.12}]
}
rect metal2 [expr {[segment_x load 1] - 0.1}] [expr {$ifp_loop - 0.12}] \
    [expr {$ifp_x + 0.25}] [expr {$ifp_loop + 0.12}]
rect via2 [expr {$ifp_x - 0.15}] [expr {$ifp_loop - 0.1}] [expr {$ifp_x + 0.15}] [expr {$ifp_loop + 0.1}]
rect metal3 [expr {$ifp_x - 0.25}] [expr {$ifp_loop - 0.25}] [expr {$ifp_x + 0.25}] [expr {$ifp_loop + 0.25}]

set ifn_x [expr {([segment_x load 2] + [segment_x load 3]) / 2.0}]
stack $ifn_x $load_top metal4

set centre_x [segment_x load 1]
stack $centre_x [head_y load bottom] metal3
lassign [band bias centre] low high
rect metal3 [expr {$edge_left(bias) + 0.3}] $low $centre_x $high

# -----------------------------------------------------------------------------
# Bus and risers
# -----------------------------------------------------------------------------
# Metal4 risers join the bus tracks to the column's straps and the rows to
# each other. Positions are offsets from the column's left edge.

foreach net $bus_nets {
    lassign $track($net) low high
    rect metal3 0 $low $bus_right $high
}

foreach {net offset} {ref 0.6 vdd 1.8 sense 3.0 vss 4.2 mirror 9.0 tail 11.0 cm_drive 17.0 trim 17.6} {
    set riser_x($net) [expr {$column_left + $offset}]
}
riser $riser_x(ref) [lindex $track(ref) 0] [lindex $ref_strap 1] [concat $track(ref) $ref_strap]
riser $riser_x(vdd) [lindex $track(vdd) 0] [lindex [band bias vdd] 1] [concat $track(vdd) [band bias vdd]]
riser $riser_x(sense) [lindex $track(sense) 0] [lindex $sense_strap 1] [concat $track(sense) $sense_strap]

# vss climbs on to C1's bottom plate
set plate_tap [expr {$caps_bottom + 0.6}]
riser $riser_x(vss) [lindex $track(vss) 0] [expr {$plate_tap + 0.3}] [concat $track(vss) [band mirror vss]]
rect via4 [expr {$riser_x(vss) - 0.15}] [expr {$plate_tap - 0.15}] \
    [expr {$riser_x(vss) + 0.15}] [expr {$plate_tap + 0.15}]

riser $riser_x(mirror) [lindex [band mirror mirror] 0] [lindex [band pair mirror] 1] \
    [concat [band mirror mirror] $mirror_gates [band pair mirror]]
riser $riser_x(tail) [lindex [band pair tail] 0] [lindex [band bias tail] 1] \
    [concat [band pair tail] [band bias tail]]

# cm_drive comes from M13 on a Metal3 line under the mirror
set cm_drive_line [list [expr {$row(mirror) - 1.6}] [expr {$row(mirror) - 1.3}]]
riser $riser_x(cm_drive) [lindex $cm_drive_line 0] [lindex [band pair cm_drive] 1] \
    [concat $cm_drive_line [band mirror cm_drive] [band pair cm_drive]]

# trim crosses to M4 on a Metal3 line between the pair and the sources
set trim_line [list [expr {$row(pair) + 7.2}] [expr {$row(pair) + 7.5}]]
set riser_x(m4_trim) [expr {$right_left + 1.0}]
riser $riser_x(trim) [lindex $trim_line 0] [lindex $trim_strap 1] \
    [concat $trim_line [band trim trim] $trim_strap]
riser $riser_x(m4_trim) [lindex [band m4 trim] 0] [lindex $trim_line 1] [concat [band m4 trim] $trim_line]
rect metal3 [expr {$riser_x(trim) - 0.3}] [lindex $trim_line 0] \
    [expr {$riser_x(m4_trim) + 0.3}] [lindex $trim_line 1]

riser $ifp_x [lindex $track(ifp) 0] [expr {$ifp_loop + 0.25}] \
    [concat $track(ifp) [expr {$ifp_loop - 0.25}] [expr {$ifp_loop + 0.25}]]
riser $ifn_x [lindex $track(ifn) 0] [expr {$load_top + 0.25}] \
    [concat $track(ifn) [expr {$load_top - 0.25}] [expr {$load_top + 0.25}]]

# -----------------------------------------------------------------------------
# NMOS column
# -----------------------------------------------------------------------------
# The vss riser between M4 and M10 goes on up to RL's guard ring.

set riser_x(right_vss) [expr {$edge_right(m4) + $gap(rings) / 2.0}]
set load_ring $res_bottom(load)
stack $riser_x(right_vss) $load_ring metal4
riser $riser_x(right_vss) [lindex $track(vss) 0] $load_ring [concat $track(vss) [band m10 vss]]

set riser_x(ref_foot) [stripe_x m10 1]
riser $riser_x(ref_foot) [lindex $track(ref_foot) 0] [lindex [band m10 ref_foot] 1] \
    [concat $track(ref_foot) [band m10 ref_foot]]

# the small devices' rings join M10's on Metal1
set y [expr {$row(mirror) + 0.5}]
rect metal1 $edge_right(m10) $y $edge_left(m13) [expr {$y + 0.5}]
rect metal1 $edge_right(m13) $y $edge_left(m12) [expr {$y + 0.5}]

set en_line    [list [expr {$row(mirror) - 1.0}] [expr {$row(mirror) - 0.7}]]
set en_b_line  [list [expr {$edge_top(m13) + 0.3}] [expr {$edge_top(m13) + 0.6}]]
set m11_gate   [expr {$edge_top(m11) + 0.5}]
set en_b_x     [expr {$edge_left(m12) - 0.5}]
set cm_drive_x [expr {$edge_left(m13) - 0.5}]
set m13_drain  [small_device m13 [expr {$cm_drive_x - 0.1}] top [lindex $en_b_line 1]]
set m12_drain  [small_device m12 [expr {$en_b_x - 0.1}] bottom [lindex $en_line 0]]
set m11_drain  [small_device m11 [expr {$en_b_x - 0.1}] top [expr {$m11_gate + 0.15}]]

# en: M10's bottom bar, M12's gate and, by a riser, M11's gate
set riser_x(en) [expr {$edge_right(m12) + 1.27}]
set m10_gate_left  [expr {[gate_x m10 0] - 0.1}]
set m10_gate_right [expr {[gate_x m10 1] + 0.1}]
rect metal2 $m10_gate_left [expr {$row(mirror) + 0.17}] $m10_gate_right [expr {$row(mirror) + 0.47}]
rect via2 $m10_gate_left [expr {$row(mirror) + 0.2}] $m10_gate_right [expr {$row(mirror) + 0.44}]
rect metal3 $m10_gate_left [lindex $en_line 0] $m10_gate_right [expr {$row(mirror) + 0.47}]
rect metal3 $m10_gate_left [lindex $en_line 0] [expr {$riser_x(en) + 0.3}] [lindex $en_line 1]

set gx [gate_x m12 0]
rect via2 [expr {$gx - 0.1}] [expr {[lindex $en_line 0] + 0.05}] \
    [expr {$gx + 0.1}] [expr {[lindex $en_line 1] - 0.05}]
set gx [gate_x m11 0]
rect via2 [expr {$gx - 0.1}] [expr {$m11_gate - 0.1}] [expr {$gx + 0.1}] [expr {$m11_gate + 0.1}]
rect metal3 [expr {$gx - 0.15}] [expr {$m11_gate - 0.15}] [expr {$riser_x(en) + 0.3}] [expr {$m11_gate + 0.15}]
riser $riser_x(en) [lindex $en_line 0] [expr {$m11_gate + 0.15}] \
    [list {*}$en_line [expr {$m11_gate - 0.15}] [expr {$m11_gate + 0.15}]]

# en_b: the inverter's drains on Metal2, and M13's gate on Metal3
lassign $en_b_line low high
rect metal2 [expr {$en_b_x - 0.1}] [expr {$m12_drain - 0.1}] [expr {$en_b_x + 0.1}] [expr {$m11_drain + 0.1}]
set gx [gate_x m13 0]
rect metal3 [expr {$gx - 0.1}] $low [expr {$en_b_x + 0.1}] $high
foreach x [list $gx $en_b_x] {
    rect via2 [expr {$x - 0.1}] [expr {$low + 0.05}] [expr {$x + 0.1}] [expr {$high - 0.05}]
}

# cm_drive: M13's drain down to its line
lassign $cm_drive_line low high
rect metal2 [expr {$cm_drive_x - 0.1}] $low [expr {$cm_drive_x + 0.1}] [expr {$m13_drain + 0.1}]
rect via2 [expr {$cm_drive_x - 0.1}] [expr {$low + 0.05}] [expr {$cm_drive_x + 0.1}] [expr {$high - 0.05}]
rect metal3 [expr {$riser_x(cm_drive) - 0.3}] $low [expr {$cm_drive_x + 0.1}] $high

# M11's ring to the vdd track
set riser_x(m11_vdd) $edge_right(m11)
set low  [expr {$edge_bottom(m11) + 0.5}]
set high [expr {$edge_bottom(m11) + 1.3}]
ring_tap $riser_x(m11_vdd) $low $high
riser $riser_x(m11_vdd) [lindex $track(vdd) 0] $high [concat $track(vdd) $low $high]

# cm_centre: M4's gate, then down to R12's foot
set cm_centre_line [list [expr {$edge_top(m4) + 0.4}] [expr {$edge_top(m4) + 0.7}]]
lassign $cm_centre_line low high
set gx [gate_x m4 0]
rect metal2 [expr {$gx - 0.1}] [expr {$edge_top(m4) - 0.515}] [expr {$gx + 0.1}] $high
rect via2 [expr {$gx - 0.1}] [expr {$low + 0.05}] [expr {$gx + 0.1}] [expr {$high - 0.05}]
set riser_x(cm_centre) [segment_x R12 0]
rect metal3 [expr {$gx - 0.1}] $low [expr {$riser_x(cm_centre) + 0.3}] $high
stack $riser_x(cm_centre) [head_y R12 bottom] metal4
riser $riser_x(cm_centre) [head_y R12 bottom] $high [list $low $high]

# R12's ring to the vss track
lassign $track(vss) low high
set x [expr {$res_left(R12) + 0.5}]
ring_drop $x $res_bottom(R12) $low
rect via2 [expr {$x - 0.1}] [expr {$low + 0.05}] [expr {$x + 0.1}] [expr {$high - 0.05}]

# -----------------------------------------------------------------------------
# Capacitors and comp
# -----------------------------------------------------------------------------
# The top plates join on TopMetal1 at the middle of C2's side, away from
# the MIM corners (MIM.e). R12's head reaches C2 from below.

set riser_x(c2_vdd) [expr {$bus_right - 0.7}]
riser $riser_x(c2_vdd) [lindex $track(vdd) 0] [expr {$plate_tap + 0.3}] $track(vdd)
rect via4 [expr {$riser_x(c2_vdd) - 0.15}] [expr {$plate_tap - 0.15}] \
    [expr {$riser_x(c2_vdd) + 0.15}] [expr {$plate_tap + 0.15}]

set mid [expr {$caps_bottom + $side(C2) / 2.0}]
rect metal6 [expr {$caps_left(C1) + $side(C1) - 1.0}] [expr {$mid - 0.82}] \
    [expr {$caps_left(C2) + 1.0}] [expr {$mid + 0.82}]

set x [segment_x R12 0]
set y [head_y R12 top]
stack $x $y metal4
stack_to_topmetal $x $y
rect metal6 [expr {$x - 0.1}] [expr {$y - 0.82}] [expr {$x + 1.54}] [expr {$caps_bottom + 1.5}]

# -----------------------------------------------------------------------------
# Ports
# -----------------------------------------------------------------------------
# nbias has no device in this cell, so its pin is a lone Metal3 pad.

foreach net {vss vdd ifp ifn} {
    lassign $track($net) low high
    pin $net metal3 0 $low 1.0 $high
}
set y [expr {[lindex $track(ifp) 1] + 0.3}]
pin nbias metal3 0 $y 1.0 [expr {$y + 0.3}]
lassign $pbias_strap low high
pin pbias metal3 [expr {$edge_left(bias) + 1.0}] $low [expr {$edge_left(bias) + 2.0}] $high
lassign $en_line low high
pin en metal3 [expr {$riser_x(en) - 0.7}] $low [expr {$riser_x(en) + 0.3}] $high
lassign $cm_drive_line low high
pin cm_drive metal3 [expr {$riser_x(cm_drive) + 1.0}] $low [expr {$riser_x(cm_drive) + 2.0}] $high
lassign $cm_centre_line low high
pin cm_centre metal3 [expr {$riser_x(cm_centre) - 1.0}] $low $riser_x(cm_centre) $high

# -----------------------------------------------------------------------------
# Output
# -----------------------------------------------------------------------------

gds write if_load.gds
exit 0
