* startup.sp              supply ramp, LO start, power-down and wake-up
* =============================================================================

.include $ROOT/netlist/blovey.spice
.include $ROOT/benches/lo_source.inc

.param pd_start = 700n
.param wake     = 1000n

* -----------------------------------------------------------------------------
* Mixer with ramped supply and reference
* -----------------------------------------------------------------------------

xdut  rfp rfn lop lon ifp ifn iref en vdd 0 blovey
vdd   vdd 0 pwl(0 0 100n {vdd})
iref  vdd iref pwl(0 0 100n 20u {pd_start} 20u {pd_start + 1n} 0 {wake - 10n} 0 {wake - 9n} 20u)
ven   en_drive 0 pwl(0 0 100n {vdd} {pd_start} {vdd} {pd_start + 100p} 0 {wake} 0 {wake + 100p} {vdd})
ren   en_drive en 200
cload ifp ifn 0.5p
rsrcp rfp 0 50
rsrcn rfn 0 50

* LO at exactly 5.5 GHz, starting mid-edge at its own average. It stops
* while en is low, so that the power-down current is read without the LO,
* and runs again 40 ns before en rises.
xlosrc lop lon lo_source_gated delay=500n stop={pd_start} restart={wake - 40n}

* self-biased nodes: quasi-floating gates, y and the bias lines, gate bias
.save v(ifp) v(ifn) v(xdut.x_p) v(xdut.x_n) v(xdut.lo_p) v(xdut.lo_n) i(vdd)
+ v(xdut.xcore.xcp.pg) v(xdut.xcore.xcn.pg) v(xdut.xcore.y) v(xdut.xcore.nbias)
+ v(xdut.pbias) v(xdut.xlo.gate_bias)

* No 5 ps step limit: the LO-absent span has nothing faster than the bias
* loops, and once the LO runs its PWL corners are breakpoints that pace the
* steps. reltol 1e-3 (1e-4 in every other transient) halves the steps of the
* span with the LO running; at tt it left the settling time within 0.01 ns
* and moved the gate peak by 1 mV against the same run at reltol 1e-4
* (doc/design_notes.rst 4.6). The LO runs for 200 ns, ten times its
* settling time at every locked corner (4.9), before en falls for 300 ns.
* The run ends 400 ns after en rises.
.control
set num_threads=1
set filetype=binary
option reltol=1e-3
tran 10p 1400n 0 1n
write startup.raw v(ifp) v(ifn) v(xdut.x_p) v(xdut.x_n) v(xdut.lo_p) v(xdut.lo_n) i(vdd)
+ v(xdut.xcore.xcp.pg) v(xdut.xcore.xcn.pg) v(xdut.xcore.y) v(xdut.xcore.nbias)
+ v(xdut.pbias) v(xdut.xlo.gate_bias)
.endc

.end
