# tusmix_pdet, the HBT peak detector

Two copies of tusmix_pdet compare the IF amplitude with the reference tone. One copy sits on the IF port, the other on the REF pad, and each OUT drives one input of the StrongARM comparator. Both copies are identical, so whatever they lose at 2.4 GHz cancels in the comparison, and only their mismatch and the LO left at the IF-side rectifier count.

## Signal path

The input goes through two RC sections against the 21.6 GHz LO. R1 (1 kohm) with C1 (16 fF) has its corner at 10 GHz, and R1 is the only load that the unterminated REF pad sees. R2 (1 kohm) forms the second section with C2 and the input of the first gain stage, which adds about 15 fF.

The gain is split over two AC-coupled common-emitter stages of npn13G2 (stage A is Q1, stage B is Q2). Each runs at about 0.21 mA with a 700 ohm rppd emitter resistor and a 6.05 kohm (stage A) or 6.5 kohm (stage B) rppd collector resistor, so each has a low-frequency gain of about 7 set by the rppd ratio. We tried a single stage first and could not get a gain of 5 at 2.4 GHz together with a 2% LO residue inside the current budget, because the Miller and rectifier capacitance leave too little bandwidth. Two lighter stages give two extra collector poles against the LO and a small input capacitance.

R11 (800 ohm) and the rectifier input (about 25 fF) form a further LO pole near 8 GHz. C7 couples the signal to the rectifier base (rb), which sits at about 0.85 VBD from the divider R12 and R13. The rectifier is four separate npn13G2 instances in parallel, because the kit draws the 10% area mismatch per instance. Their emitters form OUT, held by C9 (3 pF) with R16 (15 kohm) as the sink. The sink is a resistor because OUT sits at 0.15 to 0.35 V, where an HBT sink with an emitter resistor would saturate.

At 35.6 mV on IN the rectifier sees about 160 mV at 27 C and 180 mV at 85 C, and OUT sits near 0.26 V. The 2.4 GHz ripple on OUT is 1.9 mV peak to peak at tt.

## Bias and supplies

Every bias comes from VBD. R3 and C4 give the local line vb, which feeds both stage bases through 20 kohm rhigh resistors. The rectifier divider has its own filter (R17, 100 kohm, and C15), because with the divider on vb the two stages and the rectifier closed a loop through the bias line and the block oscillated near 45 MHz. With VBD at 0 V no base is biased and the block draws nothing.

VDET supplies the collectors. Stage B and the rectifier collector divider (R14, R15) are on VDET directly, and stage A is fed through R10 with C6 (10 pF, 10 ns). This asymmetry is what keeps every HBT under 1.4 V collector to emitter when VDET opens. If stage A's collector fell as fast as VDET, C5 would pull stage B's base down and cut Q2 off while VDET was still near 2.7 V, which put 1.7 V across Q2 in an earlier version. The rectifier collector sits at VDET / 2, so the rectifier never sees more than about 1.35 V.

The coupling capacitors charge through their base resistors in about 3 ns. VBD must still be up before VDET closes, or an unbiased Q2 sees the full VDET. In the testbench VDET closes 20 ns after the VBD supply, and the slow corner at -20 C needs most of that time.

## Ports

| Port | Direction | Expects |
|---|---|---|
| VDET | supply | collector supply from the CAL header, VDD while CAL is high, 0 V otherwise; about 0.5 mA per copy at 27 C |
| VSS | supply | ground |
| IN | input | IF port behind its coupling capacitor, or the REF pad; DC path to ground outside the block |
| OUT | output | hold node, 0.15 to 0.40 V, to a comparator input of about 0.2 pF |
| VBD | input | base of the bias block's reference diode (npn13G2, 100 uA, 2 kohm emitter resistor), about 1.0 V; 0 V with CAL low |

## Testbench

benches/pdet.sp places both copies. VBD comes from an npn13G2 reference diode with a 2 kohm rppd emitter resistor, fed by 15 kohm rppd from a supply that switches to VDD with a 1 ns edge. VDET comes from VDD through 10 ohm, closes 20 ns after that supply and opens 10 ns before it falls. The IF side is driven from 50 ohm through a 2 pF coupling capacitor into 200 ohm in parallel with 150 fF, and the REF side from 50 ohm straight into IN. Each OUT carries 0.2 pF.

The deck first runs an AC analysis to set the source amplitudes for exactly 35.6 mV of IF (and 40 mV of LO on the IF side) at each IN. It then runs two transients. The first starts biased and carries the LO, and gives the output levels, the LO residue and the VDET current. The second has no LO, powers the block up, steps both inputs by +0.5 dB at 600 ns and powers it down at 1.2 us. It gives the pair offset, the slope, the settling times and the highest VCE, edges included. tusmix/post_pdet.py takes the figures from the tables. Period averages run over whole IF periods, and a settling time ends where the average last leaves a 1 mV band around the level at the end of its segment. One run takes about 45 s of CPU.

Run it with `make netlists && signoff sim signoff/dev.toml pdet --corner tt`, and the tests of the measurements with `python3 -m pytest tests`.

## Results

Schematic with estimated wire loads, one run per corner.

| Figure | tt (2.5 V, 27 C) | slow (2.3 V, -20 C) | fast (2.7 V, 85 C) | Target |
|---|---|---|---|---|
| out_if_v (V) | 0.259 | 0.197 | 0.322 | 0.15 to 0.40 |
| out_ref_v (V) | 0.259 | 0.197 | 0.322 | 0.15 to 0.40 |
| rectifier_mv, IF amplitude at the rectifier (mV) | 159 | 132 | 182 | about 180 |
| slope_mv_db (mV/dB) | 15.2 | 13.5 | 17.3 | at least 15 at 85 C |
| lo_residue_pct, transient (%) | 0.80 | 0.60 | 1.12 | under 2 |
| lo_residue_ac_pct, AC (%) | 0.84 | 0.62 | 1.17 | under 2 |
| lo_shift_mv, OUT shift on the IF side from the LO (mV) | -0.06 | -0.07 | -0.08 | |
| offset_mv, no mismatch (mV) | -0.003 | -0.001 | -0.009 | |
| settle_powerup_ns (ns) | 319 | 469 | 117 | about 1000 |
| settle_step_ns, +0.5 dB (ns) | 16 | 34 | 12 | about 1000 |
| vdet_ma, both copies (mA) | 1.05 | 0.82 | 1.33 | about 1.0 |
| vce_max_v (V) | 1.17 | 1.12 | 1.15 | at most 1.4 at 2.7 V |

Two more runs cross the corners with the other supply. The slow corner at 2.7 V gives vce_max_v = 1.30 V and OUT = 0.244 V, and the fast corner at 2.3 V gives a slope of 15.6 mV/dB and OUT = 0.271 V. A falling 0.5 dB step, run outside the bench, settles within 1 mV in 13 ns at the slow corner and 12 ns at the fast corner.

With the kit's mismatch (30 samples at tt, fixed seeds) the pair offset has a sigma of 6.65 mV, from -12.5 to +11.4 mV, which is 0.45 dB at the 15.2 mV/dB slope of that corner. The slope spread is 14.0 to 15.7 mV/dB and OUT stays within 0.243 to 0.265 V.

## Open points

The pair offset is about twice the 3.6 mV (0.2 dB) that the trim budget allows. The offset follows the IF amplitude at the rectifier (correlation 0.8), whose spread is 4.4% per copy, so most of it is gain mismatch of the amplifier rather than rectifier VBE. Widening the gain-setting rppd resistors left that spread at 4.2% in a 10-sample trial, so the resistor ratio is not the cause. The likely cause is that the gain at 2.4 GHz is set by collector and Miller poles whose capacitance is mostly HBT junction capacitance, which the kit varies by 10% per instance together with the area. The next cut should set those poles with cap_cmim, which matches to well under 1%, and keep the HBT share of each node small.

The slope at 85 C is 17.3 mV/dB, below the 20 mV/dB that was expected, and 15.6 mV/dB at 2.3 V. More gain costs either current or LO residue. At the fast corner Q2 comes close to saturation on the negative peaks (about 0.3 V of forward collector-base bias in the tuning runs), which is harmless at these currents but leaves no room for more collector drop.

The bench steps the level up only, and the falling step above was a one-off run with the step's sign changed. The bench uses an ideal 0.2 pF capacitor for the comparator gates, so kickback is not covered. VDET is 1.05 mA for both copies at 27 C and 1.33 mA at the fast corner, because the bias currents follow VBD and the bcs resistors.
