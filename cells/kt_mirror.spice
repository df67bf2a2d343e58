* kt_mirror: cascoded reference diode, cascode bias, gate filter

.subckt kt_mirror VDD VSS VBP IN HOLD HOLDN VG0 VGN VCN
* supply: VDD VSS
* bias in: VBP
* current in: IN (I1 + IDAC, 4.75 uA at code 64)
* control: HOLD HOLDN (high: VGN held, during ARM and READ)
* out: VG0 (fast gate), VGN (filtered and held gate), VCN (cascode gate)
* 21.4 uA at tt, code 64, with the reference current

* reference diode, two small units on VG0 (IN and VG0 are one node through xlink)
xb1 x VG0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small unit, 2.375 uA
xb2 x VG0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small unit, 2.375 uA
xc1 IN VCN x VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode per 2.375 uA
xc2 IN VCN x VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode per 2.375 uA
* the diode connection: no dc current, so VG0 equals IN
xlink IN VG0 VSS sky130_fd_pr__res_high_po w=0.35 l=2 $ 2.5 k, 0.5 ns with the VG0 gates
cw_vg0 VG0 VSS 10f $ 100 um to the replica at 0.1 ff/um

* cascode bias: bottom VDS = VCN - VGS(cascode), 0.35 to 0.56 V over corners
xcn_p VCN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=8 nf=80 ad=11.6 as=11.89 pd=103.2 ps=105.78 $ 80 dac units: 2.375 uA
xcn_d VCN VCN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak diode: VGS(cascode) + 0.4 V, master units saturated
xcn_c VCN VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pf, holds VCN through drain steps
cw_vcn VCN VSS 30f $ 300 um to the registers at 0.1 ff/um

* master diode: a copy of the reference current on its own diode, so that charging the filter
* never draws on VG0 (the filter current taken from VG0 left a slow tail in the replica current)
xk_b1 kx VG0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one unit: least load on VG0
xk_c1 kp VCN kx VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode per 2.375 uA
xk_pd kp kp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low VSG keeps the copy cascode saturated at 1.62 V
xk_pm vm kp VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ four fingers of the diode: 9.5 uA, for a low 1/gm on VGN
xm_b1 mx vm VSS VSS sky130_fd_pr__nfet_01v8 w=4.5 l=18 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ master unit: same geometry as the registers
xm_b2 mx vm VSS VSS sky130_fd_pr__nfet_01v8 w=4.5 l=18 ad=1.305 as=1.305 pd=9.58 ps=9.58
xm_b3 mx vm VSS VSS sky130_fd_pr__nfet_01v8 w=4.5 l=18 ad=1.305 as=1.305 pd=9.58 ps=9.58
xm_b4 mx vm VSS VSS sky130_fd_pr__nfet_01v8 w=4.5 l=18 ad=1.305 as=1.305 pd=9.58 ps=9.58
xm_c1 vm VCN mx VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode per 2.375 uA
xm_c2 vm VCN mx VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_c3 vm VCN mx VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_c4 vm VCN mx VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* hold: open while HOLD is high, so no code step reaches the masters inside a conversion
xh_n vm HOLDN vh VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ under 0.5 fc onto 6 pf: 0.1 mv
xh_p vm HOLD vh VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cancels the nfet's injection

* gate filter to VGN: tau = (Rf + 1/gm) (Cf + master gates and trim ladders, about 8 pf)
xrf1 vh VGN VSS sky130_fd_pr__res_high_po w=0.35 l=2 $ 1.9 k
xcf VGN VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pf
cw_vgn VGN VSS 30f $ 300 um to both masters at 0.1 ff/um

.ends kt_mirror
