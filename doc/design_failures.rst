===============================
saccade-tank design failures
===============================

Each failure met while the first circuit was built is kept here with its cause
and its fix. Figures are from the schematic at tt unless a corner is named.

1. VCTRL preset pulled to ground while disabled
===============================================

A first integrator, used only to close the loop, left its output stage biased
from a floating node while NBIAS was low. Its output transistor pulled VCTRL to
10 mV, so the preset replica voltage never reached the tail gate and the tank
started from the Gm2 path alone. The product integrator clamps every branch off
while NBIAS is low, and VCTRL is then high impedance, so the bias block presets it.

2. Start-up overshoot and collapse of the oscillation
=====================================================

With VCTRL released at enable, the integrator wound VCTRL up from 0.96 V to
1.48 V while the tank grew, the tank reached 2.3 V peak differential, and the
3.6 pF hold capacitor of the detector then released so slowly that the loop
turned the tail off and the oscillation died for 60 ns. Four changes fixed it.
The hold capacitor is 1 pF, which releases 0.5 V in about 15 ns. The integrator
keeps its output stage switched out for about 33 ns after enable, so VCTRL holds
the preset while the Gm2 path starts the tank. The preset sets 1.5 mA rather than
2.9 mA. The start-up peak is now 1.09 V peak differential at tt and ff.

3. Gm2 cell without headroom
============================

The first Gm2 cell mirrored its tail from a pfet_01v8 diode, whose 20 uA needed
1.37 V of source-gate voltage at tt, and its NMOS loads put the pair's drains at
0.73 to 0.78 V, leaving the input pair 0.12 V from triode. Its Gm was half the
design value. The PMOS current sources are pfet_01v8_lvt and the mirror and
subtraction devices are nfet_01v8_lvt.

4. Error nodes above the input pairs' ceiling at ss
===================================================

With the planned attenuation of 0.6, ERRP sat at 0.58 V at ss, above the 0.52 V
that a pfet_01v8_lvt pair with its tail can take at 1.62 V. The error network now
attenuates by 0.45, which keeps ERRP and ERRN under that ceiling at ss. Their
common mode at each corner, from the offset bench, is given in saccade-tank,
section 5 (Run notes).

5. Varactor C-V reversing at ss
===============================

With the n-wells on VTUNE, the varactor is a plain MOS capacitor whose depletion
capacitance falls from 1891 fF to 1876 fF between 0.2 and 0.5 V at ss before
inversion raises it (tank_caps_cv bench), so the tuning curve reversed. The wells
are on VDD, which makes an inversion-mode varactor with a monotonic C-V at tt, ss
and ff, at the cost of supply pushing (55 MHz/V).

6. Varactor gates too slow for a VTUNE ramp
===========================================

The 100 kohm gate bias resistors and the 9 pF coupling capacitors gave a 1.1 us
time constant, so the gates lagged a 200 ns VTUNE ramp by about 0.25 V and the
ramp read a shifted curve. The resistors are 5 kohm (45 ns), which adds about 2%
to the tank loss.

7. Offset bench latched at a rail
=================================

The first offset bench set TP and TN from VCTRL with a DC level that could change
sign. The detector is full-wave, so the negative level also reads as amplitude,
the loop had a second, latched operating point and the operating point found it
(VCTRL at 34 mV). The DC level is now 0.3 V + 0.3 (VCTRL - 0.9 V), positive over
the whole VCTRL range.

8. Tuning holds not found
=========================

The VTUNE pin carries tank ripple of about 10 mV through the varactor junctions,
so the measurement found no stretch of VTUNE constant within 2 mV. The tuning
bench writes VTUNE at its source, ahead of the 1 kohm source resistance, and
probes the pin only for the varactor stress.

9. Proportional path that does not speed settling
=================================================

At tt the vco bench settles in 45.1 ns with the Gm2 path on (F = 1.06) and in
35.3 ns with it held off (make f0), and the envelope rings once at about 100 MHz
with it on. The integrator's current-buffer compensation has a lead zero near
20 MHz, above which VCTRL follows the error with a gain of about 1.7 V/V, so the
integrator already carries a proportional term of about the same weight as the
Gm2 path. The two add to a proportional gain near 2, whose crossover meets the
envelope, detector and error-network poles. A first attempt to cure it by halving
the error network's resistance made both cases slower (64.9 ns and 49.3 ns) and
was undone. This is open: the sweep of settling against F is not built yet, and
the split of proportional gain between the two paths is to be set from it.
