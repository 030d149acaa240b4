core_dc: Q1 current of tusmix_core mirrored from a bench reference like the bias block's, bleeder off

* supplies and bias lines
vload vload 0 {vdd}
vcas vcas 0 1.15
vbbl vbbl 0 0
rlo lo 0 50

* reference diode drawn like QAA to QAD in tusmix_bias, fed by the bench current
iref 0 vbrf 500u
xqra vbrf vbrf era 0 npn13G2 Nx=2
xrra era 0 0 rsil w=0.5u l=40u m=1 b=0
xqrb vbrf vbrf erb 0 npn13G2 Nx=2
xrrb erb 0 0 rsil w=0.5u l=40u m=1 b=0
xqrc vbrf vbrf erc 0 npn13G2 Nx=2
xrrc erc 0 0 rsil w=0.5u l=40u m=1 b=0
xqrd vbrf vbrf erd 0 npn13G2 Nx=2
xrrd erd 0 0 rsil w=0.5u l=40u m=1 b=0
cref vbrf 0 2p

x1 vload ifn rfb lo vbrf vbbl vcas 0 tusmix_core

.nodeset v(vbrf)=0.95 v(rfb)=0.95 v(ifn)=1.4

.control
save v(ifn) v(rfb) i(vload)
tran 0.1n 40n
meas tran iload avg i(vload) from=30n to=40n
meas tran vifn avg v(ifn) from=30n to=40n
let iq1_ua = -iload * 1e6
let mirror_ratio = -iload / 500u
print iq1_ua mirror_ratio
let ifn_v = vifn
print ifn_v
.endc
.end
