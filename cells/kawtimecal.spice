* kawtimecal top level: calibrated time-register subtractor
* included by the whole-macro decks, which define the model kt_ctrl_cosim (d_cosim library under build/)

.subckt kawtimecal VDD VSS EN RST_N CKS CKA CKB CKO ARM LOCK CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
* supply: VDD VSS
* control in: EN RST_N CKS
* pulses in: CKA CKB
* out: CKO ARM LOCK CODE0..CODE6 TRIM0..TRIM5

* bias, dac and mirror
xbias VDD VSS EN VTS VBC VBP IREF kt_bias
xdac VDD VSS VBP K0 K1 K2 K3 K4 K5 K6 IREF kt_dac
xmirror VDD VSS VBP IREF HOLD HOLDN VG0 VGN VCN kt_mirror

* master registers and their comparators
xcore VDD VSS VGN VCN VTS PREM PREMN STA STAN STB STBN T0 T1 T2 T3 T4 T5 T0N T1N T2N T3N T4N T5N
+ DA1 DA2 SA DB1 DB2 SB kt_core
xcmpa VDD VSS VBC DA1 DA2 SA PREM TROA kt_cmp
xcmpb VDD VSS VBC DB1 DB2 SB PREM TROB kt_cmp

* replica register and its comparator
xrep VDD VSS VG0 VCN VTS PRER PRERN STR STRN DR1 DR2 SR kt_replica
xcmpr VDD VSS VBC DR1 DR2 SR PRER TROR kt_cmp

* phase detector, order flop and glue
xpd VDD VSS CKS RST_N EN TROR TROA TROB CKSB RSTB ENB S390 S400 ORD TROAB TROBB kt_pd
xgate VDD VSS CKA CKB G_PRE G_ARM G_READ G_CKR G_CKI G_HOLD G_CKOE G_LOCK
+ K0 K1 K2 K3 K4 K5 K6 J0 J1 J2 J3 J4 J5 TROA TROB TROR
+ STA STAN STB STBN STR STRN PREM PREMN PRER PRERN HOLD HOLDN
+ T0 T1 T2 T3 T4 T5 T0N T1N T2N T3N T4N T5N
+ CKO ARM LOCK CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 kt_gate

* controller in d_cosim
* the bridges are the logic's boundary: their delays are set here, not left at the 1 ns default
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
.ends kawtimecal
