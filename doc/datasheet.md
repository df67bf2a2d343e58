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
cycle begins at the second CKS rising edge after its release, once the wait is over. EN may be tied
high or rise with VDD: whatever state the controller's counters power up in, the wait ends no later
than it does after a rising edge of EN.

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

Conditions: VDD 1.62 to 1.98 V, -40 to 125 C. The corners are tt (1.8 V, 27 C), ss_cold (ss,
1.62 V, -40 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 125 C, low). Every figure
below comes from signoff run in .ci/run, clean clone of c4c279a, 2026-12-25, unless its source says otherwise. "Extracted" means the whole macro with
kt_core simulated from its drawn layout as Magic extracts it (capacitance only) and the other
blocks from their schematics; "schematic" a block bench without kt_core; "model" the real-number
model with parameters from block runs at the corner. The margin is the distance from the worst
figure to the limit.

| row | limit | tt | ss_cold | ff_hot | mismatch | margin | source |
|---|---|---|---|---|---|---|---|
| CKO at tCKA 240 ns, tCKB 50 ns | 182.4 to 197.6 ns | 189.99 ns | 190.00 ns | 190.00 ns | 189.88 to 190.32 ns | 7.3 ns | subtract, three corners and 16 samples at tt, extracted |
| CKO at tCKA 110 ns, tCKB 100 ns | 8 to 12 ns | 9.99 ns | 9.90 ns | 10.00 ns | 9.87 to 10.37 ns | 1.63 ns | subtract, three corners and 16 samples at tt, extracted |
| CKO at tCKA 300 ns, tCKB 0 ns | 288 to 312 ns | 300.25 ns | 300.69 ns | 300.00 ns | | 11.3 ns | subtract, three corners, extracted |
| lock from the reset release | 8 cycles | 4.10 | 5.10 | 3.10 | 1.10 to 5.10 (16 samples) | 2.9 cycles | subtract, three corners, extracted |
| capacitor swing | 0.9 V at ss_cold | | 0.867 V | | 0.872 V worst of 16 at ss_cold | 33 mV | subtract at ss_cold, extracted; samples: signoff sim subtract --corner ss_cold --samples 16, 7bef3f8, 2026-12-24 (doc/long-runs.md) |
| CKO shift at 190 ns under 100 mV, 10 MHz supply ripple | 2 ns | 0.32 ns | 0.93 ns | 0.69 ns | | 1.07 ns | ripple, three corners, extracted |
| DAC DNL, monotonic | 0.5 LSB | 0.003 LSB | 0.054 LSB | 0.035 LSB | 0.308 LSB (30 samples) | 0.19 LSB | dac, three corners and 30 samples at tt, schematic |
| supply current, locked and converting | 250 uA at tt | 194.35 uA | | | | 55.6 uA | subtract at tt (extracted) plus the controller's power from the flow |
| bias loop phase margin | 55 deg | 81.9 deg | 80.7 deg | 83.3 deg | | 25.7 deg | ota_loop, worst of the three loops at each corner, schematic |
| bias start-up | 20 us | 1.80 us | 2.18 us | 1.67 us | | 17.8 us | startup, 1 us and 100 us ramps and EN, three corners, schematic |
| model against transistors, CKO at 240/50 ns | 1 ns at tt | 0.012 ns | | | | 0.99 ns | model bench at tt: model against one extracted run |
| model against transistors, locked code (project row) | 2 LSB at tt | 0 LSB | | | | 2 LSB | model bench at tt: both 72; the code-72 trial that ends both searches trips about 20 ps inside S390's instant (doc/attempts/model_code.md) |
| model against transistors, replica discharge open loop (project row) | 0.25 ns at tt | 0.096 ns | | | | 0.15 ns | model bench at tt: at code 71, the model on the transistors' code trace |
| model against transistors, READ to TROA open loop (project row) | 0.25 ns at tt | -0.063 ns | | | | 0.19 ns | model bench at tt: at code 71, as above |
| re-lock after 1.8 to 1.62 V in 1 us (stretch) | 24 cycles | 3.54 | 3.54 | 3.54 | | 20.5 cycles | model bench, model; transistors at tt: 4.54 cycles against the model's 5.54 in the same deck, pins on the stepped supply (make model-step, extracted, design of 02fcb0a, 2026-12-24) |
| controller bench | 0 failures | 0 | | | | | ctrl_bench: the controller in the model (tt block runs) and in a behavioural plant, Icarus |
| controller reset test | 0 failures | 0 | | | | | ctrl_reset, Icarus, four-state: EN low first, and EN high from power-up with every wait counter state |
| controller setup slack | 0 ns | 0.67 ns | | | | 0.67 ns | ctrl_flow: routed controller, slow and fast Liberty corners, 5% derate |
| controller hold slack | 0 ns | 0.09 ns | | | | 0.09 ns | ctrl_flow, as above |
| controller routed violations | 0 | 0 | | | | | ctrl_flow |
| model's own CKO at 240/50 ns (project row) | 182.4 to 197.6 ns | 190.00 ns | 190.00 ns | 190.02 ns | | 7.6 ns | model-only bench, model |
| A/B skew of the drawn core (kt_core) | 0.25 ns | | 0.006 ns (worst) | | | 0.244 ns | core bench of signoff/kt_core.toml, extracted |

Figures that no row judges, from the same run:

| figure | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|
| offset trim code after start-up | 32 | 32 | 32 | subtract, extracted; 26 to 48 over the 16 samples at tt |
| replica settling to 0.25 LSB after a 64-LSB step | 52.6 ns | 46.7 ns | 56.3 ns | dac, schematic |
| DAC INL | 0.085 LSB | 0.73 LSB | 0.060 LSB | dac, schematic |
| hold error 2 ns before a sample's end | 0.026 mV | 0.027 mV | 0.391 mV | subtract, extracted |
| hold error at the sample gate's edge | 0.37 mV | 0.51 mV | 0.51 mV | subtract, extracted (includes the switches' turn-off) |
| longest clock-to-Q of the phase and order flops | 0.24 ns | 0.42 ns | 0.17 ns | subtract's check, extracted |

After the supply step at tt, in the step deck with the product's enable wait, the transistors are
locked in the window again 4.54 cycles after the step's start and the model 5.54; there the model
had locked at code 68 before the step against the transistors' 71, its code-72 trial falling just
early (doc/long-runs.md, make model-step, design of 02fcb0a, 2026-12-24).

With CKS at 40% and at 60% duty every row above that subtract judges is met at the three corners,
with CKO within 0.04 ns of its figure at 50% (`make duty`, design of 02fcb0a, 2026-12-24).

CKO stays within 0.28 ns of tCKA - tCKB from 0 to 300 ns at tt, with a gain of 1.0003 (`make
sweep`, extracted, commit 26ed12b, 2026-12-23). After EN rises the bias starts within 2.34 us at the
slowest crossing (sf, 1.62 V) and within 2.44 us in 16 fixed-seed samples there, against the 3.5 us
wait (`make startup-samples` and the startup bench at the crossings, 2026-12-23, doc/crossings.md).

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
threshold on the 3.2 pF hold node (36 uV rms at 300 K) and of the precharge on 4 pF (32 uV) adds
about 0.02 ns a register and is not in the figures below.

| figure (one register unless named) | tt | ss_cold | ff_hot |
|---|---|---|---|
| discharge current | 9.69 uA | 9.68 uA | 9.62 uA |
| timing noise from the discharge current, rms | 0.072 ns | 0.068 ns | 0.079 ns |
| comparator input noise, rms | 0.22 mV | 0.19 mV | 0.34 mV |
| timing noise from the comparator, rms | 0.100 ns | 0.095 ns | 0.137 ns |
| CKO, rms (A and B) | 0.174 ns | 0.165 ns | 0.224 ns |

Source: `make noise` (schematic kt_core and kt_cmp, three corners), commit c5a97a5, 2026-12-24.

## Area

The drawn core (both master registers with their mirrors, trim ladders and comparator input
pairs) is 199.0 by 96.8 um, 19,292 um2 (kt_core.area_um2 in the run named above). The routed controller is 496 instances
and 4,030 um2 of cell area (`make flow`, the controller of commit ae1bbd0, 2026-12-25, doc/controller.md). The bias, DAC, mirror,
replica, comparators and glue are not drawn yet, so the macro's area is not known.

## Supply current

| part | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|
| transistors (every analog block and the kit gates) | 133.15 uA | 113.31 uA | 159.21 uA | subtract, mean VDD current over a locked 240/50 ns frame, extracted |
| controller | 61.20 uA | | | the routed controller's power at tt from the flow (kit tt Liberty, activity of the routed netlist locked and converting 240/50 ns frames), over 1.8 V |
| total | 194.35 uA | | | the supply_current row |

The controller's current is known at tt only, since the flow's power report uses the kit's tt
Liberty.

## Plots

![CKO error](plots/cko_error.png)

CKO error against tCKA - tCKB at tt, thirteen locked frames from 0 to 300 ns (`make sweep`,
extracted, commit 26ed12b, 2026-12-23).

![search](plots/search.png)

The code and trim searches from the reset release at tt: the code search tries 64, 96 and 80 and
ends at 72, its fourth trial, where LOCK rises; the trim search makes its sixth step two cycles
later (subtract at tt in the run named above).

![mismatch](plots/mismatch.png)

CKO of the 16 fixed-seed mismatch samples at tt, less 190 and 10 ns (the same run).

![layout](plots/kt_core_layout.png)

The drawn core (`make layout-png`). The model's supply and temperature ramps are in
plots/model_ramp_supply.png and plots/model_ramp_temperature.png (doc/model.md). `make plots`
redraws the first three from the runs named, given their folders.
