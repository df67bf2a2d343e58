kawtimecal subtract: lock from reset release, then frames at 240/50, 110/100 and 300/0 ns

.include cells/kawtimecal.spice

* the controller with the short enable wait (WAIT_SHORT in the Makefile): the run starts from the
* operating point with the bias settled, and two cycles give the holds three sample phases before
* the first trial; the post script prints each hold against the tap at that trial's sample end.
* The ripple deck keeps the product's wait
.model kt_ctrl_cosim d_cosim(simulation="$ROOT/build/cosim/kt_ctrl_short.so" delay=300p)
.include benches/macro_fixture.spice
.include build/wait_short.spice
.param tin=100n

* tstop only bounds a run that never locks; the run ends at the frame counter below
.param tstop={tf0 + 16u}

* inputs 100 ns into every frame, in turn 240/50, 110/100, 300/0 ns, so that any three frames in
* a row hold every case whenever the trim search lets the frames begin; each pin is the sum of its
* cases' pulse trains
vcka1 ckas cka2 pulse(0 {vdd} {tf0 + 4u + tin - 0.5n} 1n 1n 239n 3u)
vcka2 cka2 cka3 pulse(0 {vdd} {tf0 + 5u + tin - 0.5n} 1n 1n 109n 3u)
vcka3 cka3 0 pulse(0 {vdd} {tf0 + 6u + tin - 0.5n} 1n 1n 299n 3u)
vckb1 ckbs ckb2 pulse(0 {vdd} {tf0 + 4u + tin - 0.5n} 1n 1n 49n 3u)
vckb2 ckb2 0 pulse(0 {vdd} {tf0 + 5u + tin - 0.5n} 1n 1n 99n 3u)

* the end of the run: just after the frame that completes the cases its rows judge, all three in
* a nominal run and 240/50 and 110/100 in a mismatch sample (cko_190_mismatch, cko_10_mismatch;
* MC_MM_SWITCH is 1 in the kit's samples). case: the frame in progress, 0 for 240/50, 1 110/100,
* 2 300/0, 3 before the inputs start. seen0 to seen2 add one volt a case for each ARM pulse that
* LOCK sees high (as count does); once every case needed has a whole one, elapsed rises at
* 1 V/us, and the run stops 620 ns later, 40 ns into the next frame, when the last frame's READ
* has ended
vsample sample 0 {MC_MM_SWITCH}
bcase case 0 v = time < tf0 + 4u ? 3 : floor((time - tf0 - 4u) / 1u) - 3 * floor((time - tf0 - 4u) / 3u)
bseen0 0 seen0 i = (v(case) < 0.5 ? 1u : 0) * v(arm) * v(lock) / ({vdd} * {vdd})
bseen1 0 seen1 i = (v(case) > 0.5 && v(case) < 1.5 ? 1u : 0) * v(arm) * v(lock) / ({vdd} * {vdd})
bseen2 0 seen2 i = (v(case) > 1.5 && v(case) < 2.5 ? 1u : 0) * v(arm) * v(lock) / ({vdd} * {vdd})
cseen0 seen0 0 340f
cseen1 seen1 0 340f
cseen2 seen2 0 340f
rseen0 seen0 0 1t
rseen1 seen1 0 1t
rseen2 seen2 0 1t
belapsed 0 elapsed i = (v(seen0) > 0.99 && v(seen1) > 0.99 && (v(sample) > 0.5 || v(seen2) > 0.99)) ? 1u : 0
celapsed elapsed 0 1p
relapsed elapsed 0 1t

* supply through 2 ohm
vsup vsup 0 {vdd}
rsup vsup vdd 2

* last line: the flops with their clocks and the comparators with their resets (frames::check_logic)
.save v(vdd) v(rst_n) v(lock) v(arm) v(cka) v(ckb) v(cko) v(count) v(elapsed) v(sample)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6)
+ v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)
+ v(xdut.xcore.vca) v(xdut.xcore.vcb) v(xdut.xrep.vc) i(vsup)
+ v(xdut.vts) v(xdut.xcore.vha) v(xdut.xcore.vhb) v(xdut.xrep.vh) v(xdut.prem) v(xdut.prer) v(xdut.vgn) v(xdut.vg0)
+ v(xdut.s390) v(xdut.s400) v(xdut.ord) v(xdut.xpd.ckn) v(xdut.cksb) v(xdut.troa) v(xdut.trob) v(xdut.tror)
* klu: 12% faster here, CKO within 0.04 ns of the default solver
.options klu
* step at most 1 ns: a comparator's regeneration takes 1 to 2 ns, and a 2 ns step let it land a
* step early or late (ff_hot sample 4: CKO at 110/100 ns 7.63 ns at 2 ns against 10.34 ns at 1 ns,
* 10.38 at 0.5 ns and 10.34 with reltol 1e-4; doc/failures.md)
* gear: with the trapezoidal rule a kit latch changed state away from its clock edge while a slow
* comparator output crossed about 0.3 V, in one step, and its output rang after it (4635ff2 at tt:
* make kept-case; ff_hot at 1 and 0.7 ns; the sweep at tt with xmu 0.4). gear damps those stiff
* latch nodes, for about 22% more time than the plain rule (doc/long-runs.md); the post script
* checks every flop and comparator edge
.options method=gear
* chgtol at 3e-15, a third of the default: the charge floor of the truncation test sits above the
* kit cells' node charges (a few fC), so a step could take a comparator's trip whole and a flop's
* slave land in its other state (ORD in ripple at ff_hot, S390 at tt sample 16, at the default;
* at 2e-14 the order flop at 60% duty). 16 to 20% more iterations, both clean (doc/long-runs.md)
.options chgtol=3e-15
.tran 0.1n {tstop} 0 1n

.control
set num_threads=1
stop when v(elapsed) > 0.62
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
let sample_run = v(sample)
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
+ vts vh_a vh_b vh_r prem prer vgn vg0 idd sample_run
+ s390 s400 ord ckn cksb troa trob tror
.endc
.end
