* TUSMIX macro top, above the xschem leaf cells

* The extracted resistors' bodies are nets of their own with capacitance only;
* 1 Tohm to ground gives each a DC level (about 1 pA a volt, far under the
* power-down current), without which a transient of the extracted bias block
* takes 3.2 times as long
.option rshunt=1e12

.subckt tusmix VDD VDDL VSS RF LO IF REF CAL CLK EN CODE4 CODE3 CODE2 CODE1 CODE0 CMP

* signal path
xmatch RF RFB VSS rf_match
xcore VLOAD IFN RFB LO VBRF VBBL VCAS VSS tusmix_core
xifbuf VLOAD IFN VBEF FCB IF VSS tusmix_ifbuf

* bias and power-down
xbias VBIAS VDBIAS VDDL VSS CODE4 CODE3 CODE2 CODE1 CODE0 FCB VBRF VBBL VCAS VBEF VBDET BOFF tusmix_bias
xpwr VDD VDDL VSS EN CAL VBIAS VDBIAS VLOAD VDET FC FCB VBRF VBBL VCAS VBEF VBDET BOFF tusmix_pwr

* calibration detectors and comparator
xpdi VDET VSS IF PDI VBDET tusmix_pdet
xpdr VDET VSS REF PDR VBDET tusmix_pdet
xcmp VDDL VSS PDI PDR CLK EN CMP tusmix_cmp
.ends
