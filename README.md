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

All figures come from the schematic (no layout is drawn yet), from `signoff sim` runs of
2026-12-24 on the design as committed here; CI's `signoff run` of the same day gave the same
adc and lookahead figures (SIGNOFF OPEN, 17 of 25 rows met, the other 8 on the pending list). Corners: tt (1.8 V,
27 C), ss_cold (1.7 V, -40 C), ff_hot (1.9 V, 85 C). The model rows (SNDR, DNL, agreement) wait
for the model and stand in `signoff/pending`.

| figure | specification | tt | ss_cold | ff_hot | run |
|---|---|---|---|---|---|
| worst code error, 16 code-centre inputs after calibration (LSB) | <= 1 | 0 | 0 | 0 | adc |
| latency, CLK falling to DONE rising (ns) | <= 400 | 250.5 | 275.3 | 230.2 | adc |
| supply power, 200 kS/s, ladder off (uW) | <= 120 at tt (stretch 60) | 46.6 | 33.3 | 73.6 | adc |
| calibration clocks after reset | <= 40 | 27 | 27 | 27 | adc |
| strobe margin, last decision to its strobe (ns) | >= 0 (project, DR-7) | 18.4 | 17.8 | 18.3 | adc |
| codes changed between DONE and the next CLK rise | 0 (project, DR-3) | 0 | 0 | 0 | adc |
| trims found, slice 1..6 | | 10,7,7,7,7,7 | 10,7,7,7,6,7 | 10,7,7,7,7,7 | adc |
| VREF power (uW) | | 1.40 | 1.19 | 1.64 | adc |
| whole-circuit transient, wall minutes with other runs sharing the machine | | 37 | 41 | 37 | adc |
| residual LSB-comparator offset, 20 seeds (mV) | within +-4 | | -0.61 to 0.20 | -0.79 to 0.66 | offset |
| pre-trim offset, 20 seeds (mV) | printed | | 0.39 to 1.14 | 0.86 to 2.20 | offset |
| trim step, average and least to largest of codes 0..7, 7..8, 8..15 (mV) | 1.5 to 2.5 (project, DR-8) | 1.84 (1.84 to 1.85) | 1.94 (1.94 to 1.97) | 1.71 (1.68 to 1.78) | offset |
| autozero-loop phase margin, worst stage (deg) | >= 60 | 80.0 to 80.9 over the three corners | | | azloop |
| starving-device margin vds - vdsat (mV) | >= 0 (project, DR-5) | 366.6 to 514.6 over the three corners | | | azloop |
| slice delay at half an LSB, worst of MSB from CNV and held LSB from release (ns) | <= 35 (plan) | 20.1 | 23.4 | 24.8 | slice_delay |
| switch R_on at 0, 0.5, 1.0 V, worst (kOhm) | <= 5 (project, DR-4) | 1.55 | 3.64 | 1.22 | switches |
| ladder tap error, 20 seeds (mV) | <= 1 (project, DR-10) | 0.36 | 0.37 | 0.35 | ladder |
| conversions within 30 uV of the MSB toggle point: distance from 31 or 32 (LSB) | <= 1 (project, DR-11) | 0 (14 conversions) | | | lookahead |

## Set up and run

Needs the tools of the EDA image on PATH (ngspice, Icarus Verilog, Yosys, Python 3) with the
sky130A kit under `$PDK_ROOT`, and `signoff`, the sign-off command, which judges every row of the
specification. Its last line is the verdict: only SIGNOFF PASS is signed off; SIGNOFF OPEN means
that everything that failed is on the pending list, `signoff/pending`.

```
python3 -m pip install -r requirements.txt
make test
```

`make test` runs the project's unit tests, then `signoff run` on every configuration in
`signoff/`, then prints `signoff/pending`. The whole run took 35 minutes on 8 cores (CI,
2026-12-24); the whole-circuit transient alone takes 31 to 35 minutes a corner. `.ci/run` installs what
is missing and runs the same two commands.

While working, one bench at one corner: `signoff sim signoff/itaso.toml adc --corner tt`.

## Open items

`signoff/pending` lists every row not met yet and every part of the specification not built yet,
with its reason: the Python model (SNDR, DNL and the model's agreement with the transistors), the
logic's own bench and flow, the layout of the LSB slice, the planted faults, the runs at the
crossings of the ranges, and the datasheet. `docs/review.md` gives the state of each design-review
finding, and `docs/failures.md` each design failure met so far, with its cause and fix.
