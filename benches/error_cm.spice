*-------------------------------------------------------------------------------
* error_cm.spice: ERRP/ERRN common mode for block benches
*-------------------------------------------------------------------------------
* Block benches cannot see the corner name, so the common mode follows the supply
* as the offset bench finds it: 0.445 V at 1.62 V, 0.53 V at 1.8 V and 0.615 V at
* 1.98 V.
.param vcm = {0.53 + (vdd - 1.8) * 0.475}
