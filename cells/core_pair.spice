*-------------------------------------------------------------------------------
* core_pair.spice: cross-coupled NMOS pair, tail and enable switch
*-------------------------------------------------------------------------------
.subckt core_pair TP TN VCTRL SRC EN VSS

* pair
XM1  TP   TN    SRC  VSS sky130_fd_pr__nfet_01v8 w=60  l=0.15 ad=17.4 as=17.4 pd=120.6 ps=120.6  $ gm/Id 9 at 1.75 mA
XM2  TN   TP    SRC  VSS sky130_fd_pr__nfet_01v8 w=60  l=0.15 ad=17.4 as=17.4 pd=120.6 ps=120.6  $ matches XM1

* enable switch
XMEN SRC  EN    TAIL VSS sky130_fd_pr__nfet_01v8 w=60  l=0.15 ad=17.4 as=17.4 pd=120.6 ps=120.6  $ 15 ohm, 50 mV at 3.5 mA

* tail
XMT  TAIL VCTRL VSS  VSS sky130_fd_pr__nfet_01v8 w=120 l=0.5  ad=34.8 as=34.8 pd=240.6 ps=240.6  $ 3 mA at 0.3 V overdrive

.ends core_pair
