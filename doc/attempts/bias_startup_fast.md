# Bias start-up within 1.92 us

The target comes from finding N2 of the design review: the enable wait of 5 cycles (2.5 us) must
cover the slowest bias start-up of the crossings and of 16 fixed-seed samples at the slowest
crossing with 30% to spare, so the startup bench's `settle_us` must be at most 1.92 us there. The
locked row `bias_startup` (at most 20 us) is met; this target is not.

## Starting point

| run | settle_us | bias loop ugf_hz (ota_loop) |
|---|---|---|
| sf_lv, nominal | 2.343 (ramp 1 us: 2.27, enable: 2.34) | 378 k |
| ff_hot_lv | 2.17 (doc/crossings.md) | 284 k |
| fs_lv | 2.23 (doc/crossings.md) | 353 k |
| ss_cold_hv | 1.45 (doc/crossings.md) | 659 k |

Runs on 2026-12-23 at commit 7c4f819: `signoff sim benches/crossings.toml startup ota_loop
--corner sf_lv --samples 0 -j 2` (1.0 minute wall), `signoff sim benches/crossings.toml ota_loop`
at the eight crossings and `signoff sim signoff/kawtimecal.toml ota_loop --corner tt,ss_cold,ff_hot`.
The bias loop's unity-gain frequency is 284 to 659 kHz over the corners and crossings (tt 447 kHz);
the three slowest start-ups are the three crossings at 1.62 V, where it is lowest.

## Where the time goes

A copy of the startup deck made by signoff at sf_lv (same corner files and start-up file), with
the enable case alone over 8 us and VBP, VR, the kick node, VBN, IREF, VGN and VCN written out:

- 0 to 0.15 us: the kick waits for its gate, pulled up by the 0.3 uA weak pull-up.
- 0.15 to 0.7 us: the kick pulls VBP from 1.62 V to 0.547 V, 33 mV under its final 0.580 V
  (about twice the final current). VR is dragged to -0.35 V while VBP falls (the inversion charge
  of the 96-unit main device is drawn from its drain), so the kick, which ends when VR passes about
  0.4 V, stops 30 ns after VBP has passed its level; VR then overshoots to 1.26 V.
- 0.7 to 1.4 us: VCN (2.9 pF in kt_mirror, charged only by its 4.75 uA once VBP is up) needs about
  0.7 us to reach 1.16 V. Until then the cascodes are off, IREF sits near VDD with the DAC and the
  I1 device in triode, and no master current flows; when IREF falls (1.2 us) the devices on VBP
  leave triode and pull VBP about 10 mV low again.
- from 1.4 us: the loop pulls VBP back with its closed-loop time constant, 0.42 us at 378 kHz; the
  master current is 29% high at 1.4 us and within 2% at 2.34 us. VTS follows VBN and settles at
  1.99 us.

The tap is within 6 mV of final 0.5 us after enable, is pulled 90 mV low when the follower's tail
comes on (0.8 us) and is back within 1 mV by 2.0 us, which adds to the loop's disturbance then.
The threshold driver's 10 pF slews at about 1.2 V/us from 0.8 us, and VTS settles before the
current does.

## Attempts (enable case, sf_lv, the copied deck, 2026-12-23; none committed)

Each row from the third keeps the kick-gate switch of the second.

| change | current within 2% | VTS within 1 mV |
|---|---|---|
| none | 2.35 us | 1.99 us |
| kick gate held high while EN is low (pfet switch) | 2.33 | 1.97 |
| and the kick's VR sense an lvt W = 1, L = 1 (trips lower) | 2.22 | 2.00 |
| and the sense an lvt W = 4, L = 1 | 2.20 | 2.02 |
| and the sense an lvt W = 8, L = 0.5 | 2.15 | 2.03 |
| and the kick W = 2, L = 1 (stronger) | 2.95 | 2.07 |
| and the kick W = 4, L = 1 | 3.52 | 2.64 |
| lvt W = 8 sense, OTA pair L = 16 with a 4 uA tail (twice the slew) | 2.51 | 2.03 (ugf 275 kHz) |
| lvt W = 8 sense, VCN raised by a 10 uA diagnostic source for the first 0.2 us | 1.95 | 1.95 |
| the same with 20 uA | 1.83 | 1.97 |
| lvt W = 8 sense and a 1 pF pair of tap MIMs (instead of 0.25 pF) | 2.06 | 2.08 |
| lvt W = 8 sense and an extra follower tail (W = 0.42, L = 8) gated by the kick: P | 2.09 | 1.81 |
| P with VCN raised by the 20 uA diagnostic source | 1.77 | 1.75 |
| P and a VCN boost in kt_mirror (pfet W = 1, L = 1 on VBP, through an nfet gated by IN) | 2.04 | 1.80 |
| the same with pfet W = 4, L = 0.5 and an lvt nfet W = 4, L = 0.5: Q | 1.91 | 1.79 |

At the other two 1.62 V crossings (same copied deck from `signoff sim benches/crossings.toml
startup --corner ff_hot_lv,fs_lv`, whose nominal figures were 2.172 and 2.2285 us): P gives 1.43
and 2.12 us, Q gives 1.40 and 1.96 us (the larger of the two columns). The supply-ramp cases, the
samples and the other benches were not run on P or Q.

Larger tap MIMs shrink the tap's dip but slow its return through the diodes, and VTS follows it.
A stronger kick overshoots further (VBP to 0.49 V, VR to 1.54 V) and the OTA pulls VBP back at its
slew rate, about 80 mV/us. The rows with a diagnostic source use an ideal current source in the
copied deck only, to weigh the VCN term.

## Analysis

Four terms add at 1.62 V: the kick's landing error (the VR sense lags VBP by tens of
nanoseconds), the mirror's cascode bias VCN, charged only after VBP is up, the tap's dip when the
threshold driver's tail comes on, and the bias loop's closed-loop time constant, which its
unity-gain frequency fixes (0.42 to 0.56 us at the 1.62 V crossings) and which must not shorten
because that frequency sets the rejection of the 10 MHz ripple. A start-up within 1.92 us needs at
least a kick that lands VBP within a few millivolts (about one loop time constant of recovery), a
VCN that is up when VBP lands (a start-up path in kt_mirror), and a filtered master gate VGN that
does not start from 0.97 V. With changes in kt_bias alone the best is 2.09 us at sf_lv and 2.12 us
at fs_lv (P); with the VCN boost in kt_mirror as well, 1.91 and 1.96 us (Q), nominal, before the
samples and the supply ramps. Neither meets 1.92 us at every 1.62 V crossing. kt_bias and
kt_mirror are unchanged.
