# Design failures

Each entry is a failure met while designing, with its cause and the fix. Figures name the run that
showed them.

## Bias, DAC and mirror
- **Slow tail in the replica current.** With Rf-Cf taken straight from VG0, the filter's charging
  current came out of the reference diode, and about 40% of a 64-LSB step settled with a time
  constant near 300 ns (dac bench at tt: no settling to 0.25 LSB within 600 ns). Fix: a copy of the
  reference current on its own diode of two master units feeds Rf-Cf; settle_ns became 63 ns at tt.
- **VTS 15% low at ss_cold.** At -40 C the stack diodes carry about 0.1 pA, so only the stage
  capacitors hold the ratio, and two OTA input gates on the tap pulled it low. Fix: one tap buffer
  with a single small gate on the tap, 0.45 pF stage MIMs and a small trim MIM; the tap is within
  0.15% after supply ramps and EN at ss_cold (startup bench).
- **False loop gain at ff_hot.** The second copy of the circuit in ota_loop forced the tap from the
  feedback node's source, whose large ff_hot stack current entered the reference branch. Fix: the
  tap has its own source.
- **Bias currents 8% low.** res_high_po of 0.35 um has an effective width of 0.326 um. Fix: the
  segment length was trimmed from 40 to 36.6 um.
- **pfet L = 40 um has no model bin.** Fix: two L = 20 um devices in series for the start-up pull-up.
- **Follower loop gain of only 35.** Its PMOS loads ran at unequal VSD. Fix: W = 8, L = 1 loads (about 60).
- **settle_ns of 81.5 ns at ff_hot.** The small unit is in strong inversion there and VG0 slows.
  Fix: the master-diode copy uses one unit and the DAC switches are W = 0.42 um (76.4 ns).
- **Start-up of 2.5 us with the half-supply tap.** The 0.5 uA bias OTA slewed the 25 pF of unit
  gates on VBP at 20 mV/us, and the 7 uA kick took 2 us to bring VBP down to the PMOS threshold
  (startup bench at tt: 2.55 us). Fix: a kick of W/L 1/2 and a 2 uA OTA tail with its pair in strong
  inversion; with the pair at L = 4 the loop crossed at 1.07 to 1.30 MHz, so it went to L = 8
  (0.73 to 0.88 MHz). settle_us became 1.34 us at tt.
- **False 9 us settling at ss_cold.** Trapezoidal integration rang on the mirror current whenever
  the time step grew, with 2% excursions at 10 us and 434 us of the 600 us run. Fix: method=gear in
  the startup bench (1.73 us).
- **VTS 5 mV under the tap at ss_cold.** The follower's regular-Vt loads needed 1.24 V of VSG at
  ss_cold, which left the tap-side input device at 0.14 V of VDS. Fix: low-Vt loads of W = 4,
  L = 2, whose VSG sits near VDD/2; VTS minus the tap is +1.0, -1.4 and +3.7 mV at tt, ss_cold and
  ff_hot (operating point).
- **VTS tail of 2 us after enable at ff_hot.** With the follower off, VTS floated up to VDD, the
  hold nodes followed it through the leakage of their open switches (hundreds of nA at ff_hot), and
  after enable they leaked back into VTS for several microseconds (startup bench: 2.11 us). Fix:
  VTS is held at VSS and the follower loads are switched off while EN is low (1.17 us).
- **Hold node 63 mV off at ss_cold.** At -40 C and 1.62 V the W = 4, L = 0.15 sample switch pair
  hardly conducts at 0.81 V. The nfet has 0.81 V of gate drive against a threshold raised by its
  body, and the pfet has 0.81 V against a threshold near 1 V. A hold node that starts 100 mV above
  VTS ends its 60 ns sample phase 62.9 mV away (hold-settling run, three hold loads, ss_cold). The
  threshold driver cannot mend this. Low-Vt switches of W = 4, L = 0.35 end 0.43 mV away in the
  same run; the registers' switches have not been changed yet.
- **DAC DNL of 0.77 LSB under mismatch** (30 samples at tt, binary units of W = 1, L = 8 at about 30
  nA, 3.3% sigma each). Fix: three thermometer MSBs of 16 units and four binary bits, units of
  W = 2.75, L = 10: worst 0.285 LSB in the same 30 samples (`signoff sim signoff/kawtimecal.toml dac
  --corner tt --samples 30`, 2026-12-22).
- **DAC units 30% short of current at the planned W/L.** A W = 1.5, L = 12 unit carried 32 nA where
  the bias's W = 1, L = 8 unit carries 46 nA at the same VBP: the narrow unit sits in another model
  bin and carries more than its W/L says, so the range fell to 0.6 to 1.16 of I1. Fix: W = 2.75,
  L = 10, chosen from a sweep of unit geometries at the tt VBP (44 to 48 nA).
- **Replica settling of 190 to 230 ns after the segmented DAC landed.** A code step moves the cascode
  sources of every mirror output, and their gates kicked VCN by about 2 mV, which recovered through
  the weak VCN diode with a 150 ns tail (0.15 LSB of replica current). Fix: VCN's diode at twice the
  current and a 2.9 pF MIM on VCN: settle_ns 64.6, 44.7 and 77.3 ns at tt, ss_cold and ff_hot.
- **Masters 17% slower than the replica at ss_cold, so no trim comparison counted.** The W = 1 VGN
  hold switch pair barely conducted at mid-rail at 1.62 V and -40 C, so the 80 ns refresh of each
  cycle never brought VGN to the locked code and its injection pumped VGN down. The same switch at
  ff_hot left CKO 1.6 ns off in both directions. Fix: low-Vt pair, W = 2 (subtract at ss_cold: trim
  ended, CKO 190.19 and 9.73 ns; at ff_hot 189.86 and 9.98 ns).
- **The first frame after the trim search off by 1.6 ns** (ripple bench at ff_hot: 191.45 ns in the
  clean reference frame, 189.3 to 189.8 ns after it). The trim's last step lands at the decision
  edge in the first frame's period 1, and the R-2R ladder's nanoampere nodes settle over about a
  microsecond. Fix: frames begin only once the trim has been still for a whole cycle (ripple at
  ff_hot: shift 0.52 ns).
- **Three of 16 samples never began a frame** (subtract at tt, 16 samples): their masters ran more
  than 5% slower than the replica, so no trim comparison fell inside the 420 ns window. The copy of
  the reference current that feeds the masters' diode came through one W = 1, L = 4 unit and a
  W = 4, L = 1 PMOS mirror, about 5% sigma together. Fix: two units on VG0 and a PMOS mirror of
  128 and 256 um2: all 16 samples convert (CKO at 110/100 ns from 9.73 to 10.47 ns).
- **Replica current 0.2 LSB off for 300 ns after a code step** (dac bench: settle_ns 81.3 ns at
  ff_hot, 147.9 ns at ff_hot_lv, 112.4 ns at fs_hv). A code step moved the drains of the DAC units
  and of I1's source one way, IDAC up and the bare dump diode down, and the units that switched
  went from the low dump to IDAC; their gate-drain overlap lifted VBP by 0.05 mV, which the bias
  loop took some 300 ns to remove. Fix: the dump is the reference diode's twin, fed with
  a copy of I1, so it falls as far as IDAC rises and the charges cancel: 56.3 ns at ff_hot and
  67.9 ns at ff_hot_lv, DNL unchanged (doc/attempts/replica_settle.md).
- **Hold error read on the sample switch's edge** (subtract: 0.69 mV at tt, 1.02 mV at ss_cold).
  Every hold is within 0.08 mV of VTS 2 ns before its phase ends; the error appears while the
  switch opens, because PREMN's inverter is one stage faster than PREM's buffer and the NMOS's
  charge lands on the hold alone. The threshold driver cannot mend it. Smaller switches (W = 2) in
  kt_core and kt_replica give 0.26 and 0.56 mV; the change is proposed in
  doc/attempts/hold_error.md, not made.
- **A copied deck disagreed with signoff** (dac at ff_hot_lv: DNL 0.52 against 0.04 LSB, settle_ns
  87.9 against 147.9 ns). signoff runs ngspice with its own start-up file (ngbehavior=hsa). Fix:
  copies of its decks run with SPICE_USERINIT_DIR set to the spice folder of a signoff run.

## Registers and comparators
- **240 um2 input pair with a 4 uA tail.** The pair's gate-charge current moved S and pulled V_H
  down 40 to 75 mV; the trip came 29 ns late and the swing was 1.17 V at tt. Fix: W/L of 120 in weak
  inversion, 120 um2 a device, 8 uA tail.
- **Latching cross-coupled loads (gain ratios 4/3 and 5/4).** Regeneration from a clamped node at
  2 mV/ns took 15 to 30 ns. Fix: cross-coupling short of latching, hysteresis moved to the output stage.
- **T_FS of 443 to 495 ns with a 4 pF MIM.** The pair's gate adds about 0.4 pF. Fix: a 3.58 pF MIM.
- **Hold node 0.95 mV off at ss_cold** with W = 2 sample switches. Fix: W = 4 (0.35 mV).
- **TRO high with the bias off and RST low.** Leakage pulled the output node low. Fix: a weak
  pull-up gated by the tail node S.
- **Masters 15 to 27% above the replica.** Master units (W = 2, L = 8) on the same gate voltage as
  the small units (W = 1, L = 4) carry more current because of narrow-width effects. Fix: VGN comes
  from its own diode of master units in kt_mirror, so masters and replica track (9.44 and 9.49 uA at tt).
- **Comparator delay of 43 to 54 ns with 16 um2 loads.** Two W = 2, L = 8 loads a side, a copy of
  the same size and a 32 um2 PMOS mirror gave the first stage about 0.45 pF against 28 uS (delay 48 ns
  at tt on a 2 mV/ns ramp). Fix: one W = 2, L = 4 load a side at gm/I near 5, copies of half its width,
  a W = 2, L = 4 PMOS mirror and no cross-coupling; 21.6 to 26.2 ns over corners in the core bench.
- **A 32 um2 PMOS mirror in the output stage** put a 30 ns pole on the hold side's path (46 ns at tt,
  no trip in the ss_cold bench window). Fix: W = 2, L = 4 (pole under 8 ns).
- **Master current sigma of 0.37% a register pair** (16 samples at tt, current times capacitance).
  The bottom devices sat at VDS = 0.24 V, at the edge of saturation, so each cascode's threshold
  reached the current. Fix: the VCN diode at L = 8 um (VCN 1.19 to 1.33 V, bottom VDS 0.35 to 0.56 V);
  0.22%.
- **Trim step spread of 0.052 to 0.066% over corners** with short ladder units (W = 0.6, L = 10.8).
  Fix: ladder units at the masters' length (W = 0.96, L = 18): 0.055 to 0.062%.
- **VGN settling of 215 to 374 ns** with a 4.75 uA master diode, Rf of 9.5 k and about 8 pF of master
  and ladder gates. Fix: the master diode carries 9.5 uA and Rf is 1.9 k: 148 ns at tt and 144 ns at
  ff_hot; ss_cold still settles in 352 ns (open).

## Controller
- **The search never tried code 0.** Keeping a bit on 00 and clearing it on 11 only tries codes
  with one more bit set, so when code 0 was the only in-window code, LOCK came with the eighth
  result at 8.11 cycles (ctrl_tb sweep). Fix: when every earlier trial read early, the last trial is
  code 0; the worst lock time became 7.11 cycles. This relies on 1 LSB being under half the window.
- **vlnggen names its library after a .v source**, and with .sv sources it wrote a hidden `.so`.
  Fix: the Makefile renames it to kt_ctrl.so.
- **Yosys read_verilog -sv fails** at the return of the search function. Fix: read_slang.
- **Trim read with a stale order bit.** With ord captured at the edge that closes the masters'
  window, a TROA trip in the last 0.35 ns of the window reached ord only after that edge, and the
  comparison counted with the previous order (ctrl_tb late-trip case: TRIM 48 where 16 is right).
  Fix: TROA and TROB are captured at the closing edge and ord is read at the decision edge 20 ns
  later. ord cannot change in between, because TROA is held in reset until the next READ.
- **Codes and trim frozen in a d_cosim run.** In a short deck with EN and RST_N rising before the
  first CKS edge, CODE and TRIM kept Verilator's initial values, because an asynchronous reset acts
  in Verilator only at an event of the process (the falling edge, or a CKS edge while reset is low).
  Fix: decks hold EN or RST_N low across at least one CKS rising edge, as the whole-macro fixture
  does.
- **Master A never tripped in the bench.** Icarus shared the frame of an automatic task between two
  processes forked from it in the same time step, so both scheduled trips became register B's.
  Fix: one task for each register.
- **The tracking-step check could not pass a step down.** `code - previous_code` mixed an unsigned
  code with an int and wrapped. Fix: the code is cast to int before the subtraction.
- **ngspice crashed with two d_cosim instances in one run** (ngspice 45: a segmentation fault at the
  first time step, after a warning "Duplicate value 1 in cm_irreversible()"), whether the second was
  a Verilator library or Icarus through ivlng. A bench-side input pattern in its own d_cosim was
  planned for the whole-macro decks. Fix: the decks use pulse trains that repeat the cases every
  four frames and an analog frame counter that ends the run, so the controller stays the only
  d_cosim instance.
- **The controller's current left under 10% of the supply row.** The first routed controller
  drew 117.4 uA at tt (`make flow`, power of the routed netlist with its own activity in locked
  frames, 2026-12-23): 54 flip-flops on one clock (112 uW) and a tree of clkbuf_16 cells (82 uW);
  with 125.7 uA of transistors the macro came to 243 uA against 250. Fix: the search, tracking and
  trim registers and the period-24 captures (32 flip-flops) run on two kit clock gates
  (sky130_fd_sc_hd__dlclkp_1) that pass only their decision and capture edges, and the tree is built
  from clkbuf_2 and clkbuf_4 cells; gating alone gave 109.1 uA, since the stock tree grew to
  sixteen clkbuf_16 cells, and both together 69.2 uA.
- **Gated registers kept Verilator's initial values.** With the gates' enables only the decision
  and capture edges, the registers behind them saw no event while reset was low (a two-state
  reset that starts low never falls), so in a Verilator run of the controller alone code, trim and
  the search state started at zero: no search, and code 1 after 3 us where the first trial gives
  96. Fix: the gates also pass every edge while reset is low, as the ungated flops see them;
  tests/ctrl_twostate.sv (Verilator, in make unit) checks the reset values and the first trial.
- **OpenROAD's read_vcd annotated only the ports** (29 of 1410 pins) from a dump of the netlist's
  own nets: it takes a pin's activity from the cell instance's scope. Fix: the activity bench dumps
  two levels, the netlist and its cells' pins.
- **Lock 14 cycles after the release with EN tied high.** The enable synchroniser, the period
  counter and the wait counter are cleared by EN alone, so with EN high from power-up they kept
  their power-up state. The 4-bit wait counter counted while it differed from its end (7), so from
  8 to 15 it counted through 15 and wrapped: a wait of up to 15 cycles. In benches/ctrl_powerup.sv
  (every power-up state, RST_N released 3.5 us after power-up) cycle 0 began up to 7.44 cycles after
  the release and LOCK came up to 14.26 cycles after it, 29 failures on commit da05515. The
  benches had always driven EN low across a CKS edge first, and Verilator starts every flop at 0.
  Fix: the wait counter counts while below its end and the wait is over at or past it, and the
  period counter wraps from any count past 24. A power-up state can then only shorten the wait, and
  the latest lock is 7.10 cycles after the release, at the longest search (commit ae1bbd0).

## Drawn core
- **SA and SB shorted in the first extraction.** The pair wells were painted from the far edge to
  the axis with the sign applied to both ends, so the right well spanned the whole width. Fix: each
  well runs from its own outer edge to 0.7 um short of the axis (1.4 um between the wells).
- **DRC: capm.11, met3.6 and LU.2 on the first drawing.** The VSS rail ran 1.2 um under the
  capacitors against the 1.34 um that a MIM keeps from other met3, the met3 landing pads of the
  top-plate straps were 0.16 um2 against 0.24 um2, and the 18.6 um tall L = 18 units had a tap on
  one side only (the far end of a unit 19 um from it against 15 um). Fix: the capacitors 2 um over
  the rail, 0.5 um pads, a second tap row above the tall units.
- **0.48 to 0.52 ns of A/B skew on the extracted core** (core bench at tt, 2026-12-22; the same
  deck gives 0 ns on the schematic). The track packing put the steering gate rail STB beside
  NBB, the cascode source of register B, for about 75 um (5.4 fF against 2.7 fF on A's side). STB
  rises when READ starts, lifts NBB for about a nanosecond, and register B loses that much of its
  discharge. Pairs whose rails cross the axis (NBA/NBB, NDA/NDB) had taken ordinary packed tracks,
  so each register's neighbours differed. Fix: crossing pairs get tracks of their own nearest the
  row, nested as NDA, NBA, NBB, NDB so that each register sees the mirror image of the other's
  neighbours, and the remaining pairs pack above them; skew 0.033 ns at tt.
- **DRC after the pitch was cut to 0.7 um: met3.3c/3d and m3.3cd.** The 8 um wide met3 straps that
  tied the capacitors' bottom plates to the VSS rail made the rail wide metal, which needs 0.4 um
  to its neighbours against the 0.3 um of the new pitch. Fix: 2 um straps (later replaced by met4
  straps when the capacitors moved over the upper rows).
- **Core area of 0.025 mm2 with the capacitors in a row of their own.** Fix: the upper rows (supply
  pfets and input pairs) are routed on met1 and met2 with met3 spines beside them, and the
  capacitors lie over them; their bottom plates reach the VSS rail of the lower channel on met4.
  0.0194 mm2, skew 0.006 ns at tt and 0.0003 ns at ff_hot (core bench, 2026-12-22).
- **Twelve full-width tracks for the trim code.** Every port had a spine, so each trim line ran
  from its switch to the side of the core. Fix: a port that meets one channel is labelled on its
  rail, and register A's tied-off switch gates land on the VSS or VDD rail they cross. 0.0152 mm2;
  core_skew 0.023, 0.031 and 0.002 ns at tt, ss_cold and ff_hot (`signoff run
  signoff/kt_core.toml`, 2026-12-22, comparators from their schematic).
- **No frame at ff_hot on the extracted core** (`signoff sim signoff/kawtimecal.toml subtract
  --corner ff_hot --samples 0`, 2026-12-22). LOCK rose at 5.27 us with code 44, but the offset trim
  search stopped at code 34 and ARM never rose. Each register capacitor carries 258 fF of extracted
  wiring against the 20 fF estimate that the replica's schematic still carries, so the masters'
  full-scale time runs about 6% beyond the replica's, past the 5% that the masters' window allows,
  and the trim comparisons stop counting. 138 fF of it is Magic's met4-to-met3 coupling under each
  MIM top plate (a lone 39.8 um MIM cell extracts the same 137.6 fF between its plates), although
  capm lies between the two at the top plate's potential. Fix: kt_replica, whose register would be
  drawn as register A is, carries register A's extracted wiring, well and coupling capacitances as
  its estimates (170 fF plate term and straps, 150 fF pair well, the couplings between capacitor,
  hold and pair); frames at ff_hot again: CKO 189.99 and 10.00 ns, trim 32 (`signoff sim
  signoff/kawtimecal.toml subtract --corner ff_hot --samples 0`, 2026-12-23, first drawing).
- **Swing of 0.915 V at ss_cold on the extracted core** (subtract at ss_cold, 2026-12-22; 0.896 V
  on the schematic). The pair's source node SA carries 253 fF after extraction, 150 fF of it the
  pair well to substrate, which the schematic lacks, and the comparator's delay grows (26.4 against
  23.5 ns at tt in the core bench), so the capacitor falls further below V_T before the current is
  steered away. Most of the excess was the hold's coupling to VCA (the next note): with it fixed,
  0.9019 V (subtract at ss_cold, 2026-12-23). The well is not the rest: with row 4's channel taken
  out of the pair's wells (SA 139 fF to VSS against 168) the swing is 0.9021 V, while the same
  netlist with every coupling of the core between two signal nets moved to VSS gives 0.8962 V,
  the schematic's figure (ngspice on that run's deck, 2026-12-23). The last 2 mV lie in what
  couples the pair's nodes, mostly the quarters' own gates to SA (about 15 fF each) and to their
  drains. Not fixed yet.
- **22.2 fF between each register capacitor and its hold node** (`signoff extract
  signoff/kt_core.toml kt_core`, 2026-12-22). The hold is the comparator's threshold: as VCA falls
  by about 0.81 V in a conversion, 22 fF into the 1.15 pF hold pulls it about 15 mV down before the
  trip. The coupling lay in the wiring, not the capacitors (taking the capacitors out changed it by
  0.2 fF): VCA and VHA took adjacent tracks, 0.24 um apart, in the channels of rows 3, 4 and 5 and
  0.3 um apart in row 2's, each VHA gate crossed the VCA rail on its way up, and SA ran beside VCA
  (39.4 fF, 30.2 fF to VHA). PREM likewise ran beside VTS for 80 um (10.7 fF) and VHA beside the
  ladder line la0 (3.8 fF). Fix: the analog rails take a fixed order in each channel with VSS or
  VDD rails between them (in row 2 VTS, PREM, VCA and VHA, shielded from each other and from the
  ladder lines above; in the pair rows SA, VHA and VCA), row 4's VCA quarters and row 5's VHA
  quarters reach a rail at the top of the channel below, so that no gate crosses the other node's
  rail, and the spines run SA, VSS, VHA, VDD, VCA with VTS beyond the ladder lines. VCA-VHA 1.4 fF,
  VCA-SA 24.8 fF, VHA-SA 23.7 fF, PREM-VTS 1.8 fF, PREM-VCA 0.05 fF (2.8), VHA-la0 0.1 fF; B the
  same. About 15 fF of each SA coupling is the quarters' own gate beside their source strips and
  over their well, and stays. VCA gains 19 fF to VSS (189.4 fF) and the core 0.0156 mm2 (+3%).
  core_skew 0.030, 0.032 and 0.003 ns at tt, ss_cold and ff_hot (`signoff run
  signoff/kt_core.toml -j 1`, 2026-12-23, comparators from their schematic). The whole macro at
  ss_cold on this core runs in 8.0 minutes against 11.6 (subtract, one process each).
- **Swing of 0.915 V at ss_cold on the extracted core, first drawing** (`signoff sim
  signoff/kawtimecal.toml subtract --corner ss_cold --samples 0`, 2026-12-22; 0.896 V on the
  schematic). At the trip, the hold node had sagged 29 mV below VTS (18 mV on the schematic: the
  pair's source moving under its gate, plus 22 fF from the capacitor and 30 fF from the pair's source
  in the drawing), and the capacitor fell a further 73 mV before the current was steered away, with
  the comparator at 26 ns of delay. The comparator's tail at 16 uA (delay 11.5 ns at ss_cold in the
  core bench) gave 0.885 V on the first drawing but a ripple shift of 2.25 ns at ff_hot on the
  second (0.99 ns with 8 uA, 1.90 ns with 12 uA): the faster comparator follows the supply more.
  Fix: the tail at 12 uA; on the second drawing swing 0.886 V at ss_cold (`signoff sim
  signoff/kawtimecal.toml subtract --corner ss_cold` and `ripple --corner ff_hot`, 2026-12-23).
- **Supply ripple into the comparator inputs, second drawing** (ripple bench at ff_hot on the
  extracted core, 2026-12-23: CKO shift 2.3 ns against 0.6 ns on the schematic, at most 2 ns).
  Some of the shields beside the hold and capacitor rails were VDD: a VDD rail between VHA and VCA
  in row 3's channel, one above VHA in row 4's, and the VDD spine between the VHA and VCA spines.
  VHA-VDD 16.8 fF and VCA-VDD 11.6 fF (B the same; 1.8 and 2.4 fF in the first drawing). A and B
  trip about 190 ns apart, at different phases of the ripple, so the charge that VDD couples into
  a 1.15 pF hold or into a capacitor moves the two trips differently. The nested tracks had the
  same fault on a smaller scale: NDB lay beside the VDD rail and NDA beside VSS, so NBB had 13.8 fF
  to VDD (with T5) against NBA's 7.2 fF. Fix: every shield beside a comparator input is a VSS
  rail, the spines run SA, VSS, VHA, VSS, VCA, VSS with VDD beyond, and the nested tracks lie
  between two VSS rails. VHA-VDD 0.75 fF, VCA-VDD 1.45 fF (what is left is mostly the
  threshold-sample and precharge pfets' own drains in the supply well), VCA-VHA 1.34 fF; B the
  same, with T5 taking 0.41 fF of VHB's share as A's tied-off TA5 does on VDD; NBA-VDD 1.6 fF,
  NBB-VDD 1.4 fF with T5 (`signoff extract signoff/kt_core.toml kt_core`, 2026-12-23). The
  coupling moved to VSS: VCA's to the two supplies sum to 205.9 fF against 201.0 fF before, VHA's
  to 108.9 against 108.4 fF; VDD-VSS is 95.6 fF against 82.2. The steering gates (STA, STAN) also take
  a track of their own under the nested ones, so NDA-STAN and NDB-STBN are 0.66 fF each (0.78 and
  1.09 before). Core 0.0163 mm2 (+4%); core_skew 0.0026, 0.0066 and 0.0033 ns at tt, ss_cold and
  ff_hot (`signoff run signoff/kt_core.toml -j 2`, 2026-12-23, comparators from their schematic;
  0.030, 0.032 and 0.003 ns before). The ripple bench was not rerun on this drawing.
- **ff_hot sample 4 of make mismatch-corners: CKO at 110/100 ns 7.63 ns, outside 8 to 12 ns** (the
  run on d6cd080, 2026-12-23, doc/long-runs.md). Not the circuit: the whole-macro benches stepped at
  most 2 ns, and a comparator's last regeneration (OUT from about 1.4 V to its trip) takes 1 to 2 ns
  after some 20 ns of slow approach. A 2 ns step taken just before it let the trip land about 2 ns
  early or late, so the same comparator's delay moved between 19.0 and 22.2 ns from frame to frame
  in that sample (21.9 to 22.1 ns in the nominal run), and the trim search's own comparisons were
  disturbed too (trim 32 against 30). The sample's deck run again by hand with ngspice and signoff's
  start-up file (the run's run.sp and cells.spice, 2026-12-23) gave CKO 190.39, 10.34 and 300.32 ns
  and trim 30 at a 1 ns step; 190.41, 10.33 and 300.34 ns at 0.25 ns with reltol 1e-4; 190.41,
  10.38, 300.37 at 0.5 ns; and 190.40, 10.34, 300.29 at 2 ns with reltol 1e-4. Tying off the
  comparator's weak output pull-up (xe1, on at ff_hot since the pair's source sits 0.8 V under
  VDD there) changed nothing (7.51 ns), so that device is not the cause. Fix: the subtract,
  ripple, enable and sweep benches step at most 1 ns (8% more time points in that sample).
- **LOCK after 8.10 cycles at tt, over the lock row's 8** (nominal tt run of `make mismatch-64`,
  commit 4635ff2, 2026-12-23). The search went 64, 96, 80, 72, 68, 70, 71, and LOCK came from an
  eighth trial at 71. Cause: a kit latch that changed state in one time step, not the circuit
  (design review N1). In cycle 3, at code 72, TROR rose 498.2 ns into the cycle, between the 390 ns
  and 400 ns edges, so the phase code had to read in the window; S390 nevertheless rose 7.3 ns after
  its clock's rising edge, with that clock still high: inside the falling-edge flop the master node
  fell from 1.80 to 0.21 V in one 0.81 ns step (maximum step 1 ns) while its input inverter and both
  transmission gates were unchanged. The search read 72 as early and went on to 68, 70 and 71, all
  late. The cause first written here (one LSB of 5.6 ns, a window holding fewer than two codes) was
  wrong: the tt waveform gives 396.0, 377.9, 361.2 and 333.0 ns of replica discharge at codes 64,
  72, 80 and 96, about 2.2 ns of T_FS an LSB, four codes in the 10 ns window. The same jump met
  again with the benches' check in place: the order flop at ff_hot at 1 ns and at 0.7 ns, and S390
  in the sweep at tt under the damped trapezoidal rule (xmu 0.4), each while a slow comparator
  output crossed about 0.3 V at the flop (doc/long-runs.md). Fix: the whole-macro decks integrate
  with gear at the 1 ns step, and every whole-macro post script fails when S390, S400 or ORD changes
  more than 3 ns after its clock's rising edge, or a comparator output changes more than once
  between two edges of its reset (frames::check_logic, with tests). The deck is kept as
  tests/cases/subtract_4635ff2.sp: as it stood it fails the check (S390 7.33 ns after its edge) and
  locks in 8.10 cycles; with gear it reads 72 in the window and locks in 4.10 cycles
  (`make kept-case`, doc/long-runs.md).
- **Enable wait with 6% margin over the bias start-up** (design review N2). The controller waited 5
  cycles (2.5 us) after EN against a start-up of 2.34 us at sf and 1.62 V, and up to 2.44 us in
  fixed-seed samples there; a trial read while the current still moves can cost the lock row. In the
  start-up bench at sf_lv the kick pulls VBP 30 mV past its final value, the current overshoots to
  twice its final value 1.25 us after EN, and the last 2% takes another 1.1 us through the bias loop
  and the mirror's Rf-Cf. A faster bias loop was tried by hand on that bench (the OTA tail doubled:
  2.28 us; the pair at W/L 2/4: 2.00 us, at 4/2: 2.10 us, at 8/1: 3.16 us; the tail at 4 uA with the
  pair at 4/2 settled at a wrong operating point) and not taken: the loop was slowed to L = 8 on
  purpose (Start-up of 2.5 us, above), and none reached the 1.92 us that 2.5 us over 1.3 allows.
  Fix: a wait of 7 cycles (3.5 us), set once in rtl/kt_ctrl.sv; the controller bench and the decks
  take it from there through make, and the fixture's reset release follows it.
- **Swing of 0.886 V at ss_cold, 14 mV under its limit** (design review N3 and S2; subtract at
  ss_cold on the second drawing, 2026-12-23). Read on that run's waveform, every register's hold
  fell 16 mV from its sampled value to the instant its capacitor crossed it (1.7 to 4.3 mV of it
  the sample switches' turn-off), and the comparator tripped 22 to 23 ns after the crossing, so
  each capacitor ended 72 to 74 mV below its sampled threshold (A 0.8853, B 0.8854, replica
  0.8857 V of swing). The 1 pF hold floats on the input pair's gate, and the gate's charge to the
  pair's source (about 0.6 pF: in a core-bench sweep of the hold the fall times the hold stayed
  at 16 fC) follows the source down as the current moves to the capacitor side. In the core bench
  at ss_cold a larger hold took the fall from 16.2 to 5.7 mV at 3.2 pF and the swing from 0.872 to
  0.862 V, and the comparator's delay after the crossing stayed at 18.6 to 18.9 ns, so the hold
  alone would leave the macro near 0.876 V (an estimate, not run). Fix, in all three registers: a 3.2 pF hold (the register
  capacitor's size), sample switches of W = 8 in two fingers so the hold still settles within its
  phase, and the comparator's tail at 14 uA. The drawing keeps the hold outside the register
  capacitor and moves the spines out past it: 199.0 by 96.8 um (19,292 um2 against 16,250). The
  hold now falls 6.5 mV before the crossing and the comparator trips 20 to 21 ns after it; swing
  0.8684 V (A 0.8668, B 0.8665, replica 0.8678 V), hold_settle_mv 0.027, CKO 189.99 and 9.87 ns
  (`signoff sim signoff/kawtimecal.toml subtract --corner ss_cold --samples 0`, commit 1d4bd07's
  design, 2026-12-23). A 16 uA tail gave 0.861 V but a ripple shift of 1.81 ns at ss_cold (1.01 ns
  at 14 uA, 1.14 ns at 12 uA, 1.35 ns in CI at af5e0e2). At -40 C and 1.62 V the tail has about
  0.12 V across it (core bench: the pair's source at 1.50 V) and works in triode, which is the
  likely reason that the faster comparator follows the supply more; no run isolated it.
  With the output buffer of the next entry (edca974): swing 0.8668 V at ss_cold, ripple shift
  0.32, 0.91 and 0.89 ns at tt, ss_cold and ff_hot, comparator delay 19.4, 16.3 and 21.9 ns at tt, ss_cold
  and ff_hot in the core bench, core_skew at most 0.0061 ns (`signoff run signoff/kt_core.toml`).
- **The order flop changed state with its clock low at ff_hot** (subtract at ff_hot on the 3.2 pF
  holds with the comparators' tail at 14 uA, commit 1d4bd07, 2026-12-23: the post script stopped
  with ORD changing 522.8 ns after TROA's rising edge). At 5216.5 ns ORD fell from 1.98 to 0.03 V
  while TROA was at 0.07 V and TROB, its input, crept from 0.07 to 0.41 V over 0.7 ns before its
  comparator's output gate switched; the same run with the tail at 16 uA had passed the check.
  The comparator's NOR drove the flop and the steering gates directly, and its slow start left
  the flop's input near 0.2 V for about a nanosecond. Fix: an inverter pair behind the NOR in
  kt_cmp. The same run then passes the check (worst flop delay 0.17 ns; CKO 189.97 and 10.00 ns),
  and at ss_cold the worst flop delay falls from 0.73 to 0.42 ns with the swing at 0.8668 V
  (`signoff sim signoff/kawtimecal.toml subtract --corner ff_hot` and `--corner ss_cold`,
  2026-12-23, the buffer applied to commit 1d4bd07 as in edca974).

## Run cost
- **Kit latches flipped with a raised charge floor** (subtract with the two-cycle wait, 2026-12-23).
  chgtol sets the steps on the kit cells' nodes of a few femtocoulombs. At 1e-13 C, ten times the
  default, S390 changed 7.85 ns after the rising edge of ckn at tt. At 2e-14 every corner, ff_hot
  sample 4 and the kept case were clean, but at ff_hot with CKS at 60% duty ORD fell in one step
  while TROA rose slowly through 0.27 V, 1.6 us after TROA's last edge; the default holds there.
  The check gave no figure in either failing run. Fix: the default chgtol (doc/long-runs.md).
- **Kit latches flipped at the default charge floor** (CI at 29cb6ea, 2026-12-24: ripple at ff_hot
  and subtract at tt sample 16 gave no figure; both runs repeated here with the same result). In
  the ripple run TROB rose from 0 to 1.25 V in one 0.118 ns step, an eighth of the 1 ns step
  before it, and in the same step ORD fell from 1.98 to 0.22 V with TROA, its clock, low: the
  flop's slave landed in its other state, opposite to its input, and the next TROA edge set it
  back. In the sample S390 rose 7.98 ns after its clock's edge, 0.8 ns before TROR moved, again
  in the step of an eighth after a 1 ns step. The truncation test weighs each device's charge
  error against the larger of its charge and chgtol (1e-14 C), and the kit cells' nodes hold a
  few femtocoulombs, so their steps follow the floor. Fix: chgtol at 3e-15 in the whole-macro
  decks. Both runs are then clean (ripple shift 0.63 ns at ff_hot; sample 16 lock 4.10 cycles,
  CKO 189.99 and 9.96 ns) for 16 to 17% more iterations. Tried on the same two runs: chgtol at
  1e-15, clean at 39 to 42% more; Newton's limit itl4 at 100, sample 16 clean at 5% fewer
  iterations but the ripple run failed the check elsewhere, with ORD and TROA switching in one
  0.118 ns step (doc/long-runs.md).
- **Ripple at ss_cold past its time-out** (`.ci/run` on a clean clone of ea3aa71 on eight cores,
  eight runs at once, 2026-12-24: "ngspice had not finished after 20 minutes"; every other row
  met). With chgtol 3e-15 the ss_cold ripple run took 17.3 minutes of ngspice with six runs at
  once (02fcb0a), and at eight it passed the 20 minutes that signoff/kawtimecal.toml gave the
  whole-macro benches. Fix: 40 minutes for subtract, ripple and the model bench, a guard against a
  hung run and not a figure; not rerun through the whole CI in the session that made it.
- **CKO 0.07 ns off with no enable wait** (subtract with WAIT_CYCLES 0 and the holds started at
  VDD/2 by .ic, tt and ff_hot, 2026-12-23): CKO at 240/50 ns 190.04 and 190.08 ns against 189.97
  and 190.02, though the holds met the first trial within 0.6 mV of the tap. Something other than
  the holds settles in the first microsecond from the operating point; it was not traced. Fix: the
  decks that start from the operating point wait two cycles (within 0.04 ns of the full wait).

## Real-number model
- **Threshold 0.3 V low in the model's core deck at ff_hot.** From the operating point the hold
  nodes sat at 0 V behind their open switches; the first sample phase shared the three holds with
  the 10 pF reservoir and VTS fell to 0.70 V, so the registers crossed at 0.48 V and B's trip at
  trim 0 fell outside the 760 ns run (model bench, ff_hot, 2026-12-23). In the macro the enable
  wait's sample phases charge the holds first. Fix: the deck starts the hold nodes at half the
  supply with `.ic`; the fall before the trip came back to the tt deck's 30 mV.
- **Order flop reading a tie.** At picosecond precision the nominal A and B (g_B = 1 - 2e-6) tripped
  in the same time step at ss_cold, the order flop read "B first", and the trim search went to 16
  and back up to 31 before frames could begin. Fix: the model files use `timescale 1ns / 1fs`, where
  the two trips are 1 ps apart and the search keeps 32 as the transistors do.
- **CKO pulse of no width.** With both trips in one time step, CKO = READ CKOE (TROA xor TROB) rose
  and fell at the same instant in a 0/0 frame, and the frame measurement stopped on a pulse that
  never ends. Fix: 1 fs of inertial delay on CKO drops such pulses.
- **No locked 240/50 frame at ss_cold.** The first cut of the model's fixture ended at tf0 + 9 us,
  before the first 240/50 frame after the trim search, which ends later at ss_cold. Fix: the
  model's fixture and its transistor deck end by tf0 + 16 us at the latest, as subtract does.
- **Replica 0.93 ns fast in the model, open loop.** At the same code (72, tt) the model's replica
  discharged in 396.06 ns against the transistors' 396.99 ns, and master A's READ to TROA was
  0.72 ns short (model bench at af5e0e2). The core deck took each threshold from the first sample
  after `.ic`, with the holds at VTS and VTS at its operating point. In the macro every sample
  starts from a hold that fell about 47 mV during its discharge, the three holds take charge from
  the reservoir, and VTS is still about 1.5 mV low at the sample's end, so the held threshold was
  1.9 mV lower than the model's and the discharge 0.9 ns longer. The same core deck run for three
  cycles of the macro's phases read 396.05, 396.78 and 396.90 ns. Fix: the core deck runs the
  macro's phases (a search cycle, then a frame) and the pedestal is the hold's level there against
  VTS's operating point; the model's replica now reads 396.92 ns against 396.99 ns.
- **The model read the supply step half as early as the transistors.** Through VDD from 1.8 to
  1.62 V in 1 us the transistors' replica read 14 ns early at the ramp's end and the model's 6 ns
  (make model-step, 7c6e3b6). Driving every pin from the stepped supply changed the transistors'
  figures by less than 0.1 ns; the saved threshold showed the cause. VTS lags VDD/2 by 13 mV at the
  ramp's end behind the threshold driver and its 10 pF reservoir, and the model's VTS followed VDD at
  once, so its swing was 14 mV too large. Fix: VTS behind a first-order lag in kt_bias_m, tau_VTS
  fitted on the replica's held threshold in the core deck while VDD falls (129 ns at tt); the blocks
  deck's VTS, loaded by three MIM capacitors in place of the holds, gave 114 ns.
- **Icarus forks.** In Icarus Verilog 13 a `fork ... join_none` inside an automatic task whose
  body used the task's own arguments never drove its pins, and an automatic variable declared in a
  fork read its value from a later call. Fix: forks only call a task with its arguments
  (kt_reg_m), and the bench's input pulses are plain timed loops.
- **The model's locked code 4 LSB under the transistors' on the redrawn registers.** With the 3.2 pF
  holds (commit 29cb6ea, model bench at tt) the transistors locked at code 72 and the model at 68,
  and the replica's open-loop discharge read 2.10 ns short. Two causes. The bench read the frame's
  code at its start, but a tracking step at period 1 had moved the code to 71 before the frame's
  first CKI, so the transistors' replica at code 71 (391.37 ns) was compared with the model held at
  72 (389.27 ns); a single forced code also could not give the masters' gate the mixture of 72 and
  71 that it held. Fix: every discharge is read at the code it ran at, and the open-loop model
  follows the transistors' code word from the start (replica 0.05 ns apart at code 71). The search
  then differs at code 72, where the transistors' replica trips 389.55 ns after CKI, 40 ps after
  S390's sampling instant (389.51 ns, the CKS fall plus 0.17 ns less CKI's 0.66 ns behind the CKS
  rise), and the model's trips 389.27 ns after CKI against an ideal 390 ns. The model lacked the
  logic path's offsets, now taken from benches/model_logic.sp, and lacked the replica threshold's
  0.6 mV drop in search cycles, which with the offsets alone left code 72 early by 0.24 ns; the
  two omissions had cancelled on the earlier registers. The drop: a master that trips leaves its
  hold about 17 mV low, and at its next PRE the hold takes that charge back from VTS's reservoir,
  which the driver has not restored by the samples' ends. Fix: a core deck in the macro's
  25-period cycles (benches/model_cycles.sp) gives the threshold's droop after the masters' trips
  (kt_bias_m), and its pedestals where no trip precedes; with it alone the model still read 72
  early, by 0.27 ns, because the deck's bare kit cells started the discharge 0.13 ns sooner after
  CKI than kt_gate does. The deck now drives the registers through kt_gate with kt_pd on the trips
  and each t_d holds the steering delay. The masters' gate line then showed a third error: 60 ns
  after a step it has moved 13% and the model's first-order lag 33%, which put READ to TROA 0.39 ns
  long; VGN now has a dead time before its lag (kt_mirror_m). doc/attempts/model_code.md.
- **The controller bench in the model failed 83 checks once the model carried the logic path's
  offsets.** benches/ctrl_bench_model.sv judged each locked code against a window of 390 to 400 ns
  after CKI, while the model's flops now read TROR 389.51 to 399.51 ns after CKI at tt (their
  sampling instants less the phase delay), so codes whose trips lay within 0.5 ns of the edges were
  expected on the wrong side. Fix: the bench takes the window's edges from the model's own
  sampling instants and phase delay (0 failures, ctrl_bench at tt, commit ad25712).
- **The model at code 68 in the step deck, against the transistors' 71** (`make model-step`, design
  of 02fcb0a, 2026-12-24). The model bench, with the short wait, locks both views at 72; the step
  deck keeps the product's 7-cycle wait, and there the model's code-72 trial read early and its
  search went on to 68, while the transistors kept 72 and tracked to 71. Cause: the code-72 trial
  trips about 20 ps inside S390's instant in both views (doc/attempts/model_code.md), under the
  model's accuracy, so a different start moves the model's decision. Not fixed: the model_code row
  holds at the bench's condition, and the step deck's comparison runs 3 to 4 LSB apart until both
  settle at 68 after the step (relock 5.54 cycles in the model, 4.54 in the transistors).
