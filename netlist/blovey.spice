* =============================================================================
* blovey.spice            Blovey top level, hand-written
* =============================================================================

* -----------------------------------------------------------------------------
* Core: RF coupling, quad, both CCIIs, IF load and bias
* -----------------------------------------------------------------------------
* The loop joins are ports so that benches can open them: qx is the quad side
* of an X node, cx the CCII's X pin and cs its sense input. crf_scale widens
* Crf for the noise estimate alone.

.subckt blovey_core rfp rfn lo_p lo_n qx_p cx_p cs_p qx_n cx_n cs_n ifp ifn
+ cm_drive cm_centre iref pbias en vdd vss crf_scale=1

* RF coupling, 1 pF each
xcrfp rfp  rcp  cap_cmim w={25.8u*crf_scale} l=25.8u
xcrfn rfn  rcn  cap_cmim w={25.8u*crf_scale} l=25.8u

* series resistors, 75 ohm each
xrsp  rcp  rf_p vss rppd w=4u l=0.886u b=0 m=1
xrsn  rcn  rf_n vss rppd w=4u l=0.886u b=0 m=1

* switching quad
xquad rf_p rf_n lo_p lo_n qx_p qx_n vss switch_quad

* current conveyors
xcp   y cx_p cs_p ifp nbias pbias vdd vss en en_delayed ccii
xcn   y cx_n cs_n ifn nbias pbias vdd vss en en_delayed ccii

* transimpedance load with common-mode feedback
xload ifp ifn cm_drive cm_centre nbias pbias vdd vss en if_load

* bias bank
xbias iref y nbias pbias vdd vss en en_delayed bias

* estimated wire loads, dropped where extraction replaces them
xw01  rcp       vss cparasitic c=5f
xw02  rcn       vss cparasitic c=5f
xw03  rf_p      vss cparasitic c=20f
xw04  rf_n      vss cparasitic c=20f
xw05  qx_p      vss cparasitic c=20f
xw06  qx_n      vss cparasitic c=20f
xw07  ifp       vss cparasitic c=20f
xw08  ifn       vss cparasitic c=20f
xw09  y         vss cparasitic c=20f
xw10  nbias     vss cparasitic c=20f
xw11  pbias     vss cparasitic c=20f
xw12  cm_centre vss cparasitic c=20f
xw13  lo_p      vss cparasitic c=30f
xw14  lo_n      vss cparasitic c=30f
.ends blovey_core

* -----------------------------------------------------------------------------
* Whole mixer
* -----------------------------------------------------------------------------

.subckt blovey rfp rfn lop lon ifp ifn iref en vdd vss
xcore rfp rfn lo_p lo_n x_p x_p x_p x_n x_n x_n ifp ifn cm cm iref pbias en vdd vss blovey_core
xlo   lop lon lo_p lo_n pbias vdd vss en lo_buffer
.ends blovey
