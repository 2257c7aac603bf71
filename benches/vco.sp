saccade-tank vco bench: whole macro from enable with a 10% reference step
*-------------------------------------------------------------------------------
* vco.sp: whole-macro transient, start-up and reference step
*-------------------------------------------------------------------------------
.include $ROOT/cells/saccade_tank.spice
.include $ROOT/benches/coil.spice

* supplies
VDD   vdd   0     {vdd}
VBEN  vben  0     {vdd}

* macro, coil and loads
XDUT  tp tn vtune b0 b1 en ibias vref vctrl vdd 0  saccade_tank
XCOIL tp tn vdd                                     coil
CLP   tp    0     25f
CLN   tn    0     25f
CLVC  vctrl 0     0.5p

* pins through real source impedances
IIB   vben  ibias 20u
RIB   vben  ibias 1meg
VVR   vrefs 0     pwl(0 0.6 400n 0.6 401n 0.66)
RVR   vrefs vref  1k
VEN   ens   0     pwl(0 0 10n 0 11n {vdd})
REN   ens   en    1k
VB0   b0s   0     {vdd}
RB0   b0s   b0    1k
VB1   b1s   0     0
RB1   b1s   b1    1k
VVT   vts   0     0.9
RVT   vts   vtune 1k

* start-up kick
* ngspice starts the tank balanced, so a 10 uA, 1 ns pulse stands in for the noise
* that starts a real oscillator, 5 ns after EN once the tail conducts.
IKICK 0     tp    pulse(0 10u 15n 0 0 1n 1)

.tran 5p 700n 0 5p
.control
set num_threads=1
save v(tp) v(tn) v(en) i(vdd)
run
write vco.raw v(tp) v(tn) v(en) i(vdd)
.endc
.end
