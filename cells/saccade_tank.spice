*-------------------------------------------------------------------------------
* saccade_tank.spice: VCO macro top level with wire-load estimates
*-------------------------------------------------------------------------------
.subckt saccade_tank TP TN VTUNE B0 B1 EN IBIAS VREF VCTRL VDD VSS ratio=27.5

* blocks
XCORE TP    TN    VTUNE B0    B1    VCTRL SRC   EN    VREF  ERRP  ERRN  NBIAS VDD VSS  vco_core
XINT  ERRP  ERRN  VCTRL NBIAS VDD   VSS  integrator
XGM2  ERRP  ERRN  SRC   NBIAS VDD   VSS  gm2_cell ratio={ratio}
XBIAS IBIAS EN    NBIAS VCTRL VDD   VSS  bias

* wire loads
* Estimates for the routes between the drawn core and the schematic blocks. The
* core's own wiring comes from its extracted netlist.
CWSRC SRC   VSS   30f     $ core to Gm2 mirror
CWVC  VCTRL VSS   20f     $ OTA output to tail gate and preset
CWEP  ERRP  VSS   10f     $ error net to both input pairs
CWEN  ERRN  VSS   10f     $ matches CWEP
CWNB  NBIAS VSS   10f     $ bias line to four blocks

.ends saccade_tank
