TUSMIX detector pair offset, both copies biased and fed 35.6 mV at 2.4 GHz, no LO

.param aif=35.6m aref=35.6m if_db=0
.csparam if_db={if_db}

* VBD: the bias block's reference diode, 100 uA through 2 kohm
Vcal cal 0 {vdd}
XRfeed cal vbd 0 rppd w=0.5e-6 l=28.7e-6 m=1 b=0
XQref vbd vbd eref 0 npn13G2 Nx=1
XRref eref 0 0 rppd w=1e-6 l=7.468e-6 m=1 b=0

* VDET: the closed header
Vhdr hdr 0 {vdd}
Rhdr hdr vdet 10

* IF port: emitter follower behind a coupling cap, 200 ohm || 150 fF
Vif s1 0 SIN(0 {aif} 2.4g 0 0 0) AC 1
Rsif s1 ifa 50
Ccif ifa in_if 2p
Rlif in_if 0 200
Clif in_if 0 150f

* REF pad: 50 ohm source, no termination
Vref r1 0 SIN(0 {aref} 2.4g 0 0 0) AC 1
Rsref r1 in_ref 50

Xif vdet 0 in_if out_if vbd tusmix_pdet
Xref vdet 0 in_ref out_ref vbd tusmix_pdet

* comparator PMOS gates
Cgif out_if 0 0.2p
Cgref out_ref 0 0.2p

.save v(in_if) v(in_ref) v(out_if) v(out_ref)

.control
set wr_singlescale
set wr_vecnames

* source amplitudes for 35.6 mV at each IN
ac lin 1 2.4g 2.4g
let gain_if = mag(v(in_if))
let amp_if = 35.6m * 10^(if_db / 20) / gain_if
let gain_ref = mag(v(in_ref))
let amp_ref = 35.6m / gain_ref
alterparam aif = $&amp_if
alterparam aref = $&amp_ref
reset

tran 10p 120n 0 10p
wrdata pdet_offset.txt v(out_if) v(out_ref)
.endc
.end
