kawtimecal noise: discharge-current and comparator noise of register A at its trip, by .noise

* an estimate: ngspice has no periodic noise analysis, so the register is frozen at its trip
* (capacitor and hold at VTS, current steered to the capacitor) and the time-domain figures
* are worked from the small-signal spectra in the control section

vdd VDD 0 {vdd}

* mirror gate from a kit diode of two master units, as in the core bench
ivgn VDD VGN 4.75u
xgc1 VGN VCN GX 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgc2 VGN VCN GX 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgb1 GX VGN 0 0 sky130_fd_pr__nfet_01v8 w=4.5 l=18 ad=1.305 as=1.305 pd=9.58 ps=9.58
xgb2 GX VGN 0 0 sky130_fd_pr__nfet_01v8 w=4.5 l=18 ad=1.305 as=1.305 pd=9.58 ps=9.58
icn VDD VCN 2.375u
xcn VCN VCN 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
vts VTS 0 {vdd/2}
* VGN is held on Cf through a conversion and is common to A and B: these keep the bench's own
* diode noise out, so the figures are one register's
cvgn VGN 0 1u
cvcn VCN 0 1u
ibc VBC 0 2u
xbc VBC VBC VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* frozen controls: no precharge or sample, A steered to its capacitor, trims at mid-scale
vprem PREM 0 0
vpremn PREMN 0 {vdd}
vsta STA 0 {vdd}
vstan STAN 0 0
vstb STB 0 0
vstbn STBN 0 {vdd}
vlo TL 0 0
vhi TH 0 {vdd}

xcore VDD 0 VGN VCN VTS PREM PREMN STA STAN STB STBN TL TL TL TL TL TH TH TH TH TH TH TL
+ DA1 DA2 SA DB1 DB2 SB kt_core
.include cells/kt_cmp.spice
xcmpa VDD 0 VBC DA1 DA2 SA PREM TROA kt_cmp
xcmpb VDD 0 VBC DB1 DB2 SB PREM TROB kt_cmp

* the capacitor node held at VTS through a sense source; hcur turns its current into volts
* (1 V an ampere), so the first .noise gives the discharge current's noise
vcap xcore.vca CAPH 0
vcaph CAPH 0 {vdd/2} ac 1
hcur ICUR 0 vcap 1
* the hold node tied to VTS by a resistor large enough to add nothing in the band
rhold xcore.vha VTS 1e12

.control
set num_threads=1
op
let idis = -i(vcap) * 1e6
echo "discharge_ua = $&idis"
noise v(ICUR) vcaph dec 20 1k 10g
setplot noise1
let f = frequency
let si = onoise_spectrum * onoise_spectrum
set wr_singlescale
set wr_vecnames
wrdata noise_current.dat si
noise v(DA1, DA2) vcaph dec 20 1k 10g
setplot noise3
let sout = onoise_spectrum * onoise_spectrum
let gain = onoise_spectrum / inoise_spectrum
wrdata noise_comparator.dat sout gain
.endc
.end
