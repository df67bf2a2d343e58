kawtimecal ripple: CKO at 240/50 ns, clean and under 100 mV square ripple on VDD through 2 ohm

.include cells/kawtimecal.spice
.model kt_ctrl_cosim d_cosim(simulation="$ROOT/build/cosim/kt_ctrl.so" delay=300p)
.model kt_pattern_cosim d_cosim(simulation="ivlng" sim_args=["$ROOT/build/cosim/kt_pattern.vvp"])

.param ripple_mode=1
.include benches/macro_fixture.spice

* the run ends when the pattern's last frame has; tstop only bounds a run that never locks
.param tstop={tf0 + 13u}

* supply: 100 mV peak to peak at 10 MHz with 2 ns edges, through 2 ohm, switched on by the pattern
* 10 ns after its clean reference frame; the phase against the frame grid (tf0 + n us) steps by
* 25 ns at each following frame boundary, from the pattern's phase index
vsup vsup 0 {vdd}
brip vrip vsup v = v(ron) / {vdd} * 0.05 * max(-1, min(1, sin(2*pi*10e6*(time - tf0 - 25n*floor((v(ph0) + 2*v(ph1)) / {vdd} + 0.5))) / sin(2*pi*10e6*1n)))
rsup vrip vdd 2

.save v(vdd) v(rst_n) v(lock) v(arm) v(cka) v(ckb) v(cko) v(done)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6)
+ v(xdut.xcore.vca) v(xdut.xcore.vcb) v(xdut.xrep.vc) i(vsup) v(vrip) v(vsup)
.tran 0.1n {tstop} 0 2n

.control
set num_threads=1
stop when v(done) > 0.5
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
