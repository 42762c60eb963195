# bhanose

bhanose is one readout channel of an electronic-nose sensor chip on IHP SG13G2.
It holds a conducting-polymer chemiresistor at 0.70 V, finds the sensor's
baseline R0 by itself at start-up, then tracks the gas response and reports
Rs/R0 from 0.25 to 4 for R0 of 1 to 100 kOhm. It runs from 1.08 to 1.32 V over
-20 to 85 C.

The sensor is read through the current that holds it at 0.70 V. An 8-bit coarse
PMOS current DAC is searched until its current sets the sensor node VS to
0.70 V, and that code is kept as the baseline. When the gas moves Rs, a fine
PMOS source DAC (three coarse LSBs a step) or a fine NMOS sink DAC (0.75 of a
coarse LSB a step) takes over and is tracked in one-LSB steps. Each DAC is a
current-steering array whose mirror reference drain is forced to the sensed
voltage by its own two-stage Miller op-amp. This regulated mirror gives every
unit the reference's drain-source voltage wherever VS sits, which removes the
channel-length error of a plain mirror DAC.

    Rs/R0 = B / (C' + 3 P - 0.75 N)

B is the mean coarse code of the baseline dither, C' the coarse code of a
tracking window, and P and N the mean source and sink codes in it. Three windows
at coarse offsets of 0, 1 and 2 are averaged.
While VS stays inside the window, the controller holds and reports no window,
and Rs/R0 is 1 within the window's span, from vlo/vref to vhi/vref.

## 1 Block diagram

                    iref (bench)
                        |
                 +--------------+   coarse and source reference
                 | bias_splitter|   currents, op-amp and comparator bias
                 +--------------+
                   |     |     |
     +-----------+ +-----------+ +-----------+
     | dac_coarse| | dac_source| | dac_sink  |   array + regulating op-amp
     | 8 b PMOS  | | 8 b PMOS  | | 8 b NMOS  |
     | Iu / LSB  | | 3 Iu / LSB| |0.75 Iu/LSB|
     +--+--+-----+ +-----+-----+ +-----+--+--+
        |  |             |             |  ^
        |  +-------------|-------------|--+  feed: 96 coarse units, the
        |                |             |     sink DAC's reference current
        +--------------- VS -----------+---- 5 pF MIM on chip
                         |                   Rs || 2 pF (sensor)
            +------------+-------------+
            | window (0.68 / 0.72 V)   |--- above, below
            | comparator_hyst (0.70 V) |--- cmp
            +--------------------------+
                         |
                 controller (SystemVerilog)

## 2 Results

The figures below come from the whole run `make test` in `.ci/run` on a fresh
clone on 2026-12-25 (commit db0d3ac), on this design, unless a row says
otherwise. The coarse
array and coarse op-amp are drawn, so every bench simulates their extracted
netlist (capacitance only, the array's parallel units merged); every other
block is schematic with estimated wire loads. The corners are tt (1.2 V,
25 C), ss_cold (1.08 V, -20 C) and ff_hot (1.32 V, 85 C).

The table below gives the whole channel on transistors at R0 = 10 kOhm, with
the controller in Icarus through d_cosim, from a supply ramp with reset held
(bench channel). Each run ends once its third tracking window is latched.

| Row (limit) | Rs/R0 | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| error_typical, Rs/R0 error at typical (at most 3 %) | 0.25 | 0.00 % | | | met, extracted coarse DAC |
| | 4 | 0.00 % | | | met, extracted coarse DAC |
| error_corners, Rs/R0 error at every corner (at most 5 %) | 0.25 | 0.00 % | 0.09 % | 0.26 % | met, extracted coarse DAC |
| | 4 | 0.00 % | 0.00 % | 0.35 % | met, extracted coarse DAC |
| power, supply power less the sensor current (at most 1.7 mW at typical) | 4 | 0.97 mW | 0.87 mW | 1.07 mW | met |
| error_typical_2pct, stretch (at most 2 %) | 0.25 and 4 | 0.00 % | | | met, extracted coarse DAC |
| baseline_code, project row (122 to 166) | 0.25 and 4 | 143 | 143 | 143 | met at every decade |

The table below gives the channel at the other two decades (rows
error_decades, at most 5 %, model_agreement_decades, at most 1 pp, and
baseline_code, same run), with the coarse code of the search and the power.

| R0 | Rs/R0 | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| 1 kOhm | 0.25 | 0.00 %, 0.09 pp, code 143, 9.63 mW | 0.00 %, 0.00 pp, code 143, 8.65 mW | 0.09 %, 0.09 pp, code 143, 10.60 mW |
| 1 kOhm | 4 | 0.00 %, 0.00 pp, code 143 | 0.00 %, 0.00 pp, code 143 | 0.35 %, 0.35 pp, code 143 |
| 100 kOhm | 0.25 | 0.26 %, 0.00 pp, code 143, 0.097 mW | 0.35 %, 0.35 pp, code 143, 0.087 mW | 0.26 %, 0.00 pp, code 143, 0.109 mW |
| 100 kOhm | 4 | 0.35 %, 0.35 pp, code 143 | 0.35 %, 0.35 pp, code 143 | 1.77 %, 0.71 pp, code 143 |

The rows error_decades (1.77 % at worst), model_agreement_decades (0.71 pp at
worst) and baseline_code are met at every run point.

Every run finds coarse code 143 with one coarse search and its gas response
with one fine search. At 100 kOhm tracking takes one step every other clock
and a window exit three samples on one side, because VS there settles with
2.8 us and the comparator answers in 1.7 us at tt, longer than the half clock
between a step and the next sample; one step a clock swung the sink code over
five codes and out of the window without end at tt, Rs/R0 = 4 (design
failures, section 5.10). The 1.77 % at 100 kOhm ff_hot with Rs/R0 = 4 comes
mostly from the sink-to-coarse ratio there (-0.25 %, row ratio_sink), which
Rs/R0 = 4 multiplies by three. Power at 1 kOhm is mostly the idle source DAC's
dump current; the specification sets no bar there. The benches' reference
source has 1 GOhm, as a cascoded current source has (design failures, section
5.9). A complete channel run lasts 0.9 to 2.2 ms of simulated time and 9 to
14 minutes of wall time with eight runs on the eight cores of this machine in
the run above; the 1 kOhm runs use the kit's reltol of 1e-4, the others 1e-3.
The gate lines settle before the first coarse code with a margin of 1.55
(100 kOhm ss_cold) to 8.5 (start_margin, the time of the first code over the
last movement of any gate line by 1 mV).

The DAC, loop and block rows follow, each as the worst point over R0 of 1, 10
and 100 kOhm (and Rs/R0 of 0.25 and 4 for the loops, in both sense states where
the row says so).

| Row (limit) | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|
| dac_flatness, coarse full-scale shift over VS of 0.65 to 0.75 V (at most 0.5 %) | 0.019 % | 0.024 % | 0.014 % | met, extracted |
| pm_coarse, phase margin (at least 55 deg) | 67.1 deg | 71.5 deg | 59.9 deg | met, extracted |
| pm_coarse_search, project row, vref sensed (at least 55 deg) | 72.1 deg | 76.2 deg | 67.7 deg | met, extracted |
| pm_source (at least 55 deg) | 74.3 deg | 76.9 deg | 72.5 deg | met |
| pm_source_search, project row | 76.6 deg | 79.6 deg | 74.8 deg | met |
| pm_sink (at least 55 deg) | 77.8 deg | 79.4 deg | 79.0 deg | met |
| pm_sink_search, project row | 81.7 deg | 82.9 deg | 80.1 deg | met |
| pm_sink_ff_low_vdd, project row, ff at 1.08 V and 85 C (at least 55 deg) | | | 81.0 deg | met |
| pm_splitter, project row (at least 55 deg) | 69.4 deg | 74.4 deg | 63.1 deg | met |
| ratio_source, source-to-coarse full-scale ratio (+/-0.15 %) | 0.018 % | 0.016 % | -0.119 % | met |
| ratio_sink, sink-to-coarse full-scale ratio (+/-0.15 %) | -0.072 % | -0.038 % | -0.251 % | not met at ff_hot, 100 kOhm, open |
| ratio_source_mismatch, sigma of 20 samples, arrays as written (at most 0.37 %) | 0.32 % | | | met |
| ratio_sink_mismatch_1k, _10k and _100k, sigma of the model bench's 20 samples, sink drawn unit by unit (at most 0.37 %) | 0.15 / 0.21 / 0.16 % | 0.15 / 0.23 / 0.19 % | 0.14 / 0.19 / 0.13 % | met |
| ratio_sink_aim_1k, _10k and _100k, stretch, the same samples against the architecture's aim (at most 0.30 %) | met | met | met | met at every corner and decade |
| sink_views, sink array as written against its per-unit view without mismatch (at most 0.01 %) | 0.000 % | 0.000 % | 0.000 % | met |
| hysteresis, project row, VS ramped at 0.1 mV/us with the comparator's delay included (5 to 9 mV) | 8.7 mV | | 5.2 mV at 1.08 V | met on the ramp; the static window is narrower and misses 7 mV within 2 mV at 100 kOhm ff_hot |
| window_upper and window_lower, stretch (14 to 26 mV, 20 samples at tt) | 20.4 to 21.5 mV | | | met |
| logic_reset, unknown controller outputs after reset (0) | 0 | | | met |

The closed-loop step of the tracking-state loop rows overshoots by at most
11.1 %, at the coarse loop's 59.9-degree point (1 kOhm ff_hot, Rs/R0 = 4), in
71 of their 72 runs, with a 1 TOhm shunt on every node during the transients
(design failures, section 2.14); in the sink loop's run at 100 kOhm ff_hot, Rs/R0 = 0.25,
with the sink DAC idle, the runs with and without the step start from
operating points that ngspice found by different methods, the bench's check
that the step starts at rest fails, and the step gives no figure (design
failures, section 4.17); no row reads it. The search-state and low-supply
rows are judged by the return ratio alone, and `make loop-steps` runs their
step outside CI. The sink gate line sits at 0.248 V at 100 kOhm
ff_hot with 0.104 V of margin to its op-amp's first stage (flatness bench). The
coarse DAC's own configuration, signoff/coarse_dac.toml, shows zero DRC errors
in the kit's deck, an LVS match for both cells, the flatness row met on the
extracted netlist (0.024 % at worst), and its planted layout fault caught by
LVS: SIGNOFF PASS. The array, with the 96 units that feed the sink DAC's
reference in its 20 by 21 core, measures 135.2 by 366.2 um and the op-amp,
with its 40 by 40 um Miller capacitor, 78.0 by 61.1 um.

The table below gives the start-up of the gate lines from the supply ramp,
with codes at zero (startup bench, `signoff sim` at each corner on 2026-12-25,
schematic blocks with the extracted coarse DAC), which sets the controller's
start and ready counts as twice the slowest of each decade over the corners
and the crossings. The sink DAC's reference current comes from 96 units of the
coarse array, so the sink gate line settles with the coarse one, at most 5 us
after it. The 96 units slowed the coarse gate line at 10 kOhm to 65.5 us at
the ss_fast_rc crossing, so the start and ready counts at 10 kOhm went from
12 to 14 clocks (design failures, section 2.14).

| R0 | coarse, tt / ss_cold / ff_hot | source, tt / ss_cold / ff_hot | sink, tt / ss_cold / ff_hot |
|---|---|---|---|
| 1 kOhm | 19 / 22 / 21 us | 13 / 14 / 21 us | 19 / 22 / 21 us |
| 10 kOhm | 47 / 64 / 28 us | 29 / 38 / 20 us | 48 / 64 / 28 us |
| 100 kOhm | 184 / 308 / 50 us | 109 / 177 / 45 us | 188 / 308 / 53 us |

With coarse code 144, track low and the sensor at R0, the same runs settle VS
at 0.6998, 0.7003 and 0.7033 V at 100 kOhm (tt, ss_cold, ff_hot). With the
benches' former 100 MOhm on the reference pin it had settled at 0.713 V at
100 kOhm ff_hot; that resistor drew 1.4 % of IREF, and a cascoded reference
has 1 GOhm. Junction leakage of the source DAC's switches into VS at 85 C
(7.8 nA) is taken by the model from its block runs (design failures, section
5.9).

The table below gives the rows of the real-number model, the controller and
its OpenROAD flow from the same run. The model bench (model/, bhanose/model.py)
takes its parameters from block runs at the row's corner and mismatch sample:
the three DACs' full scales through the real splitter (the sink's through the
coarse DAC's feed) at VS of 0.70 and
0.75 V, their leakage into VS at code 0, and the comparator and window
thresholds and delays, at R0 of 1, 10 and 100 kOhm. It then runs the
controller against the model at Rs/R0 of 0.25, 0.5, 2 and 4 at each decade.
The coarse and source bits are drawn with the spread that the bits bench
measured over 20 samples at the corner (model/bit_spread_*.txt). The sink
array as written shares the kit's length and width draws among the units of a
bit, so a sample's sink full scale is its reference current from the coarse DAC's feed
times the nominal array gain, and the sink's bits and 128-unit reference are
drawn as independent units with the spread of one unit that the
sink_unit_spread bench measured on the per-unit view (model/unit_spread_*.txt).
Both files come from `make records` and name what they were made from; the
unit-spread file is refused once a sink netlist has changed. The model bench
also prints each sample's drawn source-to-coarse and sink-to-coarse full-scale
errors, which the rows ratio_sink_mismatch_1k, _10k and _100k judge. The
model's worst cases sit at 100 kOhm, Rs/R0 = 4, where the sink-to-coarse ratio
is multiplied by three. The controller testbench runs every sequence at the three
decades, and again with the window edges at 14 and 26 mV and the hysteresis at
5 and 9 mV; its 4 listed misses (benches/controller_misses.txt) are all at
100 kOhm and coarse code 80, which is R0 = 180 kOhm, above the specification's
range: with the window edges at 14 mV and the hysteresis at 9 mV the fine
search restarts while tracking at Rs/R0 = 4, and with the edges at 26 mV and
the hysteresis at 5 mV the dither never leaves the window, so that run cannot
show an extreme being ignored.

| Row (limit) | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|
| error_model, worst Rs/R0 error of the model over 20 samples (at most 5 %) | 1.41 % | 1.76 % | 2.48 % | met |
| model_agreement, model error less transistor error at 10 kOhm (at most 1 pp) | 0.09 pp | 0.09 pp | 0.35 pp | met |
| logic_bench, failed checks of the controller testbench around the model (0) | 0 of 2,891, 4 listed misses | | | met |
| flow_setup, worst setup slack, slow and fast Liberty with 5 % derate (at least 0) | 4994.9 ns | | | met |
| flow_hold, worst hold slack (at least 0) | 0.101 ns | | | met |
| flow_violations, routed DRC and antenna violations (0) | 0 | | | met |

The controller was placed and routed by the kit's OpenROAD flow scripts
(`make flow`, flow/), at START_CLOCKS = READY_CLOCKS = 72, the widest counters:
1,307 cells and 19,787 um2 of cell area after synthesis, 1,479 instances
after routing, on a die of 272.8 um square. The flow's
own `make lvs` fails as installed and is left out, so the routed controller has
no LVS.

`make records` was run on 2026-12-25 on this design (model, from block runs
with the extracted coarse DAC; datasheet, section 5.7), with its `make units`
step, since the sink DAC's netlist changed. Over Rs/R0 of 0.25 to 4 the
model's worst error is 0.70 % at tt, 0.15 % at ss_cold and 1.06 % at ff_hot.
Rs swept in 0.05 % steps around 40 kOhm at R0 = 10 kOhm moves the result by
at most 0.31 pp between neighbours (design review R6). Over each of the five
IREF settings' bands, 0.58 to 1.834 R0nom, every point reads, within 1.28 % at
tt, 0.56 % at ss_cold and 1.30 % at ff_hot, and a slow drift of R0 in hold and
responses that reverse are followed within 0.70 % once settled (0.18 % but
for a sink response that reverses at ff_hot). The 1000-run sample record at
100 kOhm, ss_cold, Rs/R0 = 4 (design review R4), from the 20 samples of the
model bench with each sample's bits drawn again 50 times, has a mean of
+0.10 %, a sigma of 0.92 % and a worst of 3.20 %, with no run beyond 5 %. The
bits bench gave the coarse and source bit spreads of the model's files again
(20 samples at tt and ff_hot; at ss_cold two samples read bit 1 from a wrong
operating point and were refused, so model/bit_spread_ss_cold.txt holds 18;
the bits deck was mended after it and was run again on those two samples
only, design failures, section 7.22). The sink_unit_spread bench (128 separate sink
units of the per-unit view, 20 samples at each corner, 2026-12-25; the bench
holds no splitter and no coarse DAC) gives one unit the same spread as before,
0.75 to 0.82 % at 1 kOhm, 1.24 to 1.51 % at 10 kOhm and 1.39 to 1.99 % at
100 kOhm, and groups of 1 to 64 units spread as independent units do
(datasheet, section 5.7); the unit-spread files changed in their sink DAC
digest and in the nominal sink gain, by at most 0.0003 % of the full scale. `make
ratio-samples` was not run again.

The model bench was run over 80 samples at each corner on the design before
the sink reference was fed from the coarse array (2026-12-24; design
failures, section 7.20), and error_model read 2.87, 3.61 and 4.40 % there. It
was not run over 80 samples on this design; one 80-sample run at ss_cold on
an intermediate form of it lost a sample (design failures, section 2.14).

Every open item is listed with its reason in `signoff/pending`, which CI prints.

The block benches were also run at the crossings of the ranges
(benches/crossings.toml, the two `signoff sim` commands of `make crossings`,
at 4 runs at a time, on 2026-12-25 on this design, schematic blocks with the
extracted coarse DAC): ss transistors at 1.08 V and -20 C with typical
passives (ss_cold_typ_rc), ff transistors at 1.08 V and 85 C (ff_hot_low_vdd),
ss transistors with the fast passives (ss_fast_rc) and ff transistors with the
slow ones (ff_slow_rc), each at R0 of 1, 10 and 100 kOhm and the loops at
Rs/R0 of 0.25 and 4. An earlier design's sink loop fell to 54.4 degrees at
1 kOhm, Rs/R0 = 4, ff_hot_low_vdd, so its Miller capacitor was raised from 1.9
to 2.2 pF and the case kept as the row pm_sink_ff_low_vdd. The table below
gives the worst figure of each bench over the four crossings and three
decades. Every run gave its figures but one sink loop run at 100 kOhm,
Rs/R0 = 0.25 (sink DAC idle): at ff_slow_rc its closed-loop step failed the
bench's check that it starts at rest, as at ff_hot (design failures, section
4.17), and at ff_hot_low_vdd, where it had failed the same check, the
transient with its 1 TOhm node shunt found no operating point (time step too
small), so that run printed a margin of 84.2 degrees but counts as failed
(design failures, section 2.14).

| Bench, figure | Worst at the crossings | Where |
|---|---|---|
| loop_coarse, phase margin | 61.0 deg | ff_hot_low_vdd, 1 kOhm, Rs/R0 = 4 |
| loop_source, phase margin | 74.4 deg | ff_slow_rc, 10 kOhm, Rs/R0 = 0.25 |
| loop_sink, phase margin | 77.6 deg | ss_fast_rc, 100 kOhm, Rs/R0 = 4 |
| loop_splitter, phase margin | 62.8 deg | ff_hot_low_vdd, 1 kOhm, Rs/R0 = 4 |
| loops, closed-loop step overshoot | 10.1 % | loop_coarse, ff_hot_low_vdd, 1 kOhm, Rs/R0 = 4 |
| comparator, hysteresis, VS ramped at 0.1 mV/us with the comparator's delay included | 5.2 to 8.1 mV | static window narrower, missing 7 mV within 2 mV at 100 kOhm ff_hot |
| window, upper and lower threshold | 20.1 to 23.8 mV | |
| flatness, coarse full-scale shift | 0.060 % at most | ff_hot_low_vdd, 1 kOhm |
| flatness, coarse and sink gate-line margin | 0.069 V and 0.104 V at least | ff_slow_rc, 100 kOhm |
| ratio, source-to-coarse full scale | -0.125 to +0.016 % | |
| ratio, sink-to-coarse full scale | -0.263 to -0.031 % | ff_hot_low_vdd, 100 kOhm |
| splitter, source-to-coarse | -0.019 to +0.001 % | |
| startup, slowest gate line (coarse and sink) | 320 us, twice within the start count of 72 clocks | ss_fast_rc, 100 kOhm |

The sink-to-coarse ratio misses its 0.15 % at the fast, hot crossings at
100 kOhm and at ff_hot_low_vdd, 1 kOhm (-0.156 %), as it does at ff_hot (row
ratio_sink, open). Every other figure stays within its row's limit.

`make mismatch` ran the channel at typical, R0 = 10 kOhm, over five fixed
seeds on 2026-12-23, before the splitter and sink reference of this design, and
was not run again (schematic blocks with the extracted coarse DAC), once with
the sink Miller capacitor at 1.9 pF and again at its final 2.2 pF, with the
same figures. The table below gives each run's Rs/R0 error; every run found
coarse code 143.

| Rs/R0 | seed 1 | seed 2 | seed 3 | seed 4 | seed 5 |
|---|---|---|---|---|---|
| 0.25 | 0.17 % | 0.26 % | 0.09 % | 0.26 % | 0.26 % |
| 4 | 2.86 % | 2.86 % | 1.41 % | 0.34 % | 4.35 % |

With mismatch, Rs/R0 = 4 reaches 4.35 %, over the 3 % that the specification
sets at typical without mismatch and within the 5 % of the corners. These
transient runs use the sink array as written, whose units share the kit's
length and width draws, so they overstate the sink's spread: with independent
units the sink-to-coarse sigma at tt is now 0.19 to 0.28 % over the three decades
(model bench), against 0.40 to 0.69 % on the array as written, and Rs/R0 = 4
multiplies it by three.

`.ci/run` on a fresh clone with an empty HOME took 54 min 39 s of wall time on
8 cores on 2026-12-25 (commit db0d3ac) and passed: the coarse DAC's
configuration gave SIGNOFF PASS, and the channel's SIGNOFF OPEN, with 30 of its
31 specification items met and the one that failed, ratio_sink, on the open
list; the three planted faults were caught. The channel is not signed off.
That is over the 30 minutes that the whole run is held to. For about 16 of
its minutes two or three other simulations shared the eight cores (a bits
bench of two samples, three single operating points, and the two channel runs
below), some 35 of its 440 core-minutes. Its channel runs took 9 to 14
minutes each, against 4 to 7 minutes of CPU in the runs before. The channel
run at tt, 10 kOhm, Rs/R0 = 4 of the previous design (b77cf2f) and of this
one, started side by side in the run's last quarter, took 10 min 2 s and 10 min 4 s,
so the time came from the machine and not from the design; the machine's
speed has changed between restarts before (the run at 9258cc3 took 12 min
23 s, and those at 559955b and a36c99b 28 min 12 s and 28 min 54 s, with no
bench's time step or tolerance changed between them). The whole run was
repeated on a fresh clone at 375cfab (these documents and the bits deck,
which no row runs, changed) with nothing else on the machine: green again in
48 min 11 s, with every row's figure as at db0d3ac, still over the
30 minutes. At c7b4068 (documents and comments only changed) the whole run on
a fresh clone with an empty HOME and nothing else running was green in
33 min 9 s of wall time and 245 CPU-minutes, with the same sign-off results
and ratio_sink again at -0.251 %, still over the 30 minutes.

## 3 Building and testing

The project needs these tools on the PATH: ngspice 45 with d_cosim, Icarus
Verilog, Python 3.11 with pytest and numpy, GNU make, KLayout, Magic and netgen,
Yosys and OpenROAD with OpenROAD-flow-scripts under /opt/orfs/flow (or
`FLOW_HOME`), and `signoff`, the project's sign-off command, with the IHP SG13G2
kit under `PDK_ROOT`. `signoff` is required: it runs every bench at the corners, checks
the drawn cells' DRC and LVS, extracts them and judges each figure against the
specification's limits. Its last line is the verdict, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is on the open list
`signoff/pending`.

The test command is

    make test

It builds the controller for ngspice (one image for each R0 decade, whose
start and ready counts are set with IREF), draws the coarse array and op-amp
into build/layout/, extracts the array and merges its parallel units
(`make extract`), runs the Python tests, prints `signoff/pending`, and runs
`signoff run` whole on signoff/coarse_dac.toml (the drawn cells, kind analog)
and on signoff/bhanose.toml (the channel, kind models). `.ci/run` installs
what it needs and calls it. Outside CI, `make demo` runs the whole channel at
typical with R0 = 10 kOhm and Rs/R0 = 4, `make mismatch` runs it over five
fixed seeds, `make crossings` runs the block benches at the crossings of
the ranges (benches/crossings.toml), `make records` runs the records of the
model (bench records at each corner, the 1000-sample record, bench bits over
20 samples, and through `make units` the sink unit spread and nominal sink gain
at each corner) and draws doc/figures/model_error.png, `make ratio-samples` runs
the full-scale ratios over 200 samples at 100 kOhm ss_cold, and `make flow`
places and routes the controller into build/flow/. The model, controller and
flow benches run as part of `signoff run`; the records and bits benches have
no rows and run only from `make records`.

## 4 Files

The table below gives the layout of the repository.

| Path | Contents |
|---|---|
| spice/ | one subcircuit a block, hand-written on sg13_lv devices; sink_array_units.spice and sink_unit.spice, the per-unit view of the sink array, are written by `python3 -m bhanose.units` |
| rtl/controller.sv | controller, synthesisable SystemVerilog |
| benches/ | ngspice decks of the benches, the d_cosim wrapper and the crossings configuration |
| model/ | real-number SystemVerilog model of the analog channel, one module a file, and its generated bit-spread and unit-spread files |
| flow/ | OpenROAD flow script, configuration and constraints of the controller |
| bhanose/ | runners of the channel, model, records, controller and flow benches, Rs/R0 reduction, reset test and the per-unit view's generator |
| layout/ | drawing script of the coarse array and op-amp, its PNG, and the merge of the extracted array |
| signoff/ | sign-off configurations, locked limits and the open list |
| tests/ | Python tests, their inputs and the planted faults |
| doc/ | datasheet, design review, design failures, and the figures with their script (doc/plots.py) |
