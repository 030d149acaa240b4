mixer: whole macro, RF -40 dBm at 24 GHz, LO 0 dBm at 21.6 GHz, CAL low
.param code=16 prf=-40 plo=0 tmax=0.4p
.csparam tmax={tmax}
.param vrf={sqrt(8*50*1e-3*10**(prf/10))} vlo={sqrt(8*50*1e-3*10**(plo/10))}
.include spice/tusmix.spice

* supplies
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}

* logic inputs, static while listening
ven en 0 {vddl}
vcal cal 0 0
vc4 c4 0 {vddl*floor(code/16)}
vc3 c3 0 {vddl*(floor(code/8)-2*floor(code/16))}
vc2 c2 0 {vddl*(floor(code/4)-2*floor(code/8))}
vc1 c1 0 {vddl*(floor(code/2)-2*floor(code/4))}
vc0 c0 0 {vddl*(code-2*floor(code/2))}

* 50 ohm sources
vrf rfs 0 sin(0 {vrf} 24e9)
rrf rfs rf 50
vlo los 0 sin(0 {vlo} 21.6e9)
rlo los lo 50
vclk clks 0 pulse(0 {vddl} 5n 100p 100p 9.9n 20n)
rclk clks clk 50
vref refs 0 0
rref refs ref 50

x1 vdd vddl 0 rf lo if ref cal clk en c4 c3 c2 c1 c0 cmp tusmix

* next stage
rload if 0 200
cload if 0 150f

.include benches/active_start.inc

.control
set wr_singlescale
set wr_vecnames
save v(if) v(vdd) v(vddl) i(vdd) i(vddl) @q.x1.xcore.xq1a.qnpn13g2[ic] @q.x1.xcore.xq1b.qnpn13g2[ic] @q.x1.xcore.xq1c.qnpn13g2[ic] @q.x1.xcore.xq1d.qnpn13g2[ic] @q.x1.xbias.xqaa.qnpn13g2[ic] @q.x1.xbias.xqab.qnpn13g2[ic] @q.x1.xbias.xqac.qnpn13g2[ic] @q.x1.xbias.xqad.qnpn13g2[ic] @q.x1.xcore.xq2.qnpn13g2[ic] @q.x1.xcore.xqba.qnpn13g2[ic] @q.x1.xcore.xqbb.qnpn13g2[ic] @q.x1.xcore.xqbc.qnpn13g2[ic] @q.x1.xifbuf.xqk.qnpn13g2[ic] @q.x1.xifbuf.xqsr.qnpn13g2[ic] v(x1.ifn) v(x1.xbias.ng) v(x1.xbias.nt) v(x1.xbias.nm) v(x1.vbrf)
tran $&tmax 10n 0 $&tmax
let iq1 = @q.x1.xcore.xq1a.qnpn13g2[ic] + @q.x1.xcore.xq1b.qnpn13g2[ic] + @q.x1.xcore.xq1c.qnpn13g2[ic] + @q.x1.xcore.xq1d.qnpn13g2[ic]
let iqa = @q.x1.xbias.xqaa.qnpn13g2[ic] + @q.x1.xbias.xqab.qnpn13g2[ic] + @q.x1.xbias.xqac.qnpn13g2[ic] + @q.x1.xbias.xqad.qnpn13g2[ic]
let iload = @q.x1.xcore.xq2.qnpn13g2[ic] + @q.x1.xcore.xqba.qnpn13g2[ic] + @q.x1.xcore.xqbb.qnpn13g2[ic] + @q.x1.xcore.xqbc.qnpn13g2[ic]
let ifollow = @q.x1.xifbuf.xqk.qnpn13g2[ic] + @q.x1.xifbuf.xqsr.qnpn13g2[ic]
let vifn = v(x1.ifn)
wrdata mixer.txt v(if) v(vdd) v(vddl) i(vdd) i(vddl) iq1 iqa iload ifollow vifn

* reference mirror: each output drain must sit below the gate line, and QT2 out of saturation
meas tran ng avg v(x1.xbias.ng) from=8n to=10n
meas tran nt avg v(x1.xbias.nt) from=8n to=10n
meas tran nm avg v(x1.xbias.nm) from=8n to=10n
meas tran brf avg v(x1.vbrf) from=8n to=10n
let mirror_margin_v = ng - brf
if ng - nm < mirror_margin_v
  let mirror_margin_v = ng - nm
end
let qt2_vcb_v = ng - nt
print mirror_margin_v qt2_vcb_v
.endc
.end
