saccade-tank model bench: integrator rate and output dynamics
*-------------------------------------------------------------------------------
* integrator.sp: error step into the OTA loaded by the tail gate
*-------------------------------------------------------------------------------
.include @HEADER@
.include @NETLIST@
.include @TOP@
@PARAMETERS@

* supplies and bias
* The bias block presets VCTRL until EN rises, and the OTA's output stage joins
* about 90 ns later without stepping it.
VDD   vdd   0     {vdd}
VBEN  vben  0     {vdd}
IIB   vben  ibias 20u
RIB   vben  ibias 1meg
VEN   ens   0     pwl(0 0 10n 0 11n {vdd})
REN   ens   en    1k
XBIAS ibias en nbias vctrl vdd 0 bias @BIAS@

* error inputs at the error pair's common mode, through the error network's
* own output resistance, which damps the OTA's output ringing through the input
* pair's overlap capacitance
VCM   cm    0     {vcm}
VSTEP ps    cm    pwl(0 0 {t_step} 0 {t_step + 0.2e-9} {e_step})
RERP  ps    errp  {r_errp}
RERN  cm    errn  {r_errn}
XINT  errp errn vctrl nbias vdd 0  integrator @INTEGRATOR@

* load: the core's tail gate and the VCTRL pin
* TP and TN hang from the supply through 10 ohm without a coil, so the pair
* conducts but cannot oscillate.
RTP   vdd   tp    10
RTN   vdd   tn    10
VVT   vtune 0     0.9
RVT   vtune vtpin 1k
VB0   b0s   0     {vdd}
RB0   b0s   b0    1k
VB1   b1s   0     0
RB1   b1s   b1    1k
VVR   vrefs 0     0.6
RVR   vrefs vref  1k
XCORE tp tn vtpin b0 b1 vctrl src en vref core_errp core_errn nbias vdd 0  vco_core @VCO_CORE@
CLVC  vctrl 0     0.5p

.control
set num_threads=1
save v(vctrl) v(errp) v(errn)
tran 10p @STOP@ 0 10p
write integrator.raw v(vctrl) v(errp) v(errn)
.endc
.end
