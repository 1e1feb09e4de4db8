* ITASO capacitor network: 64 MIM units and their group switches

* Switches of one group's bottom plate BP. The VREF gate is a NAND with slow
* pull-down and the VSS gate a NOR with slow pull-up, so when G changes during
* a conversion the closed switch opens before the other one closes.
.subckt cdac_sw BP BUS VREF G CNV CNVB VDD VSS
* sampling gate, open from CNV rising so that the plates never float
* worst 3.9 kOhm near 0.9 V at ss_cold: 58/2 || 27.2/6 kOhm um (ron_ss_cold.csv v_sig=0.90)
XNB BP CNVB BUS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPB BP CNV BUS VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
* reference gate, passes VREF only: pfet 16.4/6 = 2.7 kOhm at ss_cold (ron_ss_cold.csv v_sig=1.00)
XNR BP refn VREF VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPR BP refp VREF VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
* ground switch, 0.8 kOhm at 0 V (ron_ss_cold.csv v_sig=0.00)
XNG BP gndn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* refp = NAND(CNV, G), slow fall
XA1 refp CNV a1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XA2 a1 G VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XA3 refp CNV VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XA4 refp G VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XA5 refn refp VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XA6 refn refp VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* gndn = NOR(CNVB, G), slow rise
XO1 gndn CNVB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XO2 gndn G VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XO3 gndn CNVB s1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XO4 s1 G VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends cdac_sw

.subckt cdac TOP BUS VREF G1 G2 G3 G4 G5 G6 CNV CNVB VDD VSS
Xsw1 b1 BUS VREF G1 CNV CNVB VDD VSS cdac_sw
Xsw2 b2 BUS VREF G2 CNV CNVB VDD VSS cdac_sw
Xsw3 b3 BUS VREF G3 CNV CNVB VDD VSS cdac_sw
Xsw4 b4 BUS VREF G4 CNV CNVB VDD VSS cdac_sw
Xsw5 b5 BUS VREF G5 CNV CNVB VDD VSS cdac_sw
Xsw6 b6 BUS VREF G6 CNV CNVB VDD VSS cdac_sw
Xswd bd BUS VREF VSS CNV CNVB VDD VSS cdac_sw

* group 1, 32 units
XC1_01 TOP b1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC1_02 TOP b1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC1_03 TOP b1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC1_04 TOP b1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC1_05 TOP b1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC1_06 TOP b1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC1_07 TOP b1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC1_08 TOP b1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC1_09 TOP b1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC1_10 TOP b1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC1_11 TOP b1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC1_12 TOP b1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC1_13 TOP b1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC1_14 TOP b1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC1_15 TOP b1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC1_16 TOP b1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC1_17 TOP b1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC1_18 TOP b1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC1_19 TOP b1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC1_20 TOP b1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC1_21 TOP b1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC1_22 TOP b1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC1_23 TOP b1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC1_24 TOP b1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC1_25 TOP b1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC1_26 TOP b1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC1_27 TOP b1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC1_28 TOP b1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC1_29 TOP b1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC1_30 TOP b1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC1_31 TOP b1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC1_32 TOP b1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1

* group 2, 16 units
XC2_01 TOP b2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC2_02 TOP b2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC2_03 TOP b2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC2_04 TOP b2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC2_05 TOP b2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC2_06 TOP b2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC2_07 TOP b2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC2_08 TOP b2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC2_09 TOP b2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC2_10 TOP b2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC2_11 TOP b2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC2_12 TOP b2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC2_13 TOP b2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC2_14 TOP b2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC2_15 TOP b2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC2_16 TOP b2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1

* group 3, 8 units
XC3_01 TOP b3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC3_02 TOP b3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC3_03 TOP b3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC3_04 TOP b3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC3_05 TOP b3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC3_06 TOP b3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC3_07 TOP b3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC3_08 TOP b3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1

* group 4, 4 units
XC4_01 TOP b4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC4_02 TOP b4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC4_03 TOP b4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC4_04 TOP b4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1

* group 5, 2 units
XC5_01 TOP b5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC5_02 TOP b5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1

* group 6, 1 units
XC6_01 TOP b6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1

* dummy unit
XCD TOP bd sky130_fd_pr__cap_mim_m3_1 w=1 l=1

.ends cdac
