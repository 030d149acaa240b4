tusmix_pwr bench: power-down, EN and CAL sequence, headers, one-shot, power-down with VDDL absent

.options method=gear

* supplies
* VDD comes up with VDDL absent, VDDL follows and is removed again at the end
VVDD vdd 0 PWL(0 0 100n {vdd})
VVDDL vddl 0 PWL(0 0 600n 0 650n {vddl} 2000n {vddl} 2050n 0)

* EN and CAL from logic through 1k, 100 ps edges
VEN en_src 0 PWL(0 0 1000n 0 1000.1n {vddl} 1500n {vddl} 1500.1n 0 1650n 0 1650.1n {vddl} 1750n {vddl} 1750.1n 0)
VCAL cal_src 0 PWL(0 0 1200n 0 1200.1n {vddl} 1300n {vddl} 1300.1n 0 1400n 0 1400.1n {vddl} 1760n {vddl} 1760.1n 0)
REN en_src en 1k
RCAL cal_src cal 1k

Xdut vdd vddl 0 en cal vbias vdbias vload vdet fc fcb vbrf vbbl vcas vbef vbdet boff tusmix_pwr

* neighbours
RBIAS vbias 0 5k
CBIAS vbias 0 2p
RDBIAS vdbias 0 25k
RLOAD vload 0 700
CLOAD vload 0 1p
RDET vdet 0 2.5k
CFC fc 0 50f
CFCB fcb 0 50f
RVBRF vbias vbrf 3k
CVBRF vbrf 0 2p
RVBBL vbias vbbl 3k
CVBBL vbbl 0 2p
RVCAS vbias vcas 3k
CVCAS vcas 0 2p
RVBEF vbias vbef 3k
CVBEF vbef 0 2p
RVBDET vdbias vbdet 3k
CVBDET vbdet 0 2p

.control
save v(vdd) v(vddl) v(en) v(cal) v(vbias) v(vdbias) v(vload) v(vdet) v(fc) v(fcb)
+ v(vbrf) v(vbbl) v(vcas) v(vbef) v(vbdet) i(vvdd) i(vvddl)
tran 0.5n 2400n

* levels
* A header counts as closed when its output rises through half of VDD, and as open when the
* output falls below 90 % of VDD, so the load's own decay adds little to the opening delays.
meas tran vdd_on find v(vdd) at=1100n
meas tran vddl_on find v(vddl) at=1100n
let half = 0.5 * vdd_on
let ninety = 0.9 * vdd_on
let half_l = 0.5 * vddl_on

* EN rising
meas tran en_rise when v(en)=$&half_l rise=1 td=990n
meas tran vbias_rise when v(vbias)=$&half rise=1 td=990n
meas tran vload_rise when v(vload)=$&half rise=1 td=990n
meas tran fc_rise when v(fc)=$&half rise=1 td=990n
meas tran fc_fall when v(fc)=$&half fall=1 td=990n
meas tran vbrf_release when v(vbrf)=0.1 rise=1 td=990n
let t_vbias_on_ns = (vbias_rise - en_rise) * 1e9
let t_vload_on_ns = (vload_rise - en_rise) * 1e9
let t_fc_ns = (fc_fall - fc_rise) * 1e9
let t_fc_start_ns = (fc_rise - en_rise) * 1e9
let t_lines_release_ns = (vbrf_release - en_rise) * 1e9

* first CAL pulse
meas tran cal_rise when v(cal)=$&half_l rise=1 td=1190n
meas tran vdbias_rise when v(vdbias)=$&half rise=1 td=1190n
meas tran vdet_rise when v(vdet)=$&half rise=1 td=1190n
meas tran cal_fall when v(cal)=$&half_l fall=1 td=1290n
meas tran vdet_fall when v(vdet)=$&ninety fall=1 td=1290n
meas tran vdbias_fall when v(vdbias)=$&ninety fall=1 td=1290n
let t_vdbias_on_ns = (vdbias_rise - cal_rise) * 1e9
let t_vdet_on_after_vdbias_ns = (vdet_rise - vdbias_rise) * 1e9
let t_vdet_off_ns = (vdet_fall - cal_fall) * 1e9
let t_vdbias_off_after_vdet_ns = (vdbias_fall - vdet_fall) * 1e9

* second CAL rise
meas tran vdbias_rise2 when v(vdbias)=$&half rise=1 td=1390n
meas tran vdet_rise2 when v(vdet)=$&half rise=1 td=1390n
let t_vdet_on_after_vdbias_2_ns = (vdet_rise2 - vdbias_rise2) * 1e9

* EN falling with CAL high
meas tran en_fall when v(en)=$&half_l fall=1 td=1490n
meas tran vload_fall when v(vload)=$&ninety fall=1 td=1490n
meas tran vbias_fall when v(vbias)=$&ninety fall=1 td=1490n
meas tran vdet_fall_en when v(vdet)=$&ninety fall=1 td=1490n
meas tran vdbias_fall_en when v(vdbias)=$&ninety fall=1 td=1490n
let t_vload_off_ns = (vload_fall - en_fall) * 1e9
let t_vbias_off_after_vload_ns = (vbias_fall - vload_fall) * 1e9
let t_vdet_off_en_ns = (vdet_fall_en - en_fall) * 1e9
let t_vdbias_off_after_vdet_en_ns = (vdbias_fall_en - vdet_fall_en) * 1e9
* EN rising again with CAL already high
meas tran vload_rise3 when v(vload)=$&half rise=1 td=1640n
meas tran vdbias_rise3 when v(vdbias)=$&half rise=1 td=1640n
meas tran vdet_rise3 when v(vdet)=$&half rise=1 td=1640n
let t_vdet_after_vload_en_ns = (vdet_rise3 - vload_rise3) * 1e9
let t_vdet_on_after_vdbias_en_ns = (vdet_rise3 - vdbias_rise3) * 1e9

* bias lines below 0.1 V after their header opens
meas tran vbrf_low when v(vbrf)=0.1 fall=1 td=1490n
meas tran vbdet_low when v(vbdet)=0.1 fall=1 td=1490n
let t_vbrf_low_after_vbias_ns = (vbrf_low - vbias_fall) * 1e9
let t_vbdet_low_after_vdbias_ns = (vbdet_low - vdbias_fall_en) * 1e9

* header drops, CAL low then CAL high
meas tran vbias_active avg v(vbias) from=1150n to=1190n
meas tran vload_active avg v(vload) from=1150n to=1190n
meas tran vdet_active avg v(vdet) from=1450n to=1490n
meas tran vdbias_active avg v(vdbias) from=1450n to=1490n
let drop_vbias_mv = (vdd_on - vbias_active) * 1e3
let drop_vload_mv = (vdd_on - vload_active) * 1e3
let drop_vdet_mv = (vdd_on - vdet_active) * 1e3
let drop_vdbias_mv = (vdd_on - vdbias_active) * 1e3

* power-down currents, before EN rises and 150 ns after EN falls
* Larger and smaller of two are taken with abs(), because the control language reads < and > as redirection.
meas tran idd_before avg i(vvdd) from=850n to=990n
meas tran idd_after avg i(vvdd) from=1900n to=1990n
meas tran iddl_before avg i(vvddl) from=850n to=990n
meas tran iddl_after avg i(vvddl) from=1900n to=1990n
meas tran idd_novddl_start avg i(vvdd) from=300n to=590n
meas tran idd_novddl_end avg i(vvdd) from=2150n to=2390n
let idd_pd_ua = -1e6 * 0.5 * (idd_before + idd_after - abs(idd_before - idd_after))
let iddl_pd_ua = -1e6 * 0.5 * (iddl_before + iddl_after - abs(iddl_before - iddl_after))
let idd_pd_novddl_ua = -1e6 * 0.5 * (idd_novddl_start + idd_novddl_end - abs(idd_novddl_start - idd_novddl_end))

* outputs at rest with VDDL absent, from VDD power-up and after VDDL is removed
let rest = 0.5 * (v(vbias) + v(vdbias) + abs(v(vbias) - v(vdbias)))
let rest = 0.5 * (rest + v(vload) + abs(rest - v(vload)))
let rest = 0.5 * (rest + v(vdet) + abs(rest - v(vdet)))
let lines = 0.5 * (v(vbrf) + v(vbbl) + abs(v(vbrf) - v(vbbl)))
let lines = 0.5 * (lines + v(vcas) + abs(lines - v(vcas)))
let lines = 0.5 * (lines + v(vbef) + abs(lines - v(vbef)))
let lines = 0.5 * (lines + v(vbdet) + abs(lines - v(vbdet)))
let rest = 0.5 * (rest + lines + abs(rest - lines))
meas tran rest_start max rest from=0 to=590n
meas tran rest_end max rest from=2100n to=2400n
meas tran fcb_start min v(fcb) from=300n to=590n
meas tran fc_start max v(fc) from=0 to=590n
meas tran fcb_end min v(fcb) from=2100n to=2400n
meas tran fc_end max v(fc) from=2100n to=2400n
let v_out_novddl_max_v = 0.5 * (rest_start + rest_end + abs(rest_start - rest_end))
let fc_novddl_max_v = 0.5 * (fc_start + fc_end + abs(fc_start - fc_end))
let fcb_novddl_min_v = 0.5 * (fcb_start + fcb_end - abs(fcb_start - fcb_end))

* bias lines held low, from 30 ns after EN falls until EN rises
meas tran lines_first max lines from=300n to=990n
meas tran lines_second max lines from=1530n to=1640n
meas tran lines_last max lines from=1780n to=2400n
let v_lines_pd_max_v = 0.5 * (lines_first + lines_second + abs(lines_first - lines_second))
let v_lines_pd_max_v = 0.5 * (v_lines_pd_max_v + lines_last + abs(v_lines_pd_max_v - lines_last))

print t_vbias_on_ns t_vload_on_ns t_fc_ns t_fc_start_ns t_lines_release_ns
print t_vdbias_on_ns t_vdet_on_after_vdbias_ns t_vdet_on_after_vdbias_2_ns t_vdet_off_ns t_vdbias_off_after_vdet_ns
print t_vload_off_ns t_vbias_off_after_vload_ns t_vdet_off_en_ns t_vdbias_off_after_vdet_en_ns
print t_vdet_after_vload_en_ns t_vdet_on_after_vdbias_en_ns
print t_vbrf_low_after_vbias_ns t_vbdet_low_after_vdbias_ns
print drop_vbias_mv drop_vload_mv drop_vdet_mv drop_vdbias_mv
print idd_pd_ua iddl_pd_ua idd_pd_novddl_ua
print v_out_novddl_max_v fc_novddl_max_v fcb_novddl_min_v v_lines_pd_max_v
.endc

.end
