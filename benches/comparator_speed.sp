TUSMIX comparator decision time, active power and power-down current

.param vcm = 0.28
.param overdrive = 1m
.param period = 20n
.param cycles = 15
.param tstop = {cycles * period + 1.7u}

* supplies, the next stage on its own
Vddl vddl 0 {vddl}
Vload vload 0 {vddl}

* differential input toggles between +overdrive and -overdrive every cycle
Vsp srcp 0 pulse({vcm + overdrive / 2} {vcm - overdrive / 2} {period / 2 + 2n} 100p 100p {period - 100p} {2 * period})
Vsm srcm 0 pulse({vcm - overdrive / 2} {vcm + overdrive / 2} {period / 2 + 2n} 100p 100p {period - 100p} {2 * period})
Rsp srcp inp 1k
Rsm srcm inm 1k
Chp inp 0 1.5p
Chm inm 0 1.5p

* clock stops low and EN falls after the active cycles
Vclk clksrc 0 pulse(0 {vddl} {period / 2} 100p 100p {period / 2 - 100p} {period} {cycles})
Rclk clksrc clk 50
Cpad clk 0 50f
Ven en 0 pwl(0 {vddl} {cycles * period + 5n} {vddl} {cycles * period + 5.1n} 0)

Xdut vddl 0 inp inm clk en cmp tusmix_cmp

Xlp cmpb cmp vload vload sg13_lv_pmos w=1u l=0.13u ng=1 m=1
Xln cmpb cmp 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
Cwire cmp 0 5f

.tran 100p {tstop}

* decisions at the 5th (CMP rises) and 6th (CMP falls) rising edges
.meas tran rise_s trig v(clk) val={vddl / 2} rise=5 targ v(cmp) val={vddl / 2} rise=1 td={4.25 * period}
.meas tran fall_s trig v(clk) val={vddl / 2} rise=6 targ v(cmp) val={vddl / 2} fall=1 td={5.25 * period}
.meas tran decision_ns param='max(rise_s, fall_s) * 1e9'

* active power over whole cycles, kickback as the deepest dip at INP
.meas tran q_active integ i(vddl) from={2 * period} to={14 * period}
.meas tran power_uw param='-q_active / (12 * period) * vddl * 1e6'
.meas tran inp_min min v(inp) from={2 * period} to={14 * period}
.meas tran kick_mv param='(vcm - inp_min) * 1e3'

* power-down current, EN low and CLK stopped
.meas tran q_off integ i(vddl) from={tstop - 1u} to={tstop}
.meas tran idd_off_na param='-q_off / 1u * 1e9'
.end
