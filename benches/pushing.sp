saccade-tank pushing bench: frequency against a 50 mV supply step
*-------------------------------------------------------------------------------
* pushing.sp: supply step at typical, nominal code and VTUNE
*-------------------------------------------------------------------------------
.include $ROOT/cells/saccade_tank.spice

* supply
* The macro and the coil centre tap share the stepped supply, as on a board.
VDD   vdd   0     pwl(0 {vdd} 250n {vdd} 251n {vdd+0.05})

* macro and hookup
XDUT  tp tn vtpin b0 b1 en ibias vref vctrl vdd 0  saccade_tank
.include $ROOT/benches/hookup.spice

* pin stimulus
VVR   vrefs 0     0.6
VB0   b0s   0     {vdd}
VB1   b1s   0     0
VVT   vtune 0     0.9

.tran 5p 450n 0 5p
.control
set num_threads=1
save v(tp) v(tn) v(vdd)
run
write pushing.raw v(tp) v(tn) v(vdd)
.endc
.end
