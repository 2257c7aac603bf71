*-------------------------------------------------------------------------------
* gm2_cell.spice: degenerated proportional path into the tail
*-------------------------------------------------------------------------------
.subckt gm2_cell ERRP ERRN SRC NBIAS VDD VSS ratio=27.5

* bias
XMB0 PB   NBIAS VSS  VSS sky130_fd_pr__nfet_01v8     w=4    l=1    ad=1.16 as=1.16 pd=8.58   ps=8.58    $ 20 uA from NBIAS
XMP0 PB   PB    VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=8    l=1    ad=2.32 as=2.32 pd=16.58  ps=16.58   $ LVT for headroom at ss and 1.62 V

* soft start
* The 20 uA reference pulls the tail gates down from near VDD through 15 kohm
* onto their own gate capacitance and XCS, so the cell's current ramps in between
* about 20 and 50 ns after enable and the amplitude rises no faster than the
* detector and the error network can follow.
XRS  PB   PS   VSS       sky130_fd_pr__res_high_po   w=0.35 l=16                                          $ 15 kohm
XCS  VDD  PS   VDD  VDD  sky130_fd_pr__pfet_01v8     w=5    l=10   ad=1.45 as=1.45 pd=10.58  ps=10.58   $ 0.45 pF gate capacitor

* split tail
XMT1 S1   PS    VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=48   l=1    ad=13.9 as=13.9 pd=96.58  ps=96.58   $ 120 uA, sets F and the start-up boost
XMT2 S2   PS    VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=48   l=1    ad=13.9 as=13.9 pd=96.58  ps=96.58   $ matches XMT1

* degenerated pair
XM1  D1   ERRP  S1   S1  sky130_fd_pr__pfet_01v8_lvt w=300  l=0.35 ad=87   as=87   pd=600.58 ps=600.58  $ weak inversion for gm/Id
XM2  D2   ERRN  S2   S2  sky130_fd_pr__pfet_01v8_lvt w=300  l=0.35 ad=87   as=87   pd=600.58 ps=600.58  $ matches XM1
XRD  S1   S2    VSS      sky130_fd_pr__res_high_po   w=5.73 l=2.24                                         $ 200 ohm, gm R/2 near 0.3

* subtraction of the balanced current
XMA  D2   D2    VSS  VSS sky130_fd_pr__nfet_01v8_lvt w=16   l=0.5  ad=4.64 as=4.64 pd=32.58  ps=32.58   $ LVT keeps the pair's drains low
XMB  D1   D2    VSS  VSS sky130_fd_pr__nfet_01v8_lvt w=16   l=0.5  ad=4.64 as=4.64 pd=32.58  ps=32.58   $ removes i2 from D1
XMD  D1   PB    VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=8    l=1    ad=2.32 as=2.32 pd=16.58  ps=16.58   $ 20 uA keeps the mirror live at balance

* mirror into the tail
* The mirror is short, so its gate capacitance is small and the proportional
* path responds ahead of the integrator. Its gain, ratio, sets F.
XMI  D1   D1    VSS  VSS sky130_fd_pr__nfet_01v8_lvt w=8    l=0.25 ad=2.32 as=2.32 pd=16.58  ps=16.58   $ mirror input
XMO  SRC  D1    VSS  VSS sky130_fd_pr__nfet_01v8_lvt w={8*ratio} l=0.25 ad={2.32*ratio} as={2.32*ratio} pd={16*ratio+0.58} ps={16*ratio+0.58} $ N = 27.5 for F near 1

.ends gm2_cell
