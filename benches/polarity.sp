polarity: CMP with the reference tone alone, LO and RF off, CAL high
.param code=16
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

* 50 ohm sources: only REF carries a tone, so the IF detector must read below it
vrf rfs 0 0
rrf rfs rf 50
vlo los 0 0
rlo los lo 50
vclk clks 0 pulse(0 {vddl} 5n 100p 100p 9.9n 20n)
rclk clks clk 50
vref refs 0 sin(0 36.0m 2.4e9)
rref refs ref 50

x1 vdd vddl 0 rf lo if ref cal clk en c4 c3 c2 c1 c0 cmp tusmix
rload if 0 200
cload if 0 150f

.include benches/active_start.inc

.control
set wr_singlescale
set wr_vecnames
save v(x1.pdi) v(x1.pdr) v(clk) v(cmp) v(vddl)
tran 10p 100n 0 10p
wrdata polarity.txt v(x1.pdi) v(x1.pdr) v(clk) v(cmp) v(vddl)
.endc
.end
