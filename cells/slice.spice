* ITASO universal slice: network, trim, comparator, decision gate and bit latch

.include comparator.spice
.include cdac.spice
.include trim.spice

.subckt slice_inv Y A VDD VSS
* minimum devices; the pfet is doubled against 145 and 45 uA/um at full drive
* (gmid_nfet_01v8_tt.csv and gmid_pfet_01v8_tt.csv L=0.15 vgs=1.200)
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends slice_inv

.subckt slice_nand2 Y A B VDD VSS
XN1 Y A m VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN2 m B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP1 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP2 Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends slice_nand2

.subckt slice_nor2 Y A B VDD VSS
XN1 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN2 Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP1 Y A m VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP2 m B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends slice_nor2

* Decision gate: DR = A AND CNV. The CNV device is in series, so the third stage
* idling at its trip point draws no current through it; long devices limit the
* crossing current.
.subckt slice_gate DR A CNV VDD VSS
* 0.2 uA/um at the 0.56 V idle level (gmid_nfet_01v8_tt.csv L=1 vgs=0.575), so under 0.1 uA
* flows only while CNV is high and the third stage is still at its trip point
XD1 nd A dn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD2 dn CNV VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 5.6 uA/um at VSG 1.2 V (gmid_pfet_01v8_tt.csv L=0.5 vgs=1.200), precharges nd while CNV is low
XD3 nd A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD4 nd CNV VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xi DR nd VDD VSS slice_inv
.ends slice_gate

* Hold release: stage 3's hold ends about 2 ns after the first two stages' (a 20 um fall delay
* as the timing block's short one), as AZ3 follows AZ2
.subckt slice_fdly IN OUT VDD VSS
XP a IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XR a x VSS sky130_fd_pr__res_high_po w=0.35 l=20
XN x IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC VDD x VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XO OUT x VDD VSS slice_inv
.ends slice_fdly

* Release after the bit above has switched its group: the hold ends about 6 ns after REL
* (60 um of res_high_po, near 60 kOhm, on 16 um2 of lvt gate, 0.7 RC). The bit above turns its
* group 1.5 to 2.5 ns after its strobe (DF, then the switch drivers' slow edges), and a release
* inside that step moved the LSB slice's toggle point by 2.9 mV at ff_hot (topplate bench).
.subckt slice_fdlyl IN OUT VDD VSS
XP a IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XR a x VSS sky130_fd_pr__res_high_po w=0.35 l=60
XN x IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC VDD x VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XO OUT x VDD VSS slice_inv
.ends slice_fdlyl

* REL is the strobe of the next higher slice (VDD for the MSB slice): the comparator is held
* from CNV until the higher bits are latched (comparator.spice)
.subckt slice VDD VSS VREF BUS EN ENB AZ1 AZ1B AZ2 AZ2B AZ3 AZ3B SMP SMPB CNV CNVB STBK REL VBN VBP
+ CAL G1 G2 G3 G4 G5 G6 T0 T1 T2 T3 DL DF
Xcdac top BUS VREF G1 G2 G3 G4 G5 G6 CNV CNVB VDD VSS cdac
Xtrim top T0 T1 T2 T3 CAL AZ1 AZ1B VDD VSS trim
Xcomp top o1 o2 o3 o1 o2 o3 VBN VBP EN ENB AZ1 AZ1B AZ2 AZ2B AZ3 AZ3B hold holdb hold3 hold3b
+ VDD VSS comparator

* hold = CNV and not REL, its end late
Xhn holdr CNVB REL VDD VSS slice_nor2
Xhl holdr hold VDD VSS slice_fdlyl
Xhi holdb hold VDD VSS slice_inv
Xhd hold hold3 VDD VSS slice_fdly
Xh3 hold3b hold3 VDD VSS slice_inv

* decision gate
Xgate dr o3 CNV VDD VSS slice_gate

* bit latch: follows dr while STBK is low, minimum devices
Xsb stbb STBK VDD VSS slice_inv
XT1 m stbb dr VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT2 m STBK dr VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmb mb m VDD VSS slice_inv
XH1 m STBK h1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XH2 h1 mb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XH3 m stbb h2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XH4 h2 mb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output to the flip-flops, cleared while CNV is low
Xq dlb m CNV VDD VSS slice_nand2
Xdl DL dlb VDD VSS slice_inv

* Group drive to the lower slices: VREF until this bit is latched, then the bit, and VSS
* while calibrating. Parked at VREF, a lower slice's top plate stays between V_T - VREF/64
* and V_T + VREF at any input, where parked at VSS it fell 0.32 V below VSS near full scale
* and leaked through the autozero switch's junction (DR-17).
Xpk dfk m stbb VDD VSS slice_nor2
Xdf DF dfk CAL VDD VSS slice_nor2

.ends slice
