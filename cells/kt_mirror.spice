* kt_mirror: cascoded reference diode, cascode bias, gate filter

.subckt kt_mirror VDD VSS VBP IN HOLD HOLDN VG0 VGN VCN
* supply: VDD VSS
* bias in: VBP
* current in: IN (I1 + IDAC, 4.75 uA at code 64)
* control: HOLD HOLDN (high: VGN held, during ARM and READ)
* out: VG0 (fast gate), VGN (filtered and held gate), VCN (cascode gate)
* 23.8 uA at tt, code 64, with the reference current

* reference diode, two small units on VG0 (IN and VG0 are one node through xlink)
xb1 x VG0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small unit, 2.375 uA
xb2 x VG0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small unit, 2.375 uA
xc1 IN VCN x VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode per 2.375 uA
xc2 IN VCN x VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode per 2.375 uA
* the diode connection: no dc current, so VG0 equals IN
xlink IN VG0 VSS sky130_fd_pr__res_high_po w=0.35 l=2 $ 2.5 k, 0.5 ns with the VG0 gates
cw_vg0 VG0 VSS 10f $ 100 um to the replica at 0.1 ff/um

* cascode bias: bottom VDS = VCN - VGS(cascode), 0.35 to 0.56 V over corners
xcn_p VCN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=160 l=8 nf=160 ad=23.2 as=23.49 pd=206.4 ps=208.98 $ 160 dac units: 4.75 uA, twice the diode's gm
xcn_d VCN VCN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=8 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ weak diode: VGS(cascode) + 0.4 V, master units saturated
xcn_c VCN VSS sky130_fd_pr__cap_mim_m3_1 w=38 l=38 $ 2.9 pf: a code step kicks VCN through the cascodes' gates, and its tail held the replica current 0.25 lsb off for 190 ns
cw_vcn VCN VSS 30f $ 300 um to the registers at 0.1 ff/um

* master diode: a copy of the reference current on its own diode, so that charging the filter
* never draws on VG0 (the filter current taken from VG0 left a slow tail in the replica current)
xk_b1 kx VG0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two units: half the mismatch of one, little load on VG0
xk_b2 kx VG0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xk_c1 kp VCN kx VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode per 2.375 uA
xk_c2 kp VCN kx VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xk_pd kp kp VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=4 nf=8 ad=4.64 as=5.22 pd=34.32 ps=38.61 $ 128 um2: the copy's own mismatch under 1%; low VSG keeps the copy cascode saturated at 1.62 V
xk_pm vm kp VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=4 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22 $ twice the diode: 9.5 uA, for a low 1/gm on VGN
xm_b1 mx vm VSS VSS sky130_fd_pr__nfet_01v8 w=4.5 l=18 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ master unit: same geometry as the registers
xm_b2 mx vm VSS VSS sky130_fd_pr__nfet_01v8 w=4.5 l=18 ad=1.305 as=1.305 pd=9.58 ps=9.58
xm_b3 mx vm VSS VSS sky130_fd_pr__nfet_01v8 w=4.5 l=18 ad=1.305 as=1.305 pd=9.58 ps=9.58
xm_b4 mx vm VSS VSS sky130_fd_pr__nfet_01v8 w=4.5 l=18 ad=1.305 as=1.305 pd=9.58 ps=9.58
xm_c1 vm VCN mx VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode per 2.375 uA
xm_c2 vm VCN mx VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_c3 vm VCN mx VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_c4 vm VCN mx VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* hold: open while HOLD is high, so no code step reaches the masters inside a conversion
xh_n vm HOLDN vh VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low vt: a regular pair barely conducts at mid-rail, 1.62 V and -40 C
xh_p vm HOLD vh VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cancels most of the nfet's injection

* gate filter to VGN: tau = (Rf + 1/gm) (Cf + master gates and trim ladders, about 8 pf)
xrf1 vh VGN VSS sky130_fd_pr__res_high_po w=0.35 l=2 $ 1.9 k
xcf VGN VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pf
cw_vgn VGN VSS 30f $ 300 um to both masters at 0.1 ff/um

.ends kt_mirror
