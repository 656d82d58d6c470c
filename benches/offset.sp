* offset.sp               IF output offset with the LO running
* =============================================================================

.include $ROOT/netlist/blovey.spice
.include $ROOT/benches/lo_source.inc

* -----------------------------------------------------------------------------
* Mixer, no RF tone
* -----------------------------------------------------------------------------

xdut  rfp rfn lop lon ifp ifn iref en vdd 0 blovey
vdd   vdd 0 {vdd}
iref  vdd iref 20u
ven   en_drive 0 {vdd}
ren   en_drive en 200
cload ifp ifn 0.5p
rsrcp rfp 0 50
rsrcn rfn 0 50

* LO at exactly 5.5 GHz, starting mid-edge at its own average
xlosrc lop lon lo_source

* LO coupling capacitors start at their running charge
.ic v(xdut.xlo.drive_p)={0.5*vdd} v(xdut.xlo.drive_n)={0.5*vdd}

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
