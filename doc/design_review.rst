Design review
=============

The plan was reviewed before any circuit was drawn, against the specification and the locked
limits. Each finding below was shown with a failing case worked from the plan's own numbers and the
kit's model files, and the plan was changed as the fix column says. No limit was eased. The state
column says whether the test or run named here exists and has been run; "open" means the covering
test is not built yet, and the reason is given. The findings L1 to L8 and M1 to M5 come from the
review of the first landing and the check of the revised plan, and the four plan cases from a
second review of the plan. N1 to N4 come from the review of the drawn core, P1 to P5 from the
check of the plan for the model, the logic and the datasheet, Q1 to Q8 from the review of the
completed specification and S1 to S5 from the check of the plan for margins and run cost. Figures of whole-macro runs from
d2867fe on are on the extracted core; older ones, and those of block benches, are schematic.

.. list-table::
   :header-rows: 1

   * - finding
     - failing case
     - severity
     - fix
     - test or run
     - state
     - last run
   * - R1 search decides on unsettled currents
     - 64-LSB trial step at tt, needed code just below 64: VGN tau 90 to 240 ns
     - serious
     - reference diode and replica device alone on the fast node VG0, Rf-Cf to VGN for the masters, replica current dumped after its trip
     - dac bench ``settle_ns`` at every corner; subtract bench ``lock_cycles`` at every corner
     - covered: settle_ns 52.6, 46.7, 56.3 ns at tt, ss_cold, ff_hot (the DAC dump as the reference diode's twin, doc/attempts/replica_settle.md) and 41.5 to 67.9 ns at the eight crossings; lock_cycles within 8 at every corner
     - signoff run in .ci/run, clean clone of 7bef3f8, 2026-12-24; make crossings, 4635ff2, 2026-12-23 (doc/crossings.md)
   * - R2 the two phase bits are never valid together
     - any cycle: the falling-edge flop samples again at 510 ns
     - serious
     - s390 captured at the edge ending period 24, s400 at the edge ending period 0 of the next cycle
     - ctrl_bench (signoff bench: the controller inside the real-number model with parameters from its own tt block runs, and inside the behavioural plant of benches/ctrl_bench.sv): the model's phase flops sample the replica at their own edges over needed codes -4 to 131, and the plant drives all four codes with the real flop timing; subtract bench locks (reads 10)
     - covered: 0 failures (9106 checks in the model, 579158 in the plant); lock_cycles within 8 at every corner
     - signoff run in .ci/run, clean clone of 7bef3f8, 2026-12-24; make ctrl_bench, 58ba902, 2026-12-23
   * - R3 LOCK rises in the middle of the search
     - tt, first trial already in the window
     - serious
     - a 10 ends the search; LOCK only from a 10
     - ctrl_bench (signoff bench: the controller inside the real-number model with parameters from its own tt block runs, and inside the behavioural plant of benches/ctrl_bench.sv): once LOCK is high every decision is at a window code; subtract ``lock_cycles`` from the LOCK edge
     - covered: 0 failures
     - signoff run in .ci/run, clean clone of 7bef3f8, 2026-12-24; make ctrl_bench, 58ba902, 2026-12-23
   * - R4 lock in 8 cycles had no margin
     - seven trials, a check cycle and the synchroniser: 8.02 to 8.14 cycles
     - serious
     - the search stops at its first 10, which comes by the seventh result
     - ctrl_bench (signoff bench: the controller inside the real-number model with parameters from its own tt block runs, and inside the behavioural plant of benches/ctrl_bench.sv): needed codes swept in quarter-LSB steps (0 to 127 in the plant, -4 to 131 in the model), lock within 8 cycles, worst printed; subtract ``lock_cycles`` as a real number
     - covered: worst 7.111 cycles in the model and 7.110 in the plant; subtract lock_cycles at the three corners in the run named
     - signoff run in .ci/run, clean clone of 7bef3f8, 2026-12-24; make ctrl_bench, 58ba902, 2026-12-23
   * - R5 the swing had no room for the comparator
     - ss_cold, f = 4/9: 0.900 V before overshoot
     - serious
     - f = 9/19
     - subtract ``swing_v`` at ss_cold
     - covered by the revised fix (f = 1/2, finding L4) and S2's change: swing 0.867 V at ss_cold
     - signoff run in .ci/run, clean clone of 7bef3f8, 2026-12-24
   * - R6 the threshold tap cannot charge the hold capacitors
     - PRE at ss_cold: gigaohm tap against 1 pF
     - serious
     - VTS through a unity-gain follower; equal MIMs across the stack
     - startup bench over 500 us or more; the bias-and-core run at ss_cold and ff_hot over 10 frames is open: not built yet
     - covered for start-up (startup bench) and for the hold: hold_settle_mv 0.026, 0.027, 0.391 mV at tt, ss_cold, ff_hot over every sample phase of the subtract run; hold_error_mv at the gate's edge (0.37, 0.51, 0.51 mV) includes the switches' turn-off, see L1
     - signoff run in .ci/run, clean clone of 7bef3f8, 2026-12-24
   * - R7 s400 sampled on the edge that resets the replica
     - CKR starting on the edge ending period 24
     - serious
     - CKR in periods 1 to 4
     - ``make bridge-delay``: subtract at ff_hot with input bridges of 0.05 ns and 1 ns (tests/cases/bridge_delay_1ns.patch on a copy), benches/bridge_compare.tcl compares code and trim every cycle and lock_cycles
     - covered: the same search in all 17 cycles, lock_cycles 5.1015 and 5.1034 (doc/long-runs.md)
     - make bridge-delay, f294ea1, schematic core, 2026-12-22
   * - R8 EN and power-up started the search while the bias rose
     - EN and RST_N rising together
     - serious
     - EN low holds the controller in reset; W cycles of wait after EN
     - ctrl_bench enable-wait checks; ``make enable`` at ss_cold (benches/enable.sp: 1 us VDD ramp, EN and RST_N together, EN toggled after lock); the wait itself is N2
     - covered: with the 7-cycle wait, lock 9.10 cycles after each EN rise against W + 8 = 15, no locked frame outside 182.4 to 197.6 ns (extracted core, doc/long-runs.md); 7.10 cycles against 13 with the former 5-cycle wait
     - make enable, gear and the 7-cycle wait, 2026-12-23 (doc/long-runs.md)
   * - R9 the code could wrap
     - search result 127 plus one
     - serious
     - search stops at its first 10; CODE saturates
     - ctrl_bench (signoff bench: the controller inside the real-number model with parameters from its own tt block runs, and inside the behavioural plant of benches/ctrl_bench.sv): needed codes below 0 and above 127; restart only from 0 or 127 to 64 with LOCK low
     - covered: no wrap; 16 restarts at saturation in the model, 17 in the plant
     - signoff run in .ci/run, clean clone of 7bef3f8, 2026-12-24; make ctrl_bench, 58ba902, 2026-12-23
   * - R10 mismatch at the 10 ns row had no margin
     - 16 samples at tt: about 30% pass
     - serious
     - 4 pF registers, 1600 um2 mirror devices, 250 um2 comparator pairs, offset storage
     - rows cko_10_mismatch and cko_190_mismatch (16 samples at tt); ``make mismatch-corners`` (16 samples at ss_cold and at ff_hot) and ``make mismatch-64`` (64 at tt); the 300-sample run is not built
     - covered by the offset trim (L3) on the extracted core: make mismatch-corners 189.52 to 190.52 ns and 9.36 to 10.61 ns over its 32 samples; make mismatch-64 in doc/long-runs.md; the 300-sample run is not built
     - make mismatch-corners, 4635ff2, 2026-12-23; make mismatch-64, 4635ff2, 2026-12-23; signoff run in .ci/run
   * - R11 the controller's current was left out of the 250 uA
     - tt, locked and converting
     - serious
     - transistor parts capped at 180 uA; the controller's figure from the flow's power report
     - the flow (make all: build/flow) reports the routed controller's tt power on its own activity; subtract ``idd_ua`` = transistor current + that figure, and fails without the report
     - covered: idd_ua 194.35 uA at tt, 133.15 uA of transistors and 61.20 uA of controller
     - signoff run in .ci/run, clean clone of c4c279a, 2026-12-25
   * - R12 DAC DNL over 30 samples had too little margin
     - 30 seeds at tt with 1.5% binary units
     - serious
     - units of at most 1.23% (binary) or 2.2% (segmented)
     - row dac_dnl_mismatch (30 samples); the 300-sample make target is open: later work
     - covered: worst 0.308 LSB in 30 samples (segmented units, L7); the 300-sample run is not built
     - signoff run in .ci/run, clean clone of 7bef3f8, 2026-12-24
   * - L1 hold capacitors not charged to V_T within a sample phase
     - ff_hot: VTS collapsed to 0.43 V, lock in 16 cycles
     - serious
     - threshold driver with a 10 pF reservoir; low-Vt sample switches; sample phases whenever EN is high
     - subtract ``hold_error_mv`` (worst at the end of every sample phase after the reset release) and ``lock_cycles`` at tt, ss_cold, ff_hot
     - covered for lock (4.10, 5.10, 3.10 cycles) and for settling (hold_settle_mv 0.026, 0.027, 0.391 mV, read 2 ns before each sample edge); the figure at the edge, hold_error_mv 0.37, 0.51 and 0.51 mV at tt, ss_cold and ff_hot on the 3.2 pF holds (0.62 and 0.90 mV at tt and ss_cold on 1 pF), is the switches' turn-off and stays listed after three attempts (doc/attempts/hold_error.md)
     - signoff run in .ci/run, clean clone of 7bef3f8, 2026-12-24
   * - L2 a failed search is never repaired
     - ff_hot: tracking walked 20 LSB one a cycle
     - serious
     - twelve same-side results or saturation restart the search
     - ctrl_bench (signoff bench: the controller inside the real-number model with parameters from its own tt block runs, and inside the behavioural plant of benches/ctrl_bench.sv): wrong first trial and the twelve same-side results in the plant, restarts at saturation in both
     - covered: 0 failures
     - signoff run in .ci/run, clean clone of 7bef3f8, 2026-12-24; make ctrl_bench, 58ba902, 2026-12-23
   * - L3 A/B mismatch ten times the budget; offset storage cannot work
     - 16 samples at tt: sigma 5.8 ns
     - serious
     - 6-bit offset trim of register B's current (R-2R ladder on VGN), larger mirrors and comparator loads
     - rows cko_10_mismatch and cko_190_mismatch (16 samples); ``make mismatch-core`` prints the untrimmed sigma; subtract prints trim_code (CKO with no input is the sweep's 0 ns case since the 0/0 frame left the subtract deck); make mismatch-64 and mismatch-corners give the trim codes' spread
     - covered for the rows (every sample of CI's 16 and of the 96 long-run samples within both mismatch rows, extracted core); trim range 5.5 sigma at tt (64 samples) and 7.9 at ff_hot but 5.0 at ss_cold (16 samples, 4.6 from their mean), and 5.1 (4.8 from the mean; 1d4bd07) and 4.6 (4.5 from the mean; 7bef3f8) over two runs of 16 ss_cold samples on the 3.2 pF registers, and 5.2 sigma of the untrimmed spread by the core bench over 64 ss_cold samples (7bef3f8), against the 5 sigma asked: listed (trim_range, doc/attempts/trim_range.md)
     - make mismatch-64 and make mismatch-corners, 4635ff2, 2026-12-23; signoff sim subtract --corner ss_cold --samples 16 and signoff sim kt_core core --corner ss_cold --samples 64, 7bef3f8, 2026-12-24; signoff run in .ci/run
   * - L4 swing misses at ss_cold; 19-diode tap undefined
     - ss_cold: 0.9015 V
     - serious
     - f = 1/2 from two equal low-Vt PMOS diodes
     - row swing at ss_cold; startup bench with well diodes on every PMOS well
     - covered: swing 0.867 V at ss_cold on the extracted core (3.2 pF holds, comparator tail 14 uA, shielded hold nodes), start-up 2.18 us
     - signoff run in .ci/run, clean clone of 7bef3f8, 2026-12-24
   * - L5 a locked loop on the window edge leaves no frame to measure
     - tt sample 4: "no clean frame"
     - serious
     - frames after lock are measured whatever the code does; code steps counted and printed
     - tests/measure_test.tcl (a frame with a code step is measured); every sample of the 16-sample run gives a figure
     - covered
     - tclsh tests/measure_test.tcl; signoff sim subtract --samples 16, 2026-12-22
   * - L6 the ripple bench never produced a figure
     - ripple began at the end of the reference frame
     - serious
     - the ripple starts 10 ns into the frame after the first locked frame, from a frame counter sampled at the frame boundary
     - row ripple at tt, ss_cold, ff_hot
     - covered: 0.32, 0.93 and 0.69 ns at tt, ss_cold and ff_hot on the extracted core
     - signoff run in .ci/run, clean clone of 7bef3f8, 2026-12-24
   * - L7 DAC misses DNL under mismatch
     - 30 samples at tt: worst 0.770 LSB
     - serious
     - three thermometer MSBs and four binary bits, 27.5 um2 units
     - row dac_dnl_mismatch (30 samples)
     - covered: worst 0.308 LSB
     - signoff run in .ci/run, clean clone of 7bef3f8, 2026-12-24
   * - L8 run cost does not fit a small CI machine
     - 50 minutes on 8 cores
     - serious
     - runs that end on a frame counter and save only the nodes they measure, the README table of CI time; the enable wait is 7 cycles since N2
     - README "Where the time goes"
     - open, measured: 289 core-minutes and 59.9 minutes on six cores, 321 core-minutes and 171.7 minutes on two (7bef3f8) against 180 (Q7, ci_budget in signoff/pending)
     - signoff run in .ci/run, clean clones of 7bef3f8 restricted to two and to six cores, 2026-12-24
   * - M1 the trim could never finish
     - ss_cold: masters beyond the replica's window
     - serious
     - masters' window holds T_FS to 420 ns; LOCK on the code search; frames once the trim has ended and been still for a cycle
     - subtract at ss_cold: trim ends and frames begin; ctrl_bench (the plant of benches/ctrl_bench.sv, formerly ctrl_tb) trim cases with silent masters
     - covered
     - signoff sim subtract, ss_cold, 2026-12-22; signoff run in .ci/run, clean clone of 7bef3f8, 2026-12-24 (ctrl_bench)
   * - M2 the threshold driver was sized for one hold node
     - three hold nodes sampling together
     - serious
     - driver and reservoir sized for all three; sample phases run during the wait
     - subtract ``hold_error_mv``
     - covered for settling: hold_settle_mv 0.027 mV at ss_cold and 0.391 mV at ff_hot; the edge figure (0.51 mV) is listed under L1
     - signoff run in .ci/run, clean clone of 7bef3f8, 2026-12-24
   * - M3 run cost from a single idle run
     - 5 minutes alone, 8 with eight at once
     - moderate
     - time a run with the final sizes
     - README "Where the time goes": the whole CI on the extracted core, and one run timed against the schematic
     - covered: the whole CI timed on a clean clone with the final sizes, the extracted core, gear, chgtol 3e-15 and the short wait: 289 core-minutes and 59.9 minutes on six cores, 321 core-minutes and 171.7 minutes on two (7bef3f8) (over budget: Q7)
     - signoff run in .ci/run, clean clones of 7bef3f8 restricted to two and to six cores, 2026-12-24
   * - M4 ripple would have dropped LOCK
     - four late results restarted the search
     - serious
     - re-search only after twelve same-side results; VGN held in ARM and READ
     - ripple prints ``lock_falls`` at every corner; ctrl_bench (signoff bench: the controller inside the real-number model with parameters from its own tt block runs, and inside the behavioural plant of benches/ctrl_bench.sv): 100 mV square ripple at 10 MHz in the model, +-3 LSB in the plant, and the 1.8 to 1.62 V step
     - covered: lock_falls 0 at every corner; 0 failures in ctrl_bench
     - signoff run in .ci/run, clean clone of 7bef3f8, 2026-12-24; make ctrl_bench, 58ba902, 2026-12-23
   * - M5 overshoot budget assumed a fast comparator
     - 40 ns delay, swing 0.906 V
     - serious
     - single W = 2, L = 4 load a side, comparator delay within 25 ns at ss_cold
     - core bench ``cmp_delay_ns``; row swing
     - covered: comparator tail at 14 uA with an inverter pair behind its output gate; core bench delay 16.3 ns at ss_cold, 19.4 at tt and 21.9 at ff_hot (extracted core); swing 0.867 V at ss_cold; 8 uA gave 0.902 V on the earlier core (doc/failures.md); the crossings were last run at 4635ff2 on the 12 uA comparator (16.3 to 23.8 ns)
     - signoff run in .ci/run, clean clone of 7bef3f8, 2026-12-24 (kt_core); make crossings, 4635ff2, 2026-12-23
   * - Plan case 1: 19-diode stack undefined after power-up
     - 1.62 V, -40 C: 85 mV a diode
     - serious
     - two equal low-Vt PMOS diodes at VDD/2
     - startup bench with well diodes, 1 us and 100 us ramps and EN
     - covered: settle_us 1.66, 2.08, 1.52 at tt, ss_cold, ff_hot
     - signoff sim startup, 2026-12-22
   * - Plan case 2: Rf does not isolate VG0 from the masters' gates
     - 40% of a 32-LSB step missing
     - serious
     - the masters' own diode fed by a copy of the reference current, behind Rf-Cf and the hold switch
     - dac ``settle_ns``
     - covered: settle_ns 52.6, 46.7, 56.3 ns at the corners and at most 67.9 ns at the crossings
     - signoff run in .ci/run, clean clone of 7bef3f8, 2026-12-24; make crossings, 4635ff2, 2026-12-23 (doc/crossings.md)
   * - Plan case 3: no bench holds the CKO and ripple rows to the extracted core
     - 30 fF more on B's capacitor
     - serious
     - the core drawn, its analog configuration, the extracted core in every whole-macro run
     - signoff/kt_core.toml (core_skew, DRC, LVS); the models configuration's layout key for kt_core
     - covered: signoff/kt_core.toml passes (DRC, LVS, core_skew 0.006, 0.0003, 0.006 ns, layout fault caught by LVS) and every subtract and ripple run simulates the extracted core
     - signoff run in .ci/run, clean clone of 7bef3f8, 2026-12-24
   * - Plan case 4: the supply-current row omits the controller
     - 220 uA of transistors passes
     - serious
     - subtract prints only the transistor part (idd_transistor_ua) until the flow's power report exists
     - row supply_current
     - covered: idd_ua 194.35 uA at tt, the transistor current plus the controller's from the flow's power report (R11)
     - signoff run in .ci/run, clean clone of c4c279a, 2026-12-25
   * - N1 a kit flop in the whole-macro run flips with its clock high
     - the nominal tt subtract run at 4635ff2: S390 rose 7.4 ns after its clock's edge, the search read 72 as early and LOCK came at 8.10 cycles
     - serious
     - the whole-macro decks integrate with gear at a 1 ns step (chosen on the kept case and on subtract at ff_hot and the sweep, where 0.7 ns, 1 ns and the damped trapezoidal rule flipped a flop) and, since the project's CI on 29cb6ea lost two figures to flips at the default, with chgtol at 3e-15; every whole-macro post script fails when S390, S400 or ORD changes more than 3 ns after its clock's edge (frames::check_logic)
     - ``make kept-case``: tests/cases/subtract_4635ff2.sp in a copy of the project at 4635ff2, as it stood and with today's settings; the check in subtract, ripple, enable, sweep and the model's transistor runs; tests/measure_test.tcl (a late edge, a good edge at 1.4 ns)
     - covered: as it stood the check fails (S390 7.33 ns after its edge) and lock is 8.10 cycles; with gear and chgtol 3e-15 it locks at 4.10 cycles (longest clock-to-Q 0.30 ns); every whole-macro run of CI passes the check (longest clock-to-Q 0.45 ns, ripple at ss_cold)
     - make kept-case JOBS=2, c5a97a5, 2026-12-24 (doc/long-runs.md); signoff run in .ci/run, clean clone of 7bef3f8, 2026-12-24
   * - N2 the enable wait has 6% margin over the bias start-up
     - sf_lv: start-up 2.34 us against a 2.5 us wait; 2.44 us in 16 samples there
     - moderate
     - a wait of 7 cycles (3.5 us, 1.44 times the slowest start-up seen), set once in rtl/kt_ctrl.sv, passed by make to the controller's benches and to the decks' reset release; a faster start-up was tried and does not reach 1.92 us within the bias loop's bandwidth (doc/attempts/bias_startup_fast.md)
     - startup bench at the eight crossings; ``make startup-samples`` (16 samples at sf_lv, each held to the wait over 1.3)
     - covered: slowest 2.34 us nominal at sf_lv and 2.30 to 2.44 us in the 16 samples, against 3.5 us / 1.3 = 2.69 us (doc/crossings.md)
     - make startup-samples and the crossings' startup bench, 2026-12-23 (doc/crossings.md)
   * - N3 the hold node follows the comparator's common source before the trip
     - tt frame at 6.751 us: VHA 30 mV below its sample when VCA crosses it; swing 0.886 V at ss_cold
     - margin
     - after the specification is built: a hold of at least three times the pair's gate capacitance, or a reference side that does not float on its own gate
     - row swing at ss_cold; the ss_cold samples' swing (the ss_cold half of make mismatch-corners)
     - covered by S2's change: 3.2 pF holds in all three registers, the hold's fall before the trip 6.5 mV against 16 mV; swing 0.867 V at ss_cold, 0.860 to 0.873 V over 16 ss_cold samples (1d4bd07, before the comparator's output buffer)
     - signoff run in .ci/run, clean clone of 7bef3f8, 2026-12-24; signoff sim subtract --corner ss_cold --samples 16, 1d4bd07, 2026-12-23 (doc/long-runs.md)
   * - N4 run settings without a guard
     - a comparator regeneration moved by a 2 ns step (ff_hot sample 4) and the N1 latch flip changed judged figures unnoticed
     - moderate
     - with N1's check, every whole-macro post script fails when TROA, TROB or TROR changes more than once between two edges of its reset
     - frames::check_logic in subtract, ripple, enable, sweep and the model's transistor runs; tests/measure_test.tcl cases (a double trip, a late edge, a good edge at 1.4 ns, missing and garbled columns)
     - covered
     - make unit; signoff run in .ci/run, clean clone of 7bef3f8, 2026-12-24
   * - P1 the model's agreement row could not catch a slip
     - CKO at 240/50 ns agrees after the trim in both views, so twice the current or a slow unit in B still agrees within 0.3 ns; a CKS-clocked order flop reads B first in every comparison
     - serious
     - each register its own current in the model; the order flop clocked by TROA (kt_pd_m); the model bench also compares the locked code, the replica's trip time and READ-to-TROA; a project row model_cko_190 on the model's own CKO, printed by the model-only bench; the fault tests/faults/model_b_unit_short.patch (one of B's master units at L = 12 um in schematic and layout)
     - row model_cko_190 (model_only bench at every corner) and its [[fault]]; model bench rows model_code, model_replica_discharge and model_master_discharge (Q1, S4)
     - covered: model_cko_190 190.00, 190.00 and 190.02 ns at tt, ss_cold, ff_hot; the fault's faulted copy is caught (faults check: 4 of 4 caught); the faulted copy by hand gave trim 0 and 155.84 to 156.45 ns (f6a25b6); the model bench rows of Q1
     - signoff run in .ci/run, clean clone of c4c279a, 2026-12-25; faulted copy at f6a25b6, 2026-12-23
   * - P2 stage 3 and N1's repair overrun the 180 core-minutes
     - 132 measured + 25 planned + N1's smaller step + the relock corners: about 179, with 10% spread
     - serious
     - N1's settings measured on the kept case before the model; the model's transistor run at tt only, ended after its first locked 240/50 frame; the model's fault on the model-only bench; the kept case outside CI; a budget still missed written down with its figure
     - README, where the time goes: the CI run on a clean clone, timed
     - open, measured: 289 core-minutes and 59.9 minutes on six cores, 321 core-minutes and 171.7 minutes on two (7bef3f8), over the 180 budget; listed as ci_budget in signoff/pending with its reason (README, where the time goes)
     - signoff run in .ci/run, clean clones of 7bef3f8 restricted to two and to six cores, 2026-12-24
   * - P3 the reset test as written could not pass
     - X on EN leaves period, odd and every phase output X for the whole test
     - serious
     - EN driven as a defined 0 across a CKS edge with X on every other input, then EN high with RST_N low and X data through the wait, then defined inputs and the release; the datasheet says EN low is the controller's full reset
     - ctrl_reset (Icarus, four-state); tests/ctrl_twostate.sv (Verilator, two-state reset of the gated registers) in make unit
     - covered: 0 failures
     - signoff sim ctrl_reset, 6c1e9eb, 2026-12-23; signoff run in .ci/run, clean clone of 7bef3f8, 2026-12-24
   * - P4 the supply-current figure raced another bench, and the controller's share is about twice the estimate
     - subtract's post script would read a report written by another bench of the same run; the first routed controller drew 117.4 uA
     - serious
     - the flow is a step of make all into build/flow, read by subtract's post script (which fails without it) and by ctrl_flow; the registers that change only at decision edges and the period-24 captures on two kit clock gates, and a clkbuf_2/clkbuf_4 clock tree
     - make flow; ctrl_flow (setup and hold slack at slow and fast with a 5% derate, routed violations); subtract ``idd_ua``
     - covered: controller 61.20 uA at tt, idd_ua 194.35 uA; setup slack 0.67 ns, hold slack 0.09 ns, 0 routed violations
     - signoff run in .ci/run, clean clone of c4c279a, 2026-12-25
   * - P5 the relock figure rests on a lag the model left out
     - a static I1 = VDD / 2R follows the 0.18 V/us ramp at once, reading about 8 ns late through it
     - moderate
     - kt_bias_m carries the bias loop's lag, its time constant from a block ramp at the corner (312 ns at tt); one recorded comparison of the model against a transistor run of the same step
     - model bench relock_cycles at every corner (stretch row); ``make model-step``
     - covered with a listed gap: the transistors dip about twice as far as the model during the ramp (383.5 against 391.9 ns at its end) and step out of the window once, back within 6.5 cycles; the model stays in; the cause of the larger dip is not found (doc/long-runs.md)
     - make model-step, 7c6e3b6, 2026-12-23; signoff run in .ci/run, clean clone of af5e0e2, 2026-12-23
   * - Q1 the model's agreement row cannot catch an error that both registers share
     - c_f, i1_dac_a or the DAC table scaled by 1.2: the model locks near code 106 instead of 72, CKO stays 190.00 ns and cko_diff_ns about 0.04 ns
     - serious
     - project rows on the model bench at tt: model_code (the model's locked code within 2 LSB of the transistors'), model_replica_discharge and model_master_discharge (the model held at the transistors' code against the whole-macro run, on which no parameter is fitted, within 0.25 ns)
     - model bench ``code_diff_lsb``, ``replica_discharge_diff_ns``, ``master_discharge_diff_ns``; c_f scaled by 1.2 by hand
     - covered: code_diff_lsb 0 (both 72), replica_discharge_diff_ns +0.096 and master_discharge_diff_ns -0.063 ns at code 71; the code-72 trial that ends both searches trips about 20 ps inside S390's instant (389.511 ns after CKI; 389.536 ns in the model, 389.531 ns in the transistors), so a 25 ps shift in the model's replica would lock it at 68 (doc/attempts/model_code.md), as it did in the step deck with the product's wait (68 against the transistors' 71, make model-step); with c_f by 1.2 the model locked near 106
     - signoff run in .ci/run, clean clone of 7bef3f8, 2026-12-24; c_f by 1.2, model bench by hand at 4df4732, 2026-12-23
   * - Q2 the model's circuit fault is gross and needed a purpose-built layout
     - B's unit at L = 12 um fails the transistor row cko_190 too, so the model adds no cover
     - moderate
     - kept, since it moves the model's own CKO out of the specification's 4%; no new model fault, since the model follows a faulted block by construction (doc/model.md)
     - [[fault]] tests/faults/model_b_unit_short.patch on row model_cko_190
     - covered: caught (faults check 4 of 4 in CI); the faulted copy by hand gave model_cko_190 155.99 ns
     - signoff run in .ci/run, clean clone of c4c279a, 2026-12-25; faulted copy of 4df4732 by hand, 2026-12-23
   * - Q3 the relock comparison is not at the stated condition
     - benches/model_step.sp stepped the supply alone, the pins stayed at 1.8 V; the transistors left the window for 6.5 cycles, the model never did
     - moderate
     - every pin of the step deck from the stepped supply; the model's VTS follows VDD/2 behind a lag fitted on the replica's held threshold in the core deck (tau_vts); the plant bench steps early by 7.5 LSB; the datasheet gives the transistors' relock beside the model's
     - ``make model-step``; ctrl_bench
     - covered with a listed gap: relock 5.54 cycles in the model and 4.54 in the transistors at tt on the redrawn registers (6.54 on the earlier ones); in that deck, with the product's wait, the model locked at 68 before the step against the transistors' 71 (its code-72 trial falls just early, Q1's 20 ps), so the cycle-by-cycle comparison runs 3 to 4 LSB apart until both settle at 68; the pins moved the transistors by less than 0.1 ns, so they were not P5's cause; the d_cosim output bridges keep the deck's fixed 1.8 V high level through the step (doc/long-runs.md)
     - make model-step, design of 02fcb0a, 2026-12-24; make model-step, 11ef405, 2026-12-23
   * - Q4 the plant bench can hang instead of failing
     - a slip that stops the frames blocks until signoff's time-out with no failure count
     - minor
     - a limit of 8 ms of simulated time in benches/ctrl_bench.sv that counts a failure
     - ctrl_bench; tests/ctrl_sim_test.tcl applies tests/cases/ctrl_bench_hang.patch (a deliberate test bug) to a copy
     - covered: the hang case fails with the time-out counted; 0 failures on the product
     - make unit; signoff run in .ci/run, clean clone of 7bef3f8, 2026-12-24 (ctrl_bench)
   * - Q5 the controller's output load is light for its worst path
     - CODE[6] drives seven decoder inputs and a pin buffer, about 28 fF with its wire, against 20 fF in the SDC
     - minor
     - per-port loads in flow/kt_ctrl.sdc from the cells that each output drives and 150 um of wire; the timing report fails on unconstrained endpoints; doc/controller.md states that the fast Liberty is 1.95 V against the 1.98 V corner
     - ctrl_flow; tests/flow_report_test.tcl (unconstrained endpoints, a missing count)
     - covered: setup slack 0.67 ns and hold slack 0.09 ns, 0 unconstrained endpoints, 0 routed violations
     - signoff run in .ci/run, clean clone of c4c279a, 2026-12-25
   * - Q6 the CKS duty range is claimed without a run; make demo ends with an error
     - every deck ran 50% duty; signoff sim at tt judged the swing row, which the lock holds to ss_cold
     - minor
     - ``make duty``: subtract at the three corners with CKS at 40% and 60% duty (deck parameter cks_duty); ``make demo`` runs subtract at the three corners with each row judged at its own corners, so its exit status is the macro's (signoff sim documents that --corner replaces each row's corners: not the tool's error)
     - make duty; make demo
     - covered: every row met at 40% and 60% at every corner on the 3.2 pF registers (lock 4.10 and 5.10 cycles at tt, 5.10 at ss_cold, 3.10 at ff_hot; CKO within 0.04 ns of 50%), as on the 1 pF registers before; make demo exit 0
     - make duty JOBS=4, design of 02fcb0a, 2026-12-24; make demo, 07a42c1, 2026-12-23
   * - Q7 the run cost misses its budget by a factor of two
     - 322.6 core-minutes against 180 at c46aefa
     - serious
     - stage 4's levers, chosen by ngspice's counts: the subtract deck and the model bench's transistor run with a controller of two cycles' wait from the operating point (S1), the frames in turn 240/50, 110/100 and 300/0 ns with the run ended after the last judged one, the counts in every log; measured and not taken: chgtol 2e-14 (a kit flop flipped at ff_hot with 60% duty), a wait of 0 with the holds set by .ic (CKO moved 0.07 ns), the pin buffers into the controller (no saving), a per-corner ripple wait (ngspice refuses .if with the kit's files)
     - README, where the time goes; doc/long-runs.md, Run cost; doc/attempts/ci_budget.md
     - open, measured: 289 core-minutes and 59.9 minutes on six cores, 321 core-minutes and 171.7 minutes on two (7bef3f8); listed as ci_budget
     - signoff run in .ci/run, clean clones of 7bef3f8 restricted to two and to six cores, 2026-12-24
   * - Q8 the swing's margin and the trim's range stay thin
     - 14 mV of swing at ss_cold; 5.0 sigma of the trim-code spread at ss_cold
     - margin
     - the swing by S2's change; the trim range stays listed (S5)
     - row swing at ss_cold and the ss_cold samples; trim_range in signoff/pending
     - covered for the swing (0.867 V at ss_cold, 33 mV under the limit; 0.861 to 0.872 V over 16 ss_cold samples); the trim range listed (4.6 to 5.2 sigma at ss_cold by three runs)
     - signoff run in .ci/run, clean clone of 7bef3f8, 2026-12-24; signoff sim subtract --corner ss_cold --samples 16, 7bef3f8, 2026-12-24
   * - S1 a shorter enable wait from the operating point brings back L1 at ff_hot
     - from .op the holds sit at 0 V; with no wait the replica's threshold ends about 0.25 V low and trial 64 reads in the window 12 LSB off at ff_hot
     - serious
     - WAIT_CYCLES keeps 7 in rtl/kt_ctrl.sv; the subtract deck and the model bench's transistor run use build/cosim/kt_ctrl_short.so, the same controller built with a wait of 2 cycles (three sample phases before the first trial); subtract prints each hold's distance from the tap at the end of the first trial's sample (hold_first_*_mv); the ripple deck keeps the product's controller and wait at every corner, ff_hot included
     - subtract ``hold_first_a_mv``, ``hold_first_b_mv``, ``hold_first_r_mv`` at the three corners; ripple at ff_hot
     - covered: A, B and replica -0.06, -0.06 and -0.35 mV at tt, -0.16, -0.16 and -0.48 mV at ss_cold, -0.23, -0.23 and -0.51 mV at ff_hot (hold_error_mv 0.37, 0.51 and 0.51), each within the same run's worst sample end (hold_error_mv); ripple met at ff_hot with the full wait
     - signoff run in .ci/run, clean clone of 7bef3f8, 2026-12-24
   * - S2 a swing of 0.86 V cannot be had from the core alone
     - the replica keeps its own 1 pF hold and 28 mV fall; the comparator's 18.6 ns delay and the hysteresis remain
     - serious
     - the same change in all three registers: 3.2 pF holds (about five times the pair's gate), low-Vt sample switches of W = 8 um in two fingers, the comparator's tail at 14 uA and an inverter pair behind its output gate (an ORD change with the clock low at ff_hot without it, doc/failures.md); the core redrawn, 19,292 um2
     - row swing at ss_cold; 16 ss_cold samples; hold_settle_mv at every corner; core bench cmp_delay_ns; ripple; signoff/kt_core.toml
     - covered: swing 0.867 V nominal, 0.861 to 0.872 V over the 16 ss_cold samples with the output buffer (0.860 to 0.873 V before it); hold_settle_mv 0.026, 0.027 and 0.391 mV at tt, ss_cold and ff_hot, 0.024 to 0.033 mV in the ss_cold samples; comparator delay 16.3 ns at ss_cold (core bench, 14.4 to 18.5 ns over 64 samples); ripple 0.32, 0.93 and 0.69 ns at tt, ss_cold and ff_hot; kt_core SIGNOFF PASS
     - signoff run in .ci/run, clean clone of 7bef3f8, 2026-12-24; signoff sim subtract --corner ss_cold --samples 16, 7bef3f8, 2026-12-24 (doc/long-runs.md); signoff sim kt_core core --corner ss_cold --samples 64, 7bef3f8, 2026-12-24
   * - S3 150 core-minutes is out of reach with the listed levers
     - at their ceilings the levers leave 174 to 190 core-minutes
     - serious
     - the target is the standing 180 core-minutes and 30 minutes on 8 cores, and a recorded run restricted to two cores within 100 minutes, on measured lever figures
     - doc/long-runs.md, Run cost; the clean-clone CI run on 8 cores and on two
     - open, measured: 289 core-minutes and 59.9 minutes on six cores, 321 core-minutes and 171.7 minutes on two (7bef3f8) (Q7)
     - signoff run in .ci/run, clean clones of 7bef3f8 restricted to two and to six cores, 2026-12-24
   * - S4 a replica fault is invisible to every model figure
     - the model's parameters come from the same cells, so a replica 10% off moves both views; the replica's open-loop trip differed by 0.93 ns
     - serious
     - no new model fault (doc/model.md); the 0.93 ns explained (the core deck read the threshold from the first sample after .ic, while in the macro each hold returns about 47 mV low from its discharge and draws on the reservoir) and removed by running the core deck in the macro's phases; the open-loop rows of Q1
     - model bench ``replica_discharge_diff_ns``, ``master_discharge_diff_ns``
     - covered: the open-loop rows met at tt (replica +0.096 ns, READ to TROA -0.063 ns at code 71, the model on the transistors' code trace); the model's parameters come from decks in the macro's phases and cycles (benches/model_core.sp, benches/model_cycles.sp) with the logic path's offsets (benches/model_logic.sp)
     - signoff run in .ci/run, clean clone of 7bef3f8, 2026-12-24
   * - S5 the trim range at 6 sigma has no clean route
     - 6.18 steps of sigma over 16 ss_cold samples need 37 steps above mid-scale against 31
     - moderate
     - the trim range stays listed until a 64-sample ss_cold run chooses the step
     - trim_range in signoff/pending; doc/attempts/trim_range.md
     - listed: 6.08 and 6.70 steps of sigma over two runs of 16 ss_cold samples on the 3.2 pF registers (1d4bd07, 7bef3f8), 5.1 and 4.6 sigma; the core bench's 64 ss_cold samples give an untrimmed sigma of 1.20 ns against 6.25 ns above mid-scale, 5.2 sigma (7bef3f8); no whole-macro run of 64 ss_cold samples is made, and 6 sigma is not reached
     - signoff sim subtract --corner ss_cold --samples 16, 1d4bd07, 2026-12-23, and 7bef3f8, 2026-12-24; signoff sim kt_core core --corner ss_cold --samples 64, 7bef3f8, 2026-12-24 (doc/long-runs.md)
   * - Power-up with EN tied high
     - wait counter at 8 to 15 wraps: LOCK 14.26 cycles after release
     - serious
     - wait counts up to its end; period wraps past 24
     - ctrl_reset's power-up bench; its [[fault]]
     - covered: 7.10 cycles
     - CI of c4c279a, 2026-12-25
