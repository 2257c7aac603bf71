*-------------------------------------------------------------------------------
* coil.spice: off-core 2 nH centre-tapped coil, Q of 10
*-------------------------------------------------------------------------------
.subckt coil TP TN CT
LP   TP  CT  1n       $ half of the 2 nH differential inductance
LN   CT  TN  1n       $ half of the 2 nH differential inductance
RP   TP  TN  307      $ Q of 10 at 2.44 GHz, as a parallel loss
.ends coil
