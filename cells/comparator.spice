* ITASO comparator: three autozeroed current-starved inverters

* One stage. The lvt cores sit at the rails and the starving devices next to the
* output, so the starving devices stay saturated and work as cascodes. Four n units
* face two p units: the p units set the current and the n core settles in moderate
* inversion at the autozero point, where it gives the stage its gm. EN opens the
* current path at both rails and leaves the starving gates at their bias.
.subckt comparator_stage IN OUT FB NG PG AZ AZB EN ENB VDD VSS dw=0.42
* n side
* enable switches, 0.8 kOhm um, about 2 mV at 2.5 uA (ron_tt.csv v_sig=0.00)
XNE ne EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* lvt core at 1.25 uA/um: gm/ID 19 (gmid_nfet_01v8_lvt_tt.csv L=0.5 vgs=0.550)
XNC nb IN ne VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* starving units at 0.63 uA/um, vdsat 0.12 V (gmid_nfet_01v8_tt.csv L=2 vgs=0.675): 2.5 uA a stage,
* so that the slowest decision, a stage swinging from one rail through its trip point after a higher
* bit has turned, fits a tap of the replica line (about 5 ns per 10 fF, starve_tt.csv ibias=2)
XNS1 OUT NG nb VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNS2 OUT NG nb VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNS3 OUT NG nb VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNS4 OUT NG nb VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* p side
XPE pe ENB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* lvt core at 1.25 uA/um: gm/ID 11 (gmid_pfet_01v8_lvt_tt.csv L=0.35 vgs=0.350)
XPC pa IN pe VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
* starving units at 0.63 uA/um, vdsat 0.17 V (gmid_pfet_01v8_tt.csv L=2 vgs=1.125); they set the current
XPS1 OUT PG pa VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPS2 OUT PG pa VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* autozero switch, 1.6 kOhm at the 0.56 V trip point (ron_tt.csv v_sig=0.55), half-size dummy
* on the held side
XAZ IN AZ FB VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XAZD IN AZB IN VSS sky130_fd_pr__nfet_01v8 w={dw} l=0.15 ad={0.29*dw} as={0.29*dw} pd={2*dw+0.58} ps={2*dw+0.58}
* output low while off
XK OUT ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends comparator_stage

* The first stage's starving gates are sampled from VBN and VBP while AZ1 is closed
* and held during the conversion, so that kicks on the shared bias lines from other
* stages and slices do not reach the most sensitive stage. Half-size dummies on
* AZ1B take back the sampling switches' charge.
* FB1..FB3 close the autozero loops; the slice ties them to O1..O3.
*
* Hold. A slice below the MSB sees its higher bits only as they resolve; against a wrong
* higher bit its first stage swings to a rail, and turning back from there with the final
* half-LSB overdrive took 131 ns at tt (doc/failures.md). While HOLD is high (CNV on, the
* higher bits not yet latched) O1 is held near mid-rail by a small diode-connected load and
* stages 2 and 3 stay autozeroed, so that at release O1 starts inside its linear range and
* the chain resolves like a fresh decision. HOLD3 falls after HOLD, so that stage 3 takes
* stage 2's release kick as it takes AZ2's.
.subckt comparator TOP O1 O2 O3 FB1 FB2 FB3 VBN VBP EN ENB AZ1 AZ1B AZ2 AZ2B AZ3 AZ3B
+ HOLD HOLDB HOLD3 HOLD3B VDD VSS
XS1 TOP O1 FB1 ng1 pg1 AZ1 AZ1B EN ENB VDD VSS comparator_stage
XSN ng1 AZ1 VBN VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSND ng1 AZ1B ng1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSP pg1 AZ1 VBP VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSPD pg1 AZ1B pg1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* hold caps, 64 um2 of gate each, so 1 fC of kick moves a starving gate by under 2 mV
XHN VSS ng1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XHP VDD pg1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
* coupling caps 4x4 um, 35 fF against about 5 fF of next-stage gate: 0.87 of the swing passes
XCC1 in2 O1 sky130_fd_pr__cap_mim_m3_1 w=4 l=4

XS2 in2 O2 FB2 VBN VBP AZ2 AZ2B EN ENB VDD VSS comparator_stage dw=0.5
XCC2 in3 O2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4

XS3 in3 O3 FB3 VBN VBP AZ3 AZ3B EN ENB VDD VSS comparator_stage dw=0.5

* hold: stage 2 and 3 loops closed beside AZ2 and AZ3, half-size dummies on the held side
XH2 in2 HOLD FB2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XH2D in2 HOLDB in2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XH3 in3 HOLD3 FB3 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XH3D in3 HOLD3B in3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* hold: O1 to the clamp node through a minimum gate pair, about 5 kOhm at 0.65 V
* (ron_tt.csv v_sig=0.65: 2.18 kOhm um for nfet_01v8; the pfet adds little there)
XCN O1 HOLD cm VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCP O1 HOLDB cm VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* clamp load, powered only while HOLD is high: the lvt pair meets near 0.65 V at about 3.4 uA
* (gmid_nfet_01v8_lvt_tt.csv L=1 vgs=0.650: 3.6 uA/um; gmid_pfet_01v8_lvt_tt.csv L=4 vgs=1.150:
* 3.3 uA/um), 45 uS together, so the first stage's 2.5 uA at most moves the node by about 60 mV
XLN cm cm ln VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLNE ln HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLP cm cm lp VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLPE lp HOLDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* inputs low while off
XK2 in2 ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK3 in3 ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends comparator
