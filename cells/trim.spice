* ITASO offset trim: 4-bit binary charge on the top plate

* One bit's plate driver: P = XNOR(AZB, T), so the plate steps up when AZ opens if
* T = 1 and down if T = 0, and code 7.5 injects no charge. The step comes with the
* release of the first stage, so it also cancels the offset drift before CNV.
* Polarity: a plate step up raises V_top - V_T = T_k - Vin, so a higher code raises the slice's
* threshold, and the search keeps a bit while D_k = 1 (the tap still above the threshold).
.subckt trim_bit P T AZ AZB VDD VSS
* minimum devices: each drives one to eight 2.65 fF units
XI1 tb T VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI2 tb T VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* m = T ? AZ : AZB
XM1 m T AZ VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM2 m tb AZ VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM3 m tb AZB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM4 m T AZB VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD1 P m VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD2 P m VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends trim_bit

.subckt trim TOP T0 T1 T2 T3 CAL AZ AZB VDD VSS
Xb0 p0 T0 AZ AZB VDD VSS trim_bit
Xb1 p1 T1 AZ AZB VDD VSS trim_bit
Xb2 p2 T2 AZ AZB VDD VSS trim_bit
Xb3 p3 T3 AZ AZB VDD VSS trim_bit

* bit 0, 1 units
XC0_1 x p0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
* bit 1, 2 units
XC1_1 x p1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC1_2 x p1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
* bit 2, 4 units
XC2_1 x p2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC2_2 x p2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC2_3 x p2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC2_4 x p2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
* bit 3, 8 units
XC3_1 x p3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC3_2 x p3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC3_3 x p3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC3_4 x p3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC3_5 x p3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC3_6 x p3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC3_7 x p3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC3_8 x p3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1

* Half step while calibrating: one unit stepping down by VDD when AZ opens takes
* half a code off the threshold, so the successive search, which stops on the last
* code below the input, leaves the threshold within half a step of it once CAL falls.
XH1 hn AZ h1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XH2 h1 CAL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XH3 hn AZ VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XH4 hn CAL VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XH5 ph hn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XH6 ph hn VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCH x ph sky130_fd_pr__cap_mim_m3_1 w=1 l=1

* Attenuation. Node x holds the charge of the trim plates; it is reset to VSS while AZ is high,
* and at code 0 every plate steps down by VDD. Node x must stay within about 0.3 V of VSS there,
* or the reset switch and its junction clamp it and the codes bunch up at the low end: with 23
* units at x it fell to -1.2 V at ff_hot, and one code step near mid-range reached 5.4 mV while
* the low codes gave 0.2 to 0.5 mV (a review run at ff_hot). So x carries about 90 units: the
* trim's 16, three coupling units and about 70 to VSS, and swings at most 1.9 V x 15/89 = 0.32 V.
* One code moves x by 2 x VDD / 89, 40 mV at 1.8 V, and the top plate by about 3/70 of that. With
* four coupling units the offset bench measured even steps of 2.43, 2.56 and 2.26 mV a code at tt,
* ss_cold and ff_hot; three give 1.84, 1.94 and 1.71 mV, within 0.1 mV over codes 0..7, 7..8
* and 8..15 (1.5 to 2.5 mV wanted)
* In the drawn slice x also has about 75 fF of wiring to VSS (its met2 spine between VSS
* shields), so the capacitor to VSS is 8 x 8 um, 134 fF (the kit's cap_mim_m3_1 model, typical:
* 2.0 fF/um2 and 0.19 fF/um), which keeps the extracted node near 90 units: the offset bench on
* the extracted slice gave 1.83 mV a code at tt, against about 1.5 mV estimated with the 9.6 um one
XCA x VSS sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* coupling into the top plate, three units
XCT1 TOP x sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCT2 TOP x sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCT3 TOP x sky130_fd_pr__cap_mim_m3_1 w=1 l=1

* reset while autozeroing
XR x AZ VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends trim
