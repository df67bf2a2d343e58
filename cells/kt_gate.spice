* glue logic: steering, precharge drivers, cko and pin buffers

.subckt kt_gate VDD VSS CKA CKB G_PRE G_ARM G_READ G_CKR G_CKI G_LOCK K0 K1 K2 K3 K4 K5 K6 TROA TROB TROR
+ STA STAN STB STBN STR STRN PREM PREMN PRER PRERN CKO ARM LOCK CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6
* supply: VDD VSS
* pulses in: CKA CKB
* phases from the controller: G_PRE G_ARM G_READ G_CKR G_CKI G_LOCK
* code from the controller: K0..K6
* comparator trips: TROA TROB TROR
* steering: STA STAN STB STBN STR STRN
* precharge and reset: PREM PREMN PRER PRERN
* pins out: CKO ARM LOCK CODE0..CODE6
* about 10 uA at tt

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

* output pulse
xtrox TROA TROB VSS VSS VDD VDD trox sky130_fd_sc_hd__xor2_1
xcko G_READ trox VSS VSS VDD VDD CKO sky130_fd_sc_hd__and2_2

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
* trip lines from the comparators, about 100 um each
cw_troa TROA VSS 10f
cw_trob TROB VSS 10f
.ends kt_gate
