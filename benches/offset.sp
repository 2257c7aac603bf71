saccade-tank offset bench: detector, replica and integrator offset as amplitude error
*-------------------------------------------------------------------------------
* offset.sp: null amplitude of the error path and detector gain
*-------------------------------------------------------------------------------
* The drawn core runs with its pair held off, and ideal sources stand in for the
* tank on TP and TN. The DC pass closes the loop through a DC level on TP and
* TN and returns the integrator's input offset at the null. The transient pass
* reads ERRP - ERRN at two sine amplitudes, so the amplitude at which this
* sample nulls comes from its own runs, with no value carried between runs.

.param mode = 0
.param amp  = 0.6

*-------------------------------------------------------------------------------
* Supplies and pins
*-------------------------------------------------------------------------------
VDD   vdd   0     {vdd}
VBEN  vben  0     {vdd}
IIB   vben  ibias 20u
RIB   vben  ibias 1meg
VVR   vrefs 0     0.6
RVR   vrefs vref  1k
VEN   ens   0     {vdd}
REN   ens   en    1k
VB0   b0    0     {vdd}
VB1   b1    0     0
VVT   vtune 0     0.9

*-------------------------------------------------------------------------------
* Tank stand-in
*-------------------------------------------------------------------------------
* The detector is full-wave, so the DC level vx = 0.3 + 0.3 (VCTRL - 0.9) stays
* positive over the whole VCTRL range, which leaves one stable null.
BVX   vx    0     v = 0.3 + 0.3*(v(vctrl)-0.9)
BTP   tp    0     v = {vdd} + (1-mode)*0.5*v(vx) + mode*0.5*amp*sin(2*pi*2.44e9*time)
BTN   tn    0     v = {vdd} - (1-mode)*0.5*v(vx) - mode*0.5*amp*sin(2*pi*2.44e9*time)

*-------------------------------------------------------------------------------
* Blocks under test
*-------------------------------------------------------------------------------
* The pair's enable is held low, so the core's tail loads VCTRL with no current.
XCORE tp tn vtune b0 b1 vctrl src 0 vref errp errn nbias vdd 0  vco_core
XBIAS ibias en nbias vctrl vdd 0                                 bias
XINT  errp errn vctrl nbias vdd 0                                integrator
XGM2  errp errn src nbias vdd 0                                  gm2_cell
VSRC  src   0     0.9
CLVC  vctrl 0     0.5p

.control
set num_threads=1

* DC null
op
let null_mv = 1000*(v(errp) - v(errn))
let errp_cm_v = 0.5*(v(errp) + v(errn))
let gm2_tail_vsd_v = v(vdd) - v(xgm2.s1)
let ota_tail_vsd_v = v(vdd) - v(xint.s)
set null_value = "$&null_mv"
echo "null_mv = $&null_mv"
echo "errp_cm_v = $&errp_cm_v"
echo "gm2_tail_vsd_v = $&gm2_tail_vsd_v"
echo "ota_tail_vsd_v = $&ota_tail_vsd_v"

* error at two amplitudes
set low  = 0.57
set high = 0.63
alterparam mode = 1
alterparam amp = $low
reset
tran 5p 60n 0 5p
meas tran venv_low avg v(xcore.xdet_venv) from=40n to=60n
meas tran error_low avg v(errp) from=40n to=60n
meas tran errorn_low avg v(errn) from=40n to=60n
set venv_low_value = "$&venv_low"
let difference_low = 1000*(error_low - errorn_low)
set difference_low_value = "$&difference_low"
alterparam amp = $high
reset
tran 5p 60n 0 5p
meas tran venv_high avg v(xcore.xdet_venv) from=40n to=60n
meas tran error_high avg v(errp) from=40n to=60n
meas tran errorn_high avg v(errn) from=40n to=60n
let difference_high = 1000*(error_high - errorn_high)

* detector gain and null amplitude
let k = (venv_high - $venv_low_value)/($high - $low)
let slope = (difference_high - $difference_low_value)/($high - $low)
let amp_null_v = $low + ($null_value - $difference_low_value)/slope
let amp_err_db = 20*log10(amp_null_v/0.6)
echo "k_det = $&k"
echo "error_slope_mv_per_v = $&slope"
echo "amp_null_v = $&amp_null_v"
echo "amp_err_db = $&amp_err_db"
.endc
.end
