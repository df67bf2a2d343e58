# kawtimecal

kawtimecal is a calibrated time-register subtractor for SKY130 at 1.8 V, for the residue stage of
time-to-digital converters and all-digital PLLs. Two master time registers store the widths of the
input pulses CKA and CKB as charge taken from precharged 4 pF MIM capacitors, a common readout
discharges both until their comparators trip, and CKO is high for tCKA - tCKB. A matched replica
register, two flip-flops on the 50 MHz bench clock CKS and a SystemVerilog controller trim the
discharge current through a 7-bit DAC, so that the full-scale discharge time stays at 400 ns (20 CKS
periods) and no register overflows over process, supply and temperature. The technique is the
master-slave replica calibration of "Automatic calibration circuit for time-register-based analog
time-domain circuits" (Journal of Electronic Measurement and Instrumentation, 2025, title
translated), sections 1 and 2.

    T_FS = (1 - f) VDD C / I             f = 9/19, locked at 390 to 400 ns by the replica loop
    CKO  = tCKA - tCKB + (T_FS,B - T_FS,A)

## Block diagram

    CKS ──► kt_pd ── S390, S400 ─────────────► kt_ctrl (SV, d_cosim) ─┬─ CODE[6:0] ──► kt_dac
            ▲ TROR                                                     ├─ CKR, CKI ──► kt_gate ─► kt_replica
    EN ──► kt_bias ─ IREF ──► kt_mirror ◄── IDAC ─ kt_dac ◄─ VBP       ├─ PRE, ARM, READ ─► kt_gate
           │ VTS, VBC, VBP      │ VG0 (fast), VGN (Rf-Cf), VCN          └─ LOCK, CODE ─► pins
           │                    ├─VG0─► kt_replica ─► kt_cmp ─► TROR
           │                    └─VGN─► kt_core (A and B) ─► kt_cmp x2 ─► TROA, TROB
    CKA, CKB ─► kt_gate ─ STA, STB ─► kt_core;  TROA, TROB ─► kt_gate ─► CKO

| cell | file | contents |
|---|---|---|
| kt_bias | cells/kt_bias.spice | PMOS-diode stack, 5T OTA loop forcing a fraction of VDD across a res_high_po, VTS follower, start-up, EN power-down |
| kt_dac | cells/kt_dac.spice | 7-bit binary PMOS current steering into the reference diode |
| kt_mirror | cells/kt_mirror.spice | cascoded reference diode on VG0, VCN bias, master diode and Rf-Cf to VGN |
| kt_core | cells/kt_core.spice | registers A and B: MIM, precharge and sample switches, hold MIM, cascode mirror, steering pair, comparator input pairs |
| kt_replica | cells/kt_replica.spice | the replica register on VG0 |
| kt_cmp | cells/kt_cmp.spice | hysteretic comparator with internal positive feedback and reset |
| kt_pd | cells/kt_pd.spice | CKS buffer, rising- and falling-edge kit flip-flops sampling the replica |
| kt_gate | cells/kt_gate.spice | kit gates for steering, CKO, pin buffers |
| kt_ctrl | rtl/kt_ctrl.sv | frame and cycle counters, binary search, one-LSB tracking, LOCK, enable wait |
| kawtimecal | cells/kawtimecal.spice | top level with the controller in ngspice's d_cosim |

## Pins

| pin | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| EN | in | high: bias, replica and controller run; low: all off |
| RST_N | in | low resets the controller; its release starts the binary search |
| CKS | in | 50 MHz, 40 to 60% duty |
| CKA, CKB | in | pulses of 0 to 300 ns inside ARM |
| CKO | out | pulse of tCKA - tCKB during READ |
| ARM | out | high while input pulses are accepted (periods 4 to 20 of a 50-period frame) |
| LOCK | out | high once the replica's discharge ends in the 390 to 400 ns window |
| CODE[6:0] | out | the applied DAC code |

After EN rises the controller waits 9 cycles of 500 ns (4.5 us, longer than the bias start-up) before
its search. RST_N is synchronised by two flip-flops, and period 0 of cycle 0 begins at the second
CKS rising edge after its release, once the wait is over; a frame is two cycles (1 us).

## Results

First-cut figures, schematic view, from `signoff sim signoff/kawtimecal.toml BENCH --corner tt`
on 2026-12-22 before the commit that adds this table. The whole-macro figures come from one run;
the other corners and the full sign-off run are not yet read (signoff/pending lists every open row).

| figure | tt | limit | run |
|---|---|---|---|
| CKO at 240/50 ns | 189.94 ns | 182.4 to 197.6 ns | subtract, tt |
| CKO at 110/100 ns | 9.99 ns | 8 to 12 ns | subtract, tt |
| CKO at 300/0 ns | not measured: the frame fell past the run's end | 288 to 312 ns | subtract, tt |
| DAC DNL | 0.042 LSB | 0.5 LSB | dac, tt |
| DAC DNL, 30 samples | 0.770 LSB worst, 6 of 30 over | 0.5 LSB | dac, tt mismatch |
| bias loop phase margin | 84.2 deg | 55 deg | ota_loop, tt |
| bias start-up | 3.13 us | 20 us | startup, tt |

## Sign-off

The project needs the `signoff` command installed on the machine (it is not part of this
repository), ngspice 45 with d_cosim, Verilator, Icarus Verilog, Tcl and the sky130A kit under
PDK_ROOT. `signoff run` holds every figure to the specification's locked limits in
signoff/kawtimecal.limits.toml; its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which names every
limit not yet met and every part not yet built.

    make demo     # the whole macro at tt: lock cycles and CKO widths (about 20 minutes)
    make test     # measurement tests, the controller bench, and signoff run on every configuration

`make sim BENCH=dac CORNER=ss_cold` runs one bench at one corner. CI (`.ci/run`) installs the
Debian packages it uses, builds the d_cosim library from source and runs `make test`.
A whole-macro run takes about 20 minutes on one core, and sign-off needs 22 of them (19 for
subtract, 3 for ripple), so `make test` takes over an hour on 8 cores; that is where the time goes.

## Documents

docs/review.md holds the design review's findings and the tests that cover them, docs/failures.md
the design failures met and their fixes, docs/attempts/ the attempts on rows still unmet.
