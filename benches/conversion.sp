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
* LO: 0 dBm trapezoid, 25 ps edges
* -----------------------------------------------------------------------------

vlop  losp 0 pulse(-0.35  0.35 0 25p 25p {0.5/5.5g-25p} {1/5.5g})
vlon  losn 0 pulse( 0.35 -0.35 0 25p 25p {0.5/5.5g-25p} {1/5.5g})
rlop  losp lop 50
rlon  losn lon 50

.save v(rfp) v(rfn) v(ifp) v(ifn) i(vdd) v(xdut.lo_p) v(xdut.lo_n)

.control
set num_threads=1
set filetype=binary

* 10 ns settling, then 40 ns: 220 LO and 221 RF periods
tran 1p 50n 10n 5p
linearize
write conversion.raw v(rfp) v(rfn) v(ifp) v(ifn) i(vdd) v(xdut.lo_p) v(xdut.lo_n)
.endc

.end
