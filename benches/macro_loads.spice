* the macro, its next stages and the bench's frame counter, on the nets vdd en rst_n cks cka ckb;
* included by macro_fixture.spice and by the enable deck, which drives the pins itself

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
