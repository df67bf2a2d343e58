* kt_core: master registers A and B on the filtered mirror gate

.subckt kt_core VDD VSS VGN VCN VTS PREM PREMN STA STAN STB STBN DA1 DA2 SA DB1 DB2 SB
* supply: VDD VSS
* mirror: VGN (bottom gate, filtered) VCN (cascode gate)
* threshold: VTS
* control: PREM PREMN (precharge and sample) STA STAN STB STBN (steering)
* comparator pairs: DA1 DA2 SA, DB1 DB2 SB
* current at tt: 2 x 9.5 uA


* register A
xca VCA VSS sky130_fd_pr__cap_mim_m3_1 w=42.1 l=42.1 $ 3.58 pf: with the pair 4.0 pf in all
cwca VCA VSS 25f $ about 200 um of met2 and met3 across the core
xprea VCA PREMN VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tau under 5 ns against 4 pf
xsna VTS PREM VHA VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.3 mv in 80 ns at ss_cold
xspa VTS PREMN VHA VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cancels the nfet's injection
xha VHA VSS sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3 $ 1 pf hold
cwha VHA VSS 10f $ about 80 um of met2
xba1 NBA VGN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ master unit, matched to the master diode in kt_mirror
xba2 NBA VGN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xba3 NBA VGN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xba4 NBA VGN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xka1 NDA VCN NBA VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode, one per 2.375 ua
xka2 NDA VCN NBA VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xka3 NDA VCN NBA VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xka4 NDA VCN NBA VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsta VCA STA NDA VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 15 mv drop at 0.7 v
xsda VDD STAN NDA VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ dump, same as the steering switch
xpa1 DA1 VCA SA SA sky130_fd_pr__pfet_01v8_lvt w=120 l=1 nf=24 ad=17.4 as=18.85 pd=6.96 ps=17.54 $ 120 um2, w/l 120: weak inversion
xpa2 DA2 VHA SA SA sky130_fd_pr__pfet_01v8_lvt w=120 l=1 nf=24 ad=17.4 as=18.85 pd=6.96 ps=17.54 $ matches the capacitor side

* register B
xcb VCB VSS sky130_fd_pr__cap_mim_m3_1 w=42.1 l=42.1
cwcb VCB VSS 25f
xpreb VCB PREMN VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsnb VTS PREM VHB VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xspb VTS PREMN VHB VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xhb VHB VSS sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3
cwhb VHB VSS 10f
xbb1 NBB VGN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbb2 NBB VGN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbb3 NBB VGN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbb4 NBB VGN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xkb1 NDB VCN NBB VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkb2 NDB VCN NBB VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkb3 NDB VCN NBB VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkb4 NDB VCN NBB VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstb VCB STB NDB VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsdb VDD STBN NDB VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb1 DB1 VCB SB SB sky130_fd_pr__pfet_01v8_lvt w=120 l=1 nf=24 ad=17.4 as=18.85 pd=6.96 ps=17.54
xpb2 DB2 VHB SB SB sky130_fd_pr__pfet_01v8_lvt w=120 l=1 nf=24 ad=17.4 as=18.85 pd=6.96 ps=17.54
.ends kt_core
