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

* LO held at one level until 500 ns, then 0 dBm trapezoid
vlop  losp 0 pulse(-0.35  0.35 500n 25p 25p {0.5/5.5g-25p} {1/5.5g})
vlon  losn 0 pulse( 0.35 -0.35 500n 25p 25p {0.5/5.5g-25p} {1/5.5g})
rlop  losp lop 50
rlon  losn lon 50

.save v(ifp) v(ifn) v(xdut.x_p) v(xdut.x_n) v(xdut.lo_p) v(xdut.lo_n) i(vdd)

.control
set num_threads=1
set filetype=binary
tran 10p 900n 0 5p
write startup.raw v(ifp) v(ifn) v(xdut.x_p) v(xdut.x_n) v(xdut.lo_p) v(xdut.lo_n) i(vdd)
.endc

.end
