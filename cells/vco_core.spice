*-------------------------------------------------------------------------------
* vco_core.spice: drawn core of pair, tank capacitance and detector
*-------------------------------------------------------------------------------
.subckt vco_core TP TN VTUNE B0 B1 VCTRL SRC EN VREF ERRP ERRN NBIAS VDD VSS

XCORE TP    TN    VCTRL SRC   EN    VSS                 core_pair
XCAPS TP    TN    VTUNE B0    B1    VDD   VSS           tank_caps
XDET  TP    TN    VREF  ERRP  ERRN  NBIAS VDD   VSS     env_det

.ends vco_core
