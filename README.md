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

The figures below come from the schematic (no block is drawn yet), from the
whole run `signoff run signoff/bhanose.toml` of 2026-12-23 on this commit's
circuits unless a row says otherwise. The typical, slow and fast corners are tt
(1.2 V, 25 C), ss_cold (1.08 V, -20 C) and ff_hot (1.32 V, 85 C).

The table below gives the whole channel on transistors at R0 = 10 kOhm, with
the controller in Icarus through d_cosim, from a supply ramp with reset held
(bench channel, `signoff sim signoff/bhanose.toml channel` at each corner).
One run takes about 6 to 8 minutes on one core.

| Row (limit) | Rs/R0 | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| error_typical, Rs/R0 error at typical (at most 3 %) | 0.25 | 0.09 % | | | met |
| | 4 | 1.04 % | | | met |
| error_corners, Rs/R0 error at every corner (at most 5 %) | 0.25 | 0.09 % | 0.00 % | 0.09 % | met on the schematic; the extracted coarse DAC is open |
| | 4 | 1.04 % | 0.69 % | 2.49 % | met on the schematic; the extracted coarse DAC is open |
| power, supply power less the sensor current (at most 1.7 mW at typical) | 4 | 0.92 mW | 0.71 mW | 1.03 mW | met |
| error_typical_2pct, stretch (at most 2 %) | 0.25 and 4 | 1.04 % | | | met on the schematic |

The coarse search lands on code 145 at typical (147 at ss_cold, 143 at ff_hot),
and each run makes exactly one fine search before it latches its three
tracking windows, so the tracking never restarts at Rs/R0 = 4.

The table below gives the DAC and loop rows at every corner, each as the worst
point over R0 of 1, 10 and 100 kOhm (and Rs/R0 of 0.25 and 4 for the loops).

| Row (limit) | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|
| dac_flatness, coarse full-scale shift over VS of 0.65 to 0.75 V (at most 0.5 %) | 0.020 % | 0.025 % | 0.014 % | met |
| pm_coarse, phase margin (at least 55 deg) | 67.4 deg | 67.7 deg | 64.3 deg | met |
| pm_source (at least 55 deg) | 74.3 deg | 77.0 deg | 72.3 deg | met |
| pm_sink (at least 55 deg) | 67.3 deg | 54.6 deg | 71.9 deg at 1 and 10 kOhm; none at 100 kOhm | not met at 10 kOhm ss_cold and 100 kOhm ff_hot, open |
| window_upper, stretch (14 to 26 mV, 20 samples at tt) | 20.4 to 21.5 mV | | | met |
| window_lower, stretch (14 to 26 mV, 20 samples at tt) | 20.4 to 21.4 mV | | | met |
| logic_reset, unknown controller outputs after reset (0) | 0 | | | met |

The loop benches feed every reference from the real bias splitter. At 100 kOhm
ff_hot the sink DAC's gate line sits at 0.071 V, 0.065 V below the range of its
op-amp's first stage, so that loop has no gain and its bench prints no margin.
At 10 kOhm ss_cold and Rs/R0 = 4 the sink loop has 54.6 degrees against the
splitter's cascoded sink output. The source and sink full-scale shifts over the same sweep are at most
0.027 % and 0.94 %. The sink figure is raised by the bench's plain PMOS mirror
that feeds its reference, whose Early voltage is about 10 V.

Every open item is listed with its reason in `signoff/pending`, which CI prints.
The real-number model, the coarse layout, the controller's bench around the
model and its OpenROAD flow are not built yet.

`.ci/run` on a fresh clone with an empty HOME took 373 s on 8 cores on
2026-12-23, of which the sign-off run took about 400 s and the Python tests 4 s.
The six channel runs, side by side, take most of it. The verdict was SIGNOFF
OPEN, with every miss on the open list, so the channel is not signed off.

## 3 Building and testing

The project needs these tools on the PATH: ngspice 45 with d_cosim, Icarus
Verilog, Python 3.11 with pytest, GNU make, and `signoff`, the project's sign-off
command, with the IHP SG13G2 kit under `PDK_ROOT`. `signoff` is required: it runs
every bench at the corners and judges each figure against the specification's
limits. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed is on the open list `signoff/pending`.

The test command is

    make test

It builds the controller for ngspice, runs the Python tests, prints
`signoff/pending` and runs `signoff run signoff/bhanose.toml` whole. `.ci/run`
installs what it needs and calls it. `make demo` runs the whole channel at
typical with R0 = 10 kOhm and Rs/R0 = 4, and prints the baseline code and Rs/R0.

## 4 Files

The table below gives the layout of the repository.

| Path | Contents |
|---|---|
| spice/ | one subcircuit a block, hand-written on sg13_lv devices |
| rtl/controller.sv | controller, synthesisable SystemVerilog |
| benches/ | ngspice decks of the benches, and the d_cosim wrapper |
| bhanose/ | channel runner, Rs/R0 reduction and reset test |
| signoff/ | sign-off configuration, locked limits and the open list |
| tests/ | Python tests, their inputs and the planted faults |
| doc/ | datasheet, design review and design failures |
