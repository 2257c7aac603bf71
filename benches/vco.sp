saccade-tank vco bench: whole macro from enable with a 10% reference step
*-------------------------------------------------------------------------------
* vco.sp: whole-macro transient, start-up and reference step
*-------------------------------------------------------------------------------
.include $ROOT/cells/saccade_tank.spice

* supply
VDD   vdd   0     {vdd}

* macro and hookup
XDUT  tp tn vtpin b0 b1 en ibias vref vctrl vdd 0  saccade_tank
.include $ROOT/benches/hookup.spice

* pin stimulus
VVR   vrefs 0     pwl(0 0.6 400n 0.6 401n 0.66)
VB0   b0s   0     {vdd}
VB1   b1s   0     0
VVT   vtune 0     0.9

.tran 5p 700n 0 5p
.control
set num_threads=1
save v(tp) v(tn) v(en) i(vdd)
run
write vco.raw v(tp) v(tn) v(en) i(vdd)
.endc
.end
