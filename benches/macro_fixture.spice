* whole-macro fixture shared by the subtract and ripple decks: pins, the macro, its loads
* the deck supplies vdd (the macro's supply pin) and the pulses on ckas and ckbs

* timing
* cks rises at tck0 + n 20 ns; the controller's enable wait ends before the reset release;
* period 0 of cycle 0 starts at the second cks rising edge after rst_n rises, so frame n starts at tf0 + n us
.param tck0=10n
.param nrel=235
.param trel={tck0 + 10n + nrel*20n}
.param tf0={tck0 + (nrel + 2)*20n}
.param tin={100n}

* pins through 1 kohm, 1 ns edges
ven ens 0 {vdd}
ren ens en 1k
vrst rsts 0 pwl(0 0 {trel - 0.5n} 0 {trel + 0.5n} {vdd})
rrst rsts rst_n 1k
vcks ckss 0 pulse(0 {vdd} {tck0 - 0.5n} 1n 1n 9n 20n)
rcks ckss cks 1k
rcka ckas cka 1k
rckb ckbs ckb 1k

xdut vdd 0 en rst_n cks cka ckb cko arm lock code0 code1 code2 code3 code4 code5 code6 kawtimecal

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
