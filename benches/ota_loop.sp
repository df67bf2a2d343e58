kawtimecal ota_loop: loop gain of the bias loop and of the threshold driver

* method: each loop is opened at its feedback node X by forcing X through 1 F from an ac source
* (copy a), and again with the ota's other input, the tap, forced from a second source of the same
* value (copy b). Copy b draws only the node's own admittance, copy a draws that plus the loop's
* return, so the loop gain is T = (Ia - Ib) / Ib. The ota inputs are gates, so forcing X opens the
* loop without a series break, and 1 F keeps every copy at the closed-loop operating point.
* X is VR for the bias loop and VTS for the threshold driver, whose load is taken with the three
* hold switches open and closed.
* not covered: the common-mode response of copy b (the tap also drives the other ota), small next
* to the differential gain; mismatch.

* hold node with its switch pair and its comparator's tail, the register side precharged
.subckt hold VDD VTS VBC S SN
xsn VTS S H 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsp VTS SN H VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xch H 0 sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3
cwh H 0 10f
xt1 SR VBC VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt2 SR VBC VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt3 SR VBC VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt4 SR VBC VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp1 D1 VDD SR SR sky130_fd_pr__pfet_01v8_lvt w=120 l=1 nf=24 ad=17.4 as=18.85 pd=6.96 ps=17.54
xp2 D2 H SR SR sky130_fd_pr__pfet_01v8_lvt w=120 l=1 nf=24 ad=17.4 as=18.85 pd=6.96 ps=17.54
xl1 D1 D1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl2 D2 D2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends hold

* bias with its loads: dac at code 64, mirror, replica and master bottoms, three holds
.subckt copy VDD EN HI LO S SN VTS
xbias VDD 0 EN VTS VBC VBP IREF kt_bias
xdac VDD 0 VBP LO LO LO LO LO LO HI IREF kt_dac
xmir VDD 0 VBP IREF 0 VDD VG0 VGN VCN kt_mirror
xrep RD VG0 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 nf=4 ad=0.87 as=0.87 pd=6.9 ps=6.9
xmas MD VGN 0 0 sky130_fd_pr__nfet_01v8 w=16 l=8 nf=8 ad=3.5 as=3.5 pd=21 ps=21
vrd RD 0 0.2
vmd MD 0 0.2
xh1 VDD VTS VBC S SN hold
xh2 VDD VTS VBC S SN hold
xh3 VDD VTS VBC S SN hold
.ends copy

vdd vdd 0 {vdd}
ven ens 0 {vdd}
ren ens en 1k
vhi his 0 {vdd}
rhi his hi 1k
vlo los 0 0
rlo los lo 1k

* bias loop (VR forced), and VR with the tap
xa1 vdd en hi lo lo hi a1_vts copy
xb1 vdd en hi lo lo hi b1_vts copy
* driver, switches open (VTS forced), and VTS with the tap
xa2 vdd en hi lo lo hi a2_vts copy
xb2 vdd en hi lo lo hi b2_vts copy
* driver, switches closed
xa3 vdd en hi lo hi lo a3_vts copy
xb3 vdd en hi lo hi lo b3_vts copy

* ac forcing: 1 F carries no dc, so every copy keeps the closed-loop operating point
vta1 fa1 0 dc 0 ac 1
cfa1 fa1 xa1.xbias.vr 1
vtb1 fb1 0 dc 0 ac 1
cfb1 fb1 xb1.xbias.vr 1
vtb1t fb1t 0 dc 0 ac 1
cfb1t fb1t xb1.xbias.tap 1
vta2 fa2 0 dc 0 ac 1
cfa2 fa2 a2_vts 1
vtb2 fb2 0 dc 0 ac 1
cfb2 fb2 b2_vts 1
vtb2t fb2t 0 dc 0 ac 1
cfb2t fb2t xb2.xbias.tap 1
vta3 fa3 0 dc 0 ac 1
cfa3 fa3 a3_vts 1
vtb3 fb3 0 dc 0 ac 1
cfb3 fb3 b3_vts 1
vtb3t fb3t 0 dc 0 ac 1
cfb3t fb3t xb3.xbias.tap 1

.save i(vta1) i(vtb1) i(vta2) i(vtb2) i(vta3) i(vtb3)

.control
set num_threads=1
ac dec 40 10 1g
let t1 = (i(vta1) - i(vtb1)) / i(vtb1)
let t2 = (i(vta2) - i(vtb2)) / i(vtb2)
let t3 = (i(vta3) - i(vtb3)) / i(vtb3)
let m1 = mag(t1)
let m2 = mag(t2)
let m3 = mag(t3)
let p1 = 180 / pi * cph(t1)
let p2 = 180 / pi * cph(t2)
let p3 = 180 / pi * cph(t3)
let dc1 = m1[0]
let dc2 = m2[0]
let dc3 = m3[0]
meas ac ugf1 when m1=1 fall=1
meas ac ugf2 when m2=1 fall=1
meas ac ugf3 when m3=1 fall=1
meas ac ph1 find p1 at=ugf1
meas ac ph2 find p2 at=ugf2
meas ac ph3 find p3 at=ugf3
let pm1 = 180 + ph1
let pm2 = 180 + ph2
let pm3 = 180 + ph3
echo "loop gain at 10 Hz: bias $&dc1, driver open $&dc2, driver closed $&dc3"
* a loop without gain above 1 at low frequency has no crossing to judge
if dc1 > 3 & ugf1 > 0
  echo "pm_deg = $&pm1"
  echo "ugf_hz = $&ugf1"
end
if dc2 > 3 & ugf2 > 0
  echo "pm_deg = $&pm2"
  echo "ugf_hz = $&ugf2"
end
if dc3 > 3 & ugf3 > 0
  echo "pm_deg = $&pm3"
  echo "ugf_hz = $&ugf3"
end
.endc
.end
