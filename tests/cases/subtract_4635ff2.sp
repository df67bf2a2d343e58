kawtimecal subtract: lock from reset release, then frames at 240/50, 110/100, 300/0 and 0/0 ns
* the subtract deck of commit 4635ff2, kept as the case of a kit latch flip at tt (design review N1,
* doc/failures.md, doc/long-runs.md); only the flop and comparator nodes that the benches' check
* reads are added to .save and wrdata. make kept-case runs it in a copy of the project at 4635ff2,
* as it stood and with the settings of today's whole-macro decks

.include cells/kawtimecal.spice
.model kt_ctrl_cosim d_cosim(simulation="$ROOT/build/cosim/kt_ctrl.so" delay=300p)

.include benches/macro_fixture.spice
.param tin=100n

* the run ends during the fifth frame that LOCK sees, after four whole locked frames; tstop only
* bounds a run that never locks
.param tstop={tf0 + 16u}

* inputs 100 ns into every frame, in turn 0/0, 240/50, 110/100, 300/0 ns, so that any four
* frames in a row hold every case whenever the trim search lets the frames begin; each pin is
* the sum of its cases' pulse trains
vcka1 ckas cka2 pulse(0 {vdd} {tf0 + 4u + tin - 0.5n} 1n 1n 239n 4u)
vcka2 cka2 cka3 pulse(0 {vdd} {tf0 + 5u + tin - 0.5n} 1n 1n 109n 4u)
vcka3 cka3 0 pulse(0 {vdd} {tf0 + 6u + tin - 0.5n} 1n 1n 299n 4u)
vckb1 ckbs ckb2 pulse(0 {vdd} {tf0 + 4u + tin - 0.5n} 1n 1n 49n 4u)
vckb2 ckb2 0 pulse(0 {vdd} {tf0 + 5u + tin - 0.5n} 1n 1n 99n 4u)

* supply through 2 ohm
vsup vsup 0 {vdd}
rsup vsup vdd 2

.save v(vdd) v(rst_n) v(lock) v(arm) v(cka) v(ckb) v(cko) v(count)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6)
+ v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)
+ v(xdut.xcore.vca) v(xdut.xcore.vcb) v(xdut.xrep.vc) i(vsup)
+ v(xdut.vts) v(xdut.xcore.vha) v(xdut.xcore.vhb) v(xdut.xrep.vh) v(xdut.prem) v(xdut.prer) v(xdut.vgn) v(xdut.vg0)
+ v(xdut.s390) v(xdut.s400) v(xdut.ord) v(xdut.xpd.ckn) v(xdut.cksb) v(xdut.troa) v(xdut.trob) v(xdut.tror)
* klu: 12% faster here, CKO within 0.04 ns of the default solver
.options klu
* step at most 1 ns: a comparator's regeneration takes 1 to 2 ns, and a 2 ns step let it land a
* step early or late (ff_hot sample 4: CKO at 110/100 ns 7.63 ns at 2 ns against 10.34 ns at 1 ns,
* 10.38 at 0.5 ns and 10.34 with reltol 1e-4; docs/failures.md)
.tran 0.1n {tstop} 0 1n

.control
set num_threads=1
stop when v(count) > 4.1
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
let trim0_pin = v(trim0)
let trim1_pin = v(trim1)
let trim2_pin = v(trim2)
let trim3_pin = v(trim3)
let trim4_pin = v(trim4)
let trim5_pin = v(trim5)
let vc_a = v(xdut.xcore.vca)
let vc_b = v(xdut.xcore.vcb)
let vc_r = v(xdut.xrep.vc)
let vts = v(xdut.vts)
let vh_a = v(xdut.xcore.vha)
let vh_b = v(xdut.xcore.vhb)
let vh_r = v(xdut.xrep.vh)
let prem = v(xdut.prem)
let prer = v(xdut.prer)
let vgn = v(xdut.vgn)
let vg0 = v(xdut.vg0)
let idd = -i(vsup)
let s390 = v(xdut.s390)
let s400 = v(xdut.s400)
let ord = v(xdut.ord)
let ckn = v(xdut.xpd.ckn)
let cksb = v(xdut.cksb)
let troa = v(xdut.troa)
let trob = v(xdut.trob)
let tror = v(xdut.tror)
set wr_singlescale
set wr_vecnames
wrdata subtract.dat vdd_pin rst_n_pin lock_pin arm_pin cka_pin ckb_pin cko_pin
+ code0_pin code1_pin code2_pin code3_pin code4_pin code5_pin code6_pin
+ trim0_pin trim1_pin trim2_pin trim3_pin trim4_pin trim5_pin vc_a vc_b vc_r
+ vts vh_a vh_b vh_r prem prer vgn vg0 idd
+ s390 s400 ord ckn cksb troa trob tror
.endc
.end
