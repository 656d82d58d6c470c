* lo_swing.sp             quad gate swing of the LO buffer alone
* =============================================================================

.include $ROOT/benches/lo_source.inc

* -----------------------------------------------------------------------------
* Buffer, enabled, with the bias cell's pbias diode
* -----------------------------------------------------------------------------

xdut  lop lon lo_p lo_n pbias vdd 0 vdd lo_buffer
vdd   vdd 0 {vdd}

xpb   pbias pbias vdd vdd sg13_lv_pmos w=8u l=1u ng=2 m=1
ipb   pbias 0 dc 20u
xcpb  pbias vdd cap_cmim w=18u l=18u m=1

* -----------------------------------------------------------------------------
* LO at exactly 5.5 GHz, starting mid-edge at its own average
* -----------------------------------------------------------------------------

xlosrc lop lon lo_source

* -----------------------------------------------------------------------------
* Quad gate load on each output: two 16 um switches and 30 fF of wire
* -----------------------------------------------------------------------------

vy    vy 0 dc 0.25
xqp1  vy lo_p vy 0 sg13_lv_nmos w=16u l=0.13u ng=8 m=1
xqp2  vy lo_p vy 0 sg13_lv_nmos w=16u l=0.13u ng=8 m=1
xqn1  vy lo_n vy 0 sg13_lv_nmos w=16u l=0.13u ng=8 m=1
xqn2  vy lo_n vy 0 sg13_lv_nmos w=16u l=0.13u ng=8 m=1
xwp   lo_p 0 cparasitic c=30f
xwn   lo_n 0 cparasitic c=30f

.save v(lo_p) v(lo_n)

* The run starts from the LO-absent operating point. The gates, the input
* coupling and the detector settle for 25 ns before the 5 ns window, which
* holds 27.5 LO periods.
.control
set num_threads=1
tran 1p 30n 20n 2p
meas tran p_high max v(lo_p) from=25n to=30n
meas tran p_low  min v(lo_p) from=25n to=30n
meas tran n_high max v(lo_n) from=25n to=30n
meas tran n_low  min v(lo_n) from=25n to=30n
let swing_p = p_high - p_low
let swing_n = n_high - n_low
echo "gate_swing_v = $&swing_p"
echo "gate_swing_v = $&swing_n"
.endc

.end
