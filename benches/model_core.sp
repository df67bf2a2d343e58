kawtimecal model bench: registers A, B and the replica in the macro's phases with no input, at code 64 and trims 32, 0, 63

* the bias, dac, mirror and registers of the macro with their comparators; the mirror's hold switch
* stays closed. Probes as in the blocks deck: four master units on VGN and four replica units on VG0
* under their cascodes, drains at 0.9 V.
* the phases are the macro's, in cycles of 30 periods so that every discharge ends inside its phase
* at code 64 at every corner: cycle 0 a search cycle, cycles 1 and 2 a conversion frame with no
* input, then the next frame's cycle 3 and the replica's sample of cycle 4 while the supply falls.
* Every sample after the first starts from a hold that fell during its discharge and takes charge
* from the threshold's reservoir, as in the macro, so the thresholds are read there: the replica's
* in cycle 1 and the masters' in the frame; the replica's hold at the start of cycle 4's discharge
* gives VTS's lag behind the supply. Trims 0 and 63 end after cycle 0.
* not covered: the hold switch's step, the trim ladder's settling, supply ripple

* the supply falls by 10% in 1 us from 1.82 us, after the frame, for the threshold's lag
vdd vdd 0 pwl(0 {vdd} 1.82u {vdd} 2.82u {0.9 * vdd})
ven ens 0 pwl(0 {vdd} 1.82u {vdd} 2.82u {0.9 * vdd})
ren ens en 1k

xbias vdd 0 en vts vbc vbp iref kt_bias
xdac vdd 0 vbp 0 0 0 0 0 0 k6 iref kt_dac
xmirror vdd 0 vbp iref 0 vdd vg0 vgn vcn kt_mirror
vk6 ks6 0 {vdd}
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

* cycles of 600 ns from 20 ns: PRE periods 0 to 3 (cycles 0, 1 and 3), CKR periods 1 to 4 and CKI
* from period 5 in every cycle, READ from period 4 in cycle 0 and from period 21 of cycles 1 and 3
vpre PRES 0 pwl(0 0 19.5n 0 20.5n {vdd} 99.5n {vdd} 100.5n 0 619.5n 0 620.5n {vdd} 699.5n {vdd} 700.5n 0
+ 1819.5n 0 1820.5n {vdd} 1899.5n {vdd} 1900.5n 0)
vprr PRRS 0 pulse(0 {vdd} 39.5n 1n 1n 79n 600n)
vread READS 0 pwl(0 0 99.5n 0 100.5n {vdd} 619.5n {vdd} 620.5n 0 1039.5n 0 1040.5n {vdd} 1639.5n {vdd} 1640.5n 0
+ 2239.5n 0 2240.5n {vdd})
vcki CKIS 0 pulse(0 {vdd} 119.5n 1n 1n 499n 600n)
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

* trim of register B, one level a bit; set by the control section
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

* the hold nodes start at half the supply: in the macro the enable wait's sample phases bring them
* there, while from the operating point alone the first sample pulled VTS 0.3 V down at ff_hot
.ic v(xcore.vha)={vdd/2} v(xcore.vhb)={vdd/2} v(xrep.vh)={vdd/2}

.save v(vdd) v(READ) v(CKI) v(TROA) v(TROB) v(TROR) v(vts) i(vad) i(vrd)
+ v(xcore.vca) v(xcore.vha) v(xcore.vcb) v(xcore.vhb) v(xrep.vc) v(xrep.vh)

.csparam half={vdd/2}
.csparam vsup={vdd}

.control
set num_threads=1
let code = vector(3)
let code[0] = 32
let code[1] = 0
let code[2] = 63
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
  let tcode = code[j]

  * trims 0 and 63: B in cycle 0
  if j > 0
    tran 0.1n 615n 0 0.25n
    let t0 = -1
    let tb = -1
    meas tran t0 when v(READ)=$&half rise=1 from=90n to=120n
    meas tran tb when v(TROB)=$&half rise=1 from=120n to=615n
    if t0 > 0 and tb > t0
      echo "trims: trim = $&tcode read = $&t0 tro_b = $&tb"
    end
  end

  * trim 32: the replica in cycle 1, the masters in the frame
  if j = 0
    tran 0.1n 2530n 0 0.25n
    let t0 = -1
    let tc = -1
    let ta = -1
    let tb = -1
    let tr = -1
    meas tran t0 when v(READ)=$&half rise=1 from=1030n to=1060n
    meas tran tc when v(CKI)=$&half rise=1 from=710n to=740n
    meas tran ta when v(TROA)=$&half rise=1 from=1060n to=1650n
    meas tran tb when v(TROB)=$&half rise=1 from=1060n to=1650n
    meas tran tr when v(TROR)=$&half rise=1 from=740n to=1220n
    if t0 > 0 and tc > 0 and ta > t0 and tb > t0 and tr > tc
      echo "frame: trim = $&tcode read = $&t0 cki = $&tc tro_a = $&ta tro_b = $&tb tro_r = $&tr"
    end
    meas tran im avg i(vad) from=1040n to=1640n
    meas tran ir avg i(vrd) from=720n to=1220n
    let im = -im
    let ir = -ir
    echo "probes: i_master_a = $&im i_replica_a = $&ir"
    let da = v(xcore.vca) - v(xcore.vha)
    let db = v(xcore.vcb) - v(xcore.vhb)
    let dr = v(xrep.vc) - v(xrep.vh)
    let xa = -1
    let xb = -1
    let xr = -1
    meas tran xa when da=0 fall=1 from=1060n to=1650n
    meas tran xb when db=0 fall=1 from=1060n to=1650n
    meas tran xr when dr=0 fall=1 from=740n to=1220n
    if t0 > 0 and tc > 0 and xa > t0 and xb > t0 and xr > tc
      meas tran pa find v(xcore.vca) at=$&t0
      meas tran pb find v(xcore.vcb) at=$&t0
      meas tran pr find v(xrep.vc) at=$&tc
      meas tran ha find v(xcore.vha) at=$&t0
      meas tran hb find v(xcore.vhb) at=$&t0
      meas tran hr find v(xrep.vh) at=$&tc
      meas tran ya find v(xcore.vha) at=$&xa
      meas tran yb find v(xcore.vhb) at=$&xb
      meas tran yr find v(xrep.vh) at=$&xr
      echo "register a: precharge_v = $&pa hold_v = $&ha cross = $&xa hold_cross_v = $&ya"
      echo "register b: precharge_v = $&pb hold_v = $&hb cross = $&xb hold_cross_v = $&yb"
      echo "register r: precharge_v = $&pr hold_v = $&hr cross = $&xr hold_cross_v = $&yr"
    end
    let tl = -1
    meas tran tl when v(CKI)=$&half rise=1 from=2500n to=2530n
    if tl > 0
      meas tran hl find v(xrep.vh) at=$&tl
      echo "ramp: start = 1.82e-06 span = 1e-06 cki = $&tl hold_v = $&hl"
    end
  end
  destroy all
  let j = j + 1
end
rusage all
.endc
.end
