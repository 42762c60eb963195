=============================================
bhanose design review of the architecture
=============================================

1 Findings
==========

The architecture was reviewed before design work by working concrete cases
through it: headroom, range, stability and start-up at the worst corner, the
controller's sequences and the run time of the longest bench. Cases R1 to R10
come from that review, cases S1 to S8 from a second one, and cases S9 to S14
from a review of the landed channel before the sink mismatch work. The table below lists each
failing case, its severity, the fix taken into the architecture and the test or
run that covers it, with its status in the present design.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 22 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - R1
     - Sink DAC gate line at 100 kOhm (0.05 to 0.3 V) below the floor of a simple NMOS-pair first stage, so the sink loop rails; the source gate line at 1 kOhm ss_cold meets the same floor.
     - serious
     - First stage with an output range close to both rails, sink unit length chosen for its threshold, 0.1 V of margin per corner.
     - flatness bench: each DAC's full-scale shift and first-stage margin at 1, 10 and 100 kOhm, at every corner
     - Met: the sink gate line sits at 0.249 V with 0.104 V of margin at 100 kOhm ff_hot (case S5), and every gate line has 0.10 V of margin or more at every corner and decade (flatness bench in the whole sign-off run).
   * - R2
     - A loop bench broken at the non-inverting input keeps the positive sensor path closed inside the break, so its margin says nothing; a large Miller capacitor lets the sensor path win at high frequency.
     - serious
     - Break at the first-stage output by Tian's method, Miller capacitor on the gate-line side, gate line as the dominant pole, about 1 pF of Miller capacitance, 5 pF of MIM on VS.
     - loop_coarse, loop_source and loop_sink print pm_deg and a positive dc_gain_db; tests/test_loop_method.py measures a textbook two-stage amplifier against its analytic margin and checks the step overshoot
     - Met: 59.9 degrees or more for every DAC loop in both sense states at every corner and decade (the coarse loop at 1 kOhm ff_hot, Rs/R0 = 4, on the extracted netlist, with the coarse Miller capacitor at 2.4 pF since the gate line feeds the sink reference; design failures, section 2.14), and 81.0 degrees for the sink loop at the fast, hot, low-supply crossing (loop benches in the whole sign-off run of 2026-12-25 at db0d3ac). The closed-loop step runs in the tracking rows, less a run without the step, with a 1 TOhm node shunt, and overshoots by at most 11.1 % in 71 of their 72 runs (the sink loop at 100 kOhm ff_hot, Rs/R0 = 0.25, gives no figure: design failures, section 4.17); the search-state and low-supply rows are judged by the return ratio alone, and `make loop-steps` runs their step outside CI.
   * - R3
     - 255 units and 64 reference units need 319 sites, more than a 16 by 16 array.
     - serious
     - 18 by 18 core with five dummies in spare sites, inside a dummy ring, reference in common centroid; with the 96 units that now feed the sink reference (design failures, section 2.14), a 20 by 21 core, still with five dummies.
     - LVS of coarse_array in a configuration of kind analog; flatness and pm_coarse on the extracted netlist
     - Met: the 20 by 21 core is drawn with its dummy ring, with zero DRC errors and an LVS match (signoff/coarse_dac.toml, SIGNOFF PASS); flatness and pm_coarse are judged on the extracted netlist.
   * - R4
     - The model row at 100 kOhm, ss_cold, Rs/R0 = 4 reaches 5.7 to 6.9 % with the first mismatch allocation.
     - serious
     - Sink-to-coarse ratio budgeted at 0.37 % sigma (30 um2 PMOS units, 60 um2 NMOS units, 64 reference units, 0.10 % per splitter output); sink-path systematic error at most 0.15 %.
     - error_model row with 20 samples at every corner; a 200-sample ratio run at ss_cold and 100 kOhm
     - Met for the model row: 1.41 % (tt), 1.76 % (ss_cold) and 2.48 % (ff_hot) over 20 samples (whole sign-off run of 2026-12-25 at db0d3ac), with the sink drawn unit by unit from the per-unit view (case S9) and its reference fed from the coarse array (design failures, section 2.14). The sink-to-coarse ratio has 0.14 to 0.15 % sigma at 1 kOhm, 0.19 to 0.23 % at 10 kOhm and 0.13 to 0.19 % at 100 kOhm (rows ratio_sink_mismatch_1k, _10k and _100k, met at every corner). The sample record (make records, 2026-12-25) runs the 20 ss_cold samples with the bits drawn again 50 times each: 1000 runs, sigma 0.92 %, worst 3.20 %, none beyond 5 %. The 200-sample ratio run (make ratio-samples) was not run again; its last figures came from the sink array as written.
   * - R5
     - At Rs/R0 = 4 a dither extreme nears the window edge, and with two clocks of loop delay the controller searches again forever.
     - serious
     - Rising-edge logic acts on the falling-edge sample (one-clock loop); a window exit while tracking counts only after one sample more than a tracking step on one side. At 100 kOhm tracking steps every other clock and the exit takes three samples, since VS and the comparator there take longer than half a clock (design failures, section 5.10).
     - controller bench around the model at coarse codes 80, 127 and 144; channel bench at Rs/R0 = 4
     - Met in the channel bench at every corner, R0 = 10 kOhm, Rs/R0 = 4 (one fine search, windows latched; whole sign-off run, schematic). The controller testbench around the real-number model checks the rule at codes 80, 127 and 144 at 1, 10 and 100 kOhm, with the model's window edges at 20, 14 and 26 mV and its hysteresis at 7, 5 and 9 mV: no failure at 1 and 10 kOhm; at 100 kOhm code 80 (R0 = 180 kOhm, above the specification's range) restarts at Rs/R0 = 4 with the window edges at 14 mV and the hysteresis at 9 mV, and with the edges at 26 mV and the hysteresis at 5 mV its dither never leaves the window, listed misses of the testbench (row logic_bench met with 4 listed misses, `signoff sim` of the controller bench). The channel at 100 kOhm, Rs/R0 = 4 latches its windows with one fine search at every corner (`signoff sim` at each corner, schematic).
   * - R6
     - Half a sink step is 1.04 % of Rs/R0 at 10 kOhm, Rs/R0 = 4, so model and transistors can land 1 pp apart.
     - serious
     - Three tracking windows at coarse offsets 0, 1 and 2, averaged.
     - model sweep of Rs in 0.05 % steps around 40 kOhm; model_agreement row
     - Met in the model. Windows built into the controller and the reduction. The model agrees with the transistors within 0.35 pp at 10 kOhm at every corner (row model_agreement), and the model sweep of Rs in 0.05 % steps from 39.2 to 40.8 kOhm keeps neighbouring results within 0.31 pp at every corner (make records).
   * - R7
     - At 100 kOhm ss_cold the op-amps slew the gate lines slowly and the first coarse decision can come too early.
     - minor
     - Settling count after reset and after each fall of track, sized from a transistor start-up at 100 kOhm ss_cold; the dither ends on toggles.
     - channel run at 100 kOhm ss_cold from a supply ramp
     - The channel's controller waits a start count and a ready count, each twice the slowest start-up of its R0 decade from the startup bench (case S3).
   * - R8
     - The power table counted 147 uA of reference current where the units give 124 uA.
     - minor
     - Table recounted.
     - power row
     - Met: 0.92 mW at typical (channel bench, whole sign-off run, schematic).
   * - R9
     - Two baseline dither periods need 8 to 12 clocks, not 6.
     - minor
     - Timing table corrected.
     - channel bench run time
     - Met: the baseline latched 8 clocks in the typical channel run (schematic).
   * - R10
     - The CI estimate left out about 40 short runs and the layout checks.
     - minor
     - CI table recounted.
     - CI run time in the README
     - Met: 373 s for the whole CI run on 8 cores, recorded in the README.
   * - S1
     - The folded-cascode first stage tops out near VDD - 0.2 V, below the PMOS gate line at 100 kOhm ff_hot (VDD - 0.12 V in bhanose architecture, section 6.1).
     - serious
     - A current-mirror first stage with one PMOS between VDD and the gate line.
     - flatness bench at 100 kOhm ff_hot: gate-line voltage and first-stage margin
     - Fixed. At 100 kOhm ff_hot the current-mirror stage spans 0.13 to 1.21 V, and the coarse gate line sits at 1.144 V with 0.069 V of margin. The folded cascode itself was not simulated.
   * - S2
     - Lock-up at 100 kOhm tt, Rs/R0 = 4: a search against unsettled gate lines left VS near 1.1 V with track high, and the sensor path held it there, so no baseline was latched.
     - serious
     - VS is sensed only inside the window: the controller raises track only after VS is found inside the window at the final code, and in hold and tracking track follows the window samples, so it falls on the first sample outside; a window exit during the dither restarts the coarse search (architecture, sections 5 and 7). The in-circuit gate of the sense select was tried and taken out (section 2 below).
     - channel bench at 1, 10 and 100 kOhm, rows error_decades and baseline_code; controller event testbench in Icarus for the restart, the window check and track in hold with VS outside the window
     - Fixed: in hold the controller first kept track high with VS outside the window, which was the cause of the three 100 kOhm runs without a result (design failures, section 5.7). See the README for the channel runs at every decade.
   * - S3
     - Search against unsettled DACs at 100 kOhm ss_cold: every trial read low and the search ended at code 255.
     - serious
     - A start count before the coarse search and a ready count before the first fine search, each twice the slowest gate-line start-up of its R0 decade (startup bench), set with IREF.
     - startup bench at every corner and decade; channel bench at every decade
     - Fixed. At code 0 the sink reference is diode-connected, so the sink gate line settled in 86 us at 100 kOhm ss_cold instead of 6.0 ms. With the sink reference fed from the coarse array (design failures, section 2.14) the sink gate line settles with the coarse one, at most 5 us after it, 320 us at worst at 100 kOhm (ss_fast_rc crossing), and the counts are 8, 14 and 72 clocks (startup bench, schematic blocks with the extracted coarse DAC, 2026-12-25). The sink search at 100 kOhm ss_cold with Rs/R0 = 4 ended at code 255 because track stayed high in hold (design failures, section 5.7), not because of the count.
   * - S4
     - Bias splitter at 100 kOhm ff_hot: coarse +38.8 %, sink-to-coarse -22.4 %, from NMOS mirrors near triode.
     - serious
     - PMOS line at 31 squares of 10/10 um for each IREF, NMOS mirrors of stacked 8.4/8.4 um devices, wide-swing input cascode, amplifier pair of W/L = 2 (design failures, sections 2.7 and 2.8).
     - splitter bench; ratio bench with rows ratio_source, ratio_sink and their 20-sample sigma rows
     - Coarse within 0.5 % at every corner and decade. Sink-to-coarse within 0.08 % at tt and ss_cold at 1.08 V, and with ff transistors at 85 C -0.22 % (1 kOhm) and -0.11 % (100 kOhm) at 1.08 V, -0.08 and -0.13 % at 1.32 V (splitter bench, schematic, 2026-12-24). The sink reference is now fed from the coarse array, so the splitter is common to both sides of that ratio; through the DACs it is -0.251 % at 100 kOhm ff_hot, so ratio_sink stays open (ratio bench, whole run at db0d3ac; design failures, section 2.14).
   * - S5
     - Sink units of W/L near 55 leave the sink gate line at 0.071 V at 100 kOhm ff_hot, below the op-amp's range.
     - serious
     - Units of 40 segments of 11.52/0.13 um (W/L = 2.2), which keep the short-channel threshold; op-amp pull-down 0.5/10 um, Miller capacitor 2.2 pF (1.9 pF left 54.4 degrees at the fast, hot, low-supply crossing). Stacks of long devices were measured and cannot reach the range.
     - flatness bench (sink_gate_v, sink_margin_v); row pm_sink and the search-state sink loop
     - Gate line at 0.249 V with 0.104 V of margin at 100 kOhm ff_hot; pm_sink 62.1 degrees or more at all 36 points (loop_sink bench in the whole sign-off run, schematic). The channel at 100 kOhm with Rs/R0 = 4 gives 0.35 to 3.28 % (row error_decades).
   * - S6
     - Coarse search at code 102 instead of near 144 at 100 kOhm ff_hot, from the splitter's +38.8 %.
     - serious
     - The splitter of S4.
     - row baseline_code (122 to 166) on the channel bench at every corner and decade
     - Coarse code 143 at tt at every decade; the coarse full scale is within 0.4 % of nominal at every corner and decade (ratio bench, schematic).
   * - S7
     - No margin shown for the search state or for the splitter's amplifier.
     - serious
     - Loop benches take track = 0; the splitter amplifier is opened between its ports amp_out and amp_in; the closed-loop step runs in every loop bench.
     - rows pm_coarse_search, pm_source_search, pm_sink (both states) and pm_splitter; overshoot_pct printed by every loop bench
     - Coarse search-state loop 67.7 degrees or more, source 74.8, sink 80.1 and splitter 63.1 degrees or more (loop benches, schematic; the coarse loop on the extracted coarse DAC in the whole sign-off run of 2026-12-25 at db0d3ac).
   * - S8
     - Comparator hysteresis of 4.0 to 9.7 mV over IREF and corners.
     - minor
     - Input pair of W/L = 52, loads of W/L = 21, cross ratio 40/32 (design failures, section 3.2).
     - rows hysteresis and hysteresis_ff_low_vdd on the comparator bench
     - 5.2 to 8.7 mV over three corners, four crossings and three decades, with VS ramped at 0.1 mV/us and the comparator's delay included (comparator bench, schematic). The static window is narrower and misses 7 mV within 2 mV at 100 kOhm ff_hot.
   * - S9
     - The sink array's bits are written with m, and the kit draws each instance's length and width once whatever m is, so a bit of 0.13 um segments spreads like one unit (bit 7: 0.80 % against 0.137 % as 128 instances). The ratio and bits benches, the model and error_model inherited it.
     - serious
     - A per-unit view, sink_array_units with the cell sink_unit, written from sink_array.spice by python3 -m bhanose.units and listed under names of its own. The sink's mismatch is taken from it: the sink_unit_spread bench measures one unit's spread over 128 separate units, and the model draws the sink's bits and reference as independent units with it, about a full scale that carries the sample's reference current and the nominal array gain (architecture, section 6.3).
     - row sink_views (the two views without mismatch, reference and array gain at each decade, at most 0.01 %); tests/test_units.py (the generator's output is current, units per bit, segments per unit and sizes, every other line); sink_unit_spread bench (make records); rows ratio_sink_mismatch_1k, _10k and _100k on the model bench
     - The views agree to 0.000 % at tt, ss_cold and ff_hot (sink_views bench, whole sign-off run of 2026-12-25 at db0d3ac, schematic). One unit spreads 0.75 to 0.82 % at 1 kOhm, 1.24 to 1.51 % at 10 kOhm and 1.39 to 1.99 % at 100 kOhm, and groups of 1 to 64 units spread as independent units do (20 samples at each corner, datasheet, section 5.7). The coarse and source arrays and the splitter were measured the same way (unit_draws bench): their shared draws add 0.008 to 0.03 % to a 0.30 % budget, so they keep their m form, and merging the extracted coarse array costs 0.01 to 0.02 % (0.011 to 0.035 % on the coarse gain's sigma over 80 seeds at ss_cold; design failures, section 2.13).
   * - S10
     - Splitter NMOS mirror drains at 68 mV at 100 kOhm ff_hot, so each mV of amplifier offset moves the sink-to-coarse ratio about 0.4 %: -0.604 % there.
     - serious
     - Drains lifted to 0.25 V (eight thermal voltages) under matched cascodes, with the amplifier driving the gate line. The ratio went to -0.200 %, but the drains were not the cause, and the variant lost four loop_splitter operating points and took the coarse loop to 47 degrees, so it was not kept (design failures, section 2.9).
     - row ratio_sink at every corner and decade; rows ratio_sink_mismatch_1k, _10k and _100k at every corner
     - Open, with three more variants recorded (design failures, section 2.12) and a fourth step (section 2.14). The operating point traced the splitter's part to the gate-edge junction leakage of its PMOS feed cascode, whose drain sits on the NMOS gate line, against that of the sink cascode at 0.70 V; the cascodes at L = 1 um with half the width took the ratio from -0.604 to -0.381 % at 100 kOhm ff_hot. The sink reference is now fed from 96 units of the coarse array, so the splitter, the coarse reference and the coarse op-amp's offset are common to both sides: the ratio reads -0.251 % at 100 kOhm ff_hot and -0.090 % at 1 kOhm ff_hot (ratio bench, schematic with the extracted coarse DAC, whole run at db0d3ac). About 0.10 % of the rest is the feed units' drain under the sink op-amp's offset (VR 65.9 mV above VS there; -0.158 % with the feed's drain held at VS in a scratch deck), the remainder the sink DAC's own gate-line leakage and switch gate tunnelling at 85 C. ratio_sink_mismatch runs at every corner.
   * - S11
     - VS 13 mV high at code 144 at 100 kOhm ff_hot, coarse code 141, model 1.50 pp off the channel there.
     - serious
     - Every current into VS was metered. 10 mV came from the benches' 100 MOhm resistor on the reference pin (11 nA beside 778 nA of IREF), now 1 GOhm (10 GOhm slowed the start-up at 100 kOhm ss_cold from 275 to 346 us). The source DAC's on-side switch junctions leak 7.8 nA into VS at 85 C, which the model now takes from its block runs at code 0. The coarse DAC's own +0.39 % is in the model already.
     - startup bench; row model_agreement_decades
     - Met: VS settles at 0.6998, 0.7003 and 0.7033 V at 100 kOhm (tt, ss_cold, ff_hot; startup bench, schematic blocks with the extracted coarse DAC, 2026-12-25, with the coarse gain at +0.20 % there since the sink reference is fed from the coarse array), the search finds code 143 at every corner and decade, and the model follows the channel within 0.71 pp (row model_agreement_decades, whole sign-off run of 2026-12-25 at db0d3ac). The run at 100 kOhm, tt, Rs/R0 = 4, which the exact IREF had sent searching without end, now tracks one step every other clock (design failures, section 5.10) and meets its rows.
   * - S12
     - Model agreement shown at 10 kOhm only.
     - minor
     - Project row from the channel runs at 1 and 100 kOhm.
     - row model_agreement_decades (at most 1 pp)
     - Met: 0.71 pp at worst over the twelve runs at 1 and 100 kOhm (whole sign-off run of 2026-12-25 at db0d3ac).
   * - S13
     - The model's bits came out a sixth wider than measured, and its DAC seeds were seed, seed + 1 and seed + 2, so samples shared draw streams.
     - serious
     - The drawn spreads are solved so that each bit's spread about the full scale is the measured one; each DAC of each sample starts 65537 states apart on the generator's cycle.
     - tests/test_model_draws.py (spreads over 4000 draws within 5 %, no scaling of the sink's per-unit bits, no correlation between neighbouring samples, garbled parameters fail)
     - Met.
   * - S14
     - Budget 6.3 with honest draws adds to 0.31 to 0.36 % at tt against 0.37 %, little margin for error_model; a per-unit view of 12,760 instances can push CI past 30 minutes.
     - serious
     - One per-unit operating point was timed first (4 min 40 s at ss_cold against 5 s as written), so the per-unit view runs only in the sink_views and sink_unit_spread benches, and the model takes the unit spread (design failures, section 8.1). The measured parts at 100 kOhm, ss_cold: sink reference against its array 0.28 %, splitter 0.25 % (100 samples), coarse reference against its array about 0.20 % (estimated from the kit's threshold coefficient at gm/I near 35 per volt).
     - rows error_model and ratio_sink_mismatch_1k, _10k, _100k; CI time in the README
     - Met for the rows; the CI time is not. error_model reads 1.41 % (tt), 1.76 % (ss_cold) and 2.48 % (ff_hot), and the sink-to-coarse sigma is 0.15 / 0.21 / 0.16 % (tt), 0.15 / 0.23 / 0.19 % (ss_cold) and 0.14 / 0.19 / 0.13 % (ff_hot) at 1 / 10 / 100 kOhm (model bench, 20 samples a corner, whole sign-off run of 2026-12-25 at db0d3ac), so the 0.30 % aim is met at every corner and decade (stretch rows ratio_sink_aim_1k, _10k and _100k). The steps before: a 128-unit sink reference (design failures, section 2.10) and the splitter's NMOS input and coarse mirrors at 2.25 times the area (section 2.11) left 0.31 and 0.32 % at 10 and 100 kOhm ss_cold; the parts there, over 80 seeds of the DAC deck with the kit's mismatch switched off group by group (section 2.13), were the splitter 0.20 %, the coarse reference against its merged array 0.20 % and the sink reference against its array about 0.22 %; further steps were weighed and not kept (a 256-unit sink reference, an unmerged view of the coarse array, coarse units of 1.5 to 2.25 times the area). The kept step takes the sink reference from 96 units on the coarse gate line (section 2.14), which leaves the splitter and the coarse reference out of the ratio; the coarse op-amp's Miller capacitor went to 2.4 pF for the tracking margin. CI time: the whole run took 54 min 39 s on this machine on 2026-12-25, and 48 min 11 s again with nothing else running, over 30 minutes, while the same channel run of the design before and of this one took the same time side by side (README, section 2).

2 Changes to the architecture
=============================

Six changes to the architecture were worked through against its budgets
before they were taken. The table below lists each with the case that
prompted it, what it breaks or leaves open, and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 25 30 25 20

   * - Change
     - Reason
     - Consequence
     - Covering run
   * - Sink units and every high-threshold NMOS bias as stacks of 0.13 um segments, not of long devices (architecture, section 6.1)
     - A long-channel diode of W/L = 1 sits at 0.047 V at 36 nA and ff_hot, so no long stack reaches the 0.25 V the op-amp needs; 0.13 um segments keep the pocket implant's threshold.
     - 377 device lines in the sink array; the kit's length draw per instance sets the sink mismatch (0.40 to 0.69 % sigma against 0.37 %).
     - flatness, loop_sink and ratio benches; rows pm_sink, pm_sink_search, ratio_sink_mismatch
   * - Start and ready counts set with IREF for each R0 decade instead of one settling count (architecture, section 6.6)
     - One count sized for 100 kOhm ss_cold (coarse gate line 348 us, 72 clocks) would make the 1 and 10 kOhm searches wait for nothing.
     - The counts are part of the IREF setting. With the sink precharge below, the ready count equals the start count at every decade.
     - startup bench; channel bench at every decade
   * - Sink reference diode-connected at code 0 (dac_sink: a transmission gate from vr to the gate line, driven by the NOR of the code bits)
     - The sink op-amp's output current of IREF/256 took 6.0 ms to charge about 150 pF of gate line at 100 kOhm ss_cold, so a 100 kOhm channel run lasted 13 ms and CI 48 minutes.
     - At the first code vr moves from the reference's VGS to VS, and the Miller capacitor couples a few mV of that onto the gate line, which the op-amp removes over the first trials of the sink search; the tracking after the search absorbs what is left. Four kit cells and two switches are added to the DAC.
     - startup bench; channel bench at every decade with Rs/R0 = 4
   * - Sense select from track alone; the controller keeps VS sensed only inside the window (architecture, section 5)
     - The in-circuit gate stopped the whole-channel transient in sink tracking at reltol = 1e-3 and ran 2.5 times slower at 1e-4.
     - VS outside the window is sensed on VS for up to one clock, until the controller samples the window and lowers track. The DAC loops stay in their range over that clock; the latch-up of case S2 builds up over many clocks.
     - channel bench at every decade; controller event testbench
   * - R0 bands of the IREF settings from 0.58 to 1.834 R0nom instead of 0.57 to 1.8 R0nom
     - At 0.57 R0nom the baseline lands on coarse code 252 or 253, and the model reads no Rs/R0 = 4 at any setting (sink DAC and the window's coarse offsets out of range), nor Rs/R0 = 0.25 at three of them (design failures, section 7.9).
     - The bands still abut, with the top edge at coarse code 79. The lowest R0 of each band has 0.005 R0nom of margin in the nominal model, not run with mismatch.
     - band record of the model at the three corners and five settings (make records)
   * - Sink mismatch from a per-unit view and one unit's measured spread, not from the sink array as written (architecture, section 6.3)
     - The kit shares each instance's length and width draws among m copies, and one operating point of the per-unit view takes minutes, too long for 60 model samples in CI.
     - The model draws the sink's bits and reference as independent units about a full scale of the sample's reference current and the nominal array gain, so the sink op-amp's own offset under mismatch is not drawn (0.002 % a mV through the stacks' Early voltage). The unit-spread files are made outside CI and refused when a sink netlist has changed.
     - rows sink_views, error_model, ratio_sink_mismatch_1k, _10k, _100k; sink_unit_spread bench (make records)
