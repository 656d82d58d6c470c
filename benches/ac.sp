* ac.sp                   X-to-output transimpedance, quad held
* =============================================================================

.include $ROOT/netlist/blovey.spice

* -----------------------------------------------------------------------------
* Held core
* -----------------------------------------------------------------------------
* The quad gates sit on the rails, so lo_p connects rf_p to x_p. The 0 V
* sources carry the current into each CCII's own X pin.

xdut  rfp rfn vdd 0 qxp cxp cxp qxn cxn cxn ifp ifn cm cm iref pbias en vdd 0 blovey_core
vdd   vdd 0 {vdd}
iref  vdd iref 20u
ven   en_drive 0 {vdd}
ren   en_drive en 200
vxp   qxp cxp dc 0
vxn   qxn cxn dc 0

* source and next-stage load
rsrcp rfp 0 50
rsrcn rfn 0 50
cload ifp ifn 0.5p

* differential current into the X nodes
iinj  qxn qxp dc 0 ac 1

.control
set num_threads=1
set filetype=binary
op
ac dec 40 1meg 10g
write ac.raw v(ifp) v(ifn) v(cxp) v(cxn) i(vxp) i(vxn)
.endc

.end
