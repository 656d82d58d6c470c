* quad_ron.sp             On-resistance of the held quad switches
* =============================================================================

* -----------------------------------------------------------------------------
* Held quad
* -----------------------------------------------------------------------------
* lo_p sits at vdd and lo_n at ground, so M1 and M2 conduct. Both X nodes
* are held at the Y voltage and a small current enters each RF node.

xdut  rfp rfn vdd 0 xp xn 0 switch_quad
vdd   vdd 0 {vdd}
vxp   xp  0 dc 0.25
vxn   xn  0 dc 0.25
irfp  0 rfp dc 100u
irfn  0 rfn dc 100u

.control
set num_threads=1
op
let ron_p = (v(rfp) - v(xp)) / 100u
let ron_n = (v(rfn) - v(xn)) / 100u
echo "ron_ohm = $&ron_p"
echo "ron_ohm = $&ron_n"
.endc

.end
