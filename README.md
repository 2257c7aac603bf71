# saccade-tank

saccade-tank is a 2.44 GHz LC VCO hard macro on SKY130 for a low-power radio
transceiver. An NMOS cross-coupled pair drives a differential tank made of an
off-core 2 nH coil, AC-coupled pfet_01v8 inversion-mode varactors and a 2-bit
cap_mim_m3_1 bank. The amplitude loop uses loss-control feedback. A peak detector
and its replica measure the envelope, a two-stage Miller OTA integrates the error
onto the tail gate VCTRL, and a degenerated Gm2 cell feeds the same error straight
into the tail current through a mirror of gain 27.5, so the detected amplitude also
acts on the tank's loss at once. The pair, tail, varactors, bank and detector are
drawn as one core, vco_core, by a Magic Tcl script, and the macro is signed off
on the core's extracted netlist.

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

## 1. Use

Two commands do all the set-up and checking on a fresh machine:

    make typ      # the whole VCO at typical, 700 ns from enable with a 10% reference step
    make test     # the measurement package's tests

`make layout` draws the core, `make netlist` extracts it and folds its fingers
into the netlist that the macro's benches simulate, and `make pex` signs the
core off (DRC, LVS, extraction and its own row). `make corners` runs the vco
bench at ss, tt and ff, `make mc` the 30-sample mismatch run of the offset
bench, `make f0` the vco bench with the Gm2 path held off, `make crossings` the
block benches at the crossed corners, `make layout-png` the picture of the
layout, and `make signoff` the whole sign-off of the core and the macro.
`make model`, `make sweep-f` and `make datasheet` fail with a message, because
those parts are not built yet.

The project needs these tools, which the machine provides:

| Tool | Use |
|---|---|
| signoff | the project's sign-off; only a last line of SIGNOFF PASS is signed off |
| ngspice | every bench, with the SKY130 models of the PDK |
| magic, netgen, klayout | the core's layout, extraction, LVS and DRC, run by the Makefile and signoff |
| tclsh with tcltest | the measurement package in meas/, its tests and the netlist folding |
| $PYTHON_EXE with the klayout module | the picture of the layout |

.ci/run installs Tcl (tclsh and tcltest) from Debian where it is missing, runs
`make test`, draws and extracts the core (`make netlist`), runs
`signoff run` on signoff/vco_core.toml and signoff/saccade_tank.toml, and prints
signoff/pending and each bench's wall time.

## 2. Pins

The macro's pins are listed below. The coil, the loads and the source impedances
belong to the benches.

| Pin | Direction | Use |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| TP, TN | analog inout | coil ends and LO outputs, common mode at VDD |
| VTUNE | analog in | 0.2 to 1.6 V, frequency falls as VTUNE rises |
| B1, B0 | static in | bank code, 1 adds about 125 fF per LSB |
| EN | static in | high runs the macro, low turns it off and presets VCTRL (the disabled current is not characterized yet) |
| IBIAS | analog in | 20 uA sunk, from a source of at least 1 MOhm |
| VREF | analog in | 0.60 V for the 0.6 V peak differential setpoint, through 1 kOhm |
| VCTRL | analog out | tail gate, for a slaved Q-enhanced filter |

While EN is low the tail is cut, NBIAS is held at VSS and VCTRL is preset from a
tail replica to about 0.75 mA, well under the running tail current. When EN rises the tank
starts from the preset, the Gm2 cell's current ramps in over about 20 to 50 ns
and brings the amplitude near the setpoint under proportional control, and the
integrator's output stage joins about 90 ns after EN to remove the static error.

## 3. Results

The figures below come from the sign-off run `signoff run signoff/saccade_tank.toml`
on the sources as committed, at the ss, tt and ff corners of the specification.
The drawn core (pair, tail, varactors, bank and detector) is simulated from its
extracted layout, with Magic's capacitance and its fingers folded by
`make netlist`. The integrator, the Gm2 cell and the bias block are schematics
with junction areas and wire-load estimates, so signoff's own table labels the
rows as schematic. The mismatch row is 30 fixed-seed samples at tt. No figure
comes from the model, which does not exist yet. The table gives each row at each
corner that it runs at.

| Row | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|
| oscillation_tt, freq_ghz | 2.400 to 2.4835 GHz | 2.4389 | | | met |
| amplitude_tt, amp_dev_db | -1 to 1 dB | 0.237 | | | met |
| amplitude, amp_dev_db | -1 to 1 dB | 0.237 | 0.238 | -0.001 | met |
| amplitude_codes, tuning amp_dev_db | -1 to 1 dB | 0.271 to 0.295 | 0.330 to 0.381 | -0.014 to 0.021 | met |
| amplitude_mismatch, sigma of amp_err_db | at most 0.333 dB | 0.096 | | | met |
| amplitude_spread_db (goal) | at most 1.0 dB | 0.538 | | | met |
| tuning, cover_mhz | at least 0 MHz | 28.2 | 54.0 | 36.6 | met |
| settling, settle_ns | at most 250 ns | 39.2 | 58.6 | 39.6 | met, and the 100 ns stretch row |
| overshoot, overshoot_pct | at most 20% | 0.007 | 0.003 | 0.014 | met |
| startup, startup_ns | at most 400 ns | 117.3 | 129.1 | 119.0 | met |
| integrator_stability, pm_deg | at least 45 deg | 56.6 | 68.5 | 49.5 | met |
| hd3, hd3_dbc | at most -30 dBc | -39.5 | -40.2 | -41.6 | met |
| supply_current, idd_ma | at most 7 mA | 3.83 | | | met |
| pushing, mhz_per_v (stretch) | at most 30 MHz/V | 27.6 | | | met |
| model_agreement | at most 20% | | | | not built |
| varactor_stress, vg_peak_v (project row) | at most 1.95 V | 1.916 | 1.923 | 1.906 | met |
| gm2_balance, i_balance_ma (project row) | at most 1.75 mA | 1.19 | 0.82 | 1.41 | met |

The goal amplitude_spread_db is the larger excursion of the amplitude rows from
amplitude_tt (0.237 dB) over corners and codes, plus three sigma of the mismatch
row. The highest amplitude is 0.381 dB (ss) and the lowest -0.014 dB (ff), so
the larger excursion is 0.251 dB below, and with 0.287 dB of mismatch the spread
is 0.538 dB.

The core is signed off by `signoff run signoff/vco_core.toml`, which ends
SIGNOFF PASS: no DRC error in KLayout or in Magic's full rules, an LVS match of
the layout against cells/vco_core.spice and its three blocks, and the core's own
row core_span (capacitance span across TP and TN, code 0, at least 146 fF) met
with 330.5, 348.1 and 301.9 fF at tt, ss and ff. The planted layout fault, a replica device drawn in a peak
follower's place, is caught by LVS. The core is 91,283 um2. Its layout, drawn by
layout/vco_core.tcl, is shown below (`make layout-png`).

![vco_core layout](doc/vco_core_layout.png)

## 4. Benches

The macro's benches are listed below. Each runs on the extracted core with the
other blocks as schematics with their wire-load estimates.

| Bench | Deck | What it runs |
|---|---|---|
| vco | benches/vco.sp | whole macro, 700 ns from EN, VREF up by 10% at 400 ns |
| tuning | benches/tuning.sp | whole macro started at VTUNE = 1.6 V, each bank code in turn with VTUNE held at one end, ramped to the other and held |
| offset | benches/offset.sp | the drawn core with its pair held off, DC null of detector, error network and integrator, then two 60 ns sine transients |
| ota | benches/ota.sp | the OTA closed through the error network's source resistance, loaded as in the macro |
| pushing | benches/pushing.sp | whole macro at tt, VDD stepped by 50 mV with a 1 ns edge |
| gm2_dc | benches/gm2_dc.sp | Gm2 cell with the bias block, output current into SRC against the error |
| core_cv | benches/core_cv.sp | the extracted core alone, capacitance across TP and TN at 2.44 GHz, code 0, VTUNE 0.2 and 1.6 V (signoff/vco_core.toml) |

The vco, tuning and pushing benches and the F = 0 sweep take the coil, the loads,
the pins' source impedances and the start-up kick from benches/hookup.spice. The
figures are computed by the Tcl package in meas/ from the raw files, as defined in
saccade-tank measurements, sections 2 and 3. The block benches
benches/tank_caps_cv.sp and benches/integrator_step.sp are run by hand while a
block is designed (`make blocks`).

Benches that probe a net inside the drawn core name it as the extracted netlist
does, with the core's instance path and the block's net joined by an underscore
(v(xdut.xcore.xcaps_gp) for the varactor gate), so they do not run on the
schematic core.

## 5. Run notes

A run of .ci/run on a clean clone with an empty HOME took 707 s of wall time on
8 cores and ended SIGNOFF PASS for vco_core and SIGNOFF OPEN for saccade_tank,
with only model_agreement open. The macro's bench times, from
.ci/bench_times.tcl, are listed below. Each bench's time limit in
signoff/saccade_tank.toml is at least four times its longest run, because two
sign-off runs sharing these 8 cores took more than twice as long and timed out
at tighter limits.

| Bench | Runs | Longest run (s) | All runs (s) |
|---|---|---|---|
| vco | 3 | 178 | 527 |
| tuning | 3 | 596 | 1770 |
| offset | 30 | 39 | 930 |
| ota | 3 | 2 | 5 |
| pushing | 1 | 128 | 128 |
| gm2_dc | 3 | 1 | 2 |

The extracted core folded by `make netlist` has 22 transistors against 1,052 in
Magic's own netlist, with the same 363 capacitors, and the vco bench runs in a
few minutes on it instead of more than 30. The folding keeps every extracted capacitor and each device's
total width, junction areas and perimeters, and gives the folded device its
finger count as nf, so that the kit's mismatch scales with the whole gate area
as it does for separate fingers.

The offset bench was also run once at each corner without mismatch
(`signoff sim signoff/saccade_tank.toml offset --samples 0`, extracted core). The
ERRP/ERRN common mode is 0.531 V at tt, 0.456 V at ss and 0.612 V at ff. The Gm2
cell's tail has 0.91, 0.60 and 1.20 V across it, and the OTA's tail 0.65, 0.40
and 0.88 V. The detector gain k is 0.365, 0.375 and 0.356.

The envelope and the common mode were read from the raw files of the sign-off
run. In the vco bench the start-up peaks at 0.828 V peak differential at tt and
0.829 V at ff, 36 ns after EN, while the Gm2 cell's current ramps in, and at
0.847 V at ss, 90 ns after EN, when the integrator joins. The steady 2f common
mode on TP and TN is 15 to 16 mV pp at every corner. The tuning bench starts up
at VTUNE = 1.6 V, so the varactor_stress row judges the oxide stress of that
start-up.

The bank switch nodes were read from a tuning run at ss and at ff with the same
netlists and extra probes (bit 0, extracted core). During the start-up, with
both bits off, the lowest node voltage is 0.539 V at ss and 0.735 V at ff, and
the highest 1.13 and 1.34 V, so the junctions stay reverse-biased and no
terminal is more than 1.34 V from the grounded gate. With the bit on, the nodes
sit at 21 to 33 mV. When bit 0 turns off at a code change, its gate edge kicks
the nodes to -0.39 V at ss and -0.49 V at ff before the divider pulls them up to
half of VDD, which is listed in signoff/pending.

The crossing runs of each block's shortest bench (make crossings) are recorded
in saccade-tank crossing runs. The Gm2 cell misses the project's gm2_balance row
at ff, 1.62 V and 85 C, which is listed in signoff/pending.

The technique was compared on the extracted core with `make f0`, which puts both
Gm2 inputs on ERRN (F = 0 at the same standing current). With F = 0 the loop
settles in 20.5, 44.1 and 34.7 ns at tt, ss and ff with 1.27, 0.10 and 2.89%
overshoot, against 39.2, 58.6 and 39.6 ns with at most 0.014% at the nominal F.
The Gm2 path therefore damps the step but still slows settling, and the balance
of integrator against Gm2 is listed in signoff/pending.

The coil model in benches/coil.spice is two uncoupled 1 nH halves with 307 ohm
across TP and TN. Its common-mode inductance (0.5 nH) is larger than a coupled
centre-tapped coil's, the worst case for the second-harmonic common mode that the
detector reads. The tank's common-mode shunt capacitors keep that common mode
small with this coil.
