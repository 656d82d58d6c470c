* front.sp                model bench: whole-mixer two-tone run, X currents probed
* =============================================================================
* blovey.model_bench puts the corner's header, the cell netlist,
* netlist/blovey.spice and the tone amplitude (.param tone) in front of this
* deck. It is the conversion bench with two RF tones and a 0 V probe in each X
* node, so that one run gives the transistor conversion gain and intercept,
* and the running front end's IF current into each CCII's X pin.

.include $ROOT/benches/lo_source.inc

* -----------------------------------------------------------------------------
* Mixer as its two top-level blocks, X nodes probed
* -----------------------------------------------------------------------------

xcore rfp rfn lo_p lo_n qxp cxp cxp qxn cxn cxn ifp ifn cm cm iref pbias en vdd 0 blovey_core
xlo   lop lon lo_p lo_n pbias vdd 0 en lo_buffer
vxp   qxp cxp dc 0
vxn   qxn cxn dc 0
vdd   vdd 0 {vdd}
iref  vdd iref 20u
ven   en_drive 0 {vdd}
ren   en_drive en 200

* next-stage load
cload ifp ifn 0.5p

* -----------------------------------------------------------------------------
* RF: two tones, each of emf amplitude 2 tone differential from 100 ohm
* -----------------------------------------------------------------------------
* 5.525 and 5.53125 GHz give IF tones of 25 and 31.25 MHz, whose third-order
* products (18.75 and 37.5 MHz) fall on no second-order product.
*
* The tones rise over 72 ns. A tone switched on at once leaves a differential
* offset on both quasi-floating gates that decays over about 100 ns and leaks
* into the product bins. The rise is the integral of a 40 ns and a 32 ns
* rectangle convolved, so its spectrum is zero at both IF tones and the
* offset is not set up (doc/design_notes.rst 4.8).

.func rise(t) {t <= 0 ? 0 : t < 32n ? t * t / 2560e-18 : t < 40n ? 0.4 + (t - 32n) / 40n : t < 72n ? 1 - (72n - t) * (72n - t) / 2560e-18 : 1}

brf1p rfsp rf2p v = {tone} * rise(time) * sin(2 * pi * 5.525e9 * time)
brf2p rf2p 0    v = {tone} * rise(time) * sin(2 * pi * 5.53125e9 * time)
brf1n rfsn rf2n v = {-tone} * rise(time) * sin(2 * pi * 5.525e9 * time)
brf2n rf2n 0    v = {-tone} * rise(time) * sin(2 * pi * 5.53125e9 * time)
rsrcp rfsp rfp 50
rsrcn rfsn rfn 50

* -----------------------------------------------------------------------------
* LO at exactly 5.5 GHz, starting mid-edge at its own average
* -----------------------------------------------------------------------------

xlosrc lop lon lo_source

* LO coupling capacitors start near their running charge
.ic v(xlo.drive_p)={0.5*vdd} v(xlo.drive_n)={0.5*vdd}

.save v(rfsp) v(rfsn) v(rfp) v(rfn) v(ifp) v(ifn) i(vxp) i(vxn)

.control
set num_threads=1
set filetype=binary

* 240 ns settling, then 160 ns: 880 LO periods, 4 and 5 IF periods. The
* record starts 40 ns earlier, where the tones are read again for their
* coherence check. At the slow corners a single tone's envelope still moves
* after 100 ns: a window opened there leaked it into the product bins at
* -79 dBc at ss_cold_lowrc (blovey/model_bench.py, FRONT_WINDOW).
tran 1p 400n 200n 5p
linearize
write front.raw v(rfsp) v(rfsn) v(rfp) v(rfn) v(ifp) v(ifn) i(vxp) i(vxn)
.endc

.end
