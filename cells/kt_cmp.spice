* kt_cmp: hysteretic comparator behind a register's input pair

.subckt kt_cmp VDD VSS VBC D1 D2 S RST TRO
* supply: VDD VSS
* bias: VBC (tail unit, 2 uA at tt)
* input pair terminals: D1 D2 (drains) S (common source)
* control: RST (high holds TRO low)
* out: TRO (high once the capacitor side falls below the hold side)
* current at tt: 18 uA

* tail, 14 uA: the capacitor's overshoot past the trip against the comparator's supply ripple;
* with the 3.2 pf holds, swing at ss_cold 0.876 (estimated from the core bench), 0.868 and 0.861 V and
* ripple shift at ss_cold 1.14, 1.01 and 1.81 ns for 12, 14 and 16 ua (subtract and ripple, 2026-12-23)
xt1 S VBC VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail unit
xt2 S VBC VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt3 S VBC VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt4 S VBC VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt5 S VBC VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt6 S VBC VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt7 S VBC VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* preamp loads, low gain, no cross-coupling
* a load's threshold error reaches the input as a mirror error over the pair's gm/I (about 22);
* w/l 0.5 keeps the loads' gm/I well under the pair's, now at 7 ua a side
xl1 D1 D1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 8 um2
xl2 D2 D2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xl1

* output stage, current comparison at OUT
xo1 OUT D1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the load: 3 ua
xo2 PG D2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xo1
xm1 PG PG VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pole under 8 ns: a larger mirror missed 25 ns
xm2 OUT PG VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xm1

* hysteresis: once tripped, OUT gets a second pull-down of about a fifth of xo1
xh1 HY D1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 11 to 13 mv over corners, measured with the 8 ua tail
xhs OUT TRO HY VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, min length

* reset
xr1 D1 RST VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ forces the untripped state

* output gate, TRI = not (OUT or RST)
xg1 GM RST VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, 2x
xg2 TRI OUT GM VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xg3 TRI OUT VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xg4 TRI RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88

* output buffer: the nor's edge left the order flop's input near 0.2 V for about a nanosecond, and
* at ff_hot the flop's output changed with its clock low (subtract at ff_hot, 2026-12-23)
xb1 TRN TRI VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb2 TRN TRI VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xb3 TRO TRN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives two kit inputs
xb4 TRO TRN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bias off (VBC at VDD): S falls, so this holds OUT high and TRO low; with the
* bias on it sits in subthreshold, since S stays within 0.6 V of VDD
xe1 OUT S VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, long
.ends kt_cmp
