# isoclocksigma crossings

## 1 Runs

Each block's shortest bench was run once at five crossings of the supply,
temperature and passive ranges with `make crossings CROSS_JOBS=4` on commit
9511990 (signoff sim on benches/crossings.toml, schematic blocks with the
drawn bootswitch, int1_network and ota simulated from their merged extracted
netlists, no mismatch). The 40 runs took 42.8 CPU-minutes. At two crossings
int1_settling stopped on a step too small with trapezoidal steps at reltol
2e-4, so it went back to gear steps at 1e-4 on commit 47924e3, and those two
runs were repeated with `signoff sim` on that commit. The crossings are
listed in this table.

| Crossing | Corner of the kit | Temperature | Supply | Passives |
|---|---|---|---|---|
| ss 85 C 1.08 V | ss | 85 C | 1.08 V | wcs |
| ff 85 C 1.08 V | ff | 85 C | 1.08 V | bcs |
| ff −40 C 1.32 V | ff | −40 C | 1.32 V | bcs |
| tt wcs | tt | 25 C | 1.2 V | wcs |
| tt bcs | tt | 25 C | 1.2 V | bcs |

## 2 Results

The figures of every row that these benches carry are listed in this table,
with the limits of signoff/isoclocksigma.toml. The common-mode figures come
from the poles and the whole step of the clocked common-mode response
(meas/cm_step.py).

| Row | unit | ss 85 C 1.08 V | ff 85 C 1.08 V | ff −40 C 1.32 V | tt wcs | tt bcs |
|---|---|---|---|---|---|---|
| bias_startup | us | 0.0766 | 0.0459 | 0.0581 | 0.0709 | 0.0645 |
| clock_gap12 | ns | 2.48 | 1.52 | 1.28 | 1.96 | 1.55 |
| clock_gap21 | ns | 2.43 | 1.49 | 1.26 | 1.92 | 1.52 |
| clock_gap_max | ns | 2.48 | 1.52 | 1.28 | 1.96 | 1.55 |
| clock_lead1 | ns | 1.2 | 0.74 | 0.65 | 1.01 | 0.743 |
| clock_lead2 | ns | 0.9 | 0.588 | 0.508 | 0.788 | 0.588 |
| clock_lead_max | ns | 1.2 | 0.74 | 0.65 | 1.01 | 0.744 |
| dout_setup | ns | 37.8 | 38.3 | 38.7 | 38.4 | 38.4 |
| reset_tail1_margin | mV | 124 | 168 | 380 | 258 | 228 |
| reset_tail2_margin | mV | 212 | 269 | 458 | 338 | 316 |
| reset_out1_cm | mV | 24.6 (missed) | 3.19 | 9.96 | 18.7 | 5.88 |
| reset_out2_cm | mV | 12.2 | 5.54 | 9.2 | 9.92 | 5.23 |
| int1_settling | ns | 32.3 (missed) | 19.2 | 14.3 | 24.5 | 19.1 |
| int1_settling_phase | ns | 32.3 | 19.2 | 14.3 | 24.5 | 19.1 |
| int1_end_error | % | 0.0324 | 0.0461 | 0.0442 | 0.0324 | 0.0408 |
| ota1_pm_integration | deg | 71.7 | 66 | 70.4 | 74.4 | 67.8 |
| ota1_pm_hold | deg | 63.8 | 58.2 | 63.3 | 67.4 | 60 |
| ota1_pm_cm | deg | 55.4 | 49.5 | 45.4 | 57.6 | 41.4 (missed) |
| ota1_op_out | mV | 12.6 | 16.7 | 10.1 | 10 | 12.9 |
| ota1_op_sum | mV | 0.418 | 0.889 | 0.766 | 0.302 | 0.266 |
| ota1_op_boost | mV | 0.169 | 8.46 | 0.52 | 0.239 | 0.214 |
| ota1_cm_overshoot | % | 29.5 (missed) | 46.8 (missed) | 47.6 (missed) | 30.8 (missed) | 45.9 (missed) |
| ota1_cm_decay | per cycle | 0.801 (missed) | 0.684 | 0.664 | 0.781 (missed) | 0.681 |
| ota1_noise | uV | 10.3 | 9.64 | 7.79 | 9.13 | 9.13 |
| ota2_pm | deg | 77.4 | 76.6 | 80.1 | 80 | 77.6 |
| ota2_pm_cm | deg | 51.8 | 51.6 | 51.5 | 53.5 | 51.3 |
| ota2_op_out | mV | 8.19 | 10.5 | 5.26 | 6.24 | 7.56 |
| ota2_op_sum | mV | 0.105 | 0.651 | 0.513 | 0.171 | 0.241 |
| ota2_op_boost | mV | 0.168 | 8.45 | 0.51 | 0.235 | 0.211 |
| ota2_cm_overshoot | % | 26 (missed) | 36.2 (missed) | 38.3 (missed) | 27.4 (missed) | 35.5 (missed) |
| ota2_cm_decay | per cycle | 0.699 | 0.6 | 0.591 | 0.666 | 0.601 |
| quantizer_decision | ns | 1.89 | 1.15 | 0.673 | 1.09 | 1.09 |
| quantizer_sign |  | 0 | 0 | 0 | 0 | 0 |
| quantizer_undecided |  | 0 | 0 | 0 | 0 | 0 |
| quantizer_near_trip | ns | 2.39 | 1.38 | 0.841 | 1.36 | 1.36 |
| quantizer_set_exclusion | % | 96.8 | 96.1 | 96.2 | 96.5 | 96.5 |
| quantizer_reset_hold |  | 0 | 0 | 0 | 0 | 0 |
| switch_rc | ns | 3.78 | 2.74 | 1.79 | 1.91 | 1.91 |
| switch_overdrive | mV | 156 | 226 | 255 | 212 | 212 |

## 3 Misses

ota1_pm_cm misses at tt with bcs passives (41.4 degrees against 45) and
stands at 45.4 degrees at ff, −40 C and 1.32 V. Both common-mode overshoot
rows miss at every crossing, as at every corner, and ota1_cm_decay misses at
ss, 85 C, 1.08 V and at tt with wcs passives. reset_out1_cm misses at ss,
85 C and 1.08 V (24.6 mV against 20 mV) as at the slow corner, and the
stretch row int1_settling (30 ns) misses there with 32.3 ns while the locked
int1_settling_phase (36 ns) is met. The causes are in the design notes (OTA
and bias, entries 16 to 22), and every miss stays in signoff/pending. Every
other row is met at every crossing.
