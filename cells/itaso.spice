* ITASO top: six universal slices, sampler, ladder, timing, output flip-flops and bias
* Typed by hand. Slice k sees the higher bits' DF on G1..G(k-1), its trial bit on Gk tied high and the
* lower groups tied low, so each slice is the same cell with its group inputs tied; its REL is the
* strobe of the slice above, so it resolves against latched higher bits only. The MSB slice is held
* as long, until the line's first tap (REL1), so that its loops settle after its own group switching.

.subckt itaso VIN VREF CLK CAL TAP0 TAP1 TAP2 TAP3 TAP4 TAP5
+ T1_0 T1_1 T1_2 T1_3 T2_0 T2_1 T2_2 T2_3 T3_0 T3_1 T3_2 T3_3
+ T4_0 T4_1 T4_2 T4_3 T5_0 T5_1 T5_2 T5_3 T6_0 T6_1 T6_2 T6_3
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DONE VDD VSS

* bias and timing
xbias VREF VDD VSS VBN VBP bias
xtiming CLK VBN VBP EN ENB AZ1 AZ1B AZ2 AZ2B AZ3 AZ3B SMP SMPB CNV CNVB REL1 STB1 STB2 STB3 STB4 STB5
+ STB6 STB DONE VDD VSS timing

* input and calibration reference
xsampler VIN LTAP BUS SMP CAL VDD VSS sampler
xladder VREF VSS CAL TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 LTAP VDD ladder

* slices, MSB first
xs1 VDD VSS VREF BUS EN ENB AZ1 AZ1B AZ2 AZ2B AZ3 AZ3B SMP SMPB CNV CNVB STB1 REL1 VBN VBP
+ CAL VDD VSS VSS VSS VSS VSS T1_0 T1_1 T1_2 T1_3 DL1 DF1 slice
xs2 VDD VSS VREF BUS EN ENB AZ1 AZ1B AZ2 AZ2B AZ3 AZ3B SMP SMPB CNV CNVB STB2 STB1 VBN VBP
+ CAL DF1 VDD VSS VSS VSS VSS T2_0 T2_1 T2_2 T2_3 DL2 DF2 slice
xs3 VDD VSS VREF BUS EN ENB AZ1 AZ1B AZ2 AZ2B AZ3 AZ3B SMP SMPB CNV CNVB STB3 STB2 VBN VBP
+ CAL DF1 DF2 VDD VSS VSS VSS T3_0 T3_1 T3_2 T3_3 DL3 DF3 slice
xs4 VDD VSS VREF BUS EN ENB AZ1 AZ1B AZ2 AZ2B AZ3 AZ3B SMP SMPB CNV CNVB STB4 STB3 VBN VBP
+ CAL DF1 DF2 DF3 VDD VSS VSS T4_0 T4_1 T4_2 T4_3 DL4 DF4 slice
xs5 VDD VSS VREF BUS EN ENB AZ1 AZ1B AZ2 AZ2B AZ3 AZ3B SMP SMPB CNV CNVB STB5 STB4 VBN VBP
+ CAL DF1 DF2 DF3 DF4 VDD VSS T5_0 T5_1 T5_2 T5_3 DL5 DF5 slice
xs6 VDD VSS VREF BUS EN ENB AZ1 AZ1B AZ2 AZ2B AZ3 AZ3B SMP SMPB CNV CNVB STB6 STB5 VBN VBP
+ CAL DF1 DF2 DF3 DF4 DF5 VDD T6_0 T6_1 T6_2 T6_3 DL6 DF6 slice

* output flip-flops
xlatches DL1 DL2 DL3 DL4 DL5 DL6 STB DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 VDD VSS latches

* wires between blocks, est.
cw_bus BUS VSS 30f
cw_ltap LTAP VSS 10f
cw_df1 DF1 VSS 25f
cw_df2 DF2 VSS 20f
cw_df3 DF3 VSS 15f
cw_df4 DF4 VSS 10f
cw_df5 DF5 VSS 5f
cw_dl1 DL1 VSS 10f
cw_dl2 DL2 VSS 10f
cw_dl3 DL3 VSS 10f
cw_dl4 DL4 VSS 10f
cw_dl5 DL5 VSS 10f
cw_dl6 DL6 VSS 10f
cw_en EN VSS 50f
cw_enb ENB VSS 50f
cw_az1 AZ1 VSS 50f
cw_az1b AZ1B VSS 50f
cw_az2 AZ2 VSS 50f
cw_az2b AZ2B VSS 50f
cw_az3 AZ3 VSS 50f
cw_az3b AZ3B VSS 50f
cw_smp SMP VSS 50f
cw_smpb SMPB VSS 50f
cw_cnv CNV VSS 50f
cw_cnvb CNVB VSS 50f
cw_rel1 REL1 VSS 10f
cw_stb1 STB1 VSS 10f
cw_stb2 STB2 VSS 10f
cw_stb3 STB3 VSS 10f
cw_stb4 STB4 VSS 10f
cw_stb5 STB5 VSS 10f
cw_stb6 STB6 VSS 10f
cw_stb STB VSS 20f
cw_vbn VBN VSS 50f
cw_vbp VBP VSS 50f
cw_cal CAL VSS 40f
.ends itaso
