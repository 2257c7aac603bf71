saccade-tank model bench: integrator limits and offset, error network resistance
*-------------------------------------------------------------------------------
* integrator_dc.sp: DC transfer of the OTA loaded by the tail gate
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
VERR  ps    cm    0
RERP  ps    errp  1k
RERN  cm    errn  1k
XINT  errp errn vctrl nbias vdd 0  integrator @INTEGRATOR@

* load: the core's tail gate and the VCTRL pin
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

* test currents into the core's own error outputs
IOUTP 0     core_errp 0
IOUTN 0     core_errn 0

.control
set num_threads=1

* output resistance of the error network
op
alter IOUTP dc = 1u
op
alter IOUTP dc = 0
alter IOUTN dc = 1u
op
alter IOUTN dc = 0
let r_errp = (op2.v(core_errp) - op1.v(core_errp)) / 1e-6
let r_errn = (op3.v(core_errn) - op1.v(core_errn)) / 1e-6
echo "r_errp = $&r_errp"
echo "r_errn = $&r_errn"

* output limits
dc VERR -0.1 0.1 0.2
write integrator_rails.raw v(vctrl)

* offset, through the steep part of the transfer
dc VERR @OFFSET_SWEEP@
write integrator_offset.raw v(vctrl) v(errp) v(errn)
.endc
.end
