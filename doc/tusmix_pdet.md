# tusmix_pdet, the HBT peak detector

Two copies of tusmix_pdet compare the IF amplitude with the reference tone. One copy sits on the IF port, the other on the REF pad, and each OUT drives one input of the StrongARM comparator. Both copies are identical, so whatever they lose at 2.4 GHz cancels in the comparison, and only their mismatch and the LO left at the IF-side rectifier count.

## Signal path

The input goes through two RC sections against the 21.6 GHz LO. R1 (1 kohm) with C1 (16 fF) has its corner at 10 GHz, and R1 is the only load that the unterminated REF pad sees. R2 (1 kohm) forms the second section with C2 and the input of stage A.

The gain is split over two AC-coupled common-emitter stages of npn13G2 (stage A is Q1, stage B is Q2), each with a cascode on top (Q7 and Q8). Each stage runs at about 0.2 mA with a 700 ohm rppd emitter resistor. The loads are 2.5 kohm (stage A) and 3 kohm (stage B) of rppd, which give about 2.5 each at 2.4 GHz. Stage B drives an emitter follower (Q9), and the follower drives the rectifier base (rb) through R11 and C7. The rectifier is four separate npn13G2 instances in parallel, because the kit draws its 10% area mismatch per instance. Their emitters form OUT, held by C9 (3 pF) with R16 (15 kohm) as the sink. The sink is a resistor because OUT sits at 0.15 to 0.35 V, where an HBT sink with an emitter resistor would saturate.

At 35.6 mV on IN the rectifier sees about 186 mV at 27 C and 197 mV at 85 C, and OUT sits near 0.26 V. The 2.4 GHz ripple on OUT is about 2 mV peak to peak.

## Matching

The pair offset is what the trim loop sees, so most sizes in the block are set by it. A +10% area change of one HBT in the first cut moved OUT by 2.8 mV for Q1 or Q2, because the gain at 2.4 GHz was set by collector and Miller poles made mostly of junction capacitance. The cascodes remove the Miller multiplication, and the loads are low enough that each collector pole sits well above 2.4 GHz, so the gain there follows the rppd ratio.

The resistors came next. The first cut's rhigh divider at the rectifier base and the narrow emitter resistors gave 3.0 mV sigma between the copies on their own. The emitter resistors are now 4 um wide, the loads and filter resistors 2 um. The rectifier base divider (R17 over R13) is rhigh, 4 and 2 um wide, because it may draw only about 3 uA from VBD. R12 isolates rb from the divider's own capacitance (about 100 fF for R13), which would otherwise load the follower at 2.4 GHz.

The table splits the pair offset by device type. Each figure comes from the offset bench with the same 30 seeds at tt, with the mismatch of one device type left on and the others at their typical models.

| Mismatch on | First cut (mV sigma) | This cut (mV sigma) |
|---|---|---|
| HBTs only | 5.29 | 1.56 |
| Resistors only | 3.00 | 0.71 |
| Capacitors only | 0.09 | not run |
| All | 6.58 | 2.15 |

The follower is needed because the rectifier input (about 20 fF) would halve stage B's gain. It must discharge that capacitance on the falling half of each IF period, which takes its 80 uA. With less current the follower slews and the slope drops.

## Bias and supplies

Every bias comes from VBD. R3 and C4 give the local line vb, which feeds both stage bases through 20 kohm rppd resistors. The rectifier divider has its own filter (C15), because with the divider on vb the two stages and the rectifier closed a loop through the bias line and the first cut oscillated near 45 MHz. With VBD at 0 V no base is biased and the block draws nothing.

VDET supplies the block through R10 and C6, which form the local supply gs. Both stage loads, the cascode bias divider and the follower's collector hang on gs. The cascode bases (vc) sit at 0.76 of gs from R18 and R19, so Q1 and Q2 stay out of saturation at the slow corner while Q7 and Q8 stay below 1.4 V at 2.7 V. C13 ties vc to gs rather than to VSS. A cascode cut off by a supply edge then sees much less than gs. The follower's collector node (fc) has C14 to VSS instead, so that it rises after gs. At power-up the coupling capacitor C5 kicks stage B on for a few nanoseconds and pulls bo down, and with fc on gs the follower would see 2 V. The rectifier collector sits at VDET / 2, so the rectifier never sees more than about 1.35 V. C8 (1 pF) supplies the charge that OUT takes at power-up, so that the rectifier does not saturate while it charges C9.

VBD must be up before VDET closes, or the stages start unbiased. In the testbench VDET closes 20 ns after the VBD supply.

## Ports

| Port | Direction | Expects |
|---|---|---|
| VDET | supply | collector supply from the CAL header, VDD while CAL is high, 0 V otherwise; about 0.58 mA per copy at 27 C |
| VSS | supply | ground |
| IN | input | IF port behind its coupling capacitor, or the REF pad; DC path to ground outside the block |
| OUT | output | hold node, 0.15 to 0.40 V, to a comparator input of about 0.2 pF |
| VBD | input | base of the bias block's reference diode (npn13G2, 100 uA, 2 kohm emitter resistor), about 1.0 V; 0 V with CAL low |

## Testbenches

benches/pdet.sp places both copies. VBD comes from an npn13G2 reference diode with a 2 kohm rppd emitter resistor, fed by 15 kohm rppd from a supply that switches to VDD with a 1 ns edge. VDET comes from VDD through 10 ohm, closes 20 ns after that supply and opens 10 ns before it falls. The IF side is driven from 50 ohm through a 2 pF coupling capacitor into 200 ohm in parallel with 150 fF, and the REF side from 50 ohm straight into IN. Each OUT carries 0.2 pF.

The deck first runs an AC analysis to set the source amplitudes for exactly 35.6 mV of IF (and 40 mV of LO on the IF side) at each IN. It then runs two transients. The first starts biased and carries the LO, and gives the output levels, the LO residue and the VDET current. The second has no LO, powers the block up, steps both inputs by +0.5 dB at 600 ns and powers it down at 1.2 us. It gives the pair offset, the slope, the settling times and the highest VCE of every HBT, edges included. tusmix/post_pdet.py takes the figures from the tables. Period averages run over whole IF periods, and a settling time ends where the average last leaves a 1 mV band around the level at the end of its segment.

benches/pdet_offset.sp is the short bench for the offset with mismatch. It has the same sources and loads, starts biased, runs 120 ns with no LO and writes both outputs. tusmix/post_pdet_offset.py prints offset_mv, the mean difference over the last 20 IF periods, and fails if that mean still moves by more than 0.1 mV from the 20 periods before.

Run them from the project's root with

```
make netlists
signoff sim signoff/tusmix.toml pdet --corner tt
python3 -m pytest tests
```

The offset bench needs its row in signoff/tusmix.toml (below) before `signoff sim signoff/tusmix.toml pdet_offset --corner tt --samples 30 -j 2` runs it.

## Results

Schematic with estimated wire loads, one run per corner.

| Figure | tt (2.5 V, 27 C) | slow (2.3 V, -20 C) | fast (2.7 V, 85 C) | Target |
|---|---|---|---|---|
| out_if_v (V) | 0.262 | 0.209 | 0.313 | 0.15 to 0.40 |
| out_ref_v (V) | 0.262 | 0.209 | 0.313 | 0.15 to 0.40 |
| rectifier_mv, IF amplitude at the rectifier (mV) | 186 | 167 | 197 | about 180 |
| slope_mv_db (mV/dB) | 16.6 | 14.2 | 17.6 | at least 15 at 85 C |
| lo_residue_pct, transient (%) | 0.86 | 0.50 | 1.51 | under 2 |
| lo_residue_ac_pct, AC (%) | 1.00 | 0.58 | 1.72 | under 2 |
| lo_shift_mv, OUT shift on the IF side from the LO (mV) | -0.03 | -0.03 | 0.06 | |
| offset_mv, no mismatch (mV) | 0.001 | -0.010 | 0.001 | |
| settle_powerup_ns (ns) | 151 | 188 | 110 | well inside the 1.28 us of a search step |
| settle_step_ns, +0.5 dB (ns) | 8.5 | 8.5 | 8.3 | well inside the 1.28 us of a search step |
| vdet_ma, both copies (mA) | 1.15 | 0.91 | 1.46 | about 1.0 |
| vce_max_v (V) | 1.22 | 1.24 | 1.15 | at most 1.4 at 2.7 V |

Two more runs cross the corners with the other supply. The slow corner at 2.7 V gives vce_max_v = 1.33 V and OUT = 0.264 V, and the fast corner at 2.3 V gives a slope of 15.2 mV/dB and OUT = 0.256 V.

With the kit's mismatch (pdet_offset, 30 samples at tt, fixed seeds) the pair offset has a sigma of 2.15 mV, from -4.98 to +2.55 mV, which is 0.13 dB at the 16.6 mV/dB slope of that corner. The first cut gave 6.58 mV on the same bench and seeds.

## Open points

VDET draws 0.58 mA per copy at 27 C and 0.73 mA at the fast corner, about 10% above the 0.5 mA of the plan. The follower takes 80 uA of it, and with less the slope at 85 C falls below 15 mV/dB.

The slope at the fast corner and 2.3 V is 15.2 mV/dB, so the margin there is small. More gain in stage A would raise it at some cost in offset and LO residue.

Three HBTs per copy are new in this cut (Q7, Q8 and Q9). The macro's headroom bench does not read their VCE yet, and the powerdown bench does not list their bases (vc and bo), so tests/test_probes.py fails until both benches list them. The rectifier's VCE in the headroom bench is unchanged.

The bench steps the level up only, and it uses an ideal 0.2 pF capacitor for the comparator gates, so kickback is not covered. In the macro's calcheck run at tt (code 0 only, since the run stopped at its 30-minute limit before code 31) the 50 MHz clock moves both outputs by about 20 mV within single IF periods. Averaged over whole clock periods, the IF-side output is within 1 mV of its final level 45 ns after the LO starts and the REF side after 31 ns, so that bench could be shorter than its 150 ns settling allowance.
