saccade-tank tank_caps bench: C-V, loss and gate stress of the tank capacitance
*-------------------------------------------------------------------------------
* tank_caps_cv.sp: C-V, loss and gate stress of tank_caps
*-------------------------------------------------------------------------------
.csparam supply = {vdd}

* supplies
VSUP  supply 0     {vdd}
RSUP  supply vdd   1

* pins through real source impedances
VVT   vts    0     0.9
RVT   vts    vt    1k
VB0   b0s    0     0
RB0   b0s    b0    1k
VB1   b1s    0     0
RB1   b1s    b1    1k

* tank drive
* TP and TN come from ideal sources, as the tank holds them. The AC part gives
* the small-signal admittance, the sine the large-signal one.
VTP   tp     0     dc {vdd} ac 0.5     sin({vdd}  0.3 2.44g)
VTN   tn     0     dc {vdd} ac 0.5 180 sin({vdd} -0.3 2.44g)

* block
X1    tp tn vt b0 b1 vdd 0  tank_caps

* fixed MIM alone
* Copy of XF1 and XF2 of tank_caps, to be resized with them. The cell cannot serve,
* because its varactors and bank load TP and TN at every pin setting.
VFP   fp     0     dc 0 ac 0.5
VFN   fn     0     dc 0 ac 0.5 180
XF1   fp     fn    sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XF2   fn     fp    sky130_fd_pr__cap_mim_m3_1 w=16 l=16

.control
set num_threads=1

let frequency = 2.44e9
let omega     = 2*pi*frequency
let period    = 1/frequency
let inductor  = 2e-9
let cother    = 80e-15
let points    = 15

setplot const
let cap_small = vector(60)
let g_small   = vector(60)
let b_small   = vector(60)
let cap_large = vector(12)
let rp_large  = vector(12)
let cap_push  = vector(30)
let cap_fixed = 0
let gate_peak = 0

* small-signal sweep, every code
let code = 0
while code < 4
  alter vb0 dc = (code % 2)*supply
  alter vb1 dc = floor(code/2)*supply
  let step = 0
  while step < points
    alter vvt dc = 0.2 + 0.1*step
    ac lin 1 2.44e9 2.44e9
    let y = (i(vtn) - i(vtp))/2
    let index = code*points + step
    let const.g_small[index] = real(y)
    let const.b_small[index] = imag(y)
    let const.cap_small[index] = imag(y)/omega
    destroy
    let step = step + 1
  end
  let code = code + 1
end

* supply sensitivity, code 0
alter vb0 dc = 0
alter vb1 dc = 0
let side = 0
while side < 2
  let level = supply - 0.05 + 0.1*side
  alter vsup dc = level
  alter vtp dc = level
  alter vtn dc = level
  let step = 0
  while step < points
    alter vvt dc = 0.2 + 0.1*step
    ac lin 1 2.44e9 2.44e9
    let const.cap_push[side*points + step] = imag((i(vtn) - i(vtp))/2)/omega
    destroy
    let step = step + 1
  end
  let side = side + 1
end
alter vsup dc = supply
alter vtp dc = supply
alter vtn dc = supply

* fixed MIM
ac lin 1 2.44e9 2.44e9
let const.cap_fixed = imag((i(vfn) - i(vfp))/2)/omega
destroy

* large-signal C_eff, 0.3 V peak on each side
* The first four cycles are dropped. The gate bias settles over about 1 us,
* but its drift within the run stays within a few millivolts.
let code = 0
while code < 4
  alter vb0 dc = (code % 2)*supply
  alter vb1 dc = floor(code/2)*supply
  let point = 0
  foreach level 0.2 0.9 1.6
    alter vvt dc = $level
    tran 2p 8.2n 0 2p
    linearize
    let window = time ge 4*period
    let share = mean(window)
    let current = (i(vtn) - i(vtp))/2
    let in_quadrature = 2*mean(window*current*cos(omega*time))/share
    let in_phase = 2*mean(window*current*sin(omega*time))/share
    let const.cap_large[code*3 + point] = in_quadrature/(omega*0.6)
    let const.rp_large[code*3 + point] = 0.6/in_phase
    let stress = max(vecmax(abs(v(x1.gp) - v(vt))), vecmax(abs(v(x1.gn) - v(vt))))
    if stress > const.gate_peak
      let const.gate_peak = stress
    end
    destroy
    let point = point + 1
  end
  let code = code + 1
end

* figures
setplot const
let rp_min = vecmin(1/g_small)
echo "rp_min_ohm = $&rp_min"
let rp_large_min = vecmin(rp_large)
echo "rp_large_min_ohm = $&rp_large_min"
echo "vg_peak_v = $&gate_peak"
let fixed_ff = cap_fixed*1e15
echo "cfixed_ff = $&fixed_ff"

set at_low  = "_0p2_ff"
set at_mid  = "_0p9_ff"
set at_high = "_1p6_ff"
set in_ff   = "_ff"
set in_ghz  = "_ghz"
set in_mhz  = "_mhz"

let slope_min = 1e3
let code = 0
while code < 4
  set c = $&code
  let low = cap_small[code*points]*1e15
  let high = cap_small[code*points + points - 1]*1e15
  echo "cdiff_c$c$at_low = $&low"
  echo "cdiff_c$c$at_high = $&high"
  let step = 0
  while step < points - 1
    let slope = (cap_small[code*points + step + 1] - cap_small[code*points + step])/0.1*1e15
    if slope < slope_min
      let slope_min = slope
    end
    let step = step + 1
  end
  let c_low = cap_large[code*3]*1e15
  let c_mid = cap_large[code*3 + 1]*1e15
  let c_high = cap_large[code*3 + 2]*1e15
  let span = c_high - c_low
  echo "ceff_c$c$at_low = $&c_low"
  echo "ceff_c$c$at_mid = $&c_mid"
  echo "ceff_c$c$at_high = $&c_high"
  echo "span_c$c$in_ff = $&span"
  let f_high = 1e-9/(2*pi*sqrt(inductor*(cap_large[code*3] + cother)))
  let f_low = 1e-9/(2*pi*sqrt(inductor*(cap_large[code*3 + 2] + cother)))
  echo "fmax_c$c$in_ghz = $&f_high"
  echo "fmin_c$c$in_ghz = $&f_low"
  let margin = min(f_high - 2.4835, 2.400 - f_low)*1e3
  echo "cover_c$c$in_mhz = $&margin"
  let code = code + 1
end
echo "dcdv_min_ff_per_v = $&slope_min"

let step_b0 = mean(cap_large[3,5] - cap_large[0,2])*1e15
let step_b1 = mean(cap_large[6,8] - cap_large[0,2])*1e15
echo "step_b0_ff = $&step_b0"
echo "step_b1_ff = $&step_b1"

let q_b0 = vecmin((b_small[15,29] - b_small[0,14])/(g_small[15,29] - g_small[0,14]))
let q_b1 = vecmin((b_small[30,44] - b_small[0,14])/(g_small[30,44] - g_small[0,14]))
echo "q_step_b0 = $&q_b0"
echo "q_step_b1 = $&q_b1"

let push = vecmax(abs(cap_push[15,29] - cap_push[0,14]))/0.1*1e15
echo "dcdvdd_max_ff_per_v = $&push"
.endc

.end
