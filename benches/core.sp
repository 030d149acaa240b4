core: signal path alone (match, core, IF buffer, bias), headers closed, RF -40 dBm, LO 0 dBm
.param code=16 prf=-40 plo=0 tmax=0.4p lscale=1 tstop=12.5n
.csparam tmax={tmax}
.csparam tstop={tstop}
.csparam lscale={lscale}
.param vrf={sqrt(8*50*1e-3*10**(prf/10))} vlo={sqrt(8*50*1e-3*10**(plo/10))}
* 1 Tohm to ground gives the floating body nets of the extracted resistors a
* DC level, as in the macro top
.option rshunt=1e12

* supplies, with VBIAS and VLOAD on VDD as the closed headers put them
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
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

xmatch rf rfb 0 rf_match
xcore vdd ifn rfb lo vbrf vbbl vcas 0 tusmix_core
xifbuf vdd ifn vbef vdd if 0 tusmix_ifbuf
xbias vdd 0 vddl 0 c4 c3 c2 c1 c0 vdd vbrf vbbl vcas vbef vbdet 0 tusmix_bias

* next stage
rload if 0 200
cload if 0 150f

.nodeset v(vcas)=1.15 v(vbrf)=0.9 v(vbbl)=1.0 v(vbef)=1.45 v(ifn)=1.22 v(rfb)=0.9

.control
set wr_singlescale
set wr_vecnames

* input inductor and its series loss scaled together, so Q stays at 15
let inductance = 1.3e-9 * lscale
let loss = 13.07 * lscale
alter l.xmatch.l1 = $&inductance
alter r.xmatch.rq = $&loss

save v(if) v(vdd) v(vddl) i(vdd) i(vddl) @q.xcore.xq1a.qnpn13g2[ic] @q.xcore.xq1b.qnpn13g2[ic] @q.xcore.xq1c.qnpn13g2[ic] @q.xcore.xq1d.qnpn13g2[ic] @q.xbias.xqaa.qnpn13g2[ic] @q.xbias.xqab.qnpn13g2[ic] @q.xbias.xqac.qnpn13g2[ic] @q.xbias.xqad.qnpn13g2[ic] @q.xcore.xq2.qnpn13g2[ic] @q.xcore.xqba.qnpn13g2[ic] @q.xcore.xqbb.qnpn13g2[ic] @q.xcore.xqbc.qnpn13g2[ic] @q.xifbuf.xqk.qnpn13g2[ic] @q.xifbuf.xqsr.qnpn13g2[ic] v(ifn)
tran $&tmax $&tstop 0 $&tmax
let iq1 = @q.xcore.xq1a.qnpn13g2[ic] + @q.xcore.xq1b.qnpn13g2[ic] + @q.xcore.xq1c.qnpn13g2[ic] + @q.xcore.xq1d.qnpn13g2[ic]
let iqa = @q.xbias.xqaa.qnpn13g2[ic] + @q.xbias.xqab.qnpn13g2[ic] + @q.xbias.xqac.qnpn13g2[ic] + @q.xbias.xqad.qnpn13g2[ic]
let iload = @q.xcore.xq2.qnpn13g2[ic] + @q.xcore.xqba.qnpn13g2[ic] + @q.xcore.xqbb.qnpn13g2[ic] + @q.xcore.xqbc.qnpn13g2[ic]
let ifollow = @q.xifbuf.xqk.qnpn13g2[ic] + @q.xifbuf.xqsr.qnpn13g2[ic]
let vifn = v(ifn)
wrdata mixer.txt v(if) v(vdd) v(vddl) i(vdd) i(vddl) iq1 iqa iload ifollow vifn
.endc
.end
