# tusmix_pwr

tusmix_pwr turns EN and CAL from the 1.2 V logic into the switched supplies and bias clamps of the macro. It contains two level shifters, four sg13_hv_pmos headers (VBIAS, VDBIAS, VLOAD, VDET), five sg13_hv_nmos pull-downs on the bias lines, two clamps that hold VLOAD and VDET at VSS while their headers are open, and the fast-charge one-shot (FC, FCB). Everything on VDD is sg13_hv. The only sg13_lv devices are the two input inverters, which sit on VDDL. The block is flat, with 152 devices in xschem/tusmix_pwr.sch.

## Ports

| Port | Level | Direction | Use |
|---|---|---|---|
| VDD | 2.3 to 2.7 V | supply | headers, level shifter outputs, timing logic |
| VDDL | 1.08 to 1.32 V | supply | the two input inverters only |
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

## Sequence

Each level shifter gives two copies of its input. The early copy (en_h, cal_h) is taken from the node that the input NMOS pulls down, so it rises as soon as the input rises. The late copy (en_f, cal_f) is taken from the other node through an inverter with a high threshold, so it falls as soon as the input falls. We need both because a cross-coupled shifter driven with 1.08 V of gate drive is fast on one node and slow on the other, and the headers want a fast closing for the bias and a fast opening for the loads.

Five RC delays set the sequence. Each is an inverter driving a 28 kohm rppd into a cap_cmim, read by an inverter near VDD/2. The capacitors are tied to VDD rather than VSS, because the RC node rests high in power-down and would otherwise start low at VDD power-up and briefly close the bias header.

| Delay | Input | Capacitor | Typical delay | Sets |
|---|---|---|---|---|
| chg | en_h | 0.84 pF | 20 ns | end of FC |
| load | chg | 0.16 pF | 6 ns | VLOAD closing after FC |
| bias | en_h | 0.25 pF | 8 ns | VBIAS opening after EN falls |
| det | EN and CAL | 0.56 pF | 15 ns | VDET closing after VDBIAS |
| dbias | EN and CAL | 0.25 pF | 8 ns | VDBIAS opening after VDET |

From these the headers are on as follows:

- VBIAS = en_h or bias delay, so it closes with EN and opens 8 ns after it falls.
- VLOAD = en_f and load delay, so it closes after the one-shot and opens at once.
- VDBIAS = (en_h and cal_h) or dbias delay.
- VDET = (en_f and cal_f) and det delay and VLOAD's own gate. Taking VLOAD's header gate as an input makes sure VDET never closes before VLOAD when EN rises with CAL already high. In that case VDET closes about 2 ns after VLOAD and 23 to 33 ns after VDBIAS, later than the 10 to 20 ns that applies to CAL rising, because it waits for the load.
- FC = en_h and not chg delay.

Each pull-down shares its gate with the header it follows, so the bias lines are released in the same instant as VBIAS closes. Each clamp shares its gate with its own header. The final drivers are skewed towards the critical edge (a 100 um PMOS opens the 1200 um VLOAD header, a 16 um NMOS closes the VBIAS header).

## Power-down and VDDL absent

In power-down every header gate sits at VDD and every node is at a rail, so only leakage flows. With VDDL absent, EN, CAL and both input inverter outputs are at 0 V and neither input NMOS of a shifter conducts. A small NMOS on the true node of each shifter, gated by the complement node, then holds the latch in its EN-low state. It is off whenever the shifter is active, so it costs no current. At VDD power-up the complement node is lifted by a 4 fF cap_cmim to VDD and the true node is held by another to VSS, so the latch always wakes up in its EN-low state.

While VDD ramps through about 0.9 V the logic is not yet defined, and FC rises to at most 0.15 V for a few nanoseconds (fc_novddl_max_v). Every other output stays below 25 mV.

## Sizing

| Device | Size | Reason |
|---|---|---|
| VLOAD header | 1200/0.4 um, 120 fingers | 19 mV at 3.3 mA, slow corner, -20 C |
| VDET header | 400/0.4 um | 16 mV at 1 mA, slow corner |
| VBIAS header | 120/0.4 um | 27 mV at 0.46 mA, slow corner |
| VDBIAS header | 40/0.4 um | 16 mV at 0.1 mA, slow corner |
| pull-downs | 10/0.45 um | about 170 ohm, a 3 kohm feed leaves under 6 % on the line |
| clamps | 20 and 10/0.45 um | discharge the header output within the opening delay |
| shifter input NMOS | 8/0.45 um | wins against the 0.6 um cross-coupled PMOS with 1.08 V of gate drive |

## Testbench

benches/pwr.sp drives EN and CAL through 1 kohm with 100 ps edges and loads the outputs as follows: 5 kohm and 2 pF on VBIAS, 25 kohm on VDBIAS, 700 ohm and 1 pF on VLOAD, 2.5 kohm on VDET, 50 fF on FC and FCB, and 3 kohm plus 2 pF on each bias line, fed from VBIAS (VBDET from VDBIAS). One transient runs these steps:

1. VDD ramps up with VDDL absent.
2. VDDL comes up in power-down.
3. EN rises.
4. CAL rises, falls and rises again.
5. EN falls with CAL high.
6. EN rises and falls again with CAL still high.
7. VDDL is removed.

A header counts as closed when its output rises through VDD/2 and as open when its output falls below 0.9 VDD. Power-down currents are averages over windows that start at least 150 ns after the last edge. Run it with `make netlists && signoff sim signoff/dev.toml pwr --corner tt`. Each run takes about 10 s of CPU.

| Figure | Target | tt | slow | fast |
|---|---|---|---|---|
| t_vbias_on_ns | under 2 | 0.86 | 1.16 | 0.73 |
| t_lines_release_ns (VBRF above 0.1 V) | under 2 | 1.16 | 1.48 | 1.02 |
| t_fc_ns | about 20 | 20.1 | 24.5 | 16.3 |
| t_vload_on_ns | about 25, after FC | 26.6 | 32.5 | 21.8 |
| t_vdbias_on_ns | under 2 | 0.74 | 0.98 | 0.64 |
| t_vdet_on_after_vdbias_ns (CAL rising) | 10 to 20 | 15.1 | 18.3 | 12.4 |
| t_vdet_after_vload_en_ns (EN rising, CAL high) | above 0 | 1.85 | 2.01 | 1.79 |
| t_vdet_off_ns (CAL falling) | at once | 1.21 | 1.57 | 1.06 |
| t_vdbias_off_after_vdet_ns (CAL falling) | 5 to 10 | 7.65 | 9.15 | 6.60 |
| t_vload_off_ns | under 2 | 1.33 | 1.67 | 1.19 |
| t_vbias_off_after_vload_ns | 5 to 10 | 8.05 | 9.55 | 6.94 |
| t_vdet_off_en_ns (EN falling) | at once | 1.21 | 1.57 | 1.07 |
| t_vdbias_off_after_vdet_en_ns (EN falling) | 5 to 10 | 7.77 | 9.24 | 6.68 |
| t_vbrf_low_after_vbias_ns | under 20 | 1.74 | 1.85 | 1.78 |
| t_vbdet_low_after_vdbias_ns | under 20 | 1.77 | 1.97 | 1.74 |
| drop_vbias_mv | under 50 | 24.0 | 26.6 | 22.4 |
| drop_vload_mv | under 30 | 17.1 | 19.0 | 16.0 |
| drop_vdet_mv | under 30 | 14.4 | 16.0 | 13.5 |
| drop_vdbias_mv | | 14.4 | 16.0 | 13.5 |
| idd_pd_ua | under 0.2 at fast | 0.0018 | 0.0021 | 0.034 |
| iddl_pd_ua | under 0.1 at fast | 0.00003 | 0.000003 | 0.0012 |
| idd_pd_novddl_ua | under 0.2 at fast | 0.0006 | 0.0004 | 0.033 |
| v_lines_pd_max_v | under 0.1 | 0.0000001 | 0.0000002 | 0.0000001 |
| v_out_novddl_max_v | near 0 | 0.019 | 0.020 | 0.021 |

The slow corner is ss, -20 C, 2.3 V and VDDL 1.08 V. The fast corner is ff, 85 C, 2.7 V and VDDL 1.32 V. Three mismatch samples at tt moved no delay by more than 0.5 ns. The crossings slow at 2.7 V and fast at 2.3 V also keep every delay inside its window.

## Open points

- The RC delays move by about ±20 % between the slow and fast corners (rppd, cap_cmim and the inverter threshold together), which is why VLOAD closes at 32.5 ns at the slow corner. The 5 to 10 ns windows are met with 0.45 ns to spare at the slow corner (t_vbias_off_after_vload_ns 9.55 ns), so a wider spread would need a delay that tracks VDD and temperature.
- The crowbar current through a header and its clamp while their shared gate switches has not been measured.
- VBIAS itself is not clamped in power-down. It falls through the bias block's own load, while the pull-downs hold the lines below 0.1 V within 2 ns of the header opening.
- The block has no layout. The wire loads are estimates (100 fF on VLOAD, 50 fF on the other supplies and 20 fF on gates and lines).
