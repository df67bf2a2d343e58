# CI run cost

`.ci/run` on a clean clone must finish within 180 core-minutes and 30 minutes on 8 cores, so that
a 2-core CI machine stays inside its 120 minutes, with every row, corner, sample and fault kept and
every whole-macro run checking its flops and comparators. ci_budget in signoff/pending holds it.

## Where it stands

| run | figure |
|---|---|
| `.ci/run`, clean clone of 7bef3f8, 2026-12-24, restricted to two cores (`taskset -c 0,1`) | 171.7 minutes, 320.6 core-minutes; subtract and ripple 201 of them (ngspice time), the faults 28, the model bench's decks that print counts and the model-only runs 36 |
| `.ci/run`, clean clone of 7bef3f8, 2026-12-24, restricted to the other six cores beside it | 59.9 minutes, 289.1 core-minutes |
| `.ci/run`, clean clone of 02fcb0a, 2026-12-24, restricted to six cores beside the run below | 74.9 minutes, 348 core-minutes; subtract and ripple 261 of them (ngspice time), the model bench and model-only runs 46 |
| `.ci/run`, clean clone of 6d7ef24 (02fcb0a without the model's cycles deck), 2026-12-24, restricted to two cores | 138.6 minutes, 268 core-minutes |
| `.ci/run`, clean clone of af5e0e2, 2026-12-23 | 49.8 minutes on 8 cores, 307 core-minutes; whole-macro runs 258 of them |
| the same at c46aefa (design review Q7) | 48.9 minutes, 322.6 core-minutes |
| projection made before chgtol 3e-15 and the cycles deck, from the runs' iteration counts | about 255 core-minutes with eight runs at once |

The two-core run of 7bef3f8 took 33 minutes more than that of 6d7ef24. Its nominal tt subtract
run made the same 246,458 iterations and 68,820 time points as the decks with chgtol 3e-15 did
before. Two things differ between the runs: the model's cycles deck (02fcb0a), in the model bench
and the model fault's runs, and the load on the other six cores, which ran a CI, a release run and
17 ss_cold runs beside it. Their shares were not measured apart; the seconds of one run move with
the load, its counts do not.

## Why it is hard to reach

A whole-macro run's cost is nearly proportional to its simulated time: every microsecond holds
4,400 to 4,800 accepted time points, 78% of them within 1.5 ns of a CKS edge, where the step falls
to 10 to 30 ps while the CKS input buffer and the flops' clock inverters switch (doc/long-runs.md).
The 1 kohm source, the 1 ns edges and the kit cells stay, so the levers are the simulated time and
the step control. After the attempts a mismatch sample simulates 7.3 us: 1.25 us to the reset
release, 4 us of code and trim search up to the first frame the controller allows (cycle 8), and
its two judged frames. The 16 samples are about 60% of the whole-macro cost.

## Attempts

1. The enable wait in the decks that start from the operating point (design review S1). A
   controller built with WAIT_CYCLES = 2 (build/cosim/kt_ctrl_short.so) in the subtract deck: 20%
   fewer points and iterations at tt, CKO within 0.04 ns and the same lock cycles at the three
   corners, each hold within 0.84 mV of the tap at the first trial's sample end, no further than
   the run's worst sample end. WAIT_CYCLES = 0 with the holds started at VDD/2 by .ic saved 9% more
   and moved CKO at 240/50 ns by 0.06 to 0.07 ns; not taken. The ripple deck keeps the full wait.
2. The truncation test's charge floor. chgtol 2e-14 took 10% of the iterations left (17% of the
   points) and was clean at the three corners, ff_hot sample 4 and the kept case, but a kit flop
   flipped at ff_hot with CKS at 60% duty, where the default holds; dropped. 3e-14 moved CKO at
   110/100 ns by 0.050 ns, and 1e-13 let a kit latch flip at tt. Source corners, Newton's
   iteration limit, trtol, gear's order, vntol and abstol were screened on 2 us of the run and
   moved the iterations by 2% at most (doc/long-runs.md).
3. The frame order: inputs in turn 240/50, 110/100 and 300/0 ns, and the run ended 40 ns into the
   frame after the last case its rows judge. The nominal runs lose their 0/0 frame (its CKO was not
   judged), a sample ends 0.2 us earlier, and a sample that meets 110/100 first no longer runs four
   frames.

4. The model bench's transistor run with the short wait (taken, 2.5 us of simulated time less);
   the pin buffers of kt_gate moved into the controller's port buffers (the same iterations and
   matrix load time on 2 us side by side, not taken); the short wait in the ripple deck away from
   ff_hot by an `.if` on the supply, which ngspice refuses with the kit's model files (not taken).

A cost that went the other way (2026-12-24): the project's CI on 29cb6ea lost two figures to kit
latch flips at the default charge floor (ripple at ff_hot, subtract at tt sample 16), and the
whole-macro decks now run with chgtol at 3e-15, 16 to 20% more iterations a run (doc/failures.md,
doc/long-runs.md). Newton's limit itl4 at 100 cost nothing but did not stop the flip in the ripple
run, and 1e-15 cost 39 to 42%.

Each attempt's runs are in doc/long-runs.md ("Run cost"), all of 2026-12-23.
