# Crossings

Each block's shortest bench was run once at the crossings that the specification's ranges allow,
outside CI, with `make crossings` (benches/crossings.toml, `JOBS=1`) on 2026-12-23 at commit
4635ff2: the DAC's dump as the reference diode's twin, the comparators' 12 uA tail, and kt_core from
its drawn layout as Magic extracts it (capacitance only) in the core bench; the other blocks are
schematic. Figures are nominal (no mismatch). The corners are slow and cold at high supply (ss,
1.98 V, -40 C, resistors and capacitors high), fast and hot at low supply (ff, 1.62 V, 125 C, low),
sf and fs at 27 C and both supply ends, and the passives against the transistors (ff with resistors
and capacitors high, ss with them low, 1.8 V, 27 C).

| crossing | dnl_max_lsb | settle_ns | pm_deg (worst loop) | settle_us | core trip A, ns | cmp delay, ns | core swing, V | trim step, % | trim above mid, ns |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold_hv | 0.042 | 41.5 | 78.9 | 1.45 | 471.0 | 20.8 | 1.065 | 0.0561 | 7.99 |
| ff_hot_lv | 0.040 | 67.9 | 84.1 | 2.17 | 365.7 | 23.8 | 1.009 | 0.0594 | 6.49 |
| sf_lv | 0.143 | 49.2 | 80.8 | 2.34 | 353.9 | 16.3 | 0.881 | 0.0615 | 6.50 |
| sf_hv | 0.131 | 45.3 | 81.1 | 1.58 | 434.7 | 21.9 | 1.082 | 0.0612 | 7.96 |
| fs_lv | 0.146 | 58.0 | 83.2 | 2.23 | 361.8 | 19.6 | 0.902 | 0.0562 | 6.07 |
| fs_hv | 0.140 | 53.4 | 81.6 | 1.57 | 437.3 | 22.1 | 1.086 | 0.0577 | 7.50 |
| ff_rc_high | 0.041 | 56.4 | 81.0 | 1.83 | 432.7 | 20.9 | 0.983 | 0.0622 | 8.02 |
| ss_rc_low | 0.035 | 47.1 | 83.1 | 1.84 | 364.5 | 21.5 | 1.000 | 0.0559 | 6.03 |

Every block works at every crossing: the DAC is monotonic with DNL under 0.15 LSB and the replica
settles within the 80 ns of finding R1 (41.5 to 67.9 ns), both feedback loops keep more than 78
degrees of phase margin, the bias starts within 2.34 us (sf_lv), and the drawn core's comparators
trip within 24 ns with the trim stepping by 0.056 to 0.062% of T_FS (at most 0.0625%). The enable
wait was then 2.5 us, 1.07 times that start-up; it is now 3.5 us (below). The core bench's swing at sf_lv and fs_lv (0.881 and 0.902 V) is
a register discharged from VDD with no input, which is not the swing row (that row is set at slow
and cold, 1.62 V); it is recorded here. The core bench's A/B skew is 0.001 to 0.007 ns.

Not run at the crossings: the whole macro (subtract and ripple), mismatch.

## Start-up against the enable wait (design review N2)

The controller waits WAIT_CYCLES = 7 cycles of 500 ns (3.5 us, rtl/kt_ctrl.sv) after EN before its
first trial; the wait must be at least 1.3 times the slowest bias start-up. The start-up bench alone
was run again at the crossings, `signoff sim benches/crossings.toml startup --corner
ss_cold_hv,ff_hot_lv,sf_lv,sf_hv,fs_lv,fs_hv,ff_rc_high,ss_rc_low -j 1` (2026-12-23, 7.1 minutes on
one core, cells as at commit 4635ff2), and then in 16 fixed-seed mismatch samples at the slowest,
sf_lv, with `make startup-samples JOBS=1` (benches/startup_samples.toml, whose row holds every sample
to 3.5 us / 1.3 = 2.69 us; 2026-12-23, 13.9 minutes on one core). Each figure is the slowest of the
bench's three cases; EN rising with the supply up is the slowest case everywhere.

| crossing | ramp 1 us, us | enable, us | settle_us | wait over settle_us |
|---|---|---|---|---|
| ss_cold_hv | 1.34 | 1.45 | 1.45 | 2.41 |
| ff_hot_lv | 2.15 | 2.17 | 2.17 | 1.61 |
| sf_lv | 2.27 | 2.34 | 2.34 | 1.49 |
| sf_hv | 1.43 | 1.58 | 1.58 | 2.21 |
| fs_lv | 2.19 | 2.23 | 2.23 | 1.57 |
| fs_hv | 1.47 | 1.57 | 1.57 | 2.23 |
| ff_rc_high | 1.73 | 1.83 | 1.83 | 1.92 |
| ss_rc_low | 1.75 | 1.84 | 1.84 | 1.90 |
| sf_lv, 16 samples | 2.22 to 2.37 | 2.30 to 2.44 | 2.30 to 2.44 (sigma 0.036) | 1.44 at the slowest |

Met: the slowest start-up, 2.44 us (sf_lv, sample 1), leaves the 3.5 us wait 1.44 times it, and the
row startup_enable_margin passes in all 16 samples. The 100 us ramp settles before the ramp ends at
every crossing. At the former 2.5 us wait the margin was 1.03 in sample 1. A faster start-up was
tried first by hand and not taken (doc/failures.md, Enable wait with 6% margin).

## Earlier runs

The first `make crossings` (2026-12-22, schematic core, the DAC's dump a plain diode, one master
diode copy of one unit) had the replica settling at 153.9, 117.4 and 108.4 ns at ff_hot_lv, fs_hv
and ff_rc_high, against 80 ns; the DAC's dump became the reference diode's twin
(doc/attempts/replica_settle.md), and the run above settles within 68 ns at every crossing.
