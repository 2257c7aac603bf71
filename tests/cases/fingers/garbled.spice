* A device line whose width is not a number.
.subckt cell A B G VSS
X0 A G B VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=3 ps=12 w=five l=0.15
.ends cell
