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

* LO: 0 dBm trapezoid, 25 ps edges
vlop  losp 0 pulse(-0.35  0.35 0 25p 25p {0.5/5.5g-25p} {1/5.5g})
vlon  losn 0 pulse( 0.35 -0.35 0 25p 25p {0.5/5.5g-25p} {1/5.5g})
rlop  losp lop 50
rlon  losn lon 50

.save v(ifp) v(ifn) v(xdut.lo_p) v(xdut.lo_n)

.control
set num_threads=1
set filetype=binary

* 10 ns settling, then 10 ns (55 LO periods)
tran 1p 20n 10n 5p
linearize
write offset.raw v(ifp) v(ifn) v(xdut.lo_p) v(xdut.lo_n)
.endc

.end
