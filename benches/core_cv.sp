saccade-tank core bench: differential capacitance of the drawn core
*-------------------------------------------------------------------------------
* core_cv.sp: small-signal capacitance across TP and TN of vco_core
*-------------------------------------------------------------------------------
* TP and TN come from ideal sources at VDD, as the coil holds them, with the
* pair biased by diode masters in place of the bias block.

* supplies and bias
VDD   vdd    0      {vdd}
VEN   en     0      {vdd}
IBN   vdd    nbias  20u
XMN   nbias  nbias  0  0  sky130_fd_pr__nfet_01v8 w=4   l=1   ad=1.16  as=1.16  pd=8.58 ps=8.58
IBT   vdd    vctrl  20u
XMR   vctrl  vctrl  0  0  sky130_fd_pr__nfet_01v8 w=1.6 l=0.5 ad=0.464 as=0.464 pd=3.78 ps=3.78

* pins through real source impedances
VREF  vrs    0      0.6
RREF  vrs    vref   1k
VVT   vts    0      0.2
RVT   vts    vt     1k
VB0   b0s    0      0
RB0   b0s    b0     1k
VB1   b1s    0      0
RB1   b1s    b1     1k

* tank drive
VTP   tp     0      dc {vdd} ac 0.5
VTN   tn     0      dc {vdd} ac 0.5 180

* core
X1    tp tn vt b0 b1 vctrl src en vref errp errn nbias vdd 0 vco_core

.control
set num_threads=1
let omega = 2*pi*2.44e9

setplot const
let cdiff = vector(2)

let step = 0
foreach level 0.2 1.6
  alter vvt dc = $level
  ac lin 1 2.44e9 2.44e9
  let const.cdiff[step] = imag((i(vtn) - i(vtp))/2)/omega
  destroy
  let step = step + 1
end

setplot const
let low = cdiff[0]*1e15
let high = cdiff[1]*1e15
let span = high - low
echo "cdiff_0p2_ff = $&low"
echo "cdiff_1p6_ff = $&high"
echo "span_ff = $&span"
.endc

.end
