kawtimecal core: A/B trip skew with no input, trim step and range

* not covered: the comparators' own layout (they are schematic), supply ripple, the real
* bias and mirror blocks, VGN's hold switch

vdd VDD 0 {vdd}

* mirror gate: a kit diode of two master units under their cascodes, fed 4.75 uA
ivgn VDD VGN 4.75u
rvgn VDD VGN 20meg
xgc1 VGN VCN GX 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgc2 VGN VCN GX 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgb1 GX VGN 0 0 sky130_fd_pr__nfet_01v8 w=4.5 l=18 ad=1.305 as=1.305 pd=9.58 ps=9.58
xgb2 GX VGN 0 0 sky130_fd_pr__nfet_01v8 w=4.5 l=18 ad=1.305 as=1.305 pd=9.58 ps=9.58

* cascode gate and threshold through resistors
icn VDD VCNS 2.375u
xcn VCNS VCNS 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
rcn VCNS VCN 10k
ccn VCN 0 0.2p
vts VTSS 0 {vdd/2}
rts VTSS VTS 1k

* comparator tail bias
ibc VBC 0 2u
xbc VBC VBC VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* precharge 20 to 100 ns, both registers read from 120 ns
vpre PRES 0 pwl(0 0 20n 0 21n {vdd} 100n {vdd} 101n 0)
vread READS 0 pwl(0 0 120n 0 121n {vdd})
rpre PRES PREB 1k
rread READS READB 1k
xbp PREB 0 0 VDD VDD PREM sky130_fd_sc_hd__buf_2
xip PREM 0 0 VDD VDD PREMN sky130_fd_sc_hd__inv_2
xbr READB 0 0 VDD VDD READ sky130_fd_sc_hd__buf_2
xir READ 0 0 VDD VDD READN sky130_fd_sc_hd__inv_1
xna READN TROA 0 0 VDD VDD STA sky130_fd_sc_hd__nor2_1
xia STA 0 0 VDD VDD STAN sky130_fd_sc_hd__inv_1
xnb READN TROB 0 0 VDD VDD STB sky130_fd_sc_hd__nor2_1
xib STB 0 0 VDD VDD STBN sky130_fd_sc_hd__inv_1

* trim code, one level a bit through kit buffers; set by the control section
vt0 TS0 0 0
vt1 TS1 0 0
vt2 TS2 0 0
vt3 TS3 0 0
vt4 TS4 0 0
vt5 TS5 0 {vdd}
rt0 TS0 TB0 1k
rt1 TS1 TB1 1k
rt2 TS2 TB2 1k
rt3 TS3 TB3 1k
rt4 TS4 TB4 1k
rt5 TS5 TB5 1k
xtb0 TB0 0 0 VDD VDD T0 sky130_fd_sc_hd__buf_1
xtb1 TB1 0 0 VDD VDD T1 sky130_fd_sc_hd__buf_1
xtb2 TB2 0 0 VDD VDD T2 sky130_fd_sc_hd__buf_1
xtb3 TB3 0 0 VDD VDD T3 sky130_fd_sc_hd__buf_1
xtb4 TB4 0 0 VDD VDD T4 sky130_fd_sc_hd__buf_1
xtb5 TB5 0 0 VDD VDD T5 sky130_fd_sc_hd__buf_1
xti0 T0 0 0 VDD VDD T0N sky130_fd_sc_hd__inv_1
xti1 T1 0 0 VDD VDD T1N sky130_fd_sc_hd__inv_1
xti2 T2 0 0 VDD VDD T2N sky130_fd_sc_hd__inv_1
xti3 T3 0 0 VDD VDD T3N sky130_fd_sc_hd__inv_1
xti4 T4 0 0 VDD VDD T4N sky130_fd_sc_hd__inv_1
xti5 T5 0 0 VDD VDD T5N sky130_fd_sc_hd__inv_1

* device under test
xcore VDD 0 VGN VCN VTS PREM PREMN STA STAN STB STBN T0 T1 T2 T3 T4 T5 T0N T1N T2N T3N T4N T5N
+ DA1 DA2 SA DB1 DB2 SB kt_core
* the comparators stay schematic: kt_cmp is not drawn, so this deck includes it and the core's
* configuration lists kt_core alone
.include cells/kt_cmp.spice
xcmpa VDD 0 VBC DA1 DA2 SA PREM TROA kt_cmp
xcmpb VDD 0 VBC DB1 DB2 SB PREM TROB kt_cmp

* next stages: the order flop's inputs
xla TROA 0 0 VDD VDD TROAL sky130_fd_sc_hd__inv_1
xlb TROB 0 0 VDD VDD TROBL sky130_fd_sc_hd__inv_1

.save v(TROA) v(TROB) v(READ) v(xcore.vca) v(xcore.vcb) v(xcore.vha) v(xcore.vhb)

.csparam half={vdd/2}
.csparam vsup={vdd}

.control
set num_threads=1

* trim codes 32, 0, 63; one transient each
let code = vector(3)
let code[0] = 32
let code[1] = 0
let code[2] = 63
let ta = vector(3)
let tb = vector(3)
let ok = vector(3)
let swa = 0
let dla = 0
let j = 0
while j < 3
  let b = code[j]
  let k = 0
  while k < 6
    let lvl = (b - 2 * floor(b / 2)) * vsup
    let b = floor(b / 2)
    if k = 0
      alter vt0 dc = $&lvl
    end
    if k = 1
      alter vt1 dc = $&lvl
    end
    if k = 2
      alter vt2 dc = $&lvl
    end
    if k = 3
      alter vt3 dc = $&lvl
    end
    if k = 4
      alter vt4 dc = $&lvl
    end
    if k = 5
      alter vt5 dc = $&lvl
    end
    let k = k + 1
  end
  tran 0.1n 760n 0 0.25n
  let t0 = -1
  let t1 = -1
  let t2 = -1
  meas tran t0 when v(READ)=$&half rise=1 from=110n to=140n
  meas tran t1 when v(TROA)=$&half rise=1 from=140n to=760n
  meas tran t2 when v(TROB)=$&half rise=1 from=140n to=760n
  if t0 > 0 and t1 > t0 and t2 > t0
    let const.ta[const.j] = (t1 - t0) * 1e9
    let const.tb[const.j] = (t2 - t0) * 1e9
    let const.ok[const.j] = 1
  end
  if j = 0
    * swing and comparator delay at mid-scale, register A
    let vd = v(xcore.vca) - v(xcore.vha)
    let tx = -1
    let vmin = -1
    let vpre = -1
    meas tran tx when vd=0 fall=1 from=140n to=760n
    meas tran vmin min v(xcore.vca) from=140n to=760n
    meas tran vpre find v(xcore.vca) at=$&t0
    if tx > 0 and t1 > tx and vmin > 0 and vpre > 0
      let const.dla = (t1 - tx) * 1e9
      let const.swa = vpre - vmin
    end
  end
  let j = j + 1
end

if ok[0] = 1
  let skew = abs(ta[0] - tb[0])
  let diff = tb[0] - ta[0]
  let tra = ta[0]
  let trb = tb[0]
  echo "skew_ns = $&skew"
  echo "tfs_diff_ns = $&diff"
  echo "trip_a_ns = $&tra"
  echo "trip_b_ns = $&trb"
else
  echo "error: a register did not trip at trim code 32"
end
if ok[0] = 1 and ok[1] = 1 and ok[2] = 1
  let range = tb[1] - tb[2]
  let step = range / 63
  let steppct = 100 * step / tb[0]
  let lo = tb[1] - tb[0]
  let hi = tb[0] - tb[2]
  echo "trim_step_ns = $&step"
  echo "trim_step_pct = $&steppct"
  echo "trim_range_ns = $&range"
  echo "trim_below_mid_ns = $&lo"
  echo "trim_above_mid_ns = $&hi"
end
if dla > 0
  echo "cmp_delay_ns = $&dla"
  echo "swing_v = $&swa"
end
.endc
.end
