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
section 9 (Run notes).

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
was undone. The balance was redone later from the envelope equations (item 17).

10. Amplitude following the tank's 2f common mode
=================================================

The coil's two uncoupled halves give 0.5 nH of common-mode inductance, which
resonated with the tank's common-mode capacitance at 3.1 to 4.3 GHz, highest at
VTUNE 0.2 V where the varactors are smallest. That put up to 88 ohm of
common-mode impedance at 2f, and the peak followers, which read max(TP, TN) at
the instant of the peak, read the 2f common mode as amplitude. Most of the fixed
MIM now goes from TP and TN to VSS, which moves the resonance to about 3 GHz and
cuts the 2f impedance to 14 to 21 ohm (AC bench of the core at tt, schematic).
Moving all of it (2.1 pF each side) also worked, but put the resonance near f0.

11. Detector reading that moved with temperature
================================================

Each follower conducts a short pulse at the peak while the replica conducted a
DC current, so VENV - VREP fell short of half the amplitude by about
n Vt ln(Ipeak/Irep), which grows with temperature. The amplitude read 0.59 dB
low at ss (-40 C) and 0.45 dB high at ff (85 C). A replica sink of 16 times the
followers' sink cancelled the term at the three sign-off corners but left
0.70 dB between ss at 85 C and ff at -40 C, because the error network's current,
about three times the followers' sink, moves with the resistor corner and the
replica's did not (offset bench without mismatch). The replica's load is now a
sink of 5 times the followers' plus a resistor of the network's type in the same
proportion. Its value was set by runs at 11, 16, 22, 28 and 36 um (2.85 um
wide), and 22 um gave the smallest spread of the five corners.

12. Start-up overshoot into the varactor oxide limit
====================================================

The tank started at the preset tail current plus the Gm2 cell's saturated
output, about 5.5 mA at tt, while the error path (9.9 kohm into the input pairs'
gates, after the followers' slow attack on 1 pF) lagged by 10 to 15 ns. The
envelope reached 1.1 V peak differential, and at VTUNE 1.6 V the varactor gates
saw 2.05 V. Three attempts on the way failed. Ramping the Gm2 cell's current
alone let the integrator join at 33 ns into a full error and wind VCTRL up
(1.19 V peak). Holding the integrator three times longer left VCTRL floating
after the preset switch opened, and it drifted up 70 mV, which gave 0.86 V. With
the preset also halved, the start-up itself stayed under 0.8 V, but the
integrator's join then stepped VCTRL (item 13). The start-up now runs on the
halved preset and the ramping Gm2 cell under proportional control, and the
integrator joins after about 100 ns to trim. Even so, the extracted core's
start-up peaked at 0.85 V at tt and ss and the stress reached 1.948 V at tt,
2 mV inside the limit. The coupling capacitors went from four to three times the
varactor maximum, which passes about three quarters of the swing to the gates
and gives 27 mV or more of margin at every corner (tuning bench, extracted core,
at the cost of about 10% of each code's span).

13. Integrator join stepping VCTRL
==================================

Before its output stage joins, the integrator held its output gate X at D through
a 1 um switch, against the first stage's output current, so X sat 75 mV from D.
The output stage's source nodes floated meanwhile, and when their switches
closed, they kicked X through the output device's gate capacitance. VCTRL
stepped by 0.1 to 0.18 V and the envelope rose to 0.8 to 0.93 V. X is now held
by a 10 um switch at the gate voltage of a replica of the output stage, at which
the output device sinks exactly the load current, and the switch opens a few ns
after the output stage's switches close.

14. Extracted core ten times slower to simulate
===============================================

Magic lists every finger as a device, so the extracted core holds about 1,100
transistors against 60 in the schematic, and the vco bench ran for more than
30 minutes against 3. The macro's benches simulate a netlist in which parallel
fingers with the same terminals and size are folded into one device with nf
fingers, carrying their summed junction areas and perimeters
(layout/merge_fingers.tcl, run by make netlist). Every extracted capacitor is
kept. Item 22 makes the MOS capacitors an exception.

15. Band moved down by the extracted capacitance
================================================

The extracted core has 340 to 370 fF more capacitance across TP and TN than the
schematic at tt (core bench), mostly from the coupling of the varactor fingers'
gates to their contacts and from the MIM bottom plates on the gate nodes. The
first extracted run oscillated at 2.278 GHz at tt on the nominal code. XF1 and
XF2, the MIM across the tank, shrink from 12 to 8.9 um (with the coupling of
item 12) so that the extracted band is centred. The schematic core alone now
runs high, at 2.632 GHz against 2.439 GHz extracted (vco bench at tt).

16. Bank switch nodes kicked below ground at a code change
==========================================================

With the off-state nodes held at half of VDD, the start-up and the steady
states keep them above 0.5 V. When a bit turns off, the falling gate of its
switch couples through the switch's gate capacitance into both nodes, which
drop to -0.39 V at ss and -0.49 V at ff (tuning bench, extracted core, bit 0 at
1100 ns) and recover through the divider over some tens of ns. The bits are
static, so the kick comes only with a code change. It is open and listed in
signoff/pending. A slower gate edge or a lower divider resistance would shrink
it, at the cost of area or of tank Q.

17. Proportional path slowing the loop instead of damping it
============================================================

With the nominal F the loop settled in 39.2, 58.6 and 39.6 ns at tt, ss and ff,
and with F = 0 in 20.5, 44.1 and 34.7 ns (vco bench and the F = 0 top cell,
extracted core). The integrator was slow enough that the integrating loop alone
did not ring, so the Gm2 path could only add a partial jump and stretch the
integral tail by (1 + F). Its output mirror (16/0.5 into 440/0.5 at 20 uA) also
put a pole near 4 ns into the proportional path, close to the loop's crossover.
An envelope model with the detector's fast attack and slow release, the error
network's RC, the mirror pole and the tank's pole showed that F of 1 hardly
damps with the mirror at 4 ns and damps well with it near 1 ns.

The integrator OTA now runs its input pair at 64 uA and its output stage at
136 uA, with wider, shorter cascodes and a shorter NMOS mirror so that its
phase margin holds, which makes the integrator about 1.7 times faster at the
same 1.27 pF. The Gm2 mirror is 8/0.25 into 220/0.25, the same ratio at a
quarter of the gate capacitance. F = 0 now overshoots by 12 to 14% and rings
on the detector's slow release, and the nominal F settles faster with less
overshoot at every corner (README, section 6).

18. Bias master starved at ss
=============================

IBIAS reached the master mirror through an NMOS switch whose gate sat at EN,
that is at VDD. At ss, 1.62 V and -40 C, NBIAS sits near 0.8 V, so the switch
had too little gate drive to pass 20 uA, and the bench's current source drove
the IBIAS pin up to about 4 V (standby bench, EN low, 4.06 V; vco bench, EN
high, 3.82 V with the master at about 17.8 uA). The steering switches of the
master and of the preset replica are now LVT devices.

19. Tank wired through channel tracks
=====================================

The first drawn core routed every net through metal4 channels between rows of
devices. Its resistive extraction gave 65 to 75 ohm across TP and TN at
2.44 GHz with the pair off (Q about 1), because each side reached its
capacitors through one metal3 link 0.6 um wide and 110 um long with single
via3 cuts, and every TP capacitor sat left of the axis and every TN capacitor
right of it. The capacitance-only extraction that the macro simulates showed
10 kohm. The core is redrawn with TP and TN on metal5 straps over the MIM
columns, each branch standing across the axis (saccade-tank design review,
section 4, findings 16 to 19).

20. Varactor well current through the supply spine
===================================================

The first RF layout placed the varactor rows under the coupling MIMs, with
their gates stacked up to the bottom plates. via2 must stay 0.1 um from a MIM's
plate, so the gates had to reach the plates at their edges, and the n-wells
reached VDD only through metal1 spines at the columns' outer edges. At
VTUNE 0.2 V most of the varactor current flows through the well to its taps,
and it crossed those spines. The resistive extraction gave 0.97 to 1.31 kohm
across the tank (core_rc bench, tt), and a scratch map of the power dissipated
in each extracted resistor (one AC run, not kept in the project) put half of
the loss on VDD. The varactor rows now stand in
the gap between the columns, XVP and XVN rows alternating and overlapping on
one n-well tap, so the well current of one side returns into the other
through that tap. VDD then carries about 0.2% of the loss.

21. Varactor gates fed at one end through single cuts
=====================================================

With the varactors in the gap the figure rose to 1.20 kohm at code 11 and
VTUNE 1.6 V, where the gate path took the largest share. The generator
contacts alternate fingers at alternate ends, and each row reached its plate
through single via stacks. A poly strip at each end now joins the fingers
with a contact on every finger that lacks one, each row is strapped on
metal4 over its whole height and lands on its plate through a via3 array,
and the VTUNE bars are tied every five stripes. The bank switches are drawn
as 16 fingers of 10 um, whose bars are a quarter of the resistance, and the
MIM top plates of each column are joined on metal4 under the strap. The
figure rose to 1.61 kohm at tt (item 23).

With the gates contacted at both ends, Magic extracts the gate poly between
the two strips as wiring and attaches each finger's gate at one node of it,
which is more than the distributed resistance of a finger fed from both
ends. A per-finger estimate of the gate resistance added on top (80 ohm a
finger) therefore counted it twice and was dropped.

22. Folded varactors lossy in the kit's model
=============================================

Folded into one device of 1,260 um with nf = 420, the varactor of each side
has a Q of 8.5 at 2.44 GHz and VTUNE 0.2 V in the kit's model, against 3,460
for 420 devices of 3 um (m = 420), with the same capacitance within 3%
(ngspice, tt, one device alone). The macro's benches therefore saw a lossy
tank at low VTUNE that the layout does not have. layout/merge_fingers.tcl now
folds MOS capacitors (drain on source) with m, whose mismatch no figure
depends on.

23. Capacitance network of the core short of 2.8 kohm
=====================================================

After four layouts the resistive extraction gives 1.42 to 1.77 kohm (1.61 kohm at tt) against the
2.8 kohm that keeps the core under 10% of the tank's loss, worst at code 11
and VTUNE 1.6 V. The devices alone take about 6.1 kohm there (the bank
switches on, the 10 kohm gate-bias resistors and the detector), so the wiring
would have to stay above 5.2 kohm. The loss map of the last layout (code 11,
VTUNE 1.6 V, tt) puts 39% of the wiring's loss on TP and TN, about half of it
in the strap near the pin and half in the gate poly of the pair and the
followers, 34% on the varactor gates, which is the extracted poly of item 21,
16% on the bank nodes and 8% on VTUNE. The row stays open in
signoff/pending with its figure. Shorter varactor and pair fingers, both ends
of the pair's gates strapped, and a coil landing wider than a point are the
next steps.


24. Overshoot over 20% at ss on the redrawn core
=================================================

On the redrawn core, with the varactors folded with m (item 22), the
amplitude's gain against the tail current is 209 mV/mA at tt against 196 mV/mA
on the earlier core, and the loop runs faster. The first sign-off run of the
redrawn core overshot by 20.5% at ss after the reference step, against the
row's 20%. A run of the vco bench at ss with C_int of 1.27, 1.42 and 1.59 pF
gave 20.5, 16.0 and 12.1%, with settling falling from 51.7 to 48.6 ns. C_int is
now 1.42 pF, which gives 16.0% at ss in the sign-off run. At ss with res and
cap low, a crossed corner, it still overshoots by 21.5%, which is listed in
signoff/pending. 1.59 pF was not run at that corner. It is the value that the
earlier rebalance dropped because it damped the F = 0 loop (saccade-tank design
review, section 3), and the F sweep has not been rerun on the redrawn core.
