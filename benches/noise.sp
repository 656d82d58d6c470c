* noise.sp                DSB noise figure estimate, quad held
* =============================================================================

.include $ROOT/netlist/blovey.spice

* -----------------------------------------------------------------------------
* Held core with Crf scaled to the IF
* -----------------------------------------------------------------------------
* Crf is widened by 5.525 GHz / 25 MHz so that the 25 MHz analysis sees the
* RF path impedance of the running mixer. ngspice has no periodic noise, so
* this figure is an estimate.

xdut  rfp rfn vdd 0 qxp qxp qxp qxn qxn qxn ifp ifn cm cm iref pbias en vdd 0 blovey_core crf_scale=221
vdd   vdd 0 {vdd}
iref  vdd iref 20u
ven   en_drive 0 {vdd}
ren   en_drive en 200
cload ifp ifn 0.5p

* source, 50 ohm each side
vrfp  rfsp 0 dc 0 ac 0.5
vrfn  rfsn 0 dc 0 ac -0.5
rsrcp rfsp rfp 50
rsrcn rfsn rfn 50

.control
set num_threads=1
set filetype=binary
op
noise v(ifp,ifn) vrfp dec 1 25meg 25meg 1
setplot noise1
write noise.raw all
.endc

.end
