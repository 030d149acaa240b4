# tusmix_bias layout

tusmix_bias is drawn by one Magic script, layout/tusmix_bias.tcl, in the same way as tusmix_core: explicit rectangles and via stacks around device cells. `make layout` runs it and writes build/layout/tusmix_bias.gds. The block is 210 um wide and 272 um high (57,066 um2). Most of that is the DAC array, which holds every DAC device as unit cells with dummies around them.

![tusmix_bias layout](tusmix_bias_layout.png)

## Floorplan

The top edge faces the bottom edge of tusmix_core, where the Q1 row sits. QAA to QAD are placed there between two npn13G2 (Nx=2) dummies at a 10 um pitch, the same pitch as Q1A to Q1D, and their 0.5 by 40 um rsil emitter resistors, drawn like Q1's, run straight down below them. Dummy resistors stand under the dummy HBTs. VBRF, VCAS and VBBL leave through the top edge. The VCAS, VBEF and VBDET references with CC and CF fill the rest of the top band.

The DAC array is in the middle. Its switches lie in a row underneath, MA0 to MA4 on the left in an NWell on VBRF and MB0 to MB4 on the right in an NWell on VBBL, with the five code inverters beside MB. QB and REB sit to the right of the array on the VBBL side. The feed resistors RA, RB and RM fill the bottom band, with CA, CB and CM above them on Metal5 and TopMetal1.

| Port | Edge | Layer |
|---|---|---|
| VBRF | top | Metal1 |
| VCAS, VBEF, VBDET, VDBIAS | top | Metal2 |
| FCB | top | Metal3 |
| VBBL | top | Metal5 |
| VBIAS | bottom | Metal2 |
| CODE0 to CODE4 | bottom | Metal3 |
| VDDL | bottom right | Metal1 |
| VSS | left | Metal1 rail along the edge |

## DAC array

Every DAC device is drawn as unit cells, each an Nx=1 npn13G2 above its own rppd of 0.5 um by 19.44 um. The legs take 1, 2, 4, 8 and 16 units (QD4A and QD4B eight each) and the master takes 16 (QM0 and QM1). With four dummies that makes three rows of 17. QD0 sits in the centre, the middle row is symmetric about it, and the bottom row is the top row turned by 180 degrees, so each device has its centroid on QD0:

| Row | Columns 0 to 16 |
|---|---|
| top | B 3 M A N B 3 2 x M A N B 3 M A N |
| middle | x M A N B 3 2 1 0 1 2 3 B N A M x |
| bottom | N A M 3 B N A M x 2 3 B N A M 3 B |

Digits 0 to 3 are QD0 to QD3, A and B are QD4A and QD4B, M and N are QM0 and QM1, and x is a dummy. A dummy column stands at each end of every row, a row of dummy resistors lies above the array and a row of dummy HBTs below it, so every unit sees the same neighbours. Dummies have every terminal on VSS.

Each unit's emitter drops on Metal2 to the top of its own resistor and onto its device's emitter track. The collector tracks run above each row and the emitter tracks below it, all on Metal3, and Metal4 spines beside the array join them from row to row. The collector spines come down to the switches on both sides, and the bases are joined by a Metal1 bar in each row. A VSS track lies above the collector tracks of each row. Without it the tracks couple to the resistor bodies of the row above, which the extraction gives as floating nets, and the mixer transient took a third longer (9.8 against 7.4 CPU minutes).

LVS merges the parallel units back into the schematic's devices. Eight Nx=1 HBTs with shared terminals become one Nx=8 device that keeps the schematic's name (XQD4A), and eight 0.5 um resistors become one of 4 um, so the schematic needs no change and no dummies of its own. In the extracted netlist the HBTs stay merged, while the resistors stay as separate units.

## Other devices

The Nx=1 HBTs come from the kit's sg13g2_pr.gds. The Nx=2 HBTs, all resistors, the MIM capacitors, the MOS devices and the 1 um ntap1 ties come from the kit's KLayout PCells, read in with `gds readonly true`. The switches are PCells turned by 90 degrees, so a 32 um device lies along the row. Their gate contacts are painted in Magic. The two sg13_hv_pmos fast-charge devices get their gate contact in the PCell script, with the thick-oxide marker and the NWell grown over it, because a contact outside the marker would cut its edge.

RA, RB and RM are 1 um wide rsil drawn in 4, 5 and 10 straight pieces joined end to end on Metal1, which LVS merges in series. Their lengths are `ra_length`, `rb_length` and `rm_length` at the top of the script, and the pieces follow from them.

Substrate ties are ptap1 cells in the VSS rails of the array, the reference band and beside the inverters. Each switch well has ties along its bottom and beside every source, because the 32 um switches would otherwise break the latch-up distance of 20 um.

## Results

`signoff run signoff/tusmix_bias.toml` passes DRC and LVS (63 devices and 15 ports). The configuration's own row is the DAC step error from benches/bias_dac.sp. The bench holds VBRF at 0.83 V and VBBL at 0.80 V, counts the code from 0 to 31 in 10 ns steps, and compares each step of the VBRF current with the mean step over the whole range. The row asks for under 1 LSB, which makes the DAC monotonic, in five mismatch samples at tt.

| bias_dac, extracted | tt | slow | fast |
|---|---|---|---|
| LSB (uA) | 10.15 | 8.84 | 11.61 |
| step error without mismatch (LSB) | 0.0008 | 0.0019 | 0.0008 |
| step error, 10 mismatch samples (LSB) | 0.07 to 0.67 | | |

The schematic gives a step error of 0.041 LSB without mismatch, all of it at the step from code 15 to 16. There the wide emitter resistors of the schematic differ from the sum of the narrow ones, since rppd's resistance does not scale exactly with its width. The drawn units all have the same width, so this error goes away. With mismatch the schematic spreads less (0.16 to 0.44 LSB in 10 samples) than the extraction, and the cause has not been found yet.

The extraction gives 2,721 fF of wiring capacitance, most of it on the long metal tracks of the array and on the resistor bodies. With the block as first drawn (two reference instances), the mixer bench at tt without mismatch gave 7.82 dB with both tusmix_core and tusmix_bias extracted, against 7.84 dB with tusmix_core alone extracted in the same bench, but took 7.4 CPU minutes against 2.3. Trial runs of the first nanosecond, with capacitors taken out of the extracted netlist, showed the cause: Magic gives each resistor's body as a net of its own, coupled by about 30 aF to its own emitter net, to its neighbours and to VSS, with no DC path. Without the couplings between the bodies and the emitter nets the piece ran in 19.5 s, as on the schematic, against 42.9 s with them. The macro top now gives every node 1 Tohm to ground (`.option rshunt=1e12`), which puts those nets at a defined level; with it the mixer run at tt with both blocks extracted takes 2.5 CPU minutes and gives 7.860 dB (scratch run on the design of this commit). Every macro bench of signoff/tusmix.toml simulates the extracted block.

## Open points

The block is four times the area of tusmix_core. The unit cells are 8 um wide because of the HBT, and each carries a 20 um resistor.

A separate, denser resistor array would also shorten the block.
