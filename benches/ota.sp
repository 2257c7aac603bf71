integrator OTA phase margin in unity feedback
* -----------------------------------------------------------------------------
* ota.sp: phase margin of the integrator OTA in unity feedback
* -----------------------------------------------------------------------------

* -----------------------------------------------------------------------------
* Supply, bias and common mode
* -----------------------------------------------------------------------------
.param vset = 0.9

vdd     vdd    0      {vdd}
vsup    vdd    vddut  0
ibias   vdd    ib     20u
ribias  vdd    ib     1meg
ven     en     0      {vdd}
xbias   ib     en     nbias vctrl vdd 0 bias

ecm     cm     0      core_errn 0 1
rerrn   cm     errn   9.9k

* -----------------------------------------------------------------------------
* Device under test and load
* -----------------------------------------------------------------------------
xdut    errp   errn   vctrl nbias vddut 0 integrator

* The drawn core loads VCTRL with its tail gate. TP and TN sit at VDD without
* swing, so the pair's current flows into vsrc. The core's ERRN does not depend
* on the amplitude, and ERRP meets it at the setpoint, so ecm copies it to the
* OTA's inputs as their common mode.
vvt     vtune  0      0.9
vvr     vrefs  0      0.6
rvr     vrefs  vref   1k
xcore   vdd    vdd    vtune vdd 0 vctrl src en vref core_errp core_errn nbias vdd 0 vco_core
xgm2    errp   errn   src   nbias vdd 0 gm2_cell
vsrc    src    0      0.9
cload   vctrl  0      0.5p

* -----------------------------------------------------------------------------
* Feedback path, probes and level shift
* -----------------------------------------------------------------------------
* A series voltage probe and a shunt current probe (Middlebrook) open the
* loop for AC only, so the 9.9 kohm feedback, the error network's source
* resistance, keeps loading VCTRL.
vinj    vctrl  inj    dc 0 ac 1
iinj    0      inj    dc 0 ac 0
vsense  inj    fb     0
vshift  fb     fbs    {vset}
eshift  fbl    fbs    cm    0 1
rerrp   fbl    errp   9.9k

.control
set num_threads=1

* operating point
op
let vout  = v(vctrl)
let vtail = v(vdd) - v(xdut.s)
let idut  = i(vsup) * 1e6
let vcm   = v(cm)
echo "err_cm_v = $&vcm"
echo "vctrl_v = $&vout"
echo "tail_vsd_v = $&vtail"
echo "idd_ua = $&idut"

* voltage and current injection
ac dec 40 1k 10g
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 1k 10g

* loop gain
let tv    = -ac1.v(vctrl) / ac1.v(inj)
let ti    = -i(vinj) / i(vsense)
let tloop = (tv * ti - 1) / (tv + ti + 2)
let tmag  = mag(tloop)
let tph   = cph(tloop) * 180 / pi
meas ac ugf_hz when tmag = 1 fall = 1
meas ac phase_deg find tph at = ugf_hz
let ugf_mhz = ugf_hz / 1e6
let pm      = 180 + phase_deg
echo "ugf_mhz = $&ugf_mhz"

* no margin from a railed output or a starved pair
let vout  = op1.v(vctrl)
let vrail = op1.v(vdd)
let vtail = op1.v(vdd) - op1.v(xdut.s)
if (vout < 0.2) or (vout > vrail - 0.2) or (vtail < 0.1)
  echo "pm_deg = nan"
else
  echo "pm_deg = $&pm"
end
.endc

.end
