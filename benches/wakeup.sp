wakeup: EN rising with the LO on, core current and IF node DC against their settled values
.param code=16 plo=0 ten=10n
.param vlo={sqrt(8*50*1e-3*10**(plo/10))}
.include spice/tusmix.spice

* supplies
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}

* EN rises at ten with a 100 ps edge
ven en 0 pwl(0 0 {ten} 0 {ten+100p} {vddl})
vcal cal 0 0
vc4 c4 0 {vddl*floor(code/16)}
vc3 c3 0 {vddl*(floor(code/8)-2*floor(code/16))}
vc2 c2 0 {vddl*(floor(code/4)-2*floor(code/8))}
vc1 c1 0 {vddl*(floor(code/2)-2*floor(code/4))}
vc0 c0 0 {vddl*(code-2*floor(code/2))}

* 50 ohm sources, RF and REF off, CLK starts with EN
vrf rfs 0 0
rrf rfs rf 50
vlo los 0 sin(0 {vlo} 21.6e9)
rlo los lo 50
vclk clks 0 pulse(0 {vddl} {ten+5n} 100p 100p 9.9n 20n)
rclk clks clk 50
vref refs 0 0
rref refs ref 50

x1 vdd vddl 0 rf lo if ref cal clk en c4 c3 c2 c1 c0 cmp tusmix
rload if 0 200
cload if 0 150f

.control
set wr_singlescale
set wr_vecnames
save v(x1.ifn) v(x1.xbias.er) v(x1.vload) v(vdd) @q.x1.xcore.xq2.qnpn13g2[ic] @q.x1.xcore.xqba.qnpn13g2[ic] @q.x1.xcore.xqbb.qnpn13g2[ic] @q.x1.xcore.xqbc.qnpn13g2[ic]
tran 4p 100n 0 4p
let icore = @q.x1.xcore.xq2.qnpn13g2[ic] + @q.x1.xcore.xqba.qnpn13g2[ic] + @q.x1.xcore.xqbb.qnpn13g2[ic] + @q.x1.xcore.xqbc.qnpn13g2[ic]
wrdata wakeup.txt v(x1.ifn) icore v(x1.xbias.er) v(x1.vload) v(vdd)
.endc
.end
