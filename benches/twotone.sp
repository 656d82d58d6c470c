* twotone.sp              whole mixer two-tone intermodulation
* =============================================================================

.include $ROOT/netlist/blovey.spice
.include $ROOT/benches/lo_source.inc

* -----------------------------------------------------------------------------
* Mixer and supplies
* -----------------------------------------------------------------------------

xdut  rfp rfn lop lon ifp ifn iref vdd 0 blovey
vdd   vdd 0 {vdd}
iref  vdd iref 20u

* next-stage load
cload ifp ifn 0.5p

* -----------------------------------------------------------------------------
* RF: two tones of rf_dbm available each from 100 ohm differential
* -----------------------------------------------------------------------------
* 5.525 and 5.53125 GHz give IF tones of 25 and 31.25 MHz, whose third-order
* products (18.75 and 37.5 MHz) fall on no second-order product.

.param rf_dbm = -25
.param level  = {rf_dbm}
.param tone   = {sqrt(0.8 * pow(10, level / 10)) / 2}

vrf1p rfsp rf2p dc 0 sin(0  {tone} 5.525g    0 0 0)
vrf2p rf2p 0    dc 0 sin(0  {tone} 5.53125g  0 0 0)
vrf1n rfsn rf2n dc 0 sin(0 {-tone} 5.525g    0 0 0)
vrf2n rf2n 0    dc 0 sin(0 {-tone} 5.53125g  0 0 0)
rsrcp rfsp rfp 50
rsrcn rfsn rfn 50

* -----------------------------------------------------------------------------
* LO at exactly 5.5 GHz, starting mid-edge at its own average
* -----------------------------------------------------------------------------

xlosrc lop lon lo_source

* drive nodes preset near their running average, as in the conversion bench.
* Each CCII's quasi-floating gate moves for about 60 ns after the LO starts,
* so the window opens at 100 ns.
.ic v(xdut.xlo.drive_p)={0.6*vdd} v(xdut.xlo.drive_n)={0.6*vdd}

.save v(rfsp) v(rfsn) v(rfp) v(rfn) v(ifp) v(ifn)

.control
set num_threads=1
set filetype=binary

* 100 ns settling, then 160 ns: 880 LO periods, 4 and 5 IF periods
tran 1p 260n 100n 5p
linearize
write twotone.raw v(rfsp) v(rfsn) v(rfp) v(rfn) v(ifp) v(ifn)
.endc

.end
