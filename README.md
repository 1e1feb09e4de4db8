# ITASO

ITASO is a 6-bit, 200 kS/s asynchronous SAR ADC for SKY130 (1.8 V, 1.7 to 1.9 V, -40 to 85 C,
input 0 to a 1.0 V reference) that calibrates itself at start-up. It is the fast received-power
and laser-bias monitor of an optical-link transceiver: its result is ready well within a
microsecond of the sampling edge, and the sampling clock is its only clock.

It is built as an asymmetric Hopfield network: one autozeroed, current-starved inverter
comparator per bit, each behind its own 64-unit switched MIM network whose groups the higher
bits' decisions switch, after the MSB-2 and MSB-3 generation circuits of "ADC and DAC Design
Based on Classical Mathematics" (doctoral dissertation, Gunma University, 2023), Part 1,
Chapters 3 to 5. All six slices are one cell with their group inputs tied. Each slice latches
its own decision at its own tap of a replica line of comparator stages and is held until the
tap before it (the line's first tap for the MSB, the slice above's strobe for the others), so
the decisions ripple MSB to LSB with no clock. A slice's group in the lower slices waits at VREF
until its bit is latched. At start-up a small SystemVerilog block trims each comparator's offset by a
successive search against a switched resistor ladder.

## Block diagram

```
VIN ────┐ sampler (TG)            VREF ─┬─ ladder (res_high_po, on only while CAL) ── TAP ─┐
        └─────────────┬──────────────────────────────────────────────────────────────────┘
                  BUS │ bottom plates of all six networks while tracking
   ┌──────────────────┼────────────────┬────────────────┬──────── ... ───────┐
   │ slice 1 (MSB)     │ slice 2         │ slice 3         │      slice 6 (LSB) │  each: 64-unit MIM network,
   │ g1=1              │ g1=D1 g2=1      │ g1=D1 g2=D2 g3=1│ g1..5=D1..5 g6=1   │  its switches, 4-bit trim,
   │ REL=REL1          │ REL=STB1        │ REL=STB2        │ REL=STB5           │  3-stage autozeroed comparator,
   └──── DF1 ──────────┴──── DF2 ────────┴──── DF3 ... ────┴────────────────────┘  bit latch on its own STBk
   DL1..DL6 ──► output flip-flops (on STB) ──► DOUT[5:0], DONE
   CLK ──► timing (replica line) ──► EN AZ1 AZ2 AZ3 SMP CNV REL1 STB1..STB6 STB DONE
   bias ──► VBN VBP                cal_ctrl (SystemVerilog) ──► CAL TAP[5:0] TRIMk[3:0] CAL_DONE
```

| block | file |
|---|---|
| sampler | `cells/sampler.spice` |
| slice: network, trim, comparator, decision gate, bit latch | `cells/slice.spice`, `cells/cdac.spice`, `cells/trim.spice`, `cells/comparator.spice` |
| calibration ladder | `cells/ladder.spice` |
| timing and replica strobe line | `cells/timing.spice` |
| output flip-flops | `cells/latches.spice` |
| bias | `cells/bias.spice` |
| top | `cells/itaso.spice` |
| calibration logic | `rtl/cal_ctrl.sv` |
| slice layout (gdstk; the GDS goes to `build/gds/`) | `layout/slice.py` |
| sizing tables (gm/ID, starved-inverter delay, switch R_on, res_high_po) | `sizing/tables.py` writes `sizing/tables/*.csv` |

## Results

Figures come from the CI run of 2026-12-24 (`.ci/run` on a clean clone of commit 77610f4, started
18:51 UTC), whose `signoff run signoff/itaso.toml` simulates the extracted slice (the layout of
`layout/slice.py`, capacitance only) wherever a bench holds the slice, and the other blocks on
their schematics. Corners: tt (1.8 V, 27 C), ss_cold (1.7 V, -40 C), ff_hot (1.9 V, 85 C). Rows
marked "pending" fail and stand in `signoff/pending` with their reason; the model rows (SNDR,
agreement, DNL) wait for the model. The slice's own configuration, `signoff/slice.toml`, passed
DRC (KLayout and Magic), LVS (337 devices, 33 ports) and its delay row in a separate
`signoff run` of the same afternoon (SIGNOFF PASS).

| figure | specification | tt | ss_cold | ff_hot | source, run |
|---|---|---|---|---|---|
| worst code error, 16 code-centre inputs after calibration (LSB) | <= 1 | 1 | 1 | 1 | extracted slice, adc |
| the same, exact as the error budget promises (pending) | 0 (project) | 1 | 1 | 1 | extracted slice, adc |
| latency, CLK falling to DONE rising (ns) | <= 400 | 284.9 | 313.6 | 261.1 | extracted slice, adc |
| supply power, 200 kS/s, ladder off (uW); leaves out the calibration logic and its buffers | <= 120 at tt (stretch 60) | 52.6 | 38.6 | 83.1 | extracted slice, adc |
| calibration clocks after reset | <= 40 | 27 | 27 | 27 | extracted slice, adc |
| strobe margin, last decision to its strobe (ns) (pending) | >= 0 (project, DR-7) | -40.8 | -96.0 | -37.9 | extracted slice, adc |
| words changed between DONE and reads 2 ns before and 20 ns after the next CLK rise (pending) | 0 (project, DR-3, DR-18) | 0 | 2 | 1 | extracted slice, adc |
| trims found, slice 1..6 | | 7,7,7,7,7,7 | 5,5,5,5,5,3 | 9,8,8,8,8,8 | extracted slice, adc |
| residual LSB-comparator offset, 20 seeds (mV) | within +-4 | | -0.96 to 0.34 | -0.69 to 0.79 | extracted slice, offset |
| pre-trim offset, 20 seeds (mV) | printed | | 1.33 to 8.95 | -4.11 to 7.11 | extracted slice, offset |
| residual in operating conditions, groups parked and stepped, 20 seeds (mV) | printed (DR-20) | | -2.74 to -0.20 | -2.29 to -0.60 | extracted slice, offset |
| trim step, average and least to largest over codes 0..7, 7..8, 8..15 (mV) | 1.5 to 2.5 (project, DR-8) | 1.78 (1.77 to 1.84) | 1.92 (1.91 to 1.97) | 1.61 (1.59 to 1.66) | extracted slice, offset |
| toggle shift, groups stepped against static, near VREF/64 and 63 VREF/64 (mV) (pending) | within +-1 (project, DR-17) | -1.48 | -1.14 | -1.55 | extracted slice, topplate |
| top plate's least voltage / headroom to the supply (V / mV) | >= 0 / >= 0 (project, DR-17) | 0.557 / 426 | 0.600 / 248 | 0.522 / 597 | extracted slice, topplate |
| worst threshold drift after a 27 C, 1.8 V calibration, -40..85 C and 1.7..1.9 V (mV) (pending) | within +-4 (project, DR-19) | 4.06 | | | extracted slice, drift |
| worst code-boundary error from the network's ratios, 20 seeds (mV) (pending) | <= 1.5 (project, DR-13) | 1.60 to 2.59 | | | extracted slice, cap_ratio |
| output words lost through the CLK rising edge, 64 codes, 0 and 100 fF on CNV and STB | 0 (project, DR-18) | 0 | 0 | 0 | schematic, latch_hold |
| slave closing to master opening (ns) | >= 1 (project, DR-18) | 2.39 | 2.92 | 2.03 | schematic, latch_hold |
| autozero-loop phase margin, worst stage (deg) | >= 60 | 80.8 | 79.9 | 80.6 | extracted slice, azloop |
| starving-device margin vds - vdsat (mV) | >= 0 (project, DR-5) | 433.4 | 514.6 | 366.6 | extracted slice, azloop |
| switch R_on at 0, 0.5, 1.0 V, worst (kOhm) | <= 5 (project, DR-4) | 1.55 | 3.64 | 1.22 | schematic, switches |
| ladder tap error, 20 seeds (mV) | <= 1 (project, DR-10) | 0.36 | | | schematic, ladder |
| conversions within 30 uV of the MSB toggle point: distance from 31 or 32 (LSB) | <= 1 (project, DR-11) | 0 (14 conversions) | | | extracted slice, lookahead |
| MSB decisions on the wrong side 1 to 5 mV from its toggle point, trims at mid code | 0 (project, DR-19) | 0 (8 conversions) | | | extracted slice, lookahead |
| slice delay at half an LSB from its release (ns) | <= 35 (plan) | 31.4 | 34.9 | 29.0 | extracted slice, slice_delay of `signoff/slice.toml` |

The azloop bench opens each stage's loop in a copy of the comparator on the schematic and checks
that its operating point agrees with the extracted slice beside it (op_agree_mv). Empty cells were
not yet reported when this table was written; `signoff run` prints every figure.

## Set up and run

Needs the tools of the EDA image on PATH (ngspice, Icarus Verilog, Yosys, Python 3) with the
sky130A kit under `$PDK_ROOT`, and `signoff`, the sign-off command, which judges every row of the
specification. Its last line is the verdict: only SIGNOFF PASS is signed off; SIGNOFF OPEN means
that everything that failed is on the pending list, `signoff/pending`.

```
python3 -m pip install -r requirements.txt
make test
```

`make test` runs the project's unit tests, draws the slice (`make layout`, gdstk), then runs
`signoff run` on every configuration in `signoff/`, then prints `signoff/pending`. On 8 cores the
whole-circuit transient on the extracted slice takes 69 to 73 minutes a corner, and the whole run
97 minutes (CI, 2026-12-24), against the 30 minutes aimed at. `.ci/run` installs what is
missing and runs the same two commands. `make crossings` runs each block's shortest bench at the
crossings of the ranges, outside CI.

While working, one bench at one corner: `signoff sim signoff/itaso.toml adc --corner tt`.

## Open items

`signoff/pending` lists every row not met yet and every part of the specification not built yet,
with its reason: the Python model (SNDR, DNL and the model's agreement with the transistors), the
logic's own bench and flow, the datasheet, and the rows that the extracted slice misses (strobe
margin, exact codes, the output word at the clock edge, the network's ratios, threshold drift and
the top-plate shift). `doc/design_review.rst` gives each design-review finding with the run that
covers it and the runs at the crossings, `doc/failures.md` each design failure met so far, with
its cause and fix, and `doc/interface.md` the clock, reference and power conditions simulated.
