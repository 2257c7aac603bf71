* Four fingers of a MOS capacitor (drain on source), with their areas, beside
* a two-finger transistor, in the form that signoff extract writes.
.subckt cell A G T VDD
X0 T G T VDD sky130_fd_pr__pfet_01v8 ad=0.5 pd=3.4 as=0 ps=0 w=3 l=0.15
X1 T G T VDD sky130_fd_pr__pfet_01v8 ad=0.5 pd=3.4 as=0.5 ps=3.4 w=3 l=0.15
X2 T G T VDD sky130_fd_pr__pfet_01v8 ad=0.5 pd=3.4 as=0.5 ps=3.4 w=3 l=0.15
X3 T G T VDD sky130_fd_pr__pfet_01v8 ad=0.5 pd=3.4 as=1 ps=6.8 w=3 l=0.15
X4 A G T VDD sky130_fd_pr__pfet_01v8 ad=1 pd=4 as=1 ps=4 w=2 l=0.15
X5 A G T VDD sky130_fd_pr__pfet_01v8 ad=1 pd=4 as=1 ps=4 w=2 l=0.15
.ends cell
