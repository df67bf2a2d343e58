kawtimecal model bench: registers A, B and the replica in the macro's 25-period cycles, at a code near the lock

* the blocks, probes and comparators of benches/model_core.sp, with the code given by the bench as
* bit0 to bit6 (a code whose replica trips near 390 ns at the corner). kt_gate drives the registers
* from the controller's phases as in the macro (its steering, precharge drivers and wire loads),
* trim 32, and kt_pd loads the trips. The cycles are the macro's, 500 ns from 20 ns: PRE in periods
* 0 to 3, CKR 1 to 4, CKI 5 to 24. cycles 0 to 3: the search, READ 4 to 24 in each, so that the
* masters trip every cycle; cycle 4: no trial (no READ); cycles 5 and 6: a conversion frame with no
* input, READ from period 21 of cycle 5 to the end of cycle 6; cycles 7 and 8: the next frame. The
* masters' holds, pulled down in their discharge, take charge from VTS's reservoir in the next
* sample phase, so the thresholds sampled after a master discharge (cycles 1 to 4, the frame of
* cycle 7) sit below those sampled after none (cycles 5 and 6, the frame of cycle 5).
* not covered: the mirror's hold switch (closed), trim steps, supply ripple

vdd vdd 0 {vdd}
ven ens 0 {vdd}
ren ens en 1k

xbias vdd 0 en vts vbc vbp iref kt_bias
xdac vdd 0 vbp k0 k1 k2 k3 k4 k5 k6 iref kt_dac
xmirror vdd 0 vbp iref 0 vdd vg0 vgn vcn kt_mirror
vk0 ks0 0 {vdd * bit0}
rk0 ks0 kb0 1k
xkb0 kb0 0 0 vdd vdd k0 sky130_fd_sc_hd__buf_2
vk1 ks1 0 {vdd * bit1}
rk1 ks1 kb1 1k
xkb1 kb1 0 0 vdd vdd k1 sky130_fd_sc_hd__buf_2
vk2 ks2 0 {vdd * bit2}
rk2 ks2 kb2 1k
xkb2 kb2 0 0 vdd vdd k2 sky130_fd_sc_hd__buf_2
vk3 ks3 0 {vdd * bit3}
rk3 ks3 kb3 1k
xkb3 kb3 0 0 vdd vdd k3 sky130_fd_sc_hd__buf_2
vk4 ks4 0 {vdd * bit4}
rk4 ks4 kb4 1k
xkb4 kb4 0 0 vdd vdd k4 sky130_fd_sc_hd__buf_2
vk5 ks5 0 {vdd * bit5}
rk5 ks5 kb5 1k
xkb5 kb5 0 0 vdd vdd k5 sky130_fd_sc_hd__buf_2
vk6 ks6 0 {vdd * bit6}
rk6 ks6 kb6 1k
xkb6 kb6 0 0 vdd vdd k6 sky130_fd_sc_hd__buf_2

xr_b1 rx vg0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr_b2 rx vg0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr_b3 rx vg0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr_b4 rx vg0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr_c1 rd vcn rx 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr_c2 rd vcn rx 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr_c3 rd vcn rx 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr_c4 rd vcn rx 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vrd rd 0 0.9
xa_b1 ax vgn 0 0 sky130_fd_pr__nfet_01v8 w=4.5 l=18 ad=1.305 as=1.305 pd=9.58 ps=9.58
xa_b2 ax vgn 0 0 sky130_fd_pr__nfet_01v8 w=4.5 l=18 ad=1.305 as=1.305 pd=9.58 ps=9.58
xa_b3 ax vgn 0 0 sky130_fd_pr__nfet_01v8 w=4.5 l=18 ad=1.305 as=1.305 pd=9.58 ps=9.58
xa_b4 ax vgn 0 0 sky130_fd_pr__nfet_01v8 w=4.5 l=18 ad=1.305 as=1.305 pd=9.58 ps=9.58
xa_c1 ad vcn ax 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa_c2 ad vcn ax 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa_c3 ad vcn ax 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa_c4 ad vcn ax 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vad ad 0 0.9

* phases: PRE in cycles 0 to 5 and 7, CKR and CKI in every cycle, as the controller's outputs
* behind the bridges (200 ps edges) into kt_gate, which drives the registers as in the macro
vpre G_PRE 0 pwl(0 0 19.9n 0 20.1n {vdd} 99.9n {vdd} 100.1n 0 519.9n 0 520.1n {vdd} 599.9n {vdd} 600.1n 0
+ 1019.9n 0 1020.1n {vdd} 1099.9n {vdd} 1100.1n 0 1519.9n 0 1520.1n {vdd} 1599.9n {vdd} 1600.1n 0
+ 2019.9n 0 2020.1n {vdd} 2099.9n {vdd} 2100.1n 0 2519.9n 0 2520.1n {vdd} 2599.9n {vdd} 2600.1n 0
+ 3519.9n 0 3520.1n {vdd} 3599.9n {vdd} 3600.1n 0)
vprr G_CKR 0 pulse(0 {vdd} 39.9n 0.2n 0.2n 79.8n 500n)
vread G_READ 0 pwl(0 0 99.9n 0 100.1n {vdd} 519.9n {vdd} 520.1n 0 599.9n 0 600.1n {vdd} 1019.9n {vdd} 1020.1n 0
+ 1099.9n 0 1100.1n {vdd} 1519.9n {vdd} 1520.1n 0 1599.9n 0 1600.1n {vdd} 2019.9n {vdd} 2020.1n 0
+ 2939.9n 0 2940.1n {vdd} 3519.9n {vdd} 3520.1n 0 3939.9n 0 3940.1n {vdd})
vcki G_CKI 0 pulse(0 {vdd} 119.9n 0.2n 0.2n 399.8n 500n)
* kt_gate: no input pulses; ARM, HOLD, CKOE and LOCK low; trim 32 (J5 high); its code pins are
* loads only, the dac takes the code above
vlo lo 0 0
vhi hi 0 {vdd}
xgate vdd 0 lo lo G_PRE lo G_READ G_CKR G_CKI lo lo lo
+ lo lo lo lo lo lo lo lo lo lo lo lo hi TROA TROB TROR
+ STA STAN STB STBN STR STRN PREM PREMN PRER PRERN HOLDX HOLDXN
+ T0 T1 T2 T3 T4 T5 T0N T1N T2N T3N T4N T5N
+ CKO ARM LOCK CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 kt_gate
* the phase flops on the trips, clocked 0.66 ns before the phases as behind the bridges
vcks ckss 0 pulse(0 {vdd} 18.84n 1n 1n 9n 20n)
rcks ckss cks 1k
xpd vdd 0 cks hi hi TROR TROA TROB CKSB RSTB ENB S390 S400 ORD TROAB TROBB kt_pd

* registers and comparators
xcore vdd 0 vgn vcn vts PREM PREMN STA STAN STB STBN T0 T1 T2 T3 T4 T5 T0N T1N T2N T3N T4N T5N
+ DA1 DA2 SA DB1 DB2 SB kt_core
xcmpa vdd 0 vbc DA1 DA2 SA PREM TROA kt_cmp
xcmpb vdd 0 vbc DB1 DB2 SB PREM TROB kt_cmp
xrep vdd 0 vg0 vcn vts PRER PRERN STR STRN DR1 DR2 SR kt_replica
xcmpr vdd 0 vbc DR1 DR2 SR PRER TROR kt_cmp

* the hold nodes start at half the supply, as in benches/model_core.sp
.ic v(xcore.vha)={vdd/2} v(xcore.vhb)={vdd/2} v(xrep.vh)={vdd/2}

.save v(PREM) v(PRER) v(G_READ) v(G_CKI) v(TROA) v(TROB) v(TROR) v(vts)
+ v(xcore.vca) v(xcore.vha) v(xcore.vcb) v(xcore.vhb) v(xrep.vc) v(xrep.vh)

.csparam half={vdd/2}

.control
set num_threads=1
tran 0.1n 4520n 0 0.25n
rusage all
* the sample phase of cycle 3: PRE's rise, PRE's fall (the masters' sample's end), CKR's fall
* (the replica's)
meas tran tp when v(PREM)=$&half rise=4
meas tran tm when v(PREM)=$&half fall=4
meas tran tq when v(PRER)=$&half fall=4
echo "phases: pre_rise = $&tp pre_fall = $&tm ckr_fall = $&tq"
* the replica in every cycle: its hold at CKI, at the crossing of the capacitor, and TROR
let dr = v(xrep.vc) - v(xrep.vh)
let k = 0
while k < 9
  let c0 = 20n + 500n * k
  let c1 = c0 + 500n
  let ci = -1
  let xr = -1
  let tr = -1
  meas tran ci when v(G_CKI)=$&half rise=1 from=$&c0 to=$&c1
  meas tran xr when dr=0 fall=1 from=$&ci to=$&c1
  meas tran tr when v(TROR)=$&half rise=1 from=$&ci to=$&c1
  if ci > c0 and xr > ci and tr > xr
    let hb = -1
    let cb = c0 - 1n
    if k > 0
      meas tran hb find v(xrep.vh) at=$&cb
    end
    meas tran hr find v(xrep.vh) at=$&ci
    meas tran yr find v(xrep.vh) at=$&xr
    echo "replica: cycle = $&k cki = $&ci hold_v = $&hr cross = $&xr hold_cross_v = $&yr tro = $&tr hold_before_v = $&hb"
  end
  let k = k + 1
end
* the masters: their holds before each PRE, and in each frame (READ from 2940 and 3940 ns)
let k = 1
while k < 8
  let cb = 20n + 500n * k - 1n
  meas tran ha find v(xcore.vha) at=$&cb
  meas tran hb find v(xcore.vhb) at=$&cb
  echo "masters before: cycle = $&k hold_a_v = $&ha hold_b_v = $&hb"
  let k = k + 1
end
let da = v(xcore.vca) - v(xcore.vha)
let db = v(xcore.vcb) - v(xcore.vhb)
let k = 0
while k < 2
  let f0 = 2930n + 1000n * k
  let f1 = f0 + 590n
  let t0 = -1
  let xa = -1
  let xb = -1
  let ta = -1
  let tb = -1
  meas tran t0 when v(G_READ)=$&half rise=1 from=$&f0 to=$&f1
  meas tran xa when da=0 fall=1 from=$&t0 to=$&f1
  meas tran xb when db=0 fall=1 from=$&t0 to=$&f1
  meas tran ta when v(TROA)=$&half rise=1 from=$&t0 to=$&f1
  meas tran tb when v(TROB)=$&half rise=1 from=$&t0 to=$&f1
  if t0 > f0 and xa > t0 and xb > t0 and ta > xa and tb > xb
    meas tran ha find v(xcore.vha) at=$&t0
    meas tran hb find v(xcore.vhb) at=$&t0
    meas tran ya find v(xcore.vha) at=$&xa
    meas tran yb find v(xcore.vhb) at=$&xb
    echo "frame: number = $&k read = $&t0 hold_a_v = $&ha cross_a = $&xa hold_cross_a_v = $&ya tro_a = $&ta hold_b_v = $&hb cross_b = $&xb hold_cross_b_v = $&yb tro_b = $&tb"
  end
  let k = k + 1
end
.endc
.end
