*-------------------------------------------------------------------------------
* gm2_cell.spice   Degenerated proportional path into the tail
*-------------------------------------------------------------------------------
.subckt gm2_cell ERRP ERRN SRC NBIAS VDD VSS

* bias
XMB0 PB   NBIAS VSS  VSS sky130_fd_pr__nfet_01v8     w=4    l=1    ad=1.16 as=1.16 pd=8.58   ps=8.58    $ 20 uA from NBIAS
XMP0 PB   PB    VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=8    l=1    ad=2.32 as=2.32 pd=16.58  ps=16.58   $ LVT for headroom at ss and 1.62 V

* split tail
XMT1 S1   PB    VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=24   l=1    ad=6.96 as=6.96 pd=48.58  ps=48.58   $ 60 uA, sets the start-up boost
XMT2 S2   PB    VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=24   l=1    ad=6.96 as=6.96 pd=48.58  ps=48.58   $ matches XMT1

* degenerated pair
XM1  D1   ERRP  S1   S1  sky130_fd_pr__pfet_01v8_lvt w=200  l=0.35 ad=58   as=58   pd=400.58 ps=400.58  $ weak inversion, gm/Id near 22
XM2  D2   ERRN  S2   S2  sky130_fd_pr__pfet_01v8_lvt w=200  l=0.35 ad=58   as=58   pd=400.58 ps=400.58  $ matches XM1
XRD  S1   S2    VSS      sky130_fd_pr__res_high_po   w=5.73 l=2.24                                         $ 200 ohm, gm R/2 near 0.15

* subtraction of the balanced current
XMA  D2   D2    VSS  VSS sky130_fd_pr__nfet_01v8     w=8    l=0.5  ad=2.32 as=2.32 pd=16.58  ps=16.58   $ takes i2
XMB  D1   D2    VSS  VSS sky130_fd_pr__nfet_01v8     w=8    l=0.5  ad=2.32 as=2.32 pd=16.58  ps=16.58   $ removes i2 from D1
XMD  D1   PB    VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=8    l=1    ad=2.32 as=2.32 pd=16.58  ps=16.58   $ 20 uA keeps the mirror live at balance

* mirror into the tail, gain 25
XMI  D1   D1    VSS  VSS sky130_fd_pr__nfet_01v8     w=8    l=0.5  ad=2.32 as=2.32 pd=16.58  ps=16.58   $ mirror input
XMO  SRC  D1    VSS  VSS sky130_fd_pr__nfet_01v8     w=200  l=0.5  ad=58   as=58   pd=400.58 ps=400.58  $ N = 25, 0.5 mA at balance

.ends gm2_cell
