slice_delay: release to decision at half an LSB of overdrive, and supply current
* One slice in the timing block's sequence: tracking with autozero, then AZ1, AZ2,
* AZ3 open 7 ns apart, SMP falls, CNV rises, STBK latches, EN goes off after the
* strobe. Six runs, trim code 8, each half an LSB above and below its slice's final threshold.
* The MSB slice (threshold VREF/2) is held from CNV until REL, the line's first tap (about
* 36 ns at tt), and decides from REL. The LSB slice has its MSB group turned from 0 to 1 during
* its hold, as a slice sees when the bit above it resolves late: its threshold moves from
* VREF/64, 32 LSB below the input, to VREF x 33/64, and it decides from REL. Slice 2
* (threshold VREF/4) in the converter's sequence: held from CNV until REL, its strobe above
* (STB1, 71 ns after CNV at tt), with group 1 parked at VREF and falling to VSS 0.4 ns after
* REL, as slice 1's DF turns it for a 0; under the tap this step pulls the 0 toward 1.
* Delay of a run, from REL: a 1 is the last time DR sits low before STBK; a 0 is the last
* time before STBK that DR sits high or O3 sits above its trip level (its held value at REL)
* less the rise at which DR turned in the same slice's 1 run (the run before it), so that a
* 0 that never shows DR high still has a delay. A run whose measure is not on its wrong
* side just after REL reads its whole window, REL to STBK. Slice 2's window is 200 ns, so
* that a decision later than the converter's strobe is timed to its end.

.param kth=0.515625 pol=1 gm0=0 gm1=1 gl=1 g2=0 tz=300n tr=0.3n
.param ta1={tz+2n} ta2={tz+9n} ta3={tz+16n} ts={tz+21n} tc={tz+26n} tg={tz+41n} trl={tz+126n}
.param tb={tz+176n} te={tz+276n}

* bias: the bias block, from VREF, on its own supply
VDB vddb 0 {vdd}
XB vref vddb 0 vbn vbp bias

* supplies and input
VDD vdd 0 {vdd}
VRF vrefs 0 {vref}
RRF vrefs vref 20
VIN vins 0 {vref*kth + pol*vref/128}
RIN vins bus 1k
CBUS bus 0 1p

* control edges
VEN en 0 pwl(0 {vdd} {te} {vdd} {te+tr} 0)
VENB enb 0 pwl(0 0 {te} 0 {te+tr} {vdd})
VA1 az1 0 pwl(0 {vdd} {ta1} {vdd} {ta1+tr} 0)
VA1B az1b 0 pwl(0 0 {ta1} 0 {ta1+tr} {vdd})
VA2 az2 0 pwl(0 {vdd} {ta2} {vdd} {ta2+tr} 0)
VA2B az2b 0 pwl(0 0 {ta2} 0 {ta2+tr} {vdd})
VA3 az3 0 pwl(0 {vdd} {ta3} {vdd} {ta3+tr} 0)
VA3B az3b 0 pwl(0 0 {ta3} 0 {ta3+tr} {vdd})
VS smp 0 pwl(0 {vdd} {ts} {vdd} {ts+tr} 0)
VSB smpb 0 pwl(0 0 {ts} 0 {ts+tr} {vdd})
VC cnv 0 pwl(0 0 {tc} 0 {tc+tr} {vdd})
VCB cnvb 0 pwl(0 {vdd} {tc} {vdd} {tc+tr} 0)
VST stbk 0 pwl(0 0 {tb} 0 {tb+tr} {vdd})
VCAL cal 0 0
VGM gmsb 0 pwl(0 {gm0*vdd} {tg} {gm0*vdd} {tg+tr} {gm1*vdd})
VREL rel 0 pwl(0 0 {trl} 0 {trl+tr} {vdd})
VGL glsb 0 {gl*vdd}
VG2 gsec 0 {g2*vdd}
VLO lo 0 0
VHI hi 0 {vdd}

XS vdd 0 vref bus en enb az1 az1b az2 az2b az3 az3b smp smpb cnv cnvb stbk rel vbn vbp cal
+ gmsb gsec lo lo lo glsb lo lo lo hi dl df slice
CDL dl 0 20f
CDF df 0 30f

.control
* times as in the .param lines: tz 300n, CNV 326n, MSB group turns at 341n, REL 426n (362n for
* the MSB slice, 397n for slice 2, whose group 1 falls at 397.4n), STBK 476n, EN off 576n;
* for slice 2 STBK 597n and EN off 697n
set tstb = 476e-9
set tdl = 530e-9

* LSB slice, held, above VREF x 33/64
tran 0.5n 1000n
let reln = v(rel) / v(vdd)
let drn = v(xs.dr) / v(vdd)
meas tran trel when reln=0.5 rise=1
meas tran o3rel find v(xs.o3) at=$&trel
let wrong = (drn lt 0.5) * (time gt trel) * (time lt $tstb)
let tlast = vecmax(time * wrong)
let tset = tlast - trel
if tset <= 0
  let tset = $tstb - trel
  let tlast = trel
  echo "note: LSB slice above: not low after REL, read as its whole window"
end
meas tran o3turn find v(xs.o3) at=$&tlast
let rise = o3turn - o3rel
meas tran dlv find v(dl) at=$tdl
meas tran itrack avg i(vdd) from=200n to=300n
meas tran ioff avg i(vdd) from=700n to=1000n
let dl_lsb_hi = dlv / v(vdd)[0]
set delay1 = "$&tset"
set rise_lsb = "$&rise"
set i_track = "$&itrack"
set i_off = "$&ioff"
set d1 = "$&dl_lsb_hi"

* LSB slice, below
alterparam pol = -1
reset
tran 0.5n 600n
let reln = v(rel) / v(vdd)
let drn = v(xs.dr) / v(vdd)
meas tran trel when reln=0.5 rise=1
meas tran o3rel find v(xs.o3) at=$&trel
let o3hi = v(xs.o3) gt (o3rel - $rise_lsb)
let wrong = (((drn gt 0.5) + o3hi) gt 0) * (time gt trel) * (time lt $tstb)
let tset = vecmax(time * wrong) - trel
if tset <= 0
  let tset = $tstb - trel
  echo "note: LSB slice below: not high after REL, read as its whole window"
end
meas tran dlv find v(dl) at=$tdl
let dl_lsb_lo = dlv / v(vdd)[0]
set delay2 = "$&tset"
set d2 = "$&dl_lsb_lo"

* MSB slice, held until the line's first tap, above VREF/2
alterparam gm0 = 1
alterparam gl = 0
alterparam trl = 362e-9
alterparam kth = 0.5
alterparam pol = 1
reset
tran 0.5n 600n
let reln = v(rel) / v(vdd)
let drn = v(xs.dr) / v(vdd)
meas tran trel when reln=0.5 rise=1
meas tran o3rel find v(xs.o3) at=$&trel
let wrong = (drn lt 0.5) * (time gt trel) * (time lt $tstb)
let tlast = vecmax(time * wrong)
let tset = tlast - trel
if tset <= 0
  let tset = $tstb - trel
  let tlast = trel
  echo "note: MSB slice above: not low after REL, read as its whole window"
end
meas tran o3turn find v(xs.o3) at=$&tlast
let rise = o3turn - o3rel
meas tran dlv find v(dl) at=$tdl
let dl_msb_hi = dlv / v(vdd)[0]
set delay3 = "$&tset"
set rise_msb = "$&rise"
set d3 = "$&dl_msb_hi"

* MSB slice, below
alterparam pol = -1
reset
tran 0.5n 600n
let reln = v(rel) / v(vdd)
let drn = v(xs.dr) / v(vdd)
meas tran trel when reln=0.5 rise=1
meas tran o3rel find v(xs.o3) at=$&trel
let o3hi = v(xs.o3) gt (o3rel - $rise_msb)
let wrong = (((drn gt 0.5) + o3hi) gt 0) * (time gt trel) * (time lt $tstb)
let tset = vecmax(time * wrong) - trel
if tset <= 0
  let tset = $tstb - trel
  echo "note: MSB slice below: not high after REL, read as its whole window"
end
meas tran dlv find v(dl) at=$tdl
let dl_msb_lo = dlv / v(vdd)[0]
set delay4 = "$&tset"
set d4 = "$&dl_msb_lo"

* slice 2, held until its strobe above, group 1 from VREF to VSS just after REL, above VREF/4
alterparam gm1 = 0
alterparam g2 = 1
alterparam kth = 0.25
alterparam trl = 397e-9
alterparam tg = 397.4e-9
alterparam tb = 597e-9
alterparam te = 697e-9
set tstb = 597e-9
set tdl = 651e-9
alterparam pol = 1
reset
tran 0.5n 750n
let reln = v(rel) / v(vdd)
let drn = v(xs.dr) / v(vdd)
meas tran trel when reln=0.5 rise=1
meas tran o3rel find v(xs.o3) at=$&trel
let wrong = (drn lt 0.5) * (time gt trel) * (time lt $tstb)
let tlast = vecmax(time * wrong)
let tset = tlast - trel
if tset <= 0
  let tset = $tstb - trel
  let tlast = trel
  echo "note: slice 2 above: not low after REL, read as its whole window"
end
meas tran o3turn find v(xs.o3) at=$&tlast
let rise = o3turn - o3rel
meas tran dlv find v(dl) at=$tdl
let dl_s2_hi = dlv / v(vdd)[0]
set delay5 = "$&tset"
set rise_s2 = "$&rise"
set d5 = "$&dl_s2_hi"

* slice 2, below: the step pulls toward 1
alterparam pol = -1
reset
tran 0.5n 750n
let reln = v(rel) / v(vdd)
let drn = v(xs.dr) / v(vdd)
meas tran trel when reln=0.5 rise=1
meas tran o3rel find v(xs.o3) at=$&trel
let o3hi = v(xs.o3) gt (o3rel - $rise_s2)
let wrong = (((drn gt 0.5) + o3hi) gt 0) * (time gt trel) * (time lt $tstb)
let tset = vecmax(time * wrong) - trel
if tset <= 0
  let tset = $tstb - trel
  echo "note: slice 2 below: not high after REL, read as its whole window"
end
meas tran dlv find v(dl) at=$tdl
let dl_s2_lo = dlv / v(vdd)[0]
set delay6 = "$&tset"
set d6 = "$&dl_s2_lo"

* figures
let delay_lsb_hi_ns = 1e9 * $delay1
let delay_lsb_lo_ns = 1e9 * $delay2
let delay_msb_hi_ns = 1e9 * $delay3
let delay_msb_lo_ns = 1e9 * $delay4
let delay_s2_hi_ns = 1e9 * $delay5
let delay_s2_lo_ns = 1e9 * $delay6
let delay_lsb_ns = max(delay_lsb_hi_ns, delay_lsb_lo_ns)
let delay_msb_ns = max(delay_msb_hi_ns, delay_msb_lo_ns)
let delay_s2_ns = max(delay_s2_hi_ns, delay_s2_lo_ns)
let slice_delay_ns = max(max(delay_lsb_ns, delay_msb_ns), delay_s2_ns)
let o3_rise_lsb_mv = 1e3 * $rise_lsb
let o3_rise_msb_mv = 1e3 * $rise_msb
let o3_rise_s2_mv = 1e3 * $rise_s2
let wrong_decisions = 0
let dd = $d1
if dd < 0.5
  let wrong_decisions = wrong_decisions + 1
end
let dd = $d2
if dd > 0.5
  let wrong_decisions = wrong_decisions + 1
end
let dd = $d3
if dd < 0.5
  let wrong_decisions = wrong_decisions + 1
end
let dd = $d4
if dd > 0.5
  let wrong_decisions = wrong_decisions + 1
end
let dd = $d5
if dd < 0.5
  let wrong_decisions = wrong_decisions + 1
end
let dd = $d6
if dd > 0.5
  let wrong_decisions = wrong_decisions + 1
end
let track_ua = -1e6 * $i_track
let stage_ua = track_ua / 3
let off_na = -1e9 * $i_off
print delay_lsb_hi_ns delay_lsb_lo_ns delay_msb_hi_ns delay_msb_lo_ns delay_s2_hi_ns delay_s2_lo_ns
print delay_lsb_ns delay_msb_ns delay_s2_ns slice_delay_ns wrong_decisions
print o3_rise_lsb_mv o3_rise_msb_mv o3_rise_s2_mv track_ua stage_ua off_na
.endc
.end
