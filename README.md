# TUSMIX

TUSMIX is a 24 GHz receive mixer hard macro on IHP SG13G2 for a duty-cycled
wireless sensor node. It converts 24 GHz RF with a 21.6 GHz LO to a 2.4 GHz IF
with about 7 dB of conversion gain after trim, drawing about 11.9 mW while
listening at typical and 1.6 uA in power-down at the fast corner, almost all of
it the trim logic's leakage.

The core is a single-ended npn13G2 cascode mixer. RF drives the bases of the
common-emitter stage Q1 (four instances, each with a DC emitter resistor that a
capacitor bypasses at 24 GHz), the LO drives the base of the common-base
transistor Q2, and the IF is taken at Q2's collector across an rsil load. An
emitter follower drives the next stage (200 ohm in parallel with 150 fF). Q1's
current comes from a delta-VBE reference through a 1:1 mirror, so it rises with
temperature and does not follow the supply, and a 5-bit current-steering trim
DAC from the same reference divides it against a bleeder that takes the rest of
a load current set by an rsil feed from the supply. Two matched HBT peak detectors and a
StrongARM comparator let a successive-approximation search in tusmix_cal
(SystemVerilog, rtl/tusmix_cal.sv) set the trim code from a -32 dBm calibration
tone, and EN powers the macro down between listen windows. The datasheet for
users of the macro is [doc/datasheet.rst](doc/datasheet.rst).

```
 RF 50R -- rf_match (1.3 nH, Q 15; cap_cmim) --+
                                               |        VLOAD (load header)
 LO 50R --(cap_cmim divider)-- Q2 base         |          |
                                |         tusmix_core     RL rsil
                            Q2 (common base) <-- VCAS     |
                                |                         +-- IF node --+-- RBC -- bleeder (3) <-- VBBL
                            Q1 (4 x, common emitter) <-- VBRF           |
                                |                    tusmix_ifbuf (RC, follower, cascode) --> IF (200R || 150f)
                        570 ohm rsil || 0.49 pF each                               |
                                                                          tusmix_pdet (IF) --+
 REF 50R (unterminated) ------------------------------------------------> tusmix_pdet (REF) -+--> tusmix_cmp --> CMP
                                                                                                   ^ CLK, EN
 tusmix_cal (SAR) --> CODE[4:0] --> tusmix_bias (delta-VBE reference, rsil load feed, 1:1 reference, 5-bit DAC of npn sinks and lv PMOS pairs) --> VBRF VBBL VCAS VBEF VBDET
 EN, CAL ----> tusmix_pwr (level shifters, headers, clamps, pull-downs, one-shot) --> VBIAS VDBIAS VLOAD VDET FC FCB BOFF
```

tusmix_core and tusmix_bias are drawn ([doc/tusmix_core.md](doc/tusmix_core.md),
[doc/tusmix_bias.md](doc/tusmix_bias.md)). Each passes DRC and LVS in its own
configuration, and every macro bench simulates both as extracted from their
layouts.

## Results

The figures below come from the sign-off run that `bash .ci/run` made on commit
cdbd5c4 in a fresh clone with an empty HOME (`signoff run signoff/tusmix.toml`,
bench named in the last column). Every macro bench simulates tusmix_core and
tusmix_bias extracted from their layouts and the other blocks from their
schematics. Rows marked model come from the behavioural model that the trim
and spread benches fit at each corner. The corners are tt (2.5 V, 27 C), slow
(ss, wcs, 2.3 V, -20 C), fast (ff, bcs, 2.7 V, 85 C), slow_hot (ss, wcs,
2.3 V, 85 C) and fast_cold (ff, bcs, 2.7 V, -20 C); rows marked 2.7 V run at
2.7 V at each. The run ends in SIGNOFF OPEN: every item that fails is listed
with its reason in [signoff/pending](signoff/pending), which CI prints.

| Figure | Limit | tt | slow | fast | slow_hot | fast_cold | Run |
|---|---|---|---|---|---|---|---|
| Conversion gain before trim, code 16, RF -40 dBm (dB) | at least 5 at tt | 8.42 |  |  |  |  | mixer, extracted core and bias |
| Same, 6 mismatch samples a corner (dB) | at least 0 | 8.09 to 9.09 | 7.00 to 8.17 | 8.67 to 9.55 | 5.21 to 6.40 | 9.55 to 10.53 | mixer, samples |
| Gain after trim at the code found, RF -40 dBm (dB) | at least 5 | 6.90 | 7.22 | 6.87 | 7.38 | 7.11 | trim, extracted core and bias |
| Model law: largest step (dB) | at most 0.5 | 0.429 | 0.411 | 0.436 | 0.428 | 0.391 | trim (model) |
| Model law: range, code 0 to 31 (dB) | at least 1 | 5.19 | 5.09 | 5.34 | 6.40 | 4.44 | trim (model) |
| Model error at the code found and code 16 (dB) | at most 1 | 0.040 | 0.010 | 0.076 | 0.193 | 0.054 | trim |
| Gain after trim, 6 samples (dB, model) | at least 5 (stretch) | 6.67 to 7.18 | 6.84 to 7.11 | 6.74 to 7.36 | 6.61 to 7.47 | 6.64 to 8.02 | spread (model) |
| Wake-up to 2% current and 5 mV IF DC (ns) | at most 200 | 39.4 | 44.7 | 32.9 | 53.7 | 30.9 | wakeup, extracted |
| Reference settled before the load header closes (ns) | at least 0 (project) | 9.5 | 1.5 | 10.8 | 8.6 | 2.2 | wakeup |
| Highest HBT VCE at 2.7 V (V) | at most 1.5 | 1.82 | 1.79 | 1.84 | 1.76 | 1.86 | headroom |
| Highest HBT base in power-down (mV) | at most 0.1 V | 1.5 | 3.5 | 0.6 | 4.7 | 0.3 | powerdown |
| Power-down current, both supplies, with the routed SAR logic (uA) | at most 2 at fast |  |  | 1.63 |  |  | powerdown |
| Active power, both supplies (mW) | at most 16 at tt | 11.86 |  |  |  |  | mixer |
| Input 1 dB compression, code 16 (dBm) | at least -28 at tt | -24.27 |  |  |  |  | compression |
| Wrong comparator decisions at codes 0 and 31 (1 dB margin counted) | 0 | 0 | 0 | 0 | 1 | 1 | calcheck |
| REF over the IF at code 0, -32 dBm (dB) | at least 1 (project) | 2.82 | 3.79 | 2.20 | 5.88 | 0.84 | calcheck |
| IF over REF at code 31, -32 dBm (dB) | at least 1 (project) | 2.44 | 1.38 | 3.20 | 0.67 | 3.60 | calcheck |
| IF node DC at code 16, own supply (V) | 1.05 to 1.45 (project) | 1.260 | 1.243 | 1.268 | 1.207 | 1.354 | mixer |
| IF node DC at code 0, own supply (V) | 1.05 to 1.45 (project) | 1.252 | 1.244 | 1.245 | 1.155 | 1.370 | trim (fit run) |
| IF node DC at code 31, own supply (V) | 1.05 to 1.45 (project) | 1.291 | 1.263 | 1.324 | 1.195 | 1.358 | trim (fit run) |
| IF node DC at code 0, 2.7 V (V) | 1.05 to 1.45 (project) | 1.315 | 1.375 | 1.246 | 1.283 | 1.370 | headroom |
| IF node DC at code 31, 2.7 V (V) | 1.05 to 1.45 (project) | 1.352 | 1.393 | 1.324 | 1.415 | 1.360 | headroom |
| Least VCE of Q2 at code 31, 2.7 V (V) | at least 0.35 (project) | 0.62 | 0.70 | 0.54 | 0.73 | 0.59 | headroom |
| Mirror outputs below the gate line (V) | at least 0 (project) | 0.367 | 0.130 | 0.583 | 0.089 | 0.632 | mixer |
| Detector slope at 35.6 mV (mV/dB) | at least 15 (project) | 16.6 | 14.2 | 17.6 | 10.9 | 21.8 | pdet |
| LO residue at the IF rectifier (%) | at most 2 (project) | 0.41 | 0.15 | 0.89 | 0.17 | 0.84 | calcheck |
| Detector pair offset, sigma of 30 samples (mV) | at most 3.6 (project) | 2.15 |  |  |  |  | pdet_offset |
| Comparator offset, sigma of 30 samples (mV) | at most 1 | 0.49 |  |  |  |  | comparator |
| SSB noise figure, estimate (dB) | at most 14 (stretch) | 20.3 |  |  |  |  | noise |
| Code found by the search (model's target) | | 7 | 14 | 5 | 25 | 2 | trim |
| Bleeder current at code 31, LO on (mA) | | 0.378 | 0.412 | 0.264 | 0.002 | 0.968 | trim |
| Q1 programmed current at code 16 (mA) | | 0.453 | 0.343 | 0.613 | 0.483 | 0.434 | mixer |
| LO at the IF port (mV) | | 19.2 | 12.8 | 29.6 | 13.6 | 26.5 | mixer |
| IF second harmonic (dBc) | | -48.7 | -47.2 | -45.8 | -43.7 | -49.2 | mixer |
| IF third harmonic (dBc) | | -66.0 | -63.4 | -78.9 | -66.4 | -61.2 | mixer |
| Active power at each corner (mW) | | 11.86 | 8.88 | 15.76 | 8.80 | 16.28 | mixer |

Over corners and samples the gain at code 16 spans 5.32 dB before trim (goal
untrimmed_spread_db), and the model's gain after trim spans 1.41 dB (goal
trim_spread_db, at most 3). The trim range less the untrimmed spread is
-0.89 dB against the goal of at least 1 (trim_range_margin_db, pending).

Open against the specification (signoff/pending): the delta-VBE reference's
QT2 sees up to 1.86 V at 2.7 V; the trim range does not clear the calibration
target by 1 dB at both ends, so calcheck counts one error at slow_hot (code 31
0.67 dB above REF) and one at fast_cold (code 0 0.84 dB below REF); the
detector slope is under 15 mV/dB at slow and slow_hot. The crossings in
doc/crossings.rst and the gain laws in doc/gainlaw_*.md were run on commit
f26344a, before the delta-VBE reference, and have not been run again. The
step convergence is in doc/convergence_tt.md.

![Gain against code at the five corners](doc/datasheet_gain_code.png)

![tusmix_core layout](doc/tusmix_core_layout.png)

![tusmix_bias layout](doc/tusmix_bias_layout.png)

## Ports

| Port | Domain | Direction | Use |
|---|---|---|---|
| VDD | 2.3 to 2.7 V | supply | everything but comparator and logic |
| VDDL | 1.2 V | supply | comparator, level shifter inputs, code inverters |
| VSS | 0 V | ground | |
| RF | 50 ohm | in | 24 GHz, -40 dBm in use, -32 dBm calibration tone |
| LO | 50 ohm | in | 21.6 GHz, 0 dBm available |
| IF | next stage | out | 2.4 GHz into 200 ohm in parallel with 150 fF |
| REF | 50 ohm source, unterminated | in | 2.4 GHz, 35.6 mV on the pad, calibration only |
| CAL | VDDL | in | high while the trim search runs; biases the detectors |
| CLK | VDDL, from 50 ohm | in | comparator clock, 50 MHz, stopped in power-down |
| EN | VDDL | in | high is active |
| CODE[4:0] | VDDL | in | trim code from tusmix_cal (reset value 16), higher code gives more gain |
| CMP | VDDL | out | 1 when the IF detector is above the reference detector |

## Running it

The project needs the `signoff` command (the sign-off tool of this workplace),
ngspice 45, xschem, Magic, Icarus Verilog, Yosys, OpenROAD with
OpenROAD-flow-scripts under `$FLOW_HOME`, KLayout, the IHP SG13G2 kit under
`$PDK_ROOT` and Python 3 with the packages of requirements.txt (cocotb among
them). Only a run
whose last line reads SIGNOFF PASS is signed off. The CI run of cdbd5c4 ends in
SIGNOFF OPEN for signoff/tusmix.toml (37 of 42 rows met, one of two goals with
bounds, 4 of 4 planted faults; every miss is in signoff/pending) and in SIGNOFF
PASS for signoff/tusmix_core.toml (with its planted LVS fault) and
signoff/tusmix_bias.toml. It took 56.7 minutes on 8 cores and 312 CPU minutes,
over the 200 that a 2-core machine would finish inside CI's 120 minutes
(pending row ci_cpu).

On a fresh machine:

| Command | What it does |
|---|---|
| `make main` | netlists the schematics, draws the layouts and simulates the whole macro at typical, printing its conversion gain |
| `bash .ci/run` | installs what the project uses, then runs `make check`: netlists, unit tests, and `signoff run` on each configuration in signoff/ |

`make layout` draws tusmix_core and tusmix_bias with Magic into build/layout,
and `make flow` places and routes tusmix_cal with the stock OpenROAD flow into
build/sar_flow and times it at the slow and fast corners. `make datasheet
COMMIT=...` writes the datasheet's figures table and plots from a finished
sign-off run in build/signoff/tusmix.
`make gainlaw` records the gain at all 32 codes of the whole macro at tt,
`make gainlaw-corners` the law of the signal path at slow and fast and with the
input inductor at 80% and 120%, `make convergence` the mixer gain against the
time step, and `make crossings` each block's shortest bench at the crossings of
the corner ranges. None of these runs in CI. Single benches run with
`signoff sim signoff/tusmix.toml BENCH --corner tt`.

## Layout of the project

| Path | Contents |
|---|---|
| xschem/ | one schematic per leaf block |
| layout/ | one Magic Tcl script per drawn block (tusmix_core, tusmix_bias) |
| rtl/ | tusmix_cal, the SAR search logic |
| flow/ | OpenROAD flow configuration, constraints and timing script of tusmix_cal |
| spice/tusmix.spice | the macro top above the leaf blocks |
| spice/tusmix_cal.spice | routed tusmix_cal as kit cells, generated by flow/run.sh |
| benches/ | ngspice decks, one per bench |
| tusmix/ | measurements, the model and its fit, the model, trim, spread and logic benches, the datasheet script (Python) |
| tests/ | unit tests of the measurements; tests/cases holds their inputs, tests/faults the planted faults |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design notes, design review, block notes, gain laws, crossings, layouts |
