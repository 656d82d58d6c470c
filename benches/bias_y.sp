* bias_y.sp               Y-node voltage of the bias bank
* =============================================================================

* -----------------------------------------------------------------------------
* Bias bank, enabled
* -----------------------------------------------------------------------------
* The Y node drives only gates in the mixer, so it carries no load here.
* pbias and nbias rest on their own diodes, and en_delayed is left open.

xdut  iref y nbias pbias vdd 0 vdd en_delayed bias
vdd   vdd 0 {vdd}
iref  vdd iref 20u

.control
set num_threads=1
op
let y_v = v(y)
echo "y_v = $&y_v"
.endc

.end
