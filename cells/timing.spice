* timing: phases, replica strobe line and done from the sampling clock

* gates, minimum devices with the pfet doubled (gmid_pfet_01v8_tt.csv L=0.15 vgs=1.200)
.subckt timing_inv A Y VDD VSS
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends timing_inv

.subckt timing_nand2 A B Y VDD VSS
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNA Y A m VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNB m B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends timing_nand2

.subckt timing_nor2 A B Y VDD VSS
XPA m A VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XPB Y B m VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends timing_nor2

* line driver, six slices plus wire: 0.2 to 0.7 pF in about 2 ns
.subckt timing_drv A Y VDD VSS
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends timing_drv

* complementary pair: X follows A, XB its inverse, one small inverter of skew
.subckt timing_pair A X XB VDD VSS
XI A ab VDD VSS timing_inv
XD ab X VDD VSS timing_drv
XDB A XB VDD VSS timing_drv
.ends timing_pair

* receiver for slow ramps, long channel limits the crossing current
.subckt timing_invl A Y VDD VSS
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends timing_invl

* fall delay: OUT follows IN, falling edge late by about 0.7 RC. 72 um of 0.35 um res_high_po is
* near 67 kOhm (res_high_po_tt.csv, 0.47 kOhm/um at w=0.69), 16 um2 of lvt gate near 0.13 pF: 7 ns
.subckt timing_fdly IN OUT VDD VSS
XP a IN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR a x VSS sky130_fd_pr__res_high_po w=0.35 l=72
XN x IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC VDD x VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XO x OUT VDD VSS timing_invl
.ends timing_fdly

* short fall delay, 20 um: about 2 ns
.subckt timing_fdlys IN OUT VDD VSS
XP a IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XR a x VSS sky130_fd_pr__res_high_po w=0.35 l=20
XN x IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC VDD x VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XO x OUT VDD VSS timing_invl
.ends timing_fdlys

* gap delay for break before make, 10 um: about 1 ns
.subckt timing_fdlyg IN OUT VDD VSS
XP a IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XR a x VSS sky130_fd_pr__res_high_po w=0.35 l=10
XN x IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC VDD x VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XO x OUT VDD VSS timing_invl
.ends timing_fdlyg

* rise delay: OUT follows IN, rising edge late by about 0.7 RC, 30 um: about 3 ns
.subckt timing_rdly IN OUT VDD VSS
XP x IN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN a IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR x a VSS sky130_fd_pr__res_high_po w=0.35 l=30
XC VSS x VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XO x OUT VDD VSS timing_invl
.ends timing_rdly

* replica comparator stage: the comparator stage's devices (comparator.spice) at half its current;
* two of them a tap must outlast a slice turning its decision after a higher bit changed, the
* margin that strobe_margin_ns holds at every corner
.subckt timing_rstage IN OUT VBN VBP VDD VSS
XNE ne VDD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNC nb IN ne VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNS1 OUT VBN nb VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNS2 OUT VBN nb VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPE pe VSS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPC pa IN pe VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPS1 OUT VBP pa VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends timing_rstage

* replica stage load (tap spacing knob)
.subckt timing_rload N VDD VSS
XLN VSS N VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLP VDD N VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends timing_rload

* one tap: two replica stages, reset while CNV is low
.subckt timing_tap IN OUT RST RSTB VBN VBP VDD VSS
XS1 IN m VBN VBP VDD VSS timing_rstage
XL1 m VDD VSS timing_rload
XS2 m OUT VBN VBP VDD VSS timing_rstage
XL2 OUT VDD VSS timing_rload
XRP m RST VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRN OUT RSTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
C1 m VSS 1f
.ends timing_tap

.subckt timing CLK VBN VBP EN ENB AZ1 AZ1B AZ2 AZ2B AZ3 AZ3B SMP SMPB CNV CNVB REL1 STB1 STB2 STB3
+ STB4 STB5 STB6 STB DONE VDD VSS

* clock in
XI1 CLK ckb VDD VSS timing_inv
XI2 ckb c1 VDD VSS timing_inv

* autozero release order
XFD2 c1 c2 VDD VSS timing_fdly
XFD3 c2 c3 VDD VSS timing_fdly
XFD4 c3 c4 VDD VSS timing_fdlys
XPAZ1 c1 AZ1 AZ1B VDD VSS timing_pair
XPAZ2 c2 AZ2 AZ2B VDD VSS timing_pair
XPAZ3 c3 AZ3 AZ3B VDD VSS timing_pair

* SMP and CNV never overlap, each waits for the other pair of lines
XI4 c4 c4b VDD VSS timing_inv
XNS c4b cnvond smpi VDD VSS timing_nor2
XNC c4 smpond cnvi VDD VSS timing_nor2
XGS smpon smpond VDD VSS timing_fdlyg
XGC cnvon cnvond VDD VSS timing_fdlyg
XPSMP smpi SMP SMPB VDD VSS timing_pair
XPCNV cnvi CNV CNVB VDD VSS timing_pair
XFS1 SMP smpl VDD VSS timing_inv
XFS2 smpl SMPB smpon VDD VSS timing_nand2
XFC1 CNV cnvl VDD VSS timing_inv
XFC2 cnvl CNVB cnvon VDD VSS timing_nand2

* local CNV for the line and the gating
XG1 cnvi cgb VDD VSS timing_inv
XG2 cgb cg VDD VSS timing_inv
XG3 cg cgn VDD VSS timing_inv

* replica line: the MSB's release, then one tap a slice
XT0 cg t0 cg cgn VBN VBP VDD VSS timing_tap
XT1 t0 t1 cg cgn VBN VBP VDD VSS timing_tap
XT2 t1 t2 cg cgn VBN VBP VDD VSS timing_tap
XT3 t2 t3 cg cgn VBN VBP VDD VSS timing_tap
XT4 t3 t4 cg cgn VBN VBP VDD VSS timing_tap
XT5 t4 t5 cg cgn VBN VBP VDD VSS timing_tap
XT6 t5 t6 cg cgn VBN VBP VDD VSS timing_tap
* dummy next stage, so the last tap sees the same load
XT7 t6 t7x VBN VBP VDD VSS timing_rstage
XL7 t7x VDD VSS timing_rload

* release and strobes, cleared with CNV
XA0 cg t0 s0n VDD VSS timing_nand2
XB0 s0n REL1 VDD VSS timing_drv
XA1 cg t1 s1n VDD VSS timing_nand2
XA2 cg t2 s2n VDD VSS timing_nand2
XA3 cg t3 s3n VDD VSS timing_nand2
XA4 cg t4 s4n VDD VSS timing_nand2
XA5 cg t5 s5n VDD VSS timing_nand2
XA6 cg t6 s6n VDD VSS timing_nand2
XB1 s1n STB1 VDD VSS timing_drv
XB2 s2n STB2 VDD VSS timing_drv
XB3 s3n STB3 VDD VSS timing_drv
XB4 s4n STB4 VDD VSS timing_drv
XB5 s5n STB5 VDD VSS timing_drv
XB6 s6n STB6 VDD VSS timing_drv

* output strobe after the last tap
XDS t6 t7 VDD VSS timing_rdly
XA7 cg t7 s7n VDD VSS timing_nand2
XB7 s7n STB VDD VSS timing_drv
XI7 s7n stbi VDD VSS timing_inv

* done after the output flip-flops have taken the word
XDD stbi t8 VDD VSS timing_rdly
XA8 cg t8 s8n VDD VSS timing_nand2
XI8 s8n donei VDD VSS timing_inv
XB8 s8n DONE VDD VSS timing_drv

* EN from CLK rising until DONE
XEN ckb donei eni VDD VSS timing_nand2
XPEN eni EN ENB VDD VSS timing_pair

* wire, est.
CW1 c1 VSS 2f
CW2 c2 VSS 2f
CW3 c3 VSS 2f
CW4 c4 VSS 2f
CW5 cg VSS 5f
CW6 cgn VSS 5f
.ends timing
