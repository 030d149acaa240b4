# tusmix_pwr

tusmix_pwr turns EN and CAL from the 1.2 V logic into the switched supplies and bias clamps of the macro. It contains four sg13_hv_pmos headers (VBIAS, VDBIAS, VLOAD, VDET), five sg13_hv_nmos pull-downs on the bias lines, two clamps that hold VLOAD and VDET at VSS while their headers are open, the fast-charge one-shot (FC, FCB) and the few gates that put them in order. The block is flat, with 44 MOS devices, 5 rppd resistors and 18 cap_cmim in xschem/tusmix_pwr.sch.

Every macro bench carries this block, and ngspice evaluates each of its compact models at every step of the 21.6 GHz LO. A MOS device costs about 0.4 s of CPU in the mixer bench and an rppd (an r3_cmc model) nearly as much, so the block uses as few of either as its sequence allows. The earlier version had 123 MOS devices. In side-by-side runs on this machine the mixer bench at tt took 61 to 112 s of CPU with this version against 94 to 146 s with the earlier one, and 44 s against 101 s when the machine was lightly loaded.

## Ports

| Port | Level | Direction | Use |
|---|---|---|---|
| VDD | 2.3 to 2.7 V | supply | everything but the EN inverter |
| VDDL | 1.08 to 1.32 V | supply | the EN inverter only |
| VSS | 0 V | ground | |
| EN | VDDL | in | high is active |
| CAL | VDDL | in | high biases the detectors while EN is high |
| VBIAS | VDD less 24 mV at 0.5 mA | out | switched supply of the bias block |
| VDBIAS | VDD less 14 mV at 0.1 mA | out | switched supply of the detector bias reference |
| VLOAD | VDD less 17 mV at 3.6 mA | out | load header for RL and the IF follower's collector, clamped to VSS while open |
| VDET | VDD less 14 mV at 1 mA | out | detector collector header, clamped to VSS while open |
| FC | VDD | out | fast-charge pulse, active high, about 20 ns from EN rising |
| FCB | VDD | out | complement of FC |
| VBRF, VBBL, VCAS, VBEF | | out | pulled to VSS while VBIAS is open |
| VBDET | | out | pulled to VSS while VDBIAS is open |

The drops are typical figures with the bench loads given below.

## Level shifting

Each input drives one sg13_hv_nmos whose drain is pulled up to VDD by an rppd, which gives en_n and cal_n, the complements of EN and CAL at VDD level. The NMOS pulls its node low within about 1 ns of the input rising, even with 1.08 V of gate drive. The resistor brings the node back up within a few nanoseconds when the input falls, and it draws current only while the input is high. That is 25 uA for EN (REN, 100 kohm) and 60 uA for CAL (RCAL, 40 kohm) at 2.5 V, which shows as 0.06 mW in mixer.power_mw. There is no latch, so there is nothing to settle at power-up.

The resistor is too slow for the two edges that open the load and detector headers. EN therefore also drives a small sg13_lv inverter on VDDL (en_b), whose output rises within about 0.2 ns when EN falls. en_b drives two wide sg13_hv_nmos that pull load_on and det_on low directly, so VLOAD and VDET open without waiting for en_n.

## Sequence

The header gates are active low. Each pull-down shares its gate with the header it follows, so the bias lines are released in the same instant as VBIAS closes, and each clamp shares its gate with its own header.

| Gate | Logic | Closing | Opening |
|---|---|---|---|
| bias_off (VBIAS) | not (EN or bias delay) | at once, MBHP raises bias_hold | en_n rises and the weak MBHN discharges bias_hold, about 6.5 ns after VLOAD |
| load_off (VLOAD) | not (EN and not FC) | when FC ends, because FC itself is an input of load_on | at once, through en_b and MLON0 |
| dbias_off (VDBIAS) | not (EN and CAL, or dbias delay) | at once, MDHP0 and MDHP1 raise dbias_hold | after VDET opens, the weak MDHN discharges dbias_hold |
| det_off (VDET) | not (CAL and VLOAD closed and det delay) | when det_rc has fallen | at once, through en_b or cal_n |

The one-shot is a 60 kohm rppd from bias_off into 0.45 pF (chg_rc), read by an inverter near VDD/2 (chg_done). FC is pulled up through two series PMOS gated by en_n and chg_done, and pulled down by a 30 kohm rppd that carries current only during the pulse. FCB is its inverter. Because load_on takes FC as an input, VLOAD always closes after FC ends, 5 to 7 ns later.

The detector delay is a 45 kohm rppd from dbias_off into 0.3 pF (det_rc). It starts when VDBIAS closes, so VDET always closes after VDBIAS. det_on is pulled up through three series PMOS gated by cal_n, load_off and det_rc, so VDET never closes before VLOAD. When EN rises with CAL already high, VDET therefore waits for VLOAD and closes 25 to 35 ns after VDBIAS, later than the 10 to 20 ns that apply when CAL rises.

The dbias delay starts from det_off, so VDBIAS always opens after VDET, whichever input fell. It is about 5 ns when CAL falls and 8 to 10 ns when EN falls, because MDHP0 turns off only as en_n rises through REN. The bias and dbias delays come from weak long NMOS devices rather than resistors, because each rppd costs nearly as much CPU as a MOS device and these two delays only need to stay above 2 ns.

| Delay | Made by | Typical | Sets |
|---|---|---|---|
| one-shot | RCHG 60 kohm, CCHG 0.45 pF | 20 ns | end of FC, then VLOAD closing |
| det | RDET 45 kohm, CDET 0.3 pF | 14 ns after VDBIAS | VDET closing |
| bias | REN with the en_n load, MBHN 1/1 um | 6.5 ns after VLOAD | VBIAS opening |
| dbias | MDHN 0.6/2 um into CDH 0.1 pF | 5 to 9 ns after VDET | VDBIAS opening |

## Power-down and VDDL absent

In power-down every header gate sits at VDD and every node is at a rail. REN, RCAL and RFC carry no current, so only leakage flows. With VDDL absent, EN, CAL and en_b are at 0 V. The resistors hold en_n and cal_n at VDD, MLON1 and MTON1 hold load_on and det_on low, and every output stays in its EN-low state. At VDD power-up chg_rc and det_rc start high because their capacitors are tied to VDD, CDH starts low, and the outputs stay below 18 mV (v_out_novddl_max_v), FC below 10 mV.

## Sizing

| Device | Size | Reason |
|---|---|---|
| VLOAD header MHL | 1200/0.4 um, 120 fingers | 19 mV at 3.3 mA, slow corner, -20 C |
| VDET header MHD | 400/0.4 um | 16 mV at 1 mA, slow corner |
| VBIAS header MHB | 120/0.4 um | 27 mV at 0.46 mA, slow corner |
| VDBIAS header MHDB | 40/0.4 um | 16 mV at 0.1 mA, slow corner |
| pull-downs | 10/0.45 um | about 170 ohm, a 3 kohm feed leaves under 6 % on the line |
| clamps MCL, MCD | 20 and 10/0.45 um | discharge the header output within the opening delay |
| MLON0, MTON0 | 32 and 8/0.45 um | open VLOAD and VDET from en_b with 1.08 V of gate drive |
| MLFP, MTFP | 100 and 40/0.4 um | pull the header gates up within about 1 ns |
| MEN, MCAL | 6 and 4/0.45 um | pull en_n and cal_n low with 1.08 V of gate drive |

## Testbench

benches/pwr.sp drives EN and CAL through 1 kohm with 100 ps edges and loads the outputs as follows: 5 kohm and 2 pF on VBIAS, 25 kohm on VDBIAS, 700 ohm and 1 pF on VLOAD, 2.5 kohm on VDET, 50 fF on FC and FCB, and 3 kohm plus 2 pF on each bias line, fed from VBIAS (VBDET from VDBIAS). One transient runs these steps:

1. VDD ramps up with VDDL absent.
2. VDDL comes up in power-down.
3. EN rises.
4. CAL rises, falls and rises again.
5. EN falls with CAL high.
6. EN rises and falls again with CAL still high.
7. VDDL is removed.

A header counts as closed when its output rises through VDD/2 and as open when its output falls below 0.9 VDD. Power-down currents are averages over windows that start at least 150 ns after the last edge. Run it with `make netlists && signoff sim signoff/tusmix.toml pwr --corner tt`. Each run takes about 6 s of CPU.

| Figure | Target | tt | slow | fast |
|---|---|---|---|---|
| t_vbias_on_ns | under 2 | 0.88 | 1.25 | 0.73 |
| t_lines_release_ns (VBRF above 0.1 V) | under 2 | 1.18 | 1.58 | 1.01 |
| t_fc_ns | about 20 | 19.9 | 24.2 | 16.0 |
| t_vload_on_ns | about 25, after FC | 27.0 | 32.9 | 22.2 |
| t_vdbias_on_ns | under 2 | 1.09 | 1.72 | 0.83 |
| t_vdet_on_after_vdbias_ns (CAL rising) | 10 to 20 | 13.8 | 18.0 | 10.8 |
| t_vdet_after_vload_en_ns (EN rising, CAL high) | above 0 | 3.61 | 4.27 | 3.27 |
| t_vdet_off_ns (CAL falling) | at once | 1.45 | 1.63 | 1.32 |
| t_vdbias_off_after_vdet_ns (CAL falling) | 5 to 10 | 5.20 | 5.53 | 5.21 |
| t_vload_off_ns | under 2 | 0.89 | 1.27 | 0.74 |
| t_vbias_off_after_vload_ns | 5 to 10 | 6.47 | 6.20 | 6.68 |
| t_vdet_off_en_ns (EN falling) | at once | 1.02 | 1.61 | 0.80 |
| t_vdbias_off_after_vdet_en_ns (EN falling) | 5 to 10 | 8.97 | 7.93 | 9.85 |
| t_vbrf_low_after_vbias_ns | under 20 | 1.81 | 1.96 | 1.79 |
| t_vbdet_low_after_vdbias_ns | under 20 | 1.98 | 2.28 | 1.88 |
| drop_vbias_mv | under 50 | 24.0 | 26.6 | 22.4 |
| drop_vload_mv | under 30 | 17.1 | 19.0 | 16.0 |
| drop_vdet_mv | under 30 | 14.4 | 16.0 | 13.5 |
| drop_vdbias_mv | | 14.4 | 16.0 | 13.5 |
| idd_pd_ua | under 0.2 at fast | 0.0017 | 0.0028 | 0.032 |
| iddl_pd_ua | under 0.1 at fast | 0.00006 | 0.000008 | 0.0012 |
| idd_pd_novddl_ua | under 0.2 at fast | 0.0004 | 0.0002 | 0.031 |
| v_lines_pd_max_v | under 0.1 | 0.000004 | 0.000004 | 0.000004 |
| v_out_novddl_max_v | near 0 | 0.017 | 0.018 | 0.015 |

The slow corner is ss, -20 C, 2.3 V and VDDL 1.08 V. The fast corner is ff, 85 C, 2.7 V and VDDL 1.32 V. In the crossings, slow at 2.7 V gives 4.60 ns for t_vdbias_off_after_vdet_ns and fast at 2.3 V gives 10.29 ns for t_vdbias_off_after_vdet_en_ns, just outside their 5 to 10 ns windows. Every other delay of the crossings stays inside its window. No mismatch samples were run.

## Power-down in the macro

benches/powerdown.sp starts the whole macro active (EN high, LO, RF and CLK off, code 16) and drops EN at 20 ns. The supply currents are averaged from 150 ns after EN falls, when the one-shot and detector RC nodes have recharged. The highest HBT base (vb_max_v) is taken from 50 ns after EN falls. By then VBIAS has been open for about 40 ns, and the slowest healthy base, the IF follower's (fed through 10 kohm into its 0.6 pF coupling capacitor), is below 0.1 V from about 22 ns after EN falls at the slow corner. The bench also prints t_lines_low_ns, the time from EN falling until VBRF, VBBL, VCAS and VBEF are below 0.1 V for good. A run takes about 6 s of CPU.

| Figure | tt | slow | fast |
|---|---|---|---|
| idd_ua | 0.0025 | 0.0021 | 0.058 |
| vb_max_v | 0.0019 | 0.0041 | 0.0007 |
| t_lines_low_ns | 7.4 | 7.6 | 7.4 |

Note that a missing pull-down on VCAS does not leave the line high. VCAS then discharges through the bias block (XRCI and XRCF into VBIAS, and from there through the rsil feeds into VBRF and VBBL, which are pulled down), with a time constant of 6 to 9 ns. With tests/faults/vcas_pulldown.patch applied, vb_max_v reads 0.0026, 0.0068 and 0.0009 V, so bases_low still holds, while t_lines_low_ns reads 23.5, 26.7 and 20.5 ns.

## Open points

- The crowbar current through a header and its clamp while their shared gate switches has not been measured.
- VBIAS itself is not clamped in power-down. It falls through the bias block's own load, while the pull-downs hold the lines below 0.1 V within 2 ns of the header opening.
- The bias and dbias delays depend on the threshold and strength of a weak NMOS, so they spread more over corners than an RC delay would. Both only need to stay above 2 ns (load_opens_first, detector_opens_first).
- The block has no layout. The wire loads are estimates (100 fF on VLOAD, 50 fF on the other supplies and 20 fF on gates and lines).
