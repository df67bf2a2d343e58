# Crossings

Each block's shortest bench was run once at the crossings that the specification's ranges allow,
outside CI, with `make crossings` (benches/crossings.toml) on 2026-12-22, on the design of this
commit except the master diode's copy in kt_mirror, which was then one unit on VG0 with a W = 4,
L = 1 PMOS mirror (now two units and L = 4: one more unit of load on VG0, which adds 4 ns to
settle_ns at ff_hot). Figures are schematic, nominal (no mismatch). The corners are slow and cold at high supply
(ss, 1.98 V, -40 C, resistors and capacitors high), fast and hot at low supply (ff, 1.62 V, 125 C,
low), sf and fs at 27 C and both supply ends, and the passives against the transistors (ff with
resistors and capacitors high, ss with them low, 1.8 V, 27 C).

| crossing | dnl_max_lsb | settle_ns | pm_deg (worst loop) | settle_us | core trip A, ns | cmp delay, ns | core swing, V | trim step, % |
|---|---|---|---|---|---|---|---|---|
| ss_cold_hv | 0.044 | 41.5 | 77.7 | 1.31 | 449.6 | 23.4 | 1.072 | 0.0555 |
| ff_hot_lv | 0.040 | **153.9** | 83.5 | 2.04 | 328.9 | 26.9 | 0.966 | 0.0603 |
| sf_lv | 0.145 | 46.9 | 80.0 | 2.17 | 340.2 | 22.4 | 0.901 | 0.0607 |
| sf_hv | 0.136 | 45.3 | 80.1 | 1.43 | 412.4 | 24.1 | 1.089 | 0.0614 |
| fs_lv | 0.145 | 77.0 | 82.4 | 2.08 | 343.2 | 23.1 | 0.908 | 0.0562 |
| fs_hv | 0.139 | **117.4** | 80.6 | 1.41 | 414.3 | 24.2 | 1.091 | 0.0572 |
| ff_rc_high | 0.043 | **108.4** | 79.9 | 1.66 | 412.4 | 23.6 | 0.989 | 0.0624 |
| ss_rc_low | 0.037 | 51.1 | 82.3 | 1.67 | 344.3 | 23.8 | 1.009 | 0.0553 |

Every block works at every crossing: the DAC is monotonic with DNL under 0.15 LSB, both feedback
loops keep more than 77 degrees of phase margin, the bias starts within 2.2 us (inside the 2.5 us
enable wait), and the core's comparators trip with the trim stepping by 0.055 to 0.062% of T_FS.

Three crossings miss the replica's settling target of finding R1 (0.25 LSB within 80 ns of a 64-LSB
code step): ff_hot_lv, fs_hv and ff_rc_high, at 108 to 154 ns. The tail is VCN's recovery from the
kick of a code step through the cascodes' gates (docs/failures.md); a search trial then sees its
current up to about 0.25 LSB off for part of its discharge. The case is kept as a row of the review
table (R1) and stands open. The core bench's swing at sf_lv and fs_lv (0.901 and 0.908 V) is a
register discharged from VDD with no input and is not the swing row, which the specification sets at
slow and cold; it is recorded here.

Not run at the crossings: the whole macro (subtract and ripple), mismatch.

## After the DAC's dump became the reference diode's twin

The dac bench alone was run again at the eight crossings on that change (`signoff sim
benches/crossings.toml dac` at every crossing, 2026-12-22, docs/attempts/replica_settle.md):

| crossing | ss_cold_hv | ff_hot_lv | sf_lv | sf_hv | fs_lv | fs_hv | ff_rc_high | ss_rc_low |
|---|---|---|---|---|---|---|---|---|
| settle_ns | 41.5 | 67.9 | 49.2 | 45.3 | 58.0 | 53.4 | 56.4 | 47.1 |
| dnl_max_lsb | 0.042 | 0.040 | 0.143 | 0.131 | 0.146 | 0.140 | 0.041 | 0.035 |

Every crossing now settles within the 80 ns of finding R1. The startup bench gave 2.34 us at sf_lv
on that design (2.17 us before), inside the 2.5 us enable wait by 0.16 us. The other columns of the
table above, and the core bench, were not rerun on the drawn core or with the comparators' 12 uA tail.
