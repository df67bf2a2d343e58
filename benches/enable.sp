kawtimecal enable: VDD ramp, EN and RST_N together, lock; EN low for 1 us after lock, lock again

.include cells/kawtimecal.spice
.model kt_ctrl_cosim d_cosim(simulation="$ROOT/build/cosim/kt_ctrl.so" delay=300p)

* timing
* cks rises at tck0 + n 20 ns; VDD ramps over the first 1 us; EN and RST_N rise together at ten,
* 10 ns after a cks edge; the controller wakes two edges later and waits wait_cycles cycles
* (rtl/kt_ctrl.sv through make, build/wait.spice), so its cycle 0
* begins at tf0 and frames at tf0 + n us; EN falls at toff and rises again at ton = ten + 15 us,
* which keeps the second run's frames on the same 1 us grid
.include build/wait.spice
.param tck0=10n
.param nen=49
.param ten={tck0 + 10n + nen*20n}
.param tf0={tck0 + (nen + 2)*20n + wait_cycles*500n}
.param toff={ten + 14u}
.param ton={ten + 15u}
.param tin=100n
.param tstop={tf0 + 25.2u}

* supply: 0 to vdd in 1 us, through 2 ohm
vsup vsup 0 pwl(0 0 1u {vdd})
rsup vsup vdd 2

* pins through 1 kohm, 1 ns edges
ven ens 0 pwl(0 0 {ten - 0.5n} 0 {ten + 0.5n} {vdd} {toff - 0.5n} {vdd} {toff + 0.5n} 0
+ {ton - 0.5n} 0 {ton + 0.5n} {vdd})
ren ens en 1k
vrst rsts 0 pwl(0 0 {ten - 0.5n} 0 {ten + 0.5n} {vdd})
rrst rsts rst_n 1k
vcks ckss 0 pulse(0 {vdd} {tck0 - 0.5n} 1n 1n 9n 20n)
rcks ckss cks 1k

* inputs 240/50 ns, 100 ns into every frame
vcka ckas 0 pulse(0 {vdd} {tf0 + tin - 0.5n} 1n 1n 239n 1u)
vckb ckbs 0 pulse(0 {vdd} {tf0 + tin - 0.5n} 1n 1n 49n 1u)
rcka ckas cka 1k
rckb ckbs ckb 1k

.include benches/macro_loads.spice

* last line: the flops with their clocks and the comparators with their resets (frames::check_logic)
.save v(vdd) v(en) v(rst_n) v(lock) v(arm) v(cka) v(ckb) v(cko)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6)
+ v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)
+ v(xdut.xcore.vca) v(xdut.xcore.vcb) v(xdut.xrep.vc)
+ v(xdut.s390) v(xdut.s400) v(xdut.ord) v(xdut.xpd.ckn) v(xdut.cksb) v(xdut.troa) v(xdut.trob) v(xdut.tror) v(xdut.prem) v(xdut.prer)
* klu: as in the subtract deck
.options klu
* step at most 1 ns, gear against latch flips: as in the subtract deck
.options method=gear
* charge floor a third of the default, as in the subtract deck
.options chgtol=3e-15
.tran 0.1n {tstop} 0 1n

.control
set num_threads=1
run
let vdd_pin = v(vdd)
let en_pin = v(en)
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
let trim0_pin = v(trim0)
let trim1_pin = v(trim1)
let trim2_pin = v(trim2)
let trim3_pin = v(trim3)
let trim4_pin = v(trim4)
let trim5_pin = v(trim5)
let vc_a = v(xdut.xcore.vca)
let vc_b = v(xdut.xcore.vcb)
let vc_r = v(xdut.xrep.vc)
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
wrdata enable.dat vdd_pin en_pin rst_n_pin lock_pin arm_pin cka_pin ckb_pin cko_pin
+ code0_pin code1_pin code2_pin code3_pin code4_pin code5_pin code6_pin
+ trim0_pin trim1_pin trim2_pin trim3_pin trim4_pin trim5_pin vc_a vc_b vc_r
+ s390 s400 ord ckn cksb troa trob tror prem prer
.endc
.end
