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

## Next

The replica's threshold must depend on the masters' discharge in the cycle before. The core deck
shows only 0.2 mV of the 0.6 mV: its one search-like cycle follows a cycle from `.ic`, and the
macro's drop builds up over consecutive trim cycles. A core deck with the macro's 25-period cycles
(several trim cycles, a cycle without a trial, a frame) at a code that lets the masters trip inside
READ at every corner would give the threshold in both conditions; kt_reg_m would then take the
threshold of the condition the cycle is in. Not yet done.
