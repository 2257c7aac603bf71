# saccade-tank

saccade-tank is a 2.44 GHz LC VCO hard macro on SKY130 for a low-power radio
transceiver. An NMOS cross-coupled pair drives a differential tank made of an
off-core 2 nH coil, AC-coupled pfet_01v8 inversion-mode varactors and a 2-bit
cap_mim_m3_1 bank. The amplitude loop uses loss-control feedback. A peak detector
and its replica measure the envelope, a two-stage Miller OTA integrates the error
onto the tail gate VCTRL, and a degenerated Gm2 cell feeds the same error straight
into the tail current through a mirror of gain 27.5, so the detected amplitude also
acts on the tank's loss at once. The pair, tail, varactors, bank and detector are
drawn as one core, vco_core, by a Magic Tcl script. Its tank is an RF layout, with
TP and TN on metal5 straps over two columns of MIMs, and the macro is signed off
on the core's extracted netlist.

The macro has no logic. EN and B1:B0 are static pins and the enable sequence is
analog, so there is no RTL, Icarus bench or OpenROAD flow. The datasheet, with
its plots, is generated into doc/datasheet.md by `make datasheet`.

```
                 VDD (coil centre tap)
                  |
      +---- coil 2 nH, Q 10 (off core, in benches) ----+
      |                                                |
     TP ----+--------------+---------------+---------- TN
            |              |               |
        core_pair      tank_caps        env_det ---- ERRP, ERRN ----+--------------+
        (drawn together as vco_core)                                |              |
        pair, tail,    varactors,       followers,                  |              |
        EN switch      MIM bank         replica,               integrator      gm2_cell
            |              |            error network          Miller OTA      PMOS pair,
           SRC <-----------|-------------------------------------|- 27.5 x i ---LVT mirror
            |         VTUNE, B1:B0                               |
        tail gate = VCTRL <--------------------------------------+
                                 bias: IBIAS master, EN gating, VCTRL preset
```

The main results come from the sign-off run of .ci/run on a clean clone of
06bf23f (`signoff run signoff/saccade_tank.toml`), at the ss, tt and ff corners
of the specification. The drawn core (pair, tail, varactors, bank and detector)
is simulated from its capacitance-only extraction, with its fingers folded by
`make netlist`, and the inductance of its tank straps is in the hookup. Its
wiring's resistance is judged by the core's own row core_loss on its resistive
extraction (section 5.4), which is not met. The integrator, the Gm2 cell and
the bias block are schematics with junction areas and wire-load estimates, so
signoff's own table labels the rows as schematic. In the source column,
"extracted core" means vco_core extracted with the integrator, the Gm2 cell and
the bias block as schematics, "schematic" means that the bench holds only
schematic blocks, and "model" means the Verilog-A envelope model with constants
fitted by the model bench at the same corner. The mismatch row is 30
fixed-seed samples at tt. The table gives each row at each corner that it runs
at.

| Row | Limit | Unit | tt | ss | ff | Status | Run and source |
|---|---|---|---|---|---|---|---|
| oscillation_tt, freq_ghz | 2.400 to 2.4835 | GHz | 2.4225 | | | met | sign-off, vco, extracted core |
| amplitude_tt, amp_dev_db | -1 to 1 | dB | 0.074 | | | met | sign-off, vco, extracted core |
| amplitude, amp_dev_db | -1 to 1 | dB | 0.074 | 0.205 | -0.163 | met | sign-off, vco, extracted core |
| amplitude_codes, tuning amp_dev_db | -1 to 1 | dB | 0.118 to 0.141 | 0.301 to 0.342 | -0.163 to -0.144 | met | sign-off, tuning, extracted core |
| amplitude_mismatch, sigma of amp_err_db | at most 0.333 | dB | 0.075 | | | met | sign-off, offset, extracted core |
| amplitude_spread_db (goal) | at most 1.0 | dB | 0.495 | | | met | sign-off, goal over the amplitude rows |
| tuning, cover_mhz | at least 0 | MHz | 38.9 | 48.1 | 19.8 | met | sign-off, tuning, extracted core |
| settling, settle_ns | at most 250 | ns | 32.2 | 49.9 | 28.6 | met, and the 100 ns stretch row | sign-off, vco, extracted core |
| overshoot, overshoot_pct | at most 20 | % | 7.5 | 16.0 | 1.9 | met | sign-off, vco, extracted core |
| startup, startup_ns | at most 400 | ns | 107.2 | 107.8 | 107.8 | met | sign-off, vco, extracted core |
| integrator_stability, pm_deg | at least 45 | deg | 58.7 | 64.7 | 52.3 | met | sign-off, ota, extracted core |
| hd3, hd3_dbc | at most -30 | dBc | -40.6 | -41.4 | -42.2 | met | sign-off, vco, extracted core |
| supply_current, idd_ma | at most 7 | mA | 3.75 | | | met | sign-off, vco, extracted core |
| pushing, mhz_per_v (stretch) | at most 30 | MHz/V | 46.5 | | | not met, in signoff/pending | sign-off, pushing, extracted core |
| model_agreement, settle_err_pct | at most 20 | % | 2.7 | | | met | sign-off, model, extracted core and model |
| varactor_stress, vg_peak_v (project row) | at most 1.95 | V | 1.887 | 1.896 | 1.883 | met | sign-off, tuning, extracted core |
| gm2_balance, i_balance_ma (project row) | at most 1.75 | mA | 1.00 | 0.79 | 1.28 | met | sign-off, gm2_dc, schematic |
| standby_current, idd_off_ua (project row) | at most 60 | uA | 32.6 | 25.4 | 42.0 | met | sign-off, standby, extracted core |
| loss_control_weight, f_weight (project row) | at least 0.7 | | 1.082 | 1.115 | 0.963 | met | sign-off, model, fitted from block benches of the extracted core |
| core_loss, parallel resistance (core's project row) | at least 2.8 | kohm | 1.61 | 1.42 | 1.77 | not met, in signoff/pending | core's sign-off, core_rc, resistive extraction |

## 1. Pins

The macro's pins are listed below. The coil, the loads and the source impedances
belong to the benches.

| Pin | Direction | Min | Typ | Max | Unit | Use |
|---|---|---|---|---|---|---|
| VDD, VSS | supply | 1.62 | 1.8 | 1.98 | V | supply, VDD against VSS |
| TP, TN | analog inout | | VDD | | V | coil ends and LO outputs, common mode at VDD |
| VTUNE | analog in | 0.2 | | 1.6 | V | frequency falls as VTUNE rises |
| B1, B0 | static in | 0 | | VDD | V | bank code, 1 adds about 125 fF per LSB |
| EN | static in | 0 | | VDD | V | high runs the macro, low turns it off and presets VCTRL |
| IBIAS | analog in | | 20 | | uA | sunk, from a source of at least 1 MOhm |
| VREF | analog in | | 0.60 | | V | 0.6 V peak differential setpoint, through 1 kOhm |
| VCTRL | analog out | | | | | tail gate, for a slaved Q-enhanced filter |

## 2. Operating conditions

The macro is signed off at the three corners of the specification, listed below.
Slow is cold and at low supply, fast is hot and at high supply, and the passives
follow the transistors.

| Corner | Process | VDD | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | typical |
| ss | ss | 1.62 V | -40 C | high |
| ff | ff | 1.98 V | 85 C | low |

Every bench of the whole macro places it in the hookup of benches/hookup.spice,
listed below.

| Item | Value | Unit |
|---|---|---|
| coil across TP and TN, centre tap on VDD | 2 | nH |
| coil's parallel resistance (Q 10) | 307 | ohm |
| load on TP and on TN | 25 | fF |
| load on VCTRL | 0.5 | pF |
| IBIAS source, from its own supply | 20 | uA |
| resistance in parallel with the IBIAS source | 1 | MOhm |
| source resistance of VREF, EN, B0, B1 and VTUNE | 1 | kOhm |
| start-up kick into TP, 1 ns long, 5 ns after EN | 10 | uA |
| tank strap between each coil end and its pin, coupled to the other side with k = 0.364 | 0.0101 | nH |

The coil model in benches/coil.spice is two uncoupled 1 nH halves with 307 ohm
across TP and TN. Its common-mode inductance (0.5 nH) is larger than a coupled
centre-tapped coil's, the worst case for the second-harmonic common mode that the
detector reads. The tank's common-mode shunt capacitors keep that common mode
small with this coil. ngspice starts the tank balanced, so the kick stands in for
the noise that starts a real oscillator.

Magic extracts no inductance, so the inductance of the core's metal5 straps is
estimated from the drawn layout and carried in benches/route.spice, which the
hookup includes between the coil and the pins. Each branch of the tank draws a
share of its side's current from the pin down the strap to where it stands.
Two branches share the strap down to the nearer one, so a side sees

    L = sum over i, j of s_i s_j L_strip(min(l_i, l_j))

where s_i is branch i's share of the side's capacitance and l_i its distance
from the pin, and M is the same sum over the mutual inductance to the other
side's strap. L_strip is Grover's self-inductance of a straight strip,
0.2 l (ln(2 l / (w + t)) + 0.5 + 0.2235 (w + t) / l) nH with l in mm, and the
mutual inductance is Grover's for two parallel filaments at the straps' pitch.
The straps are 51.1 um wide at a pitch of 52.7 um, and the branches stand 14
to 171 um below the pins. The differential loop adds 2 (L - M) = 0.0129 nH to
the coil's 2 nH. layout/route_inductance.tcl writes the file from the strap
geometry that layout/vco_core.tcl records (`make route`), and .ci/run checks
that the committed file matches the layout.

## 3. Normal operation

While EN is low the tail is cut, NBIAS is held at VSS and VCTRL is preset from a
tail replica to about 0.75 mA, well under the running tail current. When EN rises
the tank starts from the preset, the Gm2 cell's current ramps in over about 20 to
50 ns and brings the amplitude near the setpoint under proportional control, and
the integrator's output stage joins about 90 ns after EN to remove the static
error.

In steady state the detector's output and its replica are compared with VREF
through the error network, which gives ERRP and ERRN. The integrator drives VCTRL
until the amplitude meets the setpoint, and the Gm2 cell adds a proportional term
into SRC whose weight F is the loop gain of that path on its own (section 5.2).
The integrator is fast enough that the integrating loop alone overshoots and
rings on the detector's slow release, and the proportional path, whose mirror
pole sits near 1 ns, damps it. The bank bits are static, so a code change is a
special case (section 4).

## 4. Special cases

When a bank bit turns off at a code change, its gate edge kicks the switch nodes
below ground before the divider pulls them up to half of VDD (section 9). The
bits are static, so the kick comes only with a code change, and it is listed in
signoff/pending.

A downward step of VREF works against the detector's slow release. A 10% step
down settles in 49.8 ns with 18.0% undershoot at ss and in 30.2 ns with 1.6% at
ff (sweeps/vco_down.sp, one run each on the redrawn core, extracted, read from
the raw files with the upward step's rules mirrored; see saccade-tank design
review, section 3, case R9). The specification's rows judge the upward step.

## 5. Results

The macro's main results are given in the table at the top. The results below
detail the amplitude spread, the loop, the supply current and the core.

### 5.1 Amplitude spread

The goal amplitude_spread_db is the larger excursion of the amplitude rows from
amplitude_tt (0.074 dB) over corners and codes, plus three sigma of the mismatch
row. The highest amplitude is 0.342 dB (ss) and the lowest -0.163 dB (ff), so
the larger excursion is 0.268 dB above, and with 0.226 dB of mismatch the spread
is 0.495 dB.

### 5.2 Loop and F

The proportional path's weight is

    F = K k a N Gm2

where K is the change of the amplitude with the tail current, k the detector
gain, a the error network's gain from VENV to ERRP-ERRN, N the mirror ratio and
Gm2 the transconductance of the Gm2 pair. The factors are fitted by the model
bench at each corner from block benches of the extracted core, and are listed
below from the sign-off run.

| Factor | Meaning | tt | ss | ff | Unit | Source |
|---|---|---|---|---|---|---|
| K | tank amplitude per tail current | 209.1 | 206.9 | 207.7 | mV/mA | sign-off, model bench, tail fit |
| k | detector gain dVENV/dA | 0.361 | 0.374 | 0.350 | V/V | sign-off, model bench, oscillating core |
| a | error network gain into ERRP-ERRN | 0.456 | 0.454 | 0.457 | V/V | sign-off, model bench, oscillating core |
| N Gm2 | slope of the Gm2 output at balance | 31.4 | 31.8 | 29.0 | mS | sign-off, model bench, Gm2 fit |
| F | loop gain of the Gm2 path alone | 1.082 | 1.115 | 0.963 | | product of the above (loss_control_weight row) |

The technique is shown by `make sweep-f`, which runs the vco bench with the Gm2
mirror ratio from a quarter to one and a half of its nominal 27.5, the top cell
with both Gm2 inputs on ERRN (F = 0 at the same standing current,
cells/saccade_tank_f0.spice, also `make f0`), and the envelope model from F = 0
to twice its fitted value. The nominal F and F = 0 are compared below on the
extracted core; every point is listed with its run in saccade-tank F sweep.

| Case | Figure | Unit | tt | ss | ff | Run and source |
|---|---|---|---|---|---|---|
| nominal F (ratio 27.5) | settle_ns | ns | 32.3 | 40.1 | 21.8 | make sweep-f, vco_f, extracted core |
| nominal F (ratio 27.5) | overshoot_pct | % | 7.4 | 14.0 | 4.2 | make sweep-f, vco_f, extracted core |
| F = 0 | settle_ns | ns | 42.0 | 48.3 | 43.0 | make sweep-f, vco_f0, extracted core |
| F = 0 | overshoot_pct | % | 13.5 | 15.8 | 12.4 | make sweep-f, vco_f0, extracted core |
| nominal F | settle_ns | ns | 30.5 | 31.9 | 15.0 | make sweep-f, model |
| F = 0 | settle_ns | ns | 50.7 | 46.2 | 55.4 | make sweep-f, model |

The sweep ran at 72df578, with the model sweep's folder handling fixed in
200b6ec, on the core drawn before its RF redraw and with C_int at 1.27 pF. It
has not been rerun on the redrawn core, so the figures of this table and of
the plot below are those of the earlier core, while the factors above and the
table at the top are the redrawn core's.

On that core, with F = 0 the loop overshoots by 12 to 16% and rings on the
detector's slow release, worst at ss, where the start-up margin fitted by the model bench is
largest (2.23, against 1.89 at tt and 1.50 at ff). The nominal F settles faster
with less overshoot at every corner.
Beyond the nominal ratio, settling at ss grows again (48.9 ns at 1.25 times),
while the overshoot at ff keeps falling. The model follows the trend, and damps
the loop more than the transistors do at ss and ff (saccade-tank envelope model,
section 5). Settling against F, transistors and model, is plotted below.

![Settling time against F](doc/sweep_f.png)

### 5.3 Supply current

The supply current is the mean current of the VDD source, which feeds the macro
and the coil's centre tap. With EN high it is the supply_current row. With EN low
it comes from the standby bench (section 9), at bank code 01, and is split below
by where it flows.

| Current with EN low | Unit | tt | ss | ff |
|---|---|---|---|---|
| supply current | uA | 32.6 | 25.4 | 42.0 |
| out of the VREF pin into its source | uA | 6.6 | 3.5 | 10.4 |
| remainder, bank dividers and leakage | uA | 26.0 | 21.9 | 31.6 |
| into IBIAS, from its own source | uA | 21.0 | 20.8 | 21.2 |

While EN is low the current sinks of the detector, the integrator and the Gm2 cell
are off. Each bank bit has a divider of two 100 kOhm resistors from VDD to VSS,
which draws about VDD/200 kOhm while the bit is off and about VDD/100 kOhm while
it is on and its NMOS pulls the midpoint to VSS, so the standby current depends on
the code. The peak followers and the replica still conduct, because TP and TN sit
at VDD, and their current flows through the error network out of the VREF pin. The
IBIAS current flows into the preset replica and is not part of the supply current.
The standby_current row's limit of 60 uA leaves about 40% over the highest figure
(ff).

### 5.4 Core

The core is signed off by `signoff run signoff/vco_core.toml`: no DRC error in
KLayout or in Magic's full rules, an LVS match of the layout against
cells/vco_core.spice and its three blocks, and the core's own rows below, run
on its resistive extraction. The planted layout fault, a replica device drawn
in a peak follower's place, is caught by LVS. The core is 103.9 by 381.4 um
(39,640 um2).

| Row | Limit | Unit | tt | ss | ff | Status |
|---|---|---|---|---|---|---|
| core_span, capacitance span across TP and TN, code 0 | at least 146 | fF | 311.6 | 329.7 | 283.4 | met |
| core_loss, parallel resistance across TP and TN at 2.44 GHz, codes 00 and 11, VTUNE 0.2 and 1.6 V | at least 2.8 | kohm | 1.61 | 1.42 | 1.77 | not met, in signoff/pending |

The tank is drawn as an RF layout. TP and TN are metal5 straps, 51 um wide, from
the coil pins on the top edge down over two columns of MIMs, one each side of
the axis, with each MIM's top plate stitched to its strap by a via4 array and
the top plates joined on metal4 under it. Each column holds, from the pins
down, the shunt MIM to VSS, the three coupling MIMs of the varactors and the
three bank MIMs, all with their bottom plates facing the axis. The devices
that join the two sides stand in the 37.6 um gap between the columns: the
fixed MIMs across the tank, the varactor rows, the pair, the enable switch,
the tail and the three bank switches, each switch between its two MIMs. The
shunt MIMs' bottom plates are one metal3 sheet across the gap, so every
branch closes its differential current where it stands. The varactor rows of
the two sides alternate and overlap on one n-well tap, so the well current of
one side returns into the other through that tap, and their gates are fed
from both ends and strapped on metal4 to their own side's plate. The pair is
interdigitated in the order ABBA ABBA ABBA with dummies. The detector, the
error network and the bank's bias resistors sit below the tank, the
followers and replicas in common centroid and XR1P and XR1N in halves about
the centre of one array with the other error resistors and dummies.

The resistive extraction has about 49,000 resistors, which is too slow for the
macro's transients, so the macro's benches simulate the folded
capacitance-only netlist and core_loss covers the wiring's resistance. The
core falls short of core_loss (saccade-tank design failures, items 20, 21 and
23). A scratch run of the vco bench at ss with 2 kohm across TP and TN, about
the wiring's share at the nominal code, still holds the setpoint (0.206 dB,
settling 40.8 ns, overshoot 14.8%, start-up 108 ns, one run before C_int was
raised), so the loop absorbs that loss.

Its layout, drawn by layout/vco_core.tcl with the procedures of
layout/primitives.tcl, is shown below (`make layout-png`).

![vco_core layout](doc/vco_core_layout.png)

## 6. Use

Two commands do all the set-up and checking on a fresh machine:

    make typ      # the whole VCO at typical, 700 ns from enable with a 10% reference step
    make test     # the measurement package's tests

`make layout` draws the core, `make netlist` extracts it and folds its fingers
into the netlist that the macro's benches simulate, `make route` writes the
straps' inductance into benches/route.spice, and `make pex` signs the core off
(DRC, LVS, resistive extraction and its own rows). `make corners` runs the vco
bench at ss, tt and ff, `make mc` the 30-sample mismatch run of the offset
bench, `make f0` the vco bench with the Gm2 path held off, `make crossings` the
block benches, the vco bench and the band bench at the crossed corners,
`make route-bounds` the tuning bench without the straps' inductance and with
their full self-inductance, `make layout-png` the picture of the layout, and
`make signoff` the whole sign-off of the core and the macro. `make model`
compiles the envelope model with OpenVAF and runs it once at its default
parameters. `make sweep-f` runs the F sweep of section 5.2 (about 25 minutes on
8 cores, outside CI) and writes doc/sweep_f.csv, doc/sweep_f.rst and
doc/sweep_f.png through sweeps/collect_f.py.

`make datasheet` runs doc/datasheet.py, which writes doc/datasheet.md and the
plots doc/envelope.png and doc/tuning.png from the last sign-off run in
build/signoff/saccade_tank/spec, with the F sweep from doc/sweep_f.csv. The make
variable DATASHEET_RUNS names further `signoff sim` output folders, whose rows
fill those that the sign-off run lacks.

## 7. Tools

The project needs these tools, which the machine provides:

| Tool | Use |
|---|---|
| signoff | the project's sign-off; only a last line of SIGNOFF PASS is signed off |
| ngspice | every bench, with the SKY130 models of the PDK |
| magic, netgen, klayout | the core's layout, extraction, LVS and DRC, run by the Makefile and signoff |
| tclsh with tcltest | the measurement package in meas/, its tests and the netlist folding |
| $PYTHON_EXE with the klayout module | the picture of the layout |
| openvaf | the Verilog-A envelope model, compiled by `make model` |
| /usr/bin/python3 with python3-matplotlib | the datasheet, the F sweep's table and the plots, installed from Debian by `make datasheet` and `make sweep-f` when missing |

.ci/run installs Tcl (tclsh and tcltest) from Debian where it is missing, runs
`make test`, draws and extracts the core (`make netlist`), compiles the model
(`make model`), checks benches/route.spice against the drawn straps
(`make route`), runs `signoff run` on signoff/vco_core.toml and
signoff/saccade_tank.toml, and prints signoff/pending and each bench's wall
time. It does not write the datasheet or run the F sweep.

## 8. Benches

The macro's benches are listed below. Each bench that holds the core runs it
extracted, with the other blocks as schematics with their wire-load estimates.

| Bench | Deck | What it runs |
|---|---|---|
| vco | benches/vco.sp | whole macro, 700 ns from EN, VREF up by 10% at 400 ns |
| tuning | benches/tuning.sp | whole macro started at VTUNE = 1.6 V, each bank code in turn with VTUNE held at one end, ramped to the other and held |
| offset | benches/offset.sp | the drawn core with its pair held off, DC null of detector, error network and integrator, then two 60 ns sine transients |
| ota | benches/ota.sp | the OTA closed through the error network's source resistance, loaded as in the macro |
| pushing | benches/pushing.sp | whole macro at tt, VDD stepped by 50 mV with a 1 ns edge |
| gm2_dc | benches/gm2_dc.sp | Gm2 cell with the bias block, output current into SRC against the error |
| standby | benches/standby.sp | whole macro with EN held low through its 1 kOhm for 300 ns, mean currents over the last 100 ns |
| model | benches/model.tcl | block fits of tank, tail, detector, error pair, integrator and Gm2 cell, the envelope model and the vco bench's transient, compared on the 2% settling time |
| core_cv | benches/core_cv.sp | the extracted core alone, capacitance across TP and TN at 2.44 GHz, code 0, VTUNE 0.2 and 1.6 V (signoff/vco_core.toml) |
| core_rc | benches/core_rc.sp | the core's resistive extraction alone with EN low, differential admittance across TP and TN at 2.44 GHz, codes 00 and 11, VTUNE 0.2 and 1.6 V (signoff/vco_core.toml) |
| band | benches/band.sp | whole macro with VTUNE held at 0.2 and 1.6 V at codes 00 and 11, outside sign-off at the crossed corners (make crossings) |

The vco, tuning, pushing, standby and band benches and the F = 0 sweep take the
coil, the straps' inductance, the loads, the pins' source impedances and the
start-up kick from benches/hookup.spice. The standby bench alters the hookup's enable source to stay
at 0 V. The figures are computed by the Tcl package in meas/ from the raw files,
as defined in saccade-tank measurements, sections 2 and 3. The block benches
benches/tank_caps_cv.sp and benches/integrator_step.sp are run by hand while a
block is designed (`make blocks`).

Benches that probe a net inside the drawn core name it as the extracted netlist
does, with the core's instance path and the block's net joined by an underscore
(v(xdut.xcore.xcaps_gp) for the varactor gate), so they do not run on the
schematic core.

## 9. Run notes

The run of .ci/run on a clean clone of 06bf23f with the lock beside it and an
empty HOME took 1252 s of wall time on 8 cores. It ended SIGNOFF OPEN for
vco_core, whose row core_loss is missed and listed in signoff/pending, with
DRC, LVS and the planted layout fault passing, and SIGNOFF PASS for
saccade_tank, with both planted faults of the macro caught (no_miller_cap by
integrator_stability, gm2_mirror_tenth by loss_control_weight). The macro's
bench times, from .ci/bench_times.tcl, are listed below. Each bench's time
limit in signoff/saccade_tank.toml is at least twice its longest run, because
two sign-off runs sharing these 8 cores took more than twice as long and timed
out at tighter limits. The core's two benches run in about a minute a corner on
the resistive extraction, and get 10 minutes each. A second run on a clean clone of 31bd82f,
whose sources differ only in documents and two unused lines of the layout
script, gave the same figures in 1158 s.

| Bench | Runs | Longest run (s) | All runs (s) |
|---|---|---|---|
| vco | 3 | 252 | 748 |
| tuning | 3 | 760 | 2257 |
| model | 3 | 286 | 830 |
| offset | 30 | 47 | 1300 |
| pushing | 1 | 186 | 186 |
| ota | 3 | 2 | 5 |
| standby | 3 | 1 | 3 |
| gm2_dc | 3 | 2 | 4 |

The extracted core folded by `make netlist` has 22 transistors against 1,002 in
Magic's own netlist, with the same 378 capacitors, and the vco bench runs in a
few minutes on it instead of more than 30. The folding keeps every extracted
capacitor and each device's total width, junction areas and perimeters, and
gives a folded transistor its finger count as nf, so that the kit's mismatch
scales with the whole gate area as it does for separate fingers. MOS
capacitors (the varactors) fold with m instead, because the kit's model of one
wide device with nf fingers loses its Q at low VTUNE (saccade-tank design
failures, item 22). The benches of the core before its RF redraw simulated the
varactors folded with nf, so their tank was lossier at low VTUNE than drawn.

The envelope and the common mode were read from the raw files of the sign-off
run above. In the vco bench the start-up peaks at 0.789 V peak differential at
tt (130% of final, 57 ns after the start of the run), 0.788 V at ss (128%,
67 ns) and 0.826 V at ff (140%, 51 ns), while the Gm2 cell's current ramps in.
When the integrator joins, at about 85 ns after EN, it pulls the error out
quickly, and the envelope dips to 0.518 V at tt, 0.513 V at ss and 0.490 V at
ff (86%, 84% and 83% of final) before it rings in by about 150 ns
(doc/envelope.png). The dip is within the startup row and is listed in
signoff/pending. The steady 2f common mode on TP and TN is 11 to 12 mV pp at
every corner. The tuning bench starts up at VTUNE = 1.6 V, so the
varactor_stress row judges the oxide stress of that start-up.

The bank switch nodes of bit 0 were read from a tuning run at ss and at ff with
both nodes probed, on the redrawn core (one run each, before C_int was raised
to 1.42 pF). During the start-up, with both bits
off, the lowest node voltage is 0.531 V at ss and 0.719 V at ff, and the
highest 1.08 and 1.25 V, so the junctions stay reverse-biased and no terminal
is more than 1.25 V from the grounded gate. When bit 0 turns off at a code
change, its gate edge kicks the nodes to -0.45 V at ss and -0.50 V at ff before
the divider pulls them up to half of VDD, which is listed in signoff/pending.

The tuning bench was also run at both bounds of the straps' inductance
(`make route-bounds`, one run a corner). Without it the best code covers the
band by 31.6, 40.7 and 12.3 MHz at tt, ss and ff, and with the straps' full
self-inductance and no mutual inductance by 43.1, 52.3 and 24.0 MHz, against
38.9, 48.1 and 19.8 MHz in the sign-off run.

The IBIAS pin rose to about 4 V at ss in the benches before the bias block's
steering switches became LVT devices (saccade-tank design failures, item 18).
The standby run of the sign-off above takes its figures with the fix.

The crossing runs of the block benches and of the whole macro (make crossings)
are recorded in saccade-tank crossing runs. At ss with res and cap low the vco
bench overshoots by 21.5% after the step, and at ff, 1.62 V and 85 C the Gm2
cell's slope falls to 13.1 mS, so F falls to about 0.45 there. Both are listed
in signoff/pending.
