* kt_dac: 7-bit binary current-steering dac on VBP

.subckt kt_dac VDD VSS VBP K0 K1 K2 K3 K4 K5 K6 IDAC
* supply: VDD VSS
* bias in: VBP
* code in: K0..K6 (K0 lsb), full swing
* out: IDAC (k x 29.7 nA at tt, into the reference diode)
* 3.8 uA at tt, code 127

* bit 0
xk0_a K0 VSS VSS VDD VDD K0B sky130_fd_sc_hd__inv_1 $ local driver
xk0_b K0B VSS VSS VDD VDD K0D sky130_fd_sc_hd__inv_1 $ complement for the dump side
xu0 U0 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit: W/L = 1/8, 29.7 nA at VSG 1.0 V
xso0 IDAC K0B U0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ to IDAC, on with K0 high
xsd0 DUMP K0D U0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ to the dump

* bit 1
xk1_a K1 VSS VSS VDD VDD K1B sky130_fd_sc_hd__inv_1 $ local driver
xk1_b K1B VSS VSS VDD VDD K1D sky130_fd_sc_hd__inv_1 $ complement for the dump side
xu1 U1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ 2 units, one finger each
xso1 IDAC K1B U1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ to IDAC, on with K1 high
xsd1 DUMP K1D U1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ to the dump

* bit 2
xk2_a K2 VSS VSS VDD VDD K2B sky130_fd_sc_hd__inv_1 $ local driver
xk2_b K2B VSS VSS VDD VDD K2D sky130_fd_sc_hd__inv_1 $ complement for the dump side
xu2 U2 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 $ 4 units, one finger each
xso2 IDAC K2B U2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ to IDAC, on with K2 high
xsd2 DUMP K2D U2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ to the dump

* bit 3
xk3_a K3 VSS VSS VDD VDD K3B sky130_fd_sc_hd__inv_1 $ local driver
xk3_b K3B VSS VSS VDD VDD K3D sky130_fd_sc_hd__inv_1 $ complement for the dump side
xu3 U3 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=8 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9 $ 8 units, one finger each
xso3 IDAC K3B U3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ to IDAC, on with K3 high
xsd3 DUMP K3D U3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ to the dump

* bit 4
xk4_a K4 VSS VSS VDD VDD K4B sky130_fd_sc_hd__inv_1 $ local driver
xk4_b K4B VSS VSS VDD VDD K4D sky130_fd_sc_hd__inv_1 $ complement for the dump side
xu4 U4 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=8 nf=16 ad=2.32 as=2.61 pd=20.64 ps=23.22 $ 16 units, one finger each
xso4 IDAC K4B U4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ to IDAC, on with K4 high
xsd4 DUMP K4D U4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ to the dump

* bit 5
xk5_a K5 VSS VSS VDD VDD K5B sky130_fd_sc_hd__inv_1 $ local driver
xk5_b K5B VSS VSS VDD VDD K5D sky130_fd_sc_hd__inv_1 $ complement for the dump side
xu5 U5 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=8 nf=32 ad=4.64 as=4.93 pd=41.28 ps=43.86 $ 32 units, one finger each
xso5 IDAC K5B U5 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ to IDAC, on with K5 high
xsd5 DUMP K5D U5 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ to the dump

* bit 6
xk6_a K6 VSS VSS VDD VDD K6B sky130_fd_sc_hd__inv_1 $ local driver
xk6_b K6B VSS VSS VDD VDD K6D sky130_fd_sc_hd__inv_1 $ complement for the dump side
xu6 U6 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=8 nf=64 ad=9.28 as=9.57 pd=82.56 ps=85.14 $ 64 units, one finger each
xso6 IDAC K6B U6 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ to IDAC, on with K6 high
xsd6 DUMP K6D U6 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ to the dump

* dump held near the IDAC node: same diode as the reference bottom
xdump1 DUMP DUMP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reference bottom unit: the dump stays within 0.2 V of VG0
xdump2 DUMP DUMP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw_idac IDAC VSS 10f $ 100 um to the mirror at 0.1 ff/um

.ends kt_dac
