Design review
=============

The plan was reviewed before design, and again after its first revision. The
table keeps each finding with its fix and the test or run that covers it. Cases
D1 to D3 come from a second reading of the plan against the specification; they
were checked on the schematic where a bench exists. Status says what was run in
this cut: *run* means the named bench was simulated and its figure is in the
README, *pending* means the covering part is not built yet and the item is in
signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - R1
     - The headroom window was empty: the load drop followed an rppd/rsil
       ratio that moves by 1.8 between corners.
     - high
     - Q1 and bleeder currents come from rsil feeds drawn like RL, the rppd
       DAC only divides them; VCAS follows VBE; LO limited to about 0.37 V
       peak at Q2's base.
     - hbt_vce (headroom, 2.7 V, every corner), project rows if_dc_code0,
       if_dc_code31, q2_vce_least. Run at every corner: hbt_vce and the IF
       DC rows met, q2_vce_least 0.34 V at fast (pending). Crossings at
       2.3 V not run yet.
   * - R2
     - HBTs at 2.7 V in power-down and while EN rises.
     - high
     - Load header open in power-down, closing after the one-shot; load and
       detector supplies clamped low while open.
     - hbt_vce over power-down and EN rising in one transient. Run at tt.
   * - R3
     - Nothing closed the calibration loop on transistors.
     - high
     - calcheck runs the macro at codes 0 and 31 with CMP against the IF and
       REF amplitudes of the same run.
     - calibration row (calcheck). Run at every corner: no wrong decision at
       tt and fast, one at slow, where the range does not straddle the
       target (pending). The planted fault of swapped comparator inputs is
       pending.
   * - R4
     - REF 6 dB low if read as a power into a terminated pad.
     - high
     - REF specified as 35.6 mV on the pad, unterminated, first detector
       resistor at least 1 kohm.
     - Unit test of the source level (tests/test_reference.py) and the
       project row ref_pad_level from calcheck. Run at tt.
   * - R5
     - LO feedthrough halved the detector slope and loaded the follower.
     - high
     - RC low-pass at the follower input, two RC sections and two gain
       stages in each detector, follower at 1 mA.
     - Project rows lo_residue and detector_slope (calcheck). Run at tt.
   * - R6
     - A full input match gave too much gain and too little compression.
     - medium
     - Partial match (1.3 nH, Q = 15), degenerated Q1, gain set near 7.5 dB.
     - function_typical and p1db. Run at tt.
   * - R7
     - The trim law could not reach the range.
     - medium
     - Range taken from the measured LO-on law.
     - trim_step, trim_range, trim_range_margin_db (model bench). Pending.
   * - R8
     - CI time and the model's cost did not add up.
     - high
     - CPU budget per bench, mixer samples 6 per corner.
     - CI's own time; bench CPU times in design_notes.rst. Headroom, wakeup
       and calcheck are over their budgets.
   * - R9
     - The SAR could not abort with the clock stopped.
     - medium
     - Saved-code register, asynchronous abort on EN low.
     - sar_sim, logic_bench, logic_unknown. Pending (logic not built).
   * - R10
     - The noise estimate left out the bleeder.
     - low
     - Bleeder degenerated (0.28 V), IF-node .noise added to the estimate.
     - noise_figure (stretch). Run at tt.
   * - R11
     - Drawn blocks had no DRC or LVS.
     - medium
     - Own analog configurations for tusmix_core and tusmix_bias.
     - Pending (no layout in this cut).
   * - R12
     - The gain law against code has no dependable sign.
     - high
     - Gain law shown with the LO on at all 32 codes.
     - make gainlaw, recorded in doc/gainlaw_tt.md. Run at tt; corners and
       the inductor at 80% and 120% pending.
   * - R13
     - The bleeder did not hold the load current with the LO on.
     - high
     - Bleeder mirror ratio sized from LO-on currents; one resistor type on
       both sides of each mirror.
     - if_dc_code0 and if_dc_code31 (headroom). Run at tt.
   * - R14
     - Detector pair offset about ten times its budget.
     - high
     - Gain ahead of each rectifier.
     - calibration row, detector_slope row (pdet bench, fast), spread goal
       (pending). A 30-sample pdet run at tt during design gave a pair
       offset of 6.65 mV sigma against 3.6 mV; open.
   * - R15
     - REF level moved with the termination's corner.
     - medium
     - No termination on REF.
     - As R4. Run at tt.
   * - R16
     - Benches that pass on a broken circuit.
     - medium
     - Whole-period averages, coherent FFT windows, trim distance and
       reversals printed.
     - Unit tests of the FFT window with an LO tone and of the averaging
       (tests/test_measure.py, tests/test_wakeup.py). Run. Trim distance and
       reversals pending with the model.
   * - R17
     - Smaller terms: LO ripple in the headroom rule, follower LO current,
       comparator input range, switch widths.
     - low
     - Headroom rule on the IF peak, follower at 1 mA, detector outputs
       held to 0.15 to 0.40 V, DAC switch widths scale with the leg.
     - headroom and calcheck runs at tt.
   * - R18
     - The resistor DAC could not split a fixed current.
     - high
     - Binary-weighted npn13G2 sinks steered by lv PMOS pairs.
     - if_dc rows (headroom) and the gain law. Run at tt.
   * - R19
     - Detectors at 2.65 V with CAL low.
     - high
     - Own detector header on CAL, clamped low while open.
     - hbt_vce over CAL edges. Run at tt.
   * - R20
     - The trim range did not close with the LO setting Q1's current.
     - high
     - Trim law from the measured LO-on law; Q1's LO-on current reported.
     - Gain-law table with LO-on and programmed current. Run at tt.
   * - R21
     - The model error could only be read at its own fit point.
     - medium
     - Fit at codes 0, 8, 24 and 31.
     - model_error. Pending.
   * - R22
     - LO residue budget at the rectifier five times too small.
     - medium
     - Two RC sections, residue budget 2%.
     - lo_residue row (calcheck). Run at tt.
   * - D1
     - EN falling with the load header still closed pulls the IF node to
       2.7 V while the bleeder's emitter is at 0 V.
     - high
     - EN falling opens the load and detector headers within 2 ns and clamps
       their outputs low; the bias goes about 8 ns later.
     - Project rows load_opens_at_once, load_opens_first,
       detector_opens_first (pwr bench); headroom now includes EN falling
       with CAL low and with CAL high. Run at tt.
   * - D2
     - The detector filter was given two ways, and no bench checks trim
       accuracy with the LO on the IF detector.
     - medium
     - Two RC sections in every description; calcheck prints the LO residue.
     - lo_residue row (run). The REF steps 0.5 dB above and below the IF at
       the trimmed code, and LO residue in the model, wait for the trim and
       the model (pending).
   * - D3
     - With EN high and the LO absent, the IF node could rise and overstress
       the bleeder.
     - high
     - Here the IF node falls without the LO, because Q1 then carries its
       full programmed current. The headroom run now has LO-off states at
       codes 0 and 31 and EN rising before the LO, and the follower got a
       collector cascode after a step with the LO off cut it off.
     - hbt_vce. Run at tt.
   * - R23
     - Before trim the gain at code 16 spanned 4.08 to 10.67 dB over three
       corners and six samples, against a 4.52 dB law at tt; at slow code 31
       left the IF 0.66 dB below REF.
     - high
     - Q1 mirror rebuilt (R24), codes placed where the law rises steeply,
       bleeder collector resistor (R36). The signal path alone now spans
       6.7 to 8.9 dB over the same corners and samples.
     - untrimmed_low, untrimmed_high, goal untrimmed_spread_db,
       calibration, make gainlaw-corners.
   * - R24
     - Q1 and QA were nearly undegenerated single instances; Q1's LO-on
       current ran from 0.63 to 0.92 mA over six samples.
     - high
     - Q1 is four Nx=2 instances, QA two, each with its own 285 ohm rsil
       emitter resistor, bypassed at Q1 by 0.49 pF for 24 GHz.
     - untrimmed_low and untrimmed_high with six samples.
   * - R25
     - The gain falls 2.8 dB from -20 to 85 C; the HBT corner moves it by
       2 dB each way.
     - high
     - The HBT term was traced to Q1 alone and cut by the four-instance
       mirror. A Widlar reference with an rppd emitter resistor and a PMOS
       mirror was tried and not adopted: it halved the temperature term but
       widened the spread at the locked corners (design notes). The
       temperature term stays, and the crossings are recorded.
     - make crossings (doc/crossings.rst), listed in signoff/pending.
   * - R26
     - Gain figures moved with the time step (0.26 dB between 0.5 and 1 ps).
     - medium
     - Convergence table from the macro at codes 0 and 31; the mixer and
       signal-path benches use a step within 0.1 dB of a 0.25 ps run;
       calcheck keeps 2 ps, whose error is under its 1 dB margin.
     - make convergence (doc/convergence_tt.md), design notes.
   * - R27
     - The macro benches cost two to four times their CPU budgets.
     - medium
     - tusmix_pwr cut from 123 to 44 MOS devices; polarity bench for the
       comparator fault; CPU table in the design notes.
     - CI time, CPU table.
   * - R28
     - The detector pair offset was 6.65 mV sigma against 3.6 mV.
     - medium
     - Each gain stage is cascoded, so that HBT junction capacitance no
       longer sets its gain at 2.4 GHz, and a follower drives the rectifier:
       2.15 mV sigma over 30 samples at tt (pdet_offset bench).
     - detector_offset row, 30 samples at tt.
   * - R29
     - Active power 10.5 mW against the product's 8 mW.
     - low
     - Table of where the current goes in the design notes; the bias
       overhead (about 1.9 mA) is not cut yet.
     - power_active, mixer figures load_ma and follower_ma.
   * - R30
     - Block notes named signoff/dev.toml, which does not exist;
       tusmix/detector.py repeated tusmix/measure.py.
     - low
     - Notes name `signoff sim signoff/tusmix.toml BENCH`; the detector
       measurements were folded into tusmix/measure.py.
     - Reading, unit tests.
   * - R31
     - A temperature-proportional load current would move the IF node out
       of its window.
     - high
     - No temperature-proportional current is used; the load current still
       follows the supply through the rsil feeds.
     - if_dc rows, make crossings.
   * - R32
     - A self-biased reference might not have started when the load header
       closes.
     - high
     - No self-biased reference is used, so no start-up applies.
     - none needed.
   * - R33
     - Q1's DC emitter drop deepens the LO-driven saturation.
     - medium
     - The drop is 18 to 60 mV programmed (28 to 80 mV with the LO on), and
       Q1's emitter level is printed by the headroom bench
       (q1_ve_dc_lo_on_c31).
     - headroom, gain law at the corners.
   * - R34
     - A single-pair temperature reference misses the mirrors' matching.
     - medium
     - Not applicable, no such reference is used.
     - none needed.
   * - R35
     - A converged step and the CPU ceiling do not fit a 30-minute run.
     - medium
     - Converged step only where a figure needs it (mixer, signal path);
       calcheck and headroom keep their coarser steps with the error stated.
     - CI time, CPU table.

A fresh reviewer, given the specification and the plan with its second
revision (the Q1 mirror, the bleeder and the trim range), worked cases through
it with decks of its own and reported the five cases below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - R36
     - With EN high and the LO absent, Q1 falls back to its programmed
       current, the IF node rises by about 0.27 V, and at code 31 the
       bleeder sees 1.50 to 1.54 V at 2.7 V (1.66 V in the headroom run at
       slow on the first resized design).
     - high
     - Q1's emitter resistors doubled to 570 ohm, which halves the LO-driven
       rise of its current and so the IF rise; the bleeder carries more of
       the load and its collectors are fed through a common 600 ohm rppd
       resistor. A bleeder cascode was tried and rejected (design notes).
     - hbt_vce, with the LO-off states at codes 0 and 31 in the headroom
       bench at 2.7 V.
   * - R37
     - At the crossings the trimmed gain spans 5.8 to 9.5 dB, 3.7 dB, against
       the 3 dB spread limit, and the plan neither fixed nor listed it.
     - medium
     - Not fixed in this revision: the temperature term stays (design notes,
       the Widlar trial). The crossings are recorded.
     - make crossings (doc/crossings.rst): ss at 85 C and 2.3 V reaches
       only 4.3 dB at code 31 on the signal path; listed (crossing_trim).
   * - R38
     - The slow corner's trim range cleared the untrimmed spread by 0.15 dB,
       less than the uncertainty of the figures.
     - medium
     - The code-16 spread fell to about 0.8 dB without mismatch with the
       570 ohm emitter resistors, and the slow law spans about 3.7 dB on the
       signal path.
     - untrimmed rows with six samples, make gainlaw-corners, the
       trim_range_margin goal once the model exists.
   * - R39
     - The stated emitter drop (55 to 90 mV) and LO ratio (1.4 to 1.8) did
       not follow from the stated parts.
     - low
     - Figures corrected in the design notes from the final runs.
     - Reading.
   * - R40
     - In the reviewer's proxy the IF node fell to 1.02 to 1.03 V at ff,
       85 C and 2.3 V, below the 1.05 V floor.
     - low
     - The mixer bench now prints the IF-node level at each corner's own
       supply (2.3 V at slow), held by the row if_dc_code16. At the crossing
       itself the signal path gives 1.03 V at code 0 (doc/crossings.rst), so
       the case stands and is listed (crossing_if_floor).
     - if_dc_code16, make crossings; listed in signoff/pending.

Review of the calibration logic
-------------------------------

Before tusmix_cal was written, a fresh reviewer got the specification and the
plan of the SAR alone (its ports, the search and the abort, and the logic
bench) and worked the sequences through clock by clock: an abort at every
step at wait counts 0, 1, 62 and 63 with the clock running on for up to two
cycles, EN toggling with the clock stopped, a start request during a search,
and the reset release in five orders. It reported the five cases below. An
abort at any step and count, and EN toggling with the clock stopped, showed
no fault.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - R41
     - The saved code was written only at a start request and restored at
       every EN fall, so the normal power-down after a completed search
       threw the result away (19 back to 11). An asynchronous load of a
       data value would also need the kit's set-and-reset scan flop, with a
       restore pulse only 1.7 times its minimum width.
     - high
     - Two registers: the trim register (reset 16) is written only when a
       search completes, and the trial register works the search. CODE
       shows the trial register while CAL is high and the trim register
       otherwise, so an abort only clears CAL. The commit is armed one
       clock ahead by a flop that EN does not clear, so an abort near the
       last edge leaves the old or the new code in all five bits.
     - sar_sim: a completed search kept through a power-down; aborts at
       every step (logic_bench).
   * - R42
     - START was an unsynchronised level. Held high, it restarted a search
       on the clock after one ended; held across an abort it started a
       search on EN rising without a new request; an edge in a setup window
       could load 16 without starting a search.
     - high
     - START passes two flip-flops, and a request is a rising edge of the
       synchronised level taken only while enabled and idle. Its history
       reads high while EN is low or in reset, so a level held across reset
       or EN rising is no request. A request during a search is ignored.
     - sar_sim: start held for 2000 cycles, start high at EN rising, a
       request during a search (logic_bench).
   * - R43
     - The first trial code was not defined. Setting bit 4 on a previous
       code of 31 tested 31, cleared bit 4 and ended at 15 where 30 was
       right.
     - medium
     - A request loads 10000 into the trial register; each step writes its
       decision into its bit and sets the next bit down.
     - sar_sim: every target code and boundary from previous codes 0, 15,
       16 and 31 (logic_bench).
   * - R44
     - The 64-clock wait had no budget, and a bench whose comparator follows
       the code at once passes any wait. A falling step of 8 codes needs a
       detector decay time constant under 340 ns.
     - medium
     - The detector's hold node charges within about 10 ns and discharges
       through its sink with about 45 ns (refstep bench: a REF step that
       falls was still unsettled 18 ns later, so that bench steps REF up).
       The 1.28 us wait covers 28 decay time constants. The logic bench's
       comparator decides on clock edges with a first-order lag of the
       detector levels.
     - sar_sim (logic_bench); pdet (settling figures); trim's refstep run
       (calcheck_ref_steps).
   * - R45
     - Reset did not reach the EN synchroniser, so with EN and START high at
       the release and the clock starting later, CAL went unknown in a
       gate-level run.
     - low
     - The synchroniser and every control flop are cleared by reset or EN
       low. Only the trial and trim registers, the flop that picks the trim
       register on show (R46) and the commit flop take reset alone.
     - sar_sim: the reset test in five orders (logic_unknown).
   * - R46
     - Found by the logic bench, not by the reviewer: with the single trim
       register of R41, EN falling in the last clock of step 5 with CLK
       stopped left the commit armed, and the first clock edge after EN rose
       wrote the aborted search's result (CODE 11, then 19 without a
       request).
     - high
     - Two trim registers take turns. The commit writes the register that
       is not on show, and a single flop, which flips only while the
       synchronised EN is high, picks the one on show. An abort before that
       flip keeps the old code, and an EN edge at the flip decides one flop,
       so CODE is the old or the new code in all five bits.
     - sar_sim: EN low at every step at wait counts 0, 1, 62 and 63, with 0, 1 and 2 trailing
       edges and EN high again (logic_bench); the single-register version
       gives 1 failure there.

Review of the operating-range revision
--------------------------------------

The five-corner lock put the slow HBT corner with 85 C and the fast one with
-20 C, where the temperature no longer cancels the process. The revision
feeds Q1's reference and the DAC master from a delta-VBE reference and keeps
RB from VBIAS for the load. R47 to R51 were found on the plan of the
revision before it was built. A fresh reviewer then got the specification,
the plan and the changed plan of the reference (sizes as first proposed:
RA and RM removed, a 47-to-16 LSB range, a start-up resistor and a park
resistor, no pull-down transistors), sized a trial version on the schematic
netlists and reported R52 to R56. The figures under "covered by" come from
the macro runs and the sign-off run named in the design notes.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - R47
     - A reference fed from PMOS mirror drains leaves its nodes with no
       resistive path to a pulled-down line, so they sit at a few hundred
       millivolts after EN falls.
     - high
     - sg13_hv_nmos pull-downs on NT, NM and the gate line NG, gated by BOFF
       (tusmix_pwr's bias_off). The start-up is checked from that state.
     - bases_low at every corner, with NT in the powerdown bench's list;
       reference_starts_first (wakeup) at every corner.
   * - R48
     - A wider range moves the IF node with the code, and the only IF row
       at 2.3 V was at code 16.
     - high
     - RB was shortened from 320 to 240 um for the new split. The bleeder's
       mirror ratio (about 1.6) was not changed, so the load still falls
       with the code where the bleeder gives up more than Q1 takes.
     - if_dc_code0_own_supply and if_dc_code31_own_supply (the trim bench's
       fit runs at each corner's own supply), if_dc_code0 and if_dc_code31
       at 2.7 V.
   * - R49
     - The bias header's drop eats the mirror's headroom at 2.3 V and
       -20 C.
     - medium
     - The mirror stays on VBIAS. The fresh reviewer's trial measured the header's real
       drop (about 100 mV at slow) and found 1.31 V left across the VBRF
       output. The mirror units went from 20/1 um to 10/0.7 um, which lifts
       the gate line by about 0.13 V.
     - mirror_margin (mixer, every corner): VBRF and NM below the gate line.
   * - R50
     - At slow_hot and code 31 the bleeder runs out before the range
       straddles the target.
     - high
     - Not fixed: the extraction loss at slow_hot was not won back, and at
       code 31 Q1 takes nearly all of the load there.
     - calibration, ref_above_at_code31 and the trim bench's
       fit_bleeder_ma_code31 at slow_hot; listed in signoff/pending.
   * - R51
     - The bleeder's collector resistor no longer fits its current range.
     - medium
     - Not changed in this revision.
     - hbt_vce and the IF rows; the bleeders' base-collector margin is not
       printed yet (listed).
   * - R52
     - NM has no discharge path in power-down: with the master diodes alone
       it is still at 0.48 V 300 ns after EN falls at slow.
     - high
     - MPDNM on BOFF (and MPDNT, MPDNG), and NT in the powerdown list.
     - bases_low at every corner.
   * - R53
     - With RB unchanged the IF node reaches 1.59 V at fast_cold and fast;
       the bleeder at slow_hot, code 31, carries 68 uA. With rsil at wcs and
       rppd at bcs the IF node falls to 0.99 V at slow_hot, code 31.
     - high
     - RB 240 um. The split resistor corners are not run.
     - IF rows as for R48; the split corners are listed with the crossings.
   * - R54
     - The MSB switch starves at slow_hot: it passes 176 uA at 0.5 V of drop
       where 224 uA are needed, so code 0 reads 18.9 LSB instead of 16.
     - medium
     - Found in the same runs: a single wide sg13_lv_pmos finger passes a
       tenth of what 4 um fingers pass (design notes). The switches of bits
       2 to 4 have 4 um fingers at their old widths.
     - trim_step and trim_range at every corner; the bias_dac row.
   * - R55
     - Four Nx=8 devices are four instances, so the delta-VBE core's current
       has 3.3% sigma from mismatch, and the range moves by 0.35 dB.
     - medium
     - Not changed: 32 unit instances would add 28 HBTs to every transient.
     - untrimmed_low and untrimmed_high (six samples a corner), the spread
       bench.
   * - R56
     - The loop is not up when the load header closes (14% of its current
       at slow), and the start-up resistor adds 5 to 9% to the current.
     - low
     - A pull-down on the gate line during the fast-charge pulse (MKG, RKG)
       and smaller mirror units; the start-up resistor stays.
     - reference_starts_first at every corner.
   * - R57
     - At slow, a code found at -20 C, 2.7 V misses the 5 dB gain after
       trim at 85 C, 2.3 V.
     - medium
     - Datasheet: search again after temperature or supply moves.
     - None; no bench holds a code.
