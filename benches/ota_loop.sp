kawtimecal ota_loop: loop gain of the bias loop, the threshold follower and the tap buffer

* method: each loop is opened at its feedback node X by forcing X through 1 F from an ac source
* (copy a), and again with the ota's other input (VT1, or the tap s9 for the tap buffer) forced
* from a second source of the same value (copy b). Copy b draws only the node's own admittance, copy a draws that plus the
* loop's return, so the loop gain is T = (Ia - Ib) / Ib. The ota inputs are gates, so forcing X
* opens the loop without a series break, and 1 F keeps every copy at the closed-loop operating point.
* not covered: the common-mode response of copy b (VT1 also drives the other ota), small next to
* the differential gain; mismatch.

vdd vdd 0 {vdd}
ven ens 0 {vdd}
ren ens en 1k
vhi his 0 {vdd}
rhi his hi 1k
vlo los 0 0
rlo los lo 1k
vcs cmp_s 0 1.3

* bias loop, VR forced
xa1_bias vdd 0 en a1_vts a1_vbc a1_vbp a1_iref kt_bias
xa1_dac vdd 0 a1_vbp hi lo lo lo lo lo hi a1_iref kt_dac
xa1_mir vdd 0 a1_vbp a1_iref a1_vg0 a1_vgn a1_vcn kt_mirror
xa1_rep a1_rd a1_vg0 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 nf=4 ad=0.87 as=0.87 pd=6.9 ps=6.9
xa1_mas a1_md a1_vgn 0 0 sky130_fd_pr__nfet_01v8 w=16 l=8 nf=8 ad=3.5 as=3.5 pd=21 ps=21
va1_rd a1_rd 0 0.2
va1_md a1_md 0 0.2
xa1_tl a1_tl a1_vbc vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2 nf=3 ad=1.16 as=1.16 pd=8.6 ps=8.6
va1_tl a1_tl 0 1.3
xa1_sn1 a1_vts lo a1_h1 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa1_sp1 a1_vts hi a1_h1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xa1_ch1 a1_h1 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xa1_gi1 cmp_s a1_h1 cmp_s vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=16 ad=4.6 as=4.6 pd=32.6 ps=32.6
xa1_sn2 a1_vts lo a1_h2 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa1_sp2 a1_vts hi a1_h2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xa1_ch2 a1_h2 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xa1_gi2 cmp_s a1_h2 cmp_s vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=16 ad=4.6 as=4.6 pd=32.6 ps=32.6
xa1_sn3 a1_vts lo a1_h3 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa1_sp3 a1_vts hi a1_h3 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xa1_ch3 a1_h3 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xa1_gi3 cmp_s a1_h3 cmp_s vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=16 ad=4.6 as=4.6 pd=32.6 ps=32.6

* bias loop, VR and VT1 forced together
xb1_bias vdd 0 en b1_vts b1_vbc b1_vbp b1_iref kt_bias
xb1_dac vdd 0 b1_vbp hi lo lo lo lo lo hi b1_iref kt_dac
xb1_mir vdd 0 b1_vbp b1_iref b1_vg0 b1_vgn b1_vcn kt_mirror
xb1_rep b1_rd b1_vg0 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 nf=4 ad=0.87 as=0.87 pd=6.9 ps=6.9
xb1_mas b1_md b1_vgn 0 0 sky130_fd_pr__nfet_01v8 w=16 l=8 nf=8 ad=3.5 as=3.5 pd=21 ps=21
vb1_rd b1_rd 0 0.2
vb1_md b1_md 0 0.2
xb1_tl b1_tl b1_vbc vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2 nf=3 ad=1.16 as=1.16 pd=8.6 ps=8.6
vb1_tl b1_tl 0 1.3
xb1_sn1 b1_vts lo b1_h1 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb1_sp1 b1_vts hi b1_h1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb1_ch1 b1_h1 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xb1_gi1 cmp_s b1_h1 cmp_s vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=16 ad=4.6 as=4.6 pd=32.6 ps=32.6
xb1_sn2 b1_vts lo b1_h2 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb1_sp2 b1_vts hi b1_h2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb1_ch2 b1_h2 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xb1_gi2 cmp_s b1_h2 cmp_s vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=16 ad=4.6 as=4.6 pd=32.6 ps=32.6
xb1_sn3 b1_vts lo b1_h3 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb1_sp3 b1_vts hi b1_h3 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb1_ch3 b1_h3 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xb1_gi3 cmp_s b1_h3 cmp_s vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=16 ad=4.6 as=4.6 pd=32.6 ps=32.6

* follower, VTS forced, hold switches off
xa2_bias vdd 0 en a2_vts a2_vbc a2_vbp a2_iref kt_bias
xa2_dac vdd 0 a2_vbp hi lo lo lo lo lo hi a2_iref kt_dac
xa2_mir vdd 0 a2_vbp a2_iref a2_vg0 a2_vgn a2_vcn kt_mirror
xa2_rep a2_rd a2_vg0 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 nf=4 ad=0.87 as=0.87 pd=6.9 ps=6.9
xa2_mas a2_md a2_vgn 0 0 sky130_fd_pr__nfet_01v8 w=16 l=8 nf=8 ad=3.5 as=3.5 pd=21 ps=21
va2_rd a2_rd 0 0.2
va2_md a2_md 0 0.2
xa2_tl a2_tl a2_vbc vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2 nf=3 ad=1.16 as=1.16 pd=8.6 ps=8.6
va2_tl a2_tl 0 1.3
xa2_sn1 a2_vts lo a2_h1 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa2_sp1 a2_vts hi a2_h1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xa2_ch1 a2_h1 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xa2_gi1 cmp_s a2_h1 cmp_s vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=16 ad=4.6 as=4.6 pd=32.6 ps=32.6
xa2_sn2 a2_vts lo a2_h2 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa2_sp2 a2_vts hi a2_h2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xa2_ch2 a2_h2 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xa2_gi2 cmp_s a2_h2 cmp_s vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=16 ad=4.6 as=4.6 pd=32.6 ps=32.6
xa2_sn3 a2_vts lo a2_h3 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa2_sp3 a2_vts hi a2_h3 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xa2_ch3 a2_h3 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xa2_gi3 cmp_s a2_h3 cmp_s vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=16 ad=4.6 as=4.6 pd=32.6 ps=32.6

* follower, VTS and VT1 forced together, hold switches off
xb2_bias vdd 0 en b2_vts b2_vbc b2_vbp b2_iref kt_bias
xb2_dac vdd 0 b2_vbp hi lo lo lo lo lo hi b2_iref kt_dac
xb2_mir vdd 0 b2_vbp b2_iref b2_vg0 b2_vgn b2_vcn kt_mirror
xb2_rep b2_rd b2_vg0 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 nf=4 ad=0.87 as=0.87 pd=6.9 ps=6.9
xb2_mas b2_md b2_vgn 0 0 sky130_fd_pr__nfet_01v8 w=16 l=8 nf=8 ad=3.5 as=3.5 pd=21 ps=21
vb2_rd b2_rd 0 0.2
vb2_md b2_md 0 0.2
xb2_tl b2_tl b2_vbc vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2 nf=3 ad=1.16 as=1.16 pd=8.6 ps=8.6
vb2_tl b2_tl 0 1.3
xb2_sn1 b2_vts lo b2_h1 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb2_sp1 b2_vts hi b2_h1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb2_ch1 b2_h1 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xb2_gi1 cmp_s b2_h1 cmp_s vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=16 ad=4.6 as=4.6 pd=32.6 ps=32.6
xb2_sn2 b2_vts lo b2_h2 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb2_sp2 b2_vts hi b2_h2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb2_ch2 b2_h2 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xb2_gi2 cmp_s b2_h2 cmp_s vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=16 ad=4.6 as=4.6 pd=32.6 ps=32.6
xb2_sn3 b2_vts lo b2_h3 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb2_sp3 b2_vts hi b2_h3 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb2_ch3 b2_h3 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xb2_gi3 cmp_s b2_h3 cmp_s vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=16 ad=4.6 as=4.6 pd=32.6 ps=32.6

* follower, VTS forced, hold switches on
xa3_bias vdd 0 en a3_vts a3_vbc a3_vbp a3_iref kt_bias
xa3_dac vdd 0 a3_vbp hi lo lo lo lo lo hi a3_iref kt_dac
xa3_mir vdd 0 a3_vbp a3_iref a3_vg0 a3_vgn a3_vcn kt_mirror
xa3_rep a3_rd a3_vg0 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 nf=4 ad=0.87 as=0.87 pd=6.9 ps=6.9
xa3_mas a3_md a3_vgn 0 0 sky130_fd_pr__nfet_01v8 w=16 l=8 nf=8 ad=3.5 as=3.5 pd=21 ps=21
va3_rd a3_rd 0 0.2
va3_md a3_md 0 0.2
xa3_tl a3_tl a3_vbc vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2 nf=3 ad=1.16 as=1.16 pd=8.6 ps=8.6
va3_tl a3_tl 0 1.3
xa3_sn1 a3_vts hi a3_h1 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa3_sp1 a3_vts lo a3_h1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xa3_ch1 a3_h1 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xa3_gi1 cmp_s a3_h1 cmp_s vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=16 ad=4.6 as=4.6 pd=32.6 ps=32.6
xa3_sn2 a3_vts hi a3_h2 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa3_sp2 a3_vts lo a3_h2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xa3_ch2 a3_h2 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xa3_gi2 cmp_s a3_h2 cmp_s vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=16 ad=4.6 as=4.6 pd=32.6 ps=32.6
xa3_sn3 a3_vts hi a3_h3 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa3_sp3 a3_vts lo a3_h3 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xa3_ch3 a3_h3 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xa3_gi3 cmp_s a3_h3 cmp_s vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=16 ad=4.6 as=4.6 pd=32.6 ps=32.6

* follower, VTS and VT1 forced together, hold switches on
xb3_bias vdd 0 en b3_vts b3_vbc b3_vbp b3_iref kt_bias
xb3_dac vdd 0 b3_vbp hi lo lo lo lo lo hi b3_iref kt_dac
xb3_mir vdd 0 b3_vbp b3_iref b3_vg0 b3_vgn b3_vcn kt_mirror
xb3_rep b3_rd b3_vg0 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 nf=4 ad=0.87 as=0.87 pd=6.9 ps=6.9
xb3_mas b3_md b3_vgn 0 0 sky130_fd_pr__nfet_01v8 w=16 l=8 nf=8 ad=3.5 as=3.5 pd=21 ps=21
vb3_rd b3_rd 0 0.2
vb3_md b3_md 0 0.2
xb3_tl b3_tl b3_vbc vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2 nf=3 ad=1.16 as=1.16 pd=8.6 ps=8.6
vb3_tl b3_tl 0 1.3
xb3_sn1 b3_vts hi b3_h1 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb3_sp1 b3_vts lo b3_h1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb3_ch1 b3_h1 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xb3_gi1 cmp_s b3_h1 cmp_s vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=16 ad=4.6 as=4.6 pd=32.6 ps=32.6
xb3_sn2 b3_vts hi b3_h2 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb3_sp2 b3_vts lo b3_h2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb3_ch2 b3_h2 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xb3_gi2 cmp_s b3_h2 cmp_s vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=16 ad=4.6 as=4.6 pd=32.6 ps=32.6
xb3_sn3 b3_vts hi b3_h3 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb3_sp3 b3_vts lo b3_h3 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb3_ch3 b3_h3 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xb3_gi3 cmp_s b3_h3 cmp_s vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=16 ad=4.6 as=4.6 pd=32.6 ps=32.6

* tap buffer, VT1 forced
xa4_bias vdd 0 en a4_vts a4_vbc a4_vbp a4_iref kt_bias
xa4_dac vdd 0 a4_vbp hi lo lo lo lo lo hi a4_iref kt_dac
xa4_mir vdd 0 a4_vbp a4_iref a4_vg0 a4_vgn a4_vcn kt_mirror
xa4_rep a4_rd a4_vg0 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 nf=4 ad=0.87 as=0.87 pd=6.9 ps=6.9
xa4_mas a4_md a4_vgn 0 0 sky130_fd_pr__nfet_01v8 w=16 l=8 nf=8 ad=3.5 as=3.5 pd=21 ps=21
va4_rd a4_rd 0 0.2
va4_md a4_md 0 0.2
xa4_tl a4_tl a4_vbc vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2 nf=3 ad=1.16 as=1.16 pd=8.6 ps=8.6
va4_tl a4_tl 0 1.3
xa4_sn1 a4_vts hi a4_h1 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa4_sp1 a4_vts lo a4_h1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xa4_ch1 a4_h1 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xa4_gi1 cmp_s a4_h1 cmp_s vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=16 ad=4.6 as=4.6 pd=32.6 ps=32.6
xa4_sn2 a4_vts hi a4_h2 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa4_sp2 a4_vts lo a4_h2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xa4_ch2 a4_h2 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xa4_gi2 cmp_s a4_h2 cmp_s vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=16 ad=4.6 as=4.6 pd=32.6 ps=32.6
xa4_sn3 a4_vts hi a4_h3 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa4_sp3 a4_vts lo a4_h3 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xa4_ch3 a4_h3 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xa4_gi3 cmp_s a4_h3 cmp_s vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=16 ad=4.6 as=4.6 pd=32.6 ps=32.6

* tap buffer, VT1 and the tap forced together
xb4_bias vdd 0 en b4_vts b4_vbc b4_vbp b4_iref kt_bias
xb4_dac vdd 0 b4_vbp hi lo lo lo lo lo hi b4_iref kt_dac
xb4_mir vdd 0 b4_vbp b4_iref b4_vg0 b4_vgn b4_vcn kt_mirror
xb4_rep b4_rd b4_vg0 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 nf=4 ad=0.87 as=0.87 pd=6.9 ps=6.9
xb4_mas b4_md b4_vgn 0 0 sky130_fd_pr__nfet_01v8 w=16 l=8 nf=8 ad=3.5 as=3.5 pd=21 ps=21
vb4_rd b4_rd 0 0.2
vb4_md b4_md 0 0.2
xb4_tl b4_tl b4_vbc vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2 nf=3 ad=1.16 as=1.16 pd=8.6 ps=8.6
vb4_tl b4_tl 0 1.3
xb4_sn1 b4_vts hi b4_h1 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb4_sp1 b4_vts lo b4_h1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb4_ch1 b4_h1 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xb4_gi1 cmp_s b4_h1 cmp_s vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=16 ad=4.6 as=4.6 pd=32.6 ps=32.6
xb4_sn2 b4_vts hi b4_h2 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb4_sp2 b4_vts lo b4_h2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb4_ch2 b4_h2 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xb4_gi2 cmp_s b4_h2 cmp_s vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=16 ad=4.6 as=4.6 pd=32.6 ps=32.6
xb4_sn3 b4_vts hi b4_h3 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb4_sp3 b4_vts lo b4_h3 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb4_ch3 b4_h3 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xb4_gi3 cmp_s b4_h3 cmp_s vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=16 ad=4.6 as=4.6 pd=32.6 ps=32.6

* ac forcing: 1 F carries no dc, so every copy keeps the closed-loop operating point
vta1 fa1 0 dc 0 ac 1
cfa1 fa1 xa1_bias.vr 1
vtb1 fb1 0 dc 0 ac 1
cfb1 fb1 xb1_bias.vr 1
vtb1t fb1t 0 dc 0 ac 1
cfb1t fb1t xb1_bias.vt1 1
vta2 fa2 0 dc 0 ac 1
cfa2 fa2 a2_vts 1
vtb2 fb2 0 dc 0 ac 1
cfb2 fb2 b2_vts 1
vtb2t fb2t 0 dc 0 ac 1
cfb2t fb2t xb2_bias.vt1 1
vta3 fa3 0 dc 0 ac 1
cfa3 fa3 a3_vts 1
vtb3 fb3 0 dc 0 ac 1
cfb3 fb3 b3_vts 1
vtb3t fb3t 0 dc 0 ac 1
cfb3t fb3t xb3_bias.vt1 1
vta4 fa4 0 dc 0 ac 1
cfa4 fa4 xa4_bias.vt1 1
vtb4 fb4 0 dc 0 ac 1
cfb4 fb4 xb4_bias.vt1 1
vtb4t fb4t 0 dc 0 ac 1
cfb4t fb4t xb4_bias.s9 1

.save i(vta1) i(vtb1) i(vta2) i(vtb2) i(vta3) i(vtb3) i(vta4) i(vtb4)

.control
set num_threads=1
ac dec 40 10 1g
let t1 = (i(vta1) - i(vtb1)) / i(vtb1)
let t2 = (i(vta2) - i(vtb2)) / i(vtb2)
let t3 = (i(vta3) - i(vtb3)) / i(vtb3)
let t4 = (i(vta4) - i(vtb4)) / i(vtb4)
let m1 = mag(t1)
let m2 = mag(t2)
let m3 = mag(t3)
let m4 = mag(t4)
let p1 = 180 / pi * cph(t1)
let p2 = 180 / pi * cph(t2)
let p3 = 180 / pi * cph(t3)
let p4 = 180 / pi * cph(t4)
let dc1 = m1[0]
let dc2 = m2[0]
let dc3 = m3[0]
let dc4 = m4[0]
meas ac ugf1 when m1=1 fall=1
meas ac ugf2 when m2=1 fall=1
meas ac ugf3 when m3=1 fall=1
meas ac ugf4 when m4=1 fall=1
meas ac ph1 find p1 at=ugf1
meas ac ph2 find p2 at=ugf2
meas ac ph3 find p3 at=ugf3
meas ac ph4 find p4 at=ugf4
let pm1 = 180 + ph1
let pm2 = 180 + ph2
let pm3 = 180 + ph3
let pm4 = 180 + ph4
* a loop without gain above 1 at low frequency has no crossing to judge
let ok1 = 0
let ok2 = 0
if dc1 > 3
  if ugf1 > 0
    let ok1 = 1
  end
end
if dc2 > 3
  if dc3 > 3
    if ugf2 > 0
      if ugf3 > 0
        let ok2 = 1
      end
    end
  end
end
if ok1 = 1
  echo "pm_deg = $&pm1"
  echo "ugf_hz = $&ugf1"
end
* the follower's figure is the worse of its two load states
let pmf = pm2
if pm3 < pm2
  let pmf = pm3
end
if ok2 = 1
  echo "pm_deg = $&pmf"
end
if dc4 > 3
  if ugf4 > 0
    echo "pm_deg = $&pm4"
  end
end
.endc
.end
