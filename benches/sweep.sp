kawtimecal sweep: CKO against tCKA - tCKB from 0 to 300 ns in 25 ns steps, after lock

.include cells/kawtimecal.spice
.model kt_ctrl_cosim d_cosim(simulation="$ROOT/build/cosim/kt_ctrl.so" delay=300p)

.include benches/macro_fixture.spice
.param tin=100n

* the run ends during the fourteenth frame that LOCK sees, after thirteen whole locked frames;
* tstop only bounds a run that never locks
.param tstop={tf0 + 30u}

* inputs 100 ns into every frame from frame 4: case k (k = 0 to 12) has tCKA - tCKB = 25k ns about
* the middle of the range, tCKA = 150 + 12.5k ns and tCKB = 150 - 12.5k ns, and comes every 13 frames,
* so that any thirteen frames in a row hold every case; each pin is the sum of its cases' trains
vcka0 ckas cka1 pulse(0 {vdd} {tf0 + 4u + tin - 0.5n} 1n 1n 149n 13u)
vcka1 cka1 cka2 pulse(0 {vdd} {tf0 + 5u + tin - 0.5n} 1n 1n 161.5n 13u)
vcka2 cka2 cka3 pulse(0 {vdd} {tf0 + 6u + tin - 0.5n} 1n 1n 174n 13u)
vcka3 cka3 cka4 pulse(0 {vdd} {tf0 + 7u + tin - 0.5n} 1n 1n 186.5n 13u)
vcka4 cka4 cka5 pulse(0 {vdd} {tf0 + 8u + tin - 0.5n} 1n 1n 199n 13u)
vcka5 cka5 cka6 pulse(0 {vdd} {tf0 + 9u + tin - 0.5n} 1n 1n 211.5n 13u)
vcka6 cka6 cka7 pulse(0 {vdd} {tf0 + 10u + tin - 0.5n} 1n 1n 224n 13u)
vcka7 cka7 cka8 pulse(0 {vdd} {tf0 + 11u + tin - 0.5n} 1n 1n 236.5n 13u)
vcka8 cka8 cka9 pulse(0 {vdd} {tf0 + 12u + tin - 0.5n} 1n 1n 249n 13u)
vcka9 cka9 cka10 pulse(0 {vdd} {tf0 + 13u + tin - 0.5n} 1n 1n 261.5n 13u)
vcka10 cka10 cka11 pulse(0 {vdd} {tf0 + 14u + tin - 0.5n} 1n 1n 274n 13u)
vcka11 cka11 cka12 pulse(0 {vdd} {tf0 + 15u + tin - 0.5n} 1n 1n 286.5n 13u)
vcka12 cka12 0 pulse(0 {vdd} {tf0 + 16u + tin - 0.5n} 1n 1n 299n 13u)
vckb0 ckbs ckb1 pulse(0 {vdd} {tf0 + 4u + tin - 0.5n} 1n 1n 149n 13u)
vckb1 ckb1 ckb2 pulse(0 {vdd} {tf0 + 5u + tin - 0.5n} 1n 1n 136.5n 13u)
vckb2 ckb2 ckb3 pulse(0 {vdd} {tf0 + 6u + tin - 0.5n} 1n 1n 124n 13u)
vckb3 ckb3 ckb4 pulse(0 {vdd} {tf0 + 7u + tin - 0.5n} 1n 1n 111.5n 13u)
vckb4 ckb4 ckb5 pulse(0 {vdd} {tf0 + 8u + tin - 0.5n} 1n 1n 99n 13u)
vckb5 ckb5 ckb6 pulse(0 {vdd} {tf0 + 9u + tin - 0.5n} 1n 1n 86.5n 13u)
vckb6 ckb6 ckb7 pulse(0 {vdd} {tf0 + 10u + tin - 0.5n} 1n 1n 74n 13u)
vckb7 ckb7 ckb8 pulse(0 {vdd} {tf0 + 11u + tin - 0.5n} 1n 1n 61.5n 13u)
vckb8 ckb8 ckb9 pulse(0 {vdd} {tf0 + 12u + tin - 0.5n} 1n 1n 49n 13u)
vckb9 ckb9 ckb10 pulse(0 {vdd} {tf0 + 13u + tin - 0.5n} 1n 1n 36.5n 13u)
vckb10 ckb10 ckb11 pulse(0 {vdd} {tf0 + 14u + tin - 0.5n} 1n 1n 24n 13u)
vckb11 ckb11 0 pulse(0 {vdd} {tf0 + 15u + tin - 0.5n} 1n 1n 11.5n 13u)

* supply through 2 ohm
vsup vsup 0 {vdd}
rsup vsup vdd 2

* last line: the flops with their clocks and the comparators with their resets (frames::check_logic)
.save v(vdd) v(rst_n) v(lock) v(arm) v(cka) v(ckb) v(cko) v(count)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6)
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
stop when v(count) > 13.1
run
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
wrdata sweep.dat vdd_pin rst_n_pin lock_pin arm_pin cka_pin ckb_pin cko_pin
+ code0_pin code1_pin code2_pin code3_pin code4_pin code5_pin code6_pin vc_a vc_b vc_r
+ s390 s400 ord ckn cksb troa trob tror prem prer
.endc
.end
