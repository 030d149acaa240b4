# tusmix_bias layout

tusmix_bias is drawn by one Magic script, layout/tusmix_bias.tcl, in the same way as tusmix_core: explicit rectangles and via stacks around device cells. `make layout` runs it and writes build/layout/tusmix_bias.gds. The block is 210 um wide and 312 um high (65,458 um2). Most of that is the DAC array, which holds every DAC device and the bleeder devices as unit cells with dummies around them.

![tusmix_bias layout](tusmix_bias_layout.png)

## Floorplan

The top edge faces the bottom edge of tusmix_core, where the Q1 row sits. QAA to QAD are placed there between two npn13G2 (Nx=2) dummies at a 10 um pitch, the same pitch as Q1A to Q1D, and their 0.5 by 40 um rsil emitter resistors, drawn like Q1's, run straight down below them. Dummy resistors stand under the dummy HBTs. VBRF, VCAS and VBBL leave through the top edge. The VCAS, VBEF and VBDET references with CC and CF fill the middle of the top band, and RB stands in its right corner.

The DAC array is in the middle, with the bleeder row (QDXA and QDXB) as its lowest row. Its switches lie in two short rows underneath, MA0 to MA4 on the left in an NWell on VBRF and MB0 to MB4 on the right in an NWell on VBBL, with the five code inverters beside MB. QB and REB sit to the right of the array on the VBBL side. The delta-VBE reference fills the bottom band: the PMOS mirror in the middle, the QT1 and QT2 pair on its right with RP, and RSU at the right edge. The start-up kick (MKG and RKG) sits above the mirror, and the three power-down pull-downs sit next to the nodes they discharge. CA, CB and CM lie on Metal5 and TopMetal1 over the bottom band.

| Port | Edge | Layer |
|---|---|---|
| VBRF | top | Metal1 |
| VCAS, VBEF, VBDET, VDBIAS | top | Metal2 |
| FCB | top | Metal3 |
| VBBL | top | Metal5 |
| VBIAS | bottom | Metal2 |
| BOFF | bottom | Metal4 |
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

Digits 0 to 3 are QD0 to QD3, A and B are QD4A and QD4B, M and N are QM0 and QM1, and x is a dummy.

The bleeder row below holds QDXA (P, eight units) and QDXB (Q, four units), symmetric about the middle column:

| Row | Columns 0 to 16 |
|---|---|
| bleeder | x x P Q P P Q P x P Q P P Q P x x |

Its collectors go to VBBL on one Metal3 track that ends on the VBBL spine, its bases are on the NM bar like the other rows, and EDXA and EDXB are two Metal3 tracks within the row. A dummy column stands at each end of every row, a row of dummy resistors lies above the array and a row of dummy HBTs below it, so every unit sees the same neighbours. Dummies have every terminal on VSS.

Each unit's emitter drops on Metal2 to the top of its own resistor and onto its device's emitter track. The collector tracks run above each row and the emitter tracks below it, all on Metal3, and Metal4 spines beside the array join them from row to row. The collector spines come down to the switches on both sides, and the bases are joined by a Metal1 bar in each row.

Each switch is one lv PMOS cell with 4 um fingers (MA2 has 2, MA3 4 and MA4 8), sources to a Metal1 bar below and drains to a bar above. Its gates are joined by a poly bar above the channel with a contact at the end, and its drain goes on Metal2 to its collector spine. The widest switch sits next to the spines, so no drain wire crosses another. Each bank has its NWell ties under the source bar. A VSS track lies above the collector tracks of each row. Without it the tracks couple to the resistor bodies of the row above, which the extraction gives as floating nets, and the mixer transient took a third longer (9.8 against 7.4 CPU minutes).

LVS merges the parallel units back into the schematic's devices. Eight Nx=1 HBTs with shared terminals become one Nx=8 device that keeps the schematic's name (XQD4A), and eight 0.5 um resistors become one of 4 um, so the schematic needs no change and no dummies of its own. In the extracted netlist the HBTs stay merged, while the resistors stay as separate units.

## Reference

MP1, MP2, MPS and MPM are drawn as one row of 22 sg13_hv_pmos fingers (10 um by 0.7 um), one NWell on VBIAS with ties along the bottom and the top. The order from the left is

d S S M S S S M S 1 M 2 S S M S S S M S S d

where 1 is MP1, 2 is MP2, S is MPS, M is MPM and d is a dummy with every terminal on VBIAS. The gates are joined by a Metal1 bar above the row. The sources and the drains reach horizontal Metal2 tracks over the fingers (VBIAS, VBRF, NM and NT), and MP1's drain goes straight up to the gate bar. LVS merges the fingers of each device and drops the dummies. VBRF and NM leave to the left on Metal4, and NT and NG to the right.

QT1A to QT1D (Nx=1) and QT2A to QT2D (Nx=8) stand in two rows of six cells, with a dummy at each end:

| Row | Cells |
|---|---|
| upper | x 1 2 1 2 x |
| lower | x 2 1 2 1 x |

The lower row is the upper one mirrored, so both devices have their centroid in the middle of the pair. Every emitter drops on Metal2 to a Metal3 track under its row, ER for QT2 and VSS for QT1. The collectors go to NT and NG tracks above each row, and Metal4 spines at the ends join the two rows. RP stands at the right end between the ER and VSS spines.

RSU is 0.5 um rhigh in 4 straight pieces joined end to end on Metal1, and RB is 1 um rsil in 6 pieces. LVS merges the pieces in series. RNM, which takes a small share of the DAC master's current from NM to VSS, is one straight 25.7 um piece of 0.5 um rhigh under CM, reaching the NM track on Metal3 at its lower end and the VSS line under the switches at its upper end. The lengths are `rb_length`, `rsu_length` and `rnm_length` at the top of the script, and the pieces follow from them.

## Start-up and power-down

The pull-downs MPDNT, MPDNM and MPDNG are single sg13_hv_nmos fingers, each with its gate contact above the channel:

| Device | Drain | Placed |
|---|---|---|
| MPDNM | NM | left of the mirror under CA, dropping onto the NM Metal4 track |
| MPDNG | NG | above the right end of the mirror, dropping on Metal2 onto the NG track |
| MPDNT | NT | in the strip below the QT pair, its drain on the NT spine and its source on the pair's VSS rail |

BOFF, which tusmix_pwr drives high in power-down, enters at the bottom edge and runs along it on Metal4 to the three gates. It reaches MPDNM on Metal3 between the CODE1 and CODE2 lines, because the VBRF and NM tracks on Metal4 are in the way there. MPDNM and MPDNG have a ptap1 beside their source.

MKG stands above the mirror's top ties in a bump of the mirror's NWell, so it needs no ties of its own. Its source goes down on Metal2 to the gate bar, and its drain goes on Metal1 to RKG, a straight 9.6 um rppd whose top end reaches the VSS Metal2 line under the switches. FCB leaves the top band's FCB line on Metal3 to x = 182 um and comes down the right side of the array on Metal4. Between y = 35 and 47 um it changes to Metal5 to cross the CODE lines, while above them Metal4 passes under the VBBL feed of the MB bank. It then runs left on Metal4 at y = 35 um to the gate of MKG.

NT, NG, ER, NM and NK are labelled on their wires, so the extracted netlist keeps those names.

## Other devices

The Nx=1 HBTs come from the kit's sg13g2_pr.gds. The Nx=2 and Nx=8 HBTs, all resistors, the MIM capacitors, the MOS devices and the 1 um ntap1 ties come from the kit's KLayout PCells, read in with `gds readonly true`. The switch gate contacts are painted in Magic. The thick-oxide devices get their gate contact in the PCell script, with the thick-oxide marker (and on the sg13_hv_pmos the NWell) grown over it, because a contact outside the marker would cut its edge. A mirror finger's marker and well fill its whole 3 um pitch, so the fingers of the row merge into one region of each.

Substrate ties are ptap1 cells in the VSS rails of the array, the reference band, the PTAT pair, beside the inverters and beside MPDNM and MPDNG.

## Results

`signoff run signoff/tusmix_bias.toml` passes DRC and LVS (99 devices and 51 nets in netgen's count, 16 ports). The configuration's own row is the DAC step error from benches/bias_dac.sp. The bench holds VBRF at 0.83 V and VBBL at 0.80 V, counts the code from 0 to 31 in 10 ns steps, and compares each step of the VBRF current with the mean step over the whole range. The row asks for under 1 LSB, which makes the DAC monotonic, in five mismatch samples at tt.

| bias_dac, extracted | tt | slow | fast | slow_hot | fast_cold |
|---|---|---|---|---|---|
| LSB (uA) | 15.97 | 12.08 | 21.54 | 17.12 | 15.05 |
| step error without mismatch (LSB) | 0.012 | 0.016 | 0.009 | 0.011 | 0.012 |
| step error, 5 mismatch samples (LSB) | 0.13 to 0.34 | | | | |

The corner figures without mismatch come from `signoff sim signoff/tusmix_bias.toml bias_dac --samples 0` on the extracted block. The VBRF current that the bench measures includes MPS's share, so it changes sign within the code range (between codes 13 and 14 at tt). Only its steps enter the row.

The extraction gives 2,772 fF of wiring capacitance, most of it on the long metal tracks of the array and on the resistor bodies. Magic gives each resistor's body as a net of its own, coupled to its neighbours with no DC path, which slowed the macro transient until the macro top gave every node 1 Tohm to ground (`.option rshunt=1e12`). Every macro bench of signoff/tusmix.toml simulates the extracted block.

## Open points

The block is larger than tusmix_core by far. The unit cells are 8 um wide because of the HBT, and each carries a 20 um resistor. A separate, denser resistor array would shorten the block.
