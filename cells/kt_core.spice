* kt_core: master registers A and B on the filtered mirror gate, offset trim on B

.subckt kt_core VDD VSS VGN VCN VTS PREM PREMN STA STAN STB STBN T0 T1 T2 T3 T4 T5
+ T0N T1N T2N T3N T4N T5N DA1 DA2 SA DB1 DB2 SB
* supply: VDD VSS
* mirror: VGN (bottom gate, held during a conversion) VCN (cascode gate)
* threshold: VTS
* control: PREM PREMN (precharge and sample) STA STAN STB STBN (steering)
* trim: T0..T5 (register B, T0 the lsb, high adds current) and complements T0N..T5N
* comparator pairs: DA1 DA2 SA, DB1 DB2 SB
* current at tt: 2 x 9.5 uA to the registers, 2 x 0.36 uA of trim ladder

* register A
xca VCA VSS sky130_fd_pr__cap_mim_m3_1 w=39.8 l=39.8 $ 3.2 pf: with the pair 4.0 pf in all
xprea VCA PREMN VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tau under 5 ns against 4 pf
xsna VTS PREM VHA VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 nf=2 ad=2.32 as=1.16 pd=17.16 ps=8.58 $ low vt: a regular switch barely conducts at 0.81 V, ss_cold; w = 8 for tau under 15 ns on the hold
xspa VTS PREMN VHA VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=2.32 as=1.16 pd=17.16 ps=8.58 $ cancels the nfet's injection
xha VHA VSS sky130_fd_pr__cap_mim_m3_1 w=39.8 l=39.8 $ 3.2 pf hold, about five times the pair's gate: 6.5 mv of fall as the pair's source follows VCA, 16 with 1 pf
xba1 NBA VGN VSS VSS sky130_fd_pr__nfet_01v8 w=4.5 l=18 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ master unit, 2.375 ua: l = 18 um and bottom vds 0.35 v or more for 0.15% a register
xba2 NBA VGN VSS VSS sky130_fd_pr__nfet_01v8 w=4.5 l=18 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ same geometry as the master diode in kt_mirror
xba3 NBA VGN VSS VSS sky130_fd_pr__nfet_01v8 w=4.5 l=18 ad=1.305 as=1.305 pd=9.58 ps=9.58
xba4 NBA VGN VSS VSS sky130_fd_pr__nfet_01v8 w=4.5 l=18 ad=1.305 as=1.305 pd=9.58 ps=9.58
xka1 NDA VCN NBA VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode, one per unit
xka2 NDA VCN NBA VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xka3 NDA VCN NBA VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xka4 NDA VCN NBA VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsta VCA STA NDA VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 15 mv drop at 0.7 v
xsda VDD STAN NDA VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ dump, same as the steering switch

* trim ladder A: r-2r of equal units on VGN, 1/64 of its 0.36 ua a step
xla5a ma5 VGN VSS VSS sky130_fd_pr__nfet_01v8 w=0.96 l=18 ad=0.2784 as=0.2784 pd=2.5 ps=2.5 $ w/l 0.053: the ladder is one unit, 3.8% of a register; l as the masters, so the ratio holds over corners
xla5b la5 VGN ma5 VSS sky130_fd_pr__nfet_01v8 w=0.96 l=18 ad=0.2784 as=0.2784 pd=2.5 ps=2.5
xra1 ka1 VGN VSS VSS sky130_fd_pr__nfet_01v8 w=0.96 l=18 ad=0.2784 as=0.2784 pd=2.5 ps=2.5
xla4a ma4 VGN ka1 VSS sky130_fd_pr__nfet_01v8 w=0.96 l=18 ad=0.2784 as=0.2784 pd=2.5 ps=2.5
xla4b la4 VGN ma4 VSS sky130_fd_pr__nfet_01v8 w=0.96 l=18 ad=0.2784 as=0.2784 pd=2.5 ps=2.5
xra2 ka2 VGN ka1 VSS sky130_fd_pr__nfet_01v8 w=0.96 l=18 ad=0.2784 as=0.2784 pd=2.5 ps=2.5
xla3a ma3 VGN ka2 VSS sky130_fd_pr__nfet_01v8 w=0.96 l=18 ad=0.2784 as=0.2784 pd=2.5 ps=2.5
xla3b la3 VGN ma3 VSS sky130_fd_pr__nfet_01v8 w=0.96 l=18 ad=0.2784 as=0.2784 pd=2.5 ps=2.5
xra3 ka3 VGN ka2 VSS sky130_fd_pr__nfet_01v8 w=0.96 l=18 ad=0.2784 as=0.2784 pd=2.5 ps=2.5
xla2a ma2 VGN ka3 VSS sky130_fd_pr__nfet_01v8 w=0.96 l=18 ad=0.2784 as=0.2784 pd=2.5 ps=2.5
xla2b la2 VGN ma2 VSS sky130_fd_pr__nfet_01v8 w=0.96 l=18 ad=0.2784 as=0.2784 pd=2.5 ps=2.5
xra4 ka4 VGN ka3 VSS sky130_fd_pr__nfet_01v8 w=0.96 l=18 ad=0.2784 as=0.2784 pd=2.5 ps=2.5
xla1a ma1 VGN ka4 VSS sky130_fd_pr__nfet_01v8 w=0.96 l=18 ad=0.2784 as=0.2784 pd=2.5 ps=2.5
xla1b la1 VGN ma1 VSS sky130_fd_pr__nfet_01v8 w=0.96 l=18 ad=0.2784 as=0.2784 pd=2.5 ps=2.5
xra5 ka5 VGN ka4 VSS sky130_fd_pr__nfet_01v8 w=0.96 l=18 ad=0.2784 as=0.2784 pd=2.5 ps=2.5
xla0a ma0 VGN ka5 VSS sky130_fd_pr__nfet_01v8 w=0.96 l=18 ad=0.2784 as=0.2784 pd=2.5 ps=2.5
xla0b la0 VGN ma0 VSS sky130_fd_pr__nfet_01v8 w=0.96 l=18 ad=0.2784 as=0.2784 pd=2.5 ps=2.5
xlata mat VGN ka5 VSS sky130_fd_pr__nfet_01v8 w=0.96 l=18 ad=0.2784 as=0.2784 pd=2.5 ps=2.5 $ termination
xlatb VDD VGN mat VSS sky130_fd_pr__nfet_01v8 w=0.96 l=18 ad=0.2784 as=0.2784 pd=2.5 ps=2.5
xsa0 NBA VSS la0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ leg to the register, switched by its steering
xda0 VDD VDD la0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ leg to the dump
xsa1 NBA VSS la1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xda1 VDD VDD la1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsa2 NBA VSS la2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xda2 VDD VDD la2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsa3 NBA VSS la3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xda3 VDD VDD la3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsa4 NBA VSS la4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xda4 VDD VDD la4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsa5 NBA VDD la5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fixed at code 32
xda5 VDD VSS la5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

xpa1 DA1 VCA SA SA sky130_fd_pr__pfet_01v8_lvt w=120 l=2 nf=24 ad=17.4 as=18.85 pd=6.96 ps=17.54 $ 240 um2 for 1.25 mv, w/l 60: weak inversion
xpa2 DA2 VHA SA SA sky130_fd_pr__pfet_01v8_lvt w=120 l=2 nf=24 ad=17.4 as=18.85 pd=6.96 ps=17.54 $ matches the capacitor side

* register B
xcb VCB VSS sky130_fd_pr__cap_mim_m3_1 w=39.8 l=39.8
xpreb VCB PREMN VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsnb VTS PREM VHB VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 nf=2 ad=2.32 as=1.16 pd=17.16 ps=8.58
xspb VTS PREMN VHB VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=2.32 as=1.16 pd=17.16 ps=8.58
xhb VHB VSS sky130_fd_pr__cap_mim_m3_1 w=39.8 l=39.8
xbb1 NBB VGN VSS VSS sky130_fd_pr__nfet_01v8 w=4.5 l=18 ad=1.305 as=1.305 pd=9.58 ps=9.58
xbb2 NBB VGN VSS VSS sky130_fd_pr__nfet_01v8 w=4.5 l=18 ad=1.305 as=1.305 pd=9.58 ps=9.58
xbb3 NBB VGN VSS VSS sky130_fd_pr__nfet_01v8 w=4.5 l=18 ad=1.305 as=1.305 pd=9.58 ps=9.58
xbb4 NBB VGN VSS VSS sky130_fd_pr__nfet_01v8 w=4.5 l=18 ad=1.305 as=1.305 pd=9.58 ps=9.58
xkb1 NDB VCN NBB VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkb2 NDB VCN NBB VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkb3 NDB VCN NBB VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkb4 NDB VCN NBB VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstb VCB STB NDB VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsdb VDD STBN NDB VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* trim ladder B
xlb5a mb5 VGN VSS VSS sky130_fd_pr__nfet_01v8 w=0.96 l=18 ad=0.2784 as=0.2784 pd=2.5 ps=2.5
xlb5b lb5 VGN mb5 VSS sky130_fd_pr__nfet_01v8 w=0.96 l=18 ad=0.2784 as=0.2784 pd=2.5 ps=2.5
xrb1 kb1 VGN VSS VSS sky130_fd_pr__nfet_01v8 w=0.96 l=18 ad=0.2784 as=0.2784 pd=2.5 ps=2.5
xlb4a mb4 VGN kb1 VSS sky130_fd_pr__nfet_01v8 w=0.96 l=18 ad=0.2784 as=0.2784 pd=2.5 ps=2.5
xlb4b lb4 VGN mb4 VSS sky130_fd_pr__nfet_01v8 w=0.96 l=18 ad=0.2784 as=0.2784 pd=2.5 ps=2.5
xrb2 kb2 VGN kb1 VSS sky130_fd_pr__nfet_01v8 w=0.96 l=18 ad=0.2784 as=0.2784 pd=2.5 ps=2.5
xlb3a mb3 VGN kb2 VSS sky130_fd_pr__nfet_01v8 w=0.96 l=18 ad=0.2784 as=0.2784 pd=2.5 ps=2.5
xlb3b lb3 VGN mb3 VSS sky130_fd_pr__nfet_01v8 w=0.96 l=18 ad=0.2784 as=0.2784 pd=2.5 ps=2.5
xrb3 kb3 VGN kb2 VSS sky130_fd_pr__nfet_01v8 w=0.96 l=18 ad=0.2784 as=0.2784 pd=2.5 ps=2.5
xlb2a mb2 VGN kb3 VSS sky130_fd_pr__nfet_01v8 w=0.96 l=18 ad=0.2784 as=0.2784 pd=2.5 ps=2.5
xlb2b lb2 VGN mb2 VSS sky130_fd_pr__nfet_01v8 w=0.96 l=18 ad=0.2784 as=0.2784 pd=2.5 ps=2.5
xrb4 kb4 VGN kb3 VSS sky130_fd_pr__nfet_01v8 w=0.96 l=18 ad=0.2784 as=0.2784 pd=2.5 ps=2.5
xlb1a mb1 VGN kb4 VSS sky130_fd_pr__nfet_01v8 w=0.96 l=18 ad=0.2784 as=0.2784 pd=2.5 ps=2.5
xlb1b lb1 VGN mb1 VSS sky130_fd_pr__nfet_01v8 w=0.96 l=18 ad=0.2784 as=0.2784 pd=2.5 ps=2.5
xrb5 kb5 VGN kb4 VSS sky130_fd_pr__nfet_01v8 w=0.96 l=18 ad=0.2784 as=0.2784 pd=2.5 ps=2.5
xlb0a mb0 VGN kb5 VSS sky130_fd_pr__nfet_01v8 w=0.96 l=18 ad=0.2784 as=0.2784 pd=2.5 ps=2.5
xlb0b lb0 VGN mb0 VSS sky130_fd_pr__nfet_01v8 w=0.96 l=18 ad=0.2784 as=0.2784 pd=2.5 ps=2.5
xlbta mbt VGN kb5 VSS sky130_fd_pr__nfet_01v8 w=0.96 l=18 ad=0.2784 as=0.2784 pd=2.5 ps=2.5
xlbtb VDD VGN mbt VSS sky130_fd_pr__nfet_01v8 w=0.96 l=18 ad=0.2784 as=0.2784 pd=2.5 ps=2.5
xsb0 NBB T0 lb0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdb0 VDD T0N lb0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsb1 NBB T1 lb1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdb1 VDD T1N lb1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsb2 NBB T2 lb2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdb2 VDD T2N lb2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsb3 NBB T3 lb3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdb3 VDD T3N lb3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsb4 NBB T4 lb4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdb4 VDD T4N lb4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsb5 NBB T5 lb5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdb5 VDD T5N lb5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

xpb1 DB1 VCB SB SB sky130_fd_pr__pfet_01v8_lvt w=120 l=2 nf=24 ad=17.4 as=18.85 pd=6.96 ps=17.54
xpb2 DB2 VHB SB SB sky130_fd_pr__pfet_01v8_lvt w=120 l=2 nf=24 ad=17.4 as=18.85 pd=6.96 ps=17.54
.ends kt_core
