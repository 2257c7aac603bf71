saccade-tank gm2_cell bench: output current into SRC against the error
*-------------------------------------------------------------------------------
* gm2_dc.sp: Gm2 transfer and slope at the balance point
*-------------------------------------------------------------------------------

* supplies and bias
VDD   vdd   0     {vdd}
VBEN  vben  0     {vdd}
IIB   vben  ibias 20u
RIB   vben  ibias 1meg
VEN   en    0     {vdd}
XBIAS ibias en nbias vctrl vdd 0  bias
CLVC  vctrl 0     0.5p

* error inputs at their common mode, SRC at its running level
.include $ROOT/benches/error_cm.spice
VEP   errp  errn  0
VEN2  errn  0     {vcm}
VSRC  src   0     0.95
XGM2  errp errn src nbias vdd 0  gm2_cell

.control
set num_threads=1
* ERRP - ERRN around the common mode
dc VEP -0.2 0.2 0.005
let isrc_ma = -i(vsrc)*1000
meas dc i_balance_ma find isrc_ma at=0
meas dc i_max_ma max isrc_ma
let slope = deriv(isrc_ma)
meas dc slope_balance find slope at=0
let n_gm2 = -slope_balance
echo "i_balance_ma = $&i_balance_ma"
echo "i_max_ma = $&i_max_ma"
echo "n_gm2_ms = $&n_gm2"
.endc
.end
