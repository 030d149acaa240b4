TUSMIX peak detector pair, tusmix_pdet at the IF port and at the REF pad

.param on=1 step=0 aif=35.6m aref=35.6m alo=40m
.param stepk={step*(pow(10, 0.5/20) - 1)}
.param tstep=600n tdown=1.2u

* VBD: the bias block's reference diode, 100 uA through 2 kohm
Vcal cal 0 PWL(0 {on*vdd} 1n {vdd} {tdown+10n} {vdd} {tdown+11n} 0)
XRfeed cal vbd 0 rppd w=0.5e-6 l=28.7e-6 m=1 b=0
XQref vbd vbd eref 0 npn13G2 Nx=1
XRref eref 0 0 rppd w=1e-6 l=7.468e-6 m=1 b=0

* VDET: the header, 10 ohm, closed 20 ns after VBD and opened 10 ns before it
Vhdr hdr 0 PWL(0 {on*vdd} 20n {on*vdd} 21n {vdd} {tdown} {vdd} {tdown+1n} 0)
Rhdr hdr vdet 10

* IF port: emitter follower behind a coupling cap, 200 ohm || 150 fF
Vif1 s1 0 SIN(0 {aif} 2.4g 0 0 0) AC 1
Vif2 s2 s1 SIN(0 {aif*stepk} 2.4g {tstep} 0 0)
Vlo s3 s2 SIN(0 {alo} 21.6g 0 0 0)
Rsif s3 ifa 50
Ccif ifa in_if 2p
Rlif in_if 0 200
Clif in_if 0 150f

* REF pad: 50 ohm source, no termination
Vref1 r1 0 SIN(0 {aref} 2.4g 0 0 0) AC 1
Vref2 r2 r1 SIN(0 {aref*stepk} 2.4g {tstep} 0 0)
Rsref r2 in_ref 50

Xif vdet 0 in_if out_if vbd tusmix_pdet
Xref vdet 0 in_ref out_ref vbd tusmix_pdet

* comparator PMOS gates
Cgif out_if 0 0.2p
Cgref out_ref 0 0.2p

.save v(in_if) v(in_ref) v(out_if) v(out_ref) v(xif.rb) i(vhdr)
.save v(xif.ac) v(xif.ae) v(xif.ao) v(xif.bc) v(xif.be) v(xif.bo) v(xif.fc) v(xif.fe) v(xif.rc)
.save v(xref.ac) v(xref.ae) v(xref.ao) v(xref.bc) v(xref.be) v(xref.bo) v(xref.fc) v(xref.fe) v(xref.rc)

.control
set wr_singlescale
set wr_vecnames

* source amplitudes for 35.6 mV of IF and 40 mV of LO at each IN
ac lin 9 2.4g 21.6g
let gain_if = mag(v(in_if))
let gain_ref = mag(v(in_ref))
let amp_if = 35.6m / gain_if[0]
let amp_ref = 35.6m / gain_ref[0]
let amp_lo = 40m / gain_if[8]
let ratio = mag(v(xif.rb) / v(in_if))
let lo_residue_ac_pct = 100 * (ratio[8] * 40) / (ratio[0] * 35.6)
print lo_residue_ac_pct
alterparam aif = $&amp_if
alterparam aref = $&amp_ref
alterparam alo = $&amp_lo
reset

* biased from the start, LO on
tran 2p 150n 0 2p
wrdata pdet_lo.txt v(out_if) v(out_ref) v(xif.rb)
meas tran idet avg i(vhdr) from=130n to=150n
let vdet_ma = -1000 * idet
print vdet_ma

* power-up, +0.5 dB on both inputs, power-down, no LO
alterparam on = 0
alterparam step = 1
alterparam alo = 0
reset
tran 10p 1.3u 0 10p
wrdata pdet_step.txt v(out_if) v(out_ref)

* highest VCE of every HBT in both copies, edges included
let vce = vector(12)
let vce[0] = vecmax(v(xif.ac) - v(xif.ae))
let vce[1] = vecmax(v(xif.ao) - v(xif.ac))
let vce[2] = vecmax(v(xif.bc) - v(xif.be))
let vce[3] = vecmax(v(xif.bo) - v(xif.bc))
let vce[4] = vecmax(v(xif.fc) - v(xif.fe))
let vce[5] = vecmax(v(xif.rc) - v(out_if))
let vce[6] = vecmax(v(xref.ac) - v(xref.ae))
let vce[7] = vecmax(v(xref.ao) - v(xref.ac))
let vce[8] = vecmax(v(xref.bc) - v(xref.be))
let vce[9] = vecmax(v(xref.bo) - v(xref.bc))
let vce[10] = vecmax(v(xref.fc) - v(xref.fe))
let vce[11] = vecmax(v(xref.rc) - v(out_ref))
let vce_max_v = vecmax(vce)
print vce_max_v
.endc
.end
