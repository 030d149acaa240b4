# tusmix_cmp, the StrongARM comparator

tusmix_cmp compares the two peak detector outputs during calibration and tells the SAR logic whether the IF detector (INP) sits above the reference detector (INM). It is a StrongARM latch with a PMOS input pair, because both inputs sit between 0.15 and 0.40 V. An SR latch holds each decision for a whole clock cycle. Every device is sg13_lv on VDDL.

## Operation

While CLK is low, or EN is low, the internal clock CKR is high. The tail switch MT is then off and four NMOS switches hold XP, XM, OUTP and OUTM at VSS, so the comparator draws only leakage. On the rising CLK edge CKR falls, MT turns on and the input pair charges XP and XM. The side whose gate is lower charges faster. When INP is above INM, M2 carries more current, XM rises first, M4 turns on ahead of M3 and OUTP wins the regeneration against the cross-coupled NMOS pair. OUTP then sits at VDDL and OUTM at VSS, with no static current.

OUTP and OUTM each drive one small inverter (SETN, RSTN) into a NAND SR latch. In reset both outputs are low, both inverters are high and the latch holds. A decision sets CMP within about 6 ns of the rising edge (tt, 1 mV overdrive), and CMP stays put through the reset phase, so the SAR logic reads it on the next rising edge.

EN gates the clock in a NAND ahead of a two-inverter buffer (CKN, CK1, CKR). With EN low the comparator stays in reset whatever CLK does.

## Ports

| Port | Direction | Expects |
|---|---|---|
| VDDL | supply | 1.2 V (1.08 V at slow, 1.32 V at fast) |
| VSS | ground | 0 V |
| INP | in | IF detector output, 0.15 to 0.40 V, through about 1 kohm with 1.5 pF of hold capacitance |
| INM | in | reference detector output, same range and source |
| CLK | in | 0 to VDDL from a 50 ohm pad, 50 MHz, about 100 ps edges, low when stopped |
| EN | in | VDDL level, high is active |
| CMP | out | 1 when INP is above INM, set within 10 ns of a rising CLK edge and held until the next one |

## Sizing

The offset is set by the kit's mismatch model, whose threshold spread is 2.2 mV um for the lv PMOS and 3.9 mV um for the lv NMOS, divided by the square root of the gate area. The latch devices count less than their own spread, because the input pair integrates the difference onto XP and XM before the latch turns on. We measured that gain by putting a small source in series with one gate and reading the shift of the offset on the ramp bench.

| Devices | W/L | Area each | Sigma a device | Gain to input | Input-referred, pair |
|---|---|---|---|---|---|
| M1, M2 input pair | 120u/0.8u | 96 um2 | 0.22 mV | 1 | 0.32 mV |
| M3, M4 latch PMOS | 24u/0.5u | 12 um2 | 0.64 mV | 0.24 | 0.21 mV |
| M5, M6 latch NMOS | 8u/1u | 8 um2 | 1.38 mV | 0.12 | 0.23 mV |

The sum in quadrature is 0.45 mV, against the design target of 0.5 mV and the specification's limit of 1 mV. The 30-sample run gives 0.49 mV, the rest coming from the width and length spread that the model also draws.

The tail switch MT (2.5u/0.5u) is deliberately weak. A stronger tail makes the decision faster but pushes the input pair into strong inversion, where its integration gain drops and the latch offset comes through. With a 4u/0.5u tail the decision took 4.1 ns at tt, but the offset sigma rose to 0.77 mV. With 2u/1u it was 0.42 mV, but a 1 mV decision took 8.5 ns at tt and would not fit the 10 ns CLK-high phase at slow.

Each internal node carries an estimated wire load of about 2 fF (cap_cmim, 1.2u by 1.2u), placed symmetrically on XP, XM, OUTP and OUTM and on TAIL and CKR.

## Kickback

The input pair has roughly 1 pF of gate capacitance a side (96 um2 of thin oxide), so every clock edge moves the inputs together. When the tail turns on the inputs rise a little, and when it turns off they dip by about 85 mV at tt (120 mV at fast). This is common mode and settles through the 1 kohm and 1.5 pF source (about 2.5 ns) well before the next edge, and the offset bench includes it because it drives the cell from that source. Note that a real peak detector only pulls its hold node up quickly, so the upward kick will decay through the detector's sink. This is equal on both detectors but should be checked in the macro's calibration bench.

## Benches

The comparator bench (benches/comparator.sp) drives INP and INM from 1 kohm with 1.5 pF to VSS at a common mode of 0.28 V and ramps the differential from -3 mV to +3 mV over 100 clock cycles at 50 MHz, which is 60 uV a cycle. tusmix/offset.py finds each rising CLK edge, takes the differential at the pins at that edge, and reads CMP just before the next edge. The offset is the differential where the decisions change from 0 to 1. It fails when there is no such change (an inverted comparator or an offset outside the ramp), when the decisions change more than three times, or when the changes are more than 0.2 mV apart. One run takes about 7 s of CPU. The timestep is held at 200 ps because a coarser one (1 ns) made the decisions chatter near the threshold.

The comparator_speed bench alternates the differential between +1 mV and -1 mV each cycle and prints the decision time (CLK at VDDL/2 to CMP at VDDL/2, the worse of rising and falling), the VDDL power over 12 active cycles and the common-mode dip at INP. It then stops CLK low, pulls EN low and prints the VDDL current averaged over the last microsecond.

## Results

Schematic with estimated wire loads. Offset sigma is from 30 mismatch samples at tt, the other figures from nominal runs.

| Figure | tt | slow | fast |
|---|---|---|---|
| Offset sigma, 30 samples (mV) | 0.49 | | |
| Offset range, 30 samples (mV) | -0.65 to 0.99 | | |
| Offset without mismatch (mV) | 0.017 | 0.023 | 0.018 |
| Decision time at 1 mV (ns) | 5.8 | 7.5 | 5.3 |
| Active power at 50 MHz (uW) | 60 | 37 | 93 |
| Input dip at reset (mV) | 86 | 53 | 120 |
| VDDL current, EN low, CLK stopped (nA) | 1.6 | 1.0 | 24 |

At the slow corner the input common mode was also moved to the ends of its range. At 0.40 V the 1 mV decision takes 7.8 ns. At 0.15 V it takes 9.2 ns, which leaves under 1 ns of the CLK-high phase, and this is the tightest case found. The offset without mismatch stays under 0.1 mV at both ends.

## Open points

- The decision time at slow with a 0.15 V common mode is 9.2 ns of the 10 ns CLK-high phase. A decision that does not finish simply leaves CMP at its old value, which only matters for inputs within a fraction of a millivolt of the threshold, but the margin is small.
- Active power is 60 uW at tt against about 50 uW planned. The weaker 2u/0.5u tail gave 51 uW but 7.5 ns at slow and 0.55 mV of offset sigma.
- The comparator bench uses no VDD, so signoff refuses to run its offset row over several corners in one command. Single corners (`--corner slow --samples 0`) run.
