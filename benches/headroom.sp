headroom: every HBT's VCE over power-down, EN edges, codes 0 and 31 with the LO off and on, and CAL edges
* Two runs. Phase 1, with the LO off at a 50 ps step: power-down, EN rising,
* codes 0 and 31, CAL rising and falling, EN falling with CAL low, EN rising
* with CAL high and falling again. Phase 2, with the LO on at a 3 ps step
* (15 points an LO period), from the active operating point: codes 31 and 0,
* CAL rising, EN falling and rising with CAL high. Without the LO the macro
* has nothing faster than its 100 ps edges, so phase 1 needs no 3 ps step.
.param phase=1
.param s={phase-1}
.param vlo={sqrt(8*50*1e-3*10**(0/10))*s}
* EN: level at the start, then a rise, a fall, a rise and a fall
.param en0={vddl*s} ten1={10n*(1-s)+1n*s} ten2={160n*(1-s)+52n*s} ten3={180n*(1-s)+60n*s} ten4={230n*(1-s)+300n*s}
* CAL: a rise, a fall and a rise
.param tcal1={110n*(1-s)+40n*s} tcal2={150n*(1-s)+300n*s} tcal3={175n*(1-s)+310n*s}
* code: level at the start, then 31, then 0
.param k0={vddl*s} tk1={70n*(1-s)+1n*s} tk2={105n*(1-s)+20n*s}
* REF and CLK start with the first CAL edge
.param tclk={105n*(1-s)+35n*s}
.include spice/tusmix.spice

* supplies
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}

ven en 0 pwl(0 {en0} {ten1} {en0} {ten1+0.1n} {vddl} {ten2} {vddl} {ten2+0.1n} 0 {ten3} 0 {ten3+0.1n} {vddl} {ten4} {vddl} {ten4+0.1n} 0)
vcal cal 0 pwl(0 0 {tcal1} 0 {tcal1+0.1n} {vddl} {tcal2} {vddl} {tcal2+0.1n} 0 {tcal3} 0 {tcal3+0.1n} {vddl})
vc4 c4 0 pwl(0 {k0} {tk1} {k0} {tk1+0.1n} {vddl} {tk2} {vddl} {tk2+0.1n} 0)
vc3 c3 0 pwl(0 {k0} {tk1} {k0} {tk1+0.1n} {vddl} {tk2} {vddl} {tk2+0.1n} 0)
vc2 c2 0 pwl(0 {k0} {tk1} {k0} {tk1+0.1n} {vddl} {tk2} {vddl} {tk2+0.1n} 0)
vc1 c1 0 pwl(0 {k0} {tk1} {k0} {tk1+0.1n} {vddl} {tk2} {vddl} {tk2+0.1n} 0)
vc0 c0 0 pwl(0 {k0} {tk1} {k0} {tk1+0.1n} {vddl} {tk2} {vddl} {tk2+0.1n} 0)

* 50 ohm sources: LO in phase 2 only, REF and CLK with CAL, RF off
vrf rfs 0 0
rrf rfs rf 50
vlo los 0 sin(0 {vlo} 21.6e9)
rlo los lo 50
vclk clks 0 pulse(0 {vddl} {tclk} 100p 100p 9.9n 20n)
rclk clks clk 50
vref refs 0 sin(0 36.0m 2.4e9 {tclk})
rref refs ref 50

x1 vdd vddl 0 rf lo if ref cal clk en c4 c3 c2 c1 c0 cmp tusmix
rload if 0 200
cload if 0 150f

* starting levels for phase 2's active operating point (phase 1 starts in power-down)
.include benches/active_start.inc

.control
save v(x1.xbias.ng) v(x1.xbias.nt) v(x1.xbias.er) v(x1.xbias.edxa) v(x1.xbias.edxb) v(x1.ifn) v(x1.pdi) v(x1.pdr) v(x1.vbbl) v(x1.vbdet) v(x1.vbrf) v(x1.xbias.d0) v(x1.xbias.d1) v(x1.xbias.d2) v(x1.xbias.d3) v(x1.xbias.d4) v(x1.xbias.eaa) v(x1.xbias.eab) v(x1.xbias.eac) v(x1.xbias.ead) v(x1.xbias.eb) v(x1.xbias.ec) v(x1.xbias.ed0) v(x1.xbias.ed1) v(x1.xbias.ed2) v(x1.xbias.ed3) v(x1.xbias.ed4a) v(x1.xbias.ed4b) v(x1.xbias.edt) v(x1.xbias.ef) v(x1.xbias.em0) v(x1.xbias.em1) v(x1.xbias.nc) v(x1.xbias.nf) v(x1.xbias.nm) v(x1.xcore.c1) v(x1.xcore.cb) v(x1.xcore.e1a) v(x1.xcore.e1b) v(x1.xcore.e1c) v(x1.xcore.e1d) v(x1.xcore.eba) v(x1.xcore.ebb) v(x1.xcore.ebc) v(x1.xifbuf.cf) v(x1.xifbuf.ck) v(x1.xifbuf.ef) v(x1.xifbuf.es) v(x1.xifbuf.esr) v(x1.xifbuf.sb) v(x1.xpdi.ac) v(x1.xpdi.ae) v(x1.xpdi.ao) v(x1.xpdi.bc) v(x1.xpdi.be) v(x1.xpdi.bo) v(x1.xpdi.fc) v(x1.xpdi.fe) v(x1.xpdi.rc) v(x1.xpdr.ac) v(x1.xpdr.ae) v(x1.xpdr.ao) v(x1.xpdr.bc) v(x1.xpdr.be) v(x1.xpdr.bo) v(x1.xpdr.fc) v(x1.xpdr.fe) v(x1.xpdr.rc)
foreach phase 1 2
  alterparam phase = $phase
  reset
  if $phase = 1
    tran 50p 250n 0 50p
    let vce_q2 = v(x1.ifn)-v(x1.xcore.c1)
    let vif = v(x1.ifn)
    meas tran vif_dc_lo_off_c0 avg vif from=60n to=70n
    meas tran vif_dc_lo_off_c31 avg vif from=95n to=105n
    meas tran vif_dc_cal_lo_off_c0 avg vif from=140n to=150n
    meas tran q2_vce_min_lo_off_c0 min vce_q2 from=60n to=70n
    meas tran q2_vce_min_lo_off_c31 min vce_q2 from=95n to=105n
  else
    tran 3p 80n 0 3p
    let vce_q1 = v(x1.xcore.c1)-v(x1.xcore.e1a)
    let vce_q2 = v(x1.ifn)-v(x1.xcore.c1)
    let vif = v(x1.ifn)
    let ve_q2 = v(x1.xcore.c1)
    meas tran vif_dc_lo_on_c31 avg vif from=12n to=20n
    meas tran vif_dc_lo_on_c31_early avg vif from=8n to=12n
    meas tran vif_dc_lo_on_c0 avg vif from=32n to=40n
    meas tran vif_dc_lo_on_c0_early avg vif from=28n to=32n
    meas tran vif_dc_cal_c0 avg vif from=47n to=52n
    meas tran q1_vce_min_lo_on_c31 min vce_q1 from=12n to=20n
    meas tran q1_ve_dc_lo_on_c31 avg v(x1.xcore.e1a) from=12n to=20n
    meas tran q1_vce_min_lo_on_c0 min vce_q1 from=32n to=40n
    meas tran q2_vce_min_lo_on_c31 min vce_q2 from=12n to=20n
    meas tran q2_vce_min_lo_on_c0 min vce_q2 from=32n to=40n
    meas tran q2_ve_min_lo_on_c0 min ve_q2 from=32n to=40n
    meas tran q2_ve_max_lo_on_c0 max ve_q2 from=32n to=40n
  end

  * highest VCE of every HBT over this run
  * highest VCE of every HBT over the whole run
  let vce = vecmax(v(x1.xcore.c1)-v(x1.xcore.e1a))
  echo "hbt x1.xcore.xq1a $&vce"
  let vce = vecmax(v(x1.xcore.c1)-v(x1.xcore.e1b))
  echo "hbt x1.xcore.xq1b $&vce"
  let vce = vecmax(v(x1.xcore.c1)-v(x1.xcore.e1c))
  echo "hbt x1.xcore.xq1c $&vce"
  let vce = vecmax(v(x1.xcore.c1)-v(x1.xcore.e1d))
  echo "hbt x1.xcore.xq1d $&vce"
  let vce = vecmax(v(x1.ifn)-v(x1.xcore.c1))
  echo "hbt x1.xcore.xq2 $&vce"
  let vce = vecmax(v(x1.xcore.cb)-v(x1.xcore.eba))
  echo "hbt x1.xcore.xqba $&vce"
  let vce = vecmax(v(x1.xcore.cb)-v(x1.xcore.ebb))
  echo "hbt x1.xcore.xqbb $&vce"
  let vce = vecmax(v(x1.xcore.cb)-v(x1.xcore.ebc))
  echo "hbt x1.xcore.xqbc $&vce"
  let vce = vecmax(v(x1.xifbuf.cf)-v(x1.xifbuf.ef))
  echo "hbt x1.xifbuf.xqf $&vce"
  let vce = vecmax(v(x1.xifbuf.ck)-v(x1.xifbuf.cf))
  echo "hbt x1.xifbuf.xqk $&vce"
  let vce = vecmax(v(x1.xifbuf.sb)-v(x1.xifbuf.esr))
  echo "hbt x1.xifbuf.xqsr $&vce"
  let vce = vecmax(v(x1.xifbuf.ef)-v(x1.xifbuf.es))
  echo "hbt x1.xifbuf.xqs $&vce"
  let vce = vecmax(v(x1.vbrf)-v(x1.xbias.eaa))
  echo "hbt x1.xbias.xqaa $&vce"
  let vce = vecmax(v(x1.vbrf)-v(x1.xbias.eab))
  echo "hbt x1.xbias.xqab $&vce"
  let vce = vecmax(v(x1.vbrf)-v(x1.xbias.eac))
  echo "hbt x1.xbias.xqac $&vce"
  let vce = vecmax(v(x1.vbrf)-v(x1.xbias.ead))
  echo "hbt x1.xbias.xqad $&vce"
  let vce = vecmax(v(x1.vbbl)-v(x1.xbias.eb))
  echo "hbt x1.xbias.xqb $&vce"
  let vce = vecmax(v(x1.xbias.nm)-v(x1.xbias.em0))
  echo "hbt x1.xbias.xqm0 $&vce"
  let vce = vecmax(v(x1.xbias.nm)-v(x1.xbias.em1))
  echo "hbt x1.xbias.xqm1 $&vce"
  let vce = vecmax(v(x1.xbias.d0)-v(x1.xbias.ed0))
  echo "hbt x1.xbias.xqd0 $&vce"
  let vce = vecmax(v(x1.xbias.d1)-v(x1.xbias.ed1))
  echo "hbt x1.xbias.xqd1 $&vce"
  let vce = vecmax(v(x1.xbias.d2)-v(x1.xbias.ed2))
  echo "hbt x1.xbias.xqd2 $&vce"
  let vce = vecmax(v(x1.xbias.d3)-v(x1.xbias.ed3))
  echo "hbt x1.xbias.xqd3 $&vce"
  let vce = vecmax(v(x1.xbias.d4)-v(x1.xbias.ed4a))
  echo "hbt x1.xbias.xqd4a $&vce"
  let vce = vecmax(v(x1.xbias.d4)-v(x1.xbias.ed4b))
  echo "hbt x1.xbias.xqd4b $&vce"
  let vce = vecmax(v(x1.xbias.nc)-v(x1.xbias.ec))
  echo "hbt x1.xbias.xqc $&vce"
  let vce = vecmax(v(x1.xbias.nf)-v(x1.xbias.ef))
  echo "hbt x1.xbias.xqf $&vce"
  let vce = vecmax(v(x1.vbdet)-v(x1.xbias.edt))
  echo "hbt x1.xbias.xqdt $&vce"
  let vce = vecmax(v(x1.xbias.nt))
  echo "hbt x1.xbias.xqt1a $&vce"
  let vce = vecmax(v(x1.xbias.nt))
  echo "hbt x1.xbias.xqt1b $&vce"
  let vce = vecmax(v(x1.xbias.nt))
  echo "hbt x1.xbias.xqt1c $&vce"
  let vce = vecmax(v(x1.xbias.nt))
  echo "hbt x1.xbias.xqt1d $&vce"
  let vce = vecmax(v(x1.xbias.ng)-v(x1.xbias.er))
  echo "hbt x1.xbias.xqt2a $&vce"
  let vce = vecmax(v(x1.xbias.ng)-v(x1.xbias.er))
  echo "hbt x1.xbias.xqt2b $&vce"
  let vce = vecmax(v(x1.xbias.ng)-v(x1.xbias.er))
  echo "hbt x1.xbias.xqt2c $&vce"
  let vce = vecmax(v(x1.xbias.ng)-v(x1.xbias.er))
  echo "hbt x1.xbias.xqt2d $&vce"
  let vce = vecmax(v(x1.vbbl)-v(x1.xbias.edxa))
  echo "hbt x1.xbias.xqdxa $&vce"
  let vce = vecmax(v(x1.vbbl)-v(x1.xbias.edxb))
  echo "hbt x1.xbias.xqdxb $&vce"
  let vce = vecmax(v(x1.xpdi.ac)-v(x1.xpdi.ae))
  echo "hbt x1.xpdi.xq1 $&vce"
  let vce = vecmax(v(x1.xpdi.ao)-v(x1.xpdi.ac))
  echo "hbt x1.xpdi.xq7 $&vce"
  let vce = vecmax(v(x1.xpdi.bc)-v(x1.xpdi.be))
  echo "hbt x1.xpdi.xq2 $&vce"
  let vce = vecmax(v(x1.xpdi.bo)-v(x1.xpdi.bc))
  echo "hbt x1.xpdi.xq8 $&vce"
  let vce = vecmax(v(x1.xpdi.fc)-v(x1.xpdi.fe))
  echo "hbt x1.xpdi.xq9 $&vce"
  let vce = vecmax(v(x1.xpdi.rc)-v(x1.pdi))
  echo "hbt x1.xpdi.xq3 $&vce"
  let vce = vecmax(v(x1.xpdi.rc)-v(x1.pdi))
  echo "hbt x1.xpdi.xq4 $&vce"
  let vce = vecmax(v(x1.xpdi.rc)-v(x1.pdi))
  echo "hbt x1.xpdi.xq5 $&vce"
  let vce = vecmax(v(x1.xpdi.rc)-v(x1.pdi))
  echo "hbt x1.xpdi.xq6 $&vce"
  let vce = vecmax(v(x1.xpdr.ac)-v(x1.xpdr.ae))
  echo "hbt x1.xpdr.xq1 $&vce"
  let vce = vecmax(v(x1.xpdr.ao)-v(x1.xpdr.ac))
  echo "hbt x1.xpdr.xq7 $&vce"
  let vce = vecmax(v(x1.xpdr.bc)-v(x1.xpdr.be))
  echo "hbt x1.xpdr.xq2 $&vce"
  let vce = vecmax(v(x1.xpdr.bo)-v(x1.xpdr.bc))
  echo "hbt x1.xpdr.xq8 $&vce"
  let vce = vecmax(v(x1.xpdr.fc)-v(x1.xpdr.fe))
  echo "hbt x1.xpdr.xq9 $&vce"
  let vce = vecmax(v(x1.xpdr.rc)-v(x1.pdr))
  echo "hbt x1.xpdr.xq3 $&vce"
  let vce = vecmax(v(x1.xpdr.rc)-v(x1.pdr))
  echo "hbt x1.xpdr.xq4 $&vce"
  let vce = vecmax(v(x1.xpdr.rc)-v(x1.pdr))
  echo "hbt x1.xpdr.xq5 $&vce"
  let vce = vecmax(v(x1.xpdr.rc)-v(x1.pdr))
  echo "hbt x1.xpdr.xq6 $&vce"
  destroy all
end
.endc
.end
