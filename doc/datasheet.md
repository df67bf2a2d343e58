# kawtimecal datasheet

kawtimecal is a calibrated time-register subtractor for SKY130 at 1.8 V. It takes two pulses, CKA
and CKB, each 0 to 300 ns wide, and gives a pulse CKO that is tCKA - tCKB wide. It is meant for the
residue stage of a time-to-digital converter or an all-digital PLL, where a time difference must
be formed without a fast clock.

Each master register stores an input width as the charge that its discharge current removes from
a precharged 4 pF MIM capacitor while the input is high. A common readout then discharges both
registers until their comparators trip, and CKO is high between the two trips. The full-scale
discharge time is

    T_FS = (1 - f) VDD C / I          f = 1/2
    CKO  = tCKA - tCKB + (T_FS,B - T_FS,A)

so VDD, C and I cancel in CKO, and only the A/B mismatch of T_FS remains. A replica register,
two flip-flops on the 50 MHz clock CKS and a digital controller hold T_FS between 390 and 400 ns (20
CKS periods) through a 7-bit current DAC, so that neither register overflows over process, supply
and temperature. At start-up a 6-bit trim of register B's current is found by a binary search and
cancels the A/B mismatch. The technique is the master-slave replica calibration of "Automatic
calibration circuit for time-register-based analog time-domain circuits" (Journal of Electronic
Measurement and Instrumentation, 2025, title translated), sections 1 and 2.

## Pins

| pin | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, one domain for the analog blocks and the logic |
| EN | in | high: bias, replica and controller run. Low: every block is off and the controller is held in its full reset (counters, phases, code and trim) |
| RST_N | in | low resets the search state of the controller; its release starts the code and trim searches. The sample phases keep running while RST_N is low |
| CKS | in | 50 MHz, 40 to 60% duty |
| CKA, CKB | in | input pulses, 0 to 300 ns, inside ARM |
| CKO | out | a pulse of tCKA - tCKB during READ of a conversion frame |
| ARM | out | high while input pulses are accepted, periods 4 to 20 of a 50-period frame |
| LOCK | out | high once the code search has ended in the 390 to 400 ns window. Low after reset, with EN low, and during a new search |
| CODE[6:0] | out | the applied DAC code |
| TRIM[5:0] | out | the applied offset trim of register B, 32 at mid-scale |

## Operation

After EN rises the controller waits for the bias to start (WAIT). Release RST_N no sooner than that
wait after VDD and EN are up. RST_N is synchronised by two flip-flops, and the first calibration
cycle begins at the second CKS rising edge after its release, once the wait is over.

A calibration cycle is 25 CKS periods (500 ns). In every cycle the replica is precharged and its
threshold sampled in periods 1 to 4, and it discharges from period 5. The rising- and
falling-edge flip-flops sample its comparator 400 and 390 ns after the discharge starts. A result of
10 is in the window, 11 is early and 00 is late. The code search is binary, from code 64, and ends
at its first in-window result, which raises LOCK. After that the code tracks by one LSB a cycle at
most. Twelve results in a row on the same side, or a tracking step stopped at code 0 or 127, start
the search again.

While the code is searched the masters make one comparison a cycle with no input, and a flip-flop
clocked by TROA records whether B tripped first. The trim is binary-searched from 32 on those
comparisons. Conversion frames begin at the first even cycle after both searches have ended and the
trim has been still for a whole cycle.

A conversion frame is two cycles (1 us):

    period   0    4                    21                                     47   49
    PRE      ‾‾‾‾|____________________________________________________________________
    ARM      ____|‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾|____________________________________________
    CKA, CKB ______|‾‾‾‾‾‾‾‾|____________ (pulses inside ARM)
    READ     _________________________|‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾|______
    CKO      ____________________________________|‾‾‾‾‾‾‾‾‾|____________________
                                                 trip A    trip B

PRE precharges both capacitors and samples the threshold, ARM steers each register's current to
its capacitor while its input is high, and READ discharges both until their comparators trip. A
register trips T_FS - t_in after READ begins, so A (the longer input) trips first and CKO runs from
A's trip to B's. The filtered mirror gate VGN is held during ARM and READ, so a tracking step never
lands inside a conversion.

Edge cases: a pulse, or the part of it, outside ARM is ignored. With tCKB longer than tCKA, CKO is
tCKB - tCKA wide, and the sign is not reported. A register that has not tripped when READ ends is
cut there.

## Performance

FIGURES

## Noise

ngspice has no periodic noise analysis and its devices make no noise in a transient, so the noise
of a conversion is an estimate from `.noise`, and only an estimate. The noise bench
(benches/noise.sp, `make noise`) freezes register A at its trip: the capacitor and hold nodes at
VTS, the discharge current steered to the capacitor, VGN held as it is during a conversion. One
`.noise` run gives the discharge current's noise density, which benches/noise_post.tcl integrates
through the 400 ns window of a full-scale discharge; a second gives the comparator preamp's output
noise, referred to its input by its low-frequency gain and turned into time by the 2.25 mV/ns
slope of the capacitor at tt. Both are integrated from 1 kHz to 10 GHz. A and B are independent, so
CKO carries the square root of twice one register's variance. The sampled (kT/C) noise of the
threshold on the 1.15 pF hold node and of the precharge on 4 pF adds about 0.03 ns a register and
is not in the figures below.

| figure (one register unless named) | tt | ss_cold | ff_hot |
|---|---|---|---|
| discharge current | 9.69 uA | 9.68 uA | 9.62 uA |
| timing noise from the discharge current, rms | 0.072 ns | 0.068 ns | 0.079 ns |
| comparator input noise, rms | 0.28 mV | 0.23 mV | 0.36 mV |
| timing noise from the comparator, rms | 0.126 ns | 0.111 ns | 0.146 ns |
| CKO, rms (A and B) | 0.205 ns | 0.185 ns | 0.235 ns |

Source: `make noise` (schematic kt_core and kt_cmp, three corners), commit 07d47c6, 2026-12-23.

## Area

AREA

## Supply current

CURRENT

## Plots

PLOTS
