===========================================
bhanose chemiresistor readout channel
===========================================

1 Description
=============

bhanose is one readout channel of an electronic-nose sensor chip on IHP SG13G2.
It holds a conducting-polymer chemiresistor at 0.70 V, finds the sensor's
baseline R0 by itself after reset, then tracks the gas response and reports
Rs/R0 from 0.25 to 4. It runs from 1.08 to 1.32 V over -20 to 85 C.

The sensor node VS is held at the reference voltage by the current that flows
into the sensor. An 8-bit coarse PMOS current DAC is searched until VS reaches
0.70 V, and the code is kept as the baseline. When the gas moves Rs, a fine PMOS
source DAC of three coarse LSBs a step, or a fine NMOS sink DAC of 0.75 of a
coarse LSB a step, is searched and then tracked in one-LSB steps. Rs/R0 then
follows from the codes alone:

    Rs/R0 = B / (C' + 3 P - 0.75 N)

B is the mean coarse code over the baseline dither, C' the coarse code of a
tracking window, and P and N the mean source and sink codes between two rising
edges of the comparator. Three windows with the coarse code at C, C + 1 and
C + 2 (C - 1 and C - 2 for the source DAC) are averaged, which moves the fine
code by a third of a step between windows and cuts the fine quantisation error
to a sixth of a step. No trim is needed.

Each DAC is a current-steering array whose mirror reference drain is forced to
the sensed voltage by a two-stage Miller op-amp with an NMOS input pair. The
second stage of the op-amp is the mirror reference transistor itself. Every unit
and the reference therefore see the same drain-source voltage wherever VS sits,
which removes the channel-length error of a plain mirror DAC.

2 Pins
======

The channel's pins are listed below. Digital pins are buffered by kit standard
cells inside the channel.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V
   * - iref
     - input
     - reference current IREF, drawn out of the pin
   * - vref, vhi, vlo
     - input
     - 0.70, 0.72 and 0.68 V
   * - vs
     - analog
     - sensor node, with 5 pF of MIM on chip
   * - coarse[7:0], source[7:0], sink[7:0]
     - input
     - DAC codes
   * - track
     - input
     - high: the op-amps sense VS; low: they sense vref
   * - cmp
     - output
     - VS above vref, with hysteresis
   * - above, below
     - output
     - VS above vhi, VS below vlo

3 Reference current
===================

The coarse unit current is Iu = 0.7 V / (144 R0nom) and IREF = 16 Iu, so that
a sensor of R0nom lands at coarse code 144. Every R0 from 0.57 R0nom to 1.8 R0nom
lands between coarse codes 253 and 80 and keeps Rs/R0 from 0.25 to 4 within the
fine DACs' 8 bits. One setting for each half-decade of R0 covers the range, as
the table below gives.

.. list-table::
   :header-rows: 1

   * - R0nom
     - R0 band
     - IREF
     - Coarse LSB
     - Coarse full scale
   * - 1 kOhm
     - 0.57 to 1.8 kOhm
     - 77.8 uA
     - 4.861 uA
     - 1.240 mA
   * - 3.16 kOhm
     - 1.8 to 5.7 kOhm
     - 24.6 uA
     - 1.537 uA
     - 0.392 mA
   * - 10 kOhm
     - 5.7 to 18 kOhm
     - 7.78 uA
     - 486.1 nA
     - 124.0 uA
   * - 31.6 kOhm
     - 18 to 57 kOhm
     - 2.46 uA
     - 153.7 nA
     - 39.2 uA
   * - 100 kOhm
     - 57 to 180 kOhm
     - 0.778 uA
     - 48.61 nA
     - 12.40 uA

4 Operation
===========

The controller runs from a 100 kHz clock. Codes change on the rising edge, and
the comparators are sampled on the falling edge. While it searches, track is low
and the op-amps sense vref, so that a DAC never cuts itself off while VS swings.
Track is high while it dithers, holds and tracks.

.. list-table::
   :header-rows: 1

   * - Phase
     - Clocks
     - Action
   * - reset and settling
     - 4
     - all codes 0, track low
   * - coarse search
     - 16
     - binary search against vref, two clocks a bit
   * - baseline dither
     - 8 to 12
     - one LSB a clock, mean coarse code over two comparator periods
   * - hold
     - until the window is left
     - coarse code C, fine codes 0
   * - fine search
     - 18
     - source DAC when VS falls below vlo, sink DAC when it rises above vhi
   * - tracking
     - 24 to 30
     - three windows at coarse offsets 0, 1 and 2, mean fine code in each

While tracking, VS outside the window on two samples running on one side starts
a fine search again. A fine code that reaches 0 and must fall releases the fine
DAC, and one that reaches 255 and must rise stays at 255 and raises overrange.

5 Electrical characteristics
============================

All figures in this section come from the schematic, with junction areas from
the kit's device models and estimated wire loads, since no block is drawn yet.
Each table names the run that made it. The corners are tt (1.2 V, 25 C),
ss_cold (1.08 V, -20 C) and ff_hot (1.32 V, 85 C).

5.1 Channel
-----------

The table below gives the whole channel on transistors, with the controller in
Icarus through d_cosim, from a supply ramp with reset held. It comes from
`signoff sim signoff/bhanose.toml channel` at each corner with R0 = 10 kOhm.

.. list-table::
   :header-rows: 1

   * - Figure
     - Rs/R0
     - tt
     - ss_cold
     - ff_hot
     - Limit
   * - Rs/R0 error
     - 0.25
     - 0.09 %
     - 0.00 %
     - 0.09 %
     - at most 3 % at tt, 5 % at every corner
   * - Rs/R0 error
     - 4
     - 1.04 %
     - 0.69 %
     - 2.49 %
     - at most 3 % at tt, 5 % at every corner
   * - supply power less the sensor current
     - 4
     - 0.92 mW
     - 0.71 mW
     - 1.03 mW
     - at most 1.7 mW at tt
   * - coarse code of R0
     - 
     - 145
     - 147
     - 143
     - 

Power is VDD times the supply current less the sensor current, averaged over 60 us
of the hold before the response. The figure below shows the run at typical with
Rs stepped from R0 to 4 R0 at 560 us.

.. image:: figures/channel_transient.png

5.2 Current DACs and loops
--------------------------

The coarse DAC's full-scale current is flat against VS because its reference
drain follows VS. The table below gives the full-scale change over VS of 0.65
to 0.75 V, worst over R0 of 1, 10 and 100 kOhm, from the flatness bench in the
whole run `signoff run signoff/bhanose.toml`.

.. list-table::
   :header-rows: 1

   * - DAC
     - tt
     - ss_cold
     - ff_hot
     - Limit
   * - coarse
     - 0.020 %
     - 0.025 %
     - 0.014 %
     - at most 0.5 %
   * - source
     - 0.023 %
     - 0.027 %
     - 0.017 %
     - none
   * - sink
     - 0.55 %
     - 0.94 %
     - 0.36 %
     - none

The sink figures are raised by the plain PMOS mirror of the bench that feeds the
sink reference, whose Early voltage is about 10 V.

.. image:: figures/dac_flatness.png

Each regulating loop is broken at its op-amp's first-stage output and measured
by Tian's two injections, with the whole DAC load, VS with its 5 pF of MIM, the
sensor with 2 pF and the other two DACs at their codes. The table below gives
the smallest phase margin over R0 of 1, 10 and 100 kOhm and Rs/R0 of 0.25 and
4, from the loop benches in the same run. The limit is 55 degrees.

.. list-table::
   :header-rows: 1

   * - Loop
     - tt
     - ss_cold
     - ff_hot
   * - coarse
     - 67.4 deg
     - 67.7 deg
     - 64.3 deg
   * - source
     - 74.3 deg
     - 77.0 deg
     - 72.3 deg
   * - sink
     - 67.3 deg
     - 54.6 deg
     - 71.9 deg at 1 and 10 kOhm, no gain at 100 kOhm

Every reference comes from the real bias splitter in these benches. At 100 kOhm
and ff_hot the sink gate line sits at 0.071 V, below the 0.13 V floor of its
op-amp's first stage, so that loop has no gain there. At 10 kOhm, ss_cold and
Rs/R0 = 4 the sink loop has 54.6 degrees, below the limit. The coarse
loop crosses over near 1.4 MHz at 1 kOhm, 0.3 MHz at 10 kOhm and 50 kHz at
100 kOhm at typical, with 67 to 79 dB of DC loop gain.

.. image:: figures/loop_coarse.png

5.3 Detectors
-------------

The window thresholds sit 20.4 to 21.5 mV above 0.70 V and 20.4 to 21.4 mV
below it over 20 mismatch samples at typical (window bench, same run), against
the stretch goal of 20 +/- 6 mV. The hysteresis comparator's window is 7.7 mV at
10 kOhm and typical, and spans 4.0 to 9.7 mV over R0 of 1 to 100 kOhm and the
three corners (comparator bench, `signoff sim` at each corner).

6 Open items
============

The items below are not met or not built yet. They are listed with their
reasons in signoff/pending.

- The sink loop at 100 kOhm and ff_hot, and at 10 kOhm, ss_cold and Rs/R0 = 4
  (section 5.2).
- The coarse layout, so the corner error is judged on the schematic and not yet
  on the extracted coarse DAC.
- The real-number model and its agreement with the transistors.
- The controller's bench around the model and its OpenROAD flow.
- The settling count after reset, which must be set from a start-up at
  100 kOhm and ss_cold, where the sink gate line takes 4.2 ms to settle in the
  flatness bench.
- The splitter's bias outputs track IREF within -0.4 to -2.6 %, and +8.2 % at
  100 kOhm and ff_hot; its sink-to-coarse ratio has 0.21 % sigma at 100 kOhm,
  above the 0.10 % given to each output by the mismatch budget (splitter bench,
  `signoff sim`, schematic, run before the splitter's amplifier was slowed; at
  10 kOhm typical the ratio error moved from -0.014 % to -0.065 % with it).
