*-------------------------------------------------------------------------------
* saccade_tank.spice: VCO macro top level with wire-load estimates
*-------------------------------------------------------------------------------
.subckt saccade_tank TP TN VTUNE B0 B1 EN IBIAS VREF VCTRL VDD VSS

* blocks
XCORE TP    TN    VCTRL SRC   EN    VSS                 core_pair
XCAPS TP    TN    VTUNE B0    B1    VDD   VSS           tank_caps
XDET  TP    TN    VREF  ERRP  ERRN  NBIAS VDD   VSS     env_det
XINT  ERRP  ERRN  VCTRL NBIAS VDD   VSS                 integrator
XGM2  ERRP  ERRN  SRC   NBIAS VDD   VSS                 gm2_cell
XBIAS IBIAS EN    NBIAS VCTRL VDD   VSS                 bias

* wire loads
* Estimates for the routed core, removed once a block is drawn and extracted.
CWTP  TP    VSS   20f     $ tank rail across pair, caps and followers
CWTN  TN    VSS   20f     $ matches CWTP
CWSRC SRC   VSS   30f     $ pair source to tail and Gm2 mirror
CWVC  VCTRL VSS   20f     $ OTA output to tail gate and preset
CWEP  ERRP  VSS   10f     $ error net to both input pairs
CWEN  ERRN  VSS   10f     $ matches CWEP
CWNB  NBIAS VSS   10f     $ bias line to four blocks

.ends saccade_tank
