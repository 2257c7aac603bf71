*-------------------------------------------------------------------------------
* bias.spice: bias master, enable gating and VCTRL preset
*-------------------------------------------------------------------------------
.subckt bias IBIAS EN NBIAS VCTRL VDD VSS

* enable inverter
XIP  ENB  EN    VDD  VDD sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ static level, minimum size
XIN  ENB  EN    VSS  VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ static level, minimum size

* master mirror, on while enabled
XSM  IBIAS EN   NBIAS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ LVT and wide, so it passes 20 uA with NBIAS at 0.8 V and VDD at 1.62 V
XMM  NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4    l=1    ad=1.16  as=1.16  pd=8.58  ps=8.58   $ 20 uA, 5 uA per um at L = 1
XPD  NBIAS ENB  VSS  VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ holds NBIAS low while disabled

* tail replica, on while disabled
* The preset, about 0.75 mA, is well under the running tail current. The Gm2
* path ramps in the rest at start-up, so the tank does not start at full current
* and overshoot.
XSR  IBIAS ENB  VREPL VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as XSM
XMR  VREPL VREPL VSS VSS sky130_fd_pr__nfet_01v8 w=3.2  l=0.5  ad=0.93  as=0.93  pd=7.18  ps=7.18   $ tail width over 37.5, about 0.75 mA

* preset switch
XTN  VCTRL ENB  VREPL VSS sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ transmission gate, NMOS side
XTP  VCTRL EN   VREPL VDD sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ transmission gate, PMOS side

.ends bias
