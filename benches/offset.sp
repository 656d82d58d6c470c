* offset.sp               IF output offset with the LO running
* =============================================================================

.include $ROOT/netlist/blovey.spice

* -----------------------------------------------------------------------------
* Mixer, no RF tone
* -----------------------------------------------------------------------------

xdut  rfp rfn lop lon ifp ifn iref vdd 0 blovey
vdd   vdd 0 {vdd}
iref  vdd iref 20u
cload ifp ifn 0.5p
rsrcp rfp 0 50
rsrcn rfn 0 50

* LO: 0 dBm trapezoid, 25 ps edges, 50 % duty. It starts mid-edge at 0 V, its
* own average, so that the input coupling starts with its running charge.
vlop  losp 0 pwl(0 0 12.5p  0.35 78.409p  0.35 103.409p -0.35 169.318p -0.35 181.818p 0) r=0
vlon  losn 0 pwl(0 0 12.5p -0.35 78.409p -0.35 103.409p  0.35 169.318p  0.35 181.818p 0) r=0
rlop  losp lop 50
rlon  losn lon 50

* LO coupling capacitors start at their running charge
.ic v(xdut.xlo.drive_p)={0.6*vdd} v(xdut.xlo.drive_n)={0.6*vdd}

.save v(ifp) v(ifn) v(xdut.lo_p) v(xdut.lo_n)

.control
set num_threads=1
set filetype=binary

* 35 ns settling, then 10 ns (55 LO periods)
tran 1p 45n 35n 5p
linearize
write offset.raw v(ifp) v(ifn) v(xdut.lo_p) v(xdut.lo_n)
.endc

.end
