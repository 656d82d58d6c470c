* held.sp                 model bench: two tones through the held front end
* =============================================================================
* blovey.model_bench puts the corner's header, the cell netlist,
* netlist/blovey.spice and the tone level (.param tone) in front of this deck.
* The quad gates sit on the rails, so each RF port reaches one X node through
* Crf, the series resistor and one switch. Crf is widened by 5.525 GHz / 25 MHz,
* as in the noise bench, so that the IF tones see the series impedance that
* the 5.525 GHz tone sees in the running mixer.

xcore rfp rfn vdd 0 qxp cxp cxp qxn cxn cxn ifp ifn cm cm iref pbias vdd 0 blovey_core crf_scale=221
vxp   qxp cxp dc 0
vxn   qxn cxn dc 0
vdd   vdd 0 {vdd}
iref  vdd iref 20u
cload ifp ifn 0.5p

* -----------------------------------------------------------------------------
* Two IF tones, 25 and 31.25 MHz, each of emf amplitude 2 tone differential
* -----------------------------------------------------------------------------

v1p   rfsp r2p dc 0 sin(0  {tone} 25meg    0 0 0)
v2p   r2p  0   dc 0 sin(0  {tone} 31.25meg 0 0 0)
v1n   rfsn r2n dc 0 sin(0 {-tone} 25meg    0 0 0)
v2n   r2n  0   dc 0 sin(0 {-tone} 31.25meg 0 0 0)
rsrcp rfsp rfp 50
rsrcn rfsn rfn 50

.save v(rfsp) v(rfsn) v(rfp) v(rfn) v(ifp) v(ifn) i(vxp) i(vxn)

.control
set num_threads=1
set filetype=binary

* The widened Crf charges with a time constant near 40 ns, whose tail
* would read as a third-order product, so the window opens at 300 ns. Then
* 160 ns: 4 and 5 periods of the tones.
tran 10p 460n 0 50p
linearize
write held.raw v(rfsp) v(rfsn) v(rfp) v(rfn) v(ifp) v(ifn) i(vxp) i(vxn)
.endc

.end
