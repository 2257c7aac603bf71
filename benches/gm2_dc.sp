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

* detector at the tank's DC level
* Its ERRN does not depend on the amplitude, and ERRP meets it at the setpoint,
* so ECM copies it to the cell's inputs as their common mode.
.include $ROOT/cells/env_det.spice
VVR   vrefs 0     0.6
RVR   vrefs vref  1k
XDET  vdd   vdd   vref  detp  detn  nbias vdd 0  env_det

* error inputs at the detector's common mode, SRC at its running level
ECM   errn  0     detn  0     1
VEP   errp  errn  0
VSRC  src   0     0.95
XGM2  errp errn src nbias vdd 0  gm2_cell

.control
set num_threads=1
* ERRP - ERRN around the common mode
dc VEP -0.2 0.2 0.005
let isrc_ma = -i(vsrc)*1000
meas dc i_balance_ma find isrc_ma at=0
meas dc err_cm_v find v(errn) at=0
meas dc i_max_ma max isrc_ma
let slope = deriv(isrc_ma)
meas dc slope_balance find slope at=0
let n_gm2 = -slope_balance
echo "i_balance_ma = $&i_balance_ma"
echo "i_max_ma = $&i_max_ma"
echo "n_gm2_ms = $&n_gm2"
echo "err_cm_v = $&err_cm_v"
.endc
.end
