*-------------------------------------------------------------------------------
* error_cm.spice: ERRP/ERRN common mode for block benches
*-------------------------------------------------------------------------------
* Block benches cannot see the corner name, so the common mode is a straight line
* in the supply, fitted to the offset bench's figures at the three corners.
.param vcm = {0.53 + (vdd - 1.8) * 0.475}
