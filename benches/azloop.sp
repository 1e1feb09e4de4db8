azloop: loop gain of each comparator stage in its autozero loop
* The slice's blocks (network, trim, comparator, decision gate) are wired here as in
* the slice, so that each stage's loop can be opened at FBk, the node that closes it
* in the slice. A whole slice under the same conditions checks that this copy sits at
* the same operating point. The loop gain comes from Middlebrook's double injection at that point:
* a series voltage probe and a shunt current probe, each driven in its own .ac run.
* Operating point: tracking and autozero, LSB slice input at VREF/64, trim code 8.

* bias: the bias block, from VREF
XB vref vdd 0 vbn vbp bias

* supplies and controls
VDD vdd 0 {vdd}
VRF vrefs 0 {vref}
RRF vrefs vref 20
VIN vins 0 {vref/64}
RIN vins bus 1k
CBUS bus 0 1p
VEN en 0 {vdd}
VENB enb 0 0
VAZ az 0 {vdd}
VAZB azb 0 0
VCNV cnv 0 0
VCNVB cnvb 0 {vdd}
VG1 g1 0 0
VG6 g6 0 {vdd}
VT3 t3 0 {vdd}
VT0 t0 0 0

* the slice's top plate, comparator and decision gate; this copy stays on the schematic
* (signoff drops the file's own slice, which it takes extracted, and keeps the rest)
.include ../cells/slice.spice
Xcdac top bus vref g1 g1 g1 g1 g1 g6 cnv cnvb vdd 0 cdac
Xtrim top t0 t0 t0 t3 vdd az azb vdd 0 trim
Xcomp top o1 o2 o3 fb1 fb2 fb3 vbn vbp en enb az azb az azb az azb 0 vdd 0 vdd vdd 0 comparator
Xgate dr o3 cnv vdd 0 slice_gate
Cw1 top 0 2f
Cw2 o1 0 1f
Cw3 o2 0 1f
Cw4 o3 0 1f

* the slice itself, for the operating point
VLO lo 0 0
XS vdd 0 vref bus en enb az azb az azb az azb vdd azb cnv cnvb lo vdd vbn vbp vdd
+ g1 g1 g1 g1 g1 g6 t0 t0 t0 t3 dl df slice

* probes: voltage in series from Ok to FBk, current into FBk
VP1 fb1 o1 dc 0 ac 0
IP1 0 fb1 dc 0 ac 0
VP2 fb2 o2 dc 0 ac 0
IP2 0 fb2 dc 0 ac 0
VP3 fb3 o3 dc 0 ac 0
IP3 0 fb3 dc 0 ac 0

.control
op

* starving devices: vds - vdsat at the autozero point
let margin = 10
let margin = min(margin, @m.xcomp.xs1.xns1.msky130_fd_pr__nfet_01v8[vds] - @m.xcomp.xs1.xns1.msky130_fd_pr__nfet_01v8[vdsat])
let margin = min(margin, @m.xcomp.xs1.xns2.msky130_fd_pr__nfet_01v8[vds] - @m.xcomp.xs1.xns2.msky130_fd_pr__nfet_01v8[vdsat])
let margin = min(margin, @m.xcomp.xs1.xns3.msky130_fd_pr__nfet_01v8[vds] - @m.xcomp.xs1.xns3.msky130_fd_pr__nfet_01v8[vdsat])
let margin = min(margin, @m.xcomp.xs1.xns4.msky130_fd_pr__nfet_01v8[vds] - @m.xcomp.xs1.xns4.msky130_fd_pr__nfet_01v8[vdsat])
let margin = min(margin, abs(@m.xcomp.xs1.xps1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcomp.xs1.xps1.msky130_fd_pr__pfet_01v8[vdsat]))
let margin = min(margin, abs(@m.xcomp.xs1.xps2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcomp.xs1.xps2.msky130_fd_pr__pfet_01v8[vdsat]))
let margin = min(margin, @m.xcomp.xs2.xns1.msky130_fd_pr__nfet_01v8[vds] - @m.xcomp.xs2.xns1.msky130_fd_pr__nfet_01v8[vdsat])
let margin = min(margin, @m.xcomp.xs2.xns2.msky130_fd_pr__nfet_01v8[vds] - @m.xcomp.xs2.xns2.msky130_fd_pr__nfet_01v8[vdsat])
let margin = min(margin, @m.xcomp.xs2.xns3.msky130_fd_pr__nfet_01v8[vds] - @m.xcomp.xs2.xns3.msky130_fd_pr__nfet_01v8[vdsat])
let margin = min(margin, @m.xcomp.xs2.xns4.msky130_fd_pr__nfet_01v8[vds] - @m.xcomp.xs2.xns4.msky130_fd_pr__nfet_01v8[vdsat])
let margin = min(margin, abs(@m.xcomp.xs2.xps1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcomp.xs2.xps1.msky130_fd_pr__pfet_01v8[vdsat]))
let margin = min(margin, abs(@m.xcomp.xs2.xps2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcomp.xs2.xps2.msky130_fd_pr__pfet_01v8[vdsat]))
let margin = min(margin, @m.xcomp.xs3.xns1.msky130_fd_pr__nfet_01v8[vds] - @m.xcomp.xs3.xns1.msky130_fd_pr__nfet_01v8[vdsat])
let margin = min(margin, @m.xcomp.xs3.xns2.msky130_fd_pr__nfet_01v8[vds] - @m.xcomp.xs3.xns2.msky130_fd_pr__nfet_01v8[vdsat])
let margin = min(margin, @m.xcomp.xs3.xns3.msky130_fd_pr__nfet_01v8[vds] - @m.xcomp.xs3.xns3.msky130_fd_pr__nfet_01v8[vdsat])
let margin = min(margin, @m.xcomp.xs3.xns4.msky130_fd_pr__nfet_01v8[vds] - @m.xcomp.xs3.xns4.msky130_fd_pr__nfet_01v8[vdsat])
let margin = min(margin, abs(@m.xcomp.xs3.xps1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcomp.xs3.xps1.msky130_fd_pr__pfet_01v8[vdsat]))
let margin = min(margin, abs(@m.xcomp.xs3.xps2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcomp.xs3.xps2.msky130_fd_pr__pfet_01v8[vdsat]))
let starve_margin_mv = 1000 * margin
let stage1_ua = 1e6 * (abs(@m.xcomp.xs1.xps1.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xcomp.xs1.xps2.msky130_fd_pr__pfet_01v8[id]))
let stage2_ua = 1e6 * (abs(@m.xcomp.xs2.xps1.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xcomp.xs2.xps2.msky130_fd_pr__pfet_01v8[id]))
let stage3_ua = 1e6 * (abs(@m.xcomp.xs3.xps1.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xcomp.xs3.xps2.msky130_fd_pr__pfet_01v8[id]))
let vt_mv = 1000 * v(top)
let op_agree_mv = 1000 * max(abs(v(top) - v(xs.top)), abs(v(o3) - v(xs.o3)))
set agree_mv = "$&op_agree_mv"
set margin_mv = "$&starve_margin_mv"
set stage_ua = "$&stage1_ua"
print vt_mv stage2_ua stage3_ua

* loop gain of each stage: voltage run, then current run
alter @vp1[acmag] = 1
ac dec 40 1k 10G
let tv = -v(o1) / v(fb1)
set vplot = $curplot
alter @vp1[acmag] = 0
alter @ip1[acmag] = 1
ac dec 40 1k 10G
alter @ip1[acmag] = 0
let ifwd = -i(vp1)
let ti = -ifwd / (ifwd + 1)
let tvv = {$vplot}.tv
let tl = (tvv * ti - 1) / (tvv + ti + 2)
let tmag = mag(tl)
let tph = 180 / pi * cph(tl)
meas ac ugf when tmag=1 fall=1
meas ac phu find tph at=ugf
let pm = 180 + phu
let fu = ugf / 1e6
let dcg = db(tmag[0])
set pm1 = "$&pm"
set fu1 = "$&fu"
set dcg1 = "$&dcg"

alter @vp2[acmag] = 1
ac dec 40 1k 10G
let tv = -v(o2) / v(fb2)
set vplot = $curplot
alter @vp2[acmag] = 0
alter @ip2[acmag] = 1
ac dec 40 1k 10G
alter @ip2[acmag] = 0
let ifwd = -i(vp2)
let ti = -ifwd / (ifwd + 1)
let tvv = {$vplot}.tv
let tl = (tvv * ti - 1) / (tvv + ti + 2)
let tmag = mag(tl)
let tph = 180 / pi * cph(tl)
meas ac ugf when tmag=1 fall=1
meas ac phu find tph at=ugf
let pm = 180 + phu
let fu = ugf / 1e6
let dcg = db(tmag[0])
set pm2 = "$&pm"
set fu2 = "$&fu"
set dcg2 = "$&dcg"

alter @vp3[acmag] = 1
ac dec 40 1k 10G
let tv = -v(o3) / v(fb3)
set vplot = $curplot
alter @vp3[acmag] = 0
alter @ip3[acmag] = 1
ac dec 40 1k 10G
alter @ip3[acmag] = 0
let ifwd = -i(vp3)
let ti = -ifwd / (ifwd + 1)
let tvv = {$vplot}.tv
let tl = (tvv * ti - 1) / (tvv + ti + 2)
let tmag = mag(tl)
let tph = 180 / pi * cph(tl)
meas ac ugf when tmag=1 fall=1
meas ac phu find tph at=ugf
let pm = 180 + phu
let fu = ugf / 1e6
let dcg = db(tmag[0])
set pm3 = "$&pm"
set fu3 = "$&fu"
set dcg3 = "$&dcg"

* the stage with the least phase margin gives the figures
let pm1_deg = $pm1
let pm2_deg = $pm2
let pm3_deg = $pm3
let ugf1_mhz = $fu1
let ugf2_mhz = $fu2
let ugf3_mhz = $fu3
let dcgain1_db = $dcg1
let dcgain2_db = $dcg2
let dcgain3_db = $dcg3
let pm_deg = pm1_deg
let ugf_mhz = ugf1_mhz
if pm2_deg < pm_deg
  let pm_deg = pm2_deg
  let ugf_mhz = ugf2_mhz
end
if pm3_deg < pm_deg
  let pm_deg = pm3_deg
  let ugf_mhz = ugf3_mhz
end
let starve_margin_mv = $margin_mv
let stage1_ua = $stage_ua
let op_agree_mv = $agree_mv
print pm1_deg pm2_deg pm3_deg ugf1_mhz ugf2_mhz ugf3_mhz dcgain1_db dcgain2_db dcgain3_db
print pm_deg ugf_mhz starve_margin_mv stage1_ua op_agree_mv
.endc
.end
