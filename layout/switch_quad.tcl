# =============================================================================
# switch_quad.tcl         Double-balanced NMOS switching quad
# =============================================================================
# Run by make layout from build/layout, where it writes switch_quad.gds.

# -----------------------------------------------------------------------------
# Device grid
# -----------------------------------------------------------------------------
# The four devices share their guard rings, so the centres sit one device
# outline less one ring width apart. lo_p drives the diagonal M1 and M2.
#
#     M1 (rf_p, x_p, lo_p)   M3 (rf_p, x_n, lo_n)
#     M4 (rf_n, x_p, lo_n)   M2 (rf_n, x_n, lo_p)

set devices {
    M1  -1   1
    M3   1   1
    M4  -1  -1
    M2   1  -1
}

# generator geometry of one 8-finger device, from its centre
set half_x        2.55
set half_y        1.59
set finger_pitch  0.51
set first_stripe -2.04
set stripe_half   0.10
set stripe_end    [expr {-$first_stripe + $stripe_half}]
set bar_inner     1.12
set bar_outer     1.32
set pad_reach     0.355

# derived from the centre of the quad
set stripe_edge [expr {$half_x + $stripe_end}]
set x_edge      [expr {$stripe_edge + 0.05}]
set gap         [expr {$half_x + $first_stripe}]
set bar_low     [expr {$half_y - $bar_outer}]
set bar_high    [expr {$half_y - $bar_inner}]

proc um {value} {
    return [format "%.3fum" $value]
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

load switch_quad

# -----------------------------------------------------------------------------
# Devices
# -----------------------------------------------------------------------------
# The generator places the device outline's lower left corner on the box.
# Each device carries its own guard ring and gate contacts at both ends.

foreach {name column row} $devices {
    set left   [expr {$column * $half_x - $half_x}]
    set bottom [expr {$row * $half_y - $half_y}]
    box [um $left] [um $bottom] [um $left] [um $bottom]
    magic::gencell sg13g2::sg13_lv_nmos $name w 2 l 0.13 nf 8 \
        guard 1 conn_gates 1
}

# -----------------------------------------------------------------------------
# Source and drain straps
# -----------------------------------------------------------------------------
# Metal3 straps run across the Metal2 stripes of each row. The strap away
# from the centre line takes the odd stripes (RF side), the one next to it
# the even stripes (X side), which carry the larger junction.

set strap_near 0.20
set strap_far  0.86
set via_near   0.21
set via_far    0.82

proc strap_y {row position} {
    global half_y strap_near strap_far via_near via_far
    switch $position {
        outer     { set span [list $strap_near $strap_far] }
        inner     { set span [list [expr {-$strap_far}] [expr {-$strap_near}]] }
        outer_via { set span [list $via_near $via_far] }
        inner_via { set span [list [expr {-$via_far}] [expr {-$via_near}]] }
    }
    set centre [expr {$row * $half_y}]
    return [list [expr {$centre + $row * [lindex $span 0]}] \
                 [expr {$centre + $row * [lindex $span 1]}]]
}

foreach row {1 -1} {
    lassign [strap_y $row outer] y1 y2
    rect metal3 [expr {-$stripe_edge}] $y1 $stripe_edge $y2
}

# The inner strap ends 0.05 um past the last stripe for the via endcap.
foreach {name column row} $devices {
    set centre [expr {$column * $half_x}]
    lassign [strap_y $row inner] y1 y2
    rect metal3 [expr {$column * $x_edge}] $y1 [expr {$column * ($gap - 0.15)}] $y2

    for {set finger 0} {$finger <= 8} {incr finger} {
        set x [expr {$centre + $first_stripe + $finger * $finger_pitch}]
        if {$finger % 2 == 0} {
            lassign [strap_y $row inner_via] y1 y2
        } else {
            lassign [strap_y $row outer_via] y1 y2
        }
        rect via2 [expr {$x - $stripe_half}] $y1 [expr {$x + $stripe_half}] $y2
    }
}

# X columns join the rows at the outer edges
foreach column {-1 1} {
    lassign [strap_y 1 inner] y1 top
    lassign [strap_y -1 inner] bottom y2
    rect metal3 [expr {$column * $x_edge}] $bottom \
        [expr {$column * ($x_edge - 0.30)}] $top
}

# -----------------------------------------------------------------------------
# Gate crossing
# -----------------------------------------------------------------------------
# The inner gate bars face each other across the shared ring. lo_p joins
# M1 and M2 by a Metal2 step through the centre, and lo_n bridges it on
# Metal3 between the bars of M3 and M4. The Metal2 step covers the last
# via pad of each bar to leave no notch.

rect metal2 [expr {-$gap - $pad_reach}] [expr {$bar_low - 0.045}] 0.10 [expr {$bar_high + 0.045}]
rect metal2 -0.10 [expr {-$bar_high - 0.045}] 0.10 [expr {$bar_high + 0.045}]
rect metal2 -0.10 [expr {-$bar_high - 0.045}] [expr {$gap + $pad_reach}] [expr {-$bar_low + 0.045}]

foreach side {1 -1} {
    rect via2 [expr {$side * ($gap + 0.05)}] [expr {$side * $bar_low}] \
        [expr {$side * ($gap + 0.25)}] [expr {$side * $bar_high}]
    rect metal3 [expr {$side * $gap}] [expr {-$side * 0.10}] \
        [expr {$side * ($gap + 0.30)}] [expr {$side * $bar_high}]
}
rect metal3 [expr {-$gap - 0.30}] -0.10 [expr {$gap + 0.30}] 0.10

# -----------------------------------------------------------------------------
# Ports
# -----------------------------------------------------------------------------

set ring_x [expr {2 * $half_x}]

lassign [strap_y 1 outer] y1 y2
pin rf_p metal3 -1.00 $y1 1.00 $y2
lassign [strap_y -1 outer] y1 y2
pin rf_n metal3 -1.00 $y1 1.00 $y2
pin x_p  metal3 [expr {-$x_edge}] -0.40 [expr {0.30 - $x_edge}] 0.40
pin x_n  metal3 [expr {$x_edge - 0.30}] -0.40 $x_edge 0.40
pin lo_p metal2 -0.10 -0.10 0.10 0.10
pin lo_n metal3 [expr {-$gap - 0.30}] -0.10 [expr {-$gap}] 0.10
pin vss  metal1 [expr {-$ring_x - 0.08}] -0.60 [expr {-$ring_x + 0.08}] 0.60

# -----------------------------------------------------------------------------
# Output
# -----------------------------------------------------------------------------

gds write switch_quad.gds
exit 0
