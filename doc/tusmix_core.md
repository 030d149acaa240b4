# tusmix_core layout

tusmix_core is drawn by one Magic script, layout/tusmix_core.tcl, which places the devices and wires them with explicit rectangles and via stacks. `make layout` runs it in batch mode and writes build/layout/tusmix_core.gds. The block is 151 um wide and 86 um high (12986 um2), and the 146 um load resistor along the top edge sets its width.

![tusmix_core layout](tusmix_core_layout.png)

## Floorplan

The bottom edge faces the bias block, whose reference QAA to QAD sets the Q1 current. Q1A to Q1D sit in one row along that edge at a 10 um pitch, with a shorted npn13G2 (Nx=2) dummy at each end, so that every Q1 sees the same neighbours as the others. The RFB bus runs under the row on Metal2 and is fed at its middle from the RFB pin, and the C1 bus runs above it on Metal3 and goes straight up to the emitter of Q2.

The four bypass capacitors CEA to CED lie above the row in the same order as their HBTs, with Q2 in the gap between CEB and CEC. Each emitter leaves its HBT on the side towards its own capacitor, so the A and B branches are mirror images of the D and C branches. The emitter resistors REA to RED stand above their capacitors, again in the same order, with their tops on a VSS rail.

The LO path goes down the middle. LO comes in on TopMetal1 at the top edge to the top plate of CLO, whose bottom plate (B2) meets CSH and RB2 right beside it and runs down Metal1 to the base of Q2. The bleeder (QBA to QBC with a dummy at each end), its emitter resistors, RBB, RBC and CIF are in the upper right, next to the IFN end of RL.

Every port is labelled on metal in the top cell. The inner nets that the benches probe (C1, B2, BB, CB, E1A to E1D, EBA to EBC) are labelled too. Without those labels the four Q1 branches are symmetric, the extraction cannot tell their emitter nets apart, and the extracted netlist loses the names XQ1A to XQ1D that the mixer bench probes.

| Port | Edge | Layer |
|---|---|---|
| VSS | bottom | Metal1 rail, also a rail under RL and three spines |
| RFB | bottom, middle | Metal2 |
| VBRF | bottom | Metal2, to RB1 |
| VCAS | bottom | Metal4, to RB2 |
| VBBL | bottom | Metal3, to RBB |
| LO | top, middle | TopMetal1 |
| VLOAD | top left | Metal1 at the left end of RL |
| IFN | top right | Metal1 at the right end of RL |

## Devices

The kit's GDS has npn13G2 only with Nx=1, so the bleeder HBTs and their dummies come from sg13g2_pr.gds. The Nx=2 HBTs, the resistors and the MIM capacitors come from the kit's KLayout PCells, which the script calls through Python before it starts drawing. All device cells are read with `gds readonly true`, so their layers reach the GDS unchanged. This keeps the EXTBlock layer of rppd, which Magic's own rppd leaves out.

Substrate ties are the kit's ptap1 cells under the VSS rails. The bottom plates of the four bypass capacitors are joined on Metal5 and reach VSS through via stacks at both sides.

## Results

`signoff run signoff/tusmix_core.toml` passes DRC and LVS in the sign-off run of commit 2730c9c. The dummies are shorted on all terminals and are dropped by the comparison, so the schematic has none. The configuration's own row holds the Q1 mirror ratio from benches/core_dc.sp, which feeds VBRF from four reference instances drawn like QAA to QAD at 500 uA. The mirror is 1:1 by design.

| Figure | tt | slow | fast |
|---|---|---|---|
| core_dc.mirror_ratio, extracted | 0.979 | 0.972 | 0.988 |

The extraction gives 155.7 fF of wiring capacitance. Of this, 55 fF lies on the bodies of RL and the four emitter resistors, which Magic gives as nets of their own that connect to nothing else. The nets that matter most are IFN (16.1 fF to VSS), B2 (7.6 fF), C1 (5.5 fF) and RFB (4.9 fF).

When the block was first drawn (Q1 emitter resistors of 285 ohm, a 2:1 reference), the mixer bench at tt without mismatch gave 7.74 dB on the extracted core, against 8.31 dB for the schematic with its former wire-load estimates (6 fF each on IFN, C1 and RFB) and 9.25 dB for the schematic with none. In the present cut the signal path (benches/core.sp, 1 ps step) gives 9.13 dB at code 31 at tt on the extracted core against 10.54 dB on the schematic, so extraction costs about 1.4 dB, and CIF was cut to 18 fF to make up part of it. Runs with single groups of wiring capacitors removed from the extracted netlist showed where the loss comes from: C1 and RFB together cost about 0.8 dB, mostly through the LO-driven Q1 current, IFN about 0.7 dB and B2 with LO about 0.1 dB.

The planted fault tests/faults/core_contact.patch leaves out the Via2 between the C1 wire and the emitter of Q2, and the LVS of tusmix_core then fails with C1 split in two.

## Open points

The IF node crosses the block from Q2 to the bleeder on a 100 um Metal3 wire, because the straight RL puts its IFN end at the right edge. The lower right quarter of the block is empty for the same reason. Moving the bleeder and CIF next to Q2 would shorten IFN by about half and gain some of its 0.7 dB back.
