*-------------------------------------------------------------------------------
* tank_caps.spice: varactors, coarse bank and fixed MIM of the tank
*-------------------------------------------------------------------------------
.subckt tank_caps TP TN VTUNE B0 B1 VDD VSS

* varactors
* The n-wells go to VDD. Tied to VTUNE, the devices become plain MOS capacitors
* whose C-V falls by 15 fF from 0.2 to 0.5 V at ss, so the tuning would reverse.
XCP   TP    gp    sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=5                                              $ 9.1 pF, 4x the varactor maximum
XCN   TN    gn    sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=5                                              $ matches XCP
XRP   gp    VSS   VSS   sky130_fd_pr__res_high_po w=0.69 l=9.5                                          $ 5 kohm, 45 ns so the gates follow VTUNE ramps
XRN   gn    VSS   VSS   sky130_fd_pr__res_high_po w=0.69 l=9.5                                          $ matches XRP
XVP   VTUNE gp    VTUNE VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 m=560 ad=0.87 as=0.87 pd=6.58  ps=6.58   $ minimum L for channel Q, 470 fF span at ff
XVN   VTUNE gn    VTUNE VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 m=560 ad=0.87 as=0.87 pd=6.58  ps=6.58   $ matches XVP

* fixed capacitance
* Two anti-parallel halves, so that the plate parasitics load TP and TN alike.
XF1   TP    TN    sky130_fd_pr__cap_mim_m3_1 w=16   l=16                                                $ 522 fF, centres the band with the macro loads
XF2   TN    TP    sky130_fd_pr__cap_mim_m3_1 w=16   l=16                                                $ matches XF1

* bank bit 0
XB0P  TP    s0p   sky130_fd_pr__cap_mim_m3_1 w=13.2 l=13.2                                              $ 125 fF step at tt
XB0N  TN    s0n   sky130_fd_pr__cap_mim_m3_1 w=13.2 l=13.2                                              $ matches XB0P
XS0   s0p   B0    s0n   VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=32 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ branch Q 75 at ss
XR0P  s0p   VSS   VSS   sky130_fd_pr__res_high_po w=0.35 l=100                                          $ 100 kohm off-state bias
XR0N  s0n   VSS   VSS   sky130_fd_pr__res_high_po w=0.35 l=100                                          $ matches XR0P

* bank bit 1
* Two copies of the bit 0 branch hold the 2:1 ratio over corners.
XB1AP TP    s1ap  sky130_fd_pr__cap_mim_m3_1 w=13.2 l=13.2                                              $ as bit 0
XB1AN TN    s1an  sky130_fd_pr__cap_mim_m3_1 w=13.2 l=13.2                                              $ as bit 0
XS1A  s1ap  B1    s1an  VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=32 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ as bit 0
XR1AP s1ap  VSS   VSS   sky130_fd_pr__res_high_po w=0.35 l=100                                          $ as bit 0
XR1AN s1an  VSS   VSS   sky130_fd_pr__res_high_po w=0.35 l=100                                          $ as bit 0
XB1BP TP    s1bp  sky130_fd_pr__cap_mim_m3_1 w=13.2 l=13.2                                              $ as bit 0
XB1BN TN    s1bn  sky130_fd_pr__cap_mim_m3_1 w=13.2 l=13.2                                              $ as bit 0
XS1B  s1bp  B1    s1bn  VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=32 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ as bit 0
XR1BP s1bp  VSS   VSS   sky130_fd_pr__res_high_po w=0.35 l=100                                          $ as bit 0
XR1BN s1bn  VSS   VSS   sky130_fd_pr__res_high_po w=0.35 l=100                                          $ as bit 0

.ends tank_caps
