refstep: comparator decisions at one code with REF 0.5 dB below the IF, then 0.5 dB above, -32 dBm tone, CAL high
.param code=16 prf=-32 plo=0 ref_high=37.7m ref_low=33.6m
.param vrf={sqrt(8*50*1e-3*10**(prf/10))} vlo={sqrt(8*50*1e-3*10**(plo/10))}
.include spice/tusmix.spice

* supplies
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}

* calibrating: EN and CAL high, CLK at 50 MHz
ven en 0 {vddl}
vcal cal 0 {vddl}
vc4 c4 0 {vddl*floor(code/16)}
vc3 c3 0 {vddl*(floor(code/8)-2*floor(code/16))}
vc2 c2 0 {vddl*(floor(code/4)-2*floor(code/8))}
vc1 c1 0 {vddl*(floor(code/2)-2*floor(code/4))}
vc0 c0 0 {vddl*(code-2*floor(code/2))}

* 50 ohm sources; ref_low and ref_high are open-circuit amplitudes. REF steps
* up at 26 ns, after the decision at 24 ns, because the detector's hold node
* charges within a few ns but discharges over about 45 ns.
vrf rfs 0 sin(0 {vrf} 24e9)
rrf rfs rf 50
vlo los 0 sin(0 {vlo} 21.6e9)
rlo los lo 50
vclk clks 0 pulse(0 {vddl} 4n 100p 100p 9.9n 20n)
rclk clks clk 50
bref refs 0 v = (time < 26n ? ref_low : ref_high) * sin(2 * pi * 2.4e9 * time)
rref refs ref 50

x1 vdd vddl 0 rf lo if ref cal clk en c4 c3 c2 c1 c0 cmp tusmix
rload if 0 200
cload if 0 150f

.include benches/active_start.inc

.control
set wr_singlescale
set wr_vecnames
save v(if) v(ref) v(x1.pdi) v(x1.pdr) v(clk) v(cmp) v(vddl)
tran 2p 54n 0 2p
wrdata refstep.txt v(if) v(ref) v(x1.pdi) v(x1.pdr) v(clk) v(cmp) v(vddl)
.endc
.end
