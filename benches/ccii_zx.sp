* ccii_zx.sp              X-node impedance of one CCII, quad path held
* =============================================================================

* -----------------------------------------------------------------------------
* Conveyor
* -----------------------------------------------------------------------------
* x and xs join at the pin as in the mixer. The 0 V source carries the
* current into the X pin, and the AC current enters on the quad side.

xdut  y cx cx z nbias pbias vdd 0 vdd vdd ccii
vdd   vdd 0 {vdd}
vy    y   0 dc 0.25
vx    qx  cx dc 0
iinj  0   qx dc 0 ac 1

* -----------------------------------------------------------------------------
* Held quad path: 50 ohm source, 1 pF coupling, 75 ohm series, switch on
* -----------------------------------------------------------------------------

rsrc  rf  0 50
xcrf  rf  rc cap_cmim w=25.8u l=25.8u m=1
xrs   rc  rq 0 rppd w=4u l=0.886u b=0 m=1
xsw   rq  vdd qx 0 sg13_lv_nmos w=16u l=0.13u ng=8 m=1

* -----------------------------------------------------------------------------
* Bias diodes at the bias cell's sizes, 20 uA each, with its bypasses
* -----------------------------------------------------------------------------

xpb   pbias pbias vdd vdd sg13_lv_pmos w=8u l=1u ng=2 m=1
ipb   pbias 0 dc 20u
xcpb  pbias vdd cap_cmim w=18u l=18u m=1
xnb   nbias nbias 0 0 sg13_lv_nmos w=4u l=1u ng=2 m=1
inb   vdd nbias dc 20u
xcnb  nbias 0 cap_cmim w=18u l=18u m=1

* -----------------------------------------------------------------------------
* Z load: 750 ohm to the output common mode and 1 pF
* -----------------------------------------------------------------------------

xrl   z   zc 0 rppd w=2u l=5.52u b=0 m=1
vzc   zc  0 dc 0.6
xcz   z   0 cap_cmim w=25.8u l=25.8u m=1

.control
set num_threads=1
op
ac lin 1 25meg 25meg
let zx = mag(v(cx) / i(vx))
echo "zx_ohm = $&zx"
.endc

.end
