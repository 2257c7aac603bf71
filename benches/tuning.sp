saccade-tank tuning bench: every bank code over the whole VTUNE range
*-------------------------------------------------------------------------------
* tuning.sp: bank codes in turn, VTUNE held, ramped and held
*-------------------------------------------------------------------------------
.include $ROOT/cells/saccade_tank.spice
.include $ROOT/benches/coil.spice

* supplies
VDD   vdd   0     {vdd}
VBEN  vben  0     {vdd}

* macro, coil and loads
XDUT  tp tn vtpin b0 b1 en ibias vref vctrl vdd 0  saccade_tank
XCOIL tp tn vdd                                     coil
CLP   tp    0     25f
CLN   tn    0     25f
CLVC  vctrl 0     0.5p

* pins through real source impedances
IIB   vben  ibias 20u
RIB   vben  ibias 1meg
VVR   vrefs 0     0.6
RVR   vrefs vref  1k
VEN   ens   0     pwl(0 0 10n 0 11n {vdd})
REN   ens   en    1k

* schedule
* Each code holds 150 ns for the loop to settle, ramps VTUNE over 200 ns and holds
* 150 ns at the far end. The ramp direction alternates, so a code change never
* moves VTUNE. The measurement reads VTUNE at its source, ahead of the 1 kohm,
* because the pin carries tank ripple.
VB0   b0s   0     pwl(0 0  600n 0  601n {vdd} 1100n {vdd} 1101n 0 1600n 0 1601n {vdd})
RB0   b0s   b0    1k
VB1   b1s   0     pwl(0 0 1100n 0 1101n {vdd})
RB1   b1s   b1    1k
VVT   vtune 0     pwl(0 0.2 250n 0.2 450n 1.6 750n 1.6 950n 0.2 1250n 0.2 1450n 1.6 1750n 1.6 1950n 0.2)
RVT   vtune vtpin 1k

* start-up kick
IKICK 0     tp    pulse(0 10u 15n 0 0 1n 1)

.tran 5p 2100n 0 5p
.control
set num_threads=1
save v(tp) v(tn) v(vtune) v(vtpin) v(b0) v(b1) v(xdut.xcaps.gp) v(xdut.xcaps.gn)
run

* varactor oxide stress
let stress_p = abs(v(vtpin) - v(xdut.xcaps.gp))
let stress_n = abs(v(vtpin) - v(xdut.xcaps.gn))
meas tran stress_p_max max stress_p
meas tran stress_n_max max stress_n
let vg_peak_v = max(stress_p_max, stress_n_max)
echo "vg_peak_v = $&vg_peak_v"

write tuning.raw v(tp) v(tn) v(vtune) v(b0) v(b1)
.endc
.end
