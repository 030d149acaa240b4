# TUSMIX

TUSMIX is a 24 GHz receive mixer hard macro on IHP SG13G2 for a duty-cycled
wireless sensor node. It converts 24 GHz RF with a 21.6 GHz LO to a 2.4 GHz IF
with about 7 dB of conversion gain after trim, drawing about 10.5 mW while
listening and 1.6 uA in power-down at the fast corner, almost all of it the
trim logic's leakage.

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
a6e659d in a fresh clone (`signoff run signoff/tusmix.toml`, bench named in the
last column), with tusmix_core and tusmix_bias extracted from their layouts and
every other block simulated from its schematic, unless the row says otherwise. The slow corner is
ss at 2.3 V and -20 C, the fast corner ff at 2.7 V and 85 C; headroom runs at
2.7 V at each.

| Figure | Limit | tt | slow | fast | Run |
|---|---|---|---|---|---|
| Conversion gain before trim, code 16, RF -40 dBm (dB) | at least 5 at tt | 7.85 | 7.45 | 7.59 | mixer |
| Same, over 6 mismatch samples (dB) | at least 0 | 7.61 to 8.11 | 7.02 to 7.73 | 7.24 to 7.83 | mixer, samples |
| Untrimmed spread over corners and samples (dB) | (goal) | 1.09 | | | goal untrimmed_spread_db |
| Model gain law, codes 0 to 31: range, largest step (dB) | range at least 1, step at most 0.5 | 3.28, 0.19 | 2.84, 0.16 | 3.83, 0.23 | model |
| Trim range less the untrimmed spread (dB) | at least 1 (goal) | 1.76 | | | goal trim_range_margin_db |
| Gain law of the signal path: range, largest step (dB) | | 3.49, 0.22 | 2.99, 0.18 | 4.19, 0.27 | make gainlaw-corners, signal path at 1 ps, commit f26344a |
| Code found by the search (model's target) | | 9 (9) | 13 (13) | 11 (11) | trim |
| Gain after trim at the code found, RF -40 dBm (dB) | at least 5 | 7.08 | 7.20 | 6.98 | trim |
| Model error, worse of the code found and code 16 (dB) | at most 1 | 0.015 | 0.013 | 0.020 | trim |
| Wrong decisions with REF 0.5 dB below and above the IF there | 0 (project) | 0 | 0 | 0 | trim |
| Gain after trim, 6 mismatch samples (dB, model) | at least 5 | 6.74 to 7.19 | 6.83 to 7.14 | 6.68 to 7.38 | spread |
| Spread of the gain after trim, corners and samples (dB) | at most 3 (goal) | 0.70 | | | goal trim_spread_db |
| Input 1 dB compression, code 16 (dBm) | at least -28 at tt | -24.25 | | | compression |
| Active power, both supplies (mW) | at most 16 at tt | 10.5 | | | mixer |
| Power-down current, both supplies, with the routed SAR logic (uA) | at most 2 at fast | | | 1.62 | powerdown |
| Highest HBT base in power-down (mV) | at most 100 | 1.8 | 3.5 | 1.4 | powerdown |
| Bias lines below 0.1 V after EN falls (ns) | at most 15 (project) | 7.43 | 7.63 | 7.45 | powerdown |
| Wake-up to 2% current and 5 mV IF DC (ns) | at most 200 | 40.2 | 45.7 | 33.3 | wakeup |
| Highest HBT VCE at 2.7 V (V) | at most 1.5 | 1.32 | 1.38 | 1.25 | headroom |
| IF node DC at 2.7 V, codes 0 and 31 (V) | 1.05 to 1.45 (project) | 1.25, 1.32 | 1.31, 1.38 | 1.19, 1.25 | headroom |
| IF node DC at code 16, each corner's own supply (V) | 1.05 to 1.45 (project) | 1.21 | 1.20 | 1.21 | mixer |
| Least VCE of Q2 at code 31 (V) | at least 0.35 (project) | 0.59 | 0.68 | 0.50 | headroom |
| Wrong comparator decisions, codes 0 and 31 | 0 | 0 | 0 | 0 | calcheck |
| IF at codes 0 and 31 against REF, -32 dBm (dB) | 1 dB off REF or more | -1.70, +1.68 | -1.94, +1.01 | -2.23, +1.77 | calcheck |
| LO residue at the IF rectifier (%) | at most 2 (project) | 0.35 | 0.14 | 0.79 | calcheck |
| CMP with REF alone, wrong decisions | 0 (project) | 0 | 0 | 0 | polarity |
| Detector slope at 35.6 mV (mV/dB) | at least 15 at fast (project) | | | 17.6 | pdet |
| Detector pair offset, sigma of 30 samples (mV) | at most 3.6 (project) | 2.15 | | | pdet_offset |
| Comparator offset, sigma of 30 samples (mV) | at most 1 | 0.49 | | | comparator |
| SSB noise figure, estimate (dB) | at most 14 (stretch) | 21.1 | | | noise |
| LO at the IF port, 21.6 GHz (mV) | | 17.0 | 12.7 | 22.3 | mixer |
| IF second and third harmonics (dBc) | | -47.7, -58.1 | -44.0, -66.3 | -50.2, -73.7 | mixer |
| SAR logic bench: failures, unknown outputs after reset | 0, 0 | 0, 0 | | | sar_sim |
| SAR logic routed: violations; worst slack at slow and fast (ns) | 0; at least 0 | 0; 0.31, 0.13 | | | sar_flow |
| tusmix_core, tusmix_bias: DRC, LVS | clean, match | pass, pass | | | signoff/tusmix_core.toml, signoff/tusmix_bias.toml |

The gain laws against code are in doc/gainlaw_tt.md, doc/gainlaw_slow.md,
doc/gainlaw_fast.md and, with the input inductor at 80% and 120%,
doc/gainlaw_tt_l80.md and doc/gainlaw_tt_l120.md. They were run on the signal
path alone (benches/core.sp) at a 1 ps step on commit f26344a, before CIF went
from 25 to 18 fF and RA from 440 to 430 um, which raised the gain by about
0.3 dB; every law rises with the code with no reversal. The runs at the
crossings of the corner ranges are in doc/crossings.rst, and the step
convergence in doc/convergence_tt.md. Cases of the project's own that are
still open (the gain and the IF node at the crossings of the corner ranges)
are listed, with their reasons, in [signoff/pending](signoff/pending), which
CI prints.

![Gain against code at the three corners](doc/datasheet_gain_code.png)

![tusmix_core layout](doc/tusmix_core_layout.png)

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
whose last line reads SIGNOFF PASS is signed off. The run of a6e659d ends in
SIGNOFF PASS for signoff/tusmix.toml (36 of 36 rows, both goals with bounds,
4 of 4 planted faults), signoff/tusmix_core.toml (with its planted LVS fault)
and signoff/tusmix_bias.toml. It took 27.4 minutes on 8 cores and 173 CPU
minutes. signoff/pending lists the project's own cases that are still open.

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
