* startup.sp              supply ramp, LO absent, then LO start
* =============================================================================

.include $ROOT/netlist/blovey.spice

* -----------------------------------------------------------------------------
* Mixer with ramped supply and reference
* -----------------------------------------------------------------------------

xdut  rfp rfn lop lon ifp ifn iref vdd 0 blovey
vdd   vdd 0 pwl(0 0 100n {vdd})
iref  vdd iref pwl(0 0 100n 20u)
cload ifp ifn 0.5p
rsrcp rfp 0 50
rsrcn rfn 0 50

* LO: 0 dBm trapezoid, 25 ps edges, 50 % duty. It starts mid-edge at 0 V, its
* own average, so that the input coupling starts with its running charge.
vlop  losp 0 pwl(0 0 12.5p  0.35 78.409p  0.35 103.409p -0.35 169.318p -0.35 181.818p 0) r=0 td=500n
vlon  losn 0 pwl(0 0 12.5p -0.35 78.409p -0.35 103.409p  0.35 169.318p  0.35 181.818p 0) r=0 td=500n
rlop  losp lop 50
rlon  losn lon 50

* self-biased nodes: quasi-floating gates, y and the bias lines, gate bias
.save v(ifp) v(ifn) v(xdut.x_p) v(xdut.x_n) v(xdut.lo_p) v(xdut.lo_n) i(vdd)
+ v(xdut.xcore.xcp.pg) v(xdut.xcore.xcn.pg) v(xdut.xcore.y) v(xdut.xcore.nbias)
+ v(xdut.pbias) v(xdut.xlo.gate_bias)

.control
set num_threads=1
set filetype=binary
tran 10p 900n 0 5p
write startup.raw v(ifp) v(ifn) v(xdut.x_p) v(xdut.x_n) v(xdut.lo_p) v(xdut.lo_n) i(vdd)
+ v(xdut.xcore.xcp.pg) v(xdut.xcore.xcn.pg) v(xdut.xcore.y) v(xdut.xcore.nbias)
+ v(xdut.pbias) v(xdut.xlo.gate_bias)
.endc

.end
