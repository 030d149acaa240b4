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
