# Recorded long runs

Runs too long for CI, started by make targets and recorded here with the commit that made them,
failures too. Each names its command, corner, date and commit; "schematic" means the core was
simulated from cells/kt_core.spice, "extracted" from its drawn layout. Runs made before commit
4635ff2 stepped at most 2 ns, at which a comparator's last regeneration could land a step early or
late (doc/failures.md); their CKO figures can be off by up to about 2 ns in a few runs, and were
not all run again. Runs made before the benches checked their flops and comparators (commit 6933441
on) used the plain trapezoidal rule at a 1 ns step, under which a kit latch could change state away
from its clock edge unnoticed (design review N1); none of their figures was read by that check.

## make kept-case and the run settings (design review N1)

The case: the nominal tt subtract run of commit 4635ff2, which locked in 8.10 cycles.
tests/cases/subtract_4635ff2.sp is that deck with the check's nodes added to .save and wrdata;
`make kept-case` runs it at tt in a copy of the project at 4635ff2 (its controller with the 5-cycle
wait, its fixture and cells), as it stood (kept_old) and with today's subtract deck's .options and
.tran lines (kept_new), and reads both with today's benches/kept_post.tcl, which prints lock_cycles
and runs frames::check_logic. The settings were chosen on this case and then on today's subtract
deck at ff_hot, where the order flop fell away from its edge; each row is one `signoff sim` run.

The kept case at tt, four runs side by side on 2026-12-23 from 11:54 UTC (commit 6ddbfc2 with the
check added, the deck and fixture as at 4635ff2), and the damped rule in a second batch (12:34, in a
copy of the project at 4635ff2, three other runs beside it):

| setting | wall time | against 1 ns | lock_cycles | code a cycle from the release | check |
|---|---|---|---|---|---|
| 1 ns, plain trapezoidal (as it stood) | 323 s | 1.00 | 8.10 | 64 96 80 72 68 70 71 71 | fails: S390 changes at 4747.526 ns, 7.33 ns after the rising edge of ckn |
| 0.7 ns | 338 s | 1.05 | 4.10 | 64 96 80 72 72 | passes, longest clock-to-Q 0.30 ns |
| 0.5 ns | 388 s | 1.20 | 4.10 | 64 96 80 72 72 | passes, 0.30 ns |
| gear, 1 ns | 395 s | 1.22 | 4.10 | 64 96 80 72 72 | passes, 0.30 ns |
| xmu 0.4, 1 ns | 341 s (other batch) | about 1.06 | 4.10 | 64 96 80 72 72 | passes, 0.29 ns |

Today's subtract deck at ff_hot with the 7-cycle enable wait (the deck of commit 0e0f0a1 with its
settings varied in copies under build/, 2026-12-23 between 12:11 and 12:42 UTC, two to four runs at
once, so times compare only roughly):

| setting | wall time | CKO 240/50, 110/100, 300/0 | check |
|---|---|---|---|
| 1 ns, plain | 357 s | 190.02, 9.968, 300.03 ns | failed as first written: ORD changes at 4193.042 ns with no rising edge of TROA before it; passes the check as revised (below) |
| 0.7 ns, plain | 321 s | | fails: ORD changes at 6716.862 ns, 495.71 ns after the rising edge of TROA |
| 0.5 ns, plain | 394 s | 190.03, 9.984, 300.06 ns | passes |
| gear, 1 ns | 440 s | 190.02, 10.000, 300.03 ns | passes |
| gear, 0.7 ns | 483 s | 190.02, 9.990, 300.04 ns | passes |
| reltol 1e-4, 0.7 ns | 627 s | 190.04, 10.001, 300.04 ns | passes |
| xmu 0.4, 1 ns | 396 s | 190.02, 10.006, 300.03 ns | passes |

In the 0.7 ns run at ff_hot, at its sixth comparison, TROA and TROB rise together over about 7 ns
(the registers equal), and ORD fell from 1.98 V to 0.33 V in one step while TROA was at 0.30 V,
then rang about zero (0.33, -0.07, 0.045, -0.016 V on successive points), and rose again 0.16 ns
after TROA crossed half the supply; with a tighter tolerance, gear or a 0.5 ns step ORD holds. The
1 ns run did the same at the first comparison. With the 5-cycle wait, the same deck at 0.7 ns had
passed the check at tt, ss_cold and ff_hot (lock 4.10, 2.10 and 4.10 cycles), so the 0.7 ns step,
cheapest on the kept case, was dropped on this run alone.

The check was revised once, after the 16 samples below: tt sample 6 failed it with "S390 changes
at 10.065 ns with no rising edge of ckn before it", the flop dropping the operating point's guess
(Q high, D low) as its clock first fell. A kit flop has no reset, so until its first rising clock
edge it holds no sampled value; changes before that edge are no longer judged (commit c9920f7, with
tests). Read again with it, the plain 1 ns run at ff_hot passes, since its ORD change came during
TROA's first rise; the other verdicts here stand.

The damped trapezoidal rule (xmu 0.4 at 1 ns, commit fb4c3e4) was taken first, as the cheapest
that read both cases right, and failed on the next deck: `make sweep` at tt (2026-12-23, 901 s)
stopped on "S390 changes at 10746.851 ns, 6.64 ns after the rising edge of ckn", S390 rising in
0.1 ns while its clock was high and TROR, its input, had only reached 0.28 V on its slow rise, the
same pattern as the kept case and the ff_hot order flop: the flop's output jumps while a slow
comparator output crosses about 0.3 V at its input or clock. The trapezoidal rule, damped or not,
leaves the latches' stiff internal nodes undamped from step to step, and gear damps them; a
smaller step only makes the jump less likely. The setting taken: gear at the 1 ns step,
`.options method=gear`, in the subtract, ripple, enable and sweep decks (commit 26ed12b), with every
run's figures standing only when its post script's check passes.

Gear at the 1 ns step with the 7-cycle wait (commit 26ed12b), every run read by the check, on
2026-12-23 (wall times with three to six simulations on the machine at once):

| bench, corner | command | figures | check, longest clock-to-Q | wall time |
|---|---|---|---|---|
| subtract, tt | `signoff sim signoff/kawtimecal.toml subtract --corner tt,ss_cold -j 2` | lock 4.10 cycles; CKO 189.97, 9.984, 300.30 ns; swing 0.994 V | passes, 0.29 ns | 513 s |
| subtract, ss_cold | the same | lock 2.10 cycles; CKO 189.97, 9.875, 300.76 ns; swing 0.886 V | passes, 0.73 ns | 568 s |
| subtract, ff_hot | the gear, 1 ns row above | lock 4.10 cycles; CKO 190.02, 10.000, 300.03 ns; swing 1.118 V | passes, 0.18 ns | 440 s |
| ripple, tt | `signoff sim signoff/kawtimecal.toml ripple --corner tt,ss_cold,ff_hot -j 1` | CKO shift 0.130 ns, clean 189.97 ns, no LOCK fall | passes, 0.30 ns | 483 s |
| ripple, ss_cold | the same | CKO shift 1.351 ns, clean 190.05 ns, no LOCK fall | passes, 0.74 ns | 571 s |
| ripple, ff_hot | the same | CKO shift 0.740 ns, clean 190.02 ns, no LOCK fall | passes, 0.18 ns | 540 s |
| enable, ss_cold | `make enable` | below | passes, 0.74 ns | 1221 s |
| sweep, tt | `make sweep` | below | passes, 0.30 ns | 941 s |
| subtract, tt, 16 samples | `signoff sim signoff/kawtimecal.toml subtract --corner tt --samples 16 -j 2` (13:20 UTC on) | all 16 samples: lock 3.10 to 5.10 cycles; CKO 189.72 to 190.39 ns and 9.71 to 10.45 ns; trim 24 to 42 | passes in all 16 (read again with the revised check), 0.24 to 0.34 ns | 3662 s for 17 runs two at once (6928 s of CPU) |
| kept case as it stood, tt | `make kept-case JOBS=1` (13:31 to 13:45 UTC) | lock 8.10 cycles (printed before the check); codes 64 96 80 72 68 70 71 71 | fails: S390 changes at 4747.526 ns, 7.33 ns after the rising edge of ckn | 343 s |
| kept case with gear, tt | the same | lock 4.10 cycles; codes 64 96 80 72 72 | passes, 0.30 ns | 457 s |

That `make kept-case` ran at commit 8de7db3, whose recipe read its log from the wrong folder and so
stopped after both runs, before its two closing checks (mended in de75f17); those two greps were
run by hand on the run's post logs and passed: kept_old names the late edge, kept_new prints its
figures.

## Run cost: the short wait and the frame order (design review Q7, S1, S3)

Each lever was measured by ngspice's own counts (`rusage all` after `run`, now in the subtract
and ripple decks, so every run's log carries them) against the CI figures at c46aefa: the same lock
cycles and CKO within 0.05 ns. Wall times on this machine, shared with other work, are not
compared. All runs 2026-12-23, extracted core, gear at the 1 ns step.

Where the time points go, read from the time column of the nominal tt run of c46aefa's deck
(`signoff sim signoff/kawtimecal.toml subtract --corner tt --samples 0`, 72,699 points, 17,590 of
them rejected, 288,554 iterations, 4,208 equations): 4,400 to 4,800 accepted points in every
microsecond, the enable wait as dense as the frames, and 78% of the accepted points within 1.5 ns
of a CKS edge. A quiet CKS period takes about 70: some 20 steps of 10 to 30 ps an
edge while the clkinv_1 and clkinv_2 input buffer and the three flops' clock inverters switch,
about 8 more an edge to grow the step back to 1 ns after the cut at the pulse source's corner, and
14 steps at the 1 ns limit. The cost of a run is therefore nearly proportional to its simulated
time, and the step control on the kit cells' small charges sets the rest.

Screening, 2 us of the same run from the operating point (its run.sp run by hand with signoff's
start-up file, one lever at a time):

| setting | points (rejected) | iterations | against the deck |
|---|---|---|---|
| as the deck | 11,631 (2,776) | 45,163 | |
| CKS edges as raised-cosine 1 ns ramps from a B source, with no source break points | 11,165 (3,050) | 49,102 | +8.7% iterations |
| itl4 = 20 | 11,631 (2,776) | 45,163 | the same: no point is rejected for Newton's sake |
| trtol = 10 | 11,631 (2,776) | 45,163 | the same |
| maxord = 3 | 11,580 (2,735) | 45,770 | +1.3% |
| vntol = 1e-5 | 11,468 (2,719) | 44,293 | -1.9% |
| abstol = 1e-11 | 11,581 (2,721) | 44,387 | -1.7% |
| chgtol = 2e-14 | 9,440 (1,856) | 40,184 | -11.0% |
| chgtol = 3e-14 | 8,361 (1,563) | 35,760 | -20.8% |
| chgtol = 1e-13 | 6,544 (1,282) | 33,292 | -26.3% |

chgtol is the floor of the charge against which the truncation test weighs a device's error
(default 1e-14 C); the kit cells' nodes hold a few femtocoulombs, so it sets their steps. The
levers below the 2% level were not taken.

Whole runs, each `signoff sim` of the subtract bench at one corner with the named change:

| change | corner | points (rejected) | iterations | lock cycles | CKO 240/50, 110/100, 300/0 ns | check, longest clock-to-Q |
|---|---|---|---|---|---|---|
| none (c46aefa) | tt | 72,699 (17,590) | 288,554 | 4.10 | 189.97, 9.984, 300.30 | passes, 0.29 ns |
| wait 2 cycles | tt | 58,209 (14,163) | 231,975 | 4.10 | 189.98, 9.987, 300.26 | passes, 0.29 ns |
| wait 2 cycles | ss_cold | 65,517 (16,480) | 264,888 | 2.10 | 189.97, 9.882, 300.75 | passes, 0.74 ns |
| wait 2 cycles | ff_hot | 59,467 (14,575) | 237,408 | 4.10 | 190.04, 10.006, 300.05 | passes, 0.18 ns |
| wait 0, holds at VDD/2 by .ic | tt | 52,562 (12,828) | 210,120 | 4.10 | 190.04, 9.987, 300.28 | passes; CKO 240/50 0.07 ns off |
| wait 0, holds at VDD/2 by .ic | ff_hot | 53,490 (13,103) | 213,451 | 4.10 | 190.08, 9.997, 300.04 | passes; CKO 240/50 0.06 ns off |
| wait 2, chgtol 1e-13 | tt | 32,010 (6,448) | 171,003 | | none | fails: S390 changes 7.85 ns after the rising edge of ckn |
| wait 2, chgtol 3e-14 | tt | 42,365 (8,377) | 189,920 | 4.10 | 189.99, 10.034, 300.29 | passes; CKO 110/100 0.050 ns off |
| wait 2, chgtol 2e-14 | tt | 48,051 (10,077) | 209,437 | 4.10 | 189.97, 9.976, 300.30 | passes, 0.29 ns |
| wait 2, chgtol 2e-14, frame order | tt | 42,410 (8,835) | 185,698 | 4.10 | 189.96, 9.976, 300.29 | passes, 0.29 ns |
| wait 2, chgtol 2e-14, frame order | ss_cold | 48,567 (11,052) | 214,827 | 2.10 | 190.01, 9.857, 300.76 | passes, 0.71 ns |
| wait 2, chgtol 2e-14, frame order | ff_hot | 43,467 (9,940) | 194,061 | 4.10 | 190.04, 10.005, 300.03 | passes, 0.18 ns |
| wait 2, chgtol 2e-14, frame order | ff_hot sample 4 | 37,946 (8,099) | 166,514 | 5.10 | 190.46, 10.35 (trim 30) | passes, 0.20 ns |
| wait 2, frame order (the decks as they stand, `make demo JOBS=3`) | tt | 51,518 (12,514) | 205,071 | 4.10 | 189.98, 9.981, 300.26 | passes, 0.29 ns |
| the same | ss_cold | 58,609 (14,735) | 237,460 | 2.10 | 189.98, 9.886, 300.75 | passes, 0.74 ns |
| the same | ff_hot | 52,609 (12,929) | 208,821 | 4.10 | 190.03, 9.985, 300.03 | passes, 0.18 ns |

The frame order: inputs in turn 240/50, 110/100 and 300/0 ns with the run ended 40 ns into the
frame after the last case its rows judge. ff_hot sample 4 is the kit's sample 4 (seed 4) of
signoff's ff_hot run.sp, run by hand with ngspice and signoff's start-up file and read by
benches/subtract_post.tcl; it ended after its two judged frames at 7.29 us.

The charge floor of 2e-14 passed every case above and the kept case (below), and was then dropped:
in `make duty` (below) the subtract run at ff_hot with CKS at 60% duty failed the check, "ORD
changes at 5815.719 ns, 1592.91 ns after the rising edge of troa". ORD fell from 1.98 to 0.17 V in
one 0.15 ns step while TROA, its clock, rose slowly through 0.27 V, the pattern of design review
N1. The same run.sp with the default chgtol, run by hand, holds (lock 6.10 cycles, CKO 190.07,
10.00 and 300.06 ns, longest clock-to-Q 0.18 ns). The decks keep ngspice's default.

Against the nominal tt run of c46aefa, the short wait takes 20% of the points and iterations and
the frame order one frame of the three nominal runs and about 0.2 us of a sample. The wait of 0
cycles with the holds started at the tap by .ic saved another 9% of the iterations but moved CKO
at 240/50 ns by 0.06 to 0.07 ns, past the 0.05 ns allowed, although the holds met the first trial
as close to the tap as with the two-cycle wait; the two-cycle wait moved no figure by more than
0.04 ns. Each hold against the tap at the end of the first
trial's sample (hold_first_*_mv) with the short wait, against the worst of every sample end of the
same run (hold_error_mv):

| corner | A | B | replica | hold_error_mv of the run |
|---|---|---|---|---|
| tt | -0.34 mV | -0.34 mV | -0.58 mV | 0.62 mV |
| ss_cold | -0.63 mV | -0.63 mV | -0.84 mV | 0.90 mV |
| ff_hot | +0.21 mV | +0.21 mV | -0.02 mV | 0.24 mV |

The first trial's threshold is as settled as any later one at every corner, ff_hot included (design
review S1). The ripple deck keeps the product's controller and its 3.5 us wait at every corner.
With chgtol 2e-14, before it was dropped (`signoff sim signoff/kawtimecal.toml ripple --corner C`,
one run a corner), and with the short wait in a copy of the deck at tt:

| corner | points (rejected) | iterations | CKO shift, CI figure before | clean CKO | check |
|---|---|---|---|---|---|
| tt | 65,449 (13,548) | 283,972 | 0.141 ns, 0.130 | 189.95 ns | passes, 0.29 ns, no LOCK fall |
| ss_cold | 72,468 (16,519) | 316,555 | 1.346 ns, 1.351 | 190.06 ns | passes, 0.73 ns, no LOCK fall |
| ff_hot | 66,797 (15,060) | 292,262 | 0.705 ns, 0.740 | 190.01 ns | passes, 0.18 ns, no LOCK fall |
| tt, short wait, default chgtol | 53,722 (11,305) | 233,873 | 0.168 ns, 0.130 | 189.98 ns | passes, 0.29 ns, no LOCK fall |

The short wait would take about 18% of a ripple run; it is not taken, since the ripple runs are the
CI runs that keep the full wait. The kept case with chgtol 2e-14 (`make kept-case JOBS=2`, which
copies the subtract deck's .options and .tran lines): as it stood it fails the check (S390 7.33 ns
after the rising edge of ckn); with those settings it locks in 4.10 cycles, longest clock-to-Q
0.29 ns.

Three more levers, 2026-12-23:

- The model bench's transistor run (benches/model_macro.sp) takes the subtract deck's short wait,
  and benches/model.tcl gives the model the same wait (its step run keeps the product's). `signoff
  sim signoff/kawtimecal.toml model --corner tt`: the reset released at 1.22 us against 3.72 us,
  cko_diff_ns 0.023, code_diff_lsb 0, replica_discharge_diff_ns -0.062, master_discharge_diff_ns
  0.084, relock_cycles 5.54, the flop check clean. Taken.
- The pin buffers of kt_gate (ARM, LOCK, CODE and TRIM, 15 kit cells) moved into the controller's
  own port buffers, so that the output bridges drive the pins. Two copies of the nominal tt
  subtract run.sp, 2 us each, run side by side by hand: 46,393 against 46,224 iterations, 4,207
  against 3,857 equations, and 81.06 against 81.12 s of matrix load. Quiet cells cost almost
  nothing here; not taken.
- The short wait in the ripple deck at tt and ss_cold, with the product's wait kept at ff_hot, by
  an `.if (vdd > 1.9)` around the d_cosim model line. With the kit's model files in the run,
  ngspice then stops on undefined parameters of the kit (rrdl, crdlm2 and more) at both corners;
  .param lines are not taken inside .if either. Not taken.

### The charge floor lowered against latch flips (2026-12-24)

The project's CI on 29cb6ea gave no figure for two runs, each stopped by the flop check: ripple at
ff_hot ("ORD changes at 6218.512 ns, 499.17 ns after the rising edge of troa") and subtract at tt
sample 16 ("S390 changes at 4248.192 ns, 7.98 ns after the rising edge of ckn"). Both repeat here
(`signoff sim signoff/kawtimecal.toml ripple --corner ff_hot`, `subtract --corner tt --samples
16`). In each, the flop's slave changed state in the step of an eighth taken after a 1 ns step,
as a comparator's output began to move (doc/failures.md). Each failing run.sp was run by hand with
one setting added, and read by its post script:

| setting | run | points accepted (rejected) | iterations | check and figures |
|---|---|---|---|---|
| as in CI | ripple ff_hot | 60,878 (19,248) | 314,810 | fails: ORD 499.17 ns after TROA's edge |
| chgtol 1e-15 | ripple ff_hot | 96,801 (37,875) | 448,507 | passes, 0.18 ns; shift 0.619 ns |
| chgtol 3e-15 | ripple ff_hot | 76,830 (29,224) | 369,320 | passes, 0.18 ns; shift 0.630 ns |
| itl4 100 | ripple ff_hot | 60,957 (19,369) | 316,813 | fails: ORD and TROA switch in one 0.118 ns step |
| as in CI | subtract tt sample 16 | 35,309 (10,978) | 185,684 | fails: S390 7.98 ns after ckn's edge |
| chgtol 1e-15 | subtract tt sample 16 | 56,067 | 258,337 | passes; lock 4.10, CKO 189.99, 9.966 ns |
| chgtol 3e-15 | subtract tt sample 16 | 44,511 | 215,438 | passes; lock 4.10, CKO 189.99, 9.964 ns |
| itl4 100 | subtract tt sample 16 | 34,305 | 177,243 | passes; lock 4.10, CKO 189.98, 9.964 ns |

Taken: chgtol 3e-15 in every whole-macro deck (subtract, ripple, sweep, enable, the model's
transistor and step decks), 16 to 17% more iterations a run. With it, against the figures before:

| run | points accepted (rejected) | iterations, before | lock cycles | CKO 240/50, 110/100, 300/0 ns, before | check, longest clock-to-Q |
|---|---|---|---|---|---|
| subtract tt | 50,908 (17,912) | 246,458, 209,516 | 4.10, as before | 189.99, 9.994, 300.25; 189.99, 9.989, 300.24 | passes, 0.24 ns |
| subtract ss_cold | 64,290 (23,746) | 315,638, 262,812 | 5.10, as before | 190.00, 9.898, 300.69; 189.99, 9.896, 300.68 | passes, 0.42 ns |
| subtract ff_hot | 49,551 (18,377) | 238,808, 206,422 | 3.10, as before | 190.00, 10.004, 300.00; 190.00, 10.003, 300.00 | passes, 0.17 ns |
| subtract ff_hot sample 4 | 43,914 (15,833) | 210,308 | 3.10 | 190.09, 10.037 (trim 30) | passes, 0.17 ns |
| kept case, `make kept-case JOBS=2` (kept_new) | | | 4.10 | | passes, 0.30 ns; kept_old still fails (S390 7.33 ns after ckn's edge) |

Runs: `signoff sim signoff/kawtimecal.toml subtract --corner tt,ss_cold --samples 0` and `--corner
ff_hot --samples 4` on c5a97a5, 2026-12-24; the figures before are the same benches on 29cb6ea
(2026-12-24). The swing at ss_cold stays 0.8668 V. The nominal runs take 16 to 20% more
iterations, so the run cost rises by about a fifth (README, where the time goes).

## make duty (design review Q6)

The subtract bench at every row's corners with CKS at 40% and at 60% duty (cks_duty in
benches/macro_fixture.spice, the high time at half the supply over the 20 ns period), which moves
the falling edge that closes the 390 ns window by 2 ns either way. `make duty JOBS=2`, 2026-12-23,
the decks of the short wait and the frame order with chgtol 2e-14; the ff_hot run at 60% was run
again by hand from its run.sp with the default chgtol, as the decks now stand.

| corner | duty | lock cycles | CKO 240/50, 110/100, 300/0 ns | swing | check, longest clock-to-Q |
|---|---|---|---|---|---|
| tt | 40% | 4.10 | 190.01, 9.969, 300.29 | 0.994 V | passes, 0.30 ns |
| tt | 60% | 4.10 | 190.01, 9.936, 300.30 | 0.994 V | passes, 0.29 ns |
| ss_cold | 40% | 2.10 | 190.02, 9.875, 300.76 | 0.886 V | passes, 0.71 ns |
| ss_cold | 60% | 5.10 | 190.12, 9.836, 300.69 | 0.885 V | passes, 0.73 ns |
| ff_hot | 40% | 4.10 | 190.08, 10.004, 300.10 | 1.118 V | passes, 0.18 ns |
| ff_hot | 60% | | none | | fails: ORD changes 1592.91 ns after the rising edge of troa (chgtol 2e-14) |
| ff_hot | 60%, default chgtol | 6.10 | 190.07, 10.000, 300.06 | 1.117 V | passes, 0.18 ns |

Every figure meets its row at 40% and 60%. The narrower window at 60% (392 to 400 ns) takes more
trials: lock in 5.10 cycles at ss_cold and 6.10 at ff_hot against 2.10 and 4.10 at 50%, inside the
lock row's 8.

On the redrawn registers (3.2 pF holds, the comparators' output buffer) with chgtol 3e-15, `make
duty JOBS=4`, design of 02fcb0a, 2026-12-24, the whole target:

| corner | duty | lock cycles | CKO 240/50, 110/100, 300/0 ns | swing | check, longest clock-to-Q |
|---|---|---|---|---|---|
| tt | 40% | 4.10 | 190.02, 9.977, 300.29 | 0.966 V | passes, 0.24 ns |
| tt | 60% | 5.10 | 189.99, 9.984, 300.24 | 0.965 V | passes, 0.24 ns |
| ss_cold | 40% | 5.10 | 189.99, 9.912, 300.69 | 0.867 V | passes, 0.42 ns |
| ss_cold | 60% | 5.10 | 190.00, 9.896, 300.69 | 0.867 V | passes, 0.42 ns |
| ff_hot | 40% | 3.10 | 190.00, 10.002, 300.00 | 1.072 V | passes, 0.17 ns |
| ff_hot | 60% | 3.10 | 190.01, 9.989, 300.00 | 1.072 V | passes, 0.17 ns |

Every row is met at both duties at every corner; CKO moves by 0.04 ns at most against 50% (CI run of 02fcb0a).

## make bridge-delay (design-review R7)

subtract at ff_hot twice: the product's input bridges (0.05 ns) and a copy of the project with
tests/cases/bridge_delay_1ns.patch (1 ns); benches/bridge_compare.tcl compares the code and trim
words of every replica cycle from the reset release, and lock_cycles.

Run 2026-12-22, commit f294ea1, schematic core:

| bridges | code/trim a cycle from the reset release (17 cycles) | lock_cycles | CKO 240/50 | CKO 110/100 |
|---|---|---|---|---|
| 0.05 ns | 64/32 32/48 48/40 40/36 44/34 44/33 44/32, then 44/32 | 5.1015 | 189.91 ns | 9.76 ns |
| 1 ns | the same, cycle by cycle | 5.1034 | 190.15 ns | 9.95 ns |

same_search = 1: the search reads the same phase bits with either delay. The 0.002-cycle
difference in lock_cycles is the 1 ns bridge delay on the LOCK path itself. CKO moves by 0.24 ns
and 0.19 ns, within both rows; the input bridge also delays the controller's view of TROA and
TROB, which is not part of the design-review test and is not analysed further here.

## make enable (design-review R8)

benches/enable.sp at ss_cold: VDD from 0 to 1.62 V over 1 us; EN and RST_N rise together at 1 us;
inputs 240/50 ns every frame; EN falls 14 us later and rises again 1 us after that, RST_N staying
high. The design review asks for lock within W + 8 = 13 cycles of each EN rise and no frame with
LOCK high and CKO outside 182.4 to 197.6 ns.

Run 2026-12-22, deck at commit 37afd6f, schematic core. The post script of that commit read a rise
of EN at 0 us from the ramp's first picosecond (half of a near-zero supply) and failed; the
figures below are from benches/enable_post.tcl as mended in the next commit (its threshold is half
the supply's final value, with a test of the case), run on that run's waveform.

| figure | value |
|---|---|
| lock_cycles_power_up (from the EN rise at 1 us) | 9.10 |
| lock_cycles_enable (from the second EN rise) | 9.10 |
| locked frames | 9 (4 after the first EN rise, 5 after the second) |
| frames_outside_limits | 0 |
| cko_farthest_ns | 190.68 (the first locked frame; then 190.26 to 189.98) |

Met: 9.1 cycles against 13 after each enable, every locked frame within the row's limits. Both
runs end at code 88 and trim 33.

Run again 2026-12-23 (`make enable`, 06:39 to 07:03 UTC, 24 minutes), commit 4635ff2: the drawn
core extracted (benches/long.toml now names the layout) and a 1 ns step.

| figure | value |
|---|---|
| lock_cycles_power_up (from the EN rise at 1 us) | 7.10 |
| lock_cycles_enable (from the second EN rise) | 7.10 |
| locked frames | 9 (4 after the first EN rise, 5 after the second) |
| frames_outside_limits | 0 |
| cko_farthest_ns | 190.81 (the first locked frame; then 190.18 to 189.81, and 190.06 to 189.95 after the second rise) |

Met: 7.1 cycles against 13 after each enable, every locked frame within the row's limits. Code 96
in both runs, trim 33 after the first EN rise and 32 after the second.

Run again 2026-12-23 (`make enable`, 13:11 to 13:31 UTC, 1221 s on one core), commit 26ed12b: the
7-cycle enable wait (3.5 us; the second run's frames keep their 1 us grid) and gear at the 1 ns
step, read by the flop and comparator check, which passed (longest clock-to-Q 0.74 ns).

| figure | value |
|---|---|
| lock_cycles_power_up (from the EN rise at 1 us) | 9.10 |
| lock_cycles_enable (from the second EN rise) | 9.10 |
| locked frames | 9 (4 after the first EN rise, 5 after the second) |
| frames_outside_limits | 0 |
| cko_farthest_ns | 190.91 (the first locked frame; then 190.22 to 189.87, and 190.05 to 189.96 after the second rise) |

Met: 9.1 cycles against W + 8 = 15 after each enable, the two cycles more than before being the
longer wait; every locked frame within the row's limits. Code 96, trim 33 and then 32.

## make sweep

benches/sweep.sp at tt: thirteen cases after lock, tCKA = 150 + 12.5k ns and tCKB = 150 - 12.5k ns
(k = 0 to 12), so tCKA - tCKB runs from 0 to 300 ns in 25 ns steps with both registers in use;
benches/sweep_post.tcl takes one locked frame a case and fits a line.

Run 2026-12-22, commit 945c10f, schematic core: cko_error_worst_ns = +0.176 (at 300 ns),
gain = 1.0002, offset_ns = -0.057. Every case, from the run's post.log:

| tCKA - tCKB (ns) | CKO (ns) | error (ns) |
|---|---|---|
| 0.00 | 0.000 | -0.000 |
| 25.00 | 24.938 | -0.062 |
| 50.00 | 49.966 | -0.034 |
| 75.00 | 74.991 | -0.009 |
| 100.00 | 99.951 | -0.049 |
| 125.00 | 124.906 | -0.094 |
| 150.00 | 149.995 | -0.005 |
| 175.00 | 175.004 | +0.004 |
| 200.00 | 199.983 | -0.017 |
| 225.00 | 224.869 | -0.131 |
| 250.00 | 249.865 | -0.135 |
| 275.00 | 275.049 | +0.049 |
| 300.00 | 300.176 | +0.176 |

Code pins switched once inside the 0 ns case's frame and four times inside the 175 ns case's
(tracking steps, counted as pin edges); both frames are measured as they are (doc/design_review.rst, L5).

Run again 2026-12-23 (`make sweep`, 07:03 to 07:27 UTC), commit 4635ff2, extracted core, 1 ns
step: cko_error_worst_ns = +0.250 (at 300 ns), gain = 1.0004, offset_ns = -0.082. Every case:

| tCKA - tCKB (ns) | CKO (ns) | error (ns) |
|---|---|---|
| 0.00 | 0.000 | +0.000 |
| 25.00 | 24.914 | -0.086 |
| 50.00 | 49.988 | -0.012 |
| 75.00 | 74.893 | -0.107 |
| 100.00 | 99.971 | -0.029 |
| 125.00 | 125.029 | +0.029 |
| 150.00 | 149.909 | -0.091 |
| 175.00 | 174.938 | -0.062 |
| 200.00 | 199.990 | -0.010 |
| 225.00 | 224.872 | -0.128 |
| 250.00 | 249.968 | -0.032 |
| 275.00 | 275.040 | +0.040 |
| 300.00 | 300.250 | +0.250 |

Code pins switched four times inside the 25 ns case's frame (tracking steps), measured as it is.

Run again 2026-12-23 (`make sweep`, 13:11 to 13:27 UTC, 941 s on one core), commit 26ed12b: the
7-cycle wait and gear at the 1 ns step, the check passed (longest clock-to-Q 0.30 ns):
cko_error_worst_ns = +0.277 (at 300 ns), gain = 1.0003, offset_ns = -0.049; errors at 0 to 275 ns
of +0.000, +0.002, +0.017, -0.011, -0.073, -0.054, -0.031, -0.011, +0.003, -0.082, -0.056 and
+0.032 ns, all at code 72 with no code step. The same deck under the damped trapezoidal rule (xmu
0.4, commit fb4c3e4) failed the check and gave no figure (above).

## make mismatch-64

`make mismatch-64 JOBS=7`, 2026-12-23 from 06:13 to 07:50 UTC, commit 4635ff2 (extracted core, 1 ns
step, the deck ending after four locked frames in every run). The post script changed while it ran
(980fd39 reads a sample_run column that this run's deck does not write), so samples 8 and 13 to 27
failed their post and signoff's table counts them as unmeasured; their waveforms were post-processed
again with the post script of 4635ff2 (the one the deck was written for), and the table below is
from every run's post.log.

| run | lock_cycles | cko_190_ns | cko_10_ns | swing_v | trim_code |
|---|---|---|---|---|---|
| tt | 8.1017 | 189.9623 | 10.0457 | 0.9942 | 32 |
| tt_sample_1 | 4.1016 | 189.7317 | 9.7386 | 1.0001 | 40 |
| tt_sample_2 | 4.1016 | 190.2467 | 10.3432 | 0.9921 | 35 |
| tt_sample_3 | 4.1016 | 189.9108 | 9.8992 | 0.9912 | 38 |
| tt_sample_4 | 5.1017 | 190.4124 | 10.4486 | 0.9899 | 30 |
| tt_sample_5 | 5.1016 | 189.8263 | 9.9513 | 0.9903 | 34 |
| tt_sample_6 | 4.1016 | 189.9261 | 9.8830 | 0.9965 | 38 |
| tt_sample_7 | 4.1017 | 190.0781 | 10.1408 | 0.9965 | 42 |
| tt_sample_8 | 5.1017 | 189.9405 | 9.9547 | 0.9993 | 31 |
| tt_sample_9 | 5.1015 | 190.2271 | 10.1599 | 0.9975 | 38 |
| tt_sample_10 | 5.1018 | 190.0970 | 10.1414 | 0.9924 | 24 |
| tt_sample_11 | 3.1016 | 189.8690 | 9.9581 | 0.9959 | 33 |
| tt_sample_12 | 4.1018 | 189.8524 | 9.8602 | 0.9974 | 32 |
| tt_sample_13 | 4.1016 | 190.4160 | 10.5023 | 0.9968 | 31 |
| tt_sample_14 | 4.1017 | 189.8097 | 9.8473 | 0.9937 | 30 |
| tt_sample_15 | 5.1017 | 190.1413 | 10.1359 | 0.9987 | 30 |
| tt_sample_16 | 4.1017 | 190.1293 | 10.2767 | 0.9969 | 30 |
| tt_sample_17 | 5.1018 | 190.0806 | 10.1014 | 0.9918 | 29 |
| tt_sample_18 | 5.1017 | 189.9717 | 9.9895 | 1.0000 | 32 |
| tt_sample_19 | 4.1016 | 190.2464 | 10.2142 | 0.9947 | 30 |
| tt_sample_20 | 4.1017 | 190.0334 | 9.9672 | 0.9997 | 20 |
| tt_sample_21 | 4.1017 | 189.9552 | 9.9664 | 1.0008 | 34 |
| tt_sample_22 | 5.1015 | 190.1179 | 10.1023 | 0.9905 | 38 |
| tt_sample_23 | 4.1018 | 190.1778 | 10.1258 | 1.0017 | 38 |
| tt_sample_24 | 3.1018 | 189.8684 | 9.8643 | 0.9985 | 28 |
| tt_sample_25 | 4.1017 | 190.1647 | 10.1625 | 1.0003 | 30 |
| tt_sample_26 | 5.1016 | 190.1957 | 10.1602 | 1.0015 | 40 |
| tt_sample_27 | 4.1018 | 190.0201 | 9.9988 | 0.9963 | 42 |
| tt_sample_28 | 4.1017 | 190.1904 | 10.2612 | 0.9895 | 31 |
| tt_sample_29 | 4.1018 | 189.8703 | 9.9123 | 0.9944 | 34 |
| tt_sample_30 | 5.1017 | 190.1798 | 10.1959 | 0.9911 | 31 |
| tt_sample_31 | 3.1017 | 190.1867 | 10.0639 | 0.9972 | 22 |
| tt_sample_32 | 5.1018 | 190.0915 | 10.1129 | 0.9940 | 44 |
| tt_sample_33 | 5.1016 | 190.1868 | 10.1365 | 0.9925 | 28 |
| tt_sample_34 | 4.1016 | 189.9772 | 9.9636 | 0.9977 | 36 |
| tt_sample_35 | 4.1017 | 189.9862 | 10.0651 | 0.9962 | 36 |
| tt_sample_36 | 4.1016 | 190.1859 | 10.1295 | 0.9916 | 36 |
| tt_sample_37 | 4.1016 | 190.1530 | 10.1340 | 0.9947 | 24 |
| tt_sample_38 | 5.1017 | 189.7484 | 9.7343 | 0.9984 | 24 |
| tt_sample_39 | 5.1017 | 189.9117 | 9.9794 | 0.9987 | 29 |
| tt_sample_40 | 4.1018 | 190.1333 | 10.1685 | 0.9988 | 26 |
| tt_sample_41 | 5.1017 | 190.1084 | 10.1449 | 0.9934 | 26 |
| tt_sample_42 | 4.1017 | 190.1958 | 10.2825 | 0.9926 | 30 |
| tt_sample_43 | 5.1016 | 190.1150 | 10.0316 | 0.9984 | 35 |
| tt_sample_44 | 4.1017 | 189.9486 | 9.9689 | 0.9998 | 30 |
| tt_sample_45 | 4.1017 | 189.9153 | 9.9487 | 0.9949 | 32 |
| tt_sample_46 | 4.1016 | 190.3234 | 10.3437 | 0.9958 | 32 |
| tt_sample_47 | 3.1018 | 190.1019 | 10.1378 | 0.9975 | 34 |
| tt_sample_48 | 4.1017 | 190.1866 | 10.1304 | 0.9929 | 24 |
| tt_sample_49 | 5.1018 | 190.2185 | 10.1597 | 0.9941 | 30 |
| tt_sample_50 | 5.1017 | 190.1714 | 10.1584 | 1.0007 | 32 |
| tt_sample_51 | 4.1017 | 190.1464 | 10.1723 | 0.9946 | 24 |
| tt_sample_52 | 4.1017 | 190.0763 | 10.1540 | 0.9949 | 26 |
| tt_sample_53 | 4.1018 | 190.3588 | 10.3354 | 0.9959 | 24 |
| tt_sample_54 | 4.1017 | 190.2779 | 10.3299 | 0.9973 | 31 |
| tt_sample_55 | 4.1017 | 189.8440 | 9.9147 | 0.9979 | 44 |
| tt_sample_56 | 5.1018 | 190.2129 | 10.1880 | 0.9960 | 31 |
| tt_sample_57 | 4.1018 | 190.1412 | 10.1636 | 1.0001 | 40 |
| tt_sample_58 | 5.1017 | 190.0360 | 10.0277 | 1.0019 | 20 |
| tt_sample_59 | 5.1015 | 190.0095 | 10.0016 | 0.9994 | 36 |
| tt_sample_60 | 4.1016 | 190.0490 | 10.0959 | 0.9979 | 30 |
| tt_sample_61 | 5.1017 | 189.9705 | 9.9159 | 0.9965 | 26 |
| tt_sample_62 | 4.1015 | 189.8103 | 9.7338 | 0.9949 | 28 |
| tt_sample_63 | 5.1016 | 189.8514 | 9.9421 | 0.9922 | 35 |
| tt_sample_64 | 4.1017 | 190.0163 | 9.9974 | 0.9915 | 32 |

All 64 samples meet both mismatch rows: CKO at 240/50 ns 189.73 to 190.42 ns (sigma 0.16 ns) and at
110/100 ns 9.73 to 10.50 ns (sigma 0.16 ns); the samples lock within 5.1 cycles. The trim codes
spread from 20 to 44, mean 31.7, sigma 5.62 steps: the 31 steps above mid-scale are 5.5 sigma
(doc/attempts/trim_range.md). The nominal tt run locked at 8.10 cycles, over the lock row's 8: its
search read late at code 71 on the seventh trial (72 had read early) and LOCK came from an eighth (doc/failures.md, listed in
signoff/pending as lock_search_worst); the same deck locks in 4.10 cycles at tt in other runs.

### The first make mismatch-64

64 fixed-seed samples of subtract at tt (`make mismatch-64 JOBS=3`), started 2026-12-22 at
commit 6d47122 on the schematic core (before the drawn core, the comparators' 16 uA tail, the
replica's extracted wiring and the DAC's dump twin); signoff sim makes the netlists once at the
start, so every sample ran that design. All 64 samples give a figure.

| figure | nominal | 64 samples: least to greatest | sigma | limit |
|---|---|---|---|---|
| cko_190_ns | 189.94 | 189.73 to 190.43 | 0.144 | 182.4 to 197.6 |
| cko_10_ns | 9.969 | 9.640 to 10.568 | 0.146 | 8 to 12 |
| cko_300_ns | 300.10 | 299.90 to 300.63 | 0.138 | 288 to 312 (not a mismatch row) |
| lock_cycles | 1.10 | 1.10 to 6.10 | 1.96 | 8 |
| trim_code | 32 | 18 to 63 | 7.77 | 0 to 63 |
| cko_zero_ns (0/0 input) | 0 | 0 to 0.436 | 0.055 | not judged |

Every sample meets both mismatch rows, the closest cko_10_ns at 10.568 ns (1.43 ns inside the
limit). One sample (16) ended its trim search at 63, the top of the range: its CKO figures,
190.34 and 10.28 ns, carry the rest of its A/B offset. The trim codes spread with a sigma of 7.77
steps about 32, so the 31 steps above mid-scale are 4.0 sigma: the trim range misses the design
review's 5 sigma (doc/attempts/trim_range.md).

## make mismatch-corners (stopped)

Started 2026-12-22 at commit 945c10f with `JOBS=2`, on the schematic core, and stopped after the
nominal ss_cold and ff_hot runs and 8 of the 16 samples at ss_cold, to free the cores for the drawn
core's runs; it has not run on the drawn core (signoff/pending, long_runs). What it gave, from each
run's post.log:

| run | lock_cycles | cko_190_ns | cko_10_ns | cko_300_ns | swing_v | trim_code |
|---|---|---|---|---|---|---|
| ss_cold | 4.1021 | 189.9759 | 9.6945 | 300.2492 | 0.8963 | 33 |
| ff_hot | 5.1015 | 189.9097 | 9.7566 | 299.9792 | 1.1185 | 32 |
| ss_cold_sample_1 | 4.1021 | 190.1588 | 9.7633 | 300.3146 | 0.8998 | 29 |
| ss_cold_sample_2 | 5.1021 | 189.9260 | 9.5371 | 300.0361 | 0.8985 | 45 |
| ss_cold_sample_3 | 4.1022 | 190.1688 | 9.8822 | 300.4350 | 0.9012 | 14 |
| ss_cold_sample_4 | 5.1023 | 189.8006 | 9.5664 | 300.2236 | 0.8931 | 48 |
| ss_cold_sample_5 | 3.1021 | 190.5179 | 10.0844 | 300.5787 | 0.8906 | 31 |
| ss_cold_sample_6 | 3.1021 | 190.2721 | 10.0828 | 300.3607 | 0.8996 | 36 |
| ss_cold_sample_7 | 5.1023 | 190.1533 | 9.8364 | 300.3798 | 0.9013 | 29 |
| ss_cold_sample_8 | 4.1023 | 190.1859 | 9.9663 | 300.4900 | 0.9056 | 45 |

Every run meets the CKO rows. Three of the eight ss_cold samples swing past 0.9 V (0.9012, 0.9013
and 0.9056 V): the swing row holds the nominal ss_cold run only, but the margin it leaves under
mismatch was thin on that design; the comparators' tail has since gone from 8 to 12 uA for it.

### The ss_cold half on the 3.2 pF holds

`signoff sim signoff/kawtimecal.toml subtract --corner ss_cold --samples 16 -j 3 --out
build/signoff/mismatch-ss_cold` (the ss_cold half of `make mismatch-corners`), 2026-12-23 from
21:31 to 22:58 UTC, commit 1d4bd07 (3.2 pF holds and W = 8 sample switches in all three
registers, comparator tail at 14 uA, the redrawn core extracted). Every run passed the benches'
flop and comparator check. The comparators had no output buffer yet (edca974 adds one, two
inverter delays on every trip, in both registers alike); the next section runs the samples
again with it. From each run's post.log:

| run | lock_cycles | cko_190_ns | cko_10_ns | cko_300_ns | swing_v | trim_code | hold_settle_mv |
|---|---|---|---|---|---|---|---|
| ss_cold | 5.1021 | 189.9868 | 9.8704 | 300.6731 | 0.8684 | 32 | 0.0274 |
| ss_cold_sample_1 | 4.1021 | 189.8350 | 9.7275 | 300.3042 | 0.8721 | 21 | 0.0284 |
| ss_cold_sample_2 | 4.1020 | 189.9143 | 9.8343 | 300.5194 | 0.8679 | 40 | 0.0273 |
| ss_cold_sample_3 | 4.1022 | 190.1388 | 10.0482 | 300.8642 | 0.8661 | 42 | 0.0305 |
| ss_cold_sample_4 | 5.1021 | 189.8297 | 9.7699 | 300.4794 | 0.8598 | 38 | 0.0277 |
| ss_cold_sample_5 | 5.1020 | 190.0522 | 9.9739 | 300.6740 | 0.8687 | 37 | 0.0301 |
| ss_cold_sample_6 | 5.1021 | 189.7409 | 9.6493 | 300.4091 | 0.8671 | 28 | 0.0319 |
| ss_cold_sample_7 | 5.1021 | 189.7916 | 9.7000 | 300.4399 | 0.8710 | 36 | 0.0311 |
| ss_cold_sample_8 | 2.1022 | 189.9792 | 9.9162 | 300.6666 | 0.8732 | 37 | 0.0264 |
| ss_cold_sample_9 | 5.1022 | 190.0810 | 9.9829 | 300.7310 | 0.8660 | 36 | 0.0245 |
| ss_cold_sample_10 | 4.1022 | 189.7862 | 9.6577 | 300.3693 | 0.8667 | 34 | 0.0288 |
| ss_cold_sample_11 | 5.1022 | 189.3905 | 9.3766 | 300.1637 | 0.8684 | 37 | 0.0247 |
| ss_cold_sample_12 | 5.1021 | 189.8868 | 9.8320 | 300.4876 | 0.8693 | 32 | 0.0250 |
| ss_cold_sample_13 | 5.1022 | 190.0101 | 9.9737 | 300.8902 | 0.8702 | 28 | 0.0289 |
| ss_cold_sample_14 | 4.1021 | 189.8036 | 9.7278 | 300.3826 | 0.8668 | 40 | 0.0254 |
| ss_cold_sample_15 | 2.1022 | 189.8892 | 9.7986 | 300.6127 | 0.8710 | 33 | 0.0257 |
| ss_cold_sample_16 | 5.1022 | 189.7812 | 9.7529 | 300.5665 | 0.8679 | 23 | 0.0288 |

All 16 samples meet both mismatch rows: CKO at 240/50 ns 189.39 to 190.14 ns and at 110/100 ns
9.38 to 10.05 ns. The swing is 0.860 to 0.873 V in the samples and 0.868 V nominal, against
0.878 to 0.894 V and 0.886 V on the 1 pF holds (the run at 4635ff2 below). The trim codes spread
from 21 to 42 with a sigma of 6.1 steps (6.2 before). The ff_hot half was not run on this design.

### The ss_cold half on the final registers

`signoff sim signoff/kawtimecal.toml subtract --corner ss_cold --samples 16 -j 6 --out
build/signoff/mismatch-ss_cold` (the ss_cold half of `make mismatch-corners`), 2026-12-24 from
09:28 to 10:09 UTC, commit 7bef3f8 (3.2 pF holds, the comparators' output buffer, chgtol 3e-15,
the redrawn core extracted), restricted to six cores. All 17 runs passed the benches' flop and
comparator check (longest clock-to-Q 0.39 to 0.48 ns). From each run's post.log:

| run | lock_cycles | cko_190_ns | cko_10_ns | cko_300_ns | swing_v | trim_code | hold_settle_mv |
|---|---|---|---|---|---|---|---|
| ss_cold | 5.1022 | 189.9999 | 9.8984 | 300.6933 | 0.8668 | 32 | 0.0273 |
| ss_cold_sample_1 | 5.1021 | 190.1520 | 10.0158 | 300.8076 | 0.8713 | 28 | 0.0281 |
| ss_cold_sample_2 | 4.1023 | 190.0234 | 9.9121 | 300.6910 | 0.8667 | 44 | 0.0282 |
| ss_cold_sample_3 | 4.1022 | 189.9851 | 9.8984 | 300.7419 | 0.8682 | 50 | 0.0304 |
| ss_cold_sample_4 | 4.1021 | 190.0276 | 9.9820 | 300.7801 | 0.8606 | 34 | 0.0328 |
| ss_cold_sample_5 | 4.1022 | 189.9351 | 9.9766 | 300.9064 | 0.8651 | 31 | 0.0307 |
| ss_cold_sample_6 | 4.1021 | 190.1534 | 10.0875 | 300.9114 | 0.8663 | 24 | 0.0295 |
| ss_cold_sample_7 | 5.1023 | 190.0010 | 9.9261 | 300.6234 | 0.8702 | 33 | 0.0316 |
| ss_cold_sample_8 | 5.1020 | 189.9714 | 9.8714 | 300.5451 | 0.8683 | 33 | 0.0267 |
| ss_cold_sample_9 | 4.1022 | 189.9659 | 9.9681 | 300.7326 | 0.8670 | 32 | 0.0246 |
| ss_cold_sample_10 | 4.1023 | 189.9668 | 9.8124 | 300.6699 | 0.8682 | 28 | 0.0246 |
| ss_cold_sample_11 | 5.1022 | 189.8508 | 9.8539 | 300.6489 | 0.8674 | 37 | 0.0246 |
| ss_cold_sample_12 | 5.1021 | 189.9102 | 9.8180 | 300.5681 | 0.8717 | 26 | 0.0262 |
| ss_cold_sample_13 | 4.1021 | 189.9668 | 9.8642 | 300.6882 | 0.8680 | 27 | 0.0263 |
| ss_cold_sample_14 | 5.1022 | 189.9531 | 9.8586 | 300.5741 | 0.8662 | 37 | 0.0261 |
| ss_cold_sample_15 | 2.1021 | 190.0648 | 9.9970 | 300.7929 | 0.8719 | 30 | 0.0253 |
| ss_cold_sample_16 | 5.1021 | 189.9964 | 9.9913 | 300.7536 | 0.8696 | 32 | 0.0243 |

Every sample meets both mismatch rows: CKO at 240/50 ns 189.85 to 190.15 ns and at 110/100 ns
9.81 to 10.09 ns. The swing is 0.861 to 0.872 V in the samples and 0.867 V nominal, against the
0.88 V asked in every sample and 0.87 V nominally (design review S2). hold_settle_mv is 0.024 to
0.033 mV. The trim codes spread from 24 to 50, mean 32.9, sigma 6.70 steps (sample standard
deviation over the 16): 31 steps above mid-scale are 4.6 sigma, 4.5 from the samples' mean, against
6.08 steps over the 16 samples of 1d4bd07 on the same registers without the buffer. The spread of a
16-sample sigma is about 18%, so the two runs agree; the core bench's 64 samples below give 5.2
sigma of the untrimmed spread.

### The core bench at ss_cold, 64 samples (design review L3, S5)

`signoff sim signoff/kt_core.toml core --corner ss_cold --samples 64 -j 2 --out
build/signoff/mismatch-core-ss`, 2026-12-24 from 08:12 to 08:31 UTC, commit 7bef3f8 (3.2 pF
registers, the core extracted, the comparators with their output buffer from their schematic). All 65 runs finished. From the run's summary lines:

| figure | nominal | 64 samples | sigma |
|---|---|---|---|
| T_FS,B - T_FS,A before trim (tfs_diff_ns) | 0.0003 ns | -2.33 to +2.69 ns | 1.20 ns |
| trim range above mid-scale (trim_above_mid_ns) | 6.25 ns | 6.13 to 6.50 ns | 0.08 ns |
| trim range below mid-scale (trim_below_mid_ns) | 6.99 ns | 6.75 to 7.09 ns | 0.10 ns |
| trim step (trim_step_pct of T_FS) | 0.0551% | 0.0541 to 0.0558% | |
| comparator delay after the crossing (cmp_delay_ns) | 16.25 ns | 14.42 to 18.51 ns | 0.96 ns |
| core swing (swing_v) | 0.856 V | 0.852 to 0.862 V | 2.3 mV |

The range above mid-scale is 5.2 sigma of the untrimmed spread (5.1 at the smallest range of the
samples), against 5.5 at tt by the same bench; every sample's comparator stays within the 25 ns of
M5.

### make mismatch-corners on the drawn core, 1 ns step

`make mismatch-corners JOBS=7`, 2026-12-23 from 05:27 to 06:13 UTC, commit 4635ff2 (the design of
d2867fe, extracted core, the whole-macro benches stepping at most 1 ns): all 34 runs finished. From
each run's post.log:

| run | lock_cycles | cko_190_ns | cko_10_ns | cko_300_ns | swing_v | trim_code |
|---|---|---|---|---|---|---|
| ss_cold | 2.1022 | 189.9690 | 9.9043 | 300.7662 | 0.8862 | 32 |
| ss_cold_sample_1 | 2.1021 | 189.5984 | 9.5152 | 300.3904 | 0.8944 | 43 |
| ss_cold_sample_2 | 5.1022 | 189.9999 | 9.8312 | 300.6357 | 0.8826 | 38 |
| ss_cold_sample_3 | 5.1021 | 189.8247 | 9.9161 | 300.8941 | 0.8826 | 38 |
| ss_cold_sample_4 | 4.1022 | 189.9873 | 9.7841 | 300.5951 | 0.8782 | 33 |
| ss_cold_sample_5 | 4.1021 | 189.5249 | 9.3642 | 300.3813 | 0.8802 | 36 |
| ss_cold_sample_6 | 5.1021 | 189.6486 | 9.6725 | 300.6566 | 0.8870 | 40 |
| ss_cold_sample_7 | 2.1022 | 189.7910 | 9.6624 | 300.6218 | 0.8899 | 46 |
| ss_cold_sample_8 | 5.1022 | 189.8108 | 9.7729 | 300.5977 | 0.8906 | 31 |
| ss_cold_sample_9 | 4.1019 | 190.0016 | 9.9153 | 300.7422 | 0.8857 | 38 |
| ss_cold_sample_10 | 4.1023 | 190.0231 | 9.8726 | 300.5022 | 0.8825 | 20 |
| ss_cold_sample_11 | 5.1021 | 189.8312 | 9.7441 | 300.5533 | 0.8849 | 36 |
| ss_cold_sample_12 | 5.1023 | 189.7226 | 9.5438 | 300.3120 | 0.8867 | 34 |
| ss_cold_sample_13 | 5.1021 | 190.2988 | 10.1779 | 301.0129 | 0.8881 | 31 |
| ss_cold_sample_14 | 5.1021 | 189.8321 | 9.6765 | 300.4534 | 0.8826 | 30 |
| ss_cold_sample_15 | 2.1023 | 190.1662 | 9.8239 | 300.6670 | 0.8899 | 30 |
| ss_cold_sample_16 | 5.1022 | 190.0513 | 9.9082 | 300.7043 | 0.8857 | 30 |
| ff_hot | 4.1015 | 190.0050 | 10.0034 | 300.0171 | 1.1176 | 32 |
| ff_hot_sample_1 | 4.1015 | 190.0265 | 10.0398 | 300.1283 | 1.1214 | 38 |
| ff_hot_sample_2 | 4.1015 | 190.0832 | 10.0332 | 300.1545 | 1.1162 | 34 |
| ff_hot_sample_3 | 5.1015 | 189.9867 | 10.0791 | 300.0788 | 1.1133 | 37 |
| ff_hot_sample_4 | 5.1016 | 190.3906 | 10.3406 | 300.3152 | 1.1150 | 30 |
| ff_hot_sample_5 | 5.1015 | 190.0260 | 10.0212 | 300.0951 | 1.1147 | 32 |
| ff_hot_sample_6 | 5.1015 | 190.1519 | 10.2041 | 300.2173 | 1.1194 | 36 |
| ff_hot_sample_7 | 4.1015 | 190.1260 | 10.0976 | 300.2518 | 1.1183 | 40 |
| ff_hot_sample_8 | 4.1015 | 190.3783 | 10.2736 | 300.2610 | 1.1226 | 30 |
| ff_hot_sample_9 | 3.1014 | 190.0820 | 10.1230 | 300.1780 | 1.1222 | 38 |
| ff_hot_sample_10 | 5.1016 | 190.0622 | 10.0983 | 300.1597 | 1.1162 | 26 |
| ff_hot_sample_11 | 5.1015 | 189.9938 | 9.9380 | 300.0833 | 1.1211 | 31 |
| ff_hot_sample_12 | 5.1015 | 190.0051 | 10.0914 | 300.1009 | 1.1204 | 32 |
| ff_hot_sample_13 | 5.1014 | 190.5227 | 10.6133 | 300.6694 | 1.1192 | 31 |
| ff_hot_sample_14 | 4.1015 | 190.0074 | 9.9406 | 300.0051 | 1.1191 | 29 |
| ff_hot_sample_15 | 4.1016 | 190.1189 | 10.1686 | 300.1276 | 1.1204 | 32 |
| ff_hot_sample_16 | 5.1015 | 190.0324 | 10.0915 | 300.0904 | 1.1208 | 30 |

All 32 samples meet both mismatch rows: CKO at 240/50 ns 189.52 to 190.52 ns and at 110/100 ns
9.36 to 10.61 ns (limits 182.4 to 197.6 and 8 to 12 ns); the nominal runs lock within 4.1 cycles
and the samples within 5.1. Swing at ss_cold is 0.878 to 0.894 V in the samples (0.886 V nominal;
the row holds the nominal ss_cold run). ff_hot sample 4, which gave 7.63 ns at the former 2 ns step
(below), gives 10.34 ns here, as its deck run by hand at 1 ns did (doc/failures.md). The trim codes
of the 16 samples spread with a sigma of 6.2 steps at ss_cold (20 to 46, mean 34.6) and 3.9 steps
at ff_hot (26 to 40, mean 32.9), against 31 steps above mid-scale (doc/attempts/trim_range.md).

### make mismatch-corners on the drawn core (partial)

Run again with `JOBS=8` from 2026-12-23 03:05 at commit d6cd080 (the design of d2867fe, extracted
core); recorded while still running, with 28 of its 34 runs finished (the nominal ss_cold and
ff_hot runs and the samples below). The rest is not recorded here, and long_runs stays in
signoff/pending.

| run | lock_cycles | cko_190_ns | cko_10_ns | cko_300_ns | swing_v | trim_code |
|---|---|---|---|---|---|---|
| ff_hot | 4.1015 | 190.0141 | 9.9975 | 300.0265 | 1.1176 | 32 |
| ff_hot_sample_1 | 4.1015 | 190.0627 | 10.0492 | 300.1173 | 1.1214 | 38 |
| ff_hot_sample_2 | 4.1015 | 189.6263 | 9.6289 | 299.6944 | 1.1161 | 36 |
| ff_hot_sample_3 | 5.1015 | 189.9804 | 10.0923 | 300.0696 | 1.1130 | 37 |
| ff_hot_sample_4 | 5.1015 | 191.2730 | 7.6267 | 300.1811 | 1.1149 | 32 |
| ff_hot_sample_5 | 5.1015 | 189.5669 | 9.7333 | 297.9098 | 1.1146 | 34 |
| ff_hot_sample_6 | 5.1015 | 190.1511 | 10.1163 | 300.1520 | 1.1193 | 36 |
| ff_hot_sample_7 | 4.1015 | 190.1202 | 10.2888 | 298.6058 | 1.1182 | 40 |
| ff_hot_sample_8 | 4.1015 | 190.3021 | 10.8542 | 300.7932 | 1.1226 | 30 |
| ff_hot_sample_9 | 3.1014 | 190.2487 | 10.1270 | 300.1605 | 1.1221 | 38 |
| ff_hot_sample_10 | 5.1016 | 192.3389 | 10.0934 | 300.1205 | 1.1161 | 26 |
| ss_cold | 2.1022 | 189.9907 | 9.8503 | 300.7365 | 0.8861 | 32 |
| ss_cold_sample_1 | 2.1022 | 189.5719 | 9.3692 | 300.3398 | 0.8944 | 43 |
| ss_cold_sample_2 | 5.1022 | 189.9943 | 9.8690 | 300.6253 | 0.8825 | 38 |
| ss_cold_sample_3 | 5.1022 | 189.8954 | 9.9284 | 300.8362 | 0.8826 | 38 |
| ss_cold_sample_4 | 4.1022 | 190.0051 | 9.8036 | 300.5638 | 0.8783 | 33 |
| ss_cold_sample_5 | 4.1021 | 189.4409 | 9.2965 | 300.2860 | 0.8802 | 36 |
| ss_cold_sample_6 | 5.1021 | 189.6497 | 9.6650 | 300.6011 | 0.8868 | 40 |
| ss_cold_sample_7 | 2.1022 | 189.8047 | 9.6604 | 300.6037 | 0.8898 | 46 |
| ss_cold_sample_8 | 5.1022 | 189.8103 | 9.6650 | 300.5898 | 0.8906 | 31 |
| ss_cold_sample_9 | 4.1020 | 189.6681 | 9.6776 | 300.4858 | 0.8856 | 39 |
| ss_cold_sample_10 | 4.1023 | 189.9894 | 9.8664 | 300.5595 | 0.8825 | 20 |
| ss_cold_sample_11 | 5.1021 | 189.8470 | 9.7391 | 300.5315 | 0.8849 | 36 |
| ss_cold_sample_12 | 5.1022 | 189.7230 | 9.5516 | 300.3335 | 0.8867 | 34 |
| ss_cold_sample_13 | 5.1021 | 190.2666 | 10.1378 | 300.9918 | 0.8880 | 31 |
| ss_cold_sample_14 | 5.1021 | 189.8137 | 9.6831 | 300.4340 | 0.8826 | 30 |
| ss_cold_sample_15 | 2.1023 | 190.0486 | 10.1180 | 300.6927 | 0.8898 | 30 |
| ss_cold_sample_16 | 5.1022 | 190.0578 | 9.9173 | 300.6823 | 0.8857 | 30 |

All 16 samples at ss_cold met both CKO rows and swing 0.878 to 0.891 V. At ff_hot, sample 4 gave
cko_10_ns = 7.63 ns, outside the row's 8 to 12 ns. The cause was numerical: at a 2 ns step a
comparator's last regeneration could land a step early or late, which moved CKO by up to 2.4 ns in
some ff_hot samples (sample 10: 192.34 ns at 240/50) and disturbed the trim search
(doc/failures.md). The benches now step at most 1 ns, and the run above replaces this one.

## make model-step (design-review P5)

The model and the whole macro on transistors (extracted core, the subtract deck's settings: KLU,
gear at a step of 1 ns at most, the flop and comparator check) through VDD from 1.8 to 1.62 V in
1 us from 10 us, after lock, at tt. Every pin (EN, RST_N, CKS, CKA, CKB) is driven from the stepped
supply through its 1 kohm. The model's parameters come from the model bench's block runs in the
same command. Each calibration cycle's code and replica discharge time (TROR after CKI) are
compared, matched by the cycle's start, and the relock figure is taken in both views: the model's
from its decision lines, the transistors' from S400, S390 and LOCK 405 ns after each CKI rise
(model::decisions).

Run 2026-12-23, commit 11ef405 (`make model-step`), 22.7 minutes of ngspice for the 25 us
transistor run with another simulation beside it: 156,037 time points (39,041 rejected), 627,420
iterations.

| cycle from | model code | transistor code | model discharge | transistor discharge |
|---|---|---|---|---|
| 9.35 us | 72 | 72 | 396.92 ns | 396.99 ns |
| 9.85 us (ramp from 10 us) | 72 | 72 | 397.38 ns | 398.41 ns |
| 10.35 us | 72 | 72 | 390.02 ns | 390.09 ns |
| 10.85 us (ramp ends at 11 us) | 72 | 72 | 387.81 ns | 383.58 ns |
| 11.35 us | 71 | 71 | 398.23 ns | 395.74 ns |
| 11.85 us | 71 | 71 | 400.54 ns | 398.53 ns |
| 12.35 us | 72 | 71 | 398.75 ns | 399.81 ns |
| 12.85 us | 72 | 72 | 398.83 ns | 398.26 ns |
| 13.35 us on | 72 | 72 | 398.84 to 398.85 ns | 397.86 to 398.42 ns |

| figure | model | transistors |
|---|---|---|
| relock after the step's start | 5.54 cycles | 6.54 cycles |
| largest discharge difference in a cycle | 4.24 ns (step_trip_diff_max_ns) | |
| largest code difference | 1 LSB | |

Both loops leave the window once early at the ramp's end, step to 71 and leave it once late on the
way back, and both are back within 7 cycles, far inside the relock row's 24. The first run of this
target (commit 7c6e3b6) read 8.4 ns of difference at the ramp's end and no relock in the model.
Driving the pins from the stepped supply moved the transistors by under 0.1 ns; the cause was
VTS's lag behind VDD/2 (13 mV at the ramp's end), which the model now carries (tau_VTS, doc/model.md,
doc/failures.md). The 4.2 ns left at the ramp's end and the model's 0.5 to 1 ns longer discharge
at 1.62 V after the step are not explained yet: the model takes the holds' droop and the fall
before the trip at the corner's supply only.

On the redrawn registers with the model of 02fcb0a (`make model-step`, design of 02fcb0a with
chgtol 3e-15, 2026-12-24; 1,777 s of ngspice with another simulation beside it, 150,907 time
points accepted and 53,722 rejected, 735,323 iterations):

| cycle from | model code | transistor code | model discharge | transistor discharge |
|---|---|---|---|---|
| 8.35 to 9.35 us | 68 | 71 | 398.03 to 398.27 ns | 391.31 to 391.58 ns |
| 9.85 us (ramp from 10 us) | 68 | 71 | 398.75 ns | 392.29 ns |
| 10.35 us | 68 | 71 | 389.33 ns | 382.02 ns |
| 10.85 us (ramp ends at 11 us) | 67 | 70 | 388.34 ns | 372.35 ns |
| 11.35 us | 66 | 69 | 400.00 ns | 388.32 ns |
| 11.85 us | 67 | 68 | 401.00 ns | 391.93 ns |
| 12.35 us on | 68 | 68 | 398.95 to 399.32 ns | 396.20 to 397.32 ns |

| figure | model | transistors |
|---|---|---|
| relock after the step's start | 5.54 cycles | 4.54 cycles |
| largest discharge difference in a cycle | 16.00 ns (step_trip_diff_max_ns) | |
| largest code difference | 3 LSB | |

Here the model locked at 68 before the step and the transistors at 71: this deck keeps the
product's 7-cycle wait, and the model's code-72 trial, which the model bench reads about 20 ps
inside the window (doc/attempts/model_code.md), fell early, so the cycles compare discharges 3 to
4 LSB apart until both settle at 68 after the step. Both relock within 6 cycles, far inside the
relock row's 24.

## make model-ramps

The model alone (no transistor run) through VDD from 1.62 to 1.98 V over 2 ms at 27 C, and
through -40 to 125 C over 2 ms at 1.8 V, with 240/50 ns inputs in every frame; parameters from the
block runs at tt, so away from 27 C only the bias's slopes carry the temperature
(doc/model.md, "Not modelled"). Plots: doc/plots/model_ramp_supply.png,
doc/plots/model_ramp_temperature.png (each names its commit and date).

Run 2026-12-23, commit 5ca20a4, about 2 minutes of one core (block runs 1 minute, each 2 ms
ramp about 20 s of Icarus):

| ramp | code while locked | replica discharge | CKO at 240/50 ns | LOCK falls |
|---|---|---|---|---|
| 1.62 to 1.98 V | 72 throughout | 397.9 ns falling to 394.6 ns | 190.006 ns | none |
| -40 to 125 C | 68, then one step up every 11 C from 0 C to 80 | 392 to 400 ns, tracked in 1-LSB steps | 190.006 ns | none |

The model's CKO stays at 190.006 ns because its nominal A and B are equal and their trim is taken
once at 32; the ramps show the loop tracking, not a mismatch drift, which the model does not carry.
