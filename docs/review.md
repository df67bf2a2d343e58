# Design review

The plan was reviewed before any circuit was drawn, against the specification and the locked
limits. Each finding below was shown with a failing case worked from the plan's own numbers and the
kit's model files, and the plan was changed as the fix column says. No limit was eased. The state
column says whether the test or run named here exists and has been run; "open" means the covering
test is not built yet, and the reason is given.

| finding | failing case | severity | fix | test or run | state | last run |
|---|---|---|---|---|---|---|
| R1 search decides on unsettled currents | 64-LSB trial step at tt, needed code just below 64: VGN tau 90 to 240 ns | serious | reference diode and replica device alone on the fast node VG0, Rf-Cf to VGN for the masters, replica current dumped after its trip | dac bench `settle_ns` at every corner; subtract bench `lock_cycles` at every corner | open: its runs have not completed at every corner | none |
| R2 the two phase bits are never valid together | any cycle: the falling-edge flop samples again at 510 ns | serious | s390 captured at the edge ending period 24, s400 at the edge ending period 0 of the next cycle | benches/ctrl_tb.sv drives all four codes with the real flop timing; subtract bench locks (reads 10) | open: its runs have not completed at every corner | none |
| R3 LOCK rises in the middle of the search | tt, first trial already in the window | serious | a 10 ends the search; LOCK only from a 10 | ctrl_tb with the needed code at 64; subtract `lock_cycles` from the LOCK edge | open: its runs have not completed at every corner | none |
| R4 lock in 8 cycles had no margin | seven trials, a check cycle and the synchroniser: 8.02 to 8.14 cycles | serious | the search stops at its first 10, which comes by the seventh result | ctrl_tb sweeps the needed code over 0 to 127 in quarter-LSB steps and prints the worst lock time; subtract `lock_cycles` as a real number. The model's bench of the same sweep is open: the real-number model is not built yet | open: its runs have not completed at every corner | none |
| R5 the swing had no room for the comparator | ss_cold, f = 4/9: 0.900 V before overshoot | serious | f = 9/19 | subtract `swing_v` at ss_cold | open: its runs have not completed at every corner | none |
| R6 the threshold tap cannot charge the hold capacitors | PRE at ss_cold: gigaohm tap against 1 pF | serious | VTS through a unity-gain follower; equal MIMs across the stack | startup bench over 500 us or more; the bias-and-core run at ss_cold and ff_hot over 10 frames is open: not built yet | open: its runs have not completed at every corner | none |
| R7 s400 sampled on the edge that resets the replica | CKR starting on the edge ending period 24 | serious | CKR in periods 1 to 4 | subtract bench at ff_hot with bridge delays of 0.05 and 1 ns: open, the second bridge-delay run is not built yet | open | none |
| R8 EN and power-up started the search while the bias rose | EN and RST_N rising together | serious | EN low holds the controller in reset; W cycles of wait after EN | ctrl_tb enable-wait checks; `make enable` at ss_cold is open: not built yet | open: its runs have not completed at every corner | none |
| R9 the code could wrap | search result 127 plus one | serious | search stops at its first 10; CODE saturates | ctrl_tb with the needed code below 0 and above 127; the model's bench of the same is open | open: its runs have not completed at every corner | none |
| R10 mismatch at the 10 ns row had no margin | 16 samples at tt: about 30% pass | serious | 4 pF registers, 1600 um2 mirror devices, 250 um2 comparator pairs, offset storage | rows cko_10_mismatch and cko_190_mismatch (16 samples); the 300-sample make target and the 16-sample runs at ss_cold and ff_hot are open: later work | open: its runs have not completed at every corner | none |
| R11 the controller's current was left out of the 250 uA | tt, locked and converting | serious | transistor parts capped at 180 uA; the controller's figure from the flow's power report | subtract `idd_ua` at tt; each block's share and the flow's power figure are open: the flow is not built yet | open: its runs have not completed at every corner | none |
| R12 DAC DNL over 30 samples had too little margin | 30 seeds at tt with 1.5% binary units | serious | units of at most 1.23% (binary) or 2.2% (segmented) | row dac_dnl_mismatch (30 samples); the 300-sample make target is open: later work | open: its runs have not completed at every corner | none |
