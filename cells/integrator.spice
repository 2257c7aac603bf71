* -----------------------------------------------------------------------------
* integrator.spice: two-stage Miller OTA integrating ERRP-ERRN onto VCTRL
* -----------------------------------------------------------------------------
.subckt integrator ERRP ERRN VCTRL NBIAS VDD VSS

* -----------------------------------------------------------------------------
* Bias
* -----------------------------------------------------------------------------
XMNB  PB    NBIAS VSS  VSS  sky130_fd_pr__nfet_01v8     w=2    l=1    ad=0.58  as=0.58  pd=4.58   ps=4.58   $ 10 uA from NBIAS
XMPB  PB    PB    VDD  VDD  sky130_fd_pr__pfet_01v8     w=4    l=0.5  ad=1.16  as=1.16  pd=8.58   ps=8.58   $ PMOS reference
XRL   PB    PL    VSS       sky130_fd_pr__res_high_po   w=0.35 l=50                                        $ isolates PB from load kick

* -----------------------------------------------------------------------------
* Input stage
* -----------------------------------------------------------------------------
XMT   S     PB    VDD  VDD  sky130_fd_pr__pfet_01v8     w=32   l=0.5  ad=9.28  as=9.28  pd=64.58  ps=64.58  $ 64 uA tail, Gm1 for twice the old rate
XM1   D     ERRP  S    VDD  sky130_fd_pr__pfet_01v8_lvt w=224  l=1.4  ad=64.96 as=64.96 pd=448.58 ps=448.58 $ 314 um2, offset against margin
XM2   X     ERRN  S    VDD  sky130_fd_pr__pfet_01v8_lvt w=224  l=1.4  ad=64.96 as=64.96 pd=448.58 ps=448.58 $ matches XM1
XMC3  D     D     F3   VSS  sky130_fd_pr__nfet_01v8_lvt w=32   l=1    ad=9.28  as=9.28  pd=64.58  ps=64.58  $ self-biased cascode, 32 um2
XMC4  X     D     F    VSS  sky130_fd_pr__nfet_01v8_lvt w=32   l=1    ad=9.28  as=9.28  pd=64.58  ps=64.58  $ current buffer, gm pushes the complex poles out
XM3   F3    D     VSS  VSS  sky130_fd_pr__nfet_01v8     w=8    l=2    ad=2.32  as=2.32  pd=16.58  ps=16.58  $ low gm/Id, mirror pole above 100 MHz
XM4   F     D     VSS  VSS  sky130_fd_pr__nfet_01v8     w=8    l=2    ad=2.32  as=2.32  pd=16.58  ps=16.58  $ matches XM3

* -----------------------------------------------------------------------------
* Output stage and integrating capacitor
* -----------------------------------------------------------------------------
XM6   VCTRL X     S6   VSS  sky130_fd_pr__nfet_01v8     w=40   l=1    ad=11.6  as=11.6  pd=80.58  ps=80.58  $ gate level matches D
XS6   S6    END   VSS  VSS  sky130_fd_pr__nfet_01v8     w=20   l=0.15 ad=5.8   as=5.8   pd=40.58  ps=40.58  $ under 10 mV drop
XML   VCTRL PL    SL   VDD  sky130_fd_pr__pfet_01v8     w=80   l=0.5  ad=23.2  as=23.2  pd=160.58 ps=160.58 $ 136 uA load
XSL   SL    ENDB  VDD  VDD  sky130_fd_pr__pfet_01v8     w=40   l=0.15 ad=11.6  as=11.6  pd=80.58  ps=80.58  $ 15 mV drop
XCI   FZ    VCTRL           sky130_fd_pr__cap_mim_m3_1  w=26.5 l=26.5                                      $ C_int 1.42 pF
XRZ   F     FZ    VSS       sky130_fd_pr__res_high_po   w=0.35 l=1                                         $ 2 kohm lead zero

* -----------------------------------------------------------------------------
* Enable detect and start-up delay
* -----------------------------------------------------------------------------
XMEP  ENB   NBIAS VDD  VDD  sky130_fd_pr__pfet_01v8     w=0.42 l=4    ad=0.12  as=0.12  pd=1.42   ps=1.42   $ weak pull-up
XMEN  ENB   NBIAS VSS  VSS  sky130_fd_pr__nfet_01v8     w=1    l=1    ad=0.29  as=0.29  pd=2.58   ps=2.58   $ 5 uA pull-down
XMIP  ENI   ENB   VDD  VDD  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58   ps=2.58
XMIN  ENI   ENB   VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42   ps=1.42
XRD   ENI   ENR   VSS       sky130_fd_pr__res_high_po   w=0.35 l=101                                       $ 100 kohm
XCD   VSS   ENR   VSS  VSS  sky130_fd_pr__nfet_01v8     w=24   l=8    ad=6.96  as=6.96  pd=48.58  ps=48.58  $ 1.5 pF, about 100 ns delay
XMAP  ENA   ENR   VDD  VDD  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58   ps=2.58
XMAN  ENA   ENR   VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42   ps=1.42
XMBP  END   ENA   VDD  VDD  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58   ps=2.58
XMBN  END   ENA   VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42   ps=1.42
XMCP  ENDB  END   VDD  VDD  sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58   ps=4.58
XMCN  ENDB  END   VSS  VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58   ps=2.58

* -----------------------------------------------------------------------------
* Off-state and start-up switches
* -----------------------------------------------------------------------------
* Until the output stage is switched in, X is held at the gate voltage of a
* replica of the stage, at which M6 sinks exactly the load current. X is let go
* a few ns after the stage's source switches close, so their edges do not kick
* X and the stage joins without stepping VCTRL.
XKPB  PB    ENI   VDD  VDD  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42   ps=1.42
XKD   D     ENB   VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42   ps=1.42
XKF   F     ENB   VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42   ps=1.42
XKXD  X     ENK   XB   VSS  sky130_fd_pr__nfet_01v8     w=10   l=0.15 ad=2.9   as=2.9   pd=20.58  ps=20.58  $ holds X against the first stage
XRK   ENDB  ENK   VSS       sky130_fd_pr__res_high_po   w=0.35 l=101                                       $ 100 kohm
XCK   VSS   ENK   VSS  VSS  sky130_fd_pr__nfet_01v8     w=4    l=4    ad=1.16  as=1.16  pd=8.58   ps=8.58   $ release a few ns after END

* output stage replica
XM6R  XB    XB    S6R  VSS  sky130_fd_pr__nfet_01v8     w=40   l=1    ad=11.6  as=11.6  pd=80.58  ps=80.58  $ matches XM6
XS6R  S6R   ENK   VSS  VSS  sky130_fd_pr__nfet_01v8     w=20   l=0.15 ad=5.8   as=5.8   pd=40.58  ps=40.58  $ matches XS6, off once released
XMLR  XB    PL    SLR  VDD  sky130_fd_pr__pfet_01v8     w=80   l=0.5  ad=23.2  as=23.2  pd=160.58 ps=160.58 $ matches XML
XSLR  SLR   VSS   VDD  VDD  sky130_fd_pr__pfet_01v8     w=40   l=0.15 ad=11.6  as=11.6  pd=80.58  ps=80.58  $ matches XSL's drop

.ends integrator
