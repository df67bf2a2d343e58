kawtimecal model bench: registers A, B and the replica in the macro's 25-period cycles, at a code near the lock

* the blocks, probes, steering and comparators of benches/model_core.sp, trim 32, with the code
* given by the bench as bit0 to bit6 (a code whose replica trips near 390 ns at the corner). The
* cycles are the macro's, 500 ns from 20 ns: PRE in periods 0 to 3, CKR 1 to 4, CKI 5 to 24.
* cycles 0 to 3: the search, READ 4 to 24 in each, so that the masters trip every cycle;
* cycle 4: no trial (no READ); cycles 5 and 6: a conversion frame with no input, READ from
* period 21 of cycle 5 to the end of cycle 6; cycles 7 and 8: the next frame. The masters' holds,
* pulled down in their discharge, take charge from VTS's reservoir in the next sample phase, so the
* thresholds sampled after a master discharge (cycles 1 to 4, the frame of cycle 7) sit below those
* sampled after none (cycles 5 and 6, the frame of cycle 5).
* not covered: the hold switch's step, trim steps, supply ripple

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

* phases: PRE in cycles 0 to 5 and 7, CKR and CKI in every cycle
vpre PRES 0 pwl(0 0 19.5n 0 20.5n {vdd} 99.5n {vdd} 100.5n 0 519.5n 0 520.5n {vdd} 599.5n {vdd} 600.5n 0
+ 1019.5n 0 1020.5n {vdd} 1099.5n {vdd} 1100.5n 0 1519.5n 0 1520.5n {vdd} 1599.5n {vdd} 1600.5n 0
+ 2019.5n 0 2020.5n {vdd} 2099.5n {vdd} 2100.5n 0 2519.5n 0 2520.5n {vdd} 2599.5n {vdd} 2600.5n 0
+ 3519.5n 0 3520.5n {vdd} 3599.5n {vdd} 3600.5n 0)
vprr PRRS 0 pulse(0 {vdd} 39.5n 1n 1n 79n 500n)
vread READS 0 pwl(0 0 99.5n 0 100.5n {vdd} 519.5n {vdd} 520.5n 0 599.5n 0 600.5n {vdd} 1019.5n {vdd} 1020.5n 0
+ 1099.5n 0 1100.5n {vdd} 1519.5n {vdd} 1520.5n 0 1599.5n 0 1600.5n {vdd} 2019.5n {vdd} 2020.5n 0
+ 2939.5n 0 2940.5n {vdd} 3519.5n {vdd} 3520.5n 0 3939.5n 0 3940.5n {vdd})
vcki CKIS 0 pulse(0 {vdd} 119.5n 1n 1n 399n 500n)
rpre PRES PREB 1k
rprr PRRS PRRB 1k
rread READS READB 1k
rcki CKIS CKIB 1k
xbp PREB 0 0 vdd vdd PREM sky130_fd_sc_hd__buf_4
xip PREB 0 0 vdd vdd PREMN sky130_fd_sc_hd__inv_4
xbq PRRB 0 0 vdd vdd PRER sky130_fd_sc_hd__buf_2
xiq PRRB 0 0 vdd vdd PRERN sky130_fd_sc_hd__inv_2
xbr READB 0 0 vdd vdd READ sky130_fd_sc_hd__buf_2
xbc CKIB 0 0 vdd vdd CKI sky130_fd_sc_hd__buf_2
* steering as kt_gate's replica cells, which the macro's netlist carries
xna TROA READ 0 0 vdd vdd STA sky130_fd_sc_hd__and2b_2
xia STA 0 0 vdd vdd STAN sky130_fd_sc_hd__inv_2
xnb TROB READ 0 0 vdd vdd STB sky130_fd_sc_hd__and2b_2
xib STB 0 0 vdd vdd STBN sky130_fd_sc_hd__inv_2
xnr TROR CKI 0 0 vdd vdd STR sky130_fd_sc_hd__and2b_2
xirr STR 0 0 vdd vdd STRN sky130_fd_sc_hd__inv_2

* trim of register B at 32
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
xtb0 TB0 0 0 vdd vdd T0 sky130_fd_sc_hd__buf_1
xtb1 TB1 0 0 vdd vdd T1 sky130_fd_sc_hd__buf_1
xtb2 TB2 0 0 vdd vdd T2 sky130_fd_sc_hd__buf_1
xtb3 TB3 0 0 vdd vdd T3 sky130_fd_sc_hd__buf_1
xtb4 TB4 0 0 vdd vdd T4 sky130_fd_sc_hd__buf_1
xtb5 TB5 0 0 vdd vdd T5 sky130_fd_sc_hd__buf_1
xti0 T0 0 0 vdd vdd T0N sky130_fd_sc_hd__inv_1
xti1 T1 0 0 vdd vdd T1N sky130_fd_sc_hd__inv_1
xti2 T2 0 0 vdd vdd T2N sky130_fd_sc_hd__inv_1
xti3 T3 0 0 vdd vdd T3N sky130_fd_sc_hd__inv_1
xti4 T4 0 0 vdd vdd T4N sky130_fd_sc_hd__inv_1
xti5 T5 0 0 vdd vdd T5N sky130_fd_sc_hd__inv_1

* registers and comparators
xcore vdd 0 vgn vcn vts PREM PREMN STA STAN STB STBN T0 T1 T2 T3 T4 T5 T0N T1N T2N T3N T4N T5N
+ DA1 DA2 SA DB1 DB2 SB kt_core
xcmpa vdd 0 vbc DA1 DA2 SA PREM TROA kt_cmp
xcmpb vdd 0 vbc DB1 DB2 SB PREM TROB kt_cmp
xrep vdd 0 vg0 vcn vts PRER PRERN STR STRN DR1 DR2 SR kt_replica
xcmpr vdd 0 vbc DR1 DR2 SR PRER TROR kt_cmp

* the trips' next stages
xla TROA 0 0 vdd vdd TROAL sky130_fd_sc_hd__inv_1
xlb TROB 0 0 vdd vdd TROBL sky130_fd_sc_hd__inv_1
xlr TROR 0 0 vdd vdd TRORL sky130_fd_sc_hd__inv_1

* the hold nodes start at half the supply, as in benches/model_core.sp
.ic v(xcore.vha)={vdd/2} v(xcore.vhb)={vdd/2} v(xrep.vh)={vdd/2}

.save v(PREM) v(PRER) v(READ) v(CKI) v(TROA) v(TROB) v(TROR) v(vts)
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
  meas tran ci when v(CKI)=$&half rise=1 from=$&c0 to=$&c1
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
  meas tran t0 when v(READ)=$&half rise=1 from=$&f0 to=$&f1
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
