saccade-tank model bench: Gm2 transfer and mirror pole
*-------------------------------------------------------------------------------
* gm2.sp: Gm2 output current into the pair against the error
*-------------------------------------------------------------------------------
.include @HEADER@
.include @NETLIST@
.include @TOP@
@PARAMETERS@

* supplies and bias
VDD   vdd   0     {vdd}
VBEN  vben  0     {vdd}
IIB   vben  ibias 20u
RIB   vben  ibias 1meg
VEN   ens   0     {vdd}
REN   ens   en    1k
XBIAS ibias en nbias vctrl vdd 0 bias @BIAS@

* error inputs at the error pair's common mode
VCM   cm    0     {vcm}
VERR  ps    cm    pwl(0 0 {t_step} 0 {t_step + 0.2e-9} {e_step})
RERP  ps    errp  1k
RERN  cm    errn  1k

* Gm2 cell into the pair's sources, read by a probe in series
VPRB  srcg  src   0
XGM2  errp errn srcg nbias vdd 0  gm2_cell @GM2_CELL@

* load: the core with its tail at the operating VCTRL
* TP and TN hang from the supply through 10 ohm without a coil, so the pair
* conducts but cannot oscillate.
RTP   vdd   tp    10
RTN   vdd   tn    10
VVC   vcs   0     {vctrl}
RVC   vcs   vctrl 1k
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

* transfer
dc VERR -0.2 0.2 0.002
write gm2_dc.raw v(errp) v(errn) i(vprb)

* error step
tran 5p @STOP@ 0 5p
write gm2_step.raw v(errp) v(errn) i(vprb)
.endc
.end
