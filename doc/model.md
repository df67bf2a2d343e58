# Real-number model

The model in model/ is a SystemVerilog description of the macro in which every analog block is
replaced by its equations, and the controller is rtl/kt_ctrl.sv itself, unchanged. Its parameters
are not typed in: the model bench takes them from short transistor runs of the blocks at the
corner, so the model follows whatever the circuits do at that corner, including a slip in one
register. It runs in Icarus Verilog 13 (`iverilog -g2012`), with real-valued ports, about 10,000
times faster than the whole-macro transient.

## Blocks

| module | block | equations |
|---|---|---|
| kt_bias_m | kt_bias | I1 = VDD / 2R (1 + a_V (VDD - VDD_ref)) (1 + a_T (T - T_ref)) behind a first-order lag tau_bias; VTS = VDD/2 + offset + b_V (VDD - VDD_ref) + b_T (T - T_ref) behind the threshold driver's lag tau_VTS; in a cycle whose PRE follows n master trips, VTS is n/2 droop_M lower as the masters' sample ends and n/2 droop_R lower as the replica's ends |
| kt_dac_m | kt_dac | I_master(code) and I_replica(code) from a table of 128 entries per gate line, scaled by I1 / I1_ref |
| kt_mirror_m | kt_mirror, B's trim | replica gate VG0: first-order lag tau_G0; master gate VGN: a dead time t_GN, then a first-order lag tau_GN held while HOLD is high (ARM and READ); I_A = g_A I_GN, I_B = g_B I_GN (1 + s (TRIM - 32)), I_R = g_R I_G0 |
| kt_reg_m | one register (A, B or R) | at the end of PRE (CKR for R): V = V_P = VDD, V_T = VTS + pedestal; dV/dt = -I/C while steered; the comparator decides when V falls below V_T - V_os, TRO rises t_d later, and PRE (CKR) resets it; a trip marks the hold as pulled down until its next sample ends |
| kt_pd_m | kt_pd | S400 takes TROR at its sampling instant after CKS rising, S390 at its instant after CKS falling (the clock buffers' delay less the flop's setup); ORD samples TROB on TROA rising |
| kt_ctrl | kt_ctrl | rtl/kt_ctrl.sv, instance `ctrl` |
| kt_macro_m | kawtimecal | the blocks above and kt_gate's logic: STA = ARM CKA + READ !TROA (B alike), STR = CKI !TROR, CKO = READ CKOE (TROA xor TROB); the controller's outputs reach the blocks and pins t_phase after the CKS edge, as through kt_pd's clock buffers and the d_cosim bridges |

The pedestal is the held threshold less VTS's operating point, taken in the macro's 25-period
cycles where no master discharge precedes the sample: every sample starts from a hold that fell
in its own discharge and takes charge from the 10 pF reservoir, and the threshold driver has not
restored VTS by the sample's end, so the held threshold sits 0.5 to 1.5 mV under VTS's operating
point at tt. A master that trips leaves its hold about 17 mV low (the pair pulls it as the
capacitor passes), and at its next PRE it takes that charge back from the reservoir too: the
thresholds sampled then sit droop_M (masters) and droop_R (replica, whose sample ends 20 ns later)
lower, 0.46 and 0.57 mV at tt, which in the code search is 0.25 ns of the replica's discharge.
V_os is the fall of the hold node before the trip (the pair's common source pulls it down as the
capacitor approaches it), measured as a voltage. The comparator's hysteresis, any offset of the
nominal circuit and kt_gate's steering delay are inside t_d, which is the deck's time from the
phase edge (CKI, READ) to TRO less the model's ramp to the crossing. Each register has its own
current and its own V_os, pedestal and t_d, so a slip in one register moves only its own trip. C is
common to the three registers and is defined by register A (g_A = 1): any difference of B or R, in
capacitor or mirror, appears as g_B or g_R.

## Interface

    module kt_macro_m (input real vdd, input real temp_c, input logic en, rst_n, cks, cka, ckb,
                       output logic cko, arm, lock, output logic [6:0] code, output logic [5:0] trim);

| port | direction | description |
|---|---|---|
| vdd | in, real | supply in volts |
| temp_c | in, real | temperature in C; the slopes of kt_bias_m apply from the corner's temperature |
| en | in | as the EN pin; drive it low across time 0 (or a CKS edge), since it is the controller's only reset of its counters |
| rst_n, cks, cka, ckb | in | as the pins |
| cko, arm, lock, code, trim | out | as the pins |

Sources, in this order: model/kt_params.sv, kt_bias_m.sv, kt_dac_m.sv, kt_mirror_m.sv,
kt_reg_m.sv, kt_pd_m.sv, kt_macro_m.sv, rtl/kt_ctrl.sv, then the bench. The model files use
`timescale 1ns / 1fs`; at picosecond precision two registers that trip within a picosecond tie,
and the order flop then reads the tie.

Parameters are read at time 0 from the file named by `+kt_params=PATH`, one `name = value` line
each; a missing file or name stops the run with `$fatal`. The model bench writes this file as
model.params in its run folder (after `make model`: build/signoff/model/spec/model/tt/model.params),
and so does ctrl_bench (after `make ctrl_bench`: build/signoff/ctrl_bench/spec/ctrl_bench/tt/model.params).
Every parameter is held in a real variable of its block, so a bench may change one after time 0,
for example `#1 dut.mirror.gain_b = 1.125;`.

| module (instance) | variables | file names |
|---|---|---|
| kt_bias_m (bias) | vdd_ref, temp_ref, r_ref, i1_supply_per_v, i1_temp_per_k, vts_offset_v, vts_supply_per_v, vts_temp_per_k, tau_ns, tau_vts_ns, tick_ns, droop_master_v, droop_replica_v | vdd_ref_v, temp_ref_c, r_bias_ohm, i1_supply_per_v, i1_temp_per_k, vts_offset_v, vts_supply_per_v, vts_temp_per_k, tau_bias_ns, tau_vts_ns, tick_ns, droop_master_v, droop_replica_v |
| kt_dac_m (dac) | master[128], replica[128], i1_ref | i_master_K_a, i_replica_K_a (K = 0 to 127), i1_dac_a |
| kt_mirror_m (mirror) | tau_g0_ns, dead_gn_ns, tau_gn_ns, gain_a, gain_b, gain_r, trim_step | tau_g0_ns, dead_gn_ns, tau_gn_ns, gain_a, gain_b, gain_r, trim_step |
| kt_reg_m (reg_a, reg_b, reg_r) | c, pedestal, fall, delay_ns | c_f, pedestal_X_v, fall_X_v, delay_X_ns (X = a, b, r) |
| kt_pd_m (pd) | rise_ns, fall_ns | sample_rise_ns, sample_fall_ns |
| kt_macro_m | phase_delay_ns | phase_delay_ns |

Internal nets a bench may probe: tror, troa, trob, s390, s400, ord, pre, read, ckr, cki, hold,
ckoe, sta, stb, str, pulled_a, pulled_b (logic); i1, vts (the masters' threshold line), vts_r (the
replica's), i_master, i_replica, i_a, i_b, i_r (real); and the
capacitor voltage of a register through its function, `dut.reg_a.voltage()`.

## Parameter extraction

benches/model.tcl runs four decks at the corner through signoff's header and netlist (kt_core is
the extracted layout, the other blocks their schematics), then fits the parameters:

| deck | runs | parameters |
|---|---|---|
| benches/model_blocks.sp: bias, dac, mirror, a probe of four master units on VGN and four replica units on VG0 (drains at 0.9 V), I1 through a 0 V source | .op at each of the 128 codes; .op at code 64 at the corner, at 1.62 and 1.98 V, at -40 and 125 C; a transient with a code step 64 to 72 and VDD from 1.8 to 1.62 V in 1 us | the tables, R, the supply and temperature slopes of I1 and VTS, tau_G0 (63% of the step), t_GN and tau_GN (the dead time and lag through the step's 20% and 63% points), tau_bias (the first-order lag whose response to the same ramp crosses its half-way point when I1 does) |
| benches/model_core.sp: the same blocks with kt_core, the replica and the three comparators, code 64, hold switch closed | at trim 32, 2.53 us in the macro's phases with cycles of 30 periods (so that every discharge at code 64 ends inside its phase at every corner): a search cycle, a conversion frame with no input, then the next frame while VDD falls by 10% in 1 us; at trims 0 and 63, the search cycle alone | C from A and the master probe's current; g_B and g_R; tau_VTS from the replica's held threshold 0.7 us into the supply's fall, as the lagged ramp that reaches the same fraction of VTS's static fall; the trim step s from B's discharge times at trims 0 and 63 |
| benches/model_cycles.sp: the blocks and probes of the core deck, the registers driven through kt_gate from sources with the bridges' 200 ps edges, kt_pd on the trips, trim 32, hold switch closed, at the code whose replica crosses within 370 ns with the core deck's C (72 at tt) | 4.52 us of the macro's 25-period cycles: four search cycles, one without a trial, two conversion frames with no input | per register where no master trip precedes its sample (the replica in cycle 5, the masters in the first frame): pedestal, fall before the trip, t_d as the rest of the time from CKI (READ) to TRO after the model's ramp; droop_R, the replica's threshold at the crossing in cycle 5 less in the fourth search cycle; droop_M, the masters' in the first frame less in the second |
| benches/model_logic.sp: kt_pd and kt_gate with the controller's d_cosim library behind the macro's bridges, pins through 1 kohm with 1 ns edges, the supply through 2 ohms; TROR from a kit buffer, its rise 10 ps later each period against the CKS edge it meets | 1.5 us of the short enable wait and the reset release | t_phase, CKS's rise to CKI's rise (the controller's outputs at kt_gate); each phase flop's sampling instant, between the latest TROR arrival it reads and the earliest it misses |

The hold nodes in the core and cycles decks start at half the supply (`.ic`); see doc/failures.md. tau_VTS is
taken from the replica's threshold in the core deck and not from VTS in the blocks deck, whose three
MIM capacitors in place of the holds give 114 ns against 129 ns with the holds sampling at tt.

## Benches

| bench | corners | prints |
|---|---|---|
| model (`tclsh benches/model.tcl full`) | all three | at tt, model less transistors: cko_diff_ns (model_agreement), code_diff_lsb (model_code, project row, -2 to 2 LSB), replica_discharge_diff_ns and master_discharge_diff_ns (model_replica_discharge and model_master_discharge, project rows, -0.25 to 0.25 ns), trim_diff_lsb (not judged); at every corner: relock_cycles (relock, stretch) |
| model_only (`tclsh benches/model.tcl only`) | all three | cko_190_ns, held to 182.4 to 197.6 ns by the project row model_cko_190 |
| ctrl_bench (`tclsh benches/ctrl_bench.tcl`, its block runs through `tclsh benches/model.tcl ctrl`) | tt, the corner signoff gives a bench with no corners | failures of the controller's self-checking bench inside the model (benches/ctrl_bench_model.sv) and inside the behavioural plant, summed (doc/controller.md) |
| model_step in benches/long.toml (`make model-step`) | tt, outside CI | the model and the transistors through the relock step, cycle by cycle |
| model_ramps in benches/long.toml (`make model-ramps`) | tt, outside CI | supply and temperature ramps over 2 ms, plots in doc/plots |

The transistor run of the model bench is the subtract fixture (benches/model_macro.sp: the same
pins, pulse trains and settings as benches/subtract.sp: KLU, gear at a step of 1 ns at most, and the
flop and comparator check of frames::check_logic), ended 30 ns
after its first locked 240/50 frame. The model runs the same fixture (benches/model_tb.sv) and
both waveforms go through the same frame measurement (benches/frames.tcl, benches/model_measure.tcl):
CKO of the first locked 240/50 frame, its code and trim, the replica's discharge time (TROR after
CKI) in the frame's first cycle, and READ to TROA.

The discharge rows are open loop. The model runs the fixture a second time with its code driven
by the transistors' (`+force_trace=PATH` in benches/model_tb.sv: the dac, the masters' gate and the
code pins follow the code word read from the transistor run at each change, from the start, while
the controller goes on with its own). Each discharge is read at the code it ran at: the replica's
in the cycle whose CKI rises with the transistors' measured one (the frame's first cycle), at the
code of that CKI, and master A's READ to TROA in the first locked 240/50 frame, at the code at
ARM's rise, where the masters' gate is held. A tracking step can fall between a frame's start and
its first CKI (period 1 against period 5), and the masters' gate, with its 150 ns lag, then holds a
mixture of both codes, which a single forced code would not reproduce: one LSB is about 2 ns of
READ to TROA at tt. A discharge at another code is an error; a model frame that does not start with
the transistors' leaves master_discharge_diff_ns out, and its row fails as not measured. A shared
error that the loop would cancel, C or the dac table 20% off for example, moves the locked code
(model_code) and both discharge times at a fixed code. The transistor run is the whole macro, which
no parameter is fitted on.

The enable wait of the model's runs is read from build/wait.spice, the file that the transistor
run's fixture reads (bench::wait_file in benches/model.tcl), and passed to the model's controller
as WAIT_CYCLES, so that both views release the reset and start their frames at the same time.

relock_cycles: after lock, with frames running, VDD falls from 1.8 to 1.62 V in 1 us from 10 us.
The loop is back in its window at the first decision after the step from which every decision up
to the end of the run (30 us) reads 10 with LOCK high; the figure is the time from the step's start
to that decision in cycles of 500 ns, and 0 when no decision after the step is out of the window.

CKO at 240/50 ns is a difference in which I, C, V_T and t_d cancel, and the start-up trim cancels
most of what is left, so cko_diff_ns alone says little about the model; the code and the open-loop
discharge times are held beside it. A slip in one register that the trim cannot cover
(tests/faults/model_b_unit_short.patch: one of B's master units at L = 12 um, in schematic and
layout alike) leaves cko_diff_ns small, because the model follows it, and is caught by
model_cko_190 on the model's own CKO.

No other model fault is planted. The model's parameters come from block runs of the same cells, so
a slip in a block (a replica 10% off, a dac segment, a comparator) moves the model and the
transistors together: the code, CKO and the discharge times at a fixed code all stay within their
usual differences, and such a fault could not fail a model row. The model rows catch errors of the
model itself: a wrong equation, a missing dependence or a parameter taken from the wrong place.

## Results

Model bench at tt (`signoff sim signoff/kawtimecal.toml model --corner tt --samples 0 --out
build/signoff/m5_tt`, commit 7fe1252, 2026-12-24): the transistors' first locked 240/50 frame
against the model's, the discharge times open loop with the model on the transistors' code trace.
A tracking step to code 71 comes at the frame's period 1, so both discharges ran at 71.

| figure | model | transistors | model less transistors | row |
|---|---|---|---|---|
| CKO at 240/50 ns | 190.000 ns | 189.990 ns | 0.010 ns | model_agreement, 1 ns |
| locked code | 72 | 72 | 0 LSB | model_code, 2 LSB |
| trim | 32 | 32 | 0 | |
| replica discharge at code 71, TROR after CKI | 391.43 ns | 391.37 ns | 0.062 ns | model_replica_discharge, 0.25 ns |
| master A's discharge at code 71, READ to TROA | 142.71 ns | 142.78 ns | -0.067 ns | model_master_discharge, 0.25 ns |
| lock from the reset release | 4.11 cycles | 4.10 cycles | | |

The project's CI on 7bef3f8 (the same model, the transistor run with chgtol 3e-15, 2026-12-24)
read: CKO 190.000 against 189.988 ns (0.012 ns), code 72 against 72, replica at code 71 391.428
against 391.332 ns (+0.096 ns), READ to TROA at code 71 142.709 against 142.772 ns (-0.063 ns),
lock 4.11 against 4.10 cycles, relock 3.54 cycles at the three corners.

The search's last trial, code 72, trips 389.536 ns after CKI in the model and 389.531 ns in the
transistors, against S390's instant 389.511 ns after CKI: both read it in the window by about
20 ps, and 25 ps less would lock the model at 68 (doc/attempts/model_code.md). Before the
threshold's droop, the cycles deck through kt_gate and VGN's dead time (commit 29cb6ea, the
registers redrawn) the bench read code -4 LSB and the replica -2.10 ns.

| corner | model CKO at 240/50 (model_cko_190) | model code, trim | model lock | relock_cycles | cycles deck code, droop_M, droop_R |
|---|---|---|---|---|---|
| tt | 190.000 ns | 72, 32 | 4.11 cycles | 3.54 | 72, 0.463 mV, 0.571 mV |
| ss_cold | 190.000 ns | 92, 32 | 5.11 cycles | 3.54 | 94, 0.163 mV, 0.037 mV |
| ff_hot | 190.021 ns | 48, 32 | 3.11 cycles | 3.54 | 52, 2.394 mV, 1.691 mV |

From the model and model_only benches (`signoff sim signoff/kawtimecal.toml model_only model
--corner ss_cold,ff_hot --samples 0 --out build/signoff/m5_corners` and `... ctrl_bench model_only
--corner tt --out build/signoff/m5_tt_only`, commit 7fe1252, 2026-12-24). The transistors at
ss_cold lock at code 96 (subtract, CI at af5e0e2); the model's 92 there is not judged. ctrl_bench at tt:
0 failures of 9,106 checks in the model and of 579,158 in the behavioural plant (`signoff sim
signoff/kawtimecal.toml ctrl_bench --corner tt --out build/signoff/m6_ctrl`, commit ad25712). The model's
relock at tt read 6.54 cycles at commit 29cb6ea and 5.54 with the droop alone (commit 0681e09);
at tt the transistors relock in 6.54 cycles (doc/long-runs.md, make model-step, on the earlier
registers), not rerun here.

Run cost at tt (ngspice's counts): the blocks deck 19 s, the core deck 15,337 time points (49
rejected) and 39,743 iterations (66 s), the cycles deck 21,611 points (164 rejected) and 68,451
iterations (227 s), the logic deck 45 s. The cycles deck adds about 4 core-minutes to each of the
seven model runs of a CI run (model and model_only at three corners, ctrl_bench).

With tests/faults/model_b_unit_short.patch applied to a copy of commit 4df4732 (`make layout`, then
`signoff sim signoff/kawtimecal.toml model_only --corner tt`), model_cko_190 reads 155.99 ns with
the trim at 0; at commit f6a25b6 it read 155.84 to 156.45 ns at the three corners.

A shared error that the loop cancels is held by model_code and the open-loop rows: with c_f scaled
by 1.2 in model.params the model locks at code 108 against the transistors' 72 (model_code reads
36) and CKO stays at 190.01 ns; held at code 72 it reads late in every cycle, restarts its search
and gives no locked frame, so the open-loop rows have no figure and fail (benches/model_tb.sv by
hand on this bench's model.params).

The recorded comparison of the relock step with the transistors, and the long ramps, are in
doc/long-runs.md.

## Not modelled

- Mismatch: the block runs are nominal, so the model's A and B differ only by what the nominal
  extracted layout gives (g_B within 1e-5 of 1), and the trim stays at 32.
- The trim ladder's settling (about a microsecond): a trim step reaches B at once.
- Temperature and supply dependence of the dac's ratios, of C, V_os, the pedestal and t_d: they are
  taken at the corner; only I1 and VTS carry slopes. After the supply step the model's discharge is
  0.5 to 1 ns longer than the transistors' at 1.62 V.
- The threshold's smaller dependences on the cycles before: the build-up over consecutive search
  cycles (the deck's replica threshold falls 0.29, 0.09 and 0.05 mV in search cycles 2 to 4; the
  model takes the fourth), the replica's own hold after a cycle with no replica discharge (the
  first cycle after the enable wait), and the replica's sample in a cycle without a master sample
  (a frame's second cycle), 0.28 mV higher in the deck at tt than with a master sample that
  follows no trip; the model takes the latter. A trip marks a master's hold as pulled down; a
  discharge that READ ends before the trip does not.
- Gate delays of the glue outside t_d, the order flop's setup and clock-to-output times: STA, STB,
  STR and CKO are ideal logic on the delayed phases, kt_gate's steering delay sits in each
  register's t_d at one code, and ORD samples TROB at TROA's rise. CKA's and CKB's steering through
  kt_gate's a22o is taken as ideal.
- Supply ripple inside a discharge: V_P and V_T are held from the end of the sample phase, and the
  current follows I1 through the lags only.
