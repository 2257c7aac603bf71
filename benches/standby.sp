saccade-tank standby bench: supply current with EN held low
*-------------------------------------------------------------------------------
* standby.sp: whole macro disabled, supply and pin currents
*-------------------------------------------------------------------------------
.include $ROOT/cells/saccade_tank.spice

* supply
VDD   vdd   0     {vdd}

* macro and hookup
XDUT  tp tn vtpin b0 b1 en ibias vref vctrl vdd 0  saccade_tank
.include $ROOT/benches/hookup.spice

* pin stimulus
VVR   vrefs 0     0.6
VB0   b0s   0     {vdd}
VB1   b1s   0     0
VVT   vtune 0     0.9

.tran 1n 300n 0 1n
.control
set num_threads=1

* EN held low
* The hookup's enable source is altered to stay at 0 V, so EN is held low
* through the same 1 kohm as in the other benches.
alter @ven[pwl] = [ 0 0 10n 0 11n 0 ]

save i(vdd) i(vben) i(vvr) v(en) v(ibias) v(xdut.xcore.xcaps_b0n) v(xdut.xcore.xcaps_b1n)
run

* currents over the last 100 ns
meas tran idd_mean   avg i(vdd)                    from=200n to=300n
meas tran ibias_mean avg i(vben)                   from=200n to=300n
meas tran vref_mean  avg i(vvr)                    from=200n to=300n
meas tran ibias_pin  avg v(ibias)                  from=200n to=300n
meas tran bank0_mid  avg v(xdut.xcore.xcaps_b0n)   from=200n to=300n
meas tran bank1_mid  avg v(xdut.xcore.xcaps_b1n)   from=200n to=300n
meas tran en_max     max v(en)                     from=0    to=300n
let idd_off_ua   = -idd_mean * 1e6
let ibias_off_ua = -ibias_mean * 1e6
let vref_off_ua  = vref_mean * 1e6
echo "idd_off_ua = $&idd_off_ua"
echo "vref_off_ua = $&vref_off_ua"
echo "ibias_off_ua = $&ibias_off_ua"
echo "ibias_pin_v = $&ibias_pin"
echo "bank0_mid_v = $&bank0_mid"
echo "bank1_mid_v = $&bank1_mid"
echo "en_max_v = $&en_max"
.endc
.end
