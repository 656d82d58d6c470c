# =============================================================================
# ccii.tcl                CCII+ current conveyor
# =============================================================================
# Run by make layout from build/layout, where it writes ccii.gds.

# -----------------------------------------------------------------------------
# Sizes from the schematic
# -----------------------------------------------------------------------------
# Total width and length in um, and fingers, as w, l and ng in ccii.sch. The
# matched pairs M2 and M3, M4 and M5, M6 and M8, M7 and M9 must keep equal
# finger widths and lengths. M10, M11 and the power-down switches M12 and M13
# are drawn as single fingers.

set devices {
    M1    128   1     16
    M2    160   0.3   16
    M3    160   0.3   16
    M4    24    0.5   4
    M5    24    0.5   4
    M6    40    0.3   8
    M7    50    0.3   10
    M8    100   0.3   20
    M9    125   0.3   25
    M10   5.25  0.3   1
    M11   4     1     1
    M12   5.25  0.13  1
    M13   5.25  0.13  1
}

# capacitor sides in um, each drawn as four units of half the side
set capacitor_side(C1) 30
set capacitor_side(C2) 24

# resistor width and total length in um
set resistor(R1) {1 120}
set resistor(R2) {2 10}

# R1 is drawn as equal straight segments in series, which LVS merges
set segments(R1) 3

# Drain stripe order of the input pair and the NMOS array, with end dummies,
# one letter a stripe and two fingers a stripe: A is M2 and B is M3, x is the
# X device and z its Z copy. The PMOS array and the mirror list every stripe,
# with S a source, a for M4 and b for M5. A gate between two stripes of one
# net is a dummy.
#
# M9's odd finger leaves a z dummy at the right end of the PMOS array, and no
# order with dummies only at the ends can then centre X and Z together. A
# source dummy fourth from the left and an x dummy fourth from the right
# balance it, so that both centroids fall on the centre gate.
set order(pair)   ABBAABBAABBAABBA
set order(nmos)   zxzzzxzzxzzzxz
set order(pmos)   SSzSSxSzSzSzSxSzSzSxSzSzSxSzSzSzSzSxxSzz
set order(mirror) aSbSaSbSa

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

proc tag {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
}

# generator geometry, from the outline's lower left corner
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
    global edge_left array_gate_length
    return [expr {$edge_left($key) + 0.51 + $k * [pitch $array_gate_length($key)]}]
}

proc gate_x {key j} {
    global array_gate_length
    return [expr {[stripe_x $key $j] + [pitch $array_gate_length($key)] / 2.0}]
}

proc bar_y {key} {
    global edge_bottom array_finger_width
    return [list [expr {$edge_bottom($key) + $array_finger_width($key) + 0.71}] \
                 [expr {$edge_bottom($key) + $array_finger_width($key) + 0.91}]]
}

proc place {key type device_width device_length fingers gates x y} {
    global edge_left edge_bottom array_finger_width array_gate_length array_fingers edge_right edge_top
    set edge_left($key)          $x
    set edge_bottom($key)        $y
    set array_finger_width($key) $device_width
    set array_gate_length($key)  $device_length
    set array_fingers($key)      $fingers
    set edge_right($key)         [expr {$x + [outline_width $fingers $device_length]}]
    set edge_top($key)           [expr {$y + [outline_height $device_width]}]
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sg13g2::sg13_lv_$type $key w $device_width l $device_length \
        nf $fingers guard 1 conn_gates $gates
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

proc fingers_of {pattern letter} {
    return [expr {2 * [regexp -all $letter $pattern]}]
}

proc check_fingers {pattern device drawn} {
    global finger_count
    if {$drawn != $finger_count($device)} {
        error "order $pattern gives $device $drawn fingers, the table $finger_count($device)"
    }
}

proc check_order {pattern letter device} {
    check_fingers $pattern $device [fingers_of $pattern $letter]
}

# fingers between a source and a stripe of the letter, in a list of every stripe
proc check_stripes {pattern letter device} {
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
proc straps {key owners nets bands} {
    global edge_left edge_right edge_bottom
    foreach {net low high} $bands {
        rect metal3 [expr {$edge_left($key) + 0.3}] [expr {$edge_bottom($key) + $low}] \
            [expr {$edge_right($key) - 0.3}] [expr {$edge_bottom($key) + $high}]
    }
    set k 0
    foreach owner $owners {
        set net [dict get $nets $owner]
        set x [stripe_x $key $k]
        foreach {strap low high} $bands {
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

# Metal1 to Metal3 on a guard ring's side, under the source strap. The Metal1
# stays 0.3 um wide so that the first stripe needs no wide-line space.
proc ring_tap {x low high} {
    rect metal1 [expr {$x - 0.15}] $low [expr {$x + 0.15}] $high
    rect metal2 [expr {$x - 0.1}] $low [expr {$x + 0.1}] $high
    rect metal3 [expr {$x - 0.3}] $low [expr {$x + 0.3}] $high
    rect via1 [expr {$x - 0.1}] [expr {$low + 0.06}] [expr {$x + 0.1}] [expr {$high - 0.06}]
    rect via2 [expr {$x - 0.1}] [expr {$low + 0.06}] [expr {$x + 0.1}] [expr {$high - 0.06}]
}

# Metal3 strap over the top gate pads of an array drawn without gate bars.
# The generator's Metal2 gate pad is 0.29 um tall and 0.22 um narrower than
# the gate, which misses the M2.d area below about 0.72 um of gate. Such pads
# get a Metal2 stub inward between the stripes, away from the next row.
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

# Metal4 line from y1 to y2 with Via3 on every listed strap band
proc riser {x y1 y2 taps} {
    rect metal4 [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] $y2
    foreach {low high} $taps {
        rect via3 [expr {$x - 0.25}] [expr {$low + 0.06}] [expr {$x + 0.25}] [expr {$high - 0.06}]
    }
}

# Metal1 to Metal4 on a point, for resistor heads and guard rings
proc stack_to_metal4 {x y} {
    foreach layer {metal1 metal2 metal3 metal4} {
        rect $layer [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    }
    foreach via {via1 via2 via3} {
        rect $via [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    }
}

# Via4 on a point and TopVia1 to its right
proc stack_to_topmetal {x y} {
    rect metal5 [expr {$x - 0.3}] [expr {$y - 0.41}] [expr {$x + 1.22}] [expr {$y + 0.41}]
    rect via4 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect via5 [expr {$x + 0.5}] [expr {$y - 0.31}] [expr {$x + 1.12}] [expr {$y + 0.31}]
}

load ccii

# -----------------------------------------------------------------------------
# Floorplan
# -----------------------------------------------------------------------------
# R1 runs along the bottom edge under C1, with C1 on the left and C2 on the
# right of the transistor column. Rows from the bottom: PMOS X and Z devices
# with M10, the NMOS mirror beside the NMOS X and Z devices and M11, the input
# pair in its own well, and the tail. NWell keeps 1.8 um from a well of
# another net and 0.31 um from the NMOS rings. M10 and M11 have their own
# rings, because rings of unequal height that abut break CntB.

# gaps between outlines in um, with the straps that run in them
set gap(pmos_nmos) 1.11
set gap(nmos_pair) 1.61
set gap(pair_tail) 2.81
set gap(rings)     0.8
set gap(caps)      3.0

foreach key {C1 C2} {
    set unit_side($key) [expr {$capacitor_side($key) / 2.0}]
    set unit($key)      [expr {$unit_side($key) + 1.2}]
}

# R1 segments from the generator, one above the other with 0.48 um between
lassign $resistor(R1) r1_width r1_length
set r1_segment  [expr {double($r1_length) / $segments(R1)}]
set r1_pitch    [expr {$r1_width + 0.48}]
set r1_ring_top [expr {1.58 + $segments(R1) * $r1_pitch - 0.48}]

set nmos_fingers   [expr {$finger_count(M6) + $finger_count(M8) + 2}]
set pair_fingers   [expr {$finger_count(M2) + $finger_count(M3) + 2}]
set pmos_fingers   [expr {[string length $order(pmos)] - 1}]
set mirror_fingers [expr {[string length $order(mirror)] - 1}]

set pmos_span [expr {[outline_width $pmos_fingers $gate_length(M7)] + $gap(rings) \
                     + [outline_width $finger_count(M10) $gate_length(M10)]}]
set nmos_span [expr {[outline_width $mirror_fingers $gate_length(M4)] + $gap(rings) \
                     + [outline_width $nmos_fingers $gate_length(M6)] + $gap(rings) \
                     + [outline_width $finger_count(M11) $gate_length(M11)]}]

set column_left [expr {2 * $unit(C1) + $gap(caps)}]
set centre      [expr {$column_left + max($pmos_span, $nmos_span) / 2.0}]
set row_pmos    [expr {$r1_ring_top + 1.32}]
set row_nmos    [expr {$row_pmos + [outline_height $finger_width(M7)] + $gap(pmos_nmos)}]
set mirror_top  [expr {$row_nmos + [outline_height $finger_width(M4)]}]
set row_pair    [expr {$mirror_top + $gap(nmos_pair)}]
set row_tail    [expr {$row_pair + [outline_height $finger_width(M2)] + $gap(pair_tail)}]
set caps_bottom(C1) [expr {$r1_ring_top + 1.92}]

# n1 line between the NMOS row and the pair
set n1_low  [expr {$mirror_top + 0.11}]
set n1_high [expr {$n1_low + 1.0}]
set n1_mid  [expr {($n1_low + $n1_high) / 2.0}]

foreach {first second} {M2 M3 M4 M5 M6 M8 M7 M9} {
    check_match $first $second
}
foreach letter {A B} device {M2 M3} {
    check_order $order(pair) $letter $device
}
foreach letter {x z} device {M6 M8} {
    check_order $order(nmos) $letter $device
}
foreach letter {x z} device {M7 M9} {
    check_stripes $order(pmos) $letter $device
}
foreach letter {a b} device {M4 M5} {
    check_stripes $order(mirror) $letter $device
}

# -----------------------------------------------------------------------------
# Transistors
# -----------------------------------------------------------------------------
# Only M10, M12 and M13 keep the generator's gate bars. M1, M11 and the mirror go
# without, because the generator leaves their stripe ends 0.15 um from the
# bars (M2.b), and a Metal3 strap joins their top gate pads instead.

place pmos pmos $finger_width(M7) $gate_length(M7) $pmos_fingers 0 \
    [expr {$centre - $pmos_span / 2.0}] $row_pmos
place m10 pmos $finger_width(M10) $gate_length(M10) $finger_count(M10) 1 \
    [expr {$edge_right(pmos) + $gap(rings)}] $row_pmos
# M12 and M13 stand outside the span that centres the column
place m12 pmos $finger_width(M12) $gate_length(M12) $finger_count(M12) 1 \
    [expr {$edge_right(m10) + $gap(rings)}] $row_pmos
place m13 pmos $finger_width(M13) $gate_length(M13) $finger_count(M13) 1 \
    [expr {$edge_right(m12) + $gap(rings)}] $row_pmos

# M11 sits on the bottom edge of the X and Z array to share its vss strap
place mirror nmos $finger_width(M4) $gate_length(M4) $mirror_fingers 0 \
    [expr {$centre - $nmos_span / 2.0}] $row_nmos
place nmos nmos $finger_width(M6) $gate_length(M6) $nmos_fingers 0 \
    [expr {$edge_right(mirror) + $gap(rings)}] [expr {$mirror_top - [outline_height $finger_width(M6)]}]
place m11 nmos $finger_width(M11) $gate_length(M11) $finger_count(M11) 0 \
    [expr {$edge_right(nmos) + $gap(rings)}] $edge_bottom(nmos)

place pair pmos $finger_width(M2) $gate_length(M2) $pair_fingers 0 \
    [expr {$centre - [outline_width $pair_fingers $gate_length(M2)] / 2.0}] $row_pair
place tail pmos $finger_width(M1) $gate_length(M1) $finger_count(M1) 0 \
    [expr {$centre - [outline_width $finger_count(M1) $gate_length(M1)] / 2.0}] $row_tail

# -----------------------------------------------------------------------------
# Source and drain straps
# -----------------------------------------------------------------------------
# Band heights are above each outline's bottom. The vss band of the mirror
# lies at the height of the X array's, so one strap serves the NMOS row. The
# PMOS array has vdd at the bottom and x on top, next to the gate pads of its
# inner dummies.

set owners(pmos)   [split $order(pmos) ""]
set owners(nmos)   [array_owners $order(nmos)]
set owners(pair)   [array_owners $order(pair)]
set owners(mirror) [split $order(mirror) ""]
set owners(tail)   S
for {set finger 0} {$finger < $finger_count(M1)} {incr finger} {
    lappend owners(tail) [expr {$finger % 2 ? "S" : "D"}]
}
foreach {key letters} {pair {A B} nmos {x z} pmos {x z} mirror {a b}} {
    check_centroid $key $owners($key) $letters
}

set bands(pmos) [split_bands pmos {vdd z x}]
set bands(nmos) [split_bands nmos {vss x z}]
set bands(m10)  $bands(pmos)
set bands(m12)  $bands(pmos)
set bands(m13)  $bands(pmos)
set bands(m11)  [concat [lrange $bands(nmos) 0 2] pq [lrange $bands(nmos) 4 5]]
set bands(pair) [split_bands pair {n1 d1 tail}]
set bands(tail) [split_bands tail {tail vdd}]
set shift [expr {$edge_bottom(nmos) - $edge_bottom(mirror)}]
lassign [lrange $bands(nmos) 1 2] vss_low vss_high
set bands(mirror) [list d1 0.8 [expr {$shift + $vss_low - 0.3}] \
                        vss [expr {$shift + $vss_low}] [expr {$shift + $vss_high}] \
                        n1 [expr {$shift + $vss_high + 0.3}] [expr {$finger_width(M4) + 0.4}]]

straps pmos   $owners(pmos)   {S vdd x x z z} $bands(pmos)
straps nmos   $owners(nmos)   {S vss x x z z} $bands(nmos)
straps mirror $owners(mirror) {S vss a d1 b n1} $bands(mirror)
straps pair   $owners(pair)   {S tail A n1 B d1} $bands(pair)
straps tail   $owners(tail)   {S vdd D tail} $bands(tail)

# each guard ring is tied to its sources at both ends of the source strap
foreach {key net} {pmos vdd m10 vdd m12 vdd m13 vdd mirror vss nmos vss m11 vss pair tail tail vdd} {
    lassign [band $key $net] low high
    foreach x [list $edge_left($key) $edge_right($key)] {
        ring_tap $x $low $high
    }
}

foreach key {mirror m11 tail} {
    set gate_band($key) [gate_strap $key]
}

# -----------------------------------------------------------------------------
# Gates of the interdigitated arrays
# -----------------------------------------------------------------------------
# These arrays are drawn without gate bars. Each active gate leaves by its top
# or bottom pad on Metal2, across the guard ring, to a Metal3 strap outside
# it; the pad at its other end gets a Metal2 stub for the minimum area. The
# end dummies tie their gates to the outer stripe, so that each one is
# shorted whole and drops out of LVS.

# bottom and top gate pads, 0.29 um tall
proc gate_pads {key} {
    global edge_bottom array_finger_width
    set bottom [expr {$edge_bottom($key) + 0.225}]
    set top    [expr {$edge_bottom($key) + $array_finger_width($key) + 0.665}]
    return [list $bottom [expr {$bottom + 0.29}] $top [expr {$top + 0.29}]]
}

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
        if {$left eq $right && ($finger == 0 || $finger == $array_fingers($key) - 1)} {
            set sx [stripe_x $key [expr {$finger == 0 ? 0 : $array_fingers($key)}]]
            foreach {low high} [list $bottom_low $bottom_high $top_low $top_high] {
                rect metal2 [expr {min($sx, $x) - 0.1}] $low [expr {max($sx, $x) + 0.1}] $high
            }
            rect metal2 [expr {$sx - 0.1}] $bottom_low [expr {$sx + 0.1}] $top_high
            continue
        }
        if {$left eq $right} {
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

# Inner dummies tie their gates to their own net's band, which must be the
# lowest or the highest, by Via2 on the nearer pad and a Metal3 jog. Metal2
# from the pad to the stripe would come too close to the next gate.
proc tie_dummies {key owners nets} {
    global bands array_fingers
    lassign [gate_pads $key] bottom_low bottom_high top_low top_high
    for {set finger 1} {$finger < $array_fingers($key) - 1} {incr finger} {
        set letter [lindex $owners $finger]
        if {$letter ne [lindex $owners [expr {$finger + 1}]]} {
            continue
        }
        set net [dict get $nets $letter]
        lassign [band $key $net] low high
        set x [gate_x $key $finger]
        rect metal2 [expr {$x - 0.1}] [expr {$bottom_low - 0.5}] [expr {$x + 0.1}] $bottom_high
        rect metal2 [expr {$x - 0.1}] $top_low [expr {$x + 0.1}] [expr {$top_high + 0.5}]
        if {$net eq [lindex $bands($key) 0]} {
            rect via2 [expr {$x - 0.1}] $bottom_low [expr {$x + 0.1}] $bottom_high
            rect metal3 [expr {$x - 0.15}] [expr {$bottom_low - 0.05}] [expr {$x + 0.15}] $high
        } elseif {$net eq [lindex $bands($key) end-2]} {
            rect via2 [expr {$x - 0.1}] $top_low [expr {$x + 0.1}] $top_high
            rect metal3 [expr {$x - 0.15}] $low [expr {$x + 0.15}] [expr {$top_high + 0.05}]
        } else {
            error "dummy at finger $finger of $key has no pad beside the $net band"
        }
    }
}

set pair_straps [array_gates pair $owners(pair) {A top B bottom}]
set y_strap     [dict get $pair_straps top]
set xs_strap    [dict get $pair_straps bottom]
set n1_strap    [dict get [array_gates nmos $owners(nmos) {x top z top}] top]
set pg_strap    [dict get [array_gates pmos $owners(pmos) {x top z top}] top]
tie_dummies pmos $owners(pmos) {S vdd x x z z}

# -----------------------------------------------------------------------------
# Passives
# -----------------------------------------------------------------------------
# Each capacitor is a 2 x 2 array whose Metal5 bottom plates abut. One
# TopMetal1 sheet joins the top plates, which the generator leaves closer
# than the TopMetal1 space. TopMetal1 keeps 0.6 um from MIM edges (MIM.e),
# so the n1 line enters C2 at the middle of a unit, well away from the gap.

set resistor_left   [expr {max($edge_right(m13), $edge_right(m11)) + 0.26}]
set caps_left(C1)   0.0
set caps_left(C2)   [expr {$resistor_left + 5.04}]
set caps_bottom(C2) [expr {$n1_mid - $unit(C2) / 2.0}]

foreach key {C1 C2} {
    for {set column 0} {$column < 2} {incr column} {
        for {set row 0} {$row < 2} {incr row} {
            set x [expr {$caps_left($key) + $column * $unit($key)}]
            set y [expr {$caps_bottom($key) + $row * $unit($key)}]
            box [um $x] [um $y] [um $x] [um $y]
            magic::gencell sg13g2::cap_cmim ${key}_$column$row \
                w $unit_side($key) l $unit_side($key)
        }
    }
    set caps_right($key) [expr {$caps_left($key) + 2 * $unit($key)}]
    set caps_top($key)   [expr {$caps_bottom($key) + 2 * $unit($key)}]
    rect metal6 [expr {$caps_left($key) + 0.8}] [expr {$caps_bottom($key) + 0.8}] \
        [expr {$caps_right($key) - 0.8}] [expr {$caps_top($key) - 0.8}]
}

# R1 lies on its side under C1, R2 stands beside the column. Head positions
# are from the generator, about each cell's lower left corner.
box 0um 0um 0um 0um
magic::gencell sg13g2::rppd R1 w $r1_width l $r1_segment nx $segments(R1) bar 0 vias 0
select cell R1
clockwise 90
move to 0um 0um
select clear
set r1_heads [list 1.17 [expr {$r1_segment + 1.73}]]
set r1_rows  {}
for {set row 0} {$row < $segments(R1)} {incr row} {
    lappend r1_rows [expr {1.02 + $r1_width / 2.0 + $row * $r1_pitch}]
}

# pg enters the top segment on the left, and Metal1 links the heads down
# the rows at alternate ends
set side 1
for {set row [expr {$segments(R1) - 1}]} {$row > 0} {incr row -1} {
    set x [lindex $r1_heads $side]
    rect metal1 [expr {$x - 0.08}] [expr {[lindex $r1_rows [expr {$row - 1}]] - 0.48}] \
        [expr {$x + 0.08}] [expr {[lindex $r1_rows $row] + 0.48}]
    set side [expr {1 - $side}]
}
set r1_pg [list [lindex $r1_heads 0] [lindex $r1_rows end]]
set r1_pq [list [lindex $r1_heads $side] [lindex $r1_rows 0]]

lassign $resistor(R2) r2_width r2_length
set r2_bottom [expr {$row_pmos + 7.0}]
box [um $resistor_left] [um $r2_bottom] [um $resistor_left] [um $r2_bottom]
magic::gencell sg13g2::rppd R2 w $r2_width l $r2_length bar 0
select cell R2
move to [um $resistor_left] [um $r2_bottom]
select clear
set r2_axis   [expr {$resistor_left + 1.02 + $r2_width / 2.0}]
set r2_x_end  [list $r2_axis [expr {$r2_bottom + 1.21}]]
set r2_cm_end [list $r2_axis [expr {$r2_bottom + $r2_length + 1.69}]]
set r2_reach  [expr {$r2_width / 2.0 - 0.5}]
set r2_ring   [expr {$resistor_left + 0.46}]

# -----------------------------------------------------------------------------
# Metal4 risers
# -----------------------------------------------------------------------------
# Positions are offsets from the column centre.

set x_risers  [list [expr {$centre - 1.0}] [expr {$centre + 5.0}]]
set z_risers  [list [expr {$centre + 1.0}] [expr {$centre + 3.0}]]
set d1_riser  [expr {$centre - 10.9}]
set n1_risers [list [expr {$centre - 9.6}] [expr {$centre - 3.5}] [expr {$centre + 7.5}]]

foreach x $x_risers {
    riser $x [expr {[lindex [band pmos x] 0] + 0.06}] [expr {[lindex [band nmos x] 1] - 0.06}] \
        [concat [band pmos x] [band nmos x]]
}
foreach x $z_risers {
    riser $x [expr {[lindex [band pmos z] 0] + 0.06}] [expr {[lindex [band nmos z] 1] - 0.06}] \
        [concat [band pmos z] [band nmos z]]
}

riser $d1_riser [expr {[lindex [band mirror d1] 0] + 0.06}] [expr {[lindex [band pair d1] 1] - 0.06}] \
    [concat [band mirror d1] $gate_band(mirror) [band pair d1]]

riser [lindex $n1_risers 0] [expr {[lindex [band mirror n1] 0] + 0.06}] \
    [expr {[lindex [band pair n1] 1] - 0.06}] [concat [band mirror n1] [band pair n1]]
foreach x [lrange $n1_risers 1 end] {
    riser $x [expr {[lindex $n1_strap 0] + 0.06}] [expr {[lindex [band pair n1] 1] - 0.06}] \
        [concat $n1_strap [band pair n1]]
}

foreach offset {-8.0 0.0 8.0} {
    riser [expr {$centre + $offset}] [expr {[lindex [band pair tail] 0] + 0.06}] \
        [expr {[lindex [band tail tail] 1] - 0.06}] [concat [band pair tail] [band tail tail]]
}

# -----------------------------------------------------------------------------
# n1: both capacitors and the X and Z gates
# -----------------------------------------------------------------------------
# A Metal5 line leaves C1's bottom plate over the gap between the NMOS row
# and the pair, and C2's top plate meets it on TopMetal1.

set n1_end [expr {$centre + 9.0}]
rect metal5 [expr {$caps_right(C1) - 0.4}] $n1_low [expr {$n1_end + 0.8}] $n1_high
foreach x $n1_risers {
    rect via4 [expr {$x - 0.25}] [expr {$n1_low + 0.1}] [expr {$x + 0.25}] [expr {$n1_high - 0.1}]
}
rect via5 $n1_end [expr {$n1_mid - 0.31}] [expr {$n1_end + 0.62}] [expr {$n1_mid + 0.31}]
rect metal6 [expr {$n1_end - 0.4}] [expr {$n1_mid - 0.82}] [expr {$caps_left(C2) + 1.0}] [expr {$n1_mid + 0.82}]
tag n1 metal5 [expr {$centre - 12.0}] $n1_low [expr {$centre - 11.5}] $n1_high

# -----------------------------------------------------------------------------
# pg: C1's top plate, the PMOS X and Z gates and R1
# -----------------------------------------------------------------------------

lassign $pg_strap low high
set pg_x   [expr {$edge_left(pmos) + 0.9}]
set pg_mid [expr {($low + $high) / 2.0}]
riser $pg_x $low $high [list $low $high]
stack_to_topmetal $pg_x $pg_mid
rect metal6 [expr {$caps_right(C1) - 1.0}] [expr {$pg_mid - 0.82}] [expr {$pg_x + 1.6}] [expr {$pg_mid + 0.82}]
tag pg metal4 [expr {$pg_x - 0.3}] $low [expr {$pg_x + 0.3}] $high

# the TopMetal1 drop lines up with the sheet's left edge to leave no step
lassign $r1_pg x y
stack_to_metal4 $x $y
stack_to_topmetal $x $y
rect metal6 [expr {$caps_left(C1) + 0.8}] [expr {$y - 0.82}] [expr {$x + 1.44}] [expr {$caps_bottom(C1) + 1.2}]

# -----------------------------------------------------------------------------
# pq: R1, the replica M10 and M11
# -----------------------------------------------------------------------------
# M10's drain climbs on Metal2 to its own gate bar. The Metal2 also fills
# the corner between the bar's via pad and the drain to leave no notch.

set pq_x [stripe_x m10 1]
lassign [band pmos z] low high
lassign [bar_y m10] m10_bar_low m10_bar_high
rect metal2 [expr {$pq_x - 0.1}] [expr {$m10_bar_low - 0.4}] [expr {$pq_x + 0.1}] $m10_bar_high
rect metal2 [expr {[gate_x m10 0] - 0.1}] [expr {$m10_bar_low - 0.045}] [expr {$pq_x + 0.1}] $m10_bar_high
rect metal3 [expr {$pq_x - 0.25}] $low [expr {$pq_x + 0.25}] $high
rect via2 [expr {$pq_x - 0.1}] [expr {$low + 0.06}] [expr {$pq_x + 0.1}] [expr {$high - 0.06}]
lassign [band pmos vdd] vdd_low vdd_high
rect metal3 [expr {$edge_right(pmos) - 0.4}] $vdd_low [expr {$edge_right(m13) - 0.3}] $vdd_high
foreach {key stripe} {m10 0 m12 1} {
    rect via2 [expr {[stripe_x $key $stripe] - 0.1}] [expr {$vdd_low + 0.06}] \
        [expr {[stripe_x $key $stripe] + 0.1}] [expr {$vdd_high - 0.06}]
}

# M12 pulls pq to vdd in power-down and M13 joins pg to pq, each from its
# left stripe on the pq band beside M10's drain
foreach key {m12 m13} {
    set drain [stripe_x $key 0]
    rect via2 [expr {$drain - 0.1}] [expr {$low + 0.06}] [expr {$drain + 0.1}] [expr {$high - 0.06}]
}
rect metal3 [expr {$pq_x - 0.25}] $low [expr {[stripe_x m13 0] + 0.25}] $high

# M13's pg stripe reaches the PMOS gate strap, carried over M10 and M12
lassign $pg_strap strap_low strap_high
lassign [band m13 x] tap_low tap_high
set pg_tap [stripe_x m13 1]
rect metal3 [expr {$edge_right(pmos) - 0.4}] $strap_low [expr {$pg_tap + 0.3}] $strap_high
rect metal3 [expr {$pg_tap - 0.25}] $tap_low [expr {$pg_tap + 0.25}] $tap_high
rect via2 [expr {$pg_tap - 0.1}] [expr {$tap_low + 0.06}] [expr {$pg_tap + 0.1}] [expr {$tap_high - 0.06}]
riser $pg_tap [expr {$tap_low + 0.06}] [expr {$strap_high - 0.06}] [list $tap_low $tap_high $strap_low $strap_high]

set m11_drain [stripe_x m11 1]
lassign [band m11 pq] m11_low m11_high
rect metal3 [expr {$pq_x - 0.3}] $m11_low [expr {$m11_drain + 0.25}] $m11_high
rect via2 [expr {$m11_drain - 0.1}] [expr {$m11_low + 0.06}] [expr {$m11_drain + 0.1}] [expr {$m11_high - 0.06}]

lassign $r1_pq x y
rect metal1 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
rect metal2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$pq_x + 0.3}] [expr {$y + 0.25}]
rect via1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
rect metal3 [expr {$pq_x - 0.3}] [expr {$y - 0.25}] [expr {$pq_x + 0.3}] [expr {$y + 0.25}]
rect via2 [expr {$pq_x - 0.15}] [expr {$y - 0.15}] [expr {$pq_x + 0.15}] [expr {$y + 0.15}]
riser $pq_x [expr {$y - 0.25}] $m11_high [list $low $high $m11_low $m11_high]
rect via3 [expr {$pq_x - 0.15}] [expr {$y - 0.15}] [expr {$pq_x + 0.15}] [expr {$y + 0.15}]

# -----------------------------------------------------------------------------
# x and cm
# -----------------------------------------------------------------------------

lassign $r2_x_end x y
rect metal3 [expr {[lindex $x_risers 0] - 0.3}] [expr {$y - 0.21}] [expr {$x + 0.6}] [expr {$y + 0.21}]
rect via2 [expr {$x - $r2_reach}] [expr {$y - 0.13}] [expr {$x + $r2_reach}] [expr {$y + 0.13}]
foreach riser_x $x_risers {
    rect via3 [expr {$riser_x - 0.25}] [expr {$y - 0.15}] [expr {$riser_x + 0.25}] [expr {$y + 0.15}]
}

lassign $r2_cm_end x y
foreach layer {metal3 metal4} {
    rect $layer [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}
foreach via {via2 via3 via4} {
    rect $via [expr {$x - 0.15}] [expr {$y - 0.13}] [expr {$x + 0.15}] [expr {$y + 0.13}]
}
rect metal5 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$caps_left(C2) + 0.6}] [expr {$y + 0.4}]

# -----------------------------------------------------------------------------
# Supplies
# -----------------------------------------------------------------------------
# vdd runs up the left side of the column. vss runs along the NMOS row to
# R2's guard ring, and drops beside the PMOS row to R1's.

set vdd_x [expr {$column_left - 1.2}]
lassign [band tail vdd] tail_low tail_high
rect metal3 [expr {$vdd_x - 0.6}] $vdd_low [expr {$edge_left(pmos) + 0.4}] $vdd_high
rect metal3 [expr {$vdd_x - 0.6}] $tail_low [expr {$edge_left(tail) + 0.4}] $tail_high
riser $vdd_x [expr {$vdd_low + 0.06}] [expr {$tail_high - 0.06}] \
    [list $vdd_low $vdd_high $tail_low $tail_high]
rect metal4 [expr {$vdd_x - 0.6}] [expr {$vdd_low + 0.06}] [expr {$vdd_x + 0.6}] [expr {$tail_high - 0.06}]

set vss_x $r2_ring
lassign [band nmos vss] vss_low vss_high
rect metal3 [expr {$edge_left(mirror) - 0.3}] $vss_low [expr {$vss_x + 0.3}] $vss_high
rect via2 [expr {[stripe_x m11 0] - 0.1}] [expr {$vss_low + 0.06}] \
    [expr {[stripe_x m11 0] + 0.1}] [expr {$vss_high - 0.06}]
stack_to_metal4 $vss_x [expr {($vss_low + $vss_high) / 2.0}]

set vss_drop [expr {$column_left + 0.9}]
riser $vss_drop [expr {$r1_ring_top - 0.25}] $vss_high [list $vss_low $vss_high]
stack_to_metal4 $vss_drop $r1_ring_top

# -----------------------------------------------------------------------------
# Ports
# -----------------------------------------------------------------------------

lassign $y_strap low high
pin y metal3 [expr {$centre - 0.5}] $low [expr {$centre + 0.5}] $high
lassign $xs_strap low high
pin xs metal3 [expr {$centre - 0.5}] $low [expr {$centre + 0.5}] $high
lassign $r2_x_end x y
pin x metal3 [expr {$x - 3.0}] [expr {$y - 0.21}] [expr {$x - 2.0}] [expr {$y + 0.21}]
lassign [band nmos z] low high
pin z metal4 [expr {[lindex $z_risers 0] - 0.3}] [expr {$low - 1.5}] \
    [expr {[lindex $z_risers 0] + 0.3}] [expr {$low - 0.5}]
lassign $gate_band(m11) low high
pin nbias metal3 [expr {[gate_x m11 0] - 0.3}] $low [expr {[gate_x m11 0] + 0.3}] $high
lassign $gate_band(tail) low high
pin pbias metal3 [expr {$centre - 0.5}] $low [expr {$centre + 0.5}] $high
foreach {key name} {m12 en m13 en_delayed} {
    lassign [gate_pads $key] low high
    rect metal2 [expr {[gate_x $key 0] - 0.1}] [expr {$low - 0.5}] [expr {[gate_x $key 0] + 0.1}] $high
    lassign [bar_y $key] low high
    pin $name metal2 [expr {[gate_x $key 0] - 0.15}] [expr {$low - 0.045}] [expr {[gate_x $key 0] + 0.15}] \
        [expr {$edge_top($key) + 0.6}]
}
pin vdd metal4 [expr {$vdd_x - 0.6}] $row_nmos [expr {$vdd_x + 0.6}] [expr {$row_nmos + 1.0}]
pin vss metal4 [expr {$vss_drop - 0.3}] $row_pmos [expr {$vss_drop + 0.3}] [expr {$row_pmos + 1.0}]

# -----------------------------------------------------------------------------
# Output
# -----------------------------------------------------------------------------

gds write ccii.gds
exit 0
