saccade-tank vco bench with a 10% downward reference step
*-------------------------------------------------------------------------------
* vco_down.sp: vco bench with VREF stepped down by 10% at 400 ns
*-------------------------------------------------------------------------------
.include $ROOT/cells/saccade_tank.spice
.param ratio = 27.5

* supply
VDD   vdd   0     {vdd}

* macro and hookup
XDUT  tp tn vtpin b0 b1 en ibias vref vctrl vdd 0  saccade_tank ratio={ratio}
.include $ROOT/benches/hookup.spice

* pin stimulus
VVR   vrefs 0     pwl(0 0.66 400n 0.66 401n 0.6)
VB0   b0s   0     {vdd}
VB1   b1s   0     0
VVT   vtune 0     0.9

.tran 5p 700n 0 5p
.control
set num_threads=1
save v(tp) v(tn) v(en) i(vdd) @m.xdut.xgm2.xmo.msky130_fd_pr__nfet_01v8_lvt[id]
run
write vco.raw v(tp) v(tn) v(en) i(vdd) @m.xdut.xgm2.xmo.msky130_fd_pr__nfet_01v8_lvt[id]
.endc
.end
