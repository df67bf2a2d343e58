* phase detector: replica trip sampled on both cks edges, pin buffers toward the bridges

.subckt kt_pd VDD VSS CKS RST_N EN TROR TROA TROB CKSB RSTB ENB S390 S400 ORD TROAB TROBB
* supply: VDD VSS
* pins in: CKS RST_N EN
* trips in: TROR (replica) TROA TROB (masters)
* toward the bridges: CKSB RSTB ENB S390 S400 ORD TROAB TROBB
* about 10 uA at tt, mostly the clock buffers at 50 MHz

* cks input buffer
* clkinv_1 is the only load on the 1 kohm pin: 2 ns edge at worst
xckn CKS VSS VSS VDD VDD ckn sky130_fd_sc_hd__clkinv_1
* clkinv_2 drives the rising flop, its bridge and the clock wire
xckb ckn VSS VSS VDD VDD CKSB sky130_fd_sc_hd__clkinv_2

* phase flops
* s400 on the rising edge, s390 on the falling edge (clock through one inverter only)
xs400 CKSB TROR VSS VSS VDD VDD S400 sky130_fd_sc_hd__dfxtp_1
xs390 ckn TROR VSS VSS VDD VDD S390 sky130_fd_sc_hd__dfxtp_1

* order flop for the offset trim: high when B tripped before A
xord TROA TROB VSS VSS VDD VDD ORD sky130_fd_sc_hd__dfxtp_1
xtroab TROA VSS VSS VDD VDD TROAB sky130_fd_sc_hd__buf_1
xtrobb TROB VSS VSS VDD VDD TROBB sky130_fd_sc_hd__buf_1

* reset and enable buffers
xrstb RST_N VSS VSS VDD VDD RSTB sky130_fd_sc_hd__buf_1
xenb EN VSS VSS VDD VDD ENB sky130_fd_sc_hd__buf_1

* wire loads
* about 50 um of met1 at 0.1 fF/um toward the bridge pins
cw_cksb CKSB VSS 5f
cw_s400 S400 VSS 5f
cw_s390 S390 VSS 5f
cw_rstb RSTB VSS 5f
cw_enb ENB VSS 5f
cw_ord ORD VSS 5f
cw_troab TROAB VSS 5f
cw_trobb TROBB VSS 5f
* trip line from the replica's comparator, about 100 um
cw_tror TROR VSS 10f
.ends kt_pd
