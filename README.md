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

RESULTS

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
