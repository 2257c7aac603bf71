saccade-tank model bench: tank and tail with VCTRL forced
*-------------------------------------------------------------------------------
* tail.sp: oscillating core with VCTRL forced and the Gm2 cell at balance
*-------------------------------------------------------------------------------
.include @HEADER@
.include @NETLIST@
.include @TOP@
.include @ROOT@/benches/coil.spice

* supplies and bias
VDD   vdd   0     {vdd}
VBEN  vben  0     {vdd}
IIB   vben  ibias 20u
RIB   vben  ibias 1meg
VEN   ens   0     pwl(0 0 10n 0 11n {vdd})
REN   ens   en    1k
XBIAS ibias en nbias vctrl vdd 0 bias @BIAS@

* core, with the pair current read at the coil's centre tap
VCT   vdd   ct    0
XCOIL tp    tn    ct    coil
CLP   tp    0     25f
CLN   tn    0     25f
XCORE tp tn vtpin b0 b1 vctrl src en vref errp errn nbias vdd 0  vco_core @VCO_CORE@

* Gm2 cell at balance
* Both inputs follow the core's own ERRN, so the cell carries its balanced
* current into SRC and loads it as in the macro. Without it the tank gives 5%
* less amplitude at the same pair current. The series source steps the error.
VSTEP gs    errn  pwl(@STEP_PWL@)
RGP   gs    gp    1k
RGN   errn  gn    1k
XGM2  gp gn src nbias vdd 0  gm2_cell @GM2_CELL@

* VCTRL forced through a source impedance
VVC   vcs   0     pwl(@VCTRL_PWL@)
RVC   vcs   vctrl 100
CLVC  vctrl 0     0.5p

* pins through source impedances, as in the macro's benches
VVT   vtune 0     0.9
RVT   vtune vtpin 1k
VB0   b0s   0     {vdd}
RB0   b0s   b0    1k
VB1   b1s   0     0
RB1   b1s   b1    1k
VVR   vrefs 0     0.6
RVR   vrefs vref  1k

* start-up kick, as in the macro's benches
IKICK 0     tp    pulse(0 10u 15n 0 0 1n 1)

.control
set num_threads=1
save v(tp) v(tn) i(vct) v(vctrl) v(errp) v(errn) v(gp) v(gn) v(xcore.xdet_venv)
tran 5p @STOP@ 0 5p
write @RAW@ v(tp) v(tn) i(vct) v(vctrl) v(errp) v(errn) v(gp) v(gn) v(xcore.xdet_venv)
.endc
.end
