slice_delay: release to decision at half an LSB of overdrive, and supply current
* One slice in the timing block's sequence: tracking with autozero, then AZ1, AZ2,
* AZ3 open 7 ns apart, SMP falls, CNV rises, STBK latches, EN goes off after the
* strobe. Four runs, trim code 8. The MSB slice (threshold VREF/2) is held from CNV until REL,
* the line's first tap (about 36 ns at tt), and decides from REL. The LSB slice has its MSB group turned from 0 to 1 during its hold,
* as a slice sees when the bit above it resolves late: its threshold moves from VREF/64,
* 32 LSB below the input, to VREF x 33/64, and it decides from REL. Each slice half an
* LSB above and below its final threshold. The delay of a run is the last time DR
* sits on the wrong side, from CNV or REL to STBK, less the start.

.param kth=0.515625 pol=1 gm0=0 gm1=1 gl=1 tz=300n tr=0.3n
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
VLO lo 0 0
VHI hi 0 {vdd}

XS vdd 0 vref bus en enb az1 az1b az2 az2b az3 az3b smp smpb cnv cnvb stbk rel vbn vbp cal
+ gmsb lo lo lo lo glsb lo lo lo hi dl df slice
CDL dl 0 20f
CDF df 0 30f

.control
* times as in the .param lines: tz 300n, CNV 326n, MSB group turns at 341n, REL 426n (362n for
* the MSB slice),
* STBK 476n, EN off 576n

* LSB slice, held, above and below VREF x 33/64
tran 0.5n 1000n
let reln = v(rel) / v(vdd)
let drn = v(xs.dr) / v(vdd)
meas tran trel when reln=0.5 rise=1
let wrong = (drn lt 0.5) * (time gt trel) * (time lt 476e-9)
let tset = vecmax(time * wrong) - trel
meas tran dlv find v(dl) at=530n
meas tran itrack avg i(vdd) from=200n to=300n
meas tran ioff avg i(vdd) from=700n to=1000n
let dl_lsb_hi = dlv / v(vdd)[0]
set delay1 = "$&tset"
set i_track = "$&itrack"
set i_off = "$&ioff"
set d1 = "$&dl_lsb_hi"

alterparam pol = -1
reset
tran 0.5n 600n
let reln = v(rel) / v(vdd)
let drn = v(xs.dr) / v(vdd)
meas tran trel when reln=0.5 rise=1
let wrong = (drn gt 0.5) * (time gt trel) * (time lt 476e-9)
let tset = vecmax(time * wrong) - trel
meas tran dlv find v(dl) at=530n
let dl_lsb_lo = dlv / v(vdd)[0]
set delay2 = "$&tset"
set d2 = "$&dl_lsb_lo"

* MSB slice, held until the line's first tap, above and below VREF/2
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
let wrong = (drn lt 0.5) * (time gt trel) * (time lt 476e-9)
let tset = vecmax(time * wrong) - trel
meas tran dlv find v(dl) at=530n
let dl_msb_hi = dlv / v(vdd)[0]
set delay3 = "$&tset"
set d3 = "$&dl_msb_hi"

alterparam pol = -1
reset
tran 0.5n 600n
let reln = v(rel) / v(vdd)
let drn = v(xs.dr) / v(vdd)
meas tran trel when reln=0.5 rise=1
let wrong = (drn gt 0.5) * (time gt trel) * (time lt 476e-9)
let tset = vecmax(time * wrong) - trel
meas tran dlv find v(dl) at=530n
let dl_msb_lo = dlv / v(vdd)[0]
set delay4 = "$&tset"
set d4 = "$&dl_msb_lo"

* figures
let delay_lsb_ns = 1e9 * max($delay1, $delay2)
let delay_msb_ns = 1e9 * max($delay3, $delay4)
let slice_delay_ns = max(delay_lsb_ns, delay_msb_ns)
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
let track_ua = -1e6 * $i_track
let stage_ua = track_ua / 3
let off_na = -1e9 * $i_off
print delay_lsb_ns delay_msb_ns slice_delay_ns wrong_decisions track_ua stage_ua off_na
.endc
.end
