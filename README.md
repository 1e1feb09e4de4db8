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

## Results

Each row of the specification with its limit, its worst figure over the three corners (tt,
ss_cold, ff_hot), whether it is met or listed in `signoff/pending`, and what the figure comes
from. Every row at every corner, the project's own rows, margins and curves are in the
datasheet, `doc/datasheet.md`; `make datasheet` writes both tables from a finished `signoff run`.

<!-- results: written by doc/plots/datasheet_table.py -->
| row | limit | worst over the corners | state | from |
|---|---|---|---|---|
| codes_tt | <= 1 LSB | 1 LSB | met | extracted slice |
| codes | <= 1 LSB | 1 LSB (tt) | met | extracted slice |
| latency | <= 400 ns | 313.7 ns (ss_cold) | met | extracted slice |
| power | <= 120 uW | 52.6 uW | met | extracted slice |
| power_stretch | <= 60 uW | 52.6 uW | met | extracted slice |
| cal_clocks | <= 40 clocks | 27 clocks (tt) | met | extracted slice |
| agree | <= 1 LSB | 1 LSB (tt) | met | model against extracted slice |
| offset | -4 to 4 mV | -0.9375 mV (ss_cold) | met | extracted slice |
| az_stability | >= 60 deg | 79.9 deg (ss_cold) | met | extracted slice |
| sndr | >= 35.5 dB | 35.6 dB (ss_cold) | met | model |
| dnl_stretch | <= 0.3 LSB | 1.049 LSB (ss_cold) | missed (stretch goal) | model |
| cal_clocks_logic | <= 40 clocks | 27 clocks | met | logic bench |
| logic_failures | <= 0 | 0 | met | logic bench |
| logic_reset_unknown | <= 0 | 0 | met | logic bench |
| flow_violations | <= 0 | 0 | met | logic flow |
| flow_setup | >= 0 ns | 8.66 ns | met | logic flow |
| flow_hold | >= 0 ns | 0.2091 ns | met | logic flow |

From CI run of 2026-12-26, commit 9ef0e1b; the datasheet (`doc/datasheet.md`) has every row at every corner.
<!-- end of results -->

## Blocks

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
| model of the converter's errors and noise | `model/converter.py`; its parameters from block runs in `itaso/model_params.py` |
| the logic's self-checking bench and reset test (Icarus) | `benches/logic/`, run by `benches/logic.py` |
| the logic's stock OpenROAD flow | `flow/` (config, SDC, per-corner timing), run by `benches/flow.py` |
| datasheet | `doc/datasheet.md`, its table and plots from a run by `make datasheet` |

## Benches

What each bench simulates (the slice is the one drawn by `layout/slice.py`, extracted with
capacitance only, wherever a bench holds it):

| bench | netlist |
|---|---|
| adc | whole circuit: extracted slice, other blocks on their schematics; one transient a corner from reset through the calibration and all 16 levels, with the logic in Icarus throughout |
| lookahead | whole circuit: extracted slice, other blocks on their schematics, calibration off and every trim at mid code |
| offset, topplate, drift, release, cap_ratio | extracted slice; the timing block's edges replayed (pending: slice_bench_drive) |
| model | block runs on the extracted slice (ratios, offsets, delay, sampled noise); comparator noise from `.noise` on the schematic comparator |
| azloop | a schematic copy of the comparator stage at the extracted slice's operating point |
| slice_delay (`signoff/slice.toml`) | extracted slice |
| switches, ladder, timing, latch_hold | schematic |
| logic | Icarus, `rtl/cal_ctrl.sv` |
| flow | the stock OpenROAD flow on sky130_fd_sc_hd |

The slice's own configuration, `signoff/slice.toml`, holds its DRC (KLayout and Magic), LVS and
delay row.

## Set up and run

Needs the tools of the EDA image on PATH (ngspice, Icarus Verilog 13, Yosys, OpenROAD, KLayout,
Python 3) with the sky130A kit under `$PDK_ROOT`, the OpenROAD flow scripts under `$FLOW_HOME`,
jemalloc (Debian's libjemalloc2, on which every ngspice that the benches start runs), and
`signoff`, the sign-off command, which judges every row of the specification. Its last line is the verdict: only SIGNOFF PASS is signed off; SIGNOFF OPEN means
that everything that failed is on the pending list, `signoff/pending`.

```
python3 -m pip install -r requirements.txt
make test
```

`make test` runs the project's unit tests, draws the slice (`make layout`, gdstk), then runs
`signoff run` on the two configurations in `signoff/` side by side, then prints `signoff/pending`.
`.ci/run` installs what is missing, runs the same two commands and prints its wall and CPU
minutes. The CI run of 2026-12-27 (commit 9c4869f, clean clone, empty HOME) took 120 minutes on 8
cores at 2.00 GHz and 845 CPU-minutes: no margin under CI's 120-minute limit, and four times the 30
minutes that the specification aims at (listed in `signoff/pending`); 101 to 104 of those minutes are the
adc bench's transient at each corner. The CI run of 9ef0e1b had taken 73 minutes on a faster
machine.
`make crossings` runs each block's shortest bench at the crossings of the ranges, outside CI.
`make drive` compares the slice benches' stand-in drive (replayed edges, buffered group drive)
with the timing block and the six slices themselves at tt (about 40 minutes, outside CI).

While working, one bench at one corner: `signoff sim signoff/itaso.toml adc --corner tt`.
`make convergence` runs the adc bench at tt at its own reltol and at one three times tighter,
side by side, and compares them (about 70 minutes, outside CI).

## Open items

`signoff/pending` lists every row not met yet and every part of the specification not built yet,
with its reason: the rows that the extracted slice misses (strobe margin, exact codes, the
network's ratios, threshold drift, the top-plate shift, the shift and decision time with the last
higher group stepping before release, the toggle's move with a later strobe, and the slice's delay
under the worst release, which leaves `signoff/slice.toml` open), the benches whose drives still
stand in for blocks, and CI's time. `doc/design_review.rst` gives each design-review
finding with the run that covers it and the runs at the crossings, `doc/failures.md` each design
failure met so far, with its cause and fix, and `doc/interface.md` the clock, reference and power
conditions simulated.
