powerdown: EN falls from active with LO, RF and CLK off, VDDL present
.include spice/tusmix.spice
.include spice/tusmix_cal.spice

* supplies
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}

* EN falls at 20 ns
ven en 0 pwl(0 {vddl} 20n {vddl} 20.1n 0)

* The routed SAR logic leaks from VDDL, so it sits in the bench with CLK
* stopped. RST_N is held low at the start, which gives the operating point
* defined flip-flops, and the logic then shows code 16 with CAL low.
vrst rst_n 0 pwl(0 0 5n 0 5.1n {vddl})
vstart start 0 0
xcal vddl 0 clk rst_n en start cmp c4 c3 c2 c1 c0 cal tusmix_cal

* 50 ohm sources, off
vrf rfs 0 0
rrf rfs rf 50
vlo los 0 0
rlo los lo 50
vclk clks 0 0
rclk clks clk 50
vref refs 0 0
rref refs ref 50

x1 vdd vddl 0 rf lo if ref cal clk en c4 c3 c2 c1 c0 cmp tusmix
rload if 0 200
cload if 0 150f

.include benches/active_start.inc

.control
* Gear keeps the supply currents free of the trapezoidal rule's ringing on the decoupling.
.options method=gear
save v(en) v(vdd) v(vddl) v(x1.vload) i(vdd) i(vddl) v(x1.vbrf) v(x1.vbbl) v(x1.vcas) v(x1.vbef)
+ v(x1.rfb) v(x1.vbdet) v(x1.xbias.nc) v(x1.xbias.nf) v(x1.xbias.nm) v(x1.xbias.nt) v(x1.xcore.b2) v(x1.xcore.bb)
+ v(x1.xifbuf.bf) v(x1.xifbuf.sb) v(x1.xifbuf.vk) v(x1.xpdi.ab) v(x1.xpdi.bb) v(x1.xpdi.bo) v(x1.xpdi.rb) v(x1.xpdi.vc)
+ v(x1.xpdr.ab) v(x1.xpdr.bb) v(x1.xpdr.bo) v(x1.xpdr.rb) v(x1.xpdr.vc)
+ v(c4) v(c3) v(c2) v(c1) v(c0) v(cal)
tran 0.1n 320n 0 0.5n

* active before EN falls
meas tran vdd_on find v(vdd) at=10n
meas tran vddl_on find v(vddl) at=10n
meas tran vload_start find v(x1.vload) at=10n
let half_l = 0.5 * vddl_on
meas tran en_fall when v(en)=$&half_l fall=1

* bias lines below 0.1 V for good
let t_lines_low_ns = 0
foreach line x1.vbrf x1.vbbl x1.vcas x1.vbef
  meas tran line_low when v($line)=0.1 fall=last
  let t_line = (line_low - en_fall) * 1e9
  if t_line > t_lines_low_ns
    let t_lines_low_ns = t_line
  end
end

* currents from 150 ns after EN falls
meas tran i_vdd avg i(vdd) from=170n to=320n
meas tran i_vddl avg i(vddl) from=170n to=320n
let idd_vdd_ua = -i_vdd*1e6
let idd_vddl_ua = -i_vddl*1e6
let idd_ua = idd_vdd_ua + idd_vddl_ua

* highest base of every HBT from 50 ns after EN falls
let vb_max_v = -1
foreach base x1.rfb x1.vbbl x1.vbdet x1.vbrf x1.xbias.nc x1.xbias.nf x1.xbias.nm x1.xbias.nt x1.xcore.b2 x1.xcore.bb x1.xifbuf.bf x1.xifbuf.sb x1.xifbuf.vk x1.xpdi.ab x1.xpdi.bb x1.xpdi.bo x1.xpdi.rb x1.xpdi.vc x1.xpdr.ab x1.xpdr.bb x1.xpdr.bo x1.xpdr.rb x1.xpdr.vc
  meas tran vb max v($base) from=70n to=320n
  if vb > vb_max_v
    let vb_max_v = vb
  end
end

* code 16 and CAL low from the logic after its reset
let code_held = 1
meas tran c4_min min v(c4) from=10n to=320n
if c4_min < half_l
  let code_held = 0
end
foreach line c3 c2 c1 c0 cal
  meas tran line_max max v($line) from=10n to=320n
  if line_max > half_l
    let code_held = 0
  end
end

* A start that was not active proves nothing about the pull-downs, so print no figure then.
let active_min = 0.9 * vdd_on
if vload_start > active_min
  if code_held > 0
    echo "idd_ua = $&idd_ua"
    echo "idd_vdd_ua = $&idd_vdd_ua"
    echo "idd_vddl_ua = $&idd_vddl_ua"
    echo "vb_max_v = $&vb_max_v"
    echo "t_lines_low_ns = $&t_lines_low_ns"
  else
    echo "the SAR logic did not hold code 16 with CAL low"
  end
else
  echo "the macro did not start active: VLOAD at $&vload_start V"
end
.endc
.end
