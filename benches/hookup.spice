*-------------------------------------------------------------------------------
* hookup.spice: coil, loads and pin impedances of the macro
*-------------------------------------------------------------------------------
* The deck places the macro on tp tn vtpin b0 b1 en ibias vref vctrl vdd 0 and
* drives vdd, vrefs, b0s, b1s and vtune.
.include $ROOT/benches/coil.spice

* coil, tank straps and loads
XCOIL tpc   tnc   vdd   coil
.include $ROOT/benches/route.spice
CLP   tp    0     25f
CLN   tn    0     25f
CLVC  vctrl 0     0.5p

* pins through real source impedances
* IBIAS hangs from its own supply, which stays put when a deck steps VDD. VTUNE
* is named at its source, ahead of the 1 kohm, because the pin carries tank
* ripple.
VBEN  vben  0     {vdd}
IIB   vben  ibias 20u
RIB   vben  ibias 1meg
RVR   vrefs vref  1k
VEN   ens   0     pwl(0 0 10n 0 11n {vdd})
REN   ens   en    1k
RB0   b0s   b0    1k
RB1   b1s   b1    1k
RVT   vtune vtpin 1k

* start-up kick
* ngspice starts the tank balanced, so a 10 uA, 1 ns pulse stands in for the noise
* that starts a real oscillator, 5 ns after EN once the tail conducts.
IKICK 0     tp    pulse(0 10u 15n 0 0 1n 1)
