Design review
=============

The plan was reviewed twice before circuits existed, by readers who had no part in it and had only
the requirements and the plan. The first round found DR-1 to DR-10, the second DR-11 to DR-13. The hold that replaced
re-resolution in the slices (DR-11) changed the architecture, and its own review found DR-14 to DR-16. A review of the
first whole circuit, by reading its netlists and benches with three short slice transients, found DR-17 to DR-20.
A review of the drawn slice, the model and the logic found DR-21 to DR-25, all held in the table; DR-23's fix is made,
the others are open.
A review of the whole-converter bench split into three transients found DR-26 to DR-29, all held in the table.
Each fix is in the design. The second table below gives the state of each finding now, with the run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-1
     - One gated decision fed both the lower slices and the output, so every calibration conversion read 000000 and all six trims ended at one end code.
     - High
     - Two outputs a slice: DL to the output flip-flops, DF = DL and not CAL to the lower slices.
     - adc: trim codes differ by slice and are not end codes.
   * - DR-2
     - A kit gate reading the third stage at its trip point during tracking draws 2 to 40 uA, up to 216 uW for six slices.
     - High
     - The decision gate has a CNV device in series and long, current-limited devices.
     - adc: power_uw and track_ua.
   * - DR-3
     - EN-off after DONE cleared transparent output latches while the logic sampled DOUT.
     - High
     - Edge-triggered output flip-flops on STB; DONE and EN-off follow the capture.
     - adc: dout_hold_errors (code at DONE against code at the next CLK rising edge).
   * - DR-4
     - Standard-Vt switches passing 0.5 to 1.0 V are off at ss_cold; the ladder's VREF-side enable too.
     - High
     - lvt transmission gates for signal switches; the ladder enable is a wide nfet at the VSS end.
     - switches: R_on at 0, 0.5 and 1.0 V at every corner; adc at ss_cold converts codes 62 and 63.
   * - DR-5
     - Standard-Vt cores leave the starving pair no headroom at 1.7 V, -40 C.
     - High
     - lvt cores; starving devices saturated at the autozero point.
     - azloop: starve_margin_mv at every corner.
   * - DR-6
     - The latency budget summed to 406 ns at ss_cold against 400 ns.
     - Medium
     - Slice delay at most 35 ns at ss_cold, CNV by t0 + 45 ns.
     - adc: latency_ns and ripple_ns at every corner.
   * - DR-7
     - A MIM-loaded strobe line does not track MOS-loaded comparators over the cap corners and temperature.
     - High
     - A replica line of comparator stages with MOS loads sets the strobe.
     - adc: strobe_margin_ns at every corner, project row strobe_margin.
   * - DR-8
     - Four binary trim bits cannot give both a fine step and a wide range.
     - Medium
     - Step 1.5 to 2.5 mV with a half-step centre, range at least 11 mV, pre-trim offset budgeted at 9 mV.
     - offset: pretrim_mv, trim_code, trim_step_mv beside residual_mv.
   * - DR-9
     - The whole-circuit transient takes 15 to 45 minutes a corner, beyond a 30-minute default.
     - Medium
     - adc has its own 60-minute limit and saves only measured nodes.
     - adc: sim_minutes; CI's wall time at each landing.
   * - DR-10
     - 5 um2 ladder units give up to 3.8 mV of mid-tap error against a 0.5 mV budget.
     - Medium
     - Ladder units of at least 15 um2, tap budget 1 mV at 3 sigma.
     - ladder: tap_err_mv over 20 mismatch samples, project row ladder_taps.
   * - DR-11
     - With one strobe for all bits, an input a few tens of uV above 0.5 V leaves slice 1 undecided while slices 2 to 6 settle against D1 = 0; if D1 rises just before the strobe the output is 63 instead of 31 or 32. One such error in 4096 samples costs about 3 dB of SNDR, and code-centre inputs never show it.
     - High
     - Each slice latches its own decision at its own tap of the replica line, and the latched bit feeds both the lower slices and the output flip-flops. Each slice below the MSB is held until the strobe of the slice above, so it resolves once, against latched bits (see the failure note on lower slices turning too late).
     - lookahead: conversions within 30 uV of the MSB comparator's own toggle point, project row major_carry.
   * - DR-12
     - The plan left the trim polarity open: whether a higher trim code raises or lowers the threshold, and which decision keeps a bit. If the logic and the slice disagree, every search runs to code 0 or 15, a shift of 11 to 19 mV that leaves code-centre inputs within one LSB, so rows that allow one LSB still pass while 2 LSB of error is possible on silicon.
     - High
     - A higher trim code raises the threshold, and the search keeps a bit while D_k = 1 (``cells/trim.spice``, ``rtl/cal_ctrl.sv``); the whole circuit runs the real logic against the real slices.
     - adc: the six trim codes away from the end codes, project row codes_exact (code_err_lsb = 0, as the error budget promises).
   * - DR-13
     - Unit-capacitor mismatch reaches no figure: the model takes exact 32:16:8:4:2:1 groups, and the offset bench toggles slice 6 at VREF/64, where the other groups barely count. Near mid-scale a unit mismatch of sigma moves a threshold by VREF x sigma/16, and calibration at VREF/64 cannot remove it; the 1.5 mV budget needs units matched to 0.8 %.
     - Medium
     - The group ratios are measured in a block run of the network with fixed-seed mismatch on every unit capacitor, at each corner; the model takes those ratios and reports DNL and SNDR for the worst seed.
     - cap_ratio: the six ratios of one slice's network over 20 seeds at every corner, the worst code-boundary error (row cap_thresholds); the model bench takes the ratios of the worst of the same 20 seeds at each corner (rows sndr, dnl_stretch).
   * - DR-14
     - The trim plates charge node x from VSS; at code 0 they pull it to about -1.2 V at ff_hot, where the reset switch and its junction clamp it. Codes 0 to 3 then move the threshold by 0.2 to 0.5 mV each and the step from 7 to 8 reaches 5.4 mV, so a search ending beside mid-range can leave -4.8 mV, and the offset bench, printing only the average step, cannot see it.
     - High
     - Node x carries about 90 units and couples to the top plate through three, so it stays within 0.32 V of VSS; the offset bench prints the step over codes 0..7, 7..8 and 8..15.
     - offset: step_min_mv and step_max_mv at every corner, project rows trim_even_min and trim_even_max.
   * - DR-15
     - The offset bench released the held LSB comparator 100 ns after CNV and strobed it 50 ns later, while the converter releases it five taps after CNV and strobes it one tap later, so the bench read the threshold at another point of the hold.
     - Low
     - Release and strobe at the fifth and sixth taps of the replica line at tt.
     - offset: the deck's REL and STBK times.
   * - DR-16
     - The slice benches ran on an ideal 1.4 uA bias while the bias block gives about 1.0 uA at ss_cold, so their slow-corner delays were too fast.
     - Low
     - slice_delay, offset and azloop take their bias from the bias block on VREF.
     - slice_delay and azloop at every corner.
   * - DR-17
     - Slices 3 to 6 started each conversion with their unresolved higher groups at VSS; at the code-63 centre slice 6's top plate fell to -0.32 V before D1 arrived, and its toggle point moved 3.7 to 4.1 mV against static groups at ff 85 C, which calibration (static groups) cannot see.
     - High
     - A slice's DF parks at VREF until its bit is latched, so a lower slice's top plate stays between V_T - VREF/64 and V_T + VREF. Each slice's hold ends about 6 ns after its REL, after the bit above has turned its group (the release had fallen inside that step, see the failures log).
     - topplate: toggle shift near VREF/64 and 63 VREF/64, stepped against static groups, and the top plate's least and most voltage at every corner (rows top_shift, top_floor, top_headroom).
   * - DR-18
     - On CLK rising, DL = m AND CNV fell four gates after CNV's driver while the output flip-flops' master opened five gates after it and the slave closed at the same edge; 3 of 36 conversions on inputs the project never used lost 1-bits at the next CLK rise.
     - High
     - The word stays at the flip-flops' inputs until their slaves have closed, with margin that survives wire load on CNV and STB.
     - latch_hold: every code through the CLK rising edge with 0 and 100 fF added on CNV and STB, DOUT read at CLK + 2 ns (row latch_hold); adc reads DOUT just before and after each CLK rising edge (row dout_hold).
   * - DR-19
     - The MSB was never held; its own group switching kicked its first stage 30 mV the wrong way, so 3 mV below VREF/2 it decided after its strobe, and its trim (10 against 7 for every other slice) cancelled that race rather than an offset, so it would move with temperature and supply.
     - High
     - The MSB is held from CNV until a new first tap of the replica line (REL1), as long as slice 2 is held, so its loops settle before it decides.
     - lookahead: inputs 1 to 5 mV either side of the MSB toggle point (row msb_decision); drift: the six slices trimmed at 27 C and 1.8 V, then at -40 C, 85 C, 1.7 V and 1.9 V (row drift).
   * - DR-20
     - The offset row judged the calibration condition only (higher groups static at VSS, tt's tap times at every corner), so operating-only terms never reached a figure.
     - Medium
     - The specification's row stays as it is; the offset bench runs the slice at the corner's own tap times and prints the residual in operating conditions (groups parked and stepped, near VREF/64 and 63 VREF/64) beside it, for the model to take.
     - offset: residual_op_low_mv, residual_op_high_mv and residual_op_mv beside residual_mv.
   * - DR-21
     - The last higher group's step lands in stage 2's hold loop just before release: while held, the first stage sits up to 0.44 V off its trip point and sinks its whole current into the clamp, so O1 waits at a level that follows the top plate; the step 0.4 ns after REL moves O1 by 54 mV, which XCC1 carries onto in2 with 5.7 ns left before HOLD falls. Slice 2 toggles 10 mV (tt) to 18.6 mV (ss_cold) low with D1 = 0 on the extracted slice; the trim search, with the groups static, cannot see it.
     - High
     - Keep O1 independent of the top plate while held, so that the restart is the same in calibration and conversion. Seven designs were drawn (failures log); none is in the slice yet, because each exposed DR-22 on the extracted slice.
     - release (rows release_shift, release_time); model; codes_exact; top_shift.
   * - DR-22
     - A negative strobe margin is a wrong 1 hidden by its lateness: DR rests low, so a comparator still resolving at its strobe has latched 0 and turns to 1 later; the latched bit then depends on time. Slice 6's window ended at STB, about 3 ns after STB6.
     - High
     - The adc bench prints, for each level conversion and slice, the margin, the latched bit and DR's final level, and every slice's window ends where DR is cleared (EN-off or CNV's fall). The replica line is not changed yet.
     - adc (row strobe_margin and the per-decision lines).
   * - DR-23
     - The model counted lateness twice: its offsets are toggle points read at each slice's own strobe, so they already hold a late decision, and a late rule on top (a decision later than the slice's window reads 0) moved every threshold a further 5.3 mV at tt (delay_ref 31.3 ns, windows 35.8 ns). With slice 2's offset of -10 mV the model converted the code-15 centre to 15 where the transistors give 16. It also interpolated the step error on the share of the higher groups that step, while the error follows the last group to step before release, that of D_(k-1). And it counted the network's ratio error twice: the toggles are read on the nominal network, so each already held that network's threshold error at its condition (0 to -1.86 mV at tt), and the model added VREF sum_j G_j r_j with the worst seed's ratios on top; the MSB took the seed's whole r1 error (-2.59 mV), which its own trim search, on its own network, takes out.
     - Medium
     - The model takes the strobe-read toggles without a late rule; delay_ref and each slice's window give a printed decision slack, avail_k - delay_ref. Below the MSB each slice has two offsets keyed on D_(k-1), whatever group it drives: off_k read with D_(k-1) = 0 and the other higher bits 1, off_k_high with every higher bit 1. One unseeded group-ratio run goes with the seeds' runs; each offset is its toggle less the nominal network's threshold error at the toggle's own condition (VREF sum_j G_j r_nom_j less the ideal tap) and less VREF (r_k - r_nom_k), the change of the slice's own group error that its trim search, run with its own group at VREF and the higher groups at VSS, takes out on the seed's network. The MSB's threshold then carries none of its network's r1 error.
     - tests/test_model.py: StrobeReadToggles (parameters built from toggles read at the strobe give back each toggle point for both values of D_(k-1)), KeyedOffset, Slack, NominalRatiosCountedOnce (with the nominal ratios in use the thresholds at the toggles' conditions are the toggles as measured); tests/test_model_params.py: RatioCountedOnce; model bench at tt (rows sndr, dnl_stretch), which prints decision_slack1_ns to decision_slack6_ns and each toggle with its ratio correction.

   * - DR-24
     - The slice benches missed the converter's worst release: slice_delay stepped the MSB group 85 ns before REL, and a 0 decision was timed as the last time DR was high, which in a correct 0 never happens, so the 0s read negative times. The slice deck replays the timing block's edges from PWL sources and drives the higher groups from a behavioural source through a kit buffer.
     - Medium
     - slice_delay also runs slice 2 held with group 1 stepping from VREF to VSS 0.4 ns after REL, half an LSB either side of its tap, times a 0 until the third stage has fallen below its trip level by as much as a 1 rises above it before DR turns, and takes the worst run. The drive bench (make drive) compares the slice deck's stand-in with the timing block and the six slices themselves at tt.
     - slice_delay (row slice_delay in signoff/slice.toml); make drive.
   * - DR-25
     - The drawn comparator resolves about four times more slowly than its schematic, mostly through the wiring on O1 (28.2 fF) and in2 (13.9 fF), and multiplies DR-21; even with static groups its toggle moves 5 mV with the strobe 30 ns later.
     - High
     - Draw O1 and in2 short. Drawn with the designs of DR-21 (failures log): O1 at 9.3 fF and in2 at 15.7 fF on the lowest tracks, twice the current in every stage; the move stayed at -3.3 to -5.4 mV.
     - release (row late_strobe, and O1's and in2's wiring printed from the extraction).
   * - DR-26
     - The adc bench ran the calibration and six levels in one transient and the other ten in two transients of their own, with the logic's outputs held as DC, so ten levels were converted with no calibration logic in their transient (the specification's first row says "after calibration in the same transient"), and a slip that raised CAL or a TAP some ten clocks after CAL_DONE would have passed. It saved little: 53 to 55 minutes a corner against 43 to 46 for one transient.
     - High
     - One transient a corner from reset through the calibration and all 16 levels, the logic co-simulated throughout; the record keeps CAL, TAP[5:0], the trims and CAL_DONE to its end, and the bench fails if any of them leaves its logic level after CAL_DONE. The logic bench watches 24 clocks after cal_done.
     - adc at every corner (figure logic_moves_after_cal_done); tests/test_adc_figures.py LogicMovesTest; logic bench.
   * - DR-27
     - The whole-converter record leaves its step to the error control at reltol = 1e-3 and trtol = 1, with no convergence run behind it; at trtol = 7 it calibrated to other trims and misread three codes.
     - Medium
     - reltol = 1e-3 and trtol = 1 stay in the deck. The criterion, against the same transient at reltol = 3e-4: every latency within 1 ns, power within 1 %, every positive strobe margin within 1 ns, every code whose decisions all came before their strobes the same, trims within one code (itaso/convergence.py).
     - make convergence (tt pair); tests/test_convergence.py.
   * - DR-28
     - The SNDR row stands on 0.1 dB at ss_cold (35.60 dB against 35.5), from slice 2 toggling 17.8 mV low when D1 = 0 (DR-21).
     - Medium
     - The row is not touched; DR-21's fix has to lift ss_cold, and every run report gives the SNDR margin at each corner.
     - model at every corner (row sndr).
   * - DR-29
     - CI costs about 514 CPU-minutes; on a 2-core machine it would need more than four hours against CI's 120-minute limit.
     - Medium
     - .ci/run prints its CPU minutes beside its wall time; CPU is cut where no row's figure depends on it, never by fewer levels, clocks, corners, seeds or a looser tolerance.
     - .ci/run's own wall and CPU minutes; pending row ci_time.

State of each finding
---------------------

Figures come from the CI run of 2026-12-24 (commit 77610f4) on the extracted slice unless they say
schematic; three figures are tt / ss_cold / ff_hot.

.. list-table::
   :header-rows: 1
   :widths: 8 40 52

   * - Id
     - Run
     - State
   * - DR-1
     - adc: trims found per slice
     - Met: trims 7,7,7,7,7,7 / 5,5,5,5,5,3 / 9,8,8,8,8,8, none at an end code.
   * - DR-2
     - adc: power_uw, track_ua
     - Met: 52.6 / 38.6 / 83.1 uW (120 at tt), track_ua 44.9 at tt.
   * - DR-3
     - adc: dout_hold_errors (row dout_hold)
     - Met: 0 / 0 / 0 (CI run of 2026-12-25, commit a982dca), with breakpoints ahead of every CLK edge; the words lost before were the simulator's (failures log).
   * - DR-4
     - switches (row switch_ron), schematic
     - Met: 1.55 / 3.64 / 1.22 kOhm; codes 62 and 63 exact at ss_cold.
   * - DR-5
     - azloop (row starve_margin)
     - Met: 433 / 515 / 367 mV.
   * - DR-6
     - adc (row latency)
     - Met: 284.9 / 313.6 / 261.1 ns against 400, with the MSB's extra tap.
   * - DR-7
     - adc (row strobe_margin)
     - Open: -40.8 / -96.0 / -37.9 ns; the drawn comparator decides more slowly than the replica line assumes (failures log).
   * - DR-8
     - offset (rows trim_step, trim_even_min, trim_even_max)
     - Met: 1.78 / 1.92 / 1.61 mV a code, segments 1.59 to 1.97 mV; no end code over 40 seeds.
   * - DR-9
     - adc: sim_minutes; CI wall time
     - 52.6 / 55.1 / 52.4 minutes a corner on the extracted slice (limit 105), the model's block runs for the agreement row beside it; the whole CI run 62 minutes and 394 CPU-minutes (2026-12-25, commit a982dca).
   * - DR-10
     - ladder (row ladder_taps), schematic
     - Met at tt: 0.08 to 0.36 mV over 20 seeds.
   * - DR-11
     - lookahead (row major_carry)
     - Met at tt: 14 conversions within 30 uV of the MSB toggle point, codes 31 and 32 only.
   * - DR-12
     - adc (row codes_exact)
     - Open on the extracted slice: code 15 reads 16 at every corner (within the specification's 1 LSB). The model bench traces it to slice 2's offset when the higher group steps (DR-20); the model's codes agree with the transistors' within 1 LSB at every corner (row agree).
   * - DR-13
     - cap_ratio (row cap_thresholds)
     - Open: 1.60 to 2.59 mV at tt over 20 seeds against 1.5 mV; the drawn network's wiring is not proportional to the groups (failures log).
   * - DR-14
     - offset (rows trim_even_min, trim_even_max)
     - Met, as DR-8.
   * - DR-15, DR-16
     - offset, slice_delay, azloop
     - Fixed in the benches; the offset bench now replays the timing block's own edges at each corner from PWL sources, and drives the higher groups from a behavioural source through a kit buffer (pending: slice_bench_drive).
   * - DR-17
     - topplate (rows top_shift, top_floor, top_headroom)
     - Top plate inside the rails: 0.557 to 1.375 V at tt, least 0.522 V, headroom at least 248 mV. Shift open: -1.48 / -1.14 / -1.55 mV against 1 mV (schematic after the release delay: -0.33 at ff_hot, -0.70 at ss_cold).
   * - DR-18
     - latch_hold (rows latch_hold, latch_hold_margin), schematic; adc reads around the CLK edge
     - Met in latch_hold: no word lost over 64 codes and four loads, 2.39 / 2.92 / 2.03 ns from slave closing to master opening. The adc bench holds every word through the edge at every corner (DR-3).
   * - DR-19
     - lookahead (row msb_decision); drift (row drift)
     - MSB held to the line's first tap; its trim is now the other slices' (7 at tt), and 1 to 5 mV either side of its toggle point all 8 decisions follow the input (row msb_decision met, msb_kick closed). Drift open on the extracted slice: 4.06 mV (schematic 0.38 mV).
   * - DR-20
     - offset: residual_op_mv beside residual_mv
     - Printed: -2.74 to -0.20 mV (ss_cold) and -2.29 to -0.60 mV (ff_hot) over 20 seeds, against a calibration-condition residual of -0.96 to 0.79 mV. With the offset bench's predicted brackets (commit a982dca) one figure of this kind moved by more than the bisection's 0.08 mV: residual_op_low_mv of ff_hot seed 1 read -0.60, -0.82 and -0.70 mV with three orders of conversions in the session (signoff sim of 2026-12-25), a decision near the toggle point latching 0 in one order and 1 at a lower input in another; the cause is not known, no row reads the figure, and the calibration-condition residual of the same runs agreed within 0.08 mV. The model bench measures every slice in operating conditions at both ends of its range and takes both: slice 2 toggles up to 17.8 mV low (ss_cold) when the higher groups step, which explains code 15 reading 16 (failures log); model SNDR 37.1 / 36.4 / 37.2 dB.
   * - DR-21
     - release (rows release_shift, release_time), extracted slice
     - Open. The release bench reproduces the review's probe on the committed slice at tt: stepped against static, slices 2 to 6 toggle -10.11 / -7.80 / -5.20 / -3.17 / -1.48 mV (the probe's -10.09 / -7.82 / -5.22 / -3.22 / -1.47 mV), and the correct 0 half an LSB under the tap comes 6.6 to 51.3 ns later; at ss_cold slice 2 toggles -18.64 mV and its 0 comes 144.8 ns later, at ff_hot -9.17 mV and 31.7 ns (CI run of 2026-12-26, commit 9ef0e1b). Of the seven designs drawn, the best on the schematic (O1 and the first stage's output held at the stage's own trip level) met both rows at tt, within 0.39 mV and 0.36 ns; drawn, it left the comparator still deciding at its strobe, the trims at codes 0 and 1 (failures log, branch wip/hold-at-source).
   * - DR-22
     - adc: the per-decision lines and row strobe_margin
     - Printed. At tt on the committed slice (adc, signoff sim of 2026-12-26, trims 7,7,6,7,7,7, strobe_margin_ns -46.3) the two wrong codes are the other way round from the review's reading: code 7 reads 8 because slice 3's DR rose 2.4 ns before its strobe and fell 46 ns after it, and code 15 reads 16 because slice 2's rose 2.6 ns before and fell 41 ns after, so a 1 was latched early and the slice turned to its right 0 later; code 33's slice 5 latched 0 and pulsed 6.6 to 24.4 ns after its strobe. Slices 1, 4 and 6 keep positive margins (slice 6 at least 6.8 ns with its window now ending at EN-off). The replica line is not changed, so the row stays listed.
   * - DR-23
     - model (rows sndr, dnl_stretch); tests/test_model.py, tests/test_model_params.py
     - Fixed in the model. At tt only, from the model on block runs of the extracted slice (model bench, signoff sim of 2026-12-25 at 09:18 UTC, worst seed 7 of 20): SNDR 36.59 dB, DNL 0.73 LSB, INL 0.63 LSB with the ratio error counted once, against 36.46 / 0.73 / 0.66 with it counted twice (09:00 UTC) and 37.12 / 0.64 / 0.51 with the late rule and the interpolation as well (08:50 UTC), same netlist; decision slack 4.42 to 5.64 ns; MSB offset +2.62 mV after its trim, its threshold VREF/2 + 0.03 mV; the code-15 centre converts to 16, as in the transistors. ss_cold, ff_hot and the adc bench's row agree not rerun.
   * - DR-24
     - slice_delay (signoff/slice.toml); make drive
     - slice_delay with the worst release and the 0s timed: 64.4 / 83.0 / 75.2 ns at tt / ss_cold / ff_hot on the extracted slice (signoff run signoff/slice.toml of 2026-12-26, and the same in the CI run of commit 9ef0e1b), against 35 (listed, so signoff/slice.toml ends SIGNOFF OPEN); the 1s alone 31.3 / 34.9 / 29.0 ns. make drive at tt on the committed slice (signoff sim of 2026-12-26, 36 minutes): the stand-in's toggle points lie 0.73 mV (slice 2, D1 = 0) and 1.05 mV (slice 6) above those with the timing block and the six slices themselves, against 0.2 mV; decision times at half an LSB about the tap within 0.99 ns; slice 1's DF fall to slice 2's HOLD fall 7.41 ns in the stand-in against 6.60 ns, and the replayed strobes 1.8 to 3.9 ns late. Slice 6's gap follows the replayed edges; slice 2's is not traced. slice_bench_drive stays listed.
   * - DR-25
     - release (row late_strobe; O1's and in2's wiring printed)
     - Open: -4.39 to -5.48 / -5.17 to -6.39 / -4.42 to -5.83 mV at tt / ss_cold / ff_hot on the committed slice (CI run of 2026-12-26, commit 9ef0e1b), O1 28.24 fF and in2 13.92 fF of wiring (2.43 and 1.17 fF of O1's to HOLD and HOLDB). Drawn short (9.3 and 15.7 fF) with twice the current in every stage, -3.3 to -5.4 mV (failures log).
   * - DR-26
     - adc at every corner: logic_moves_after_cal_done; logic bench
     - Fixed: one transient a corner, the logic co-simulated from reset to the last level's read; at tt (signoff sim of 2026-12-25, commit a982dca) 48,106 accepted points in 39 minutes with three other runs on the machine, no output of the logic moved after CAL_DONE, trims 7,7,6,7,7,7, codes and latency as the review's single transient. The logic bench watches 24 clocks after cal_done (9,289 checks, failures 0). In CI (2026-12-25, commit a982dca) the same at every corner: no output of the logic moved after CAL_DONE, 48,106 / 49,454 / 47,991 points, 52.6 / 55.1 / 52.4 minutes a corner (36 to 38 of them up to CAL_DONE), trims 7,7,6,7,7,7 / 5,5,5,5,5,6 / 9,8,8,8,8,8.
   * - DR-27
     - make convergence: the adc bench at tt at reltol 1e-3 and 3e-4 (signoff sim of 2026-12-25, commit a982dca, 48,106 and 75,965 points, 39 and 65 minutes)
     - Held: every latency within 0.7 ns, power 52.60 against 52.53 uW (0.12 %), every positive strobe margin within 0.5 ns, every code whose decisions all came before their strobes the same, trims equal but slice 3's (6 against 7, one code). What moved were the late decisions: code 7 read 8 with a margin of -46.3 ns against 7 with -24.2 ns, and code 33 kept its code with -24.4 against +8.0 ns. To be repeated, with every code held equal, once DR-22 is fixed.
   * - DR-28
     - model (row sndr)
     - Met with 1.09 / 0.10 / 1.13 dB of margin: 36.59 / 35.60 / 36.63 dB against 35.5 (CI run of 2026-12-25, commit a982dca); DNL 0.73 / 1.05 / 0.70 LSB. The ss_cold margin waits on DR-21.
   * - DR-29
     - .ci/run's wall and CPU minutes
     - .ci/run prints both. The CI run of 2026-12-25 (commit a982dca, clean clone, empty HOME) took 62 wall minutes and 394 CPU-minutes against 71 and 514 for commit e2f2ae6. The offset bench's mismatch samples no longer bisect the trim codes 0 and 15, whose rows are judged on the nominal runs alone, and every bisection starts on a bracket about a predicted toggle: its 43 runs took 82.6 CPU-minutes against 132. At two crossings that no CI bench holds (ss_passive_low and ff_passive_high, signoff sim of 2026-12-26, benches/crossings.toml, nominal) the new brackets gave the recorded crossing figures within the bisection tolerance: trim step 1.443 and 2.068 mV (1.444 and 2.065 before), residual -0.04 and -0.56 mV (-0.08 and -0.55), pre-trim 7.89 and -1.66 mV, and the operating residual at ss_passive_low, +2.23 mV against a prediction near -1 mV, was found after the bracket widened (+2.26 before). Beside the three adc transients (about 160 CPU-minutes) the run still needs about 230 CPU-minutes against the 100 aimed at, so ci_time stays listed. On the 2.00 GHz machines of 2026-12-27 the same CI took 144 and 169 minutes (commits a93326f and 5417cb9). With every ngspice on jemalloc (the adc deck's first 10 us in 164 s against 225 s, byte-identical record) and the look-ahead's bisection two halvings a round (the same inputs kept and the same toggle at tt), the CI run of 2026-12-27 (commit 9c4869f) took 120 wall minutes and 845 CPU-minutes, exit status 0, with the adc transients at 101.9 / 104.0 / 100.6 minutes a corner, slowed by 16 to 22 runnable processes on the 8 cores from the benches' own workers; the drift bench, then queued after the look-ahead, ran past its 40 minutes and now comes last (failures log). ci_time stays listed.

Runs at the crossings of the ranges
-----------------------------------

``make crossings`` runs each block's shortest bench once, with no mismatch, at four crossings that
the specification's ranges allow, from ``benches/crossings.toml``, which CI does not run:
ff_lowv_hot (ff, 1.7 V, 85 C, res and cap low), ff_lowv_cold (ff, 1.7 V, -40 C, res and cap low),
ss_passive_low (ss, 1.7 V, -40 C, res and cap low) and ff_passive_high (ff, 1.9 V, 85 C, res and cap
high). It was first run on 2026-12-24 at 16:33 UTC on the schematic, and again from 22:29 to about
22:50 UTC on the extracted slice (the layout of ``layout/slice.py``, capacitance only, as in
``signoff/itaso.toml``), with the topplate bench added; the table holds the second run. All 32 runs
finished and no bench failed. The latch_hold bench is not in the target.

.. list-table::
   :header-rows: 1

   * - Figure (project row)
     - ff_lowv_hot
     - ff_lowv_cold
     - ss_passive_low
     - ff_passive_high
   * - azloop.starve_margin_mv (>= 0)
     - 362.75
     - 467.67
     - 512.32
     - 368.87
   * - azloop.pm_deg (>= 60)
     - 79.78
     - 76.66
     - 74.22
     - 84.86
   * - switches.ron_max_kohm (<= 5)
     - 1.66
     - 1.34
     - 3.64
     - 1.22
   * - ladder.tap_err_mv, nominal only (<= 1)
     - 0.106
     - 0.055
     - 0.085
     - 0.076
   * - offset.trim_step_mv (1.5 to 2.5)
     - 1.440
     - 1.448
     - 1.444
     - 2.065
   * - offset.step_min_mv (>= 1.5)
     - 1.429
     - 1.446
     - 1.438
     - 1.964
   * - offset.step_max_mv (<= 2.5)
     - 1.531
     - 1.469
     - 1.469
     - 2.219
   * - offset.residual_mv (within 4)
     - -0.15
     - -0.50
     - -0.08
     - -0.55
   * - offset.pretrim_mv (printed)
     - 4.92
     - 1.70
     - 7.89
     - -1.67
   * - offset.residual_op_mv (printed)
     - -1.62
     - -1.22
     - 2.26
     - -1.76
   * - slice_delay.slice_delay_ns (<= 35)
     - 29.5
     - 25.7
     - 29.5
     - 33.8
   * - timing.done_ns (printed)
     - 247.6
     - 247.8
     - 248.1
     - 328.7
   * - cap_ratio.threshold_err_mv, nominal only (<= 1.5)
     - 2.390
     - 2.390
     - 2.427
     - 1.462
   * - topplate.shift_mv (within 1)
     - -1.52
     - -0.70
     - 2.30
     - -1.20
   * - topplate.top_min_v (>= 0)
     - 0.516
     - 0.566
     - 0.609
     - 0.507
   * - topplate.top_headroom_mv (>= 0)
     - 403.7
     - 351.3
     - 306.6
     - 541.7

On the extracted slice three rows are missed at the crossings, and all three are listed (pending:
corner_crossings). With the capacitors at their low corner the trim step falls to 1.43 to 1.45 mV
a code against its 1.5 mV floor at all three such crossings, where the schematic gave 1.51 to 1.55
mV: the trim node's wiring capacitance does not scale with the MIM corner, so the trim's share of
the top plate falls. The network's ratio error of DR-13 reaches 2.39 to 2.43 mV with no mismatch
there (1.46 mV with the capacitors high). The toggle shift of DR-17 is -1.52, -0.70, +2.30 and
-1.20 mV; at ss_passive_low it changes sign. The replica line is about a third slower at
ff_passive_high (done_ns 328.7 against 248), as on the schematic.
