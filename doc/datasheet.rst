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

CHARACTERISTICS
