* if_load_rt.sp           IF load differential transimpedance at 25 MHz
* =============================================================================

* -----------------------------------------------------------------------------
* Load with the CMFB loop closed
* -----------------------------------------------------------------------------
* cm_drive and cm_centre join as in the mixer, and en is tied high.

xdut  ifp ifn cm cm nbias pbias vdd 0 vdd if_load
vdd   vdd 0 {vdd}

* -----------------------------------------------------------------------------
* Z outputs of both CCIIs
* -----------------------------------------------------------------------------
* Each side sinks 90 uA, inside the 50 to 140 uA net sink of the Z copies,
* so the trim mirror works near the middle of its range. One ampere of AC
* current enters ifp and leaves ifn.

iszp  ifp 0 dc 90u ac 1 180
iszn  ifn 0 dc 90u ac 1

* next stage, 0.5 pF differential
cload ifp ifn 0.5p

* -----------------------------------------------------------------------------
* Bias diodes at the bias cell's sizes, 20 uA each, with its bypasses
* -----------------------------------------------------------------------------

xpb   pbias pbias vdd vdd sg13_lv_pmos w=8u l=1u ng=2 m=1
ipb   pbias 0 dc 20u
xcpb  pbias vdd cap_cmim w=18u l=18u m=1
xnb   nbias nbias 0 0 sg13_lv_nmos w=4u l=1u ng=2 m=1
inb   vdd nbias dc 20u
xcnb  nbias 0 cap_cmim w=18u l=18u m=1

.control
set num_threads=1
op
ac lin 1 25meg 25meg
let zt = mag(v(ifp) - v(ifn))
echo "zt_ohm = $&zt"
.endc

.end
