# Design failures

Each entry is a failure met while building ITASO, with its cause and its fix. Figures name the
run that showed them. All come from the schematic unless they say otherwise.

## Trim search leaves a one-sided residual

The successive search on the 4-bit trim code keeps a bit while D_k = 1, so it stops on the last
code whose threshold lies below the calibration tap. The residual after the search therefore lies
in [-step, 0), not within half a step, as the plan assumed. At the largest step (2.5 mV) that is
up to 2.5 mV of residual on every comparator, the same sign on all six.

Fix: the trim array has one extra unit (`XCH` in `cells/trim.spice`) that takes half a step off the
threshold only while CAL is high. The search then centres on the tap, and the residual in
operation lies within half a step. The offset bench shows it (residual_mv beside trim_step_mv).

## Ladder tap error from the resistor heads

DR-10 sized the ladder's units by body area (15 um2). The contact heads of res_high_po carry their
own mismatch (6.3 % um^0.5 / sqrt(w) in the kit), which a longer body does not dilute, so a narrow
unit of that area still misses the 1 mV budget: `sizing/tables/res_high_po_tt.csv` gives 1.1 mV
at 3 sigma on the mid tap for a 0.69 x 24 um unit (16.6 um2).

Fix: units of w = 2.85 um and l = 32 um from the same table (0.47 mV), where the head term falls
with width. The ladder bench holds every tap within 1 mV over 20 mismatch samples.

## Calibration logic ran twice in the whole-circuit deck

A `run` line in the `.control` block of the first co-simulation deck started a second transient.
The Icarus library of d_cosim runs once in an ngspice process, so the second run saw the logic
stopped and every output at 0.

Fix: each deck that holds the logic runs exactly one transient. The adc bench starts one ngspice
process a corner.

## Logic outputs stuck at 0

ngspice lowers the case of d_cosim's sim_args, and a compiled file that d_cosim cannot find leaves
every output of the logic at 0 with no error, so every trim sat at code 0.

Fix: the name of the compiled logic stays relative and lower case (`benches/cal_logic.inc`), and
each deck compiles `rtl/cal_ctrl.sv` into its own run folder before the transient.
`benches/cosim_check.sp` checks the trims that the logic finds on comparator models.

## Network switches off near full scale at ss_cold

DR-4 was applied to the sampler, but the network's own BUS and VREF gates were first drawn at
w = 1 um. At ss_cold their on-resistance near 1.0 V reached 19.6 kOhm (switches bench at ss_cold),
against the 5 kOhm row.

Fix: the BUS gate is an nfet_01v8_lvt of 2 um beside a pfet_01v8_lvt of 6 um, and the VREF gate's
pfet is 6 um, sized from `sizing/tables/ron_ss_cold.csv`. The switches bench now reads every
network switch, with a worst figure of 3.6 kOhm at ss_cold.

## Switch bench read leakage as resistance

The first network switch probes left the unused VREF pin at VDD. At ff_hot the off lvt pfet leaked
into the probed node and the bench reported 38 kOhm for a 0.8 kOhm ground switch.

Fix: each probe ties the pins of the switches that stay open to the probed level, so that only the
switch under test carries the 1 mV of the probe.

## Whole-circuit transient too slow for CI

The first adc run, with `tran 1n` (ngspice then limits the step to 1 ns) and reltol = 1e-4, reached
3.6 us of simulated time in 4 minutes at tt: about 5 hours for the 256 us record.

Fix: the adc deck sets a 200 ns step limit, reltol = 1e-3 (the codes need 1 mV, not the offset
bench's 0.1 mV) and the KLU solver, and the record was cut to one clock before reset and 29
calibration clocks. A 12 us piece of the record ran in 119 s against 195 s with a 20 ns limit
and the default solver, and the offset and ladder benches keep reltol = 1e-4.

On the extracted slice the record still took 62 to 65 minutes a corner, 44,883 accepted points
at tt, and the calibration's 27 clocks cost as much as the levels' 16. Every clock period is a
whole conversion whatever the calibration is doing: the six comparators and the timing block
power up and autozero at CLK rising (about 200 points in its first 8 ns), and some 30 edges of
the conversion take 15 to 35 points each (about 800). What makes each of those edges cost so
many points is the logic's XSPICE devices: with any of them in the circuit, ngspice lowers the
transient's truncation-error factor trtol from 7 to 1 for the whole circuit. The first 4 us of
the deck took 1,156 accepted and 529 rejected points (79 s) with trtol at 1 and 309 and 109
points (42 s) with ngspice's own 7 (`set xtrtol=7`, scratch runs of 2026-12-25 at tt). trtol = 1
is the accuracy every adc record has had, so it stays (DR-27: at trtol = 7 the same deck
calibrated to other trims and misread three codes).

A first fix ran the calibration and the first six levels in one transient and the other ten in
two transients side by side, started when CAL_DONE rose, each after a conversion of the level
before its first, with the logic's outputs held as DC. It saved little (53 to 55 minutes a corner
against 43 to 46 for the single transient with two runs on the machine, DR-26), and ten levels
were then converted with no calibration logic in their transient, which the specification's
first row ("after calibration in the same transient") does not allow. The bench is one
transient a corner again, from reset through all 16 levels with the logic co-simulated
throughout, and it fails if CAL, TAP, a trim or CAL_DONE moves after CAL_DONE. What stays from
that work: the reset is released before the first CLK edge and the first level follows CAL_DONE
at once (the old record spent three clocks on a conversion before reset and two spare ones).

## Lower slices turned too late after a higher bit changed

The plan lets every slice resolve from CNV against the higher bits as they stand, and re-resolve
when one of them changes (look-ahead). The first whole-circuit adc run at tt read codes 32, 33, 40
and 47 as 48 (code_err_lsb 16). Cause: against a wrong higher bit a lower slice's first stage swings
to a rail; once the bit changes, only gm times the final overdrive brings it back, and at half an
LSB that is slow. A scratch copy of the slice_delay deck at tt, with the LSB slice's MSB group turned
from 0 to 1 15 ns after CNV (input half an LSB below VREF x 33/64), saw the first stage's output
walk back from 1.76 V over 131 ns, about four taps of the replica line. Doubling the bias to
1.4 uA, the first attempt, could not close that gap: the walk-back scales with the stage's gm, and
the replica line that sets the strobes sped up with it.

Fix: each slice below the MSB is held from CNV until the strobe of the slice above (its REL input):
the first stage's output is clamped near mid-rail by a small diode-connected load and stages 2 and
3 stay autozeroed (`cells/comparator.spice`, `cells/slice.spice`). Released, the slice decides as
a fresh comparison against latched higher bits: 12.0 ns at tt and 9.6 ns at ss_cold from REL in
the slice_delay bench, with the same wrong MSB group during the hold. A slice therefore resolves
once, never re-resolves, and the plan's look-ahead sentence no longer describes the circuit. The
latency is unchanged, since the strobes were already one tap of the line a slice.

## Strobe margin read the comparators' clearing

The first strobe_margin_ns sought each slice's last decision crossing in a window that ran past
the output strobe, into the time when EN-off clears the comparators, so a correct conversion
could read as a decision after its strobe. Fix: each window ends at the output strobe
(`itaso/measure.py`, strobe_margin); `tests/test_measure.py` holds a crossing after the window's
end (not counted) and a decision that moves after its strobe (a negative margin).

## Look-ahead conversions before the bias had settled

The look-ahead bench's first conversions came before the bias lines had settled from power-up,
so they did not run at the currents the converter runs at. Fix: the bench's first CLK rising
edge is at 4 us.

## Trim codes bunched at the low end

The trim plates charge node x, which is reset to VSS while AZ is high; at code 0 every plate steps
down by VDD. With 27 units at x the offset bench measured 1.44 to 1.59 mV a code at ss_cold over
20 seeds, under the 1.5 mV of DR-8, and with fewer units the step did not grow as the ratio said
it should. A review run at ff_hot with 23 units at x showed the cause: x fell to about -1.2 V,
where the reset switch and its junction clamp it, so codes 0 to 3 moved the threshold by only 0.2
to 0.5 mV each and the step from 7 to 8 reached 5.4 mV. The average over 15 codes, all that the
offset bench printed, hid it; a search ending beside mid-range could leave more than 4 mV.

Fix: node x carries about 90 units (a 9.6 x 9.6 um capacitor to VSS) and couples to the top plate
through three units, so it swings at most 0.32 V below VSS (`cells/trim.spice`). The offset bench
now prints the step over codes 0..7, 7..8 and 8..15, and two project rows hold each of them within
the 1.5 to 2.5 mV of DR-8 (trim_even_min, trim_even_max).

## Slice benches ran on an ideal bias

The slice_delay, offset and azloop benches fed the slice from an ideal 1.4 uA current, while the
bias block gives (VREF - VGS)/R, about 1.0 uA at ss_cold (timing bench), so their slow-corner
figures were too fast. The offset bench also released its held comparator 100 ns after CNV and
strobed it 50 ns later, where the converter releases the LSB slice five taps after CNV (about
180 ns at tt) and strobes it one tap later. Fix: the three benches take their bias from the bias
block on VREF, and the offset bench's release and strobe follow the replica line's taps at tt.

## MSB slice kicked the wrong way by its own group switching

With calibration off and every trim at mid code, the look-ahead bench found no MSB toggle point
within 5 mV of VREF/2: 0.495 V converted to 32. A scratch run of the slice_delay deck at tt, 3 mV
below the MSB threshold, showed why: as CNV switches the groups, the first stage's output jumps
30 mV the wrong way, the chain follows it, and the decision turned back only 37 ns after CNV,
after the slice's own strobe (35.5 ns after CNV at tt). The MSB's trim (10 where every other
slice found 7) was cancelling that race, not an offset.

Attempt 1 held the MSB slice as the others, from CNV until its own strobe's first tap, 6 ns later
at tt. In the adc bench the MSB trim moved from code 10 to 4 at tt and 1 at ss_cold, and at ss_cold
the MSB comparator turned to the wrong side 25 ns after its strobe on code 31. A 6 ns hold releases
the second stage before its autozero loop (unity gain near 36 MHz, azloop) has settled again, so the
release added a large, corner-dependent offset. It was withdrawn.

Fix: the replica line has one more tap at its head, REL1, and the MSB slice is held from CNV until
it, about 36 ns at tt, as long as slice 2 is held (`cells/timing.spice`, `cells/itaso.spice`). Every
slice now decides once from its release, against latched higher bits. The latency grows by one tap.
On the extracted slice the look-ahead bench found every one of 8 conversions 1 to 5 mV either
side of the MSB toggle point on the input's side (row msb_decision), and the adc bench found the
MSB's trim at 7 like the others at tt (CI run of 2026-12-24).

## Lower slices' top plate below VSS near full scale

The lower slices started each conversion with their unresolved higher groups at VSS. At the code-63
centre slice 6's top plate fell to -0.32 V for the 20 ns before D1 arrived (review of the first
circuit). Fix: a slice's DF output, which drives its group in every lower slice, parks at VREF
until the slice's bit is latched, then carries the bit (`cells/slice.spice`); calibration still
forces it to VSS. The top plate then stays between V_T - VREF/64 and V_T + VREF at any input: 0.51
to 1.43 V at ff_hot and 0.58 to 1.54 V at ss_cold (topplate bench).

## Release inside the higher group's switching step

With the groups parked at VREF, the topplate bench at ff_hot found the LSB slice's toggle point near
VREF/64 2.9 mV above the same run with static groups, and no shift near 63 VREF/64. Parking the
groups SAR-wise instead (VREF only while the bit above is latched) halved the top plate's excursion
and gave the same 2.9 mV, so the excursion was not the cause. Near VREF/64 every higher bit is 0,
so group 5 turns from VREF to VSS just after STB5, which is also the LSB slice's release: the slice
was released inside that step. Moving the bench's group steps 5 ns ahead of the strobes took the
shift to -0.3 mV. The review of the first circuit had blamed the same kind of shift near full scale
on junction leakage; with the groups then parked at VSS, it was the same coincidence at the other end.

Fix: each slice's hold ends about 6 ns after its REL (a 60 um res_high_po fall delay,
`slice_fdlyl` in `cells/slice.spice`), after the bit above has turned its group. The topplate bench
gives a shift of -0.33 mV at ff_hot and -0.70 mV at ss_cold (row top_shift, within 1 mV).

## Output word lost before the next clock edge

In the adc bench at ff_hot, with the MSB hold of attempt 1 above, code 55 was right at DONE and
read as 2 at the next CLK rising edge (dout_hold_errors 1), and a later review converted 12 DC
inputs the project never used: 3 of 36 words were right at DONE and wrong at the next CLK rise
(tt 12 as 0 and 51 as 50, ff_hot 51 as 48), only 1-bits falling. Cause (DR-18): on CLK rising, STB
and CNV fall together, and each output flip-flop's master opened on the same clock edge that
closed its slave, while DL (m AND CNV) fell up to 0.5 ns before the slave had closed; any wire on
CNV or STB could tip that race. The latch_hold bench (64 codes, 0 and 100 fF added on CNV and on
STB, 20 ps steps) lost no word on the old clocking at any corner but found both pass gates on
together for 0.22 to 0.32 ns.

An earlier attempt gave the slaves the early phases and the masters the late ones and seemed to
lose whole words in the adc bench (all six outputs falling about 1 ns before the bench's CLK
crossed, while the saved STB still read high). The latch_hold bench at 20 ps steps does not
reproduce that, and the adc deck's 200 ns step limit and its co-simulated logic, which can roll
the analog time back, make an edge's timing in its record untrustworthy there.

Fix: the masters take their own clock from the slaves' clock through an RC fall delay (20 um of
res_high_po on a 4/4 um lvt gate, `latches_fdly` in `cells/latches.spice`), so each slave closes
2.0 (ff_hot) to 2.9 ns (ss_cold) before its master opens, whatever the load on CNV and STB (rows
latch_hold and latch_hold_margin). The adc bench now also reads DOUT 2 ns before and 20 ns after
each CLK rising edge (at + 2 ns STB has not yet fallen at any corner).

On the extracted slice the adc bench then lost the word 63 at ff_hot and two words at ss_cold in
the CI run of 2026-12-24, all six outputs falling together within one time step while CLK and
STB had not moved, as in the earlier record, and a scratch run at reltol 3e-3 lost three such
words at tt. The next entry shows that those losses were the simulator's.

## The word lost at the clock edge was the simulator's

The adc deck of commit 9ff19c7 at ff_hot, run to 161.3 us with the output flip-flops' nodes
saved, lost the word 63 at the CLK rising edge after its conversion, as in CI: it read 63 2 ns
before the edge and 0 from then on. Idle while CLK was low, the simulator reached the CLK
source's breakpoint in a step of 157 ns and took a first step of 0.354 ns after it. In that one
step all six masters' storage nodes went from 1.9 to 0.1 V and the slaves and DOUT followed,
while the masters' inputs (DL at 1.9 V), their clocks (CM at 1.86 V, STB and CNV at 1.9 V) and the
buffered CLK (still at 0 V) held. Nothing drove the cells: Newton's iteration settled on their
other stable state, which a step that long allows, and the truncation-error estimate, which
spans the 157 ns step before, passed it. The same deck with the logic's outputs replayed as PWL
sources through the same kit buffers in place of the co-simulation (trtol = 1 as before, no
XSPICE device left) took the same steps into that edge (34,017 points against 34,015) and lost
the same word, so the co-simulation plays no part (scratch runs of 2026-12-25, 50 and 53
minutes). The flip-flops are not at fault: they hold every word with 2.0 to 2.9 ns of margin
at 20 ps steps (latch_hold).

Fix: the adc decks place breakpoints 4, 2, 1, 0.5 and 0.25 ns ahead of every CLK source edge, so
that the simulator comes into each edge in short steps and the error estimate after it spans
them, and the bench checks on each record that the last 0.5 ns into every edge is taken in steps
of at most 0.25 ns and the first 1 ns after it in steps of at most 0.6 ns (about 45 more points
a clock period, 4 %). The replayed deck with these breakpoints and nothing else changed came into
the same edge in steps of 20 to 400 ps and held the word 63 there, 2 ns before the edge and 2
and 20 ns after it (scratch run of 2026-12-25, 46 minutes). The datasheet says what a simulation
of the macro needs at that edge.

## Trim half step five times too large in the drawn slice

On the first extracted slice the offset bench at tt found a residual of 3.58 mV after the trim
search, against 0.25 mV on the schematic. The extraction held 11.2 fF between the half-step
plate's net (ph) and the trim node x, beside the 2.65 fF unit that should carry the half step:
the two nets' met2 spines ran side by side the height of the slice, one empty slot apart. The
search, which runs with the half step in, then centred the threshold two codes away from where it
sits once CAL falls. Fix: the layout script draws VSS met2 in the slots beside the spine of node x,
tied to every VSS track that crosses it (`shield_spine` in `layout/slice.py`). Node x then carries
about 75 fF of wiring to VSS, so its capacitor to VSS shrank from 9.6 to 8 um a side to keep the
step: 1.83 mV a code and a residual of -0.32 mV at tt on the extracted slice (offset bench).

## Network ratios in the drawn slice

The cap_ratio bench on the first extracted slice gave a worst code-boundary error of 3.10 mV with
no mismatch (r6 2.9 % high, mid-scale -1.77 mV), against a 1.5 mV budget. The wiring between the
top plate and each group's bottom-plate net was 0.21 fF a unit on group 1 and 0.30 to 0.31 fF on
groups 5 and 6 and the dummy: the end units of each row saw the top strap on one side only, the
central top spine ran beside the middle units and over the bottom-plate tracks, and the tracks of
later-sorted nets sat nearer the next row's top plates. Attempt 1 runs the strap past the end
units, puts a met4 rib on the top net in every gap and a VSS met2 sheet under the spine's
crossings: 1.88 mV, and the slice still passes its own configuration. Attempt 2 added
equal-depth bottom-plate stubs and a VSS track under each row: 1.26 mV, but the slice's delay at
ss_cold rose to 35.46 ns against its 35 ns row, because the ratio error had been adding about
1.8 mV of overdrive to the MSB's half-LSB input there (about 1 ns a mV). Attempt 1 stands; the row
cap_thresholds is on the pending list.

## The drawn slice decides more slowly

The slice_delay bench gave 31.4 / 34.9 / 29.0 ns (tt / ss_cold / ff_hot) on the extracted slice
against 20.4 / 22.8 / 25.4 ns on the schematic without wire loads; the first drawings reached 42 to
150 ns, some with wrong decisions. Coupling onto the top plate from AZ1 and AZ1B, kicks onto the
held starving gate ng1 and long hold lines gave the comparator sub-mV offsets at which half an LSB
of overdrive decides late. The layout script now keeps the comparator's coupling capacitors in its
own block beside each stage, gives the high-impedance nets grounded or empty neighbour tracks,
matches the autozero switches' drops, and spaces the channel tracks 0.9 um apart. Parallel units
are drawn as fingers, not as one wide device: the kit's models are binned by width, and one wide
device moved the comparator's operating point by 23 mV (azloop's op_agree_mv).

Still open: in the adc bench on the extracted slice the comparators of slices 2, 3 and 5 turned 25
to 96 ns after their own strobes on some conversions (strobe_margin_ns -40.8 / -96.0 / -37.9 at
tt / ss_cold / ff_hot), and the code-15 centre read 16 at every corner. The replica line's taps
(about 36 ns at tt) were set for the schematic's 20 to 25 ns decisions (rows strobe_margin and
codes_exact, pending).

## Slices below the MSB toggle low when their higher groups step

The model bench measures each slice's toggle point in operating conditions after its own trim
search, with its higher groups waiting at VREF and taking their bits at their strobes. With every
higher bit 0, so that every higher group steps from VREF to VSS before the slice is released,
slice 2 toggled 10.0 / 17.8 / 9.1 mV below its tap (tt / ss_cold / ff_hot), slice 3 8.6 / 12.0 /
7.7 mV, and the lower slices less; with every higher bit 1 (no group steps) the same slices were
within 0.1 to 3 mV (model bench on the extracted slice, signoff sim of 2026-12-24 at 22:36 UTC).
The trim search runs with the higher groups held at VSS, so it does not see the steps. This is
why the code-15 centre (242.2 mV) reads 16 at tt in the whole-circuit transient: slice 2 decides
against 240 mV in place of 250 mV. The model takes both offsets, interpolated on the share of
the groups that step, and gives SNDR 37.1 / 36.4 / 37.2 dB and a worst DNL of 0.64 / 1.05 / 0.59
LSB. Calibrating in operating conditions would move the error to the other end of the range; the
steps' effect on the held comparator has to be removed at its source (not done yet: rows
codes_exact and, as a stretch goal, dnl_stretch).

## The hold mended at its source: not landed, because the drawn comparator is still deciding at its strobe

Two causes lie behind the toggle shift of the section above. While HOLD is high, the first stage sits
up to 0.44 V off its trip point and sinks its whole current into the clamp, so O1 waits at a level
that follows the top plate; and the drawn comparator recovers from that error about four times more
slowly than its schematic. We tried to take the history out at its source and to speed the drawn
comparator up, in seven designs. Each was judged by the release bench (benches/release.py, signoff
sim of 2026-12-26, nominal devices), which finds each slice's toggle point with its last higher group
stepping just before its release against static groups, the change of its decision time at half an
LSB, and its static toggle with its own strobe 30 ns later (rows release_shift, release_time and
late_strobe). The designs are kept on the branch wip/hold-at-source; none is in the slice.

1. O1 floating while held, the stage's output (o1s) on the clamp through a gate. The top plate no
   longer reached O1, but O1 floated 0.11 V under o1s, and at release the two shared a 45 mV kick:
   the toggle moved 4.4 mV with the strobe 30 ns later, and the trims went to 11 (schematic, tt).
2. O1 on a second, equal diode load that carries no stage current. On the schematic at tt the
   stepped shift was within 0.17 mV and the late-strobe move 0.5 to 0.67 mV. Drawn, O1 took a 32 mV
   kick at release: its wiring saw 2.69 fF of HOLDB and 1.97 fF of HOLD, and HOLD's 4 ns fall let
   the clamps absorb one edge and not the other (trim 14).
3. One nfet per switch on O1 and o1s, so that one opens as the other closes; HOLD and HOLDB
   driven by an inverter four times the minimum (0.3 ns edges); O1, o1s and in2 on the channel's
   lowest tracks (O1 28.2 to 9.3 fF, in2 15.7 fF); VBN and VBP on shielded tracks, after HOLDB on
   the track beside VBN (5 fF) had stepped VBN by 4 mV at every release. Schematic at tt: shift
   within 0.02 mV, late-strobe 0.23 to 0.27 mV, decision time within 0.1 ns, the three rows met.
   Drawn, the first stage integrated 0.41 mV/ns per mV of input against 0.88 on the schematic, and
   a decision half an LSB under the toggle settled at 1 long after its strobe had latched 0.
4. The first stage at twice the current. Drawn: shift 0.27 to 0.98 mV at tt but up to 8.0 mV at
   ss_cold, late-strobe -6.1 to -7.3 mV at tt and -4.2 to -6.0 mV at ss_cold.
5. O1 and o1s held at the first stage's own trip level by self-biased copies of the stage, so that
   O1 is released where the autozero left it (with a diode load, 50 mV above it, O1 drifted back
   after release). With quarter-current copies the stage's 5 uA drove o1s to a rail in the parked
   phase and the shift was 19.6 mV (schematic, tt); with a whole copy holding o1s and a quarter
   copy holding O1, at tt on the schematic the shift was within 0.39 mV, the late-strobe move
   -0.20 mV and the decision time within 0.36 ns, every row met. Drawn at tt: late-strobe -9 to -11 mV, trims 0 and 1. With every
   wiring capacitor taken out of that extraction the late-strobe move was -0.25 mV (trim 8); with
   only those of O2, in3 and O3 taken out, -2.0 mV; only O1's, o1s's and in2's, -4.75 mV; only the
   hold lines', -7.75 mV.
6. Stages 2 and 3 at twice the current as well, stage 3 drawn beside stage 2 (O2 from 31.5 to
   22.7 fF). Drawn at tt: shift 0.55 to 0.92 mV, decision time within 0.96 ns, the
   decisions 28 to 30 ns after release, late-strobe -3.3 to -5.4 mV, trims 3 and 4. At ss_cold
   slice 2's shift was 24.8 mV and slice 3's 13.0 mV (not traced), at ff_hot up to 1.5 mV.
7. Design 4's diode loads with design 6's layout, and half-size dummies on the output side of the
   hold switches of stages 2 and 3 (O2 stepped 33 mV at release without them): trims 0 at tt and
   ff_hot, late-strobe -12 and -19 mV. Design 6 with these dummies, the branch's state, drawn at
   tt: shift within 0.89 mV, decision time within 1.56 ns, late-strobe -4.9 to -6.0 mV, trims 2 and
   3 (one worker, beside the CI run of commit 9ef0e1b).

A first stage switched off from the end of its autozero until the release, with O1 floating, was
worse on the schematic (late-strobe +7 mV, shift +11 mV), from the enable transient.

What is left once the history is gone is DR-22's lateness. DR rests low, so a comparator still
resolving at its strobe latches 0; the strobe-read toggle then sits several mV above the one the
slice reaches later, and the trim search follows it. The committed slice's clamp, 50 mV off the
stage's trip level, happens to pull the other way by about as much, which keeps its trims in mid
range; every clean hold that we drew exposed the bias and drove the trims to the bottom of their
range, where the offset row (4 mV over 20 seeds) could not hold. The drawn comparator decides half
an LSB in 29 to 33 ns against about 36 ns to its strobe; the schematic in 13 to 15 ns. The hold can
land only together with a drawn comparator that decides well inside its strobe (less wiring on
O2, in3 and O3 and on the hold lines, or more current) or with strobes that track it. The slice
stays as it was; rows release_shift, release_time, late_strobe, codes_exact, strobe_margin and
top_shift stay listed.

## The model counted lateness and the ratio error twice

The model's offsets are each slice's toggle points read at its own strobe in the converter's
sequence, so a late decision is already in them; the model also applied a late rule (a decision
later than the slice's window reads 0), which moved every threshold a further 5.3 mV at tt
(delay_ref 31.3 ns at half an LSB, windows 35.8 ns). With slice 2's -10 mV the model converted the
code-15 centre (242.2 mV) to 15 where the transistors give 16. It also interpolated the step
error of the previous entry on the share of the higher groups that step, while the error follows
the last group to step before the slice's release, that of the bit just above (DR-21). Cause: the
late rule came before the strobe-read toggles and was kept beside them (DR-23).

Fix: the model takes the strobe-read toggles with no late rule, and keys each lower slice's
offset on D_(k-1): off_k is read with D_(k-1) = 0 and the other higher bits 1, off_k_high with
every higher bit 1; the MSB has one. delay_ref and each slice's window now give only a printed
decision slack, avail_k - delay_ref: 4.42 to 5.64 ns at tt. Model bench at tt on the extracted
slice (signoff sim of 2026-12-25 at 09:00 UTC): SNDR 36.46 dB, DNL 0.73 LSB, INL 0.66 LSB against
37.12 / 0.64 / 0.51 with the old model (08:50 UTC, same netlist), worst DNL at code 15 in both.
Slice 2 toggles 10.0 mV below VREF/4 with D1 = 0 and 1.7 mV below 3 VREF/4 with D1 = 1; slices 3
to 6 toggle 10.4 / 6.4 / 3.7 / 2.9 mV low with the bit above 0 and the others 1 (8.6 / 4.5 / 2.5 /
1.9 mV with every higher bit 0). Recomputed from the two runs' parameters, dropping the late rule
alone gives DNL 0.67 LSB and the same SNDR; keying on D_(k-1) in place of the interpolation gives
DNL 0.73 LSB and SNDR 36.85 dB; the new offsets of slices 3 to 6 then give INL 0.66 LSB and SNDR
36.46 dB. ss_cold and ff_hot were not rerun.

The model also counted the network's ratio error twice. The toggles are read on the nominal
network (no mismatch), so each already held that network's threshold error at its own condition
(0 to -1.86 mV at tt), and the model added VREF sum_j G_j r_j with the worst seed's ratios on
top; the MSB took the seed's whole r1 error (-2.59 mV), which its own trim search takes out.
Fix: one unseeded group-ratio run goes into the same worker pool as the seeds' runs, and each
offset is its toggle less the nominal network's threshold error at that toggle's own condition
(VREF sum_j G_j r_nom_j less the ideal tap, with D_(k-1) = 0 and the other higher bits 1, or
every higher bit 1) and less VREF (r_k - r_nom_k), the change of the slice's own group error
from the nominal network to the seed's (itaso/model_params.ratio_corrections). The last term is
the MSB's case: its trim search runs on its own network with CAL high, the sampler on the
ladder's VREF/2 and its own group at VREF, which is the condition of its one decision, so the
code it finds puts its toggle at the tap whatever r1 is; on the seed's network it takes out the
seed's r1 error as on the nominal one it took out the nominal one. Its threshold therefore
carries none of the network's r1 error, neither the seed's nor the seed's less the nominal; the
model keeps the nominal search's rounding to the trim step, as the seed's r1 is only 0.77 mV
further low, under half of the 1.78 mV step (offset bench, DR-8), with codes 5 to 7 of 0 to 15.
A lower slice's search runs with the higher groups at VSS (DF is held at VSS while calibrating)
and its own group at VREF, so the same holds for its own group and not for the groups above it.
With given trim codes (the adc bench's agreement) the term is left out, and with the nominal
ratios in use the model's thresholds at the toggles' conditions are the toggles as measured.
Model bench at tt (signoff sim of 2026-12-25 at 09:18 UTC; the model on block runs of the
extracted slice; worst seed 7 of 20, as before): SNDR 36.59 dB, DNL 0.73 LSB, INL 0.63 LSB,
against 36.46 / 0.73 / 0.66 with the ratio error counted twice (09:00 UTC), worst DNL at code
15 and worst INL at code 40 in both. The toggles are unchanged; the offsets, now the trimmed
comparator's own, are the MSB's +2.62 mV (its toggle 0.03 mV less the seed's r1 error), slice
2's -10.12 / +0.05 mV with D1 = 0 / 1 (toggles -10.03 / -1.69 mV), and slices 3 to 6's -9.51 /
-5.16 / -2.77 / -2.37 mV with the bit above 0 (toggles -10.41 / -6.41 / -3.66 / -2.91 mV) and
-1.76 / +0.05 / +0.39 / -0.76 mV with every higher bit 1 (toggles -2.69 / -0.63 / -0.06 /
-0.88 mV). Recomputed from this run's parameters: without the last term, so that the MSB
carries the seed's r1 error less the nominal, SNDR 36.63 dB, DNL 0.74 LSB, INL 0.61 LSB; with
the nominal ratios in use, 36.72 dB, 0.70 and 0.58 LSB. Not done: the worst seed is still the
one whose untrimmed network has the worst code boundary, mostly its r1 error, which the MSB's
trim takes out; and one seed's network stands for all six slices' own networks. ss_cold and
ff_hot were not rerun.

## CI past its time on a slower machine

The clean-clone CI runs of commits a93326f and 5417cb9 (2026-12-27, 8 cores, a Xeon at 2.00 GHz)
took 144 and 169 wall minutes against CI's 120. The adc bench's three transients ran into their
own 105-minute time-out at 156 to 169 us of their 216 us record, and the lookahead bench, queued
behind the offset bench's 40 mismatch runs, started 43 and 55 minutes in and ran 75 to 80 minutes;
the faults came after that, 23 to 27 minutes. The CI run of 9ef0e1b had taken 73 minutes on a
faster machine, where the adc transients advanced about 4 us of their record a minute against 2.

Cause: ngspice waits on memory there. The kit wraps every transistor in a subcircuit whose 180 bins
of model cards are copied for each instance, about 1 MB a transistor (200 kit nfets alone: 217 MB
resident), so the whole converter's ngspice holds 1.6 GB and its loops over the devices chase
pointers through it: one instruction, the first read from the next instance of a device list
(its code reads as the capacitors' load), took 9.7 % of the adc transient's samples (perf at tt,
2026-12-27). A machine with slower memory pays for that
in every bench. And signoff queues the runs in the order of the rows, the specification's first,
so the lookahead waited for the offset's mismatch runs.

Fix, with no deck, tolerance, level, clock, corner or seed changed:
- Every ngspice that the benches start runs on jemalloc (itaso/session.py), which keeps blocks of
  one size together. The adc deck's first 10 us at tt, four runs side by side: transient analysis
  164 s against 225 s with glibc's allocator (mimalloc 159 s, tcmalloc 164 s), and 175 against
  234 s in a second pairing; the same 13,021 iterations, 2,293 accepted and 986 rejected points,
  and byte-identical records. glibc's own huge pages (glibc.malloc.hugetlb=1) gave 206 s.
- The lookahead's bisection takes two halvings a round on three of its four sessions
  (itaso.measure.bisect_ahead), keeping the halves that a one-point bisection keeps: 12 conversions
  in turn instead of 20, for 7 more conversions. At tt (signoff sim of 2026-12-27, the extracted
  slice) the one-point bisection of the bench as it was, run on the same netlist, asked the 16
  inputs that the new one kept, and both put the toggle 3.1042 mV above VREF/2; the new bench took
  21 minutes there beside two other runs, and 53 minutes in CI.
- The project's rows put the benches that run longest first (lookahead, latch hold, release, the
  offset's nominal runs, top plate), so that the short runs fill the cores at the end.

The CI run of 2026-12-27 (commit 9c4869f, clean clone, empty HOME, a Xeon at 2.00 GHz on 8 cores)
with these fixes took 120 wall minutes and 845 CPU-minutes and ended with exit status 0: both
configurations SIGNOFF OPEN, spec 6247 s, faults 949 s. Of the 85 figures of the datasheet's table
(row and corner, CI run of 9ef0e1b) it gave 84, each equal at the table's precision (latency 284.9
/ 313.7 / 261.2 ns, power 52.596 uW, SNDR 35.602 dB at ss_cold, strobe margin -95.96 ns, release
shift -18.64 mV, top shift -1.547 mV, network 2.590 mV among them). That is no margin against CI's
120 minutes, and two things went wrong:
- The drift bench, queued right after the look-ahead, ran from 34 minutes in under the run's
  heaviest load and passed its own 40-minute time-out, so row drift gave no value (it is pending,
  so the configuration still ended OPEN). Fix: its row now comes last, where it ran before; not yet
  through a whole CI run.
- From 28 to 84 minutes in, 16 to 22 processes were runnable on the 8 cores: signoff gives each run
  one core, and the look-ahead (4 sessions), latch hold (4 a corner), model (4 workers a corner),
  release (3 a corner) and the adc bench's own agreement runs (4 a corner) start more. The adc
  transients advanced 1.0 to 1.5 us of their record a minute then, against 2.9 under a load of 8
  and 4 to 5 once they ran alone, from 84 minutes on. They took 101.9 / 104.0 / 100.6 minutes at
  tt / ss_cold / ff_hot with 48,106 / 49,454 / 47,991 accepted points, the same counts as in the
  CI run of a982dca, and ss_cold's bench ended 56 s before its 105-minute limit. Not mended yet:
  the benches' own workers would have to keep the runnable processes near the cores, or the adc
  transients be given the cores first.
