kawtimecal model bench: bias, dac and mirror per code, at two supplies and two temperatures, and their lags

* probes: four master units on VGN and four replica units on VG0, each under its cascodes with its
* drain held at 0.9 V, as in the dac deck; the bias current I1 through vib
* not covered: mismatch, the dac's ratios away from the corner's temperature

vdd vdd 0 {vdd}
ven ens 0 {vdd}
ren ens en 1k

xbias vdd 0 en vts vbc vbp ib kt_bias
vib ib iref 0
xdac vdd 0 vbp k0 k1 k2 k3 k4 k5 k6 iref kt_dac
xmirror vdd 0 vbp iref 0 vdd vg0 vgn vcn kt_mirror

xr_b1 rx vg0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr_b2 rx vg0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr_b3 rx vg0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr_b4 rx vg0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr_c1 rd vcn rx 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr_c2 rd vcn rx 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr_c3 rd vcn rx 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr_c4 rd vcn rx 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vrd rd 0 0.9

* master A (measured) and B (load)
xa_b1 ax vgn 0 0 sky130_fd_pr__nfet_01v8 w=4.5 l=18 ad=1.305 as=1.305 pd=9.58 ps=9.58
xa_b2 ax vgn 0 0 sky130_fd_pr__nfet_01v8 w=4.5 l=18 ad=1.305 as=1.305 pd=9.58 ps=9.58
xa_b3 ax vgn 0 0 sky130_fd_pr__nfet_01v8 w=4.5 l=18 ad=1.305 as=1.305 pd=9.58 ps=9.58
xa_b4 ax vgn 0 0 sky130_fd_pr__nfet_01v8 w=4.5 l=18 ad=1.305 as=1.305 pd=9.58 ps=9.58
xa_c1 ad vcn ax 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa_c2 ad vcn ax 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa_c3 ad vcn ax 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa_c4 ad vcn ax 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vad ad 0 0.9
xb_b1 bx vgn 0 0 sky130_fd_pr__nfet_01v8 w=4.5 l=18 ad=1.305 as=1.305 pd=9.58 ps=9.58
xb_b2 bx vgn 0 0 sky130_fd_pr__nfet_01v8 w=4.5 l=18 ad=1.305 as=1.305 pd=9.58 ps=9.58
xb_b3 bx vgn 0 0 sky130_fd_pr__nfet_01v8 w=4.5 l=18 ad=1.305 as=1.305 pd=9.58 ps=9.58
xb_b4 bx vgn 0 0 sky130_fd_pr__nfet_01v8 w=4.5 l=18 ad=1.305 as=1.305 pd=9.58 ps=9.58
xb_c1 bd vcn bx 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb_c2 bd vcn bx 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb_c3 bd vcn bx 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb_c4 bd vcn bx 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vbd bd 0 0.9

* threshold driver and comparator-tail loads
xh1 vts 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xh2 vts 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xh3 vts 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xt1 tl vbc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt2 tl vbc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt3 tl vbc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vtl tl 0 0.8

* code inputs through kit buffers; K3 steps 64 -> 72 at 200 ns in the lag transient
vk0 ks0 0 0
rk0 ks0 kb0 1k
xkb0 kb0 0 0 vdd vdd k0 sky130_fd_sc_hd__buf_2
vk1 ks1 0 0
rk1 ks1 kb1 1k
xkb1 kb1 0 0 vdd vdd k1 sky130_fd_sc_hd__buf_2
vk2 ks2 0 0
rk2 ks2 kb2 1k
xkb2 kb2 0 0 vdd vdd k2 sky130_fd_sc_hd__buf_2
vk3 ks3 0 dc 0 pwl(0 0 200n 0 200.2n {vdd})
rk3 ks3 kb3 1k
xkb3 kb3 0 0 vdd vdd k3 sky130_fd_sc_hd__buf_2
vk4 ks4 0 0
rk4 ks4 kb4 1k
xkb4 kb4 0 0 vdd vdd k4 sky130_fd_sc_hd__buf_2
vk5 ks5 0 0
rk5 ks5 kb5 1k
xkb5 kb5 0 0 vdd vdd k5 sky130_fd_sc_hd__buf_2
vk6 ks6 0 {vdd}
rk6 ks6 kb6 1k
xkb6 kb6 0 0 vdd vdd k6 sky130_fd_sc_hd__buf_2

.save v(vdd) v(vts) i(vib) i(vad) i(vrd)
.csparam vsup={vdd}

.control
set num_threads=1
let tref = 0


* currents per code at the corner
let k = 0
while k < 128
  let b = k
  let j = 0
  while j < 7
    let lvl = (b - 2 * floor(b / 2)) * vsup
    let b = floor(b / 2)
    if j = 0
      alter vk0 dc = $&lvl
    end
    if j = 1
      alter vk1 dc = $&lvl
    end
    if j = 2
      alter vk2 dc = $&lvl
    end
    if j = 3
      alter vk3 dc = $&lvl
    end
    if j = 4
      alter vk4 dc = $&lvl
    end
    if j = 5
      alter vk5 dc = $&lvl
    end
    if j = 6
      alter vk6 dc = $&lvl
    end
    let j = j + 1
  end
  op
  let im = -i(vad)
  let ir = -i(vrd)
  let i1 = i(vib)
  echo "code $&k: i_master_a = $&im i_replica_a = $&ir i1_a = $&i1"
  destroy all
  let k = k + 1
end

* bias at code 64: the corner, two supplies, two temperatures
alter vk0 dc = 0
alter vk1 dc = 0
alter vk2 dc = 0
alter vk3 dc = 0
alter vk4 dc = 0
alter vk5 dc = 0
alter vk6 dc = $&vsup
op
let x = i(vib)
let y = v(vts)
echo "bias corner: vdd = $&vsup i1_a = $&x vts_v = $&y"
destroy all
foreach s 1.62 1.98
  alter vdd dc = $s
  alter ven dc = $s
  alter vk6 dc = $s
  op
  let x = i(vib)
  let y = v(vts)
  echo "bias supply: vdd = $s i1_a = $&x vts_v = $&y"
  destroy all
end
alter vdd dc = $&vsup
alter ven dc = $&vsup
alter vk6 dc = $&vsup
foreach t -40 125
  option temp = $t
  op
  let x = i(vib)
  let y = v(vts)
  echo "bias temperature: temp = $t i1_a = $&x vts_v = $&y"
  destroy all
end
option temp = $&tcorner

* lags: the code step 64 -> 72 at 200 ns, then VDD from 1.8 to 1.62 V in 1 us from 1 us
alter vdd pwl = [ 0 1.8 1u 1.8 2u 1.62 ]
alter ven pwl = [ 0 1.8 1u 1.8 2u 1.62 ]
alter vk6 pwl = [ 0 1.8 1u 1.8 2u 1.62 ]
tran 0.5n 3.5u 0 2n
let t = time
let i1 = i(vib)
let im = -i(vad)
let ir = -i(vrd)
meas tran ir0 avg ir from=150n to=195n
meas tran ir1 avg ir from=900n to=990n
meas tran im0 avg im from=150n to=195n
meas tran im1 avg im from=900n to=990n
meas tran i1a avg i1 from=900n to=990n
meas tran i1b avg i1 from=3.3u to=3.5u
let irh = (ir0 + ir1) / 2
let imh = (im0 + im1) / 2
let irq = ir0 + 0.632 * (ir1 - ir0)
let imq = im0 + 0.632 * (im1 - im0)
let imp = im0 + 0.2 * (im1 - im0)
let i1h = (i1a + i1b) / 2
let tg0 = -1
let tgn = -1
let tgp = -1
let tb = -1
meas tran tg0 when ir=irq rise=1 from=200n to=990n
meas tran tgn when im=imq rise=1 from=200n to=990n
meas tran tgp when im=imp rise=1 from=200n to=990n
meas tran tb when i1=i1h fall=1 from=1u to=3.5u
if tg0 > 0 and tgn > 0 and tb > 0
  echo "lags: code step at 200 ns, replica 63% at $&tg0, master 63% at $&tgn; i1 from $&i1a to $&i1b, half at $&tb"
end
* the masters' gate line starts late (the reference's copy, the masters' diode, then Rf-Cf)
if tgp > 0
  echo "master lag: at_20 = $&tgp"
end
.endc
.end
