saccade-tank model bench: detector and error network against a driven tank
*-------------------------------------------------------------------------------
* detector.sp: amplitude and reference steps into the loaded error pair
*-------------------------------------------------------------------------------
.include @HEADER@
.include @NETLIST@
.include @TOP@
@PARAMETERS@

* supplies and bias
* The bias block presets VCTRL until EN rises, and the OTA's output stage joins
* about 90 ns later without stepping it. Its output must stay off the rails,
* where the first stage's gain would multiply the input pair's overlap
* capacitance onto ERRN.
VDD   vdd   0     {vdd}
VBEN  vben  0     {vdd}
IIB   vben  ibias 20u
RIB   vben  ibias 1meg
VEN   ens   0     pwl(0 0 10n 0 11n {vdd})
REN   ens   en    1k
XBIAS ibias en nbias vctrl vdd 0 bias @BIAS@

* blocks
* The pair's enable is held low, so the tail carries no current. The error pair
* is loaded by both input pairs, and the Gm2 current flows through the pair
* from the driven tank as it does in the macro.
XCORE tp tn vtpin b0 b1 vctrl src 0 vref errp errn nbias vdd 0  vco_core @VCO_CORE@
XINT  errp errn vctrl nbias vdd 0                                integrator @INTEGRATOR@
XGM2  errp errn src nbias vdd 0                                  gm2_cell @GM2_CELL@
CLVC  vctrl 0     0.5p

* pins through source impedances, as in the macro's benches
VVT   vtune 0     0.9
RVT   vtune vtpin 1k
VB0   b0s   0     {vdd}
RB0   b0s   b0    1k
VB1   b1s   0     0
RB1   b1s   b1    1k
VVR   vrefs 0     pwl(0 0.6 {t_ref} 0.6 {t_ref + 1e-9} 0.66)
RVR   vrefs vref  1k

* tank drive
* Sines at the oscillator's own frequency stand in for the tank, stepping
* between levels just either side of the null. The 1 ohm sources keep the
* amplitude stiff while the pair's current moves with the error.
VAMP  amp   0     pwl(0 {a_low} {t_up} {a_low} {t_up + 0.2e-9} {a_high} {t_down} {a_high}
+                       {t_down + 0.2e-9} {a_low})
BTP   tps   0     v = {vdd} + 0.5*v(amp)*sin(2*pi*{frequency}*time)
BTN   tns   0     v = {vdd} - 0.5*v(amp)*sin(2*pi*{frequency}*time)
RTP   tps   tp    1
RTN   tns   tn    1

.control
set num_threads=1
save v(tp) v(tn) v(errp) v(errn) v(xcore.xdet_venv) v(vrefs) v(vctrl)
tran 5p @STOP@ 0 5p
write detector.raw v(tp) v(tn) v(errp) v(errn) v(xcore.xdet_venv) v(vrefs) v(vctrl)
.endc
.end
