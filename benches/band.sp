saccade-tank band bench: ends of the tuning range at codes 00 and 11
*-------------------------------------------------------------------------------
* band.sp: codes 00 and 11 held at both ends of VTUNE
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
* Code 00 at 0.2 V and 1.6 V, then code 11 at 1.6 V and 0.2 V, so no bank bit
* turns off and kicks its switch nodes. A VTUNE change is held 200 ns, because
* the varactor gates settle through their 5 kohm resistors with a time constant
* of 30 to 50 ns.
VB0   b0s   0     pwl(0 0 470n 0 471n {vdd})
VB1   b1s   0     pwl(0 0 470n 0 471n {vdd})
VVT   vtune 0     pwl(0 0.2 250n 0.2 270n 1.6 600n 1.6 620n 0.2)

.tran 5p 820n 0 5p
.control
set num_threads=1
save v(tp) v(tn) v(vtune) v(b0) v(b1)
run
write band.raw v(tp) v(tn) v(vtune) v(b0) v(b1)
.endc
.end
