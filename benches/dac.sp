kawtimecal dac: linearity of the mirrored master current and code-step settling of the replica

* not covered: mismatch (the 30-sample run), code steps other than the msb, VGN's own settling

vdd vdd 0 {vdd}
ven ens 0 {vdd}
ren ens en 1k

xbias vdd 0 en vts vbc vbp iref kt_bias
xdac vdd 0 vbp k0 k1 k2 k3 k4 k5 k6 iref kt_dac
xmirror vdd 0 vbp iref 0 vdd vg0 vgn vcn kt_mirror

* replica mirror output: four small units on VG0 with their cascodes, drain held at 0.9 V
xr_b1 rx vg0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr_b2 rx vg0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr_b3 rx vg0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr_b4 rx vg0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr_c1 rd vcn rx 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr_c2 rd vcn rx 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr_c3 rd vcn rx 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr_c4 rd vcn rx 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vrd rd 0 0.9

* masters A (measured) and B (load): four master units each on VGN, cascodes, drains at 0.9 V;
* the hold switch is closed (HOLD low)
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

* follower and comparator-tail loads: three hold mims, three tail units
xh1 vts 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xh2 vts 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xh3 vts 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xt1 tl vbc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt2 tl vbc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt3 tl vbc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vtl tl 0 0.8

* code inputs through kit buffers, 200 ps edges; the transient steps 32 -> 96 -> 32 (K6 alone)
vk0 ks0 0 dc 0 pwl(0 0 1 0)
rk0 ks0 kb0 1k
xkb0 kb0 0 0 vdd vdd k0 sky130_fd_sc_hd__buf_2
vk1 ks1 0 dc 0 pwl(0 0 1 0)
rk1 ks1 kb1 1k
xkb1 kb1 0 0 vdd vdd k1 sky130_fd_sc_hd__buf_2
vk2 ks2 0 dc 0 pwl(0 0 1 0)
rk2 ks2 kb2 1k
xkb2 kb2 0 0 vdd vdd k2 sky130_fd_sc_hd__buf_2
vk3 ks3 0 dc 0 pwl(0 0 1 0)
rk3 ks3 kb3 1k
xkb3 kb3 0 0 vdd vdd k3 sky130_fd_sc_hd__buf_2
vk4 ks4 0 dc 0 pwl(0 0 1 0)
rk4 ks4 kb4 1k
xkb4 kb4 0 0 vdd vdd k4 sky130_fd_sc_hd__buf_2
vk5 ks5 0 dc 0 pwl(0 {vdd} 1 {vdd})
rk5 ks5 kb5 1k
xkb5 kb5 0 0 vdd vdd k5 sky130_fd_sc_hd__buf_2
vk6 ks6 0 dc 0 pwl(0 0 300n 0 300.2n {vdd} 900n {vdd} 900.2n 0)
rk6 ks6 kb6 1k
xkb6 kb6 0 0 vdd vdd k6 sky130_fd_sc_hd__buf_2

.save v(vdd) i(vad) i(vrd)

.control
set num_threads=1
op
let v0 = v(vdd)
set svdd = "$&v0"
setplot const
let vsup = $svdd
let im = vector(128)
let ir = vector(128)
let k = 0
while k < 128
  let b = k
  let j = 0
  while j < 7
    let bit = b - 2 * floor(b / 2)
    let b = floor(b / 2)
    let lvl = bit * vsup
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
  let va = -i(vad)
  let vr = -i(vrd)
  set sa = "$&va"
  set sr = "$&vr"
  setplot const
  let im[k] = $sa
  let ir[k] = $sr
  destroy all
  let k = k + 1
end

* linearity, endpoint fit, master A output
let lsb = (im[127] - im[0]) / 127
let dnlmax = 0
let inlmax = 0
let k = 1
while k < 128
  let dnl = (im[k] - im[k - 1]) / lsb - 1
  let inl = (im[k] - im[0]) / lsb - k
  if abs(dnl) > dnlmax
    let dnlmax = abs(dnl)
  end
  if abs(inl) > inlmax
    let inlmax = abs(inl)
  end
  let k = k + 1
end
let imid = im[64] * 1e6
let lsbr = (ir[127] - ir[0]) / 127
let ir32 = ir[32]
let ir96 = ir[96]

* the op loop is valid only if the master current rises with code and sits near 9.5 uA at 64
if lsb > 0
  if imid > 2
    if imid < 40
      echo "dnl_max_lsb = $&dnlmax"
      echo "inl_max_lsb = $&inlmax"
      echo "i_master_ua = $&imid"
    end
  end
end

* code step: the replica current's last excursion beyond 0.25 lsb of its static value
tran 0.2n 1500n 0 0.5n
let t = time
let irt = -i(vrd)
let n = length(t)
let tol = 0.25 * lsbr
let lastup = 0
let lastdn = 0
let m = 0
while m < n
  if t[m] > 300.2n
    if t[m] < 900n
      if abs(irt[m] - ir96) > tol
        let lastup = t[m] - 300.2n
      end
    end
  end
  if t[m] > 900.2n
    if abs(irt[m] - ir32) > tol
      let lastdn = t[m] - 900.2n
    end
  end
  let m = m + 1
end
let settle = lastup
if lastdn > lastup
  let settle = lastdn
end
let settle_ns = settle * 1e9
* a step that never came within 0.25 lsb inside its window is no figure
if lastup < 590n
  if lastdn < 590n
    if lsbr > 0
      echo "settle_ns = $&settle_ns"
    end
  end
end
.endc
.end
