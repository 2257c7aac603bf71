saccade-tank pushing bench: frequency against a 50 mV supply step
*-------------------------------------------------------------------------------
* pushing.sp: supply step at typical, nominal code and VTUNE
*-------------------------------------------------------------------------------
.include $ROOT/cells/saccade_tank.spice
.include $ROOT/benches/coil.spice

* supplies
* The macro and the coil centre tap share the stepped supply, as on a board.
VDD   vdd   0     pwl(0 {vdd} 250n {vdd} 251n {vdd+0.05})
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
VVR   vrefs 0     0.6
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
IKICK 0     tp    pulse(0 10u 15n 0 0 1n 1)

.tran 5p 450n 0 5p
.control
set num_threads=1
save v(tp) v(tn) v(vdd)
run
write pushing.raw v(tp) v(tn) v(vdd)
.endc
.end
