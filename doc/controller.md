# Controller: flow, power and benches

rtl/kt_ctrl.sv is taken through the kit's stock OpenROAD flow on sky130_fd_sc_hd (`make flow`, a
step of `make all`, into build/flow/). flow/config.mk sets the slow (ss_n40C_1v60) and fast
(ff_n40C_1v95) Liberty corners, a hold margin of 0.1 ns, OR_SEED 1 and a clock tree of clkbuf_2
and clkbuf_4 cells. flow/kt_ctrl.sdc holds CKS at 50 MHz, a 5% derate, the inputs as the kit
flip-flops and buffers of kt_pd drive them, and a 5 ns output budget into the kit gates of kt_gate.
Each output carries its own load: the input pins of the kit cells that it drives in kt_dac and
kt_gate (the largest of the three Liberty corners for late paths, the smallest for early paths) and
15 fF for 150 um of wire. CODE[6] is the heaviest at 30.4 fF (seven decoder inputs and two buffers).
The fast Liberty corner is ff_n40C_1v95, the kit's highest supply: 1.95 V against the macro's 1.98 V
corner, so the fast corner's hold slack is taken 30 mV below the supply range's top. flow/report.tcl
then reads the routed design with its extracted parasitics and writes the slack at both corners, the
count of unconstrained endpoints and the power at tt. An endpoint with no constraint has no slack,
so the ctrl_flow bench fails when that count is not zero. The power uses the activity of the routed netlist itself,
simulated in Icarus with the kit's functional cell models (flow/activity_tb.sv: locked, 20 frames
of 240/50 ns, no code step; zero delay, so glitches are not counted).

The search, tracking and trim registers change only at a decision edge, and the four captures only
at the edge that ends period 24: they run on two kit clock gates (sky130_fd_sc_hd__dlclkp_1), which
also pass every edge while the controller is in reset.

## Results

From `make flow FLOW_CORES=2` on the controller of commit ae1bbd0, 2026-12-25 (`tclsh
benches/ctrl_flow.tcl` and the flow's own reports); CKI's delay from OpenSTA on the same routed
design.

| figure | value |
|---|---|
| instances | 496: 54 flip-flops, 2 clock gates, 17 clock buffers, 67 timing-repair buffers, 102 tap cells and the logic |
| area | 4030 um2 at 52% utilisation |
| worst setup slack | 0.67 ns at the slow corner (an output: CODE[6], 4.08 ns after CKS) |
| worst hold slack | 0.090 ns at the fast corner |
| unconstrained endpoints | 0 |
| router violations | 0, and no antenna violation |
| power at tt | 110.2 uW: flip-flops 53.1, clock tree and gates 43.2, logic 13.8 |
| current at tt | 61.20 uA at 1.8 V |
| CKI after its CKS edge | 1.35 ns at tt, 2.69 ns at the slow corner |
| flow time | 155 s wall and 3.5 core-minutes on 2 cores |

The controller's current is added to the transistors' in the subtract bench's idd_ua. Before the
clock gates the controller drew 117.4 uA (doc/failures.md).

The wait counter and the period counter are cleared by EN alone, so with EN tied high they start
from their power-up state. The wait counter counts up to its end and the period counter wraps from
any count past 24, so a power-up state can only shorten the wait: cycle 0 begins at the second CKS
edge after a release 3.5 us from power-up, as after an EN rise.

## Benches

| bench | what it runs | figure |
|---|---|---|
| ctrl_flow | benches/ctrl_flow.tcl reads build/flow's timing, route and power reports; it fails on an unconstrained endpoint | setup_slack_ns, hold_slack_ns, route_violations |
| ctrl_reset | two benches in Icarus (four-state), failures summed: benches/ctrl_reset.sv, EN low with X on every other input, EN high with RST_N low and X data through the wait, the release, with X, Z or a wrong reset value on any output a failure; benches/ctrl_powerup.sv, EN high and CKS running from power-up with no EN edge, the enable synchroniser, period counter and wait counter set in place of X (every one of the wait counter's 16 states, at a typical replica and at the longest search), RST_N released 3.5 us after power-up, with cycle 0 later than the second CKS edge after the release or LOCK later than 8 cycles after it a failure | failures, worst_powerup_lock_cycles |
| ctrl_bench | two self-checking benches in Icarus around the same rtl/kt_ctrl.sv, failures summed (below) | failures |

ctrl_bench (benches/ctrl_bench.tcl) first makes the real-number model's parameters from its own
block runs at tt (`tclsh benches/model.tcl ctrl`: benches/model_blocks.sp and benches/model_core.sp
through signoff's header and netlist, kt_core extracted), writes them to model.params in its run
folder, then runs two benches:

| plant | bench | checks |
|---|---|---|
| the real-number model (model/, doc/model.md) | benches/ctrl_bench_model.sv | the code search from needed codes -4 to 131 in quarter-LSB steps, set by scaling the replica's capacitor, against the window codes from the model's own trip time per code, the window's edges at S390's and S400's sampling instants less the phase delay (kt_pd_m, kt_macro_m); lock within 8 cycles; one LSB a cycle when tracking; restart at saturation; the trim against B's gain over -2% to +2%; five frames; VGN held through each frame; a 100 mV ripple for 40 cycles; VDD from 1.8 to 1.62 V in 1 us; EN and RST_N |
| behavioural replica, masters and glue | benches/ctrl_bench.sv | the same kinds of check with trip times set exactly, plus scripted phase codes (a given search path, the lock rules, twelve same-side results, a wrong first trial), an edge-by-edge reference of the sequencer, the enable wait with RST_N released inside and after it, masters silent in the window, and comparator edges in the window's last 0.35 ns |

It prints each bench's worst lock, worst trim error and restarts, model_checks, model_failures,
plant_checks, plant_failures, and failures, their sum. Each bench has a limit on its simulated time
(20 ms in the model, 8 ms in the plant, which ends at 5.2 ms): a wait that never ends counts one
failure and prints the figures reached so far (tests/cases/ctrl_bench_hang.patch, run by
tests/ctrl_sim_test.tcl, stops the plant's masters and checks it). The plant's supply step reads the
replica up to 7.5 LSB early through the ramp and back within eight cycles, as the transistors do
(doc/long-runs.md, make model-step: 14 ns early at the ramp's end, about 6.5 LSB at code 72). A block run that fails, a compile or
simulation that fails, or a missing count ends it with no failures line. signoff gives a command
bench with no corners the typical corner's header, so the model's parameters are those of tt; the
model bench runs the controller inside the model at all three corners.

`make ctrl_bench` (`signoff sim signoff/kawtimecal.toml ctrl_bench --corner tt --samples 0`, the
controller of commit ae1bbd0, 2026-12-25): failures 0, model_checks 9106, plant_checks 579158,
worst lock 7.11 cycles in both plants, worst trim error 1 step.

`make ctrl_reset` (`tclsh benches/ctrl_reset.tcl`, commit ae1bbd0, 2026-12-25): 0 failures in
1228 reset checks and 96 power-up checks. The latest lock after a release 3.5 us from power-up is
7.10 cycles, at the longest search, the same as after an EN rise. The ctrl_reset fault
(tests/faults/ctrl_wait_wraps.patch) restores a wait counter that counts until it equals its end:
a power-up state of 8 to 15 then wraps through the counter's range, and the power-up bench counts
29 failures, with cycle 0 up to 7.44 cycles late and LOCK up to 14.26 cycles after the release.

The ctrl_bench fault (tests/faults/ctrl_trim_wrong_half.patch) makes the trim search keep the wrong
half, which ends the trim far from the balance: on a copy of commit 58ba902 with the patch applied,
`signoff sim signoff/kawtimecal.toml ctrl_bench --corner tt` counts 68 failures, 14 inside the
model (the trim at 0 for every B offset from -2% to +2%, worst trim error 63 steps) and 54 in the
behavioural plant.
