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

## 1 Block diagram

                    iref (bench)
                        |
                 +--------------+   DAC reference currents,
                 | bias_splitter|   op-amp and comparator bias
                 +--------------+
                   |     |     |
     +-----------+ +-----------+ +-----------+
     | dac_coarse| | dac_source| | dac_sink  |   array + regulating op-amp
     | 8 b PMOS  | | 8 b PMOS  | | 8 b NMOS  |
     | Iu / LSB  | | 3 Iu / LSB| |0.75 Iu/LSB|
     +-----+-----+ +-----+-----+ +-----+-----+
           |             |             |
           +------------ VS -----------+---- 5 pF MIM on chip
                         |                   Rs || 2 pF (sensor)
            +------------+-------------+
            | window (0.68 / 0.72 V)   |--- above, below
            | comparator_hyst (0.70 V) |--- cmp
            +--------------------------+
                         |
                 controller (SystemVerilog)

## 2 Results

The figures below come from the whole run `make test` in `.ci/run` on a fresh
clone on 2026-12-23, on this design, unless a row says otherwise. The coarse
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
| | 4 | 0.35 % | | | met, extracted coarse DAC |
| error_corners, Rs/R0 error at every corner (at most 5 %) | 0.25 | 0.00 % | 0.09 % | 0.09 % | met, extracted coarse DAC |
| | 4 | 0.35 % | 0.35 % | 0.35 % | met, extracted coarse DAC |
| power, supply power less the sensor current (at most 1.7 mW at typical) | 4 | 0.83 mW | 0.72 mW | 1.04 mW | met |
| error_typical_2pct, stretch (at most 2 %) | 0.25 and 4 | 0.35 % | | | met, extracted coarse DAC |
| baseline_code, project row (122 to 166) | 0.25 and 4 | 143 | 143 | 143 | met at 10 kOhm |

The table below gives the channel at the other two decades (rows
error_decades, at most 5 %, and baseline_code, same run).

| R0 | Rs/R0 | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| 1 kOhm | 0.25 | 0.00 %, code 143, 9.34 mW | 0.00 %, code 143, 8.40 mW | 0.09 %, code 143, 10.28 mW |
| 1 kOhm | 4 | 0.00 %, code 143 | no result: time step too small at 676 us, after the baseline | 0.70 %, code 143 |
| 100 kOhm | 0.25 | 0.18 %, code 143, 0.081 mW | 0.09 %, code 143, 0.073 mW | 0.35 %, code 141, 0.100 mW |
| 100 kOhm | 4 | no result: the tracking restarts after two windows until the 16 ms stop | no result: the sink search ends at code 255 (overrange) | no result: the sink search restarts and no window is latched by the 16 ms stop |

Power at 1 kOhm is mostly the idle source DAC's dump current; the
specification sets no bar there. A 100 kOhm run lasts 12.7 to 16 ms of
simulated time because of the ready count, and 20 to 35 minutes of CPU.

The DAC, loop and block rows follow, each as the worst point over R0 of 1, 10
and 100 kOhm (and Rs/R0 of 0.25 and 4 for the loops, in both sense states where
the row says so).

| Row (limit) | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|
| dac_flatness, coarse full-scale shift over VS of 0.65 to 0.75 V (at most 0.5 %) | 0.020 % | 0.025 % | 0.014 % | met, extracted |
| pm_coarse, phase margin (at least 55 deg) | 65.4 deg | 68.8 deg | 62.5 deg | met, extracted |
| pm_coarse_search, project row, vref sensed (at least 55 deg) | 66.9 deg | 70.4 deg | 64.9 deg | met, extracted |
| pm_source (at least 55 deg) | 74.2 deg | 77.0 deg | 72.5 deg | met |
| pm_source_search, project row | 77.0 deg | 79.7 deg | 75.0 deg | met |
| pm_sink (at least 55 deg) | 62.9 deg | 64.7 deg | 59.0 deg | met |
| pm_sink_search, project row | 72.0 deg | 70.5 deg | 71.3 deg | met |
| pm_splitter, project row (at least 55 deg) | 69.2 deg | 74.1 deg | 58.7 deg | met |
| ratio_source, source-to-coarse full-scale ratio (+/-0.15 %) | 0.017 % | 0.015 % | -0.117 % | met |
| ratio_sink, sink-to-coarse full-scale ratio (+/-0.15 %) | -0.108 % | -0.108 % | -0.604 % | not met at ff_hot, open |
| ratio_source_mismatch, sigma of 20 samples (at most 0.37 %) | 0.29 % | | | met |
| ratio_sink_mismatch, sigma of 20 samples (at most 0.37 %) | 0.67 % | | | not met, open |
| hysteresis, project row (5 to 9 mV) | 8.7 mV | | 5.2 mV at 1.08 V | met |
| window_upper and window_lower, stretch (14 to 26 mV, 20 samples at tt) | 20.4 to 21.5 mV | | | met |
| logic_reset, unknown controller outputs after reset (0) | 0 | | | met |

The closed-loop step of every loop bench overshoots by at most 13.3 %, at the
sink loop's 59-degree point. The sink gate line sits at 0.249 V at 100 kOhm
ff_hot with 0.104 V of margin to its op-amp's first stage (flatness bench). The
coarse DAC's own configuration, signoff/coarse_dac.toml, shows zero DRC errors
in the kit's deck, an LVS match for both cells, the flatness row met on the
extracted netlist (0.025 % at worst), and its planted layout fault caught by
LVS: SIGNOFF PASS. The array measures 119.2 by 330.6 um and the op-amp 63.0 by
46.1 um.

The table below gives the start-up of the three gate lines from the supply
ramp, with codes at zero (startup bench, `signoff sim`, schematic blocks with
the extracted coarse DAC), which sets the controller's start and ready counts.

| R0 | coarse, tt / ss_cold / ff_hot | sink, tt / ss_cold / ff_hot |
|---|---|---|
| 1 kOhm | 20 / 20 / 20 us | 114 / 140 / 92 us |
| 10 kOhm | 42 / 55 / 33 us | 596 / 838 / 388 us |
| 100 kOhm | 173 / 273 / 56 us | 3695 / 6016 / 1158 us |

With coarse code 144, track low and the sensor at R0, the same bench settles VS
at 0.699 to 0.706 V, except 0.713 V at 100 kOhm ff_hot (earlier bench
stand-ins gave 1.25 V there). The cause of those 13 mV has not been analysed.

Every open item is listed with its reason in `signoff/pending`, which CI prints.
The real-number model, the controller's bench around it and its OpenROAD flow
are not built yet.

The block benches were also run at the crossings of the ranges
(benches/crossings.toml, `signoff sim`, schematic): ss transistors at 1.08 V and
-20 C with typical passives, ff transistors at 1.08 V and 85 C, ss transistors
with the fast passives and ff transistors with the slow ones. The hysteresis
comparator fell to 4.8 mV at 100 kOhm with ff transistors at 1.08 V, so it was
resized and the case kept as the row hysteresis_ff_low_vdd; it now spans 5.2
to 8.1 mV at the four crossings. The window thresholds stay within 20.1 to
23.8 mV and the splitter's sink-to-coarse ratio within -0.37 to -0.03 % there.
The loop, flatness, start-up and ratio benches have not been run at the
crossings with the final sink DAC, which stays on the open list.

`make mismatch` runs the channel at typical, R0 = 10 kOhm, Rs/R0 = 0.25 and 4
over five fixed seeds. It has not been run on this design, so no result is
recorded here; the ratio bench's 20-sample rows above are the mismatch figures
that CI holds.

`.ci/run` on a fresh clone with an empty HOME took 47 min 43 s of wall time on
8 cores on 2026-12-23 (257 CPU-minutes), almost all of it the channel runs, and
the six 100 kOhm runs of 20 to 35 minutes each above all; this is over CI's
30-minute aim. The coarse DAC's configuration gave SIGNOFF PASS. The channel's
gave SIGNOFF FAIL in that run only because error_decades and baseline_code
were not yet on the open list; every other miss was on it, and both rows have
since been added with the reasons above, without any other change. The
verdict is therefore SIGNOFF OPEN at best, so the channel is not signed off.

## 3 Building and testing

The project needs these tools on the PATH: ngspice 45 with d_cosim, Icarus
Verilog, Python 3.11 with pytest and numpy, GNU make, KLayout, Magic and netgen,
and `signoff`, the project's sign-off command, with the IHP SG13G2 kit under
`PDK_ROOT`. `signoff` is required: it runs every bench at the corners, checks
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
fixed seeds, and `make crossings` runs the block benches at the crossings of
the ranges (benches/crossings.toml).

## 4 Files

The table below gives the layout of the repository.

| Path | Contents |
|---|---|
| spice/ | one subcircuit a block, hand-written on sg13_lv devices |
| rtl/controller.sv | controller, synthesisable SystemVerilog |
| benches/ | ngspice decks of the benches, the d_cosim wrapper and the crossings configuration |
| bhanose/ | channel runner, Rs/R0 reduction and reset test |
| layout/ | drawing script of the coarse array and op-amp, its PNG, and the merge of the extracted array |
| signoff/ | sign-off configurations, locked limits and the open list |
| tests/ | Python tests, their inputs and the planted faults |
| doc/ | datasheet, design review and design failures |
