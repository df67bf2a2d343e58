kawtimecal ripple: CKO at 240/50 ns, clean and under 100 mV square ripple on VDD through 2 ohm

.include cells/kawtimecal.spice
.model kt_ctrl_cosim d_cosim(simulation="$ROOT/build/cosim/kt_ctrl.so" delay=300p)

.include benches/macro_fixture.spice
.param tstop={tf0 + 10.1u}
.param tr0={tf0 + 6u}

* supply: ripple of 100 mV peak to peak at 10 MHz with 2 ns edges from frame 6 on, through 2 ohm
* the ripple's phase against the frame steps by 25 ns in each of frames 6 to 9
vsup vsup 0 {vdd}
brip vrip vsup v = u(time - tr0) * 0.05 * max(-1, min(1, sin(2*pi*10e6*(time - tr0 - 25n*min(3, floor((time - tr0)/1u)))) / sin(2*pi*10e6*1n)))
rsup vrip vdd 2

* inputs: 240/50 ns in frames 5 to 9
vcka ckas 0 pwl(0 0
+ {tf0 + 5u + tin - 0.5n} 0 {tf0 + 5u + tin + 0.5n} {vdd} {tf0 + 5u + tin + 239.5n} {vdd} {tf0 + 5u + tin + 240.5n} 0
+ {tf0 + 6u + tin - 0.5n} 0 {tf0 + 6u + tin + 0.5n} {vdd} {tf0 + 6u + tin + 239.5n} {vdd} {tf0 + 6u + tin + 240.5n} 0
+ {tf0 + 7u + tin - 0.5n} 0 {tf0 + 7u + tin + 0.5n} {vdd} {tf0 + 7u + tin + 239.5n} {vdd} {tf0 + 7u + tin + 240.5n} 0
+ {tf0 + 8u + tin - 0.5n} 0 {tf0 + 8u + tin + 0.5n} {vdd} {tf0 + 8u + tin + 239.5n} {vdd} {tf0 + 8u + tin + 240.5n} 0
+ {tf0 + 9u + tin - 0.5n} 0 {tf0 + 9u + tin + 0.5n} {vdd} {tf0 + 9u + tin + 239.5n} {vdd} {tf0 + 9u + tin + 240.5n} 0)
vckb ckbs 0 pwl(0 0
+ {tf0 + 5u + tin - 0.5n} 0 {tf0 + 5u + tin + 0.5n} {vdd} {tf0 + 5u + tin + 49.5n} {vdd} {tf0 + 5u + tin + 50.5n} 0
+ {tf0 + 6u + tin - 0.5n} 0 {tf0 + 6u + tin + 0.5n} {vdd} {tf0 + 6u + tin + 49.5n} {vdd} {tf0 + 6u + tin + 50.5n} 0
+ {tf0 + 7u + tin - 0.5n} 0 {tf0 + 7u + tin + 0.5n} {vdd} {tf0 + 7u + tin + 49.5n} {vdd} {tf0 + 7u + tin + 50.5n} 0
+ {tf0 + 8u + tin - 0.5n} 0 {tf0 + 8u + tin + 0.5n} {vdd} {tf0 + 8u + tin + 49.5n} {vdd} {tf0 + 8u + tin + 50.5n} 0
+ {tf0 + 9u + tin - 0.5n} 0 {tf0 + 9u + tin + 0.5n} {vdd} {tf0 + 9u + tin + 49.5n} {vdd} {tf0 + 9u + tin + 50.5n} 0)
.save v(vdd) v(rst_n) v(lock) v(arm) v(cka) v(ckb) v(cko)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6)
+ v(xdut.xcore.vca) v(xdut.xcore.vcb) v(xdut.xrep.vc) i(vsup) v(vrip) v(vsup)
.tran 0.1n {tstop} 0 2n

.control
set num_threads=1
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
let idd = -i(vsup)
let ripple = v(vrip) - v(vsup) v(vrip) v(vsup)
set wr_singlescale
set wr_vecnames
wrdata ripple.dat vdd_pin rst_n_pin lock_pin arm_pin cka_pin ckb_pin cko_pin
+ code0_pin code1_pin code2_pin code3_pin code4_pin code5_pin code6_pin vc_a vc_b vc_r idd ripple
.endc
.end
