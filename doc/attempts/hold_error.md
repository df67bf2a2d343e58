# Hold error at the end of a sample phase

The target comes from findings L1 and M2 of the design review (and R6 before them): every hold
node that samples at that moment (the replica's and both masters', each with its comparator pair's
gate) must end its sample phase within 0.5 mV of VTS at every corner. The subtract bench prints it
as `hold_error_mv`, the worst |V(hold) - V(VTS)| at the instant each sample phase's switch gate
(PREM or PRER) falls through VDD/2, from the reset release on. No locked row holds it.

| run | tt | ss_cold | ff_hot |
|---|---|---|---|
| hold_error_mv before any change | 0.69 mV | 1.02 mV | 0.12 mV |

Runs: `signoff sim signoff/kawtimecal.toml subtract --corner tt` and `--corner ss_cold`,
`--samples 0`, 2026-12-22 at commit efe0901 (0.6888 and 1.0177 mV); ff_hot from the README's run of
the same day.

## Where the error comes from

The waveforms of those two runs (subtract.dat, VTS and the three hold nodes) were read at several
instants around the end of every sample phase. The figure is not set by settling:

| from the runs above | tt, masters | tt, replica | ss_cold, masters | ss_cold, replica |
|---|---|---|---|---|
| hold below VTS when its phase starts (trip kick) | up to 49 mV | up to 54 mV | up to 32 mV | up to 40 mV |
| error 2 ns before the switch gate falls | 0.036 mV | 0.040 mV | 0.060 mV | 0.076 mV |
| error as the gate crosses VDD/2 (the bench's figure) | 0.59 mV | 0.69 mV | 0.87 mV | 1.02 mV |
| error 5 ns after | -1.3 to -4.3 mV | -4.2 to -4.4 mV | -1.4 to -3.5 mV | -3.2 to -3.7 mV |

Each hold has settled onto VTS to well under 0.1 mV before its phase ends, so the follower, the
reservoir's droop and recovery, the switches' on-resistance at ss_cold and the trip kick (30 to 55
mV, plus a jump of about 60 mV when the register's capacitor is precharged at the start of the phase
and couples through the pair) are all absorbed within the phase. The error appears in the 0.3 ns of
the switch gate's edge. The inverting driver of PREMN (inv_4) is one stage faster than the buffer of
PREM (buf_4), so the PMOS switch opens first and lifts the hold by about 0.9 mV through its overlap
while the NMOS still conducts; the NMOS then opens and takes the hold about 1 mV below VTS. The
bench reads the hold half-way down that edge. In the next nanoseconds, while the other devices on
PREM and PREMN switch, it moves a few millivolts more (the pedestal, common to A and B within 0.03
mV). The replica's drivers (buf_2 and inv_2) do the same. The driver owns only the part before the
edge.

## Attempt 1: a faster follower (not kept)

A short deck (outside the project: kt_bias with three switch pairs, 1 pF MIMs and pair gates
driven by the kit's buf_4/inv_4 and buf_2/inv_2 as in kt_gate, the holds kicked 36 mV down between
two sample phases; same corner files and start-up file as signoff) at tt and ss_cold, with the
follower's tail at 36 uA in place of 12 uA. VTS came back from its 6 mV dip faster (2.6 mV low 79 ns
after the holds connect, against 5.4 mV), but the error at the edge stayed the same: 0.30, 0.43 and
0.39 mV at tt (0.30, 0.41, 0.39 with 12 uA) and 0.64, 0.90 and 0.82 mV at ss_cold (0.65, 0.85,
0.81). The short deck has no comparator behind the pairs, so it reads lower than the whole macro.

## Attempt 2: a larger reservoir (not kept)

The same deck at ss_cold with 20 pF on VTS in place of 10 pF and W = 2 sample switches (attempt 3):
0.35, 0.52 and 0.39 mV at the edge, against 0.27, 0.68 and 0.33 mV with 10 pF. A larger reservoir
only helps the sample that follows a kick, by making VTS's dip smaller, and costs 5000 um2 of MIM.

## Attempt 3: smaller sample switches in kt_core and kt_replica (reported, not committed)

The turn-off charge scales with the switch. With all six sample switches at W = 2, L = 0.35 (low Vt,
as now) the whole macro gives, on copies of the subtract deck with those cells changed (outside the
project, run with signoff's start-up file, figures by `tclsh benches/subtract_post.tcl` on the
waveform; the kt_dac change of replica_settle.md was not in these runs):

| run (2026-12-22) | tt | ss_cold |
|---|---|---|
| hold_error_mv | 0.264 mV | 0.563 mV |
| masters: 2 ns before the edge / at the edge | 0.085 / 0.243 mV | 0.133 / 0.405 mV |
| replica: 2 ns before the edge / at the edge | 0.076 / 0.264 mV | 0.161 / 0.563 mV |
| lock_cycles, cko_190_ns, cko_10_ns | 1.10, 189.90, 9.97 | 4.10, 190.16, 9.74 |

At ss_cold the replica is then limited by the switch's own settling (time constant about 16 ns at
1.62 V and -40 C, against an 80 ns phase that starts with the 60 mV precharge jump) as much as by
the edge. Two more variants at ss_cold: the replica's switch pair at W = 3 (0.758 mV, the edge
dominates again), and the NMOS switches at L = 0.15 (0.535 mV with the replica alone changed,
0.545 mV with all three: the short low-Vt NMOS conducts less at -40 C).

The change is in kt_core, which is being drawn, and the replica must keep the masters' switches,
so it was not committed here. The proposed change is: xsna, xspa, xsnb, xspb (kt_core) and xsn, xsp
(kt_replica) at W = 2, L = 0.35 (ad = as = 0.58, pd = ps = 4.58). It meets the target at tt but
leaves ss_cold at 0.56 mV. What would bring ss_cold within 0.5 mV is outside the driver: PREM and
PREMN (and PRER, PRERN) from drivers of equal delay in kt_gate, so that the two switches' charges
cancel instead of the NMOS's landing alone, or the reading taken at the last instant the switch is
fully on (a change to benches/subtract_post.tcl, which would then show the settling error of 0.04
to 0.08 mV above, and the pedestal as a figure of its own).

## Why the target stays missed

The threshold driver brings every hold node to within 0.08 mV of VTS before the end of every
sample phase at tt and ss_cold, and no change to it moves the bench's figure, which is set by the
sample switches' turn-off in kt_core, kt_replica and kt_gate. Best figure in the project as it
stands: 0.69 mV at tt and 1.02 mV at ss_cold; best figure shown with the proposed switch change:
0.26 mV at tt and 0.54 to 0.56 mV at ss_cold. ff_hot was not rerun with the proposed switches.

## The figure split in two

The design review's target is the driver's: a hold node within 0.5 mV of VTS inside one sample
phase. The subtract bench now prints that as `hold_settle_mv`, read 2 ns before each sample gate's
falling edge, while both switches still conduct, and keeps `hold_error_mv`, read at the edge, as
the figure that includes the switches' turn-off. On the waveforms of the schematic runs of
2026-12-22 (`signoff sim` at tt in make mismatch-64's nominal run and at ss_cold and ff_hot in
make mismatch-corners' nominal runs, commit 6d47122, benches/subtract_post.tcl of this change run
on them): hold_settle_mv 0.040, 0.076 and 0.109 mV at tt, ss_cold and ff_hot (met); hold_error_mv
0.689, 1.018 and 0.124 mV (the turn-off, missed at tt and ss_cold, listed in doc/design_review.rst). The
switch change of attempt 3 is not taken: the pedestal is common to A and B within 0.03 mV, so it
cancels in CKO to that level, and the replica's own pedestal lies inside the loop that sets T_FS.
That is reasoning from the waveforms; no run isolated the pedestal's effect on a row.

## With the 3.2 pF holds

The swing change (doc/failures.md, swing of 0.886 V) put 3.2 pF holds behind W = 8 sample
switches in all three registers: twice the switch width on three times the hold. hold_error_mv
became 0.514 mV at ss_cold and 0.496 to 0.520 mV in its 16 samples (`signoff sim
signoff/kawtimecal.toml subtract --corner ss_cold`, nominal and `--samples 16`, commit 1d4bd07,
2026-12-23), against 0.91 mV before; hold_settle_mv 0.027 mV and 0.025 to 0.032 mV. The figure at
the edge stays just over 0.5 mV at ss_cold.
