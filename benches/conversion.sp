* conversion.sp           whole mixer conversion transient
* =============================================================================

.include $ROOT/netlist/blovey.spice
.include $ROOT/benches/lo_source.inc

* -----------------------------------------------------------------------------
* Mixer and supplies
* -----------------------------------------------------------------------------

xdut  rfp rfn lop lon ifp ifn iref en vdd 0 blovey
vdd   vdd 0 {vdd}
iref  vdd iref 20u
ven   en_drive 0 {vdd}
ren   en_drive en 200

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
* LO at exactly 5.5 GHz, starting mid-edge at its own average
xlosrc lop lon lo_source

* LO coupling capacitors start near their running charge, each drive node at
* its average, half the supply within 3 %. The window opens at 100 ns,
* after the gate bias and both quasi-floating gates have recovered from the
* LO-absent state that the run starts in.
.ic v(xdut.xlo.drive_p)={0.5*vdd} v(xdut.xlo.drive_n)={0.5*vdd}

.save v(rfp) v(rfn) v(ifp) v(ifn) i(vdd) v(xdut.lo_p) v(xdut.lo_n)
+ v(xdut.cm) v(xdut.xcore.xload.tail) v(xdut.xcore.xload.centre)

.control
set num_threads=1
set filetype=binary

* 100 ns settling, then 40 ns: 220 LO and 221 RF periods. The record starts
* 40 ns earlier, where the tones are read again for their coherence check.
tran 1p 140n 60n 5p
linearize
write conversion.raw v(rfp) v(rfn) v(ifp) v(ifn) i(vdd) v(xdut.lo_p) v(xdut.lo_n)
+ v(xdut.cm) v(xdut.xcore.xload.tail) v(xdut.xcore.xload.centre)
.endc

.end
