# ITASO datasheet

ITASO is a 6-bit, 200 kS/s asynchronous SAR ADC for SKY130 that calibrates its six comparators at
start-up. It converts 0 V to VREF (1.0 V) on a 1.8 V supply (1.7 to 1.9 V, -40 to 85 C), and its
code is ready at DONE 261 to 314 ns after the sampling edge over the three corners (adc bench, CI
run of 2026-12-25, commit a982dca), with no clock but the sampling clock.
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
bit. Calibration takes 27 CLK cycles (at most 40 are allowed; logic bench and adc bench, CI run of
2026-12-25, commit a982dca), after which CAL falls, the ladder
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
| DOUT hold after CLK rising | at least 2.0 ns at the flip-flops | latch_hold bench, schematic latches; see below for simulating the macro at that edge |
| RST_N | asynchronous, low for at least one CLK cycle | the logic's reset synchroniser releases it on CLK |
| calibration | 27 CLK cycles from RST_N rising to CAL_DONE | logic bench (trim steps 1.5, 1.8 and 2.5 mV) and adc bench |

A transistor-level simulation of the macro must reach each CLK edge in short steps. While CLK
is low and the converter is idle, ngspice's steps grow to the transient's step limit (200 ns in
the project's benches), and the first step after the CLK source's breakpoint can then be long
enough (0.35 ns in one ff_hot record) for the six output flip-flops to settle in their other
state with nothing driving them: the error estimate, which spans the long idle step before it,
does not reject it, and the word reads 0 from then on. The flip-flops themselves hold (latch_hold
bench, 20 ps steps). The adc bench places breakpoints 4, 2, 1, 0.5 and 0.25 ns ahead of every CLK
edge and checks on its records that the last 0.5 ns into each edge is taken in steps of at most
0.25 ns and the first 1 ns after it in steps of at most 0.6 ns; a step limit of about 0.25 ns
around the edges does the same. Read DOUT both before and after each CLK rising edge to see
that the record holds the word.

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
capacitance whose kT/C matches the sampled noise at tt, model bench of the CI run of 2026-12-25, commit a982dca).

## Supply

The analog supply draws its current in two phases of each clock cycle. While CLK is high the six
comparators autozero and the bottom plates track; while CLK is low the conversion runs, and the
comparators are powered off from DONE to the next CLK rising edge. The adc bench gives the
average over whole cycles and over the high phases; the low phase's average follows from the two.

<!-- supply: written by doc/plots/datasheet_table.py -->
| phase, 200 kS/s, 50 % duty | tt | ss_cold | ff_hot |
|---|---|---|---|
| supply power, average over cycles after calibration, ladder off (uW) | 52.6 | 38.7 | 83.1 |
| supply current while CLK is high (uA) | 45.0 | 34.8 | 63.3 |
| supply current while CLK is low, from the two above (uA) | 13.5 | 10.7 | 24.2 |
| VREF power, average (uW) | 1.74 | 1.49 | 1.97 |

From CI run of 2026-12-26, commit 9ef0e1b (adc bench, whole circuit with the extracted slice).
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
| row | limit | unit | tt | ss_cold | ff_hot | least margin | met | source |
|---|---|---|---|---|---|---|---|---|
| 16 DC code-centre inputs after calibration in the same transient: worst code error, typical corner (transistors, extracted LSB slice) (codes_tt) | <= 1 | LSB | 1 |  |  | 0 | yes | whole circuit, extracted slice, bench adc |
| 16 DC code-centre inputs after calibration in the same transient: worst code error at every corner (transistors, extracted LSB slice) (codes) | <= 1 | LSB | 1 | 1 | 1 | 0 | yes | whole circuit, extracted slice, bench adc |
| sampling edge to last output bit, worst conversion (transistors, extracted LSB slice) (latency) | <= 400 | ns | 284.9 | 313.7 | 261.2 | 86.3 | yes | whole circuit, extracted slice, bench adc |
| supply power at 200 kS/s after calibration, ladder off (transistors) (power) | <= 120 | uW | 52.6 |  |  | 67.4 | yes | whole circuit, extracted slice, bench adc |
| supply power at 200 kS/s, stretch goal (transistors) (power_stretch) | <= 60 | uW | 52.6 |  |  | 7.4 | yes (stretch) | whole circuit, extracted slice, bench adc |
| sample clocks from reset release to calibration done, in the whole-circuit transient (transistors) (cal_clocks) | <= 40 | clocks | 27 | 27 | 27 | 13 | yes | whole circuit, extracted slice, bench adc |
| model codes against transistor codes on the 16-level bench, worst difference (agree) | <= 1 | LSB | 1 | 0 | 1 | 0 | yes | model against the whole circuit, extracted slice, bench adc |
| residual LSB-comparator offset after the trim search, 20 mismatch seeds (transistors; pre-trim offset printed beside it) (offset) | -4 to 4 | mV |  | -0.9375 to 0.3375 (20 seeds) | -0.7125 to 0.7875 (20 seeds) | 3.06 | yes | extracted slice, bench offset |
| phase margin of a comparator stage in its autozero (unity-feedback) loop (az_stability) | >= 60 | deg | 80.78 | 79.9 | 80.64 | 19.9 | yes | schematic stage, extracted slice's operating point, bench azloop |
| SNDR on a coherent full-scale sine (model, parameters from block runs at the same corner) (sndr) | >= 35.5 | dB | 36.59 | 35.6 | 36.63 | 0.102 | yes | model, block runs on the extracted slice, bench model |
| worst DNL magnitude, stretch goal (model) (dnl_stretch) | <= 0.3 | LSB | 0.7347 | 1.049 | 0.6996 | -0.749 | no (stretch) | model, block runs on the extracted slice, bench model |
| sample clocks from reset release to calibration done (logic bench) (cal_clocks_logic) | <= 40 | clocks | 27 |  |  | 13 | yes | logic bench (Icarus), bench logic |
| failed checks of the self-checking logic bench around the calibration model (logic_failures) | <= 0 |  | 0 |  |  | 0 | yes | logic bench (Icarus), bench logic |
| outputs unknown after reset in the Icarus reset test (logic_reset_unknown) | <= 0 |  | 0 |  |  | 0 | yes | logic bench (Icarus), bench logic |
| routing violations after the stock OpenROAD flow on sky130_fd_sc_hd (flow_violations) | <= 0 |  | 0 |  |  | 0 | yes | OpenROAD flow, bench flow |
| worst setup slack at the slow and fast Liberty corners with 5% derate (flow_setup) | >= 0 | ns | 8.66 |  |  | 8.66 | yes | OpenROAD flow, bench flow |
| worst hold slack at the slow and fast Liberty corners with 5% derate (flow_hold) | >= 0 | ns | 0.2091 |  |  | 0.209 | yes | OpenROAD flow, bench flow |
| conversions within 30 uV of the MSB comparator's toggle point: worst distance from 31 or 32 (major_carry) | <= 1 | LSB | 0 |  |  | 1 | yes | whole circuit, extracted slice, bench lookahead |
| MSB decisions on the wrong side for inputs 1 to 5 mV from its toggle point, every trim at mid code (DR-19) (msb_decision) | <= 0 |  | 0 |  |  | 0 | yes | whole circuit, extracted slice, bench lookahead |
| least time from a slice's last decision crossing to its own latch strobe, level conversions (DR-7) (strobe_margin) | >= 0 | ns | -46.28 | -95.96 | -37.59 | -96 | no | whole circuit, extracted slice, bench adc |
| codes that change between DONE and the next CLK rising edge, when the logic reads them (DR-3) (dout_hold) | <= 0 |  | 0 | 0 | 0 | 0 | yes | whole circuit, extracted slice, bench adc |
| least vds - vdsat of the comparator's starving devices at the autozero point (DR-5) (starve_margin) | >= 0 | mV | 433.4 | 514.6 | 366.6 | 367 | yes | schematic stage, extracted slice's operating point, bench azloop |
| worst on-resistance of the sampler, network and ladder switches at 0, 0.5 and 1.0 V (DR-4) (switch_ron) | <= 5 | kOhm | 1.548 | 3.635 | 1.22 | 1.36 | yes | schematic, bench switches |
| worst ladder tap error against VREF x m/64 over mismatch samples (DR-10) (ladder_taps) | <= 1 | mV | 0.08393 to 0.3618 (20 seeds) |  |  | 0.638 | yes | schematic, bench ladder |
| input-referred trim step of the LSB comparator, at least 1.5 mV (DR-8) (trim_step) | 1.5 to 2.5 | mV | 1.778 | 1.919 | 1.607 | 0.107 | yes | extracted slice, bench offset |
| least trim step over codes 0..7, 7..8 and 8..15 of the LSB comparator: no bunched codes where node x clamps (DR-8) (trim_even_min) | >= 1.5 | mV | 1.77 | 1.912 | 1.582 | 0.0821 | yes | extracted slice, bench offset |
| largest trim step over codes 0..7, 7..8 and 8..15 of the LSB comparator (DR-8) (trim_even_max) | <= 2.5 | mV | 1.85 | 1.981 | 1.663 | 0.519 | yes | extracted slice, bench offset |
| 16 DC code-centre inputs after calibration: every code exact, as the error budget of one threshold promises (codes_exact) | <= 0 | LSB | 1 | 1 | 1 | -1 | no | whole circuit, extracted slice, bench adc |
| each lower slice's toggle with its last higher group stepping from VREF to VSS just before its release, against static groups, every higher bit 0, slices 2 to 6 (DR-21) (release_shift) | -1 to 1 | mV | -10.11 | -18.64 | -9.172 | -17.6 | no | extracted slice, bench release |
| change of each lower slice's decision time at half an LSB under and over its tap, stepped release against static groups (DR-21) (release_time) | -1 to 1 | ns | 51.27 | 144.8 | 31.67 | -144 | no | extracted slice, bench release |
| each slice's static toggle with its own strobe 30 ns later against the nominal one: the slice has decided at its strobe (DR-25) (late_strobe) | -0.5 to 0.5 | mV | -5.484 | -6.391 | -5.828 | -5.89 | no | extracted slice, bench release |
| LSB-slice toggle shift near VREF/64 and 63 VREF/64, higher groups parked and stepped as in the converter against static groups (DR-17) (top_shift) | -1 to 1 | mV | -1.484 | -1.141 | -1.547 | -0.547 | no | extracted slice, bench topplate |
| least top-plate voltage of the LSB slice from CNV to its strobe, groups as in the converter, inputs 0 V to VREF (DR-17) (top_floor) | >= 0 | V | 0.5566 | 0.5995 | 0.5217 | 0.522 | yes | extracted slice, bench topplate |
| supply less the most top-plate voltage of the LSB slice from CNV to its strobe, inputs 0 V to VREF (DR-17) (top_headroom) | >= 0 | mV | 425.5 | 248 | 597.4 | 248 | yes | extracted slice, bench topplate |
| worst toggle point of the six slices from VREF 2^-k, trimmed at 27 C and 1.8 V, then at -40 C, 85 C, 1.7 V and 1.9 V (DR-19; the specification's 4 mV) (drift) | -4 to 4 | mV | 4.062 |  |  | -0.0625 | no | extracted slice, bench drift |
| worst error of the 63 code boundaries of one slice's network from its measured group ratios, fixed-seed unit mismatch (DR-13; 1.5 mV budget for capacitor ratio and parasitics) (cap_thresholds) | <= 1.5 | mV | 1.601 to 2.59 (20 seeds) |  |  | -1.09 | no | extracted slice, bench cap_ratio |
| output words that change between DONE and reads 1 ns before, 2 ns after and 1 ns past the masters' opening after the next CLK rising edge, 64 codes with 0 and 100 fF added on CNV and on STB (DR-18) (latch_hold) | <= 0 |  | 0 | 0 | 0 | 0 | yes | schematic, bench latch_hold |
| least time from an output flip-flop's slave closing to its master opening as STB falls, 64 codes and four loads (DR-18) (latch_hold_margin) | >= 1 | ns | 2.391 | 2.917 | 2.033 | 1.03 | yes | schematic, bench latch_hold |

Figures from CI run of 2026-12-26, commit 9ef0e1b. Sampled rows give their range over the seeds; the margin is the least distance to the limit, negative where it is missed. The logic and flow rows have no process corner and stand in the tt column.
<!-- end of table -->

The model rows take their parameters from block runs at the same corner: the group ratios of
the worst of 20 fixed mismatch seeds, each slice's toggle point in operating conditions after its
own trim search, the decision delay at half an LSB of overdrive against each slice's time to its
strobe, the sampler's kT/C and the comparator's input-referred noise. The comparator noise is an
estimate from .noise on the schematic comparator chain (ngspice has no periodic noise analysis),
integrated from 100 kHz to 10 GHz and referred through the chain's gain.

## Known limitations

These rows are measured and not met yet; each stands in `signoff/pending` with its reason. Their
figures are the table's, from the CI run of 2026-12-26, commit 9ef0e1b, on the extracted slice;
the last bullet's are from `make crossings` on the extracted slice (2026-12-24, 22:29 UTC).

- The code-15 centre converts to 16 at every corner, within the specification's 1 LSB but not
  exact (row codes_exact). Slice 2 toggles 9.2 to 18.6 mV below its threshold when the higher
  group steps from VREF to VSS before its release, which the start-up trim does not see (row
  release_shift). The same offsets give the model's DNL of 0.70 to 1.05 LSB against the 0.3 LSB
  stretch goal.
- The drawn comparators decide after their own strobes on some conversions (row strobe_margin).
- The drawn network's wiring leaves a code-boundary error of 1.6 to 2.6 mV over 20 seeds against
  a 1.5 mV budget (row cap_thresholds), and the LSB slice's toggle point moves 1.1 to 1.5 mV when
  the higher groups step (row top_shift).
- Trimmed at 27 C and 1.8 V, the thresholds drift up to 4.06 mV over -40 to 85 C and 1.7 to 1.9 V,
  against 4 mV (row drift).
- At the crossings of the ranges with the capacitors at their low corner, the trim step falls to
  1.43 mV a code, under its 1.5 mV floor (`make crossings`, doc/design_review.rst).

## Curves

![model transfer curve, DNL and INL at tt](plots/model_transfer.png)

![model sine spectrum at tt](plots/model_spectrum.png)

![latency and power against corner](plots/corners.png)

![trim step over codes](plots/trim_step.png)

![the slice's layout](plots/slice_layout.png)

The plots are drawn by `doc/plots/datasheet_plots.py` from the run named in their titles, the
layout by `doc/plots/layout_png.py` from `build/gds/slice.gds`.
