* glue logic: steering, precharge drivers, cko and pin buffers

.subckt kt_gate VDD VSS CKA CKB G_PRE G_ARM G_READ G_CKR G_CKI G_HOLD G_CKOE G_LOCK
+ K0 K1 K2 K3 K4 K5 K6 J0 J1 J2 J3 J4 J5 TROA TROB TROR
+ STA STAN STB STBN STR STRN PREM PREMN PRER PRERN HOLD HOLDN
+ T0 T1 T2 T3 T4 T5 T0N T1N T2N T3N T4N T5N
+ CKO ARM LOCK CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
* supply: VDD VSS
* pulses in: CKA CKB
* phases from the controller: G_PRE G_ARM G_READ G_CKR G_CKI G_HOLD G_CKOE G_LOCK
* code and trim from the controller: K0..K6 J0..J5
* comparator trips: TROA TROB TROR
* steering: STA STAN STB STBN STR STRN
* precharge and reset: PREM PREMN PRER PRERN
* gate filter hold: HOLD HOLDN
* trim of register B: T0..T5 T0N..T5N
* pins out: CKO ARM LOCK CODE0..CODE6 TRIM0..TRIM5
* about 12 uA at tt

* master steering, st = arm cka + read !tro
xtroan TROA VSS VSS VDD VDD troan sky130_fd_sc_hd__inv_1
xsta G_ARM CKA G_READ troan VSS VSS VDD VDD STA sky130_fd_sc_hd__a22o_2
xstan STA VSS VSS VDD VDD STAN sky130_fd_sc_hd__inv_2
xtrobn TROB VSS VSS VDD VDD trobn sky130_fd_sc_hd__inv_1
xstb G_ARM CKB G_READ trobn VSS VSS VDD VDD STB sky130_fd_sc_hd__a22o_2
xstbn STB VSS VSS VDD VDD STBN sky130_fd_sc_hd__inv_2

* replica steering, str = cki !tror
xstr TROR G_CKI VSS VSS VDD VDD STR sky130_fd_sc_hd__and2b_2
xstrn STR VSS VSS VDD VDD STRN sky130_fd_sc_hd__inv_2

* master precharge drivers
* _4 strength: two precharge gates, two sample gates, two comparator resets and the wire
xprem G_PRE VSS VSS VDD VDD PREM sky130_fd_sc_hd__buf_4
xpremn G_PRE VSS VSS VDD VDD PREMN sky130_fd_sc_hd__inv_4

* replica precharge drivers
* half the master's load
xprer G_CKR VSS VSS VDD VDD PRER sky130_fd_sc_hd__buf_2
xprern G_CKR VSS VSS VDD VDD PRERN sky130_fd_sc_hd__inv_2

* gate filter hold drivers
xhold G_HOLD VSS VSS VDD VDD HOLD sky130_fd_sc_hd__buf_2
xholdn G_HOLD VSS VSS VDD VDD HOLDN sky130_fd_sc_hd__inv_2

* trim drivers, both senses for the ladder's steering pairs
xtb0 J0 VSS VSS VDD VDD T0 sky130_fd_sc_hd__buf_1
xtn0 J0 VSS VSS VDD VDD T0N sky130_fd_sc_hd__inv_1
xtb1 J1 VSS VSS VDD VDD T1 sky130_fd_sc_hd__buf_1
xtn1 J1 VSS VSS VDD VDD T1N sky130_fd_sc_hd__inv_1
xtb2 J2 VSS VSS VDD VDD T2 sky130_fd_sc_hd__buf_1
xtn2 J2 VSS VSS VDD VDD T2N sky130_fd_sc_hd__inv_1
xtb3 J3 VSS VSS VDD VDD T3 sky130_fd_sc_hd__buf_1
xtn3 J3 VSS VSS VDD VDD T3N sky130_fd_sc_hd__inv_1
xtb4 J4 VSS VSS VDD VDD T4 sky130_fd_sc_hd__buf_1
xtn4 J4 VSS VSS VDD VDD T4N sky130_fd_sc_hd__inv_1
xtb5 J5 VSS VSS VDD VDD T5 sky130_fd_sc_hd__buf_1
xtn5 J5 VSS VSS VDD VDD T5N sky130_fd_sc_hd__inv_1

* output pulse, only in a conversion frame's READ
xtrox TROA TROB VSS VSS VDD VDD trox sky130_fd_sc_hd__xor2_1
xcko G_READ G_CKOE trox VSS VSS VDD VDD CKO sky130_fd_sc_hd__and3_2

* pin buffers
xarm G_ARM VSS VSS VDD VDD ARM sky130_fd_sc_hd__buf_2
xlock G_LOCK VSS VSS VDD VDD LOCK sky130_fd_sc_hd__buf_2
xcode0 K0 VSS VSS VDD VDD CODE0 sky130_fd_sc_hd__buf_1
xcode1 K1 VSS VSS VDD VDD CODE1 sky130_fd_sc_hd__buf_1
xcode2 K2 VSS VSS VDD VDD CODE2 sky130_fd_sc_hd__buf_1
xcode3 K3 VSS VSS VDD VDD CODE3 sky130_fd_sc_hd__buf_1
xcode4 K4 VSS VSS VDD VDD CODE4 sky130_fd_sc_hd__buf_1
xcode5 K5 VSS VSS VDD VDD CODE5 sky130_fd_sc_hd__buf_1
xcode6 K6 VSS VSS VDD VDD CODE6 sky130_fd_sc_hd__buf_1
xtrim0 J0 VSS VSS VDD VDD TRIM0 sky130_fd_sc_hd__buf_1
xtrim1 J1 VSS VSS VDD VDD TRIM1 sky130_fd_sc_hd__buf_1
xtrim2 J2 VSS VSS VDD VDD TRIM2 sky130_fd_sc_hd__buf_1
xtrim3 J3 VSS VSS VDD VDD TRIM3 sky130_fd_sc_hd__buf_1
xtrim4 J4 VSS VSS VDD VDD TRIM4 sky130_fd_sc_hd__buf_1
xtrim5 J5 VSS VSS VDD VDD TRIM5 sky130_fd_sc_hd__buf_1

* wire loads
* about 200 um of met1 at 0.1 fF/um to both registers of the core
cw_prem PREM VSS 20f
cw_premn PREMN VSS 20f
* about 100 um to one register
cw_sta STA VSS 10f
cw_stan STAN VSS 10f
cw_stb STB VSS 10f
cw_stbn STBN VSS 10f
cw_str STR VSS 10f
cw_strn STRN VSS 10f
cw_prer PRER VSS 10f
cw_prern PRERN VSS 10f
* about 150 um to the mirror's hold switch
cw_hold HOLD VSS 15f
cw_holdn HOLDN VSS 15f
* trip lines from the comparators, about 100 um each
cw_troa TROA VSS 10f
cw_trob TROB VSS 10f
.ends kt_gate
