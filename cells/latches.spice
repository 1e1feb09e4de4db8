* latches: output flip-flops, capture on STB rising

* master-slave flip-flop; the slave on C and CB from the shared clock buffer, the master on CM and
* CMB, whose falling edge comes late (DR-18): as STB falls, each slave has closed 2.0 (ff_hot) to
* 2.9 ns (ss_cold) before its master opens (latch_hold: hold_margin_ns), so DL may clear at any
* time after STB falls. As STB rises, the slaves open first and the masters close a little later,
* while DL has long settled. Minimum devices, pfet doubled where it drives
* (gmid_pfet_01v8_tt.csv L=0.15 vgs=1.200: 45 uA/um against 145 for the nfet)
.subckt latches_dff D C CB CM CMB Q VDD VSS
* master, open while CM is low
XMP m CM D VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN m CMB D VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM1P mb m VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM1N mb m VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* master keeper, on while CM is high
XK1P k1 mb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK2P m CMB k1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK2N m CM k2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK1N k2 mb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* slave, open while C is high
XSP s CB mb VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSN s C mb VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XQP Q s VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XQN Q s VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* slave keeper, on while C is low
XK3P k3 Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK4P s C k3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK4N s CB k4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK3N k4 Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends latches_dff

* fall delay of the masters' clock: OUT follows IN, its falling edge late by about 0.7 RC, as
* timing_fdlys (cells/timing.spice). XN pulls x down at once when IN rises; when IN falls, XP
* charges x through XR. 20 um of 0.35 um res_high_po near 19 kOhm (res_high_po_tt.csv: 0.47
* kOhm/um at w=0.69, about twice that at 0.35; 0.41 at ff_hot, 0.52 at ss_cold) into the 4/4 lvt
* gate of XC near 97 fF (gmid_pfet_01v8_lvt_tt.csv L=4 vgs=1.200: 24.2 fF/um): 0.7 RC near
* 1.3 ns, plus the long receiver and two gates
.subckt latches_fdly IN OUT VDD VSS
* XP only charges x through the 19 kOhm of XR: minimum width, pfet doubled
* (gmid_pfet_01v8_tt.csv L=0.15 vgs=1.200)
XP a IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XR a x VSS sky130_fd_pr__res_high_po w=0.35 l=20
* XN discharges the 97 fF of XC in about 1 ns when IN (C) rises (gmid_nfet_01v8_tt.csv L=0.15
* vgs=1.200: 145 uA/um), so the masters close soon after the slaves open, while DL is long settled
XN x IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC VDD x VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* receiver for the slow ramp: long channels limit the crossing current, as timing_invl
* (gmid_pfet_01v8_tt.csv and gmid_nfet_01v8_tt.csv at L=0.5, pfet doubled)
XOP OUT x VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XON OUT x VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends latches_fdly

.subckt latches DL1 DL2 DL3 DL4 DL5 DL6 STB DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 VDD VSS

* clock buffer, fans out to six slaves and the masters' fall delay
XCBP cb STB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XCBN cb STB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCKP ck cb VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XCKN ck cb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* masters' clock: from the slaves' own C, so that a master opens only after its slave's C has
* fallen, whatever the slew of STB; two gates a master, as the slave's clock has
XMD ck cmd VDD VSS latches_fdly
* each stage fans out to six flip-flops (two gates each) and the next stage: the cb buffer's
* devices (gmid_pfet_01v8_tt.csv L=0.15 vgs=1.200: 45 uA/um against 145 for the nfet)
XCMBP cmb cmd VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XCMBN cmb cmd VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCMP cm cmb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XCMN cm cmb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* MSB first
XF5 DL1 ck cb cm cmb DOUT5 VDD VSS latches_dff
XF4 DL2 ck cb cm cmb DOUT4 VDD VSS latches_dff
XF3 DL3 ck cb cm cmb DOUT3 VDD VSS latches_dff
XF2 DL4 ck cb cm cmb DOUT2 VDD VSS latches_dff
XF1 DL5 ck cb cm cmb DOUT1 VDD VSS latches_dff
XF0 DL6 ck cb cm cmb DOUT0 VDD VSS latches_dff

* wire, est.
CWC ck VSS 5f
CWB cb VSS 5f
CWM cm VSS 5f
CWN cmb VSS 5f
.ends latches
