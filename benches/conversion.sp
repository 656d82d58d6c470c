* conversion.sp           whole mixer conversion transient
* =============================================================================

.include $ROOT/netlist/blovey.spice

* -----------------------------------------------------------------------------
* Mixer and supplies
* -----------------------------------------------------------------------------

xdut  rfp rfn lop lon ifp ifn iref vdd 0 blovey
vdd   vdd 0 {vdd}
iref  vdd iref 20u

* next-stage load
cload ifp ifn 0.5p

* -----------------------------------------------------------------------------
* RF: -30 dBm available from 100 ohm differential
* -----------------------------------------------------------------------------

vrfp  rfsp 0 dc 0 sin(0  14.142m 5.525g 0 0 0)
vrfn  rfsn 0 dc 0 sin(0 -14.142m 5.525g 0 0 0)
rsrcp rfsp rfp 50
rsrcn rfsn rfn 50

* -----------------------------------------------------------------------------
* LO: 0 dBm trapezoid, 25 ps edges, 50 % duty. It starts mid-edge at 0 V, its
* own average, so that the input coupling starts with its running charge.
vlop  losp 0 pwl(0 0 12.5p  0.35 78.409p  0.35 103.409p -0.35 169.318p -0.35 181.818p 0) r=0
vlon  losn 0 pwl(0 0 12.5p -0.35 78.409p -0.35 103.409p  0.35 169.318p  0.35 181.818p 0) r=0
rlop  losp lop 50
rlon  losn lon 50

* LO coupling capacitors start near their running charge, each drive node near
* its average (0.52 to 0.74 vdd over the corners). The window opens at 100 ns,
* after the gate bias and both quasi-floating gates have recovered from the
* LO-absent state that the run starts in.
.ic v(xdut.xlo.drive_p)={0.6*vdd} v(xdut.xlo.drive_n)={0.6*vdd}

.save v(rfp) v(rfn) v(ifp) v(ifn) i(vdd) v(xdut.lo_p) v(xdut.lo_n)
+ v(xdut.cm) v(xdut.xcore.xload.tail) v(xdut.xcore.xload.centre)

.control
set num_threads=1
set filetype=binary

* 100 ns settling, then 40 ns: 220 LO and 221 RF periods
tran 1p 140n 100n 5p
linearize
write conversion.raw v(rfp) v(rfn) v(ifp) v(ifn) i(vdd) v(xdut.lo_p) v(xdut.lo_n)
+ v(xdut.cm) v(xdut.xcore.xload.tail) v(xdut.xcore.xload.centre)
.endc

.end
