*-------------------------------------------------------------------------------
* env_det.spice: peak envelope detector, replica and error network
*-------------------------------------------------------------------------------
.subckt env_det TP TN VREF ERRP ERRN NBIAS VDD VSS

* peak followers
XFP  VDD  TP    VENV VSS sky130_fd_pr__nfet_01v8 w=20  l=0.5  ad=5.8  as=5.8  pd=40.58 ps=40.58  $ 10 um2 for matching
XFN  VDD  TN    VENV VSS sky130_fd_pr__nfet_01v8 w=20  l=0.5  ad=5.8  as=5.8  pd=40.58 ps=40.58  $ matches XFP
XBE  VENV NBIAS VSS  VSS sky130_fd_pr__nfet_01v8 w=2   l=1    ad=0.58 as=0.58 pd=4.58  ps=4.58   $ 10 uA beside the divider
XCH  VENV VSS   sky130_fd_pr__cap_mim_m3_1 w=22 l=22                                               $ 1 pF, releases 0.5 V in 15 ns

* replica at the tank common mode
* Each follower conducts a short pulse at the peak, several times its mean
* current, while the replica conducts DC. The replica therefore runs at about
* 5 times the followers' current, near their peak current, so the difference
* of their gate-source voltages does not move with temperature. Its load is a
* sink and a resistor in the same proportion as the followers' sink and error
* network, so the ratio holds at the resistor corners too.
XCMP TP   CM    VSS      sky130_fd_pr__res_high_po w=0.69 l=98.7                                  $ 47 kohm, light load on the tank
XCMN TN   CM    VSS      sky130_fd_pr__res_high_po w=0.69 l=98.7                                  $ matches XCMP
XCCM CM   VSS   sky130_fd_pr__cap_mim_m3_1 w=15 l=15                                               $ 0.45 pF, filters the 2f common mode
XRP  VDD  CM    VREP VSS sky130_fd_pr__nfet_01v8 w=20  l=0.5  ad=5.8  as=5.8  pd=40.58 ps=40.58  $ one replica per follower
XRN  VDD  CM    VREP VSS sky130_fd_pr__nfet_01v8 w=20  l=0.5  ad=5.8  as=5.8  pd=40.58 ps=40.58  $ matches XRP
XBR  VREP NBIAS VSS  VSS sky130_fd_pr__nfet_01v8 w=10  l=1    ad=2.9  as=2.9  pd=20.58 ps=20.58  $ 5 x XBE
XRD  VREP DFOOT VSS      sky130_fd_pr__res_high_po w=2.85 l=94.3                                  $ 10.9 kohm, the network's share
XSD  DFOOT NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=20  l=0.15 ad=5.8  as=5.8  pd=40.58 ps=40.58  $ matches XSW
XCR  VREP VSS   sky130_fd_pr__cap_mim_m3_1 w=22 l=22                                               $ matches XCH

* error network, a = 0.45
* The resistors set most of the amplitude mismatch, so they are 2.85 um wide.
XR1P VENV ERRP  VSS      sky130_fd_pr__res_high_po w=2.85 l=191.9                                 $ 22 kohm, wide for matching
XR2P ERRP FOOT  VSS      sky130_fd_pr__res_high_po w=2.85 l=156.8                                 $ 18 kohm, ERRP near 0.45 V at ss
XR1N VREP ERRN  VSS      sky130_fd_pr__res_high_po w=2.85 l=191.9                                 $ matches XR1P
XR3N VREF ERRN  VSS      sky130_fd_pr__res_high_po w=0.69 l=110                                   $ 52 kohm plus 1 kohm of source
XR2N ERRN FOOT  VSS      sky130_fd_pr__res_high_po w=2.85 l=236.6                                 $ 27.1 kohm, Thevenin equals ERRP
XSW  FOOT NBIAS VSS  VSS sky130_fd_pr__nfet_01v8 w=20  l=0.15 ad=5.8  as=5.8  pd=40.58 ps=40.58  $ opens the divider while disabled
XCF  ERRN VSS   sky130_fd_pr__cap_mim_m3_1 w=11.5 l=11.5                                           $ VREF filter, detector and tank poles

.ends env_det
