ITASO switches: on-resistance of each switch kind at 0, 0.5 and 1.0 V

* Both terminals of a closed switch sit at the level, one 1 mV above the other; R_on = 1 mV / I.
* The ladder's tap switches pass at most the 0.5 V tap, so they are read at 0 and 0.5 V, and its
* enable only ever sits at the VSS end, so it is read there, in ohms.

VDD vdd 0 {vdd}

* the network's group switch, from the slice's own file; it stays on the schematic
.include ../cells/cdac.spice

* sampler, input gate (SMP high, CAL low)
VA0 a0 0 0.001
VB0 b0 0 0
XSV0 a0 b0 b0 vdd 0 vdd 0 sampler
VA1 a1 0 0.501
VB1 b1 0 0.5
XSV1 a1 b1 b1 vdd 0 vdd 0 sampler
VA2 a2 0 1.001
VB2 b2 0 1.0
XSV2 a2 b2 b2 vdd 0 vdd 0 sampler

* sampler, input gate swept over 0..1 V for its worst point
VSW bw 0 0
VAW aw bw 0.001
XSVW aw bw bw vdd 0 vdd 0 sampler

* sampler, tap gate (SMP and CAL high)
VA3 a3 0 0.001
VB3 b3 0 0
XST0 b3 a3 b3 vdd vdd vdd 0 sampler
VA4 a4 0 0.501
VB4 b4 0 0.5
XST1 b4 a4 b4 vdd vdd vdd 0 sampler
VA5 a5 0 1.001
VB5 b5 0 1.0
XST2 b5 a5 b5 vdd vdd vdd 0 sampler

* ladder tap switch at the 0.5 V point: CAL low, so the string floats at the level set on VREF
VA6 a6 0 0.001
VB6 b6 0 0
XLT0 b6 0 0 vdd 0 0 0 0 0 a6 vdd ladder
VA7 a7 0 0.501
VB7 b7 0 0.5
XLT1 b7 0 0 vdd 0 0 0 0 0 a7 vdd ladder

* ladder enable, string on
VB8 b8 0 {vref}
XLEN b8 0 vdd 0 0 0 0 0 0 t8 vdd ladder
RT8 t8 0 1g

* network switches of one group: the BUS gate while tracking (CNV low), the VREF gate for G = 1
* and the VSS switch for G = 0 (CNV high); VREF and VSS switches only ever pass their own rail
VA9 a9 0 0.001
VB9 b9 0 0
XNB0 a9 b9 b9 0 0 vdd vdd 0 cdac_sw
VA10 a10 0 0.501
VB10 b10 0 0.5
XNB1 a10 b10 b10 0 0 vdd vdd 0 cdac_sw
VA11 a11 0 1.001
VB11 b11 0 1.0
XNB2 a11 b11 b11 0 0 vdd vdd 0 cdac_sw
VSN bn 0 0
VAN an bn 0.001
XNBW an bn bn 0 0 vdd vdd 0 cdac_sw
VA12 a12 0 {vref+0.001}
VB12 b12 0 {vref}
XNR a12 b12 b12 vdd vdd 0 vdd 0 cdac_sw
VA13 a13 0 0.001
XNG a13 0 0 0 vdd 0 vdd 0 cdac_sw

.control
dc VSW 0 1.0 0.025
let ron_smp_vin_worst_kohm = vecmax(1e-3 / abs(i(VAW)) / 1e3)
dc VSN 0 1.0 0.025
let ron_net_bus_worst_kohm = vecmax(1e-3 / abs(i(VAN)) / 1e3)
op
let ron_smp_vin_worst_kohm = dc1.ron_smp_vin_worst_kohm
let ron_net_bus_worst_kohm = dc2.ron_net_bus_worst_kohm
let ron_net_bus_0v0_kohm = 1e-3 / abs(i(VA9)) / 1e3
let ron_net_bus_0v5_kohm = 1e-3 / abs(i(VA10)) / 1e3
let ron_net_bus_1v0_kohm = 1e-3 / abs(i(VA11)) / 1e3
let ron_net_vref_kohm = 1e-3 / abs(i(VA12)) / 1e3
let ron_net_vss_kohm = 1e-3 / abs(i(VA13)) / 1e3
let ron_smp_vin_0v0_kohm = 1e-3 / abs(i(VA0)) / 1e3
let ron_smp_vin_0v5_kohm = 1e-3 / abs(i(VA1)) / 1e3
let ron_smp_vin_1v0_kohm = 1e-3 / abs(i(VA2)) / 1e3
let ron_smp_tap_0v0_kohm = 1e-3 / abs(i(VA3)) / 1e3
let ron_smp_tap_0v5_kohm = 1e-3 / abs(i(VA4)) / 1e3
let ron_smp_tap_1v0_kohm = 1e-3 / abs(i(VA5)) / 1e3
let ron_lad_tap_0v0_kohm = (v(a6) - v(xlt0.n32)) / abs(i(VA6)) / 1e3
let ron_lad_tap_0v5_kohm = (v(a7) - v(xlt1.n32)) / abs(i(VA7)) / 1e3
let ron_lad_en_ohm = v(xlen.n0) / abs(i(VB8))
* running maximum: max(a, b) = (a + b + |a - b|) / 2
let ron_max_kohm = ron_smp_vin_0v0_kohm
let ron_max_kohm = (ron_max_kohm + ron_smp_vin_worst_kohm + abs(ron_max_kohm - ron_smp_vin_worst_kohm)) / 2
let ron_max_kohm = (ron_max_kohm + ron_smp_vin_0v5_kohm + abs(ron_max_kohm - ron_smp_vin_0v5_kohm)) / 2
let ron_max_kohm = (ron_max_kohm + ron_smp_vin_1v0_kohm + abs(ron_max_kohm - ron_smp_vin_1v0_kohm)) / 2
let ron_max_kohm = (ron_max_kohm + ron_smp_tap_0v0_kohm + abs(ron_max_kohm - ron_smp_tap_0v0_kohm)) / 2
let ron_max_kohm = (ron_max_kohm + ron_smp_tap_0v5_kohm + abs(ron_max_kohm - ron_smp_tap_0v5_kohm)) / 2
let ron_max_kohm = (ron_max_kohm + ron_smp_tap_1v0_kohm + abs(ron_max_kohm - ron_smp_tap_1v0_kohm)) / 2
let ron_max_kohm = (ron_max_kohm + ron_lad_tap_0v0_kohm + abs(ron_max_kohm - ron_lad_tap_0v0_kohm)) / 2
let ron_max_kohm = (ron_max_kohm + ron_lad_tap_0v5_kohm + abs(ron_max_kohm - ron_lad_tap_0v5_kohm)) / 2
let ron_max_kohm = (ron_max_kohm + ron_lad_en_ohm / 1e3 + abs(ron_max_kohm - ron_lad_en_ohm / 1e3)) / 2
let ron_max_kohm = (ron_max_kohm + ron_net_bus_worst_kohm + abs(ron_max_kohm - ron_net_bus_worst_kohm)) / 2
let ron_max_kohm = (ron_max_kohm + ron_net_bus_0v0_kohm + abs(ron_max_kohm - ron_net_bus_0v0_kohm)) / 2
let ron_max_kohm = (ron_max_kohm + ron_net_bus_0v5_kohm + abs(ron_max_kohm - ron_net_bus_0v5_kohm)) / 2
let ron_max_kohm = (ron_max_kohm + ron_net_bus_1v0_kohm + abs(ron_max_kohm - ron_net_bus_1v0_kohm)) / 2
let ron_max_kohm = (ron_max_kohm + ron_net_vref_kohm + abs(ron_max_kohm - ron_net_vref_kohm)) / 2
let ron_max_kohm = (ron_max_kohm + ron_net_vss_kohm + abs(ron_max_kohm - ron_net_vss_kohm)) / 2
print ron_smp_vin_0v0_kohm
print ron_smp_vin_0v5_kohm
print ron_smp_vin_1v0_kohm
print ron_smp_vin_worst_kohm
print ron_smp_tap_0v0_kohm
print ron_smp_tap_0v5_kohm
print ron_smp_tap_1v0_kohm
print ron_lad_tap_0v0_kohm
print ron_lad_tap_0v5_kohm
print ron_lad_en_ohm
print ron_net_bus_0v0_kohm
print ron_net_bus_0v5_kohm
print ron_net_bus_1v0_kohm
print ron_net_bus_worst_kohm
print ron_net_vref_kohm
print ron_net_vss_kohm
print ron_max_kohm
.endc

.end
