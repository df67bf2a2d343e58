# kawtimecal

kawtimecal is a calibrated time-register subtractor for SKY130 at 1.8 V, for the residue stage of
time-to-digital converters and all-digital PLLs. Two master time registers store the widths of the
input pulses CKA and CKB as charge taken from precharged 4 pF MIM capacitors, a common readout
discharges both until their comparators trip, and CKO is high for tCKA - tCKB. A matched replica
register, two flip-flops on the 50 MHz bench clock CKS and a SystemVerilog controller trim the
discharge current through a 7-bit DAC, so that the full-scale discharge time stays at 390 to 400 ns
(20 CKS periods) and no register overflows over process, supply and temperature. A 6-bit offset trim
of register B, found by a binary search at start-up, cancels the A/B mismatch. The technique is the
master-slave replica calibration of "Automatic calibration circuit for time-register-based analog
time-domain circuits" (Journal of Electronic Measurement and Instrumentation, 2025, title
translated), sections 1 and 2.

    T_FS = (1 - f) VDD C / I             f = 1/2, T_FS held at 390 to 400 ns by the replica loop
    CKO  = tCKA - tCKB + (T_FS,B - T_FS,A)

## Block diagram

    CKS ──► kt_pd ── S390, S400, ORD ───────► kt_ctrl (SV, d_cosim) ─┬─ CODE[6:0] ──► kt_dac
            ▲ TROR, TROA, TROB                                        ├─ TRIM[5:0] ──► kt_core (B's trim ladder)
    EN ──► kt_bias ─ IREF ──► kt_mirror ◄── IDAC ─ kt_dac ◄─ VBP      ├─ HOLD ──► kt_mirror (VGN hold switch)
           │ VTS, VBC, VBP      │ VG0 (fast), VGN (held Rf-Cf), VCN   ├─ CKR, CKI ──► kt_gate ─► kt_replica
           │                    ├─VG0─► kt_replica ─► kt_cmp ─► TROR  ├─ PRE, ARM, READ, CKOE ─► kt_gate
           │                    └─VGN─► kt_core (A, B) ─► kt_cmp x2   └─ LOCK, CODE, TRIM ─► pins
    CKA, CKB ─► kt_gate ─ STA, STB ─► kt_core;  TROA, TROB ─► kt_gate ─► CKO

| cell | file | contents |
|---|---|---|
| kt_bias | cells/kt_bias.spice | two equal low-Vt PMOS diodes at VDD/2, 5T OTA loop forcing VDD/2 across a res_high_po, threshold driver with a 10 pF reservoir, start-up, EN power-down |
| kt_dac | cells/kt_dac.spice | 7-bit current steering from VBP: three thermometer MSBs of 16 units, four binary bits |
| kt_mirror | cells/kt_mirror.spice | cascoded reference diode on VG0, VCN bias, the masters' own diode fed by a copy of the reference current, hold switch and Rf-Cf to VGN |
| kt_core | cells/kt_core.spice | registers A and B: 4 pF MIM, precharge and sample switches, 3.2 pF hold MIM, cascode mirror, steering pair, R-2R trim ladder (B's switched by TRIM, A's at mid-scale), comparator input pairs |
| kt_replica | cells/kt_replica.spice | the replica register on VG0, with the masters' capacitor, hold and switches |
| kt_cmp | cells/kt_cmp.spice | hysteretic comparator behind a register's input pair (14 uA tail), with reset and an inverter pair driving its trip line |
| kt_pd | cells/kt_pd.spice | CKS buffer, rising- and falling-edge kit flip-flops sampling the replica, the order flop (TROA clocks, TROB data) |
| kt_gate | cells/kt_gate.spice | kit gates for steering, CKO, the hold and trim drivers, pin buffers |
| kt_ctrl | rtl/kt_ctrl.sv | cycle and frame counters, code search, tracking and re-search, offset trim search, LOCK, enable wait, clock gates on the registers that change only at decisions |
| kawtimecal | cells/kawtimecal.spice | top level with the controller in ngspice's d_cosim |
| model | model/*.sv | the real-number model, one module a block around rtl/kt_ctrl.sv (doc/model.md) |
| flow | flow/ | the controller through the kit's stock OpenROAD flow on sky130_fd_sc_hd (doc/controller.md) |

## Pins

| pin | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| EN | in | high: bias, replica and controller run; low: bias, replica and controller off, controller in reset |
| RST_N | in | low resets the controller; its release starts the code and trim searches |
| CKS | in | 50 MHz, 40 to 60% duty |
| CKA, CKB | in | pulses of 0 to 300 ns inside ARM |
| CKO | out | pulse of tCKA - tCKB during READ of a conversion frame |
| ARM | out | high while input pulses are accepted (periods 4 to 20 of a 50-period frame) |
| LOCK | out | high once the code search has ended in the 390 to 400 ns window; low after reset, EN low or a re-search |
| CODE[6:0] | out | the applied DAC code |
| TRIM[5:0] | out | the applied offset trim of register B (32 is mid-scale) |

After EN rises the controller waits 7 cycles of 500 ns (3.5 us, WAIT_CYCLES in rtl/kt_ctrl.sv), 1.44
times the slowest bias start-up met, 2.44 us in 16 mismatch samples at the slowest crossing, sf_lv
(2.34 us nominal; doc/crossings.md); the precharge and threshold sample phases run through the wait.
RST_N is synchronised by two flip-flops, and period 0 of cycle 0 begins at the second CKS rising edge
after its release, once the wait is over. A calibration cycle is 25 CKS periods. From the release
the masters make one comparison a cycle with no input (READ from period 4 to 24) while the replica's
code is searched; conversion frames of two cycles (1 us) begin at the first even cycle after both
searches have ended and the trim has been still for a whole cycle. LOCK comes with the code search
alone. Release RST_N no sooner than 3.5 us after VDD and EN are up. EN may be tied high or rise
with VDD: whatever state the controller's counters power up in, the wait ends no later than it does
after a rising edge of EN.

## Results

The figures come from `signoff run` as `.ci/run` calls it, on a clean clone of commit c4c279a with
../shared beside it and an empty HOME, on 2026-12-25, on all eight cores; a clean clone of 54565a4
(a copy of ../shared beside it, 2026-12-25) gave the same figures. Every figure but the
controller's (its current and slack) equals that of the two CI runs of 7bef3f8 (2026-12-24, on two
and on six cores), and the tt subtract run made the same 246,458 iterations.
Every whole-macro run (subtract, ripple, the model's transistor run) simulates kt_core from its
drawn layout as Magic extracts it (capacitance only); the other blocks are schematic, so signoff
labels the rows "met on the schematic". The mismatch column is 16 fixed-seed samples at tt for
subtract and 30 for dac. The whole-macro decks integrate with gear at a step of 1 ns at most and a
charge floor (chgtol) of 3e-15, and each run fails when S390, S400 or ORD changes more than 3 ns
after its clock's edge or a comparator output changes more than once between two edges of its
reset (design review N1 and N4). doc/datasheet.md gives every row with its source.

| figure | tt | ss_cold | ff_hot | mismatch, tt | limit |
|---|---|---|---|---|---|
| CKO at 240/50 ns | 189.99 ns | 190.00 ns | 190.00 ns | 189.88 to 190.32 ns | 182.4 to 197.6 ns |
| CKO at 110/100 ns | 9.99 ns | 9.90 ns | 10.00 ns | 9.87 to 10.37 ns | 8 to 12 ns |
| CKO at 300/0 ns | 300.25 ns | 300.69 ns | 300.00 ns | | 288 to 312 ns |
| lock from reset release | 4.10 cycles | 5.10 cycles | 3.10 cycles | 1.10 to 5.10 cycles | 8 cycles |
| capacitor swing | | 0.867 V | | | 0.9 V at ss_cold |
| CKO shift under ripple | 0.32 ns | 0.93 ns | 0.69 ns | | 2 ns |
| supply current: transistors + controller | 133.15 + 61.20 = 194.35 uA | | | | 250 uA at tt |
| DAC DNL | 0.003 LSB | 0.054 LSB | 0.035 LSB | 0.308 LSB worst of 30 | 0.5 LSB |
| bias loop phase margin, worst of its three loops | 81.9 deg | 80.7 deg | 83.3 deg | | 55 deg |
| bias start-up | 1.80 us | 2.18 us | 1.67 us | | 20 us |
| model CKO against transistors at 240/50 ns | 0.012 ns | | | | 1 ns |
| model's locked code against transistors' (both 72) | 0 LSB | | | | 2 LSB (project row) |
| model's replica discharge against transistors', open loop, code 71 | +0.096 ns | | | | 0.25 ns (project row) |
| model's READ to TROA against transistors', open loop, code 71 | -0.063 ns | | | | 0.25 ns (project row) |
| model's own CKO at 240/50 ns | 190.00 ns | 190.00 ns | 190.02 ns | | 182.4 to 197.6 ns (project row) |
| re-lock after 1.8 to 1.62 V in 1 us, model | 3.54 cycles | 3.54 cycles | 3.54 cycles | | 24 cycles (stretch) |
| controller bench failures | 0 | | | | 0 |
| controller reset test failures (Icarus) | 0 | | | | 0 |
| controller setup and hold slack, slow and fast, 5% derate | 0.67 and 0.09 ns | | | | 0 ns |
| controller routed violations | 0 | | | | 0 |
| replica settling after a 64-LSB step | 52.6 ns | 46.7 ns | 56.3 ns | | 80 ns (design review R1) |
| offset trim code after start-up | 32 | 32 | 32 | 26 to 48 | 0 to 63 |
| hold error 2 ns before a sample's end | 0.026 mV | 0.027 mV | 0.391 mV | 0.027 mV worst | 0.5 mV (design review L1) |
| hold error at the sample gate's edge | 0.37 mV | 0.51 mV | 0.51 mV | 0.40 mV worst | includes the switches' turn-off |
| each hold against the tap after the first trial's sample (A, B, replica) | -0.06, -0.06, -0.35 mV | -0.16, -0.16, -0.48 mV | -0.23, -0.23, -0.51 mV | | within the run's hold error (design review S1) |
| longest flop clock-to-Q in the subtract run | 0.24 ns | 0.42 ns | 0.17 ns | 0.25 ns | 3 ns (the benches' check) |
| core A/B skew (core bench, extracted) | 0.006 ns | 0.0003 ns | 0.006 ns | | 0.25 ns (kt_core.limits.toml) |
| comparator delay after the crossing (core bench, extracted) | 19.4 ns | 16.3 ns | 21.9 ns | | 25 ns at ss_cold (design review M5) |

Both configurations end SIGNOFF PASS. kawtimecal: every one of the 24 rows is met, and its four
faults are caught (a shorted DAC segment by dac_dnl, one of register B's master units at L = 12 um
by the model's own CKO, a trim search that keeps the wrong half by ctrl_bench, an enable wait that
counts until it equals its end by ctrl_reset).
signoff/kt_core.toml: zero DRC errors (KLayout deck and Magic), an LVS match, core_skew at every
corner, and the layout fault (a master unit of B left open) caught by LVS. The drawn core is
199.0 by 96.8 um, 19,292 um2 (doc/plots/kt_core_layout.png, made by `make layout-png`).
`signoff run --release` on signoff/kawtimecal.toml and then on signoff/kt_core.toml, in the clone
of 54565a4 after its CI (2026-12-25), ends SIGNOFF PASS on both: 24 of 24 rows with the figures
above and 4 of 4 faults, and kt_core's six checks. The 16 ss_cold samples of the subtract bench (the ss_cold half
of `make mismatch-corners`, 7bef3f8) meet both mismatch rows and swing 0.861 to 0.872 V
(doc/long-runs.md).

Long runs outside CI are recorded in doc/long-runs.md with their commits, failures too. With gear
and the 7-cycle wait (2026-12-23): `make enable` locks 9.1 cycles after each enable at ss_cold
against W + 8 = 15; `make sweep` keeps CKO within 0.28 ns of tCKA - tCKB from 0 to 300 ns at tt
(doc/plots/cko_error.png); `make kept-case` runs the 4635ff2 deck that locked in 8.10 cycles
through a kit latch's flip, which fails the check as it stood and locks in 4.10 cycles with gear
and chgtol 3e-15 (c5a97a5, 2026-12-24);
`make duty` meets every row with CKS at 40% and 60% duty at the three corners (design of 02fcb0a,
2026-12-24); `make startup-samples` holds the start-up to 2.44 us in 16 samples at sf_lv against the 2.69 us
that the wait allows; `make model-step` compares the model with the transistors through the
supply step (relock 5.54 cycles in the model and 4.54 in the transistors at tt, the model locked at
68 there against the transistors' 71; design of 02fcb0a, 2026-12-24); `make model-ramps` runs the model through supply and temperature ramps of 2 ms
(doc/plots/model_ramp_*.png); `make noise` gives the noise estimate of doc/datasheet.md. Older long
runs (make mismatch-corners and mismatch-64 on the extracted core at commit 4635ff2, make
bridge-delay on the schematic core) are recorded there too. The trim range is 5.5 sigma of the
trim-code spread at tt over 64 samples and, at ss_cold on the 3.2 pF registers, 4.6 and 5.1 over
two runs of 16 and 5.2 by the core bench's 64 (listed, trim_range; doc/attempts/trim_range.md).
The hold error at the sample gate's edge, a design-review target that no locked row holds, is
listed in doc/design_review.rst and doc/attempts/.

## Sign-off

The project needs the `signoff` command installed on the machine (it is not part of this
repository), ngspice 45 with d_cosim, Verilator, Icarus Verilog, Magic, Yosys, OpenROAD with the
OpenROAD flow scripts under FLOW_HOME, Tcl and the sky130A kit under PDK_ROOT. `signoff run` holds
every figure to the specification's locked limits in signoff/kawtimecal.limits.toml and
signoff/kt_core.limits.toml; its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which names every
limit not yet met and every part not yet built; rows there whose keys have no colon are the
project's own (trim_range, ci_budget) and are not checks of signoff.

    make all      # the d_cosim library and the controller's flow (build/flow, its power report)
    make demo     # the whole macro at tt, ss_cold and ff_hot, each row at its own corners (about 10 minutes on 3 cores)
    make test     # measurement tests, then signoff run on every configuration

`make sim BENCH=dac CORNER=ss_cold` runs one bench at one corner, `make model` the model bench at
tt, `make ctrl_bench` the controller's bench, `make crossings` each block's shortest bench at the
crossings, `make layout` draws the core, `make plots` redraws the datasheet's curves from recorded
runs (it installs Debian's gnuplot-nox if it is missing), and `make mismatch-64`,
`mismatch-corners`, `enable`, `sweep`, `duty`, `kept-case`, `startup-samples`, `model-step`, `model-ramps`,
`noise` and `bridge-delay` are the recorded long runs. CI (`.ci/run`) installs the Debian packages
it uses, checks for the tools of the machine image, builds the d_cosim library and the controller's
flow from source and runs `make test`.

## Where the time goes

`.ci/run` on a clean clone of 7bef3f8 (2026-12-24), restricted to two cores (`taskset -c 0,1`),
took 171.7 minutes; `/usr/bin/time -v` around it gave 318.9 minutes of user and 1.7 of system CPU
time, 320.6 core-minutes. A second clean clone restricted to the other six cores (`taskset -c
2-7`), started a minute later, took 59.9 minutes and 289.1 core-minutes (287.3 user, 1.7 system)
with six simulations at once. The eight cores were loaded throughout (the two CIs, then the
six-core clone's release run and the ss_cold samples beside the two-core run), so those seconds
carry that load; the counts below do not. `.ci/run` on a clean clone of c4c279a (2026-12-25) on all
eight cores, with nothing else running, took 65.0 minutes and 383.8 core-minutes (381.7 user, 2.1
system), of which the four faults took 835 s of wall time; its tt subtract run made the same
246,458 iterations as in the two-core run. A clean clone of 54565a4 on all eight cores took 64.5
minutes and 382.7 core-minutes (380.6 user, 2.1 system). All four are green. Against the budget, 180
core-minutes and 30 minutes on 8 cores, with a 2-core run within 100 minutes, all four miss: a
2-core CI machine would run past its 120 minutes. The budget is missed and listed (ci_budget in
signoff/pending, doc/attempts/ci_budget.md). Summing each simulation's ngspice time (`rusage all`, one thread a run)
in the two-core run's folders:

| configuration and part | runs | core-minutes (ngspice time) |
|---|---|---|
| kawtimecal: subtract, tt, ss_cold, ff_hot and 16 mismatch samples | 19 | 150.0 |
| kawtimecal: ripple, tt, ss_cold, ff_hot | 3 | 51.3 |
| kawtimecal: the three faults (1,650 s of wall time; the model's fault with its own block runs 21.6, the logic fault 6.5) | 3 | 28.1 |
| kawtimecal: model-only bench, three corners | 3 | 20.5 |
| kawtimecal: model bench, its core and cycles decks at three corners (its blocks and logic decks and the transistor run at tt print no counts) | 6 | 15.9 |
| kawtimecal: ctrl_bench (its own tt block runs and two Icarus benches) | 1 | 5.6 |
| the model bench's decks without counts, dac (three corners and 30 samples), startup, ota_loop, ctrl_reset, ctrl_flow, kt_core with its fault, the controller's flow, the layout, the builds and the measurement tests | | the rest, about 49 |

Nearly all of it is the whole-macro transient runs of the complete circuit with the extracted core
and the controller in d_cosim. Their cost follows their simulated time: every microsecond holds
about 4,500 accepted time points, 78% of them within 1.5 ns of a CKS edge, where the step falls to
10 to 30 ps while the kit cells on CKS switch (doc/long-runs.md, "Run cost"). Each run prints
ngspice's counts (`rusage all`) in its log. Two changes cut them, each held to the same lock
cycles and CKO within 0.05 ns of the figures before it, with the flops clean at the three corners;
two later changes raised them again:

| change | nominal tt subtract run, iterations |
|---|---|
| none (c46aefa) | 288,554 (72,699 time points) |
| the subtract deck's controller waits two cycles from the operating point (design review S1) | 231,975 (58,209) |
| and the frames in turn 240/50, 110/100, 300/0 ns, the run ended after the last judged one | 205,071 (51,518) |
| the registers redrawn with 3.2 pF holds and the comparators' output buffer (design review S2) | 209,516 (52,374) |
| chgtol 3e-15 against kit latch flips (the project's CI on 29cb6ea lost two figures to them) | 246,458 (68,820) |

A mismatch sample simulates 7.3 us against about 10 us at c46aefa. The charge floor was raised to
2e-14 for 10% less and dropped after a kit flop flipped under it at ff_hot with CKS at 60% duty;
at the default, two runs of the project's CI on 29cb6ea (ripple at ff_hot, subtract at tt sample
16) lost their figures to flips, and the decks now run at 3e-15, 16 to 20% more iterations a run
(doc/failures.md). The model's parameters now come from a core deck in the macro's cycles as well
(design review Q1, S4), about 4 core-minutes for each of the seven model runs, faults included.
The model bench's transistor run ends after its first locked 240/50 frame. The whole-macro decks
are the only d_cosim users: ngspice 45 crashes with two d_cosim instances in one run.

## Documents

doc/datasheet.md is the datasheet. doc/design_review.rst holds the design review's findings and
the tests that cover them, doc/failures.md the design failures met and their fixes,
doc/long-runs.md and doc/crossings.md the recorded runs outside CI, doc/model.md the real-number
model, doc/controller.md the controller's flow, power and benches, and doc/attempts/ the attempts
on rows still unmet.
