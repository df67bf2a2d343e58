kawtimecal startup: bias, threshold driver, dac at code 64 and mirror from supply ramps and from enable

* three copies of one stage run in one transient of 600 us. the final value of each master current
* and of each VTS is its mean over the last 10 us, and each settling time counts from the ramp's end
* or the enable edge until the current stays within 2% and VTS within 1 mV of final.
* the combined models have no n-well diode, so sky130_fd_pr__diode_pw2nd_05v5 at each pmos well's
* area and perimeter stands in for it; it overstates the capacitance per area (about 0.9 ff/um2
* against 0.1 to 0.2 ff/um2 for a well), which only makes the ramps harder.
* not covered: supply ripple, EN toggled while running.

* hold node with its switch pair and its comparator's tail, switches open
.subckt hold VDD VTS VBC H
xsn VTS 0 H 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsp VTS VDD H VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xch H 0 sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3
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
.subckt stage VS EN VTS
rs VS VDD 2
xbias VDD 0 EN VTS VBC VBP IREF kt_bias
xdac VDD 0 VBP 0 0 0 0 0 0 VDD IREF kt_dac
xmir VDD 0 VBP IREF 0 VDD VG0 VGN VCN kt_mirror
xrep RD VG0 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 nf=4 ad=0.87 as=0.87 pd=6.9 ps=6.9
vrd RD 0 0.2
xmb1 MX VGN 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb2 MX VGN 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb3 MX VGN 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb4 MX VGN 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmc1 MD VCN MX 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmc2 MD VCN MX 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmc3 MD VCN MX 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmc4 MD VCN MX 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vmd MD 0 0.9
xh1 VDD VTS VBC H1 hold
xh2 VDD VTS VBC H2 hold
xh3 VDD VTS VBC H3 hold
* well diodes: the supply well (about 4000 um2), the two tap diodes' own wells (4.4 x 10.4 um)
xw_vdd 0 VDD sky130_fd_pr__diode_pw2nd_05v5 area=4000 perim=260
xw_top 0 xbias.top sky130_fd_pr__diode_pw2nd_05v5 area=46 perim=30
xw_tap 0 xbias.tap sky130_fd_pr__diode_pw2nd_05v5 area=46 perim=30
.ends stage

* case 1: supply ramp 0 to vdd in 1 us, EN with the supply
vdd1 vdd1 0 dc 0 pwl(0 0 1u {vdd})
ven1 ens1 0 dc 0 pwl(0 0 1u {vdd})
ren1 ens1 en1 1k
xs1 vdd1 en1 vts1 stage

* case 2: supply ramp 0 to vdd in 100 us, EN with the supply
vdd2 vdd2 0 dc 0 pwl(0 0 100u {vdd})
ven2 ens2 0 dc 0 pwl(0 0 100u {vdd})
ren2 ens2 en2 1k
xs2 vdd2 en2 vts2 stage

* case 3: supply up, EN rising at 10 us with a 1 ns edge
vdd3 vdd3 0 {vdd}
ven3 ens3 0 pwl(0 0 10u 0 10.001u {vdd})
ren3 ens3 en3 1k
xs3 vdd3 en3 vts3 stage

* trapezoidal integration rang on the mirror currents after each step change (false 2% excursions)
.options method=gear

.save i(v.xs1.vmd) i(v.xs2.vmd) i(v.xs3.vmd) v(vts1) v(vts2) v(vts3) v(vdd3) i(vdd3)

.control
set num_threads=1
tran 10n 600u 0 50n
let i1 = -i(v.xs1.vmd)
let i2 = -i(v.xs2.vmd)
let i3 = -i(v.xs3.vmd)
let v1 = v(vts1)
let v2 = v(vts2)
let v3 = v(vts3)
meas tran f1 avg i1 from=590u to=600u
meas tran f2 avg i2 from=590u to=600u
meas tran f3 avg i3 from=590u to=600u
meas tran g1 avg v1 from=590u to=600u
meas tran g2 avg v2 from=590u to=600u
meas tran g3 avg v3 from=590u to=600u
let idd3 = -i(vdd3)
meas tran ioff avg idd3 from=5u to=9.9u
meas tran vsup avg v(vdd3) from=590u to=600u
let t = time
let n = length(t)
let s1 = 0
let s2 = 0
let s3 = 0
let m = 0
while m < n
  if abs(i1[m] - f1) > 0.02 * f1 | abs(v1[m] - g1) > 1m
    let s1 = t[m] - 1u
  end
  if abs(i2[m] - f2) > 0.02 * f2 | abs(v2[m] - g2) > 1m
    let s2 = t[m] - 100u
  end
  if abs(i3[m] - f3) > 0.02 * f3 | abs(v3[m] - g3) > 1m
    let s3 = t[m] - 10u
  end
  let m = m + 1
end
let s1u = s1 * 1e6
let s2u = s2 * 1e6
let s3u = s3 * 1e6
echo "settle per case: ramp 1 us $&s1u, ramp 100 us $&s2u, enable $&s3u (us)"
let worst = s1u
if s2u > worst
  let worst = s2u
end
if s3u > worst
  let worst = s3u
end
* a copy that never started (final current under 1 uA, or VTS off half the supply by 5%) or
* that settled after 450 us gives no figure
let ok = 1
if f1 < 1u | f2 < 1u | f3 < 1u
  let ok = 0
end
if abs(g1 - vsup / 2) > 0.05 * vsup | abs(g2 - vsup / 2) > 0.05 * vsup | abs(g3 - vsup / 2) > 0.05 * vsup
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
