* tia.sp                  model bench: transimpedance stage driven at X
* =============================================================================
* blovey.model_bench puts the corner's header, the cell netlist,
* netlist/blovey.spice and the current level (.param itone) in front of this
* deck. The quad is held as in the ac bench, and two differential current
* tones flow into the X nodes; the 0 V probes read what each CCII takes.

xcore rfp rfn vdd 0 qxp cxp cxp qxn cxn cxn ifp ifn cm cm iref pbias vdd 0 blovey_core
vxp   qxp cxp dc 0
vxn   qxn cxn dc 0
vdd   vdd 0 {vdd}
iref  vdd iref 20u

* RF ports terminated by the source, next-stage load
rsrcp rfp 0 50
rsrcn rfn 0 50
cload ifp ifn 0.5p

* two current tones of amplitude itone into qxp and out of qxn; unit ac drive
i1    qxn qxp dc 0 ac 1 sin(0 {itone} 25meg    0 0 0)
i2    qxn qxp dc 0 sin(0 {itone} 31.25meg 0 0 0)

.save v(ifp) v(ifn) i(vxp) i(vxn)

.control
set num_threads=1
set filetype=binary

* Each quasi-floating gate follows the tones through a 40 ns time constant,
* so the window opens at 300 ns. Then 160 ns: 4 and 5 periods of the tones.
* The record holds the 40 ns before it for the coherence check.
tran 10p 460n 0 50p
linearize
write tia.raw v(ifp) v(ifn) i(vxp) i(vxn)
ac dec 40 1meg 10g
write tia_ac.raw v(ifp) v(ifn) i(vxp) i(vxn)
.endc

.end
