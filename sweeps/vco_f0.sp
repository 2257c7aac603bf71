saccade-tank vco bench with the Gm2 path held off (F = 0)
*-------------------------------------------------------------------------------
* vco_f0.sp: vco bench with F = 0, for comparison
*-------------------------------------------------------------------------------
* The Gm2 cell keeps its standing current but both of its inputs sit on ERRN,
* so it adds no proportional action. Everything else is the vco bench.
.include $ROOT/build/sweeps/saccade_tank_f0.spice

* supply
VDD   vdd   0     {vdd}

* macro and hookup
XDUT  tp tn vtpin b0 b1 en ibias vref vctrl vdd 0  saccade_tank_f0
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
