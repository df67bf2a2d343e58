* whole-macro fixture shared by the subtract and ripple decks: pins, the macro, its loads and a frame
* counter; the deck supplies vdd (the macro's supply pin), the pulses on ckas and ckbs and the d_cosim model

* timing
* cks rises at tck0 + n 20 ns; the controller's enable wait ends before the reset release;
* period 0 of cycle 0 starts at the second cks rising edge after rst_n rises, so frames start at tf0 + n us
.param tck0=10n
.param nrel=135
.param trel={tck0 + 10n + nrel*20n}
.param tf0={tck0 + (nrel + 2)*20n}

* pins through 1 kohm, 1 ns edges
ven ens 0 {vdd}
ren ens en 1k
vrst rsts 0 pwl(0 0 {trel - 0.5n} 0 {trel + 0.5n} {vdd})
rrst rsts rst_n 1k
vcks ckss 0 pulse(0 {vdd} {tck0 - 0.5n} 1n 1n 9n 20n)
rcks ckss cks 1k
rcka ckas cka 1k
rckb ckbs ckb 1k

xdut vdd 0 en rst_n cks cka ckb cko arm lock code0 code1 code2 code3 code4 code5 code6
+ trim0 trim1 trim2 trim3 trim4 trim5 kawtimecal

* next stages: cko into a kit buffer and 20 fF, other pins 20 fF
xcko cko 0 0 vdd vdd ckoq sky130_fd_sc_hd__buf_1
cckoq ckoq 0 20f
carm arm 0 20f
clock lock 0 20f
ccode0 code0 0 20f
ccode1 code1 0 20f
ccode2 code2 0 20f
ccode3 code3 0 20f
ccode4 code4 0 20f
ccode5 code5 0 20f
ccode6 code6 0 20f
ctrim0 trim0 0 20f
ctrim1 trim1 0 20f
ctrim2 trim2 0 20f
ctrim3 trim3 0 20f
ctrim4 trim4 0 20f
ctrim5 trim5 0 20f

* frame counter of the bench: each ARM pulse that LOCK sees high adds one volt (340 ns of 1 uA into
* 340 fF); the decks end their run on it, and the ripple deck samples it at every frame boundary
bcount 0 count i = 1u * v(arm) * v(lock) / ({vdd} * {vdd})
ccount count 0 340f
rcount count 0 1t
