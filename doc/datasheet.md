# ITASO datasheet

ITASO is a 6-bit, 200 kS/s asynchronous SAR ADC for SKY130 that calibrates its six comparators at
start-up. It converts 0 V to VREF (1.0 V) on a 1.8 V supply (1.7 to 1.9 V, -40 to 85 C), and its
code is ready at DONE, about 300 ns after the sampling edge, with no clock but the sampling clock.
The macro is the analog converter (`cells/itaso.spice`) and its calibration logic
(`rtl/cal_ctrl.sv`, sky130_fd_sc_hd cells), which the integrator places together.

Every figure below names the run that made it and whether it comes from the model, the schematic
or the extracted slice. The slice (network, switches, trim, comparator, bit latch) is drawn and
simulated extracted (capacitance only) in every bench that holds it; the sampler, ladder, timing,
output flip-flops and bias are simulated on their schematics.

## Pins

| pin | direction | level | function |
|---|---|---|---|
| VIN | analog in | 0 V to VREF | input, sampled on CLK falling; the benches drive it through 1 kOhm |
| VREF | analog in | 1.0 V | conversion reference, also the bias block's and the ladder's reference |
| CLK | in | 0 / VDD | sampling clock: high tracks and autozeroes, falling samples, low converts |
| RST_N | in (logic) | 0 / VDD | asynchronous reset of the calibration logic, active low |
| DOUT[5:0] | out | 0 / VDD | output code, DOUT5 the MSB |
| DONE | out | 0 / VDD | rises when DOUT holds the new code |
| CAL_DONE | out (logic) | 0 / VDD | rises when calibration has ended; DOUT is a conversion result from then on |
| VDD, VSS | supply | 1.8 V (1.7 to 1.9 V) | analog supply; the calibration logic has a supply of its own |

Between the two parts run CAL, TAP[5:0] and TRIM (six 4-bit codes) from the logic to the
converter, and DOUT back to the logic. The logic reads DOUT at each CLK rising edge.

## Operation

A conversion starts at CLK falling. The sampler opens, the six comparators leave autozero in
order, and each slice decides against its own threshold as soon as the slices above it have
latched. The replica line of comparator stages gives each slice its release and its strobe, and
after the sixth strobe the output flip-flops take the word and DONE rises. While CLK is high the
bottom plates track VIN and the comparators autozero; they are powered off between DONE and the
next CLK rising edge.

At start-up, after RST_N rises and two clocks of reset synchronisation, the logic calibrates one
comparator at a time. It switches the ladder tap at that comparator's threshold onto the input,
forces the higher bits, and searches the comparator's 4-bit trim code MSB first, one conversion a
bit. Calibration takes 27 CLK cycles (at most 40 are allowed), after which CAL falls, the ladder
switches off, the codes hold and CAL_DONE rises.

## Timing

| parameter | value | note |
|---|---|---|
| CLK high time | at least 1.2 us | the shortest high phase any bench runs |
| CLK low time | at least 0.5 us | DONE must come before CLK rises |
| CLK edges | 2 ns | through a kit buf_2 in every bench |
| sample rate | 200 kS/s, 50 % duty | as simulated |
| latency, CLK falling to DONE rising | see the table (row latency) | at most 400 ns |
| DOUT valid | from DONE rising to past the next CLK rising edge | the word changes only at the next conversion's output strobe |
| DOUT hold after CLK rising | at least 2.0 ns at the flip-flops | latch_hold bench, schematic latches |
| RST_N | asynchronous, low for at least one CLK cycle | the logic's reset synchroniser releases it on CLK |
| calibration | 27 CLK cycles from RST_N rising to CAL_DONE | logic bench and adc bench |

The logic's timing was closed in the stock OpenROAD flow with CLK at its fastest allowed period
(1.7 us, high 1.2 us), DOUT arriving 100 ns before CLK rises and held 2 ns after it, and a 5 %
derate; the slack at the slow and fast Liberty corners is in the table (rows flow_setup and
flow_hold).

## Reference and input

VREF was driven through 20 Ohm from an ideal source in every bench, with no decoupling capacitor
beyond the wiring. It supplies the group switches' charge at each decision, the bias block's
reference current, and the ladder's 4 to 5 uA while CAL is high. A source of higher impedance,
or one with local decoupling in place of the 20 Ohm, has not been simulated. VIN was driven
through 1 kOhm; the six networks and the sampler present about 0.6 pF to it while tracking (the
kT/C of the sampled input at tt, model bench).

## Supply

The analog supply draws its current in two phases of each clock cycle. While CLK is high the six
comparators autozero and the bottom plates track; while CLK is low the conversion runs, and the
comparators are powered off from DONE to the next CLK rising edge. The adc bench gives the
average over whole cycles and over the high phases; the low phase's average follows from the two.

<!-- supply: written by doc/plots/datasheet_table.py -->
<!-- end of supply -->

The calibration logic and its output buffers run on a supply of their own in the bench and are not
counted. During calibration the ladder adds 4 to 5 uA drawn from VREF; the supply current during
calibration was not measured on its own.

## Performance

The table is the specification's rows and the project's own, each at the three corners: tt
(1.8 V, 27 C), ss_cold (1.7 V, -40 C, high R and C) and ff_hot (1.9 V, 85 C, low R and C).
signoff's own table (`build/signoff/itaso/spec/table.md`) labels every row of this
configuration "schematic"; the slice in them is the extracted one (its netlist is headed "slice,
extracted by Magic").

<!-- table: written by doc/plots/datasheet_table.py -->
<!-- end of table -->

The model rows take their parameters from block runs at the same corner: the group ratios of
the worst of 20 fixed mismatch seeds, each slice's toggle point in operating conditions after its
own trim search, the decision delay at half an LSB of overdrive against each slice's time to its
strobe, the sampler's kT/C and the comparator's input-referred noise. The comparator noise is an
estimate from .noise on the schematic comparator chain (ngspice has no periodic noise analysis),
integrated from 100 kHz to 10 GHz and referred through the chain's gain.

## Curves

![model transfer curve, DNL and INL at tt](plots/model_transfer.png)

![model sine spectrum at tt](plots/model_spectrum.png)

![latency and power against corner](plots/corners.png)

![trim step over codes](plots/trim_step.png)

![the slice's layout](plots/slice_layout.png)

The plots are drawn by `doc/plots/datasheet_plots.py` from the run named in their titles, the
layout by `doc/plots/layout_png.py` from `build/gds/slice.gds`.
