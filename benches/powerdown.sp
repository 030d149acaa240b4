powerdown: EN low with LO, RF and CLK off, VDDL present
.include spice/tusmix.spice

* supplies
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}

* logic inputs at rest, code at its reset value 16
ven en 0 0
vcal cal 0 0
vc4 c4 0 {vddl}
vc3 c3 0 0
vc2 c2 0 0
vc1 c1 0 0
vc0 c0 0 0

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

.control
tran 0.1n 300n
meas tran i_vdd avg i(vdd) from=200n to=300n
meas tran i_vddl avg i(vddl) from=200n to=300n
let idd_vdd_ua = -i_vdd*1e6
let idd_vddl_ua = -i_vddl*1e6
let idd_ua = idd_vdd_ua + idd_vddl_ua
echo "idd_ua = $&idd_ua"
echo "idd_vdd_ua = $&idd_vdd_ua"
echo "idd_vddl_ua = $&idd_vddl_ua"

* highest base of every HBT over the last 100 ns
let vb_max_v = -1
foreach base x1.rfb x1.vbbl x1.vbdet x1.vbrf x1.xbias.nc x1.xbias.nf x1.xbias.nm x1.xcore.b2 x1.xcore.bb x1.xifbuf.bf x1.xifbuf.sb x1.xifbuf.vk x1.xpdi.ab x1.xpdi.bb x1.xpdi.rb x1.xpdr.ab x1.xpdr.bb x1.xpdr.rb
  meas tran vb max v($base) from=200n to=300n
  if vb > vb_max_v
    let vb_max_v = vb
  end
end
echo "vb_max_v = $&vb_max_v"
.endc
.end
