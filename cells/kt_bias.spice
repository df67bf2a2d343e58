* kt_bias: half-supply tap, bias loop, threshold driver, start-up

.subckt kt_bias VDD VSS EN VTS VBC VBP IREF
* supply: VDD VSS
* enable in: EN
* out: VTS (VDD/2, buffered), VBC (comparator tails), VBP (dac units), IREF (I1 = VDD / 2R)
* 25 uA at tt, IREF included

* enable inverter
xen_p ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic level only
xen_n ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic level only

* half-supply tap: two equal diodes, each in its own well with bulk on source
xsw top ENB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 3 uA at ff_hot: 0.1 mV drop
xd_hi top TAP TAP top sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt: 0.2 uA at ss_cold, 3 uA at ff_hot
xd_lo TAP VSS VSS TAP sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xd_hi: 2.5 mV tap sigma
* equal mims keep the ratio for supply steps faster than the diodes
xct_hi top TAP sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ 0.25 pf
xct_lo TAP VSS sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ 0.25 pf
cw_tap TAP VSS 3f $ tap wire, 30 um at 0.1 ff/um

* bias loop: VR = V(TAP) across R, so I_R = VDD / 2R
xmain VR VBP VDD VDD sky130_fd_pr__pfet_01v8 w=96 l=8 nf=96 ad=13.92 as=14.21 pd=123.84 ps=126.42 $ 96 dac units: 2.85 uA
xr1 VR r1 VSS sky130_fd_pr__res_high_po w=0.35 l=38.6 $ 8 x 39.4 k with heads = 315 k (weff 0.326 um)
xr2 r1 r2 VSS sky130_fd_pr__res_high_po w=0.35 l=38.6
xr3 r2 r3 VSS sky130_fd_pr__res_high_po w=0.35 l=38.6
xr4 r3 r4 VSS sky130_fd_pr__res_high_po w=0.35 l=38.6
xr5 r4 r5 VSS sky130_fd_pr__res_high_po w=0.35 l=38.6
xr6 r5 r6 VSS sky130_fd_pr__res_high_po w=0.35 l=38.6
xr7 r6 r7 VSS sky130_fd_pr__res_high_po w=0.35 l=38.6
xr8 r7 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=38.6

* bias ota: VR on the non-inverting input, output VBP
xb_in1 ob1 VR tb VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ strong inversion: more slew for the same gm
xb_in2 VBP TAP tb VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb_ld1 ob1 ob1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast mirror pole
xb_ld2 VBP ob1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb_t1 tb VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2 uA: VBP slews 80 mV/us, loop at 0.7 to 0.9 MHz
xb_t2 tb VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* the unit gates on VBP (about 25 pf to VDD) set the dominant pole and hold VSG through ripple

* I1 into IREF
xi1 IREF VBP VDD VDD sky130_fd_pr__pfet_01v8 w=96 l=8 nf=96 ad=13.92 as=14.21 pd=123.84 ps=126.42 $ 96 dac units: I1 = 0.6 I_nom

* nmos bias VBN and comparator bias VBC
xn_p VBN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=68 l=8 nf=68 ad=9.86 as=10.15 pd=87.72 ps=90.3 $ 68 units: 2 uA
xn_d1 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 uA each
xn_d2 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc_n1 VBC VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2 uA into the tail unit
xc_n2 VBC VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc_d VBC VBC VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ comparator tail unit: 2 uA

* threshold driver: V(VTS) = V(TAP), 12 uA, 10 pf reservoir
* three hold nodes 100 mv off move VTS by about 25 mv when they connect, so each hold settles on
* the reservoir within the phase, and the follower restores VTS before the next phase
xf_in1 of1 TAP tf VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=2 nf=8 ad=5.8 as=6.5 pd=45.8 ps=53.7 $ w/l 20: weak inversion, most gm a uA
xf_in2 VTS VTS tf VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=2 nf=8 ad=5.8 as=6.5 pd=45.8 ps=53.7
xf_ld1 of1 of1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt, VSG near VDD/2: both sides at one VSD
xf_ld2 VTS of1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xf_t1 tf VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 12 x 1 uA tail
xf_t2 tf VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xf_t3 tf VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xf_t4 tf VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xf_t5 tf VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xf_t6 tf VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xf_t7 tf VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xf_t8 tf VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xf_t9 tf VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xf_t10 tf VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xf_t11 tf VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xf_t12 tf VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcf VTS VSS sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ 10 pf reservoir, about five holds
cw_vts VTS VSS 30f $ 300 um to the three hold switches at 0.1 ff/um

* start-up: while VR is low, pull VBP down
xs_p1 su ENB sp1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak pull-up, two in series: 0.3 uA
xs_p2 sp1 ENB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs_n su VR VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trips near 0.4 V, below VR at every corner
xs_pd VBP su sp VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ strong kick: VBP to its level within 0.5 us
xs_en sp EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off with EN low

* power-down
xpd_bp VBP EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch
xpd_bc VBC EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch
xpd_bn VBN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch
* VTS is held low while off: left floating it rose to VDD, the hold nodes leaked up with it through
* their open switches (hundreds of nA at ff_hot), and leaked back for microseconds after enable
xpd_f of1 EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch
xpd_v VTS ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch

.ends kt_bias
