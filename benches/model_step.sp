kawtimecal model step: the whole macro through VDD from 1.8 to 1.62 V in 1 us at 10 us, after lock

.include cells/kawtimecal.spice
.model kt_ctrl_cosim d_cosim(simulation="$ROOT/build/cosim/kt_ctrl.so" delay=300p)

* the fixture's timing (benches/macro_fixture.spice), with every pin driven from the stepped supply
.include build/wait.spice
.param tck0=10n
.param nrel={25*wait_cycles + 10}
.param trel={tck0 + 10n + nrel*20n}
.param tf0={tck0 + (nrel + 2)*20n}

* the supply step after lock, then 30 calibration cycles
vsup vsup 0 pwl(0 1.8 10u 1.8 11u 1.62)
rsup vsup vdd 2

* pins: unit waveforms times the stepped supply, through 1 kohm with 1 ns edges
ben ens 0 v = v(vsup)
ren ens en 1k
vrstu rstu 0 pwl(0 0 {trel - 0.5n} 0 {trel + 0.5n} 1)
brst rsts 0 v = v(rstu) * v(vsup)
rrst rsts rst_n 1k
vcksu cksu 0 pulse(0 1 {tck0 - 0.5n} 1n 1n 9n 20n)
bcks ckss 0 v = v(cksu) * v(vsup)
rcks ckss cks 1k

* the subtract deck's pulse trains: 240/50 ns from tf0 + 4 us every 4 us, 100 ns into the frame
.param tin=100n
vcka1 ckau cka2 pulse(0 1 {tf0 + 4u + tin - 0.5n} 1n 1n 239n 4u)
vcka2 cka2 cka3 pulse(0 1 {tf0 + 5u + tin - 0.5n} 1n 1n 109n 4u)
vcka3 cka3 0 pulse(0 1 {tf0 + 6u + tin - 0.5n} 1n 1n 299n 4u)
vckb1 ckbu ckb2 pulse(0 1 {tf0 + 4u + tin - 0.5n} 1n 1n 49n 4u)
vckb2 ckb2 0 pulse(0 1 {tf0 + 5u + tin - 0.5n} 1n 1n 99n 4u)
bcka ckas 0 v = v(ckau) * v(vsup)
bckb ckbs 0 v = v(ckbu) * v(vsup)
rcka ckas cka 1k
rckb ckbs ckb 1k

.include benches/macro_loads.spice

.save v(vdd) v(rst_n) v(lock) v(arm) v(cka) v(ckb) v(cko)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6)
+ v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)
+ v(xdut.xcore.vca) v(xdut.xcore.vcb) v(xdut.xrep.vc)
+ v(xdut.troa) v(xdut.trob) v(xdut.tror) v(xdut.g_read) v(xdut.g_cki)
+ v(xdut.s390) v(xdut.s400) v(xdut.ord) v(xdut.xpd.ckn) v(xdut.cksb) v(xdut.prem) v(xdut.prer)
+ v(xdut.vts) v(xdut.xrep.vh) v(xdut.xcore.vha) v(xdut.vg0) v(xdut.vgn)
* the subtract deck's settings: klu, gear at a step of 1 ns at most, so that no kit latch
* changes state away from its clock edge (frames::check_logic checks it)
.options klu
.options method=gear
* charge floor a third of the default, as in the subtract deck
.options chgtol=3e-15
.tran 0.1n 25u 0 1n

.control
set num_threads=1
run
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
let trim0_pin = v(trim0)
let trim1_pin = v(trim1)
let trim2_pin = v(trim2)
let trim3_pin = v(trim3)
let trim4_pin = v(trim4)
let trim5_pin = v(trim5)
let vc_a = v(xdut.xcore.vca)
let vc_b = v(xdut.xcore.vcb)
let vc_r = v(xdut.xrep.vc)
let troa = v(xdut.troa)
let trob = v(xdut.trob)
let tror = v(xdut.tror)
let read = v(xdut.g_read)
let cki = v(xdut.g_cki)
let s390 = v(xdut.s390)
let s400 = v(xdut.s400)
let ord = v(xdut.ord)
let ckn = v(xdut.xpd.ckn)
let cksb = v(xdut.cksb)
let prem = v(xdut.prem)
let prer = v(xdut.prer)
let vts = v(xdut.vts)
let vh_r = v(xdut.xrep.vh)
let vh_a = v(xdut.xcore.vha)
let vg0 = v(xdut.vg0)
let vgn = v(xdut.vgn)
set wr_singlescale
set wr_vecnames
wrdata step.dat vdd_pin rst_n_pin lock_pin arm_pin cka_pin ckb_pin cko_pin
+ code0_pin code1_pin code2_pin code3_pin code4_pin code5_pin code6_pin
+ trim0_pin trim1_pin trim2_pin trim3_pin trim4_pin trim5_pin vc_a vc_b vc_r
+ troa trob tror read cki s390 s400 ord ckn cksb prem prer vts vh_r vh_a vg0 vgn
.endc
.end
