register bench: replica register and its comparator
* not covered here: mismatch, supply ripple, noise, enable low, the masters' vgn filter,
* the real bias, mirror and dac blocks

* supply and references
vdd VDD 0 {vdd}
vrm VDD VDDR 0
vcm VDD VDDC 0
ir VDD VG0 4.75u
vts VTSS 0 {vdd*9/19}
rts VTSS VTS 1k
ibc VBC 0 2u
icn VDD VCN 2.375u

* reference diode, two small units under their cascodes
xrc1 VG0 VCN RB 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrc2 VG0 VCN RB 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrb1 RB VG0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrb2 RB VG0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cascode gate and tail gate diodes
xcn VCN VCN 0 0 sky130_fd_pr__nfet_01v8 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbc VBC VBC VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* controls: cycle of 700 ns, precharge 80 ns, discharge 550 ns
* cycle 2 has a 100 ns input pulse, then the readout from 1700 ns
vckr CKRS 0 pwl(0 {vdd} 100n {vdd} 101n 0 720n 0 721n {vdd} 800n {vdd} 801n 0
+ 1420n 0 1421n {vdd} 1500n {vdd} 1501n 0)
vcki CKIS 0 pwl(0 0 100n 0 101n {vdd} 650n {vdd} 651n 0 800n 0 801n {vdd} 1350n {vdd} 1351n 0
+ 1500n 0 1501n {vdd} 1600n {vdd} 1601n 0 1700n 0 1701n {vdd} 2300n {vdd} 2301n 0)
rckr CKRS CKRB 1k
rcki CKIS CKIB 1k
xbr CKRB 0 0 VDD VDD PRER sky130_fd_sc_hd__buf_2
xir PRER 0 0 VDD VDD PRERN sky130_fd_sc_hd__inv_2
xbi CKIB 0 0 VDD VDD CKI sky130_fd_sc_hd__buf_2
xii CKI 0 0 VDD VDD CKIN sky130_fd_sc_hd__inv_1
xns CKIN TRO 0 0 VDD VDD STR sky130_fd_sc_hd__nor2_1
xis STR 0 0 VDD VDD STRN sky130_fd_sc_hd__inv_1
xld TRO 0 0 VDD VDD TROL sky130_fd_sc_hd__inv_1
xnsa CKIN TROA 0 0 VDD VDD STA sky130_fd_sc_hd__nor2_1
xisa STA 0 0 VDD VDD STAN sky130_fd_sc_hd__inv_1
xlda TROA 0 0 VDD VDD TROAL sky130_fd_sc_hd__inv_1
xnsb CKIN TROB 0 0 VDD VDD STB sky130_fd_sc_hd__nor2_1
xisb STB 0 0 VDD VDD STBN sky130_fd_sc_hd__inv_1
xldb TROB 0 0 VDD VDD TROBL sky130_fd_sc_hd__inv_1

* device under test
xrep VDDR 0 VG0 VCN VTS PRER PRERN STR STRN DR1 DR2 SR kt_replica
xcmp VDDC 0 VBC DR1 DR2 SR PRER TRO kt_cmp

* masters on the same controls; VGN is tied to VG0 here, without the mirror's filter
xcore VDD 0 VG0 VCN VTS PRER PRERN STA STAN STB STBN DA1 DA2 SA DB1 DB2 SB kt_core
xcmpa VDD 0 VBC DA1 DA2 SA PRER TROA kt_cmp
xcmpb VDD 0 VBC DB1 DB2 SB PRER TROB kt_cmp

* hysteresis: a second comparator on a copy of the input pair, capacitor side
* ramped 0.08 mv/ns across the hold side; each edge reads about 0.8 mv late
vhp HP 0 {vdd*9/19}
vcp CP 0 pwl(0 {vdd*9/19+0.04} 100n {vdd*9/19+0.04} 1100n {vdd*9/19-0.04} 2100n {vdd*9/19+0.04})
vrp RP 0 pwl(0 {vdd} 50n {vdd} 51n 0)
xq1 DQ1 CP SQ SQ sky130_fd_pr__pfet_01v8_lvt w=120 l=1 nf=24 ad=17.4 as=18.85 pd=6.96 ps=17.54
xq2 DQ2 HP SQ SQ sky130_fd_pr__pfet_01v8_lvt w=120 l=1 nf=24 ad=17.4 as=18.85 pd=6.96 ps=17.54
xcmpq VDD 0 VBC DQ1 DQ2 SQ RP TRQ kt_cmp
xldq TRQ 0 0 VDD VDD TRQL sky130_fd_sc_hd__inv_1

.save v(CP) v(TRQ) v(xrep.vc) v(xrep.vh) v(TRO) v(STR) i(vrm) i(vcm) v(TROA) v(TROB) v(xcore.vca) v(xcore.vcb)

.csparam half={vdd/2}
.csparam vth={vdd*9/19}

.control
set num_threads=1
tran 0.1n 2320n 0 0.2n
let vc = v(xrep.vc)
let vh = v(xrep.vh)
let vd = vc - vh

* readout of cycle 1
let t0 = -1
let t1 = -1
meas tran t0 when v(STR)=$&half rise=1 from=790n to=820n
meas tran t1 when v(TRO)=$&half rise=1 from=820n to=1350n
let tx = -1
meas tran tx when vd=0 fall=1 from=820n to=1350n
let t2 = -1
meas tran t2 when v(STR)=$&half fall=1 from=820n to=1360n
let hi = v(TRO) gt half
let n = length(hi)
let win = (time gt 820n) and (time lt 1410n)
let step = hi[1,n-1] - hi[0,n-2]
let up = (step gt 0.5) and win[1,n-1]
let rises = mean(up)*(n-1)
let vp = -1
let vmin = -1
let ir = -1
let vres = -1
meas tran vp find vc at=$&t0
meas tran vmin min vc from=820n to=1400n
meas tran ir avg i(vrm) from=1320n to=1345n
let ic1 = -1
let ic2 = -1
meas tran ic1 avg i(vcm) from=850n to=1150n
meas tran ic2 avg i(vcm) from=1320n to=1345n
meas tran vres max v(TRO) from=730n to=790n
let vhs = -1
meas tran vhs find vh at=798n

* cycle 2: 100 ns input, readout
let ta = -1
let tb = -1
let tc = -1
meas tran ta when v(STR)=$&half rise=1 from=1490n to=1520n
meas tran tb when v(STR)=$&half rise=1 from=1690n to=1720n
meas tran tc when v(TRO)=$&half rise=1 from=1720n to=2300n

if t0 > 0 and t1 > t0
  let tfs = (t1 - t0)*1e9
  echo "tfs_ns = $&tfs"
else
  echo "error: no trip in cycle 1"
end
if vp > 0 and vmin > 0
  let swing = vp - vmin
  echo "swing_v = $&swing"
end
if t2 > t1 and t1 > 0
  let vct = -1
  let vht = -1
  let vhx = -1
  meas tran vct find vc at=$&t2
  meas tran vht find vh at=$&t0
  meas tran vhx find vh at=$&t1
  if vct > 0 and vht > 0 and vhx > 0
    let over = (vht - vct)*1e3
    let pull = (vht - vhx)*1e3
    echo "overshoot_mv = $&over"
    echo "hold_pull_mv = $&pull"
  end
end
if tx > 0 and t1 > tx
  let dly = (t1 - tx)*1e9
  echo "cmp_delay_ns = $&dly"
end
if ir > 0
  let irua = ir*1e6
  echo "i_reg_ua = $&irua"
end
if ic1 > 0 and ic2 > 0
  let ic1ua = ic1*1e6
  let ic2ua = ic2*1e6
  echo "i_cmp_ua = $&ic1ua"
  echo "i_cmp_tripped_ua = $&ic2ua"
end
if rises > 0.5
  echo "trip_count = $&rises"
end
if vhs > 0
  let herr = (vhs - vth)*1e3
  echo "hold_error_mv = $&herr"
end
if vres >= 0
  echo "tro_reset_v = $&vres"
end
if tb > ta and ta > 0 and tc > tb
  let trip = (tc - tb)*1e9
  echo "trip_100_ns = $&trip"
end

* hysteresis
let vup = -1
let vdn = -1
meas tran vup find v(CP) when v(TRQ)=$&half rise=1 from=100n to=1100n
meas tran vdn find v(CP) when v(TRQ)=$&half fall=1 from=1100n to=2100n
if vup > 0 and vdn > vup
  let hys = (vdn - vup)*1e3
  echo "hysteresis_mv = $&hys"
end

* masters A and B, cycle 1
let ta1 = -1
let tb1 = -1
meas tran ta1 when v(TROA)=$&half rise=1 from=820n to=1350n
meas tran tb1 when v(TROB)=$&half rise=1 from=820n to=1350n
let vpa = -1
let vma = -1
meas tran vpa find v(xcore.vca) at=$&t0
meas tran vma min v(xcore.vca) from=820n to=1400n
if t0 > 0 and ta1 > t0 and tb1 > t0
  let tfsa = (ta1 - t0)*1e9
  let tfsb = (tb1 - t0)*1e9
  echo "tfs_a_ns = $&tfsa"
  echo "tfs_b_ns = $&tfsb"
end
if vpa > 0 and vma > 0
  let swa = vpa - vma
  echo "swing_a_v = $&swa"
end
.endc
.end
