* lo_source.inc           bench LO, 0 dBm at exactly 5.5 GHz
* =============================================================================
* Every PWL time is written from lo_period, so the repeat (r=0) runs at exactly
* 5.5 GHz. A period typed to six figures runs 1 ppm fast and moves each IF tone
* by 5.5 kHz, enough to leak into the two-tone product bins.

.param lo_period = {1 / 5.5e9}
.param lo_edge   = 25e-12
.param lo_swing  = 0.35

* 100 ohm differential source, 25 ps edges, 50 % duty. Each phase starts
* mid-edge at 0 V, its own average, after delay.
.subckt lo_source lop lon delay=0
vlop  losp 0 pwl(0 0
+     {lo_edge / 2}                 {lo_swing}
+     {lo_period / 2 - lo_edge / 2} {lo_swing}
+     {lo_period / 2 + lo_edge / 2} {-lo_swing}
+     {lo_period - lo_edge / 2}     {-lo_swing}
+     {lo_period}                   0) r=0 td={delay}
vlon  losn 0 pwl(0 0
+     {lo_edge / 2}                 {-lo_swing}
+     {lo_period / 2 - lo_edge / 2} {-lo_swing}
+     {lo_period / 2 + lo_edge / 2} {lo_swing}
+     {lo_period - lo_edge / 2}     {lo_swing}
+     {lo_period}                   0) r=0 td={delay}
rlop  losp lop 50
rlon  losn lon 50
.ends lo_source

* The same LO held at 0 V from stop to restart. Both times must fall on whole
* LO periods after delay, where each phase passes through 0 V, so that the
* gating cuts no edge.
.subckt lo_source_gated lop lon delay=0 stop=0 restart=0
xlo   ungated_p ungated_n lo_source delay={delay}
rloadp ungated_p 0 1g
rloadn ungated_n 0 1g
bgatep gatedp 0 v = (time < {stop} || time >= {restart} ? 1 : 0) * v(ungated_p)
bgaten gatedn 0 v = (time < {stop} || time >= {restart} ? 1 : 0) * v(ungated_n)
rlop  gatedp lop 50
rlon  gatedn lon 50
.ends lo_source_gated
