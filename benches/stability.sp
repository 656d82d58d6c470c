* stability.sp            CCII and CMFB loop gain, Tian probes
* =============================================================================

.include $ROOT/netlist/blovey.spice

* -----------------------------------------------------------------------------
* Held core with three open loops
* -----------------------------------------------------------------------------
* Each probe is a 0 V source from the driver to the sense node and a 0 A
* source into the driver node, so every loop is closed until its run.

xdut  rfp rfn vdd 0 cxp cxp csp cxn cxn csn ifp ifn cmd cmc iref pbias en vdd 0 blovey_core
vdd   vdd 0 {vdd}
iref  vdd iref 20u
ven   en_drive 0 {vdd}
ren   en_drive en 200

vprp  csp cxp dc 0 ac 0
iprp  0   cxp dc 0 ac 0
vprn  csn cxn dc 0 ac 0
iprn  0   cxn dc 0 ac 0
vpcm  cmc cmd dc 0 ac 0
ipcm  0   cmd dc 0 ac 0

* source; the next stage seen differentially, then in common mode
rsrcp rfp 0 50
rsrcn rfn 0 50
cload ifp ifn 0.5p
cgndp ifp 0 1f
cgndn ifn 0 1f

.control
set num_threads=1
set filetype=binary
op

* CCII on the rf_p side
alter @vprp[acmag] = 1
ac dec 40 100k 20g
write stability_ccii_p_v.raw v(cxp)
alter @vprp[acmag] = 0
alter @iprp[acmag] = 1
ac dec 40 100k 20g
write stability_ccii_p_i.raw i(vprp)
alter @iprp[acmag] = 0

* CCII on the rf_n side
alter @vprn[acmag] = 1
ac dec 40 100k 20g
write stability_ccii_n_v.raw v(cxn)
alter @vprn[acmag] = 0
alter @iprn[acmag] = 1
ac dec 40 100k 20g
write stability_ccii_n_i.raw i(vprn)
alter @iprn[acmag] = 0

* CMFB with 0.5 pF across the outputs
alter @vpcm[acmag] = 1
ac dec 40 100k 20g
write stability_cmfb_diff_v.raw v(cmd)
alter @vpcm[acmag] = 0
alter @ipcm[acmag] = 1
ac dec 40 100k 20g
write stability_cmfb_diff_i.raw i(vpcm)
alter @ipcm[acmag] = 0

* CMFB with 1 pF from each output to ground
alter cload = 1f
alter cgndp = 1p
alter cgndn = 1p
alter @vpcm[acmag] = 1
ac dec 40 100k 20g
write stability_cmfb_ground_v.raw v(cmd)
alter @vpcm[acmag] = 0
alter @ipcm[acmag] = 1
ac dec 40 100k 20g
write stability_cmfb_ground_i.raw i(vpcm)
.endc

.end
