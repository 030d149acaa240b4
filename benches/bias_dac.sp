bias_dac: DAC current into VBRF at every code, VBRF and VBBL held at their working levels

* supplies and the fast-charge gate off
vbias vbias 0 {vdd}
vdbias vdbias 0 {vdd}
vddl vddl 0 {vddl}
vfcb fcb 0 {vdd}

* bias lines held by the bench, as the core and the bleeder hold them in the macro
vbrf vbrf 0 0.83
vbbl vbbl 0 0.80

* binary count from code 0, one code every 10 ns
vc0 c0 0 pulse(0 {vddl} 10n 0.1n 0.1n 9.9n 20n)
vc1 c1 0 pulse(0 {vddl} 20n 0.1n 0.1n 19.9n 40n)
vc2 c2 0 pulse(0 {vddl} 40n 0.1n 0.1n 39.9n 80n)
vc3 c3 0 pulse(0 {vddl} 80n 0.1n 0.1n 79.9n 160n)
vc4 c4 0 pulse(0 {vddl} 160n 0.1n 0.1n 159.9n 320n)

x1 vbias vdbias vddl 0 c4 c3 c2 c1 c0 fcb vbrf vbbl vcas vbef vbdet 0 tusmix_bias

.control
save i(vbrf) i(vbbl)
tran 0.1n 320n

* current that each line's source gives the block, averaged over the end of each code
let code = 0
let brf = vector(32)
let both = vector(32)
while code < 32
  let start = code * 10n + 6.5n
  let stop = code * 10n + 9.5n
  meas tran ibrf avg i(vbrf) from=$&start to=$&stop
  meas tran ibbl avg i(vbbl) from=$&start to=$&stop
  let brf[code] = -ibrf
  let both[code] = -ibrf - ibbl
  let code = code + 1
end

* A higher code steers legs from VBRF to VBBL, so the VBRF current falls by one LSB a code.
let lsb = (brf[0] - brf[31]) / 31
let step_error = vector(31)
let code = 0
while code < 31
  let step_error[code] = abs((brf[code] - brf[code + 1]) / lsb - 1)
  let code = code + 1
end
let dnl_lsb = vecmax(step_error)
let lsb_ua = lsb * 1e6
let code0_ua = brf[0] * 1e6
let code1_ua = brf[1] * 1e6
let code15_ua = brf[15] * 1e6
let code16_ua = brf[16] * 1e6
let code31_ua = brf[31] * 1e6
let sum_spread = (vecmax(both) - vecmin(both)) / abs(mean(both))
print dnl_lsb lsb_ua code0_ua code1_ua code15_ua code16_ua code31_ua sum_spread

* every code's current, for the model's fit
let code = 0
while code < 32
  let value = brf[code] * 1e6
  echo "dac_ua_$&code = $&value"
  let code = code + 1
end
.endc
.end
