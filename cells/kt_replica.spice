* kt_replica: replica time register on the fast mirror gate

.subckt kt_replica VDD VSS VG0 VCN VTS PRER PRERN STR STRN DR1 DR2 SR
* supply: VDD VSS
* mirror: VG0 (bottom gate) VCN (cascode gate)
* threshold: VTS
* control: PRER PRERN (precharge and sample) STR STRN (steering)
* comparator pair: DR1 DR2 (drains) SR (common source)
* current at tt: 9.5 uA

* register capacitor
xcr VC VSS sky130_fd_pr__cap_mim_m3_1 w=39.8 l=39.8 $ 3.2 pf: with the pair 4.0 pf in all

* precharge to VDD
xpre VC PRERN VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tau under 5 ns against 4 pf

* threshold sample and hold
xsn VTS PRER VH VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 nf=2 ad=2.32 as=1.16 pd=17.16 ps=8.58 $ as the masters' sample switches
xsp VTS PRERN VH VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=2.32 as=1.16 pd=17.16 ps=8.58 $ cancels the nfet's injection
xch VH VSS sky130_fd_pr__cap_mim_m3_1 w=39.8 l=39.8 $ 3.2 pf hold, as the masters'

* mirror bottom, small units on VG0
xb1 NB VG0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ w/l and current of a master unit, 1/20 of its area
xb2 NB VG0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb3 NB VG0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb4 NB VG0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cascode
xk1 ND VCN NB VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one per 2.375 ua
xk2 ND VCN NB VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xk3 ND VCN NB VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xk4 ND VCN NB VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* steering, capacitor or dump
xst VC STR ND VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 15 mv drop at 0.7 v
xsd VDD STRN ND VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as xst

* comparator input pair, own well at SR
xp1 DR1 VC SR SR sky130_fd_pr__pfet_01v8_lvt w=120 l=2 nf=24 ad=17.4 as=18.85 pd=6.96 ps=17.54 $ 240 um2 for 1.25 mv, w/l 60: weak inversion
xp2 DR2 VH SR SR sky130_fd_pr__pfet_01v8_lvt w=120 l=2 nf=24 ad=17.4 as=18.85 pd=6.96 ps=17.54 $ matches xp1

* wiring and wells: register A of the drawn kt_core as Magic extracts it (signoff extract
* signoff/kt_core.toml kt_core, couplings over 1 fF), since this register would be drawn the same way
cwc VC VSS 218f $ mim plate term, straps and shields
cwh VH VSS 214f $ hold mim plate term, straps and shields
cws SR VSS 149f $ pair wells to substrate
cvc VC VDD 1.4f $ precharge and sample pfets' drains
cch VC VH 3.2f
ccs VC SR 25f
chs VH SR 24f
cc1 VC DR1 11f
ch2 VH DR2 9.5f
ch1 VH DR1 1.3f
c12 DR1 DR2 15f
c1s DR1 SR 10f
c2s DR2 SR 24f
cw1 DR1 VSS 21f
cw2 DR2 VSS 15f
.ends kt_replica
