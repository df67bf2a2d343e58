# Model's locked code (model_code)

The project row model_code holds the model's locked code within 2 LSB of the transistors' at tt
(the code of the first locked 240/50 frame at its start). The code search stops at the first trial
that reads in the window, and the window is about five codes wide, so a trial code that sits
within a few tens of picoseconds of a window edge in the transistors decides between two results
4 LSB apart.

## Starting point

Model bench at tt on commit 29cb6ea (redrawn registers): transistors 72, model 68, so -4 LSB. The
trials are 64, 96, 80, 72 in both views; at 72 the transistors read in the window and the model
early. A copy of the transistor deck that also saves the hold nodes and VTS (same start-up file and
corner files) gives, a cycle each (CKI rise to TROR rise, the replica's hold at CKI):

| cycle | code | transistors | replica hold | model |
|---|---|---|---|---|
| search, 2.85 to 4.35 us | 72 | 389.55 to 389.57 ns | 0.89885 V | 389.27 to 389.29 ns |
| last cycle before frames, 4.85 us | 72 | 389.29 ns | 0.89947 V | |
| first frame, 5.35 us | 71 | 391.37 ns | 0.89966 V | 391.42 ns |

The capacitor's crossing of its hold is 0.27 ns later in the search cycles and the comparator's
delay is the same (19.17 ns), so the difference is the threshold. In the search cycles the masters'
holds have fallen 19 mV in their discharge of the previous cycle and recharge from VTS; in the
cycle before the frames no trim trial runs and they have fallen 2 mV.

## Attempt 1: the logic path's offsets

The model sampled TROR exactly at the CKS edges and started its discharges at them. In the
transistors CKI reaches kt_gate 0.663 ns after the CKS rise (kt_pd's clock buffers, the d_cosim
bridges and the library's 300 ps), and the phase flops read TROR up to 0.169 ns (S400) and 0.174 ns
(S390) after their CKS edges, from benches/model_logic.sp at tt. Relative to CKI the window is then
389.51 to 399.51 ns, and the transistors' 389.55 ns lies 40 ps inside it. The model now carries
these offsets (kt_pd_m, kt_macro_m). Its trip at 72 stays 389.27 ns, 0.24 ns early, and it still
locks at 68: model bench at tt, commit of this change, -4 LSB. At ss_cold the model's code moved
from 96 to 92 and at ff_hot from 52 to 48 (model_only), so the earlier agreement rested on the two
omissions cancelling.

## Attempt 2: the threshold's droop after the masters' trips

A core deck in the macro's 25-period cycles (benches/model_cycles.sp: four search cycles with READ
in periods 4 to 24, a cycle without a trial, two conversion frames with no input), at the code whose
replica crosses its threshold near 365 ns, shows the mechanism. A master that trips leaves its hold
about 17 mV low (the pair pulls it as the capacitor passes); at the next PRE the hold takes that
charge back from VTS's 10 pF reservoir, and the driver has not restored VTS by the samples' ends.
At tt and code 72 the replica's hold at its crossing reads 0.88662 V in the fourth search cycle and
0.88718 V in a cycle whose masters did not trip in the cycle before; the macro's (a copy of the
transistor deck that saves the holds and VTS) reads 0.88642 and 0.88703 V in the same two
conditions, the same 0.6 mV apart and 0.15 mV lower in both, as its supply is 0.27 mV lower behind
the fixture's 2 ohms.

The model takes it as V_T = VTS + V_ped - n/2 droop, with n the masters that tripped since their
last sample: droop_master at the masters' sample end and droop_replica at the replica's (kt_bias_m
gives each register its VTS; kt_reg_m reports the trip). The pedestals, falls and delays come from
the same deck where no master discharge precedes the sample. At tt the deck gives 0.460 and
0.565 mV (code 75).

Model bench at tt (`signoff sim signoff/kawtimecal.toml model --corner tt --samples 0 --out
build/signoff/m3_tt`, commit 0681e09, 2026-12-24): model 68, transistors 72, code_diff_lsb -4;
replica_discharge_diff_ns -0.229; master_discharge_diff_ns not measured (the open-loop model's own
controller, reading its replica early at 72, started its frames at 9.251 us); cko_diff_ns 0.0188;
relock_cycles 5.54. The model's replica at code 72 in the search now trips 389.243 ns after CKI,
still 0.27 ns inside S390's instant (389.511 ns), against the transistors' 389.55 ns.

Cause of the rest: the deck's replica at code 72 trips 389.30 ns after CKI in the same search
cycle, 0.25 ns before the macro's. Its capacitor leaves VDD 0.13 ns sooner after CKI (4.19 against
4.32 ns to the first 10 mV) and then keeps that lead: the deck's steering was bare kit cells from
ideal sources, the macro's is kt_gate's and2b and inverter with their 10 fF wire loads, and its
TROR drives kt_pd's flops. The core deck of benches/model_core.sp has the same cells, so C,
fitted there with the time from its CKI, holds none of kt_gate's delay.

## Attempt 3: the registers driven through kt_gate

The cycles deck now drives the registers through kt_gate itself, from sources with the bridges'
200 ps edges, and loads the trips with kt_pd; each register's delay is the rest of the deck's
time from its phase edge (CKI, READ) to TRO once the model's own ramp, C (V_P - V_cross) / I, is
taken off, so that kt_gate's steering delay sits in it; the code is the one whose replica crosses
near 370 ns (72 at tt). The deck's replica at code 72 in the fourth search cycle now trips
389.53 ns after CKI, against the macro's 389.55 ns (diagnostic run of the deck, commit f39ed7b).

The open-loop master figure then read +0.385 ns (model runs on the parameters of build/signoff/m3_tt
with this deck's thresholds, on the transistor waveform of the base run): the masters hold their
gate 60 ns after the frame's tracking step, where the transistors' gate line has moved 13% of the
step and the model's first-order lag 33%. The blocks deck's step response starts late (the
reference's copy and the masters' diode before Rf-Cf); kt_mirror_m now gives VGN a dead time and a
lag through the step's 20% and 63% points (48.6 and 103.8 ns at tt), commit 7fe1252.

Model bench at tt with both (`signoff sim signoff/kawtimecal.toml model --corner tt --samples 0
--out build/signoff/m5_tt`, commit 7fe1252, 2026-12-24): model 72, transistors 72, code_diff_lsb 0;
replica_discharge_diff_ns 0.0615; master_discharge_diff_ns -0.0672; cko_diff_ns 0.0099;
relock_cycles 3.54; lock 4.11 against 4.10 cycles. The row is met.

The margin is thin in both views. S390's instant lies 389.511 ns after CKI; the code-72 trial that
ends the search (CKI at 2.85 us) trips 389.536 ns after CKI in the model and 389.531 ns in the
transistors, and the tracking cycles after it 389.512 to 389.516 ns in the model (0.5 to 5 ps
inside) and 389.54 to 389.57 ns in the transistors. The deck's times are printed to six digits,
10 ps at 3 us. A shift of 25 ps in the model's replica at code 72 would lock it at 68 again (-4
LSB); one of 1 ps moves its tracking steps after the lock.

The cycles deck costs 21,611 time points (164 rejected) and 68,451 iterations at tt, 227 s of
ngspice, against 18,421 points and 47,221 iterations (89 s) for its attempt-2 form with bare kit
cells; without kt_pd on the trips it takes 18,694 points and 48,443 iterations (115 s) and moves
the replica's trip by up to 0.08 ns, the size of its printed resolution; not taken.

## After attempt 3

In the step deck (`make model-step`, design of 02fcb0a, 2026-12-24), which keeps the product's
7-cycle wait, the model locked at 68 and the transistors at 71 before the supply step: the code-72
trial fell early in the model there. The row is met at its own condition; its margin is the
20 ps above, not the 2 LSB of the limit.
