saccade-tank model smoke run: default parameters through the reference step
*-------------------------------------------------------------------------------
* step.sp: envelope model at its default parameters, run by make model
*-------------------------------------------------------------------------------
.model loop loss_loop

N1    vref amplitude envelope error integral vctrl tail gm2  loop
VVR   vref  0     pwl(0 0.6 400n 0.6 401n 0.66)

* operating point of the default parameters at zero error
.nodeset v(amplitude)=0.6 v(envelope)=1.15 v(integral)=0.8988 v(vctrl)=0.8988
+ v(tail)=2.288m v(gm2)=1.2m

.control
set num_threads=1
pre_osdi build/model/loss_loop.osdi
tran 50p 700n 0 50p
meas tran a_before avg v(amplitude) from=380n to=395n
meas tran a_after  avg v(amplitude) from=690n to=700n
let step_v = a_after - a_before
echo "step_v = $&step_v"
.endc
.end
