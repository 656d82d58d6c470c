* front.sp                model bench: whole mixer at the real LO, X currents probed
* =============================================================================
* blovey.model_bench puts the corner's header, the cell netlist and
* netlist/blovey.spice in front of this deck. It is the conversion bench with a
* 0 V probe in each X node, so that one run gives the transistor conversion
* gain and the IF current into each CCII's X pin over the RF-port voltage.

* -----------------------------------------------------------------------------
* Mixer as its two top-level blocks, X nodes probed
* -----------------------------------------------------------------------------

xcore rfp rfn lo_p lo_n qxp cxp cxp qxn cxn cxn ifp ifn cm cm iref pbias vdd 0 blovey_core
xlo   lop lon lo_p lo_n pbias vdd 0 lo_buffer
vxp   qxp cxp dc 0
vxn   qxn cxn dc 0
vdd   vdd 0 {vdd}
iref  vdd iref 20u

* next-stage load
cload ifp ifn 0.5p

* -----------------------------------------------------------------------------
* RF: -30 dBm available from 100 ohm differential, as the conversion bench
* -----------------------------------------------------------------------------

vrfp  rfsp 0 dc 0 sin(0  14.142m 5.525g 0 0 0)
vrfn  rfsn 0 dc 0 sin(0 -14.142m 5.525g 0 0 0)
rsrcp rfsp rfp 50
rsrcn rfsn rfn 50

* -----------------------------------------------------------------------------
* LO at exactly 5.5 GHz, starting mid-edge at its own average
* -----------------------------------------------------------------------------

xlosrc lop lon lo_source

* LO coupling capacitors start near their running charge
.ic v(xlo.drive_p)={0.6*vdd} v(xlo.drive_n)={0.6*vdd}

.save v(rfsp) v(rfsn) v(rfp) v(rfn) v(ifp) v(ifn) i(vxp) i(vxn)

.control
set num_threads=1
set filetype=binary

* 100 ns settling, then 40 ns: 220 LO and 221 RF periods
tran 1p 140n 100n 5p
linearize
write front.raw v(rfsp) v(rfsn) v(rfp) v(rfn) v(ifp) v(ifn) i(vxp) i(vxn)
.endc

.end
