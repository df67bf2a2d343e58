* whole-macro fixture shared by the subtract, ripple and sweep decks: pins, then the macro with its loads
* and frame counter (macro_loads.spice); the deck supplies vdd (the macro's supply pin), the pulses on
* ckas and ckbs and the d_cosim model

* timing
* cks rises at tck0 + n 20 ns; the controller's enable wait (wait_cycles of 25 periods, from
* rtl/kt_ctrl.sv through make, or build/wait_short.spice where a deck includes it after this file
* with the short-wait controller) ends before the reset release, ten periods after it as at five cycles;
* period 0 of cycle 0 starts at the second cks rising edge after rst_n rises, so frames start at tf0 + n us
.include build/wait.spice
.param tck0=10n
.param nrel={25*wait_cycles + 10}
.param trel={tck0 + 10n + nrel*20n}
.param tf0={tck0 + (nrel + 2)*20n}

* pins through 1 kohm, 1 ns edges
ven ens 0 {vdd}
ren ens en 1k
vrst rsts 0 pwl(0 0 {trel - 0.5n} 0 {trel + 0.5n} {vdd})
rrst rsts rst_n 1k
* cks_duty: high time over the period at half the supply (make duty sets 0.4 and 0.6)
.param cks_duty=0.5
vcks ckss 0 pulse(0 {vdd} {tck0 - 0.5n} 1n 1n {cks_duty*20n - 1n} 20n)
rcks ckss cks 1k
rcka ckas cka 1k
rckb ckbs ckb 1k

.include benches/macro_loads.spice
