saccade-tank offset bench: detector, replica and integrator offset as amplitude error
*-------------------------------------------------------------------------------
* offset.sp: DC null of the amplitude loop and detector gain
*-------------------------------------------------------------------------------
* The tank is replaced by TP and TN sources. In the DC pass the integrator output
* sets a differential DC level on TP and TN, so the operating point is the null of
* the whole error path. The transient pass then reads the detector gain k of the
* same sample from two sine amplitudes.

.param mode = 0
.param amp  = 0.6

* supplies
VDD   vdd   0     {vdd}
VBEN  vben  0     {vdd}

* tank stand-in
* The detector is full-wave, so the DC level vx = 0.3 + 0.3 (VCTRL - 0.9) stays
* positive over the whole VCTRL range, which leaves one stable null.
BVX   vx    0     v = 0.3 + 0.3*(v(vctrl)-0.9)
BTP   tp    0     v = {vdd} + (1-mode)*0.5*v(vx) + mode*0.5*amp*sin(2*pi*2.44e9*time)
BTN   tn    0     v = {vdd} - (1-mode)*0.5*v(vx) - mode*0.5*amp*sin(2*pi*2.44e9*time)

* blocks under test, each loaded by its next stage
XBIAS ibias en nbias vctrl vdd 0           bias
XDET  tp tn vref errp errn nbias vdd 0     env_det
XINT  errp errn vctrl nbias vdd 0          integrator
XGM2  errp errn src nbias vdd 0            gm2_cell
XTAIL tail vctrl 0 0  sky130_fd_pr__nfet_01v8 w=120 l=0.5 ad=34.8 as=34.8 pd=240.6 ps=240.6
VTL   tail  0     0.5
VSRC  src   0     0.9
CLVC  vctrl 0     0.5p

* pins through real source impedances
IIB   vben  ibias 20u
RIB   vben  ibias 1meg
VVR   vrefs 0     0.6
RVR   vrefs vref  1k
VEN   ens   0     {vdd}
REN   ens   en    1k

.control
set num_threads=1

* DC null
op
let vx_level = v(vx)
set vx_value = "$&vx_level"
let errp_cm_v = 0.5*(v(errp) + v(errn))
let gm2_tail_vsd_v = v(vdd) - v(xgm2.s1)
let ota_tail_vsd_v = v(vdd) - v(xint.s)
echo "vx_v = $&vx_level"
echo "errp_cm_v = $&errp_cm_v"
echo "gm2_tail_vsd_v = $&gm2_tail_vsd_v"
echo "ota_tail_vsd_v = $&ota_tail_vsd_v"

* detector gain of the same sample
alterparam mode = 1
alterparam amp = 0.57
reset
tran 5p 20n 0 5p
meas tran venv_low avg v(xdet.venv) from=12n to=20n
set venv_low_value = "$&venv_low"
alterparam amp = 0.63
reset
tran 5p 20n 0 5p
meas tran venv_high avg v(xdet.venv) from=12n to=20n
let k = (venv_high - $venv_low_value)/0.06
echo "k_det = $&k"

* offset referred to VENV, then to amplitude
* vx of the typical corner without mismatch, from the offset bench itself.
let offset_v = 0.5*($vx_value - 0.4687)
let offset_mv = 1000*offset_v
let amp_err_db = 20*log10(1 + offset_v/(k*0.6))
echo "offset_mv = $&offset_mv"
echo "amp_err_db = $&amp_err_db"
.endc
.end
