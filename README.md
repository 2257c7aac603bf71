# saccade-tank

saccade-tank is a 2.44 GHz LC VCO hard macro on SKY130 for a low-power radio
transceiver. An NMOS cross-coupled pair drives a differential tank made of an
off-core 2 nH coil, AC-coupled pfet_01v8 inversion-mode varactors and a 2-bit
cap_mim_m3_1 bank. The amplitude loop uses loss-control feedback. A peak detector
and its replica measure the envelope, a two-stage Miller OTA integrates the error
onto the tail gate VCTRL, and a degenerated Gm2 cell feeds the same error straight
into the tail current through a mirror of gain 27.5, so the detected amplitude also
acts on the tank's loss at once.

```
                 VDD (coil centre tap)
                  |
      +---- coil 2 nH, Q 10 (off core, in benches) ----+
      |                                                |
     TP ----+--------------+---------------+---------- TN
            |              |               |
        core_pair      tank_caps        env_det ---- ERRP, ERRN ----+--------------+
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

`make corners` runs the same transient at ss, tt and ff, `make mc` the 30-sample
mismatch run of the offset bench, `make f0` the vco bench with the Gm2 path held
off, and `make signoff` the whole sign-off. `make layout`, `make pex`,
`make model`, `make sweep-f` and `make datasheet` fail with a message, because
those parts are not built yet.

The project needs these tools, which the machine provides:

| Tool | Use |
|---|---|
| signoff | the project's sign-off; only a last line of SIGNOFF PASS is signed off |
| ngspice | every bench, with the SKY130 models of the PDK |
| tclsh with tcltest | the measurement package in meas/ and its tests |

.ci/run installs Tcl (tclsh and tcltest) from Debian where it is missing, runs
`make test`, then `signoff run signoff/saccade_tank.toml`, and prints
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

## 3. Results

All figures below are from the schematic with junction areas and wire-load
estimates, none from an extracted layout or the model, which do not exist yet.
They come from the sign-off run `signoff run signoff/saccade_tank.toml` made by
.ci/run on the sources as committed, at the ss, tt and ff corners of the specification; the
mismatch row is 30 fixed-seed samples at tt. The table gives each row at each corner that it runs at.

| Row | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|
| oscillation_tt, freq_ghz | 2.400 to 2.4835 GHz | 2.4429 | | | met |
| amplitude_tt, amp_dev_db | -1 to 1 dB | 0.037 | | | met |
| amplitude, amp_dev_db | -1 to 1 dB | 0.037 | -0.586 | 0.451 | met |
| amplitude_codes, tuning amp_dev_db | -1 to 1 dB | 0.380 to 0.956 | 0.052 to 1.070 | 0.478 to 0.732 | missed at ss |
| amplitude_mismatch, sigma of amp_err_db | at most 0.333 dB | 0.248 | | | met |
| amplitude_spread_db (goal) | at most 1.0 dB | 1.78 | | | missed |
| tuning, cover_mhz | at least 0 MHz | 68.9 | 79.7 | 86.7 | met |
| settling, settle_ns | at most 250 ns | 45.1 | 62.0 | 46.3 | met, and the 100 ns stretch row |
| overshoot, overshoot_pct | at most 20% | 0.005 | 0.004 | 0.016 | met |
| startup, startup_ns | at most 400 ns | 54.6 | 81.7 | 58.2 | met |
| integrator_stability, pm_deg | at least 45 deg | 62.6 | 73.4 | 57.0 | met |
| hd3, hd3_dbc | at most -30 dBc | -37.6 | -38.1 | -40.2 | met |
| supply_current, idd_ma | at most 7 mA | 3.65 | | | met |
| pushing, mhz_per_v (stretch) | at most 30 MHz/V | 56.3 | | | missed |
| model_agreement | at most 20% | | | | not built |
| varactor_stress, vg_peak_v (project row) | at most 1.95 V | 1.872 | 1.875 | 1.865 | met |
| gm2_balance, i_balance_ma (project row) | at most 1.75 mA | 1.19 | 0.82 | 1.41 | met |

The rows that are not met, and every part of the specification that is not built
yet, are listed in signoff/pending, which CI prints.

The technique was compared on transistors at tt with `make typ` and `make f0`.
Both runs are of the schematic at tt. With the Gm2 path at its nominal weight
the envelope settles in 45.1 ns with 0.005% overshoot and starts up in 54.6 ns.
With both Gm2 inputs on ERRN (F = 0, same standing current) it settles in 35.3 ns
with 0.005% overshoot and starts up in 60.9 ns. The Gm2 path therefore shortens
start-up but does not speed settling at tt in this first circuit, because the
integrator's compensation zero already gives the loop a proportional term of
similar weight (see saccade-tank design failures, section 9).

The proportional loop gain F = K k a N Gm2 is built from these figures of the
schematic. K is the change of envelope over the change of supply current across
the reference step of the vco bench, 203, 199 and 203 ohm at tt, ss and ff. k is
the detector gain from the offset bench, 0.364, 0.373 and 0.355. a is the error
network's ratio, 0.45. N Gm2 is the slope of the Gm2 output at balance from the
gm2_dc bench, 31.8, 30.4 and 28.0 mS. F is therefore 1.06 at tt, 1.01 at ss and
0.91 at ff.

## 4. Benches

| Bench | Deck | What it runs |
|---|---|---|
| vco | benches/vco.sp | whole macro, 700 ns from EN, VREF up by 10% at 400 ns |
| tuning | benches/tuning.sp | whole macro started at VTUNE = 1.6 V, each bank code in turn with VTUNE held at one end, ramped to the other and held |
| offset | benches/offset.sp | DC null of detector, error network and integrator, then a 20 ns detector transient for k |
| ota | benches/ota.sp | the OTA closed through the error network's source resistance, loaded as in the macro |
| pushing | benches/pushing.sp | whole macro at tt, VDD stepped by 50 mV with a 1 ns edge |
| gm2_dc | benches/gm2_dc.sp | Gm2 cell with the bias block, output current into SRC against the error |

The vco, tuning and pushing benches and the F = 0 sweep take the coil, the loads,
the pins' source impedances and the start-up kick from benches/hookup.spice. The
figures are computed by the Tcl package in meas/ from the raw files, as defined in
saccade-tank measurements, sections 2 and 3. The block benches
benches/tank_caps_cv.sp and benches/integrator_step.sp are run by hand while a
block is designed.

## 5. Run notes

A run of .ci/run on a clean clone with an empty HOME took 245 s of wall time on
8 cores and ended SIGNOFF OPEN. Its bench times, from .ci/bench_times.tcl, are
listed below.

| Bench | Runs | Longest run (s) | All runs (s) |
|---|---|---|---|
| vco | 3 | 86 | 247 |
| tuning | 3 | 227 | 678 |
| offset | 30 | 6 | 137 |
| ota | 3 | 1 | 2 |
| pushing | 1 | 47 | 47 |
| gm2_dc | 3 | 1 | 2 |

The offset bench was also run once at each corner without mismatch
(`signoff sim signoff/saccade_tank.toml offset --samples 0`). The ERRP/ERRN common
mode is 0.530 V at tt, 0.445 V at ss and 0.616 V at ff. The Gm2 cell's tail has
0.91, 0.61 and 1.20 V across it, and the OTA's tail 0.65, 0.42 and 0.89 V.

The supply current is 3.65 mA at tt. The tail current at each corner is not
recorded yet. The envelope peaks during start-up at 1.09 V peak differential at
tt and ff and 0.87 V at ss, about 24 ns after EN (vco bench, read from its raw
files). The tuning bench starts up at VTUNE = 1.6 V, so the varactor_stress row
judges the oxide stress of such a start-up.

The coil model in benches/coil.spice is two uncoupled 1 nH halves with 307 ohm
across TP and TN. Its common-mode inductance (0.5 nH) is larger than a coupled
centre-tapped coil's, which raises the second-harmonic common mode that the
detector reads and so the spread of amplitude over code and VTUNE.
