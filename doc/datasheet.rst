TUSMIX datasheet
================

TUSMIX is a 24 GHz receive mixer hard macro on IHP SG13G2 for a duty-cycled
wireless sensor node. It converts RF at 24 GHz with an LO at 21.6 GHz to an IF
of 2.4 GHz, which it drives into the next stage through an emitter follower.
The gain is trimmed by a 5-bit bias DAC, whose code a
successive-approximation search (tusmix_cal) sets by comparing the IF of a
calibration tone against a reference tone. EN powers the whole macro down
between listen windows.

The core is a single-ended npn13G2 cascode. RF drives the bases of the
common-emitter stage Q1 (four instances, each with an emitter resistor that a
capacitor bypasses at 24 GHz), the LO drives the base of the common-base
transistor Q2, and the IF is taken at Q2's collector across an rsil load. A
bleeder keeps the load current constant over the codes, so the IF node stays
near 1.2 V while the code moves Q1's current.

Block diagram
-------------

::

                 +----------+      +--------------------------+      +--------------+
  RF (50 ohm) -->| rf_match |-RFB->| tusmix_core              |-IFN->| tusmix_ifbuf |--+--> IF
                 +----------+      |  Q1 x 4, common emitter  |      +--------------+  |
  LO (50 ohm) -------------------->|  Q2, common base         |                        |
                                   |  RL load and bleeder     |       +-------------+  |
                                   +--------------------------+       | tusmix_pdet |<-+
                                     ^ VBRF, VBBL, VCAS               +-------------+
                                     |                                       | PDI
  CODE[4:0] ------------------> tusmix_bias (dVBE ref., 5-bit DAC)          v
                                     ^ VBIAS, VDBIAS                   +------------+
                                     |                                 | tusmix_cmp |--> CMP
  EN, CAL --------------------> tusmix_pwr (headers, pull-downs,      +------------+
                                            fast charge)                  ^      ^ CLK, EN
                                                                          | PDR
  REF (50 ohm source, unterminated) --------------------> tusmix_pdet ----+

  CMP --> tusmix_cal (SAR, clocked by CLK) --> CODE[4:0], CAL

tusmix_core and tusmix_bias are drawn (see Layout below). The other blocks
are simulated from their schematics in xschem/, and the macro top is
spice/tusmix.spice.

Operation
---------

**Listening.** With EN high and CAL low, the headers in tusmix_pwr supply the
bias block and the load. A delta-VBE reference in the bias block sets Q1's
current through a 1:1 mirror, so it rises with temperature and does not follow
VDD, and its DAC moves that current with CODE, so a higher code gives more
gain. The load current follows VDD through an rsil feed, and a bleeder takes
what Q1 does not. The detectors draw no current while CAL is low.

**Calibration.** A -32 dBm tone is applied at RF and a 2.4 GHz reference at REF
(35.6 mV on the pad). A rising edge on tusmix_cal's start input begins a
search from code 10000. Each of the five steps waits 64 clocks for the bias and
the detectors to settle, then keeps or clears its bit from CMP. CMP high means
the IF reads above REF, so the bit under trial gives too much gain and is
cleared. The search ends on the highest code whose IF reads below REF. The
code suits the temperature and supply at which the search ran, so the search
must run again after either has moved. A code found at -20 C and 2.7 V fails
the 5 dB gain after trim at 85 C and 2.3 V at the slow corner. CAL is
high while the search runs, which powers the detector pair, and CODE carries
the code under trial. The result goes into a second trim register, which is
shown once the search completes, so EN falling during a search returns CODE to
the code in use before it. The time a search takes is given with the figures.

**Power-down and wake-up.** EN low opens the headers, and pull-downs hold
every bias line and HBT base near VSS, so the macro draws only leakage. CLK
should be stopped. When EN rises, a one-shot (FC, FCB) charges the bias lines
quickly, and the macro is ready within the wake-up time given below. The code
survives power-down, since tusmix_cal keeps it while EN is low.

Ports
-----

.. list-table:: Macro ports
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Use
   * - VDD
     - supply
     - 2.3 to 2.7 V
     - everything but the comparator and the logic
   * - VDDL
     - supply
     - 1.08 to 1.32 V
     - comparator, level shifter inputs and code inverters
   * - VSS
     - ground
     - 0 V
     -
   * - RF
     - in
     - 50 ohm
     - 24 GHz, -40 dBm in use, -32 dBm calibration tone
   * - LO
     - in
     - 50 ohm
     - 21.6 GHz, 0 dBm available
   * - IF
     - out
     - next stage
     - 2.4 GHz into 200 ohm in parallel with 150 fF
   * - REF
     - in
     - 50 ohm source, unterminated
     - 2.4 GHz, 35.6 mV on the pad, during calibration only
   * - CAL
     - in
     - VDDL
     - high while the search runs, powers the detectors
   * - CLK
     - in
     - VDDL, from 50 ohm
     - comparator clock, 50 MHz, stopped in power-down
   * - EN
     - in
     - VDDL
     - high is active
   * - CODE[4:0]
     - in
     - VDDL
     - trim code, a higher code gives more gain
   * - CMP
     - out
     - VDDL
     - 1 when the IF detector reads above the REF detector

The trim search is the SystemVerilog block tusmix_cal, which runs on the
comparator clock.

.. list-table:: tusmix_cal ports
   :header-rows: 1

   * - Port
     - Direction
     - Use
   * - clk
     - in
     - CLK, 50 MHz
   * - rst_n
     - in
     - asynchronous reset, active low, sets CODE to 16
   * - en
     - in
     - EN, low ends a search at once, without a clock
   * - start
     - in
     - a rising edge requests a search, taken through two flip-flops
   * - cmp
     - in
     - CMP
   * - code[4:0]
     - out
     - to CODE[4:0], the bit under trial during a search
   * - cal
     - out
     - to CAL, high while the search runs

Operating conditions
--------------------

Every figure is judged at five corners of the kit. The limits are the
specification's (signoff/tusmix.limits.toml, which the project may not
change), and signoff/tusmix.toml adds the project's own rows and the
benches.

.. list-table:: Corners
   :header-rows: 1

   * - Corner
     - Process
     - Resistors, capacitors, HBTs
     - VDD (V)
     - VDDL (V)
     - Temperature (C)
   * - tt
     - tt
     - typical
     - 2.5
     - 1.2
     - 27
   * - slow
     - ss
     - wcs
     - 2.3
     - 1.08
     - -20
   * - fast
     - ff
     - bcs
     - 2.7
     - 1.32
     - 85
   * - slow_hot
     - ss
     - wcs
     - 2.3
     - 1.08
     - 85
   * - fast_cold
     - ff
     - bcs
     - 2.7
     - 1.32
     - -20

Unless a row says otherwise, the figures are taken with RF at -40 dBm and
24 GHz, the LO at 0 dBm and 21.6 GHz, code 16 and the IF port loaded with
200 ohm in parallel with 150 fF. Rows marked "at 2.7 V" run at 2.7 V at every
corner. Mismatch rows use fixed seeds, 6 samples a corner for the gain and 30
samples at tt for the comparator and detector offsets.

Figures
-------

The tables below are generated from one sign-off run (``signoff run
signoff/tusmix.toml``). Each row names the bench figure it comes from and its
source. Model means the behavioural model of tusmix/model.py, fitted at each
corner to transistor runs of the whole macro. Schematic means transistors
netlisted from xschem, and extracted means that the run simulated the drawn
blocks as extracted from their layouts. A row that the run did not make reads
"not run", and a status marked pending is listed with its reason in
signoff/pending.

The LO leakage and the IF harmonics are the 21.6, 4.8 and 7.2 GHz components at
the IF port in the mixer run at code 16, taken over whole IF periods. The noise
figure is an estimate. The noise bench runs a small-signal noise analysis with
the LO off, where the mixer is a cascode amplifier. The RF stage's noise factor
is then scaled by pi^2/2 for a switch of 50% duty, and the IF node's own noise
is referred to the input through the conversion gain (tusmix/post_noise.py).
The model bench repeats that estimate at tt.

.. include:: datasheet_figures.rst

To make the tables and plots again after a sign-off run, give the commit that
the run was made on (the tree must be clean)::

    signoff run signoff/tusmix.toml
    make datasheet COMMIT=$(git rev-parse --short HEAD)

Plots
-----

Each plot names the sign-off run and the netlists it comes from in its lower
right corner.

.. figure:: datasheet_gain_code.png

   Gain against code at the five corners. The lines are the model as the trim bench fits it, the
   circles the transistor runs it is fitted to, and the stars the macro at the
   code that the trim search found.

.. figure:: datasheet_compression_tt.png

   IF output power against available RF power at tt, code 16, with the input
   1 dB compression point.

.. figure:: datasheet_wakeup_tt.png

   Wake-up at tt after EN rises, with the LO on. The IF node DC and the core
   current are averaged over one IF period.

Layout
------

tusmix_core is 151 um wide and 86 um high, and the 146 um load resistor along
its top edge sets its width. tusmix_bias is 210 um wide and 272 um high, most
of it the common-centroid DAC array. Its top edge faces the Q1 row of
tusmix_core. Both are drawn by Magic scripts in layout/ and pass DRC and LVS
in their own configurations (doc/tusmix_core.md, doc/tusmix_bias.md).

.. figure:: tusmix_core_layout.png

   tusmix_core

.. figure:: tusmix_bias_layout.png

   tusmix_bias
