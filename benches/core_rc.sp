saccade-tank core bench: parallel resistance of the drawn core
*-------------------------------------------------------------------------------
* core_rc.sp: differential admittance across TP and TN of vco_core
*-------------------------------------------------------------------------------
* EN is held low so that the pair is off. Running, its negative resistance
* would cancel the loss that this bench measures. The bias masters of core_cv
* keep the detector loading the tank as it does in operation.

* supplies and bias
VDD   vdd    0      {vdd}
VEN   en     0      0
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

* cases
* Each case is marked in the same let that reads its ac plot. A failed ac
* leaves the const plot current, where y does not exist, so the case stays
* unmarked and no figure is printed.
setplot const
let supply = @vdd[dc]
let conductance = vector(4)*0
let capacitance = vector(4)*0
let marked = vector(4)*0

let step = 0
foreach code 0 1
  alter vb0 dc = supply*$code
  alter vb1 dc = supply*$code
  foreach level 0.2 1.6
    alter vvt dc = $level
    ac lin 1 2.44e9 2.44e9
    let y = (i(vtn) - i(vtp))/2
    let const.conductance[const.step] = real(y)
    let const.capacitance[const.step] = imag(y)/const.omega
    let const.marked[const.step] = 1 + 0*real(y)
    destroy all
    setplot const
    let step = step + 1
  end
end

* results
setplot const
if vecmin(marked) eq 0
  echo "core_rc: a case did not run, no figure"
else
  let rp = 1e-3/conductance
  let cf = capacitance*1e15
  let rp_00_0p2 = rp[0]
  let rp_00_1p6 = rp[1]
  let rp_11_0p2 = rp[2]
  let rp_11_1p6 = rp[3]
  let cf_00_0p2 = cf[0]
  let cf_00_1p6 = cf[1]
  let cf_11_0p2 = cf[2]
  let cf_11_1p6 = cf[3]
  let rp_min = vecmin(rp)
  echo "rp_00_0p2_kohm = $&rp_00_0p2"
  echo "rp_00_1p6_kohm = $&rp_00_1p6"
  echo "rp_11_0p2_kohm = $&rp_11_0p2"
  echo "rp_11_1p6_kohm = $&rp_11_1p6"
  echo "cdiff_00_0p2_ff = $&cf_00_0p2"
  echo "cdiff_00_1p6_ff = $&cf_00_1p6"
  echo "cdiff_11_0p2_ff = $&cf_11_0p2"
  echo "cdiff_11_1p6_ff = $&cf_11_1p6"
  echo "rp_min_kohm = $&rp_min"
end
.endc

.end
