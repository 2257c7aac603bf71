* Three fingers of one device (one with drain and source swapped), one lone
* device, a resistor and a capacitor, in the form that signoff extract writes.
.subckt cell A B G VSS
Cw0 A VSS 1e-15
X0 A G B VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=3 ps=12 w=5 l=0.15
X1 B G A VSS sky130_fd_pr__nfet_01v8 ad=0 pd=0 as=2 ps=8 w=5 l=0.15
X2 A G B VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=0 ps=0 w=5 l=0.15
X3 A G B VSS sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.5 ps=3 w=2 l=0.15
X4 A B VSS sky130_fd_pr__res_high_po_0p69 l=10
.ends cell
