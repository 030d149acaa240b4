TUSMIX comparator offset, slow differential ramp through zero

.param vcm = 0.28
.param span = 24m
.param period = 20n
.param cycles = 150
.param tramp = {cycles * period}

* supply
Vddl vddl 0 {vddl}

* detector-like inputs: emitter followers on VDD charging a 3 pF hold
* capacitor with a 15 kohm sink, as the peak detector's output stage, their
* bases ramped through span/2 each way. The followers' own mismatch moves the
* differential at the pins by a few mV, so the span is wide and the offset is
* read at the pins.
Vdd vdd 0 {vdd}
Vsp srcp 0 pwl(0 {vcm + 0.85 - span / 4} {tramp} {vcm + 0.85 + span / 4})
Vsm srcm 0 pwl(0 {vcm + 0.85 + span / 4} {tramp} {vcm + 0.85 - span / 4})
Xfp1 vdd srcp inp 0 npn13G2 Nx=1
Xfp2 vdd srcp inp 0 npn13G2 Nx=1
Xfp3 vdd srcp inp 0 npn13G2 Nx=1
Xfp4 vdd srcp inp 0 npn13G2 Nx=1
Xfm1 vdd srcm inm 0 npn13G2 Nx=1
Xfm2 vdd srcm inm 0 npn13G2 Nx=1
Xfm3 vdd srcm inm 0 npn13G2 Nx=1
Xfm4 vdd srcm inm 0 npn13G2 Nx=1
Chp inp 0 3p
Chm inm 0 3p
Rhp inp 0 15k
Rhm inm 0 15k

* clock pad, 50 ohm source, 100 ps edges
Vclk clksrc 0 pulse(0 {vddl} {period / 2} 100p 100p {period / 2 - 100p} {period})
Rclk clksrc clk 50
Cpad clk 0 50f
Ven en 0 {vddl}

Xdut vddl 0 inp inm clk en cmp tusmix_cmp

* next stage, a flip-flop input
Xlp cmpb cmp vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 m=1
Xln cmpb cmp 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
Cwire cmp 0 5f

.save v(inp) v(inm) v(clk) v(cmp)
.tran 200p {tramp + period}

.control
set wr_singlescale
set wr_vecnames
run
let diff = v(inp) - v(inm)
let clock = v(clk)
let decision = v(cmp)
wrdata ramp.txt diff clock decision
.endc
.end
