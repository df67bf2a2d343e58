* kt_dac: 7-bit current-steering dac on VBP, 3 thermometer msbs and 4 binary lsbs

.subckt kt_dac VDD VSS VBP K0 K1 K2 K3 K4 K5 K6 IDAC
* supply: VDD VSS
* bias in: VBP
* code in: K0..K6 (K0 lsb), full swing
* out: IDAC (k units of about 30 nA at tt, into the reference diode)
* 6.7 uA at tt at any code: 127 units and the dump's copy of I1

* unit: W/L = 2.75/10, 27.5 um2 so its current sigma is under 2%, and as much current as the
* bias's W = 1 L = 8 unit (narrow devices carry more than their W/L says)

* thermometer decode of K6 K5 K4: line n is high while the msbs exceed n
xt0 K4 K5 K6 VSS VSS VDD VDD T0 sky130_fd_sc_hd__or3_1
xt1 K5 K6 VSS VSS VDD VDD T1 sky130_fd_sc_hd__or2_1
xt2 K5 K4 K6 VSS VSS VDD VDD T2 sky130_fd_sc_hd__a21o_1
xt3 K6 VSS VSS VDD VDD T3 sky130_fd_sc_hd__buf_1
xt4 K5 K4 K6 VSS VSS VDD VDD T4 sky130_fd_sc_hd__o21a_1
xt5 K6 K5 VSS VSS VDD VDD T5 sky130_fd_sc_hd__and2_1
xt6 K6 K5 K4 VSS VSS VDD VDD T6 sky130_fd_sc_hd__and3_1

* binary bits
xk0_a K0 VSS VSS VDD VDD K0B sky130_fd_sc_hd__inv_1 $ local driver
xk0_b K0B VSS VSS VDD VDD K0D sky130_fd_sc_hd__inv_1 $ complement for the dump side
xu0 U0 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2.75 l=10 nf=1 ad=0.7975 as=0.7975 pd=6.08 ps=6.08 $ one unit
xso0 IDAC K0B U0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ to IDAC, on with K0 high
xsd0 DUMP K0D U0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ to the dump

xk1_a K1 VSS VSS VDD VDD K1B sky130_fd_sc_hd__inv_1
xk1_b K1B VSS VSS VDD VDD K1D sky130_fd_sc_hd__inv_1
xu1 U1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=5.5 l=10 nf=2 ad=0.7975 as=1.595 pd=6.08 ps=12.16 $ 2 units
xso1 IDAC K1B U1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsd1 DUMP K1D U1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

xk2_a K2 VSS VSS VDD VDD K2B sky130_fd_sc_hd__inv_1
xk2_b K2B VSS VSS VDD VDD K2D sky130_fd_sc_hd__inv_1
xu2 U2 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=11 l=10 nf=4 ad=1.595 as=2.3925 pd=12.16 ps=18.24 $ 4 units
xso2 IDAC K2B U2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsd2 DUMP K2D U2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

xk3_a K3 VSS VSS VDD VDD K3B sky130_fd_sc_hd__inv_1
xk3_b K3B VSS VSS VDD VDD K3D sky130_fd_sc_hd__inv_1
xu3 U3 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=22 l=10 nf=8 ad=3.19 as=3.9875 pd=24.32 ps=30.4 $ 8 units
xso3 IDAC K3B U3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsd3 DUMP K3D U3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* thermometer segments, 16 units each
* one device a segment draws one mismatch for its 16 units, as 16 separate units would in sum
xs0_a T0 VSS VSS VDD VDD T0B sky130_fd_sc_hd__inv_1
xs0_b T0B VSS VSS VDD VDD T0D sky130_fd_sc_hd__inv_1
xv0 V0 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=44 l=10 nf=16 ad=6.38 as=7.1775 pd=48.64 ps=54.72 $ 16 units
xsov0 IDAC T0B V0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 0.5 uA: minimum switch
xsdv0 DUMP T0D V0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

xs1_a T1 VSS VSS VDD VDD T1B sky130_fd_sc_hd__inv_1
xs1_b T1B VSS VSS VDD VDD T1D sky130_fd_sc_hd__inv_1
xv1 V1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=44 l=10 nf=16 ad=6.38 as=7.1775 pd=48.64 ps=54.72
xsov1 IDAC T1B V1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsdv1 DUMP T1D V1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

xs2_a T2 VSS VSS VDD VDD T2B sky130_fd_sc_hd__inv_1
xs2_b T2B VSS VSS VDD VDD T2D sky130_fd_sc_hd__inv_1
xv2 V2 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=44 l=10 nf=16 ad=6.38 as=7.1775 pd=48.64 ps=54.72
xsov2 IDAC T2B V2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsdv2 DUMP T2D V2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

xs3_a T3 VSS VSS VDD VDD T3B sky130_fd_sc_hd__inv_1
xs3_b T3B VSS VSS VDD VDD T3D sky130_fd_sc_hd__inv_1
xv3 V3 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=44 l=10 nf=16 ad=6.38 as=7.1775 pd=48.64 ps=54.72
xsov3 IDAC T3B V3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsdv3 DUMP T3D V3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

xs4_a T4 VSS VSS VDD VDD T4B sky130_fd_sc_hd__inv_1
xs4_b T4B VSS VSS VDD VDD T4D sky130_fd_sc_hd__inv_1
xv4 V4 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=44 l=10 nf=16 ad=6.38 as=7.1775 pd=48.64 ps=54.72
xsov4 IDAC T4B V4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsdv4 DUMP T4D V4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

xs5_a T5 VSS VSS VDD VDD T5B sky130_fd_sc_hd__inv_1
xs5_b T5B VSS VSS VDD VDD T5D sky130_fd_sc_hd__inv_1
xv5 V5 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=44 l=10 nf=16 ad=6.38 as=7.1775 pd=48.64 ps=54.72
xsov5 IDAC T5B V5 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsdv5 DUMP T5D V5 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

xs6_a T6 VSS VSS VDD VDD T6B sky130_fd_sc_hd__inv_1
xs6_b T6B VSS VSS VDD VDD T6D sky130_fd_sc_hd__inv_1
xv6 V6 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=44 l=10 nf=16 ad=6.38 as=7.1775 pd=48.64 ps=54.72
xsov6 IDAC T6B V6 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsdv6 DUMP T6D V6 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* dump: the reference diode's twin, fed with a copy of I1 as well
* the dump then falls as far as IDAC rises, so the charge that a code step puts on VBP through the
* unit drains' overlap cancels; a bare diode let it hold the replica current 0.2 lsb off for 300 ns
xib DUMP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=96 l=8 nf=96 ad=13.92 as=14.21 pd=123.84 ps=126.42 $ same as xi1 in kt_bias: equal overlap on both sides
xdump1 DUMP DUMP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reference bottom unit
xdump2 DUMP DUMP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw_idac IDAC VSS 15f $ 150 um to the mirror at 0.1 ff/um
cw_vbp VBP VSS 20f $ 200 um of gate line over the unit array

.ends kt_dac
