kawtimecal startup: bias, follower, dac at code 64 and mirror from supply ramps and from enable

* three copies run in one transient of 600 us; the final value of each master current is its mean
* over the last 10 us, and each settling time counts from the ramp's end or the enable edge.
* the code is held at 64 by tying K6 to the copy's own supply; the replica and the three
* hold nodes are lumped (one device, one mim). case 3 also gives the supply current with EN low.
* not covered: supply ripple, EN toggled while running.

* case 1: supply ramp 0 to vdd in 1 us, EN with the supply
vdd1 vdd1 0 dc 0 pwl(0 0 1u {vdd})
ven1 ens1 0 dc 0 pwl(0 0 1u {vdd})
ren1 ens1 en1 1k
xbias1 vdd1 0 en1 vts1 vbc1 vbp1 iref1 kt_bias
xdac1 vdd1 0 vbp1 0 0 0 0 0 0 vdd1 iref1 kt_dac
xmir1 vdd1 0 vbp1 iref1 vg01 vgn1 vcn1 kt_mirror
xrep1 rd1 vg01 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 nf=4 ad=0.87 as=0.87 pd=6.9 ps=6.9
vrd1 rd1 0 0.2
xmb1_1 mx1 vgn1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb1_2 mx1 vgn1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb1_3 mx1 vgn1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb1_4 mx1 vgn1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmc1_1 md1 vcn1 mx1 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmc1_2 md1 vcn1 mx1 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmc1_3 md1 vcn1 mx1 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmc1_4 md1 vcn1 mx1 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vmd1 md1 0 0.9
xh1 vts1 0 sky130_fd_pr__cap_mim_m3_1 w=38 l=38
xt1 tl1 vbc1 vdd1 vdd1 sky130_fd_pr__pfet_01v8 w=6 l=2 nf=3 ad=1.16 as=1.16 pd=8.6 ps=8.6
vtl1 tl1 0 0.5

* case 2: supply ramp 0 to vdd in 100 us, EN with the supply
vdd2 vdd2 0 dc 0 pwl(0 0 100u {vdd})
ven2 ens2 0 dc 0 pwl(0 0 100u {vdd})
ren2 ens2 en2 1k
xbias2 vdd2 0 en2 vts2 vbc2 vbp2 iref2 kt_bias
xdac2 vdd2 0 vbp2 0 0 0 0 0 0 vdd2 iref2 kt_dac
xmir2 vdd2 0 vbp2 iref2 vg02 vgn2 vcn2 kt_mirror
xrep2 rd2 vg02 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 nf=4 ad=0.87 as=0.87 pd=6.9 ps=6.9
vrd2 rd2 0 0.2
xmb2_1 mx2 vgn2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb2_2 mx2 vgn2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb2_3 mx2 vgn2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb2_4 mx2 vgn2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmc2_1 md2 vcn2 mx2 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmc2_2 md2 vcn2 mx2 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmc2_3 md2 vcn2 mx2 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmc2_4 md2 vcn2 mx2 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vmd2 md2 0 0.9
xh2 vts2 0 sky130_fd_pr__cap_mim_m3_1 w=38 l=38
xt2 tl2 vbc2 vdd2 vdd2 sky130_fd_pr__pfet_01v8 w=6 l=2 nf=3 ad=1.16 as=1.16 pd=8.6 ps=8.6
vtl2 tl2 0 0.5

* case 3: supply up, EN rising at 10 us with a 1 ns edge
vdd3 vdd3 0 {vdd}
ven3 ens3 0 pwl(0 0 10u 0 10.001u {vdd})
ren3 ens3 en3 1k
xbias3 vdd3 0 en3 vts3 vbc3 vbp3 iref3 kt_bias
xdac3 vdd3 0 vbp3 0 0 0 0 0 0 vdd3 iref3 kt_dac
xmir3 vdd3 0 vbp3 iref3 vg03 vgn3 vcn3 kt_mirror
xrep3 rd3 vg03 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 nf=4 ad=0.87 as=0.87 pd=6.9 ps=6.9
vrd3 rd3 0 0.2
xmb3_1 mx3 vgn3 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb3_2 mx3 vgn3 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb3_3 mx3 vgn3 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb3_4 mx3 vgn3 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmc3_1 md3 vcn3 mx3 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmc3_2 md3 vcn3 mx3 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmc3_3 md3 vcn3 mx3 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmc3_4 md3 vcn3 mx3 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vmd3 md3 0 0.9
xh3 vts3 0 sky130_fd_pr__cap_mim_m3_1 w=38 l=38
xt3 tl3 vbc3 vdd3 vdd3 sky130_fd_pr__pfet_01v8 w=6 l=2 nf=3 ad=1.16 as=1.16 pd=8.6 ps=8.6
vtl3 tl3 0 0.5

.save i(vmd1) i(vmd2) i(vmd3) i(vdd3)

.control
set num_threads=1
tran 10n 600u 0 50n
let i1 = -i(vmd1)
let i2 = -i(vmd2)
let i3 = -i(vmd3)
meas tran f1 avg i1 from=590u to=600u
meas tran f2 avg i2 from=590u to=600u
meas tran f3 avg i3 from=590u to=600u
let idd3 = -i(vdd3)
meas tran ioff avg idd3 from=5u to=9.9u
let t = time
let n = length(t)
let s1 = 0
let s2 = 0
let s3 = 0
let m = 0
while m < n
  if abs(i1[m] - f1) > 0.02 * f1
    let s1 = t[m] - 1u
  end
  if abs(i2[m] - f2) > 0.02 * f2
    let s2 = t[m] - 100u
  end
  if abs(i3[m] - f3) > 0.02 * f3
    let s3 = t[m] - 10u
  end
  let m = m + 1
end
let s1u = s1 * 1e6
let s2u = s2 * 1e6
let s3u = s3 * 1e6
let worst = s1u
if s2u > worst
  let worst = s2u
end
if s3u > worst
  let worst = s3u
end
* a copy that never started (final current under 1 uA) or settled after 500 us gives no figure
let ok = 1
if f1 < 1u
  let ok = 0
end
if f2 < 1u
  let ok = 0
end
if f3 < 1u
  let ok = 0
end
if worst > 450
  let ok = 0
end
if ok = 1
  echo "settle_us = $&worst"
end
* supply current of case 3 while EN is still low (the copy's loads draw nothing then)
let ioff_ua = ioff * 1e6
if ioff_ua > 0
  echo "i_off_ua = $&ioff_ua"
end
.endc
.end
