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
| kt_bias_m | kt_bias | I1 = VDD / 2R (1 + a_V (VDD - VDD_ref)) (1 + a_T (T - T_ref)) behind a first-order lag tau_bias; VTS = VDD/2 + offset + b_V (VDD - VDD_ref) + b_T (T - T_ref) behind the threshold driver's lag tau_VTS |
| kt_dac_m | kt_dac | I_master(code) and I_replica(code) from a table of 128 entries per gate line, scaled by I1 / I1_ref |
| kt_mirror_m | kt_mirror, B's trim | replica gate VG0: first-order lag tau_G0; master gate VGN: first-order lag tau_GN, held while HOLD is high (ARM and READ); I_A = g_A I_GN, I_B = g_B I_GN (1 + s (TRIM - 32)), I_R = g_R I_G0 |
| kt_reg_m | one register (A, B or R) | at the end of PRE (CKR for R): V = V_P = VDD, V_T = VTS + pedestal; dV/dt = -I/C while steered; the comparator decides when V falls below V_T - V_os, TRO rises t_d later, and PRE (CKR) resets it |
| kt_pd_m | kt_pd | S400 takes TROR at its sampling instant after CKS rising, S390 at its instant after CKS falling (the clock buffers' delay less the flop's setup); ORD samples TROB on TROA rising |
| kt_ctrl | kt_ctrl | rtl/kt_ctrl.sv, instance `ctrl` |
| kt_macro_m | kawtimecal | the blocks above and kt_gate's logic: STA = ARM CKA + READ !TROA (B alike), STR = CKI !TROR, CKO = READ CKOE (TROA xor TROB); the controller's outputs reach the blocks and pins t_phase after the CKS edge, as through kt_pd's clock buffers and the d_cosim bridges |

The pedestal is the held threshold less VTS's operating point, taken in the macro's phases: each
sample after the first starts from a hold that fell about 47 mV during its discharge, the three
holds take charge from the 10 pF reservoir, and the threshold driver has not restored VTS by the
sample's end, so the held threshold sits 1.3 to 3.7 mV under VTS's operating point at tt. V_os is
the fall of the hold node before the trip (the pair's common source pulls it down as the
capacitor approaches it), measured as a voltage. The comparator's hysteresis and any offset of the
nominal circuit are inside t_d, which is measured from the crossing of the capacitor and hold
voltages to TRO. Each register has its own current and its own V_os, pedestal and t_d, so a slip
in one register moves only its own trip. C is common to the three registers and is defined by
register A (g_A = 1): any difference of B or R, in capacitor or mirror, appears as g_B or g_R.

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
| kt_bias_m (bias) | vdd_ref, temp_ref, r_ref, i1_supply_per_v, i1_temp_per_k, vts_offset_v, vts_supply_per_v, vts_temp_per_k, tau_ns, tau_vts_ns, tick_ns | vdd_ref_v, temp_ref_c, r_bias_ohm, i1_supply_per_v, i1_temp_per_k, vts_offset_v, vts_supply_per_v, vts_temp_per_k, tau_bias_ns, tau_vts_ns, tick_ns |
| kt_dac_m (dac) | master[128], replica[128], i1_ref | i_master_K_a, i_replica_K_a (K = 0 to 127), i1_dac_a |
| kt_mirror_m (mirror) | tau_g0_ns, tau_gn_ns, gain_a, gain_b, gain_r, trim_step | tau_g0_ns, tau_gn_ns, gain_a, gain_b, gain_r, trim_step |
| kt_reg_m (reg_a, reg_b, reg_r) | c, pedestal, fall, delay_ns | c_f, pedestal_X_v, fall_X_v, delay_X_ns (X = a, b, r) |
| kt_pd_m (pd) | rise_ns, fall_ns | sample_rise_ns, sample_fall_ns |
| kt_macro_m | phase_delay_ns | phase_delay_ns |

Internal nets a bench may probe: tror, troa, trob, s390, s400, ord, pre, read, ckr, cki, hold,
ckoe, sta, stb, str (logic); i1, vts, i_master, i_replica, i_a, i_b, i_r (real); and the
capacitor voltage of a register through its function, `dut.reg_a.voltage()`.

## Parameter extraction

benches/model.tcl runs two decks at the corner through signoff's header and netlist (kt_core is
the extracted layout, the other blocks their schematics), then fits the parameters:

| deck | runs | parameters |
|---|---|---|
| benches/model_blocks.sp: bias, dac, mirror, a probe of four master units on VGN and four replica units on VG0 (drains at 0.9 V), I1 through a 0 V source | .op at each of the 128 codes; .op at code 64 at the corner, at 1.62 and 1.98 V, at -40 and 125 C; a transient with a code step 64 to 72 and VDD from 1.8 to 1.62 V in 1 us | the tables, R, the supply and temperature slopes of I1 and VTS, tau_G0 and tau_GN (63% of the step), tau_bias (the first-order lag whose response to the same ramp crosses its half-way point when I1 does) |
| benches/model_core.sp: the same blocks with kt_core, the replica and the three comparators, code 64, hold switch closed | at trim 32, 2.53 us in the macro's phases with cycles of 30 periods (so that every discharge at code 64 ends inside its phase at every corner): a search cycle, a conversion frame with no input, then the next frame while VDD falls by 10% in 1 us; at trims 0 and 63, the search cycle alone | per register: pedestal, fall before the trip and t_d, the replica's in the frame's first cycle and the masters' in the frame; C from A and the master probe's current; g_B and g_R; tau_VTS from the replica's held threshold 0.7 us into the supply's fall, as the lagged ramp that reaches the same fraction of VTS's static fall; the trim step s from B's discharge times at trims 0 and 63 |

| benches/model_logic.sp: kt_pd and kt_gate with the controller's d_cosim library behind the macro's bridges, pins through 1 kohm with 1 ns edges, the supply through 2 ohms; TROR from a kit buffer, its rise 10 ps later each period against the CKS edge it meets | 1.5 us of the short enable wait and the reset release | t_phase, CKS's rise to CKI's rise (the controller's outputs at kt_gate); each phase flop's sampling instant, between the latest TROR arrival it reads and the earliest it misses |

The hold nodes in the core deck start at half the supply (`.ic`); see doc/failures.md. tau_VTS is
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

Model bench at tt (`make model`, commit 4df4732, 2026-12-23): the transistors' first locked 240/50
frame against the model's, the discharge times open loop with the model held at the transistors'
code.

| figure | model | transistors | model less transistors | row |
|---|---|---|---|---|
| CKO at 240/50 ns | 190.010 ns | 189.963 ns | 0.047 ns | model_agreement, 1 ns |
| locked code | 72 | 72 | 0 LSB | model_code, 2 LSB |
| trim | 32 | 32 | 0 | |
| replica discharge at code 72, TROR after CKI | 396.92 ns | 396.99 ns | -0.065 ns | model_replica_discharge, 0.25 ns |
| master A's discharge at code 72, READ to TROA | 150.40 ns | 150.28 ns | 0.120 ns | model_master_discharge, 0.25 ns |
| lock from the reset release | 4.11 cycles | 4.10 cycles | | |

Before the thresholds were taken in the macro's phases (commit af5e0e2) the same bench gave the
replica 0.93 ns and READ to TROA 0.72 ns short of the transistors (doc/failures.md).

| corner | model CKO at 240/50 (model_cko_190) | model code, trim | model lock | relock_cycles |
|---|---|---|---|---|
| tt | 190.010 ns | 72, 32 | 4.11 cycles | 5.54 |
| ss_cold | 190.010 ns | 96, 32 | 2.11 cycles | 6.54 |
| ff_hot | 190.012 ns | 52, 32 | 5.11 cycles | 8.54 |

From the model and model_only benches at each corner (`signoff sim signoff/kawtimecal.toml model
model_only --corner ...`, commit 4df4732, 2026-12-23). The core deck takes 15,308 time points (26 rejected) and 39,350 iterations at tt, 69 s of
ngspice, against 9,230 points and 23,886 iterations (55 s) for the single discharge it replaces;
the seven core runs of a CI run (model and model_only at three corners, ctrl_bench) cost about 2
core-minutes more. At ss_cold the model now locks at code 96 in 2.11 cycles; the transistors'
subtract run locks in 2.10 cycles (CI at af5e0e2), which needs its second trial, code 96, in the
window. With thresholds from the first sample the model locked at 92.
The relock figures rose from 0, 0 and 5.54 cycles because VTS now lags the supply as the
transistors' does; at tt the transistors relock in 6.54 cycles (doc/long-runs.md, make model-step).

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
- The threshold's dependence on the masters' discharge in the cycle before. In a cycle of the trim
  search the masters' holds have fallen about 19 mV in their discharge and take charge from VTS in
  the sample phase, and over consecutive such cycles the threshold driver does not restore VTS by
  the samples' end: the replica's held threshold sits 0.6 mV lower than in the first frame, which
  follows a cycle without a master discharge. At tt and code 72 the transistors' replica reads
  389.55 ns in the search and 389.29 ns in that frame; the model takes one pedestal, from the core
  deck's frame, and reads 389.27 ns in both. The core deck's single pulled cycle gives 0.2 mV of the
  0.6 mV. This decides the code search (see Results).
- Gate delays of the glue, the order flop's setup and clock-to-output times: STA, STB, STR and CKO
  are ideal logic on the delayed phases, and ORD samples TROB at TROA's rise.
- Supply ripple inside a discharge: V_P and V_T are held from the end of the sample phase, and the
  current follows I1 through the lags only.
