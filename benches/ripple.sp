kawtimecal ripple: CKO at 240/50 ns, clean and under 100 mV square ripple on VDD through 2 ohm

.include cells/kawtimecal.spice

* the product's controller with its full enable wait, through which the holds take their first
* charge as on the chip; the subtract deck runs the short wait
.model kt_ctrl_cosim d_cosim(simulation="$ROOT/build/cosim/kt_ctrl.so" delay=300p)

.include benches/macro_fixture.spice
.param tin=100n

* the run ends during the sixth frame that LOCK sees: a clean reference frame and four with
* ripple; tstop only bounds a run that never locks
.param tstop={tf0 + 16u}

* inputs: 240/50 ns, 100 ns into every frame
vcka ckas 0 pulse(0 {vdd} {tf0 + 3u + tin - 0.5n} 1n 1n 239n 1u)
vckb ckbs 0 pulse(0 {vdd} {tf0 + 3u + tin - 0.5n} 1n 1n 49n 1u)

* locked frames counted so far, sampled 5 ns into every frame and held through it
vgrid grid 0 pulse(0 1 {tf0 + 5n} 0.1n 0.1n 5n 1u)
bheld_in heldin 0 v = v(count)
sgrid heldin held grid 0 kt_sample
.model kt_sample sw(vt=0.5 vh=0.1 ron=100 roff=1e15)
chold held 0 10p

* supply: 100 mV peak to peak at 10 MHz with 2 ns edges, through 2 ohm, from the frame after the
* first locked one; its phase against the frame grid (tf0 + n us) steps by 25 ns a frame after that,
* and the switch-on ramps over about 2 ns with the held count
vsup vsup 0 {vdd}
brip vrip vsup v = max(0, min(1, 2*(v(held) - 0.5))) * 0.05 * max(-1, min(1, sin(2*pi*10e6*(time - tf0 - 25n*floor(v(held) - 0.5 + 1e-3))) / sin(2*pi*10e6*1n)))
rsup vrip vdd 2

* last line: the flops with their clocks and the comparators with their resets (frames::check_logic)
.save v(vdd) v(rst_n) v(lock) v(arm) v(cka) v(ckb) v(cko) v(count) v(held)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6)
+ v(xdut.xcore.vca) v(xdut.xcore.vcb) v(xdut.xrep.vc) i(vsup) v(vrip) v(vsup)
+ v(xdut.s390) v(xdut.s400) v(xdut.ord) v(xdut.xpd.ckn) v(xdut.cksb) v(xdut.troa) v(xdut.trob) v(xdut.tror) v(xdut.prem) v(xdut.prer)
* klu: 12% faster here, CKO within 0.04 ns of the default solver
.options klu
* step at most 1 ns, gear against latch flips: as in the subtract deck
.options method=gear
* charge floor a third of the default, as in the subtract deck
.options chgtol=3e-15
.tran 0.1n {tstop} 0 1n

.control
set num_threads=1
stop when v(count) > 5.1
run
* the run's cost in ngspice's own counts: time points, rejected points, iterations
rusage all
let vdd_pin = v(vdd)
let rst_n_pin = v(rst_n)
let lock_pin = v(lock)
let arm_pin = v(arm)
let cka_pin = v(cka)
let ckb_pin = v(ckb)
let cko_pin = v(cko)
let code0_pin = v(code0)
let code1_pin = v(code1)
let code2_pin = v(code2)
let code3_pin = v(code3)
let code4_pin = v(code4)
let code5_pin = v(code5)
let code6_pin = v(code6)
let vc_a = v(xdut.xcore.vca)
let vc_b = v(xdut.xcore.vcb)
let vc_r = v(xdut.xrep.vc)
let idd = -i(vsup)
let ripple = v(vrip) - v(vsup) v(vrip) v(vsup)
let s390 = v(xdut.s390)
let s400 = v(xdut.s400)
let ord = v(xdut.ord)
let ckn = v(xdut.xpd.ckn)
let cksb = v(xdut.cksb)
let troa = v(xdut.troa)
let trob = v(xdut.trob)
let tror = v(xdut.tror)
let prem = v(xdut.prem)
let prer = v(xdut.prer)
set wr_singlescale
set wr_vecnames
wrdata ripple.dat vdd_pin rst_n_pin lock_pin arm_pin cka_pin ckb_pin cko_pin
+ code0_pin code1_pin code2_pin code3_pin code4_pin code5_pin code6_pin vc_a vc_b vc_r idd ripple
+ s390 s400 ord ckn cksb troa trob tror prem prer
.endc
.end
