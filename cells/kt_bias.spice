* kt_bias: reference stack, bias loop, threshold follower, start-up

.subckt kt_bias VDD VSS EN VTS VBC VBP IREF
* supply: VDD VSS
* enable in: EN
* out: VTS (9/19 VDD, buffered), VBC (comparator tails), VBP (dac units), IREF (I1 source)
* about 19 uA at tt

* enable inverter
xen_p ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic level only
xen_n ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic level only

* diode stack, 19 equal stages, tap s9 = 9/19 VDD
* every diode sits in its own well (bulk on source). The mim across each stage divides fast steps
* in the same ratio, because cold diodes carry picoamps and only the charge holds the tap.
xsw top ENB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 7 uA at ff_hot: 2.5 mV drop, 0.13% at the tap
xd1 VSS VSS s1 s1 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ wide: most current at 95 mV
xcd1 s1 VSS sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 0.45 pf: the tap sees 0.1 pf against 2 ff of gate
xd2 s1 s1 s2 s2 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcd2 s2 s1 sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xd3 s2 s2 s3 s3 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcd3 s3 s2 sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xd4 s3 s3 s4 s4 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcd4 s4 s3 sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xd5 s4 s4 s5 s5 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcd5 s5 s4 sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xd6 s5 s5 s6 s6 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcd6 s6 s5 sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xd7 s6 s6 s7 s7 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcd7 s7 s6 sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xd8 s7 s7 s8 s8 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcd8 s8 s7 sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xd9 s8 s8 s9 s9 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcd9 s9 s8 sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xd10 s9 s9 s10 s10 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcd10 s10 s9 sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xd11 s10 s10 s11 s11 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcd11 s11 s10 sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xd12 s11 s11 s12 s12 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcd12 s12 s11 sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xd13 s12 s12 s13 s13 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcd13 s13 s12 sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xd14 s13 s13 s14 s14 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcd14 s14 s13 sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xd15 s14 s14 s15 s15 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcd15 s15 s14 sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xd16 s15 s15 s16 s16 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcd16 s16 s15 sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xd17 s16 s16 s17 s17 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcd17 s17 s16 sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xd18 s17 s17 s18 s18 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcd18 s18 s17 sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xd19 s18 s18 top top sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcd19 top s18 sky130_fd_pr__cap_mim_m3_1 w=15 l=15
* the tap's load to VSS, times f/(1-f), from the stack top restores the ratio for fast steps of
* either the supply or EN; trimmed at ss_cold to 0.15% for both
xcdt top s9 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
cw_tap s9 VSS 3f $ tap wire, 30 um at 0.1 ff/um

* tap buffer: the only gate on the tap is this small one, so the tap keeps its charge when the
* otas start (a larger gate here moved the tap by 15% at ss_cold); VT1 feeds both otas
xp_in1 op1 s9 tp VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.25 um2 gate
xp_in2 VT1 VT1 tp VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp_ld1 op1 op1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp_ld2 VT1 op1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp_tail tp VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.5 uA
xcp VT1 VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 0.1 pf, dominant pole at VT1

* bias loop: VR = V(VT1) across R, so I_R = (9/19) VDD / R
xmain VR VBP VDD VDD sky130_fd_pr__pfet_01v8 w=96 l=8 nf=96 ad=13.92 as=14.21 pd=123.84 ps=126.42 $ 96 dac units: 2.85 uA
xr1 VR r1 VSS sky130_fd_pr__res_high_po w=0.35 l=36.6 $ 8 x 37.4 k with heads = 300 k (weff 0.326 um)
xr2 r1 r2 VSS sky130_fd_pr__res_high_po w=0.35 l=36.6
xr3 r2 r3 VSS sky130_fd_pr__res_high_po w=0.35 l=36.6
xr4 r3 r4 VSS sky130_fd_pr__res_high_po w=0.35 l=36.6
xr5 r4 r5 VSS sky130_fd_pr__res_high_po w=0.35 l=36.6
xr6 r5 r6 VSS sky130_fd_pr__res_high_po w=0.35 l=36.6
xr7 r6 r7 VSS sky130_fd_pr__res_high_po w=0.35 l=36.6
xr8 r7 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=36.6

* bias ota: VR on the non-inverting input, output VBP
xb_in1 ob1 VR tb VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ offset only shifts I1
xb_in2 VBP VT1 tb VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb_ld1 ob1 ob1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast mirror pole
xb_ld2 VBP ob1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb_tail tb VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ about 0.2 uA: loop under 1 MHz

* the unit gates on VBP (about 12 pF to VDD) set the dominant pole and hold VSG through ripple

* I1 into IREF
xi1 IREF VBP VDD VDD sky130_fd_pr__pfet_01v8 w=96 l=8 nf=96 ad=13.92 as=14.21 pd=123.84 ps=126.42 $ 96 dac units: I1 = 0.6 I_nom

* nmos bias VBN and comparator bias VBC
xn_p VBN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=68 l=8 nf=68 ad=9.86 as=10.15 pd=87.72 ps=90.3 $ 68 units: 2 uA
xn_d1 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 uA each
xn_d2 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc_n1 VBC VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2 uA into the tail unit
xc_n2 VBC VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc_d VBC VBC VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ comparator tail unit: 2 uA

* threshold follower: V(VTS) = V(VT1)
xf_in1 of1 VT1 tf VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 80 uS at 4 uA, L = 1 for gain
xf_in2 VTS VTS tf VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xf_ld1 of1 of1 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ VSG near VDD - VTS, low offset
xf_ld2 VTS of1 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xf_t1 tf VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 8 x 1 uA tail: 3 pF in 80 ns
xf_t2 tf VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xf_t3 tf VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xf_t4 tf VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xf_t5 tf VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xf_t6 tf VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xf_t7 tf VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xf_t8 tf VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcf VTS VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pf reservoir, keeps the follower dominant at its output

* start-up: while VR is low, pull VBP down with about 7 uA
xs_p1 su ENB sp1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak pull-up, two in series: 0.3 uA
xs_p2 sp1 ENB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs_n su VR VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ trips near 0.4 V, below VR at every corner
xs_pd VBP su sp VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ limits the kick to 7 uA
xs_en sp EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off with EN low

* power-down
xpd_bp VBP EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch
xpd_bc VBC EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch
xpd_bn VBN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch

.ends kt_bias
