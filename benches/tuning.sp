saccade-tank tuning bench: every bank code over the whole VTUNE range
*-------------------------------------------------------------------------------
* tuning.sp: bank codes in turn, VTUNE held, ramped and held
*-------------------------------------------------------------------------------
.include $ROOT/cells/saccade_tank.spice

* supply
VDD   vdd   0     {vdd}

* macro and hookup
XDUT  tp tn vtpin b0 b1 en ibias vref vctrl vdd 0  saccade_tank
.include $ROOT/benches/hookup.spice

* pin stimulus
VVR   vrefs 0     0.6

* schedule
* Each code holds 150 ns for the loop to settle, ramps VTUNE over 200 ns and holds
* 150 ns at the far end. The ramp direction alternates, so a code change never
* moves VTUNE. The macro starts up at 1.6 V, because the start-up overshoot on
* top of the highest VTUNE puts the most voltage across the varactor oxide.
VB0   b0s   0     pwl(0 0  600n 0  601n {vdd} 1100n {vdd} 1101n 0 1600n 0 1601n {vdd})
VB1   b1s   0     pwl(0 0 1100n 0 1101n {vdd})
VVT   vtune 0     pwl(0 1.6 250n 1.6 450n 0.2 750n 0.2 950n 1.6 1250n 1.6 1450n 0.2 1750n 0.2 1950n 1.6)

.tran 5p 2100n 0 5p
.control
set num_threads=1
save v(tp) v(tn) v(vtune) v(vtpin) v(b0) v(b1) v(xdut.xcore.xcaps_gp) v(xdut.xcore.xcaps_gn)
run

* varactor oxide stress
let stress_p = abs(v(vtpin) - v(xdut.xcore.xcaps_gp))
let stress_n = abs(v(vtpin) - v(xdut.xcore.xcaps_gn))
meas tran stress_p_max max stress_p
meas tran stress_n_max max stress_n
let vg_peak_v = max(stress_p_max, stress_n_max)
echo "vg_peak_v = $&vg_peak_v"

write tuning.raw v(tp) v(tn) v(vtune) v(b0) v(b1)
.endc
.end
