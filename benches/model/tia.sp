* tia.sp                  model bench: transimpedance stage driven at X
* =============================================================================
* blovey.model_bench puts the corner's header, the cell netlist and
* netlist/blovey.spice in front of this deck. The quad is held as in the ac
* bench, and a unit differential ac current flows into the X nodes; the 0 V
* probes read what each CCII takes. It gives r1 and fp of the model.

xcore rfp rfn vdd 0 qxp cxp cxp qxn cxn cxn ifp ifn cm cm iref pbias en vdd 0 blovey_core
vxp   qxp cxp dc 0
vxn   qxn cxn dc 0
vdd   vdd 0 {vdd}
iref  vdd iref 20u
ven   en_drive 0 {vdd}
ren   en_drive en 200

* RF ports terminated by the source, next-stage load
rsrcp rfp 0 50
rsrcn rfn 0 50
cload ifp ifn 0.5p

* unit ac current into qxp and out of qxn
i1    qxn qxp dc 0 ac 1

.save v(ifp) v(ifn) i(vxp) i(vxn)

.control
set num_threads=1
set filetype=binary

ac dec 40 1meg 10g
write tia_ac.raw v(ifp) v(ifn) i(vxp) i(vxn)
.endc

.end
