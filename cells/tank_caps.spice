*-------------------------------------------------------------------------------
* tank_caps.spice: varactors, coarse bank and fixed MIM of the tank
*-------------------------------------------------------------------------------
.subckt tank_caps TP TN VTUNE B0 B1 VDD VSS

* varactors
* The n-wells go to VDD. Tied to VTUNE, the devices become plain MOS capacitors
* whose C-V falls by 15 fF from 0.2 to 0.5 V at ss, so the tuning would reverse.
* The coupling capacitors pass about three quarters of the tank swing to the
* gates, which keeps the start-up overshoot at VTUNE 1.6 V inside the oxide limit
* at some cost in span.
XCP   TP    gp    sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=3                                              $ 5.5 pF, 3x the varactor maximum
XCN   TN    gn    sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=3                                              $ matches XCP
XRP   gp    VSS   VSS   sky130_fd_pr__res_high_po w=0.69 l=20.4                                         $ 10 kohm, light on the tank, about 70 ns with the gate
XRN   gn    VSS   VSS   sky130_fd_pr__res_high_po w=0.69 l=20.4                                         $ matches XRP
XVP   VTUNE gp    VTUNE VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 m=420 ad=0.87 as=0.87 pd=6.58  ps=6.58   $ 300 fF span per code or more
XVN   VTUNE gn    VTUNE VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 m=420 ad=0.87 as=0.87 pd=6.58  ps=6.58   $ matches XVP

* fixed capacitance
* Most of the fixed MIM goes from each side to VSS rather than across the tank.
* Its common-mode capacitance puts the common-mode resonance with the coil's
* 0.5 nH near 3 GHz, between f0 and 2f, so the 2f common mode that the peak
* followers read stays small. The pair across TP and TN is drawn anti-parallel.
XF1   TP    TN    sky130_fd_pr__cap_mim_m3_1 w=7.9  l=7.9                                               $ centres the extracted band at tt
XF2   TN    TP    sky130_fd_pr__cap_mim_m3_1 w=7.9  l=7.9                                               $ matches XF1
XFP   TP    VSS   sky130_fd_pr__cap_mim_m3_1 w=25.2 l=25.2                                              $ 1.3 pF common-mode shunt
XFN   TN    VSS   sky130_fd_pr__cap_mim_m3_1 w=25.2 l=25.2                                              $ matches XFP

* bank bit 0
* An off switch has its nodes held at half of VDD, so under the coupled swing
* its junctions stay reverse-biased and no terminal strays more than about
* 1.3 V from its grounded gate. An on switch has them pulled to VSS.
XB0P  TP    s0p   sky130_fd_pr__cap_mim_m3_1 w=13.2 l=13.2                                              $ 125 fF step at tt
XB0N  TN    s0n   sky130_fd_pr__cap_mim_m3_1 w=13.2 l=13.2                                              $ matches XB0P
XS0   s0p   B0    s0n   VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=32 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ branch Q 75 at ss
XR0P  s0p   b0n   VSS   sky130_fd_pr__res_high_po w=0.35 l=100                                          $ 100 kohm, light on the tank
XR0N  s0n   b0n   VSS   sky130_fd_pr__res_high_po w=0.35 l=100                                          $ matches XR0P
XU0   b0n   VDD   VSS   sky130_fd_pr__res_high_po w=0.35 l=100                                          $ halves VDD while off
XD0   b0n   VSS   VSS   sky130_fd_pr__res_high_po w=0.35 l=100
XI0N  b0n   B0    VSS   VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58     $ static level, minimum size

* bank bit 1
* Two copies of the bit 0 branch hold the 2:1 ratio over corners.
XB1AP TP    s1ap  sky130_fd_pr__cap_mim_m3_1 w=13.2 l=13.2
XB1AN TN    s1an  sky130_fd_pr__cap_mim_m3_1 w=13.2 l=13.2
XS1A  s1ap  B1    s1an  VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=32 ad=1.45 as=1.45 pd=10.58 ps=10.58
XR1AP s1ap  b1n   VSS   sky130_fd_pr__res_high_po w=0.35 l=100
XR1AN s1an  b1n   VSS   sky130_fd_pr__res_high_po w=0.35 l=100
XB1BP TP    s1bp  sky130_fd_pr__cap_mim_m3_1 w=13.2 l=13.2
XB1BN TN    s1bn  sky130_fd_pr__cap_mim_m3_1 w=13.2 l=13.2
XS1B  s1bp  B1    s1bn  VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=32 ad=1.45 as=1.45 pd=10.58 ps=10.58
XR1BP s1bp  b1n   VSS   sky130_fd_pr__res_high_po w=0.35 l=100
XR1BN s1bn  b1n   VSS   sky130_fd_pr__res_high_po w=0.35 l=100
XU1   b1n   VDD   VSS   sky130_fd_pr__res_high_po w=0.35 l=100
XD1   b1n   VSS   VSS   sky130_fd_pr__res_high_po w=0.35 l=100
XI1N  b1n   B1    VSS   VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58

.ends tank_caps
