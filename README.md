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
| kt_core | cells/kt_core.spice | registers A and B: MIM, precharge and sample switches, hold MIM, cascode mirror, steering pair, R-2R trim ladder (B's switched by TRIM, A's at mid-scale), comparator input pairs |
| kt_replica | cells/kt_replica.spice | the replica register on VG0 |
| kt_cmp | cells/kt_cmp.spice | hysteretic comparator behind a register's input pair, with reset |
| kt_pd | cells/kt_pd.spice | CKS buffer, rising- and falling-edge kit flip-flops sampling the replica, the order flop (TROA clocks, TROB data) |
| kt_gate | cells/kt_gate.spice | kit gates for steering, CKO, the hold and trim drivers, pin buffers |
| kt_ctrl | rtl/kt_ctrl.sv | cycle and frame counters, code search, tracking and re-search, offset trim search, LOCK, enable wait |
| kawtimecal | cells/kawtimecal.spice | top level with the controller in ngspice's d_cosim |

## Pins

| pin | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| EN | in | high: bias, replica and controller run; low: all off (0.21 uA at ff_hot) |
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
alone. Release RST_N no sooner than 3.5 us after VDD and EN are up.

## Results

Extracted core: every whole-macro run (subtract, ripple, samples too) simulates kt_core from its
drawn layout as Magic extracts it (layout/kt_core.tcl, capacitance only); the other blocks are
schematic, so signoff labels the rows "met on the schematic". The block benches (dac, ota_loop,
startup) do not contain kt_core; the core bench does (extracted). The figures come from `signoff
run` as `.ci/run` calls it, on a clean clone of commit a125142 with ../shared beside it, on
2026-12-23; the mismatch column is 16 fixed-seed samples at tt for subtract and 30 for dac. Hold
error, trim code, settling and CKO at 0/0 ns are the benches' unjudged figures from the same run.
The table's figures predate the 7-cycle enable wait and the checked run settings below. The
whole-macro benches now integrate with gear at a 1 ns step at most, and each fails
when S390, S400 or ORD changes more than 3 ns after its clock's edge or a comparator output changes
more than once between two edges of its reset (design review N1 and N4; doc/long-runs.md).

| figure | tt | ss_cold | ff_hot | mismatch, tt | limit |
|---|---|---|---|---|---|
| CKO at 240/50 ns | 189.97 ns | 189.97 ns | 190.01 ns | 189.72 to 190.40 ns | 182.4 to 197.6 ns |
| CKO at 110/100 ns | 10.01 ns | 9.90 ns | 9.99 ns | 9.75 to 10.46 ns | 8 to 12 ns |
| CKO at 300/0 ns | 300.25 ns | 300.77 ns | 300.00 ns | | 288 to 312 ns |
| CKO at 0/0 ns | 0 ns | 0 ns | 0 ns | | not judged |
| lock from reset release | 4.10 cycles | 2.10 cycles | 4.10 cycles | 3.10 to 6.10 cycles | 8 cycles (8.10 once at tt at 4635ff2: a latch flip, doc/failures.md) |
| capacitor swing | | 0.886 V | | | 0.9 V at ss_cold |
| CKO shift under ripple | 0.13 ns | 1.37 ns | 0.72 ns | | 2 ns |
| transistor supply current | 125.7 uA | 110.2 uA | 151.2 uA | | 250 uA with the controller, whose share is not known yet |
| DAC DNL | 0.003 LSB | 0.054 LSB | 0.035 LSB | 0.308 LSB worst of 30 | 0.5 LSB |
| bias loop phase margin (worst loop) | 81.9 deg | 80.7 deg | 83.3 deg | | 55 deg |
| bias start-up | 1.80 us | 2.18 us | 1.67 us | | 20 us (and 3.5 us / 1.3 at every crossing: doc/crossings.md) |
| replica settling after a 64-LSB step | 52.6 ns | 46.7 ns | 56.3 ns | | 80 ns (design review R1) |
| offset trim code after start-up | 32 | 32 | 32 | 24 to 42 | 0 to 63 |
| hold error 2 ns before a sample's end | 0.035 mV | 0.052 mV | 0.217 mV | | 0.5 mV (design review L1) |
| hold error at the sample gate's edge | 0.62 mV | 0.90 mV | 0.24 mV | | includes the switches' turn-off |
| core A/B skew (core bench, extracted) | 0.004 ns | 0.006 ns | 0.005 ns | | 0.25 ns (kt_core.limits.toml) |
| comparator delay (core bench, extracted) | 21.3 ns | 18.6 ns | 23.9 ns | | 25 ns at ss_cold (design review M5) |

signoff/kt_core.toml ends SIGNOFF PASS in the same run: zero DRC errors (KLayout deck and Magic),
an LVS match, core_skew at every corner, and the layout fault (a master unit of B left open,
tests/faults/core_master_unit_open.patch) caught by LVS. The drawn core is 16,250 um2
(doc/plots/kt_core_layout.png, made by `make layout-png`).

Long runs outside CI are recorded in doc/long-runs.md with their commits. On the extracted core
with the benches' 1 ns step (commit 4635ff2, 2026-12-23): `make mismatch-corners` (16 samples at
ss_cold and 16 at ff_hot, all within both mismatch rows: 189.52 to 190.52 ns and 9.36 to 10.61 ns),
`make mismatch-64` (64 samples at tt, all within both rows: 189.73 to 190.42 ns and 9.73 to
10.50 ns; its nominal run locked at 8.10 cycles through a kit latch's flip, which the benches'
check now catches and gear reads right: `make kept-case`),
`make enable` (lock 7.1 cycles after each enable at ss_cold against 13) and `make sweep` (CKO
error within 0.25 ns from 0 to 300 ns at tt). With gear and the 7-cycle wait (commit 26ed12b,
2026-12-23), each read by the flop and comparator check: `make enable` locks 9.1 cycles after each
enable against W + 8 = 15, `make sweep` keeps CKO within 0.28 ns of tCKA - tCKB, `make kept-case`
fails the check as it stood and locks in 4.10 cycles with gear, and `make startup-samples` holds
the start-up to 2.44 us against the 2.69 us that the wait allows. The trim range is 5.5 sigma of the trim-code spread
at tt over 64 samples, 5.0 at ss_cold over 16 (listed, trim_range; doc/attempts/trim_range.md). Earlier, on the schematic core at the former 2 ns
step: `make bridge-delay` (design review R7: the same search with 0.05 and 1 ns bridges). Each
block's shortest bench at the crossings of the ranges is in doc/crossings.md (commit 4635ff2).
The hold error at the sample gate's edge, a design-review target that no locked row holds, is
listed in doc/design_review.rst and doc/attempts/.

## Sign-off

The project needs the `signoff` command installed on the machine (it is not part of this
repository), ngspice 45 with d_cosim, Verilator, Icarus Verilog, Magic, Tcl and the sky130A kit under
PDK_ROOT. `signoff run` holds every figure to the specification's locked limits in
signoff/kawtimecal.limits.toml and signoff/kt_core.limits.toml; its last line is the verdict, and
only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
signoff/pending, which names every limit not yet met and every part not yet built.

    make demo     # the whole macro at tt: lock cycles and CKO widths (about 5 minutes)
    make test     # measurement tests, the controller bench, and signoff run on every configuration

`make sim BENCH=dac CORNER=ss_cold` runs one bench at one corner, `make crossings` each block's
shortest bench at the crossings, `make mismatch-core` the untrimmed A/B spread of the core,
`make layout` draws the core, and `make mismatch-64`, `mismatch-corners`, `enable`, `sweep` and
`bridge-delay` are the recorded long runs. CI
(`.ci/run`) installs the Debian packages it uses, builds the d_cosim library from source and runs
`make test`.

## Where the time goes

`.ci/run` on a clean clone took 20.3 minutes on 8 cores (2026-12-23, commit a125142); `time` around
it gave 142.7 minutes of user and 0.8 of system CPU time, about 144 core-minutes against the 180
budget, so a 2-core machine needs about 75 minutes. The run before it, on 9c7ea89 (the same
figures), took 22.0 minutes and about 161 core-minutes: the machine's load moves these by about 10%.
Summing each simulation's wall time in the a125142 run's folders (one thread a run, eight at
once) gives 141 core-minutes. Nearly all of it is the whole-macro transient runs, each up to 11 us
of the complete circuit with the extracted core and the controller in d_cosim:

| configuration and part | runs | core-minutes (sum of run wall times) |
|---|---|---|
| kawtimecal: subtract, tt, ss_cold, ff_hot (6.2 to 6.6 each) and 16 mismatch samples (5.3 each on average) | 19 | 103.8 |
| kawtimecal: ripple, tt, ss_cold, ff_hot | 3 | 21.4 |
| kawtimecal: dac, three corners and 30 samples | 33 | 11.8 |
| kawtimecal: startup and ota_loop | 6 | 3.1 |
| kt_core: core bench at three corners | 3 | 0.9 |
| DRC, LVS, extraction, the two faults, the layout, the controller bench, the measurement tests, builds | | the rest, about 3 |

Two changes since that run add time, measured on single runs but not yet in a CI run: gear at
the 1 ns step takes 22 to 23% more wall time than the trapezoidal rule (the kept case at tt, four
runs side by side: 395 against 323 s; subtract at ff_hot: 440 against 357 s; doc/long-runs.md), and
the 7-cycle enable wait adds 1 us of simulated time to every whole-macro run, about 0.5
core-minute each. On the a125142 run's 125 core-minutes of subtract and ripple runs that is about
28 and 13 more, some 185 core-minutes for the whole CI before the model, flow and logic add their
25 or so: over the 180 budget, with no remedy chosen yet.

The 1 ns step takes more time points than the former 2 ns (8% more in one ff_hot run that was
counted). A mismatch sample ends once it has its 240/50 and 110/100 frames, which
its rows judge, when its first locked frame is a 240/50 one (every sample so far), and so costs
about a sixth less than a nominal run (5.3 against 6.2 to 6.6 minutes in the a125142 run), which measures all four frames. Each run ends on a frame
counter, runs with `.options klu`, and saves only the nodes it measures. A whole-macro run on the
extracted core costs about 1.26 times one on the schematic core (ngspice on the same deck to 5 us,
172 against 137 s, 2026-12-23). The whole-macro decks are the only d_cosim users: ngspice 45
crashes with two d_cosim instances in one run.

## Documents

doc/design_review.rst holds the design review's findings and the tests that cover them, doc/failures.md
the design failures met and their fixes, doc/crossings.md the block benches at the crossings,
doc/attempts/ the attempts on rows still unmet.
