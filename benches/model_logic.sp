kawtimecal model bench: the logic path's timing, kt_pd's sampling instants and the controller's output delay

* kt_pd and kt_gate with the controller in d_cosim behind the macro's bridges (as in
* cells/kawtimecal.spice, whose subcircuit cannot be taken apart), the pins through 1 kohm with 1 ns
* edges as in benches/macro_fixture.spice, the supply through 2 ohms. TROR comes from a kit buffer and
* rises near every edge of CKS, 10 ps later each period against the last, for 8 ns, so that S390 and
* S400 each read it across about 0.45 ns; the controller runs its short wait and starts CKI after the
* reset release.
.model kt_ctrl_cosim d_cosim(simulation="$ROOT/build/cosim/kt_ctrl_short.so" delay=300p)
.include build/wait_short.spice
.param tck0=10n
.param trel={tck0 + 10n + (25*wait_cycles + 10)*20n}

vsup vsup 0 {vdd}
rsup vsup vdd 2
ven ens 0 {vdd}
ren ens en 1k
vrst rsts 0 pwl(0 0 {trel - 0.5n} 0 {trel + 0.5n} {vdd})
rrst rsts rst_n 1k
vcks ckss 0 pulse(0 {vdd} {tck0 - 0.5n} 1n 1n 9n 20n)
rcks ckss cks 1k

* trips: TROR sweeps, TROA and TROB stay low
vtror trs 0 pulse(0 {vdd} {tck0 + 190n - 0.35n} 0.2n 0.2n 8n 10.005n)
rtror trs trb 1k
xtror trb 0 0 vdd vdd TROR sky130_fd_sc_hd__buf_2
vtro tro0 0 0
xtroa tro0 0 0 vdd vdd TROA sky130_fd_sc_hd__buf_1
xtrob tro0 0 0 vdd vdd TROB sky130_fd_sc_hd__buf_1
vcab cab 0 0
rcab cab cka 1k
rcbb cab ckb 1k

xpd vdd 0 cks rst_n en TROR TROA TROB CKSB RSTB ENB S390 S400 ORD TROAB TROBB kt_pd
xgate vdd 0 cka ckb G_PRE G_ARM G_READ G_CKR G_CKI G_HOLD G_CKOE G_LOCK
+ K0 K1 K2 K3 K4 K5 K6 J0 J1 J2 J3 J4 J5 TROA TROB TROR
+ STA STAN STB STBN STR STRN PREM PREMN PRER PRERN HOLD HOLDN
+ T0 T1 T2 T3 T4 T5 T0N T1N T2N T3N T4N T5N
+ CKO ARM LOCK CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 kt_gate

abridge_in [CKSB RSTB ENB S390 S400 ORD TROAB TROBB]
+ [d_cks d_rst_n d_en d_s390 d_s400 d_ord d_troa d_trob] kt_bridge_in
actrl [d_cks d_rst_n d_en d_s390 d_s400 d_ord d_troa d_trob]
+ [d_k0 d_k1 d_k2 d_k3 d_k4 d_k5 d_k6 d_j0 d_j1 d_j2 d_j3 d_j4 d_j5
+ d_pre d_arm d_read d_ckr d_cki d_hold d_ckoe d_lock] kt_ctrl_cosim
abridge_out [d_k0 d_k1 d_k2 d_k3 d_k4 d_k5 d_k6 d_j0 d_j1 d_j2 d_j3 d_j4 d_j5
+ d_pre d_arm d_read d_ckr d_cki d_hold d_ckoe d_lock]
+ [K0 K1 K2 K3 K4 K5 K6 J0 J1 J2 J3 J4 J5 G_PRE G_ARM G_READ G_CKR G_CKI G_HOLD G_CKOE G_LOCK] kt_bridge_out
.model kt_bridge_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=50p fall_delay=50p)
.model kt_bridge_out dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=200p t_fall=200p)

.save v(vdd) v(ckss) v(TROR) v(S390) v(S400) v(G_CKI)
.options method=gear
.tran 0.1n {trel + 150n} 0 0.5n

.control
set num_threads=1
run
let vdd_pin = v(vdd)
let cks_source = v(ckss)
let tror = v(TROR)
let s390 = v(S390)
let s400 = v(S400)
let cki = v(G_CKI)
set wr_singlescale
set wr_vecnames
wrdata logic.dat vdd_pin cks_source tror s390 s400 cki
.endc
.end
