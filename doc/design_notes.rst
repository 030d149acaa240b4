Design notes
============

Each entry is a failure met while designing, with its cause and the fix that is
now in the schematics. Figures name the run that gave them, and come from
schematic transistors unless they name the extracted core.

Operating range
---------------

The runs named "signal path" here used benches/core.sp at a 1 ps step with
tusmix_core extracted and tusmix_bias from its schematic, and "macro" runs
used signoff sim on the whole macro, unless they name the sign-off run.

**Q1's current followed the supply and fell with temperature.** With the rsil
feeds, the signal path at code 16 gave 3.02 dB at slow_hot (ss, 2.3 V, 85 C)
against 10.73 dB at fast_cold (ff, 2.7 V, -20 C), because Q1's programmed
current was 0.28 against 0.60 mA and the gain at a fixed current falls with
temperature as well. Q1's reference and the DAC master are now fed by a
delta-VBE reference: four Nx=1 diodes against four Nx=8 devices over a
1.05 kohm rppd, mirrored by sg13_hv_pmos units into VBRF (13 units) and the
master (5 units). RB still feeds VBBL from VBIAS, so the load follows the
supply, and a 12-unit sink from the master takes Q1's code-0 share out of the
bleeder's reference. The signal path then gave, before RB was shortened:

.. list-table::
   :header-rows: 1

   * - Corner
     - Q1 programmed, codes 0, 16, 31 (mA)
     - Gain, codes 0, 16, 31 (dB)
     - Before, codes 0, 16, 31 (dB)
   * - tt
     - 0.19, 0.44, 0.67
     - 4.11, 8.53, 9.83
     - 5.89, 8.14, 9.17
   * - slow
     - 0.14, 0.33, 0.51
     - 3.28, 7.55, 8.85
     -
   * - fast
     - 0.26, 0.59, 0.91
     - 4.65, 9.10, 10.54
     -
   * - slow_hot
     - 0.20, 0.47, 0.72
     - 1.20, 5.83, 8.30
     - -0.02, 3.02, 4.67
   * - fast_cold
     - 0.18, 0.42, 0.64
     - 6.02, 9.98, 10.93
     - 9.53, 10.73, 11.07

The gain at code 16 now spans 4.2 dB over the five corners without mismatch,
against 7.7 dB before, and code 31 is 3.5 times code 0 against 2.1 before.
What is left is mostly the HBT corner at a fixed current: fast_cold at
0.42 mA gives about 4 dB more than slow_hot at 0.47 mA. The rppd corner moves
the reference the wrong way there (about 9% less current at wcs), and no
resistor type avoids that, since every type is high at wcs.

**A single wide finger of sg13_lv_pmos passed a tenth of its current.** At
slow_hot the DAC's MSB switch dropped 0.6 V at code 0 and its sink
saturated, so the LSB came out 10% small and code 0 read 0.33 mA where
0.20 mA was meant. Doubling the width made it worse. A bench of the device
alone at ss and -20 C with 0.83 V of gate drive gave 183 uA for w=32u ng=1,
95 uA for w=64u ng=1 and 1.74 mA for w=64u ng=8. The switches of bits 2, 3
and 4 now have 4 um fingers (ng=2, 4, 8) at their old widths, and the MSB's
drain sits 30 mV (slow) to 63 mV (slow_hot) below VBRF at code 0 (DC operating points of the signal path).

**The reference took 50 ns to start.** VBIAS couples the mirror's gate line
up through 1.3 pF of gate capacitance when the bias header closes, so every
mirror device starts off and the loop has only its start-up resistor and
QT2's small current to pull the line down. At slow the loop current was at 42%
of its final value 10 ns after EN and at 98% after 50 ns, and the wake-up run
was still drifting at 100 ns. A pull-down on the gate line during the
fast-charge pulse (MKG, gated by FCB, into the 5 kohm RKG) and 10 um mirror
units at 0.7 um instead of 20 um at 1 um fixed it. The kick must stay small:
with MKG at 10/0.45 um the loop ran 7% over its final current at tt and 20%
over at fast_cold while the pulse lasted and settled only after the load
header had closed. At 1/0.9 um the loop settles within 2% before the header
closes at every corner in the macro runs (project row reference_starts_first).

**The master line and the reference's bases stayed up in power-down.** A
diode cannot pull its own base below about 0.45 V, so NM and NT decayed for
microseconds after EN fell (the review case R52). sg13_hv_nmos pull-downs on
NT, NM and the gate line NG now take BOFF, which tusmix_pwr exports as its
bias_off, and the powerdown bench lists NT among the bases.

**The mirror output ran out of margin at slow_hot.** With 20 um by 1 um units
the gate line sat 34 mV below VBRF's level at slow_hot, so MPS worked with
its drain above its gate (project row mirror_margin). The 10 um by 0.7 um
units lift the gate line by about 0.13 V.

**The first step of the law came out at 0.52 dB.** With code 31 at 3.5 times
code 0, the sign-off run of commit 679325a gave a largest step of 0.49 to
0.55 dB over the five corners, at code 0, where the gain rises fastest with
current. RNM (about 84 kohm of rhigh at 0.9 V) now takes a few percent of the
master's current, so every leg is that much smaller while VBRF's feed stays,
and code 0 gets more of the feed. rhigh falls with temperature as NM's level
does, so the share stays about the same at every corner. The trim bench
(signoff sim at five corners, extracted core and bias) then gave a largest
step of 0.39 to 0.44 dB and a range of 4.44 to 6.40 dB, against 5.30 to
6.97 dB before. The range at fast_cold is now less than the untrimmed
spread (4.88 dB over corners and samples in the run of 679325a, 5.32 dB in
the run of cdbd5c4).

**QT2's collector sits at the gate line, up to 1.95 V at 2.7 V.** The gate
line is VBIAS less one PMOS VGS, so QT2 sees 1.51 V at fast_cold in steady
state and up to 1.95 V for about a nanosecond when EN rises and VBIAS couples
the line up. A 5 kohm collector resistor with 1 pF from the gate line to VSS
(macro runs) brought the worst VCE to 1.57 to 1.71 V but made the loop settle
10 to 15 ns after the load header closed. This is open (hbt_vce in
signoff/pending); an NPN cascode on QT2 with its base held near 1.2 V is the
next thing to try.

Corners and mismatch
--------------------

The runs named "signal path" used benches/core.sp: rf_match, tusmix_core,
tusmix_ifbuf and tusmix_bias alone, with VBIAS, VLOAD and FCB on VDD and the
detectors off. It reads about 0.2 dB above the whole macro. Runs marked
"scratch" used variants of that deck with private model copies or swept sizes,
run outside the project and not kept.

**The HBT corner moved the gain by 2 dB each way at the same current.** Whole
macro runs at tt with one VBIC corner factor set to its wcs value at a time gave
6.88 dB for RE alone against 7.98 dB, and 7.72 (CJC), 7.78 (IS), 7.87 (IBEI and
RCX), 7.91 (CJE and RBX) and 7.92 dB (TF); the sum, -1.98 dB, is the wcs corner.
On the signal path (scratch), a private copy of the npn13G2 model with the wcs
or bcs factors built in, given to one group of devices at a time, moved the
gain by -1.55 and +1.40 dB for Q1 alone (its LO-on current by -13% and +11%),
and by 0.3 dB or less for Q2, the bleeder, the follower or the bias devices.
Q1 was one Nx=2 device whose internal emitter resistance (14 ohm) was a large
part of its emitter path, and whose LO-on current the corner moved. Q1 is now
four Nx=2 instances (3.6 ohm together), each with its own 570 ohm rsil DC
emitter resistor (0.5 by 40 um) bypassed by 0.49 pF, and its reference QA four
identical instances, so the mirror is 1:1.

**With Q1's emitters bypassed its LO-on current rose above the programmed
current, and the IF node fell to 0.8 V.** Bypassing the emitters at 24 GHz
also bypasses them at 21.6 GHz, so the LO that reaches Q1's base rectifies
more, and a 285 ohm emitter resistor held that rise back only partly. The
570 ohm resistors halve it: the LO-on current is now about 1.4 times the
programmed one at code 0 and 1.3 times at code 31 (signal path, tt).

**A scratch deck disagreed with the schematic by a factor of two in current.**
The first trial of the 570 ohm resistors changed them on the Q1 side of a
scratch deck but left the reference at 285 ohm, so Q1 carried about its
reference current instead of twice it. In the schematic the IF node then sat at
0.84 V at code 31. The mirror was made 1:1 with four identical instances a
side, which is also the best matching, and the currents were set from runs of
the schematic itself.

**The gain stops rising with current above about 0.8 mA.** On the signal path
(scratch, larger Q2) the gain rose from 6.2 dB at 0.24 mA to 12.0 dB at 0.76 mA
and only to 12.5 dB at 1.16 mA. The codes are therefore placed at about 0.2 to
0.55 mA programmed, 0.29 to 0.70 mA with the LO on, where the law still rises.
RA (440 um of rsil) sets the top and RM (1480 um) the span.

**A cascoded bleeder halved the trim range.** A cascode on VCAS over the bleeder
raised the gain at tt by 2.7 dB at code 0 and by 1.4 dB at code 31 (scratch),
so the law ran only from 8.4 to 11.1 dB. The bleeder's collector loads the IF
node more as its current grows, and its current falls as the code rises, so
that loading is part of the trim law. The bleeder is not cascoded.

**With the LO absent, the bleeder saw 1.55 to 1.66 V.** A fresh review of the
revised plan showed it (case R36 of the design review): without the LO, Q1
falls back to its programmed current, the IF node rises by about 0.27 V, and
at code 31 the bleeder's emitters sat only 20 to 30 mV above VSS. The headroom
run at slow and 2.7 V on the first resized design gave 1.66 V on the bleeder.
Three changes fixed it: the 570 ohm emitter resistors halve the LO-driven part
of Q1's current and so the rise; the bleeder now carries more of the load at
every code, mirrored at about 1.6 from its reference (REB 180 ohm against
460 ohm in each of three legs); and a common 450 ohm rppd resistor (RBC) feeds
the bleeder collectors, so that they sit 0.25 to 0.5 V below the IF node.

**The IF node rose by 0.11 to 0.16 V from code 0 to code 31.** With REB at
215 to 300 ohm the bleeder gave up more current than Q1 took, and at ss,
-20 C and 2.7 V the IF node reached 1.47 to 1.49 V at code 31 on the signal
path (extracted core, 1 ps step), over the 1.45 V ceiling of the window. A
smaller REB flattened it, against the first guess from the resistor ratios,
because the reference and the bleeder legs run at different current
densities. REB is now 180 ohm and RB 310 um (320 um in the final cut), which hold the IF node at 1.13 to
1.31 V at codes 0 and 31 at tt, slow, fast and slow at 2.7 V in the same runs.

**Extraction cost 1.4 dB.** With tusmix_core drawn and extracted, the signal path
gave 9.13 dB at code 31 at tt against 10.54 dB for the schematic (1 ps step).
The wiring on the IF node (16 fF), on C1 (5.5 fF) and on the RF base (4.9 fF)
takes most of it. CIF went from 40 to 25 fF, so that the IF node's capacitance
with its wiring stays near its schematic value. Moving the bleeder and CIF next
to Q2 in the layout, and a larger Q2 (Nx=4 gave 2 dB more on the schematic
signal path at both ends of the law), are the next things to try.

**A temperature-proportional reference was tried and not adopted.** A Widlar
cell (a supply-fed diode against a larger device with an emitter resistor,
mirrored by sg13_hv_pmos devices into VBRF and the DAC master, and a fixed sink
on VBBL so that RB still set the load current) was built on the signal path
(scratch, 285 ohm design). With an rsil emitter resistor the gain at code 16
still fell from 9.44 dB at -20 C to 7.05 dB at 85 C, with an rppd one from 9.13
to 7.34 dB, because at a fixed Q1 current the gain itself falls by about 1.8 dB
over that range. It cut the temperature term from about 3 dB to 1.8 dB but
widened the spread at the locked corners from 7.4 to 8.7 dB to 7.1 to 9.0 dB
(no mismatch), because the cold slow corner and the hot fast corner partly
cancel the HBT corner, and it would have needed a PMOS mirror with about 0.1 V
of spare headroom at 2.3 V. The temperature term therefore stays, and the
crossings are recorded in doc/crossings.rst.

**VCAS hardly matters now.** Changing its emitter resistor from 900 to 520 or
1320 ohm moved the gain by 0.1 dB at tt, -20 C and 85 C (signal path,
scratch), because Q1's DC emitter drop keeps the LO from driving it deep into
saturation.

**A missing pull-down on VCAS does not raise any base.** With the pull-down
removed, VCAS still discharges through the reference's resistors into VBIAS and
from there through the rsil feeds into the pulled-down VBRF and VBBL, in about
20 to 27 ns, as fast as the follower's own base. bases_low therefore cannot
catch that fault. The powerdown bench now starts active and drops EN, and
prints the time until VBRF, VBBL, VCAS and VBEF stay below 0.1 V (7.4 to
7.6 ns with the pull-downs); the project row lines_fall_at_once holds it under
15 ns and catches the fault (20.5 to 26.7 ns).

Mixer core
----------

These entries are from the first cut. Where a size named here has changed
since, the section above gives the present one.

**Gain collapsed with the LO swing limited.** With the LO at Q2's base divided
to 0.37 V peak and VCAS at 1.25 V, the conversion gain was -0.4 dB (scratch
mixer runs at tt, code 16). Q1 never reached saturation on the LO trough, so
Q2 only modulated the current weakly. VCAS now sits one VBE plus 0.34 V above
ground (1.1 V), so Q1 is pulled to the edge of saturation once a cycle and Q2
chops its current. The input inductor went from 1.0 to 1.3 nH and RL from 590 to
950 ohm, which brought code 16 to about 7.4 dB.

**With the LO on, Q1's current swings less than the code asks for.** The plan's
trial saw the LO raise Q1's current. Here it raises it only at the low codes and
lowers it at the high ones: at tt the programmed 0.49 mA (code 0) becomes
0.56 mA and the programmed 1.41 mA (code 31) becomes 0.97 mA (`make gainlaw`,
doc/gainlaw_tt.md). Each time Q1 saturates its base current rises, and that
current flows through the 2.2 kohm base feed. With a bleeder mirror of ratio 1
the IF node DC fell by 0.3 V from code 0 to code 31. The bleeder was therefore
sized from the LO-on currents: its reference resistor REB now sets a ratio near
0.9 for a DAC that steers 0.45 mA, and the load current moves by about 4% over
the code range.

**A lower base feed killed the gain.** Cutting Q1's base feed from 2.2 kohm to
600 ohm brought the LO-on current closer to the programmed one, but the gain fell
from 7.6 to 4.3 dB at code 31 (330 ohm: 0.7 dB). The feed sits across the
resonant input node. It stays at 2.2 kohm.

**Q1's average current and the gain depend on the time step.** At code 31 with
a -32 dBm tone the gain is 8.23, 8.13, 7.97, 7.56 and 7.17 dB at maximum steps of
0.5, 0.7, 1, 2 and 3 ps, and Q1's current 1.08, 1.14 and 1.22 mA at the first
three (scratch runs of the mixer deck with a stand-in for tusmix_pwr). Q1's base
carries about 170 mV of LO and saturates once a cycle, so its current comes in
short peaks that a coarse step smooths. The mixer, compression and gain-law runs
use 1 ps, which reads the gain up to 0.3 dB low at the high codes; calcheck and
wakeup use 2 ps and headroom 3 ps to stay within a usable CPU time, so the IF
amplitudes that calcheck prints are lower again (about 0.4 dB at code 31).
Gear integration did not converge faster (0.919 and 0.850 mA at 1 and 0.5 ps).

**The gain law had a reversal at code 27.** The first gain-law run (tt, LO on)
rose from 5.13 to 7.98 dB but stepped down by 0.01 dB from code 26 to 27, with
steps of only 0.01 to 0.05 dB above code 20. Two causes added up. The follower's
base settles with a 6 ns time constant after the LO starts, and that drift of the
IF port's DC level leaked into the four-period DFT bin and moved single readings
by up to 0.03 dB. And above about 1.5 mA programmed the law is nearly flat,
because Q1's LO-on current saturates. The tone measurement now takes a straight
line through the means of the single IF periods off before the DFT (a tone at a
multiple of the IF has zero mean over each period, so it is untouched). The DAC
range was moved down to 0.49 to 1.45 mA programmed, and RL raised to 1150 ohm
with CIF at 60 fF to keep code 31 at least 1 dB above the 7 dB calibration
target. The law now rises from 4.33 to 8.85 dB with steps from 0.41 dB at code 0
to 0.04 dB at code 31 and no reversal (`make gainlaw`, doc/gainlaw_tt.md).

IF buffer
---------

**The follower sat at 1.67 V VCE in steady state and 2.57 V after a step.**
In the first headroom run at 2.7 V the follower's sink had its emitter at the
level of the follower's emitter, so it saturated and the follower ran at 0.7 mA
with its collector near VLOAD. A code step with the LO off then dropped the IF
node by 0.6 V, the AC-coupled follower cut off for about 10 ns and its collector
rose to VLOAD. The sink now has its own reference fed from VLOAD with only
0.15 V of emitter drop, and a cascode QK holds the follower's collector at about
0.78 VLOAD less one VBE. With the follower cut off its VCE stays below 1.45 V.

**Feeding the sink reference from VBEF pulled VBEF from 1.42 to 1.09 V.** A
VBE-plus-IR reference with a 6.2 kohm emitter resistor has about 6 kohm of output
impedance, so the line can feed only base currents. The sink reference is fed
from VLOAD instead, which the load clamp also holds low in power-down.

**QK saw 1.97 V for 0.2 ns when the load header closed.** VLOAD rises in under
a nanosecond, and QK's base divider lagged behind its collector resistor. A
120 fF capacitor across the upper divider arm makes the divider compensated, and
QK now peaks at 1.06 V in the same run.

Comparator
----------

**Offset sigma near 1.8 mV in the first sizing.** A strong tail put the PMOS
input pair in strong inversion, so the latch devices' mismatch reached the input
at 0.4 to 0.9 of its own size. A weak tail (2.5/0.5 um), a 120/0.8 um input pair
and larger latch devices bring it to 0.49 mV over 30 samples at tt. Each latch
device's share was found by putting a small source in series with its gate.

**Decisions chattered near the threshold.** The offset ramp ran with a 1 ns
maximum step; at 200 ps the decisions change once.

Detectors
---------

**One gain stage could not give both gain and LO rejection.** Miller and
rectifier capacitance left too little bandwidth for a gain of 5 at 2.4 GHz with
under 2% LO residue. Two lighter AC-coupled stages of about 7 each, with an
800 ohm resistor ahead of the rectifier, give 15.2 mV/dB and 0.8% residue at tt.

**The block oscillated near 45 MHz.** The rectifier's base divider shared the
stage bases' bias node, which closed a loop through the bias line. The divider
now has its own filter from VBD.

**1.7 V VCE when VDET opened, 1.5 V when it closed at -20 C.** Stage A's
collector fell with VDET and cut stage B off through the coupling capacitor, and
at power-up the bases were not biased yet. Stage A is fed through 1 kohm with
10 pF, the coupling time constants are 3 ns, and VDET closes 20 ns after VBD.

**The pair offset is twice its budget.** Over 30 samples at tt the two OUTs
differ by 6.65 mV sigma against 3.6 mV. The offset follows the IF amplitude at
the rectifier (correlation 0.8), so it is gain mismatch of the two stages,
probably set by HBT junction capacitance, which the kit spreads by 10% per
instance. It is open, with the spread bench that would show its effect.

Power-down and headers
----------------------

**The load header opened 2.8 ns after EN fell.** A cross-coupled level shifter
with 1.08 V of gate drive is fast on one node and slow on the other. The early
copy of EN is taken from the fast node and the late copy through a
high-threshold inverter, and the drivers are skewed; VLOAD now opens in 1.2 to
1.7 ns.

**The keeper drew 5 uA while active.** The long NMOS that holds the shifter in
its EN-low state while VDDL is absent is now gated by the shifter's complement,
so it is off while active.

Wake-up
-------

**Q2 saw 1.53 V while the macro woke with the LO on.** In the first full
sign-off run the headroom bench gave 1.53 V at slow and 2.7 V, 17 ns after EN
rose with CAL high: the IF node overshot its DC level by about 0.15 V while the
LO pulled Q2's emitter to 30 mV. Before the load header closes, Q2's collector
sits at 0 V and its base current pulls the VCAS line down through the 2.2 kohm
feed, and the line then recovered through 2.2 kohm and a 3.7 kohm reference
into 0.94 pF. Q1 stayed deeper in saturation meanwhile, the load current was
short, and the IF node rose above its final value. The VCAS reference now runs
at 0.3 mA with a 900 ohm emitter resistor and a 510 ohm isolation resistor, so
the line recovers in about 1 ns; the same run gives 1.40 V.

Calibration check
-----------------

**The IF detector needed about 100 ns to settle in calcheck.** Each code's run
starts from an operating point computed with the LO at rest, so the IF node and
the follower jump when the LO starts. With the first detector pair the IF
detector's coupling and bias nodes took about 100 ns to recover: in the calcheck
run at tt, code 31 read the wrong way until 105 ns, and the bench ran each code
for 150 to 230 ns at a 2 ps step, 15 to 20 CPU minutes a run. In use the SAR
waits 64 clock cycles (1.28 us) per step, so the hardware has far more time.
With the cascoded pair and its follower (Detectors above), the 150 ns run at tt
(scratch, on the design of this commit) puts PDI minus PDR, averaged over the
clock period from 24 to 44 ns, at -23.3 and +28.1 mV (codes 0 and 31), against
-24.1 and +29.2 mV over the last period (130 to 150 ns): within 1.1 mV, under
0.1 dB at the detector's 15 mV/dB. The bench now runs each code for 45 ns, with the rising
clock edges at 4, 24 and 44 ns; it reads the one decision made at 24 ns (read
before the edge at 44 ns, as the SAR reads it) and the IF and REF amplitudes
from 24 ns on. At tt, slow and fast it gives IF against REF of -1.696/+1.680,
-1.939/+1.012 and -2.228/+1.765 dB, where the 150 ns runs gave -1.696/+1.679
at tt and -1.91/+1.02 and -2.20/+1.77 at slow and fast (sign-off run of commit
2730c9c). One decision a code is what the SAR takes at each step too; the 1 dB
margin from REF carries the rest.

**The first trim range did not straddle the target.** With RL at 950 ohm the IF
at code 31 and -32 dBm came out only 0.3 dB above REF in calcheck, so code 31
counted as an error (it must lie at least 1 dB off). RL at 1150 ohm, CIF at 60 fF
and the lower DAC range now give -2.5 dB at code 0 and +1.7 dB at code 31, and
no wrong decision at tt.

**The DAC switches starved at the low end of the reference nodes.** With the
lower DAC range, VBBL falls to about 0.75 V at code 31, which leaves the lv PMOS
switches about 0.3 V of overdrive. The 8 um MSB switch could not carry its
0.23 mA, the leg saturated and the bleeder did not fall with the code, so the IF
node DC moved by 0.22 V from code 0 to code 31 at 2.7 V. The switches are now
four times wider (2 to 32 um), each with its well tied to its own source node.

Noise
-----

**The noise estimate rose from 14.3 to 21.2 dB.** The noise bench of the
sign-off run of commit f26344a gives 6.9 dB for the RF stage, but the IF
node's own noise is now 82% of the output noise and the small-signal
conversion estimate with the LO off only 0.4 dB. The bleeder carries more of
the load current than in the first cut, and its shot noise reaches the IF
node directly. The row is a stretch
goal and gates nothing; the bleeder's noise is the first thing to look at.

Model
-----

The model (tusmix/model.py) holds Q1's programmed current at every code and
the gain at -40 dBm at a few codes, with the LO on. Between those codes the
gain is linear in the logarithm of the programmed current, because Q1's
transconductance follows its current. The programmed current comes from the
DAC's current into VBRF at all 32 codes (bias_dac bench, DC), turned into
Q1's current by a straight line fitted to the programmed currents that the
transients read at the fit codes. The compression of the -32 dBm calibration
tone is a third-order term fitted to the gain at code 16 and -32 dBm, and the
detector pair answers with its slope and the LO shift of the pdet bench.

The model bench fits all of this from the corner's own runs each time: the
mixer at codes 0, 8, 24 and 31 at -40 dBm and at code 16 at -32 dBm, bias_dac,
pdet and noise. At tt (signoff sim, scratch run on the design of this commit,
extracted core and bias) the fit gives 5.60, 6.95, 8.48 and 8.88 dB at the fit
codes, programmed currents of 0.244 to 0.522 mA, a current fit residual of
0.24 uA, a largest step of 0.192 dB, a range of 3.28 dB, no reversal and the
target at code 9. At slow and fast the largest step is 0.165 and 0.226 dB and
the range 2.84 and 3.83 dB, with no reversal and the targets at codes 13 and
11. The model bench takes 7.4 to 8.2 CPU minutes a corner.

**The model's P1dB came out 2 to 20 dB too high.** With the law straight
in the logarithm of the current between the fit points, the model's P1dB was
-22.1 dBm at tt and -2.4 dBm at fast (model runs of this commit's design),
where the compression bench gives -24.3 dBm at tt. The compression of the
calibration tone is the model's small-signal gain at code 16 less the gain at
-32 dBm, only 0.01 to 0.17 dB, and the straight segments read the bent law at
code 16 0.05 to 0.08 dB low. The law is now a monotone cubic through the fit
points (Fritsch and Carlson), which reads code 16 within 0.005 to 0.015 dB of
the transistors (trim runs below, model error at code 16) and gives P1dB of
-23.9, -25.7 and -20.5 dBm at tt, slow and fast. The cubic keeps the fit
points and never overshoots them, so it adds no reversal. The P1dB limit is
judged on the compression bench.

**fault_dac_weights.** Swapping the tracks of DAC units 2 and 3 in the bias
layout moves 8 LSB of current at code 4 and 4 LSB at code 8. On a patched copy
at tt the model bench gives a largest step of 0.964 dB and two reversals
(0.192 dB and none on the design), so trim_step fails, and with it the row at
typical alone (model_step_typical) that the fault is judged on, so that it
reruns one model fit and not three.

Trim and spread
---------------

The trim bench fits the model at its corner, runs tusmix_cal in Icarus with
the model behind the comparator, and then simulates the macro at the code
found and at code 16 (RF -40 dBm). A third run (benches/refstep.sp) holds the
found code with the LO on and sets REF 0.5 dB below the model's IF amplitude,
then 0.5 dB above it, and reads one comparator decision at each.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code found (model target)
     - Gain at the code (dB)
     - Model there (dB)
     - Model error (dB)
     - IF against REF below and above (dB)
   * - tt
     - 9 (9)
     - 7.08
     - 7.08
     - 0.015
     - -0.39, +0.61
   * - slow
     - 13 (13)
     - 7.20
     - 7.19
     - 0.013
     - -0.34, +0.66
   * - fast
     - 11 (11)
     - 6.98
     - 6.96
     - 0.020
     - -0.48, +0.52

These are signoff sim runs of the trim bench on the design of this commit,
with the extracted core and bias. The model error is the worse of the found
code and code 16 (7.85, 7.45 and 7.59 dB on the transistors at tt, slow and
fast). A trim run takes 11.0 to 12.5 CPU minutes.

**The first refstep read at slow was wrong.** The bench read CMP 5 ns after
each clock edge. At slow (ss, -20 C, VDDL 1.08 V) with 7 to 9 mV between the
detector outputs the comparator took more than 5 ns to regenerate (its output
nodes at 0.23 and 0.43 V 5 ns after the edge), so CMP still showed the first
decision and the run counted one error. The SAR takes CMP a whole clock
period after the edge, and the output latch holds the decision through the
clock's low half, so the bench now reads CMP 9.5 ns after the edge, at the
end of the high half, and runs to 54 ns. At slow both decisions are then
right.

The refstep run reads the IF about 0.1 dB lower than the mixer bench, because
it runs at 2 ps (Time step below), so REF sits 0.34 to 0.48 dB below and 0.52
to 0.66 dB above the IF that it reads instead of 0.5. Both margins exceed the step's error, and both
decisions come out right. REF steps up, not down: the REF detector's hold node
charges within about 10 ns but discharges with about 45 ns, and a first try
that stepped REF down read the second decision before it had settled.

The spread bench takes one mismatch sample's law from the core block alone at
codes 6 and 18 (10 ns runs), its detector pair offset and slope from two
pdet_offset runs 1 dB apart, and the comparator's offset, then runs the same
search. Over the six samples at each corner (signoff sim, scratch runs on the
design of this commit, schematic detectors and comparator, extracted core and
bias):

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain after trim (dB)
     - Codes found
     - Detector pair offset (mV)
     - Comparator offset (mV)
   * - tt
     - 6.74 to 7.19
     - 4 to 7
     - -4.60 to 1.93
     - -0.78 to 0.43
   * - slow
     - 6.83 to 7.14
     - 5 to 11
     - -2.73 to 1.49
     - -0.52 to 0.41
   * - fast
     - 6.68 to 7.38
     - 8 to 11
     - -7.68 to 3.38
     - -1.03 to 0.27

The gain after trim spans 0.70 dB over the corners and samples against the
3 dB goal. Every search ended on its model's own target. A sample takes about
130 s of ngspice time (two core runs of 43 to 47 s, the comparator 22 s, the
bias and the detector pair 17 s) and about 2.1 CPU minutes in all.

Calibration logic
-----------------

**An abort in the last clock of a search changed CODE later.** The first
tusmix_cal had one trim register, written by a commit flop that EN does not
clear. With EN falling in the last clock of step 5 and CLK stopped, the commit
stayed armed, and the first clock edge after EN rose wrote the aborted search's
result (CODE 11, then 19 with no request). The logic bench found it at once
(one failure). Two trim registers now take turns, and the flop that picks the
one on show flips only while the synchronised EN is high (design review R46).

sar_sim (cocotb on Icarus, 9 s) runs 597 searches with 1350 checks: targets
at every code and boundary from previous codes 0, 15, 16 and 31, EN falling at
every step at wait counts 0, 1, 62 and 63 with 0, 1 and 2 trailing clock edges, EN toggling with
CLK stopped, START held for 2000 cycles and high at EN rising, a request during a search, a
completed search kept through a power-down, and the reset test in five orders.
It gives no failure and no unknown output. With fault_sar_keep it gives 680
failures.

Placement, routing and timing of tusmix_cal
--------------------------------------------

tusmix_cal (rtl/tusmix_cal.sv) is placed and routed by the stock
OpenROAD-flow-scripts flow of ihp-sg13g2 (flow/config.mk), and flow/run.sh
then times the routed netlist with OpenSTA, one corner to a session, with
the flow's own extracted SPEF. The script is the command bench sar_flow in
signoff/tusmix.toml (`make flow` runs it into build/sar_flow) and prints
its figures as `name = value`. The logic runs on VDDL from the 50 MHz CLK
pad, so constraint.sdc gives a 20 ns period, 5% early and late derates,
input and output delays on CMP, CODE and CAL, and a 10 ns max delay with
no hold check on the asynchronous EN, START and RST_N. The flow repairs at
both Liberty corners (CORNERS = slow fast) with a hold margin of 0.1 ns,
and routes on the cells' own track grid with 0.3 layer adjustment and fill
placed ahead of detailed routing. The flow runs on two threads, which we fix
because the router's result may depend on the thread count. OR_SEED is not
set. Two runs gave the same DEF and netlist.

Results of `signoff sim signoff/tusmix.toml sar_flow`, from the routed
layout and its extracted parasitics:

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Value
     - Worst path
   * - Routing violations
     - 0
     - 0
     -
   * - Worst slack at slow, 1.08 V, 125 C (ns)
     - at least 0
     - 0.312
     - hold, CMP into trim0[0]
   * - Worst slack at fast, 1.32 V, -40 C (ns)
     - at least 0
     - 0.130
     - hold, trim1[4] into itself
   * - Setup slack at slow and fast (ns)
     -
     - 8.15, 9.10
     - CAL to CODE[0] against the 10 ns output delay
   * - Slew, capacitance and fanout violations
     -
     - 0
     -
   * - Die, cells
     -
     - 80.5 by 80.5 um, 188 cells
     - 34 flip-flops, fill not counted

One run takes about 1.5 CPU minutes (77 to 97 s over five runs, 88 s of
user and system time for the last `signoff sim`, 73 s of wall time) on
this 8-core machine.

**Six drivers carried no parasitics.** OpenSTA reported six unannotated
drivers at both corners. They are clkload0/Y to clkload5/Y, the inverters
that the clock tree builder adds as dummy loads to even out its leaves.
Their outputs drive no net, so the router has nothing to extract. We let
through only drivers named clkloadN/Y whose output pin drives no net in
the timed netlist, which sta.tcl lists, so a routed net without parasitics
still fails the bench. The one tie cell drives a routed net and is
annotated, and so are the input ports.

**OpenSTA crashed when asked for the violation counts.**
sta::max_slew_violation_count and its siblings give a segmentation fault in
OpenSTA 3.1 when they are called before the first timing update, so
sta.tcl asks for them after report_checks.

**The powerdown bench includes the routed logic.** The routed Verilog is
written as a subcircuit of the kit's standard cells (spice/tusmix_cal.spice,
by `python3 -m tusmix.sar_flow netlist`), and flow/run.sh prints
netlist_differs = 1 when a fresh run gives another netlist than the one
committed. The bench holds RST_N low for its first 5 ns so that the
operating point starts with defined flip-flops, then keeps CLK stopped, and
prints no figure unless the logic holds code 16 with CAL low. signoff drops
a deck's own include of the kit's cell library as a model file, so the
library is given under [spice] in signoff/tusmix.toml. Power-down current at
fast (`signoff sim signoff/tusmix.toml powerdown --corner fast`, tusmix_core
and tusmix_bias extracted, the other blocks from their schematics, the logic
as kit cell netlists without wiring):

.. list-table::
   :header-rows: 1

   * - Run
     - VDD (uA)
     - VDDL (uA)
     - Both (uA)
     - CPU time (s)
   * - Without the logic, code from sources
     - 0.033
     - 0.027
     - 0.060
     - 5
   * - With the routed logic
     - 0.033
     - 1.592
     - 1.625
     - 50

The row (2 uA at fast) is met with 0.38 uA to spare. The VDDL side is over
the plan's 1.2 uA. The logic adds 1.57 uA, of which the 34 flip-flops
account for about 1.05 uA at the plan's 31 nA each (an estimate, not
simulated alone). At tt and slow the whole macro draws 0.038 and 0.006 uA.

Power
-----

**Active power is 10.5 mW at tt against the 8 mW that the product is drawn
for.** Where the current goes, from the mixer run at tt of the sign-off run of
commit f26344a (figures power_mw, load_ma and follower_ma):

.. list-table::
   :header-rows: 1

   * - Branch
     - Current at 2.5 V (mA)
   * - Load (RL): Q1 with the LO on, 0.48, and the bleeder, 0.79
     - 1.27
   * - IF follower with its sink reference
     - 1.04
   * - Bias block, headers and logic, by difference
     - 1.9
   * - All of VDD and VDDL, as power
     - 10.5 mW

The bias block takes far more than the plan's 0.25 mA. The Q1 reference feed
(RA) carries the reference current itself, since the mirror is now 1:1, the
bleeder's reference feed (RB) about 0.7 mA because its mirror ratio is only
1.6, and the VCAS reference 0.3 mA for the wake-up. A 1:4 reference of
identical instances and a larger bleeder ratio would save about 0.6 mA; that is
not done yet, because each changes the IF-node balance that the last runs
settled. The limit (16 mW at tt) is met.

Bench CPU time
--------------

The macro benches were cut for CPU time with the results held. CPU time of one
run is the user time of `signoff sim` on this 8-core machine, with tusmix_core
and tusmix_bias extracted, two to five runs at once (more at once raise each
run's CPU time by up to a half; eight at once gave 7.6 minutes for a headroom
run that took 6.0 with four):

.. list-table::
   :header-rows: 1

   * - Bench
     - Was (CPU min a run)
     - Now (CPU min a run)
     - Runs
     - What changed
   * - mixer
     - 2.3 to 2.5
     - about 2.0 (2.5 at 12.5 ns)
     - 19
     - stops at 10 ns (Run length below)
   * - headroom
     - about 20
     - 4.5 at slow
     - 3
     - two runs: without the LO at a 50 ps step (was one 530 ns run at 3 ps),
       with the LO for 80 ns at 3 ps from the active operating point
   * - calcheck
     - 17.5
     - 6.5 at slow
     - 3
     - 45 ns a code instead of 150 (Calibration check above)
   * - wakeup
     - about 9
     - 4.5 at slow
     - 3
     - 100 ns at 4 ps instead of 150 ns at 2 ps: wake-up 40.21 ns at tt against
       39.48 ns at 2 ps over the same 100 ns (6 ps gave 40.78)
   * - compression
     - about 15
     - 3.5 at tt
     - 1
     - six powers instead of eight, 2 ps instead of 1 ps (P1dB -24.27 against
       -24.32 dBm at 1 ps), 10 ns a power instead of 12.5 (-24.25 dBm)
   * - powerdown
     - 0.1
     - 0.8 at fast
     - 3
     - the routed tusmix_cal as kit cells (188 cells) in the bench
   * - model
     - new
     - 7.6 at slow, 8.2 at fast
     - 3, and 1 for fault_dac_weights
     - five mixer runs of 69 to 100 s, pdet 69 to 72 s, bias_dac 7 to 8 s,
       noise 2 to 3 s, one after another
   * - trim
     - new
     - 11.0 at tt, 12.4 at slow and fast
     - 3
     - the model bench's runs but noise, the mixer at the found code and at
       code 16, and the 54 ns refstep run at 2 ps
   * - spread
     - new
     - 2.0 to 2.2 a sample
     - 18
     - the core at two codes (43 to 47 s each), the comparator 22 s, bias_dac
       and the detector pair twice 17 s
   * - sar_sim
     - new
     - 0.2
     - 1, and 1 for fault_sar_keep
     - Icarus under cocotb, 9 s of wall time
   * - sar_flow
     - new
     - 1.5
     - 1
     - the stock OpenROAD flow on two threads and OpenSTA at two corners

A scratch sign-off run of signoff/tusmix.toml on commit 2730c9c (before the
headroom and compression changes, and with KLU, see Simulation traps) took
160.5 CPU minutes and 21.4 minutes on 8 cores, including the 30 comparator and
30 detector-offset samples. calcheck took 6.5 CPU minutes at slow then; at tt
it now takes 2.9 (signoff sim on the design of this commit).

The model, trim and spread benches run their decks one at a time, because
signoff already runs the corners and samples side by side, and each run folder
keeps its ngspice CPU time in cpu.txt. From the runs in the table they add
about 100 CPU minutes to the sign-off (model 24, trim 36, spread 38, logic 2),
and the faults add about 8 more (fault_dac_weights reruns the model at tt).
The whole CI run of commit a6e659d (``bash .ci/run`` in a fresh clone with an
empty HOME, unit tests and all three configurations) then took 173 CPU
minutes and 27.4 minutes on 8 cores, of which the spec check of
signoff/tusmix.toml took 20.2 minutes and its faults 6.3. That is within the
200 CPU minutes that a 2-core machine finishes inside CI's 120 minutes, with
little to spare. The next cuts, if they are needed, are the pdet run that
both fits make (70 s, of which the model needs only the slope and the LO
shift) and the mixer run length of the fit.

**Five corners took the sign-off to 271 CPU minutes.** The spec check of
signoff/tusmix.toml on commit 679325a, before RNM (``signoff run`` on this
8-core machine) took 47 minutes and 16,265 CPU
seconds (user and system) with its faults. Its benches, from each run's own
CPU time (command benches) or its run time with eight runs side by side
(decks):

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU min
   * - trim
     - 5
     - 67 (13.4 a corner: seven mixer runs of 75 to 99 s, refstep 117 to 134 s, pdet 60 to 95 s)
   * - spread
     - 30
     - 61 (2.0 a sample: the core at two codes 42 to 46 s each, comparator 13.5 s)
   * - mixer
     - 35
     - 49 (1.4 a run)
   * - calcheck
     - 5
     - 19
   * - headroom
     - 5
     - 13
   * - wakeup
     - 5
     - 12
   * - model, at tt only
     - 1
     - 7.4
   * - comparator, 150-cycle ramp
     - 30
     - 6.3
   * - pdet, polarity, powerdown, compression, pdet_offset, pwr, noise, sar_flow
     -
     - 22
   * - faults
     - 4
     - about 9

The comparator's ramp went from 300 to 150 cycles of 20 ns over the same
24 mV, so the ramp moves 0.16 mV a decision against a 0.5 mV offset sigma.
The 30-sample sigma at tt read 0.492 mV in the run of 679325a, against
0.49 mV with 300 cycles in the run of a6e659d.
The model bench now runs at tt only, for model_step_typical and its fault,
because the trim bench prints the law's step, range and reversals at every
corner. The whole CI of commit cdbd5c4 (``bash .ci/run`` in a fresh clone with an
empty HOME) then took 56.7 minutes and 312 CPU minutes. That is over the 200 that a 2-core
machine finishes inside CI's 120 minutes, so CI is not yet safe on such a
machine. The trim bench's seven mixer runs and the spread bench's two core
runs a sample are where the time is.

Time step
---------

Mixer gain against the maximum time step, whole macro at tt (``make
convergence``, doc/convergence_tt.md, schematic core of commit 0e1e736):

.. list-table::
   :header-rows: 1

   * - Maximum step (ps)
     - Code 0 (dB)
     - Code 31 (dB)
   * - 0.25
     - 5.567
     - 9.502
   * - 0.4
     - 5.532
     - 9.444
   * - 0.5
     - 5.457
     - 9.414
   * - 1
     - 5.337
     - 9.397
   * - 2
     - 5.325
     - 9.404

trtol=1 or reltol=1e-4 at 1 ps changed nothing (signal path, scratch), because
the maximum step and not the error estimate sets the step there. The mixer and
signal-path benches use 0.4 ps, within 0.06 dB of the 0.25 ps run at both
codes. calcheck keeps 2 ps, which reads the IF 0.1 to 0.25 dB low against a REF
that has no such error, well inside the 1 dB by which each code must clear REF.
compression uses 2 ps, because P1dB is read from the gain's fall within one
run and the step's offset cancels (-24.27 dBm at 2 ps against -24.32 at 1 ps,
tt). headroom uses 3 ps with the LO on (15 points an LO period) and 50 ps with
it off, wakeup 4 ps (it reads averages over whole IF periods). The gain-law and crossing runs use 1 ps and
say so.

Run length
----------

The mixer bench ran for 12.5 ns. Its post-processor takes the gain over the
last four IF periods and fails the run when the four periods before differ by
more than 0.05 dB. The 19 mixer runs of a scratch sign-off run on the design of
this commit (extracted core and bias, 0.4 ps), cut short after the fact at
10, 9 and 8 ns, gave:

.. list-table::
   :header-rows: 1

   * - End of run
     - Largest change of gain against 12.5 ns (dB)
     - Largest change between the last two windows (dB)
   * - 12.5 ns
     - 0
     - 0.020
   * - 10 ns
     - 0.020 (fast, sample 6)
     - 0.024
   * - 9 ns
     - 0.025
     - 0.055 (fails the check at slow, sample 1)
   * - 8 ns
     - 0.053
     - 0.132

The mixer bench now stops at 10 ns, which saves a fifth of its CPU time.

Measurements
------------

**The harmonic reader broke on its own detrend.** `harmonic_amplitude` took
the DFT over whole periods of the harmonic and took the drift off with a line
through the means of single periods. The fundamental has no zero mean over a
period of its harmonic, so that line ate part of it and leaked into the bins:
a pure IF tone with a known second harmonic read 0.93 to 1.43 times the true
H2, and a record with no LO at all read 53 uV in the LO bin. The drift is now
taken off over periods of the fundamental and the harmonic read from the same
spectrum. The detector's LO residue (calcheck and pdet) uses this reader, so
its figures could change. calcheck reads 0.354% at tt (0.35% in the sign-off run of
commit a17db53), and the pdet bench 0.865%.

Simulation traps
----------------

* The operating point failed at the fast corner for one mismatch draw (mixer,
  fast, sample 4): gmin and source stepping drove the self-heating nodes to NaN.
  The benches that start with EN high now give `.nodeset` levels for the bias
  lines, VBIAS, VLOAD, the IF node and Q1's base, and that run converges to
  10.44 dB.

* `option method=gear` given inside `.control` stopped the mixer transient at its
  first time point (time step too small); the benches use the default
  trapezoidal rule.
* Magic gives the body of each extracted resistor as a net of its own, with
  capacitance to its neighbours, its emitter track and VSS and no DC path. With
  the extracted tusmix_bias (47 DAC unit resistors and the feed pieces, 110 such
  nets) the mixer transient at tt took 3.2 times as long as with the bias
  schematic. The macro top sets `.option rshunt=1e12` (1 Tohm from every node
  to ground, about 1 pA a volt), and the signal-path bench does the same; the
  mixer run at tt with the extracted bias then takes 2.5 CPU minutes with
  7.860 dB, and the powerdown current at tt moves from 2.537 to 2.585 nA.
* KLU (`.option klu`) took the mixer run at tt from 3.3 to 2.6 CPU minutes
  (two runs at once) with every printed figure the same to the last digit, but
  with the extracted bias block its operating point failed at fast (gmin and
  source stepping, then the transient operating point: time step too small) in
  the mixer and powerdown benches, where the default solver converges. The
  benches keep the default solver.
* `ac lin 2 2.4e9 24e9` returns one point in ngspice 45; the noise bench uses
  `lin 10`, whose points include both frequencies.
* In a `foreach` loop, `wrdata name_$power.txt` reads a variable called
  `power.txt`; the compression bench writes `name_{$power}.txt`.
