noise: RF stage at 24 GHz and the IF node at 2.4 GHz, small signal with the LO off, an estimate
.param code=16
.include spice/tusmix.spice

* supplies
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}

* logic inputs
ven en 0 {vddl}
vcal cal 0 0
vc4 c4 0 {vddl*floor(code/16)}
vc3 c3 0 {vddl*(floor(code/8)-2*floor(code/16))}
vc2 c2 0 {vddl*(floor(code/4)-2*floor(code/8))}
vc1 c1 0 {vddl*(floor(code/2)-2*floor(code/4))}
vc0 c0 0 {vddl*(code-2*floor(code/2))}
vclk clk 0 0

* 50 ohm sources at rest
vrf rfs 0 dc 0 ac 1
rrf rfs rf 50
vlo los 0 0
rlo los lo 50
vref refs 0 0
rref refs ref 50

* test current into the IF node for its impedance
iif 0 x1.ifn dc 0 ac 0

x1 vdd vddl 0 rf lo if ref cal clk en c4 c3 c2 c1 c0 cmp tusmix
rload if 0 200
cload if 0 150f

.include benches/active_start.inc

.control
set wr_singlescale
set wr_vecnames
noise v(x1.ifn) vrf lin 10 2.4e9 24e9
setplot noise1
wrdata noise.txt onoise_spectrum inoise_spectrum
ac lin 10 2.4e9 24e9
let h = mag(v(x1.ifn))
wrdata transfer.txt h
alter vrf ac = 0
alter iif ac = 1
ac lin 10 2.4e9 24e9
let z = mag(v(x1.ifn))
wrdata impedance.txt z
.endc
.end
