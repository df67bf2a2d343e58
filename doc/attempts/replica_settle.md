# Replica settling after a code step

The target comes from finding R1 of the design review and its plan case 2: after a 64-LSB code
step the replica's mirror current must be within 0.25 LSB of its static value within 80 ns, the
time between a code decision and the replica's next discharge, at tt, ss_cold, ff_hot and at the
crossings. The dac bench prints it as `settle_ns` (code 32 to 96 and back by the MSB alone, the
replica's drain held at 0.9 V, the static values from the operating point at each code). No locked
row holds it.

## Starting point

| run | tt | ss_cold | ff_hot | ff_hot_lv | fs_hv | ff_rc_high |
|---|---|---|---|---|---|---|
| settle_ns before any change | 68.6 ns | 49.7 ns | 81.3 ns | 147.9 ns | 112.4 ns | 100.4 ns |

Runs: `signoff sim signoff/kawtimecal.toml dac --corner tt,ss_cold,ff_hot --samples 0` and
`signoff sim benches/crossings.toml dac --corner ff_hot_lv,fs_hv,ff_rc_high --samples 0`, both on
2026-12-22 at commit efe0901.

## Where the time goes

Copies of the dac deck that write the replica current, VG0, VCN and VBP through the step (outside
the project, same corner files and start-up file as signoff) show two parts at ff_hot_lv:

- VG0's own time constant, about 11 ns: 15 LSB off at 20 ns, 0.6 LSB at 60 ns.
- A tail of about 0.2 LSB at 80 ns and 0.08 LSB at 300 ns, which follows VBP. VBP rises 0.05 mV
  after an up step and returns with the bias loop (about 200 ns). A unit's current moves by about
  0.2% per 0.1 mV of VBP, so this is enough to hold the current 0.2 LSB off.

Holding VBP with an ideal 10 nF capacitor (a test only) removed the tail and gave 69.9 ns at
ff_hot_lv; holding VCN the same way gave 114.9 ns and left the VBP tail as it was. VBP moves because
a code step moves the drains of the DAC units and of I1's source, and their gate-drain overlap
carries the charge onto VBP. At ff_hot_lv IDAC rose 64 mV from code 32 to 96, the bare dump diode
fell 109 mV, and the 64 units that switched moved from 0.705 V (dump) to 0.822 V (IDAC): every term
pushed VBP the same way. With the DAC units' gates on an ideal copy of VBP the kick fell to 0.007 mV
(so the units carry most of it), and with the dump held at a fixed 0.85 V it fell to 0.016 mV and
settle_ns to 70.9 ns.

## Attempt 1: the dump as the reference diode's twin (kept)

Change (cells/kt_dac.spice): the dump, two W = 1, L = 4 units as before, is also fed by a copy of
I1, the same W = 96, L = 8 PMOS as kt_bias's xi1. IDAC carries I1 plus k units and the dump carries
I1 plus 127 - k, so the dump's voltage at code k equals IDAC's at code 127 - k, and the overlap
charge of the drains that rise is balanced by that of the drains that fall. At ff_hot_lv the dump
now sits at 0.818 and 0.756 V at codes 32 and 96, against IDAC's 0.758 and 0.822 V. The cost is I1
(2.85 uA at tt) and 768 um2 more gate on VBP. IDAC and the linearity are untouched, since no unit on
IDAC sees the dump.

| run (2026-12-22) | tt | ss_cold | ff_hot |
|---|---|---|---|
| settle_ns | 52.6 ns | 46.7 ns | 56.3 ns |
| dnl_max_lsb (unchanged to the printed digits) | 0.0033 | 0.0535 | 0.0346 |

`signoff sim signoff/kawtimecal.toml dac --corner tt,ss_cold,ff_hot --samples 0 -j 3`

| crossing | ss_cold_hv | ff_hot_lv | sf_lv | sf_hv | fs_lv | fs_hv | ff_rc_high | ss_rc_low |
|---|---|---|---|---|---|---|---|---|
| settle_ns | 41.5 | 67.9 | 49.2 | 45.3 | 58.0 | 53.4 | 56.4 | 47.1 |
| dnl_max_lsb | 0.042 | 0.040 | 0.143 | 0.131 | 0.146 | 0.140 | 0.041 | 0.035 |

`signoff sim benches/crossings.toml dac --corner ss_cold_hv,ff_hot_lv,sf_lv,sf_hv,fs_lv,fs_hv,ff_rc_high,ss_rc_low --samples 0 -j 3`

The bench's step (32 to 96) is symmetric about mid-code, where the twin cancels exactly. For a step
that is not, 64 to 96 at ff_hot_lv (a copy of the deck with K5 stepped and K6 held high), the VBP
kick fell from 0.036 to 0.008 mV, the current 100 ns after the step from 0.085 to 0.011 LSB off its
final value, and the settling to 0.25 LSB of the final value from 68.2 to 59.2 ns. What remains is
VG0's own time constant, worst at ff_hot_lv (67.9 ns, 12 ns inside the budget).

Side effects, same day, schematic. The extra gate on VBP slows the bias start-up: 1.80, 2.18 and
1.67 us at tt, ss_cold and ff_hot (`signoff sim signoff/kawtimecal.toml startup --corner
tt,ss_cold,ff_hot --samples 0`), against 1.70, 2.16 and 1.56 us in the README, and 2.34 us at sf_lv,
the worst crossing (`signoff sim benches/crossings.toml startup --corner ss_cold_hv,ff_hot_lv,sf_lv,
sf_hv,fs_lv,fs_hv,ff_rc_high,ss_rc_low --samples 0`: 1.45, 2.17, 2.34, 1.58, 2.23, 1.57, 1.83 and
1.84 us), against 2.17 us before. That is still inside the controller's 2.5 us enable wait, with
0.16 us to spare. A copy of I1's source at W = 48, L = 4 (a quarter of the gate area) would keep
more of that margin but left a 0.013 mV kick and 71.9 ns at ff_hot_lv, so the exact twin was kept.
The worst phase margin of the two loops (ota_loop, same corners) is 80.7 degrees, against 79.7
before.

The whole macro still locks and subtracts (`signoff sim signoff/kawtimecal.toml subtract --corner C
--samples 0`, one run a corner, 2026-12-22):

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| lock_cycles | 1.1017 | 4.1022 | 5.1015 |
| cko_190_ns | 189.94 | 189.97 | 189.87 |
| cko_10_ns | 9.978 | 9.767 | 9.984 |
| cko_300_ns | 300.16 | 300.29 | 299.96 |
| swing_v | 1.000 | 0.8963 | 1.118 |
| idd_transistor_ua (was) | 108.13 (104.89) | 98.65 (96.25) | 128.02 (124.7) |
| trim_code | 32 | 33 | 32 |
| hold_error_mv | 0.689 | 1.018 | 0.123 |

Other rows after the change, same day, schematic:

| figure | run | after | before |
|---|---|---|---|
| dnl_max_lsb, 30 samples at tt | `signoff sim signoff/kawtimecal.toml dac --corner tt --samples 30` | 0.3075 LSB worst (sample 9) | 0.308 LSB |
| settle_ns, 30 samples at tt | same run | 50.5 to 53.7 ns | not run |
| pm_deg at the crossings, worst loop | `signoff sim benches/crossings.toml ota_loop --corner` (all eight) | 78.9 deg (ss_cold_hv) | 77.7 deg |
| cko_shift_ns, ss_cold | `signoff sim signoff/kawtimecal.toml ripple --corner ss_cold --samples 0` | 1.8266 ns | 1.7961 ns |
| cko_shift_ns, ff_hot | same, ff_hot | 0.6154 ns | 0.6154 ns |
| cko_shift_ns, tt | same, tt | 0.2589 ns | 0.2294 ns |

The "before" ripple figures come from the same commands run on an export of commit efe0901. The
ripple row moved 0.03 ns toward its 2 ns limit at tt and at ss_cold and not at ff_hot. At ss_cold
it is the first frame with ripple (188.320 against 188.351 ns, with the same four code steps inside
the frame), at tt the second (190.190 against 190.167 ns); the cause was not traced. The transistor
supply current grew by the copy of I1, 3.2 uA at tt.

No second or third attempt was needed: every corner and crossing is within 80 ns.
