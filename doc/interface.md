# ITASO interface conditions

These are the conditions under which ITASO has been simulated, with the run behind each; the
datasheet (doc/datasheet.md) takes them.
Each one names the bench that holds it; none has been run outside these conditions yet.

## Sampling clock

CLK is the only clock. Its rising edge starts tracking and autozero, its falling edge samples,
and the conversion runs on the replica line while CLK is low. DOUT is valid from DONE rising to
after the next CLK rising edge, when the calibration logic reads it.

| condition | value | where it comes from |
|---|---|---|
| CLK low time, least | 0.5 us | DONE must rise before CLK does: the latency is 261 to 314 ns over the three corners (adc bench on the extracted slice, CI run of 2026-12-24), and a low phase shorter than that gives no DONE, so DOUT keeps the previous word |
| CLK high time, least | 1.2 us | the shortest high phase any bench runs (lookahead bench: BUS and the autozero loops settle within it); the plan's 1 us is not shown by a run |
| CLK edges | 2 ns, through a kit buf_2 | every whole-circuit bench |
| rate | 200 kS/s, 50 % duty | adc bench |

## Reference

VREF is taken from the bench at 1.0 V. Every bench drives it through 20 Ohm from an ideal source,
with no decoupling capacitor on the VREF pin beyond the wiring. VREF supplies the group switches'
charge at each decision (1.7 uW average at tt, 200 kS/s, adc bench on the extracted slice), the bias block's reference
current, and the ladder's 4 to 5 uA while CAL is high. A source of higher impedance, or one with
local decoupling in place of the 20 Ohm, has not been simulated.

## Supply power

The adc bench's power_uw is the analog supply's power at 200 kS/s after calibration, ladder off. It
leaves out the calibration logic and its output buffers, which run on a supply of their own in the
bench, and VREF's own power, which the bench prints beside it (vref_uw).
