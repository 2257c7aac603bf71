saccade-tank model bench: envelope model through the reference step
*-------------------------------------------------------------------------------
* loop.sp: fitted loss-control loop model, same stimulus as the vco bench
*-------------------------------------------------------------------------------
.model loop loss_loop @MODEL@

N1    vref amplitude envelope error integral vctrl tail gm2  loop
VVR   vref  0     @VREF_PWL@

* The model starts at its operating point. Without a nodeset the operating
* point can also settle at zero amplitude, which is an equilibrium too.
.nodeset @NODESET@

.control
set num_threads=1
pre_osdi @OSDI@
tran 50p @STOP@ 0 50p
write loop.raw v(vref) v(amplitude) v(envelope) v(error) v(integral) v(vctrl) v(tail) v(gm2)
.endc
.end
