integrator rate and enable glitch
* -----------------------------------------------------------------------------
* integrator_step.sp: integrator rate and enable glitch of the OTA
* -----------------------------------------------------------------------------

* -----------------------------------------------------------------------------
* Supply, bias and enable
* -----------------------------------------------------------------------------
.param vpre  = 0.9
.param ten   = 50n
.param tstep = 300n
.param estep = 5m

vdd     vdd    0      {vdd}
vsup    vdd    vddut  0
ibias   vdd    nbias  20u
xbias   nbias  nbias  0     0  sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* NBIAS is held at VSS and VCTRL at the preset until the enable edge, as the
* bias block does; both switches open together.
vdis    dis    0      pwl(0 1 {ten} 1 {ten + 1n} 0)
sdis    nbias  0      dis   0  swbench
vpreset pset   0      {vpre}
rpreset pset   pres   10k
spreset pres   vctrl  dis   0  swbench
.model swbench sw vt=0.5 vh=0.1 ron=10 roff=1e12

* -----------------------------------------------------------------------------
* Error common mode
* -----------------------------------------------------------------------------
* The detector runs at the tank's DC level from a bias master of its own, which
* stays on through the enable edge, so the OTA's inputs hold still while it
* wakes. ERRN does not depend on the amplitude, and ERRP meets it at the
* setpoint, so ecmn copies it to the inputs as their common mode.
ibdet   vdd    nbdet  20u
xbdet   nbdet  nbdet  0     0  sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vvr     vrefs  0      0.6
rvr     vrefs  vref   1k
xdet    vdd    vdd    vref  detp  detn  nbdet vdd 0 env_det

* -----------------------------------------------------------------------------
* Inputs, device under test and load
* -----------------------------------------------------------------------------
ecmn    cmn    0      detn   0  1
vstep   cmp    cmn    pwl(0 0 {tstep} 0 {tstep + 1n} {estep})
rerrn   cmn    errn   30k
rerrp   cmp    errp   30k

xdut    errp   errn   vctrl nbias vddut 0 integrator

* TP and TN sit at VDD without swing, so the pair's current flows into vsrc. Only
* the tail gate loads VCTRL.
xcore   vdd    vdd    vctrl src   vdd   0 core_pair
vsrc    src    0      0.9
cload   vctrl  0      0.5p

.control
set num_threads=1
save v(vctrl) v(errp) v(errn) i(vsup)
tran 0.1n 450n

* enable glitch over the first 100 ns
meas tran v0    find v(vctrl) at = 49n
meas tran vmax  max  v(vctrl) from = 50n to = 150n
meas tran vmin  min  v(vctrl) from = 50n to = 150n
let glitch = 1000 * max(abs(vmax - v0), abs(vmin - v0))
echo "en_glitch_mv = $&glitch"

* rate after the step, less the drift from offset before it
meas tran va    find v(vctrl) at = 200n
meas tran vb    find v(vctrl) at = 300n
meas tran vc    find v(vctrl) at = 320n
meas tran vd    find v(vctrl) at = 420n
meas tran ep    find v(errp)  at = 420n
meas tran en    find v(errn)  at = 420n
let drift = (vb - va) / 100n
let rate  = -((vd - vc) / 100n - drift) / (ep - en)
echo "int_rate_per_s = $&rate"

* supply current of the cell alone
meas tran isup  avg  i(vsup)  from = 200n to = 300n
let iua = isup * 1e6
echo "idd_ua = $&iua"
.endc

.end
