timing_seq: phase sequence, strobe taps, done and power of timing, latches and bias

.param vdd=1.8 vref=1.0
.param tper=5u

* supplies, one a block
VDT vdd_t 0 {vdd}
VDL vdd_l 0 {vdd}
VDB vdd_b 0 {vdd}
VDK vdd_k 0 {vdd}
VR vref_s 0 {vref}
RR vref_s vref 20

* sampling clock through a kit buffer, first rising edge at 1 us
VCK ck_s 0 pulse(0 {vdd} 1u 2n 2n {tper/2-2n} {tper})
XCKB ck_s 0 0 vdd_k vdd_k clk sky130_fd_sc_hd__buf_2

XBIAS vref vdd_b 0 vbn vbp bias
XTIM clk vbn vbp en enb az1 az1b az2 az2b az3 az3b smp smpb cnv cnvb rel1 stb1 stb2 stb3 stb4 stb5 stb6 stb done
+ vdd_t 0 timing
XLAT dl1 dl2 dl3 dl4 dl5 dl6 stb dout0 dout1 dout2 dout3 dout4 dout5 vdd_l 0 latches

* line loads: six slices' gates plus wire
CEN en 0 100f
CENB enb 0 400f
CAZ1 az1 0 100f
CAZ1B az1b 0 100f
CAZ2 az2 0 100f
CAZ2B az2b 0 100f
CAZ3 az3 0 100f
CAZ3B az3b 0 100f
CSMP smp 0 100f
CSMPB smpb 0 100f
CCNV cnv 0 250f
CCNVB cnvb 0 250f
CR1 rel1 0 40f
CS1 stb1 0 40f
CS2 stb2 0 40f
CS3 stb3 0 40f
CS4 stb4 0 40f
CS5 stb5 0 40f
CS6 stb6 0 40f
CSTB stb 0 30f
CDONE done 0 50f

* bias users: 12 stages a line of starving gates, six first-stage hold caps sampled while AZ1 is high
XUN0 0 vbn 0 0 sky130_fd_pr__nfet_01v8 w=48 l=2 ad=13.92 as=13.92 pd=96.58 ps=96.58
XUP0 vdd_k vbp vdd_k vdd_k sky130_fd_pr__pfet_01v8 w=48 l=2 ad=13.92 as=13.92 pd=96.58 ps=96.58
XHN1 vbn az1 hn 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XHN2 0 hn 0 0 sky130_fd_pr__nfet_01v8_lvt w=48 l=8 ad=13.92 as=13.92 pd=96.58 ps=96.58
XHP1 vbp az1 hp 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XHP2 vdd_k hp vdd_k vdd_k sky130_fd_pr__pfet_01v8_lvt w=48 l=8 ad=13.92 as=13.92 pd=96.58 ps=96.58
CWBN vbn 0 50f
CWBP vbp 0 50f

* unit current probes
XPN pn vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
VPN pn 0 {vdd/2}
XPP pp vbp vdd_k vdd_k sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
VPP pp 0 {vdd/2}

* decisions: a changing word, settled before each strobe tap
VD1 dl1 0 pulse(0 {vdd} 3.6u 2n 2n {tper-2n} {2*tper})
VD2 dl2 0 pulse(0 {vdd} 3.6u 2n 2n {2*tper-2n} {4*tper})
VD3 dl3 0 pulse(0 {vdd} 8.6u 2n 2n {tper-2n} {2*tper})
VD4 dl4 0 pulse({vdd} 0 3.6u 2n 2n {tper-2n} {2*tper})
VD5 dl5 0 pulse(0 {vdd} 3.6u 2n 2n {2*tper-2n} {4*tper})
VD6 dl6 0 pulse({vdd} 0 8.6u 2n 2n {tper-2n} {2*tper})

* outputs into kit buffers plus wire
XO0 dout0 0 0 vdd_k vdd_k o0 sky130_fd_sc_hd__buf_2
XO1 dout1 0 0 vdd_k vdd_k o1 sky130_fd_sc_hd__buf_2
XO2 dout2 0 0 vdd_k vdd_k o2 sky130_fd_sc_hd__buf_2
XO3 dout3 0 0 vdd_k vdd_k o3 sky130_fd_sc_hd__buf_2
XO4 dout4 0 0 vdd_k vdd_k o4 sky130_fd_sc_hd__buf_2
XO5 dout5 0 0 vdd_k vdd_k o5 sky130_fd_sc_hd__buf_2
CO0 dout0 0 20f
CO1 dout1 0 20f
CO2 dout2 0 20f
CO3 dout3 0 20f
CO4 dout4 0 20f
CO5 dout5 0 20f

.tran 0.2n 16.2u 0 0.5n

.control
run
meas tran vddv find v(vdd_t) at=1u
meas tran vrefv find v(vref_s) at=1u
let vh = vddv/2
* edges after the sampling edge at 8.5 us, next rising edge at 11 us
meas tran tf when v(clk)=$&vh td=7u fall=1
meas tran tr when v(clk)=$&vh td=10u rise=1
meas tran t_az1 when v(az1)=$&vh td=7u fall=1
meas tran t_az2 when v(az2)=$&vh td=7u fall=1
meas tran t_az3 when v(az3)=$&vh td=7u fall=1
meas tran t_smp when v(smp)=$&vh td=7u fall=1
meas tran t_smpb when v(smpb)=$&vh td=7u rise=1
meas tran t_cnv when v(cnv)=$&vh td=7u rise=1
meas tran t_cnvb when v(cnvb)=$&vh td=7u fall=1
meas tran t_r1 when v(rel1)=$&vh td=7u rise=1
meas tran t_s1 when v(stb1)=$&vh td=7u rise=1
meas tran t_s2 when v(stb2)=$&vh td=7u rise=1
meas tran t_s3 when v(stb3)=$&vh td=7u rise=1
meas tran t_s4 when v(stb4)=$&vh td=7u rise=1
meas tran t_s5 when v(stb5)=$&vh td=7u rise=1
meas tran t_s6 when v(stb6)=$&vh td=7u rise=1
meas tran t_stb when v(stb)=$&vh td=7u rise=1
meas tran t_done when v(done)=$&vh td=7u rise=1
meas tran t_en when v(en)=$&vh td=7u fall=1
meas tran t_enr when v(en)=$&vh td=10u rise=1
meas tran t_cnvr when v(cnv)=$&vh td=10u fall=1
meas tran t_cnvbr when v(cnvb)=$&vh td=10u rise=1
meas tran t_smpr when v(smp)=$&vh td=10u rise=1
meas tran t_smpbr when v(smpb)=$&vh td=10u fall=1
meas tran t_s6r when v(stb6)=$&vh td=10u fall=1
meas tran t_doner when v(done)=$&vh td=10u fall=1
* bias lines: dip after EN rising, drift over the conversion
meas tran vbn_min min v(vbn) from=6u to=7u
meas tran vbn_t0 find v(vbn) at=8.5u
meas tran vbn_t1 find v(vbn) at=8.7u
meas tran vbn_1u find v(vbn) at=7u
meas tran vbp_max max v(vbp) from=6u to=7u
meas tran vbp_t0 find v(vbp) at=8.5u
meas tran vbp_t1 find v(vbp) at=8.7u
meas tran vbp_1u find v(vbp) at=7u
meas tran vbn_end find v(vbn) at=10.9u
meas tran vbp_end find v(vbp) at=10.9u
meas tran i_un find i(vpn) at=8.5u
meas tran i_up find i(vpp) at=8.5u
* power over two whole periods
meas tran i_t avg i(vdt) from=6u to=16u
meas tran i_l avg i(vdl) from=6u to=16u
meas tran i_b avg i(vdb) from=6u to=16u
meas tran i_r avg i(vr) from=6u to=16u
let az1_ns = (t_az1-tf)*1e9
echo "az1_ns = $&az1_ns"
let az2_ns = (t_az2-tf)*1e9
echo "az2_ns = $&az2_ns"
let az3_ns = (t_az3-tf)*1e9
echo "az3_ns = $&az3_ns"
let az12_ns = (t_az2-t_az1)*1e9
echo "az12_ns = $&az12_ns"
let az23_ns = (t_az3-t_az2)*1e9
echo "az23_ns = $&az23_ns"
let smp_off_ns = (t_smp-tf)*1e9
echo "smp_off_ns = $&smp_off_ns"
let cnv_on_ns = (t_cnv-tf)*1e9
echo "cnv_on_ns = $&cnv_on_ns"
let rel1_ns = (t_r1-tf)*1e9
echo "rel1_ns = $&rel1_ns"
let stb1_ns = (t_s1-tf)*1e9
echo "stb1_ns = $&stb1_ns"
let stb2_ns = (t_s2-tf)*1e9
echo "stb2_ns = $&stb2_ns"
let stb3_ns = (t_s3-tf)*1e9
echo "stb3_ns = $&stb3_ns"
let stb4_ns = (t_s4-tf)*1e9
echo "stb4_ns = $&stb4_ns"
let stb5_ns = (t_s5-tf)*1e9
echo "stb5_ns = $&stb5_ns"
let stb6_ns = (t_s6-tf)*1e9
echo "stb6_ns = $&stb6_ns"
let stb_ns = (t_stb-tf)*1e9
echo "stb_ns = $&stb_ns"
let done_ns = (t_done-tf)*1e9
echo "done_ns = $&done_ns"
let en_off_ns = (t_en-tf)*1e9
echo "en_off_ns = $&en_off_ns"
let tap_ns = (t_s6-t_s1)*1e9/5
echo "tap_ns = $&tap_ns"
let tap1_ns = (t_r1-t_cnv)*1e9
echo "tap1_ns = $&tap1_ns"
let gap_f = (t_cnv + t_cnvb - abs(t_cnv - t_cnvb))/2 - (t_smp + t_smpb + abs(t_smp - t_smpb))/2
let gap_r = (t_smpr + t_smpbr - abs(t_smpr - t_smpbr))/2 - (t_cnvr + t_cnvbr + abs(t_cnvr - t_cnvbr))/2
let smp_cnv_gap_fall_ns = gap_f*1e9
echo "smp_cnv_gap_fall_ns = $&smp_cnv_gap_fall_ns"
let smp_cnv_gap_rise_ns = gap_r*1e9
echo "smp_cnv_gap_rise_ns = $&smp_cnv_gap_rise_ns"
let smp_cnv_gap_ns = (gap_f + gap_r - abs(gap_f - gap_r))*0.5e9
echo "smp_cnv_gap_ns = $&smp_cnv_gap_ns"
let en_on_ns = (t_enr-tr)*1e9
echo "en_on_ns = $&en_on_ns"
let cnv_off_ns = (t_cnvr-tr)*1e9
echo "cnv_off_ns = $&cnv_off_ns"
let stb_clear_ns = (t_s6r-t_cnvr)*1e9
echo "stb_clear_ns = $&stb_clear_ns"
let done_clear_ns = (t_doner-t_cnvr)*1e9
echo "done_clear_ns = $&done_clear_ns"
let timing_uw = -i_t*vddv*1e6
echo "timing_uw = $&timing_uw"
let latches_uw = -i_l*vddv*1e6
echo "latches_uw = $&latches_uw"
let bias_uw = -i_b*vddv*1e6
echo "bias_uw = $&bias_uw"
let vref_bias_uw = -i_r*vrefv*1e6
echo "vref_bias_uw = $&vref_bias_uw"
let ibias_ua = -i_un*1e6
echo "ibias_ua = $&ibias_ua"
let ibias_p_ua = i_up*1e6
echo "ibias_p_ua = $&ibias_p_ua"
let vbn_dip_mv = (vbn_end-vbn_min)*1e3
echo "vbn_dip_mv = $&vbn_dip_mv"
let vbp_dip_mv = (vbp_max-vbp_end)*1e3
echo "vbp_dip_mv = $&vbp_dip_mv"
let vbn_drift_mv = (vbn_t1-vbn_t0)*1e3
echo "vbn_drift_mv = $&vbn_drift_mv"
let vbp_drift_mv = (vbp_t1-vbp_t0)*1e3
echo "vbp_drift_mv = $&vbp_drift_mv"
let vbn_t0_mv = (vbn_t0-vbn_end)*1e3
echo "vbn_t0_mv = $&vbn_t0_mv"
let vbp_t0_mv = (vbp_t0-vbp_end)*1e3
echo "vbp_t0_mv = $&vbp_t0_mv"
let vbn_1u_mv = (vbn_1u-vbn_end)*1e3
echo "vbn_1u_mv = $&vbn_1u_mv"
let vbp_1u_mv = (vbp_1u-vbp_end)*1e3
echo "vbp_1u_mv = $&vbp_1u_mv"
.endc

.end
