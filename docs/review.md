# Design review

The plan was reviewed before any circuit was drawn, against the specification and the locked
limits. Each finding below was shown with a failing case worked from the plan's own numbers and the
kit's model files, and the plan was changed as the fix column says. No limit was eased. The state
column says whether the test or run named here exists and has been run; "open" means the covering
test is not built yet, and the reason is given. The findings L1 to L8 and M1 to M5 come from the
review of the first landing and the check of the revised plan; the last four rows are cases from a
second review of the plan. Figures of whole-macro runs from d2867fe on are on the extracted core;
older ones, and those of block benches, are schematic.

| finding | failing case | severity | fix | test or run | state | last run |
|---|---|---|---|---|---|---|
| R1 search decides on unsettled currents | 64-LSB trial step at tt, needed code just below 64: VGN tau 90 to 240 ns | serious | reference diode and replica device alone on the fast node VG0, Rf-Cf to VGN for the masters, replica current dumped after its trip | dac bench `settle_ns` at every corner; subtract bench `lock_cycles` at every corner | covered: settle_ns 52.6, 46.7, 56.3 ns at tt, ss_cold, ff_hot (the DAC dump as the reference diode's twin, docs/attempts/replica_settle.md) and 41.5 to 67.9 ns at the eight crossings; lock_cycles within 8 at every corner | signoff run in .ci/run, clean clone, a125142, 2026-12-23; make crossings, 4635ff2, 2026-12-23 (docs/crossings.md) |
| R2 the two phase bits are never valid together | any cycle: the falling-edge flop samples again at 510 ns | serious | s390 captured at the edge ending period 24, s400 at the edge ending period 0 of the next cycle | benches/ctrl_tb.sv drives all four codes with the real flop timing; subtract bench locks (reads 10) | covered | make ctrl_tb; signoff sim subtract, tt, ss_cold, ff_hot, 2026-12-22 |
| R3 LOCK rises in the middle of the search | tt, first trial already in the window | serious | a 10 ends the search; LOCK only from a 10 | ctrl_tb with the needed code at 64; subtract `lock_cycles` from the LOCK edge | covered: lock_cycles is taken from the LOCK edge | make ctrl_tb; signoff sim subtract, 2026-12-22 |
| R4 lock in 8 cycles had no margin | seven trials, a check cycle and the synchroniser: 8.02 to 8.14 cycles | serious | the search stops at its first 10, which comes by the seventh result | ctrl_tb sweeps the needed code over 0 to 127 in quarter-LSB steps and prints the worst lock time; subtract `lock_cycles` as a real number. The model's bench of the same sweep is open: the real-number model is not built yet | covered: worst 7.11 cycles over the sweep; subtract 1.10 to 5.10 cycles at the three corners; the model's bench is open (the model is not built) | make ctrl_tb; signoff sim subtract, 2026-12-22 |
| R5 the swing had no room for the comparator | ss_cold, f = 4/9: 0.900 V before overshoot | serious | f = 9/19 | subtract `swing_v` at ss_cold | covered by the revised fix (f = 1/2, finding L4): swing 0.886 V at ss_cold | signoff run in .ci/run, clean clone, a125142, 2026-12-23 |
| R6 the threshold tap cannot charge the hold capacitors | PRE at ss_cold: gigaohm tap against 1 pF | serious | VTS through a unity-gain follower; equal MIMs across the stack | startup bench over 500 us or more; the bias-and-core run at ss_cold and ff_hot over 10 frames is open: not built yet | covered for start-up (startup bench) and for the hold: hold_settle_mv 0.035, 0.052, 0.217 mV at tt, ss_cold, ff_hot over every sample phase of the subtract run; hold_error_mv at the gate's edge (0.62, 0.90, 0.24 mV) includes the switches' turn-off, see L1 | signoff run in .ci/run, clean clone, a125142, 2026-12-23 |
| R7 s400 sampled on the edge that resets the replica | CKR starting on the edge ending period 24 | serious | CKR in periods 1 to 4 | `make bridge-delay`: subtract at ff_hot with input bridges of 0.05 ns and 1 ns (tests/cases/bridge_delay_1ns.patch on a copy), benches/bridge_compare.tcl compares code and trim every cycle and lock_cycles | covered: the same search in all 17 cycles, lock_cycles 5.1015 and 5.1034 (docs/long-runs.md) | make bridge-delay, f294ea1, schematic core, 2026-12-22 |
| R8 EN and power-up started the search while the bias rose | EN and RST_N rising together | serious | EN low holds the controller in reset; W cycles of wait after EN | ctrl_tb enable-wait checks; `make enable` at ss_cold (benches/enable.sp: 1 us VDD ramp, EN and RST_N together, EN toggled after lock) | covered: lock 7.10 cycles after each EN rise against W + 8 = 13, no locked frame outside 182.4 to 197.6 ns (extracted core, docs/long-runs.md) | make enable, 4635ff2, 2026-12-23 |
| R9 the code could wrap | search result 127 plus one | serious | search stops at its first 10; CODE saturates | ctrl_tb with the needed code below 0 and above 127; the model's bench of the same is open | covered in ctrl_tb (needed code below 0 and above 127, saturation and restart); the model's bench is open | make ctrl_tb, 2026-12-22 |
| R10 mismatch at the 10 ns row had no margin | 16 samples at tt: about 30% pass | serious | 4 pF registers, 1600 um2 mirror devices, 250 um2 comparator pairs, offset storage | rows cko_10_mismatch and cko_190_mismatch (16 samples at tt); `make mismatch-corners` (16 samples at ss_cold and at ff_hot) and `make mismatch-64` (64 at tt); the 300-sample run is not built | covered by the offset trim (L3) on the extracted core: make mismatch-corners 189.52 to 190.52 ns and 9.36 to 10.61 ns over its 32 samples; make mismatch-64 in docs/long-runs.md; the 300-sample run is not built | make mismatch-corners, 4635ff2, 2026-12-23; make mismatch-64, 4635ff2, 2026-12-23; signoff run in .ci/run |
| R11 the controller's current was left out of the 250 uA | tt, locked and converting | serious | transistor parts capped at 180 uA; the controller's figure from the flow's power report | subtract `idd_ua` at tt; each block's share and the flow's power figure are open: the flow is not built yet | open: the flow's power report is not built, so no idd_ua is printed (signoff/pending); transistor part 105.3 uA at tt | signoff sim subtract, tt, 2026-12-22 |
| R12 DAC DNL over 30 samples had too little margin | 30 seeds at tt with 1.5% binary units | serious | units of at most 1.23% (binary) or 2.2% (segmented) | row dac_dnl_mismatch (30 samples); the 300-sample make target is open: later work | covered: worst 0.308 LSB in 30 samples (segmented units, L7); the 300-sample run is not built | signoff run in .ci/run, clean clone, a125142, 2026-12-23 |
| L1 hold capacitors not charged to V_T within a sample phase | ff_hot: VTS collapsed to 0.43 V, lock in 16 cycles | serious | threshold driver with a 10 pF reservoir; low-Vt sample switches; sample phases whenever EN is high | subtract `hold_error_mv` (worst at the end of every sample phase after the reset release) and `lock_cycles` at tt, ss_cold, ff_hot | covered for lock (4.10, 2.10, 4.10 cycles) and for settling (hold_settle_mv 0.035, 0.052, 0.217 mV, read 2 ns before each sample edge); the figure at the edge, hold_error_mv 0.62 and 0.90 mV at tt and ss_cold, is the switches' turn-off and stays a listed miss after three attempts (docs/attempts/hold_error.md) | signoff run in .ci/run, clean clone, a125142, 2026-12-23 |
| L2 a failed search is never repaired | ff_hot: tracking walked 20 LSB one a cycle | serious | twelve same-side results or saturation restart the search | benches/ctrl_tb.sv: first trial forced wrong, restart on the twelfth late result; out-of-range codes restart at saturation | covered | make ctrl_tb, 2026-12-22 |
| L3 A/B mismatch ten times the budget; offset storage cannot work | 16 samples at tt: sigma 5.8 ns | serious | 6-bit offset trim of register B's current (R-2R ladder on VGN), larger mirrors and comparator loads | rows cko_10_mismatch and cko_190_mismatch (16 samples); `make mismatch-core` prints the untrimmed sigma; subtract prints trim_code and cko_zero_ns; make mismatch-64 and mismatch-corners give the trim codes' spread | covered for the rows (every sample of CI's 16 and of the 96 long-run samples within both mismatch rows, extracted core); trim range 5.5 sigma at tt (64 samples) and 7.9 at ff_hot but 5.0 at ss_cold (16 samples, 4.6 from their mean) against the 5 sigma asked: listed (trim_range, docs/attempts/trim_range.md) | make mismatch-64 and make mismatch-corners, 4635ff2, 2026-12-23; signoff run in .ci/run |
| L4 swing misses at ss_cold; 19-diode tap undefined | ss_cold: 0.9015 V | serious | f = 1/2 from two equal low-Vt PMOS diodes | row swing at ss_cold; startup bench with well diodes on every PMOS well | covered: swing 0.886 V at ss_cold on the extracted core (comparator tail 12 uA, shielded hold nodes), start-up 2.18 us | signoff run in .ci/run, clean clone, a125142, 2026-12-23 |
| L5 a locked loop on the window edge leaves no frame to measure | tt sample 4: "no clean frame" | serious | frames after lock are measured whatever the code does; code steps counted and printed | tests/measure_test.tcl (a frame with a code step is measured); every sample of the 16-sample run gives a figure | covered | tclsh tests/measure_test.tcl; signoff sim subtract --samples 16, 2026-12-22 |
| L6 the ripple bench never produced a figure | ripple began at the end of the reference frame | serious | the ripple starts 10 ns into the frame after the first locked frame, from a frame counter sampled at the frame boundary | row ripple at tt, ss_cold, ff_hot | covered: 0.13, 1.37 and 0.72 ns at tt, ss_cold and ff_hot on the extracted core | signoff run in .ci/run, clean clone, a125142, 2026-12-23 |
| L7 DAC misses DNL under mismatch | 30 samples at tt: worst 0.770 LSB | serious | three thermometer MSBs and four binary bits, 27.5 um2 units | row dac_dnl_mismatch (30 samples) | covered: worst 0.308 LSB | signoff run in .ci/run, clean clone, 2026-12-22 |
| L8 run cost does not fit a small CI machine | 50 minutes on 8 cores | serious | shorter enable wait (5 cycles), runs that end on a frame counter, README table of CI time | README "Where the time goes" | covered by the README's measured table: 20.3 minutes on 8 cores, about 144 core-minutes of CPU time against 180 (161 in the run before, on 9c7ea89) | .ci/run on a clean clone, a125142, 2026-12-23 |
| M1 the trim could never finish | ss_cold: masters beyond the replica's window | serious | masters' window holds T_FS to 420 ns; LOCK on the code search; frames once the trim has ended and been still for a cycle | subtract at ss_cold: trim ends and frames begin; ctrl_tb trim cases with silent masters | covered | signoff sim subtract, ss_cold, 2026-12-22; make ctrl_tb |
| M2 the threshold driver was sized for one hold node | three hold nodes sampling together | serious | driver and reservoir sized for all three; sample phases run during the wait | subtract `hold_error_mv` | covered for settling: hold_settle_mv 0.052 mV at ss_cold; the edge figure (0.90 mV) is listed under L1 | signoff run in .ci/run, clean clone, a125142, 2026-12-23 |
| M3 run cost from a single idle run | 5 minutes alone, 8 with eight at once | moderate | time a run with the final sizes | README "Where the time goes": the whole CI on the extracted core, and one run timed against the schematic | covered: 20.3 minutes on 8 cores, about 144 core-minutes (1 ns step, mismatch samples ending after their two judged frames); a whole-macro run on the extracted core costs 1.26 times the schematic one | .ci/run, clean clone, a125142, 2026-12-23 |
| M4 ripple would have dropped LOCK | four late results restarted the search | serious | re-search only after twelve same-side results; VGN held in ARM and READ | ripple prints `lock_falls` (0 at every corner); ctrl_tb ripple of +-3 LSB for 200 cycles | covered: lock_falls 0 at every corner of the ripple run | signoff run in .ci/run, clean clone, a125142, 2026-12-23; make ctrl_tb |
| M5 overshoot budget assumed a fast comparator | 40 ns delay, swing 0.906 V | serious | single W = 2, L = 4 load a side, comparator delay within 25 ns at ss_cold | core bench `cmp_delay_ns`; row swing | covered: comparator tail at 12 uA; core bench delay 18.6 ns at ss_cold and 16.3 to 23.8 ns at the crossings (extracted core); swing 0.886 V at ss_cold; 8 uA gave 0.902 V on the extracted core (docs/failures.md) | signoff sim signoff/kt_core.toml core --corner ss_cold,ff_hot, 2026-12-23; make crossings, 4635ff2, 2026-12-23; signoff run in .ci/run |
| Plan case 1: 19-diode stack undefined after power-up | 1.62 V, -40 C: 85 mV a diode | serious | two equal low-Vt PMOS diodes at VDD/2 | startup bench with well diodes, 1 us and 100 us ramps and EN | covered: settle_us 1.66, 2.08, 1.52 at tt, ss_cold, ff_hot | signoff sim startup, 2026-12-22 |
| Plan case 2: Rf does not isolate VG0 from the masters' gates | 40% of a 32-LSB step missing | serious | the masters' own diode fed by a copy of the reference current, behind Rf-Cf and the hold switch | dac `settle_ns` | covered: settle_ns 52.6, 46.7, 56.3 ns at the corners and at most 67.9 ns at the crossings | signoff run in .ci/run, clean clone, a125142, 2026-12-23; make crossings, 4635ff2, 2026-12-23 (docs/crossings.md) |
| Plan case 3: no bench holds the CKO and ripple rows to the extracted core | 30 fF more on B's capacitor | serious | the core drawn, its analog configuration, the extracted core in every whole-macro run | signoff/kt_core.toml (core_skew, DRC, LVS); the models configuration's layout key for kt_core | covered: signoff/kt_core.toml passes (DRC, LVS, core_skew 0.004, 0.006, 0.005 ns, layout fault caught by LVS) and every subtract and ripple run simulates the extracted core | signoff run in .ci/run, clean clone, a125142, 2026-12-23 |
| Plan case 4: the supply-current row omits the controller | 220 uA of transistors passes | serious | subtract prints only the transistor part (idd_transistor_ua) until the flow's power report exists | row supply_current | open: the flow is not built (signoff/pending) | none |
