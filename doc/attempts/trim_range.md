# Offset trim range

The design review (L3, M1) asks for a trim range of at least 5 sigma of the untrimmed A/B spread,
with a step of at most 0.0625% of T_FS. No locked row holds it: a sample beyond the range keeps the
rest of its offset in CKO, which the mismatch rows then judge.

## Where it stands

| run | figure |
|---|---|
| `make mismatch-64`, commit 4635ff2, 2026-12-23, extracted core, 64 samples at tt | trim codes 20 to 44, mean 31.7, sigma 5.62 steps: 31 / 5.62 = 5.5 sigma above mid-scale |
| `make mismatch-corners`, commit 4635ff2, 2026-12-23, 16 samples at ss_cold | codes 20 to 46, mean 34.6, sigma 6.18 steps: 5.0 sigma above mid-scale, 4.6 from the mean |
| the same, 16 samples at ff_hot | codes 26 to 40, mean 32.9, sigma 3.90 steps: 7.9 sigma |
| core bench, 64 samples at tt (`signoff sim signoff/kt_core.toml core --corner tt --samples 64`, 2026-12-23) | untrimmed sigma of T_FS,B - T_FS,A 1.32 ns, range above mid-scale 7.21 ns: 5.5 sigma |
| core bench, 64 samples at ss_cold (`signoff sim signoff/kt_core.toml core --corner ss_cold --samples 64 -j 2`, commit 7bef3f8, 3.2 pF registers, 2026-12-24) | untrimmed sigma of T_FS,B - T_FS,A 1.20 ns (samples -2.33 to +2.69 ns), range above mid-scale 6.25 ns nominal and 6.13 to 6.50 ns over the samples: 5.2 sigma, 5.1 at the smallest range |
| `signoff sim signoff/kawtimecal.toml subtract --corner ss_cold --samples 16`, commit 7bef3f8 (the comparators' output buffer added), 2026-12-24 | codes 24 to 50, mean 32.9, sigma 6.70 steps: 4.6 sigma above mid-scale, 4.5 from the mean |
| `signoff sim signoff/kawtimecal.toml subtract --corner ss_cold --samples 16`, commit 1d4bd07, 3.2 pF registers, 2026-12-23 | codes 21 to 42, mean 33.9, sigma 6.08 steps: 5.1 sigma above mid-scale, 4.8 from the mean |
| `make crossings`, 4635ff2 | trim step 0.0559 to 0.0622% of T_FS over the crossings |
| first `make mismatch-64` (6d47122, schematic core, 2 ns step) | trim code sigma 7.77 steps, codes 18 to 63: 4.0 sigma |

At tt the range holds 5.5 sigma over 64 samples. At ss_cold, where the step is smallest (0.0551%
of T_FS) and the spread in steps largest, two runs of 16 whole-macro samples give 5.1 sigma from
mid-scale (4.8 from their mean; 1d4bd07) and 4.6 (4.5 from their mean; 7bef3f8, with the
comparators' output buffer), and the core bench's 64 samples 5.2 sigma of the untrimmed spread (5.1
at the smallest range of the samples). A 16-sample sigma spreads by about 18%, so the three agree
on a range of about 5 sigma at ss_cold: no margin on the 5 sigma of L3, with no whole-macro run of
64 samples at ss_cold, and short of the 6 sigma that S5 shows has no clean route. The row
stays listed in signoff/pending (trim_range).

## Why the step and the bits bound it

Six bits give 63 steps. With the step held at or under 0.0625% of T_FS at every crossing, and the
step spreading by 13% over them (0.0553 to 0.0624%), the largest step at tt is about 0.0560% of
395 ns = 0.22 ns, and the range above mid-scale about 31 x 0.22 = 6.8 ns. Five sigma then needs an
untrimmed sigma of 1.37 ns or less, against 1.48 to 1.67 ns now: about 0.8 times the present
spread, which takes the dominant contributors (the comparator pairs and the master units) to about
1.5 times their area. That is a change to the drawn core and was not made in this round.

## Attempts

The untrimmed spread below is the core bench's sigma of T_FS,B - T_FS,A over 64 fixed-seed
samples at tt (`signoff sim signoff/kt_core.toml core --corner tt --samples 64`, extracted core,
comparators from their schematic, 2026-12-23), each attempt on a copy of the project's files with
only kt_cmp changed. The same run on the design as it stands gave 1.32 ns, with the range above
mid-scale 7.21 ns at tt (5.5 sigma by this bench), comparator delay 21.3 ns at tt, 18.6 ns at
ss_cold and 23.9 ns at ff_hot, and core swing 0.991, 0.872 and 1.113 V.

1. **Longer comparator loads and output mirrors** (xl1, xl2, xo1, xo2 from L = 4 to 8 um at the
   same widths, so their gm/I halves with their threshold spread; tail 12 uA). Spread 1.04 ns
   (7.18 ns above mid-scale, 6.9 sigma by the core bench), but the comparator's delay at tt rose
   from 21.3 to 28.5 ns and the core swing from 0.991 to 1.012 V: the swing row at ss_cold
   (0.886 V against 0.9) cannot take another 20 mV, and the delay would pass the 25 ns of M5.
   Run at tt only. Not adopted.
2. **As 1, with the tail at 16 uA** (eight units) to win the delay back. Spread 1.09 ns at tt;
   at ss_cold delay 16.5 ns and core swing 0.867 V; but at ff_hot the comparator tripped 115 ns
   late (cmp_delay_ns 114.9, swing 1.57 V against 23.9 ns and 1.113 V); the cause at ff_hot was not
   analysed. Not adopted.
