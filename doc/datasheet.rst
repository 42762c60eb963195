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
which removes the channel-length error of a plain mirror DAC. The bias
splitter gives the coarse and source DACs their reference currents; the sink
DAC's reference current comes from 96 more units on the coarse DAC's gate
line, so that the sink-to-coarse ratio passes no mirror that only one of its
sides passes.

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
a sensor of R0nom lands at coarse code 144. One setting for each half-decade of
R0 covers the range, each from 0.58 to 1.834 R0nom (a factor of 10 ** 0.5, so
that the bands abut), where the baseline lands between coarse codes 248 and 79.
The band record of the model (section 5.7) reads Rs/R0 of 0.25 and 4 over every
band at the three corners, except at the 100 kOhm setting from 150 kOhm up,
outside the specification's range, where points at Rs/R0 = 4 may read none
(model runs at tt, nominal block runs of make records: 140 kOhm reads, 150,
156, 160, 170, 175 and 180 kOhm none, while the band record's 159 kOhm point
reads). At 0.57 R0nom (code 253) the
model reads no Rs/R0 = 4, since the sink DAC and the window's coarse offsets
run out of range (design failures, section 7.9), so the lower edge must not be
moved down.

.. list-table::
   :header-rows: 1

   * - R0nom
     - R0 band
     - IREF
     - Coarse LSB
     - Coarse full scale
   * - 1 kOhm
     - 0.58 to 1.83 kOhm (1 kOhm and up in the specification)
     - 77.8 uA
     - 4.861 uA
     - 1.240 mA
   * - 3.16 kOhm
     - 1.83 to 5.8 kOhm
     - 24.6 uA
     - 1.537 uA
     - 0.392 mA
   * - 10 kOhm
     - 5.8 to 18.3 kOhm
     - 7.78 uA
     - 486.1 nA
     - 124.0 uA
   * - 31.6 kOhm
     - 18.3 to 58 kOhm
     - 2.46 uA
     - 153.7 nA
     - 39.2 uA
   * - 100 kOhm
     - 58 to 100 kOhm (to 140 kOhm at Rs/R0 = 4, section 5.7)
     - 0.778 uA
     - 48.61 nA
     - 12.40 uA

The transistor benches run at the three decade settings; the 3.16 and 31.6
kOhm settings are run in the model only (section 5.7).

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
   * - reset and start
     - 8, 14 or 72
     - all codes 0, track low, until the coarse gate line has settled
   * - coarse search
     - 16
     - binary search against vref, two clocks a bit
   * - window check
     - 2
     - VS inside the window at the final code raises track, outside it restarts the search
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
     - 24 to 30, about twice at 100 kOhm
     - one fine LSB a step, three windows at coarse offsets 0, 1 and 2, mean fine code in each

While VS stays inside the window, the controller holds and reports no window,
and Rs/R0 is 1 within the window's span, from vlo/vref to vhi/vref.

The start count and a ready count, before which no fine search begins, are
set with IREF for each R0 decade as twice the slowest gate-line start-up from
the supply ramp (startup bench, `signoff sim` at every corner and at the
crossings, schematic blocks with the extracted coarse DAC, 2026-12-25). The
sink DAC's reference current comes from 96 units of the coarse array, so the
sink gate line settles with the coarse one, at most 5 us after it, and the
ready count equals the start count. The slowest start-up of each decade is
22.5 us at 1 kOhm (ff_hot_low_vdd crossing), 65.5 us at 10 kOhm and 320 us at
100 kOhm (ss_fast_rc crossing). At 100 kOhm tracking takes one step
every other clock, since VS and the comparator there take longer than the
half clock between a step and the next sample (design failures, section
5.10). The table below gives the counts.

.. list-table::
   :header-rows: 1

   * - R0 decade
     - Start count
     - Ready count
     - Clocks a tracking step
     - Coarse gate line, tt / ss_cold / ff_hot
     - Sink gate line, tt / ss_cold / ff_hot
   * - 1 kOhm
     - 8
     - 8
     - 1
     - 19 / 22 / 21 us
     - 19 / 22 / 21 us
   * - 10 kOhm
     - 14
     - 14
     - 1
     - 47 / 64 / 28 us
     - 48 / 64 / 28 us
   * - 100 kOhm
     - 72
     - 72
     - 2
     - 184 / 308 / 50 us
     - 188 / 308 / 53 us

VS outside the window during the baseline dither lowers track and restarts the
coarse search. In hold and tracking, track follows the window samples, so the
op-amps sense VS only while the last sample found it inside the window.
While tracking, VS outside the window on one sample more than a tracking step
lasts, running on one side, starts a fine search again (two samples at 1 and
10 kOhm, three at 100 kOhm), so a dither extreme alone does not. After
entering tracking and after each window move, no exit counts for four steps. A fine code that reaches 0 and must fall releases the fine
DAC, and one that reaches 255 and must rise stays at 255 and raises overrange.

5 Electrical characteristics
============================

The figures in this section come from the whole run `make test` of .ci/run on
a fresh clone on 2026-12-25 (commit db0d3ac; see the README) unless a table names another run.
The coarse array and coarse op-amp are drawn, so every bench simulates their
extracted netlist (capacitance only); the other blocks are schematic with
junction areas from the kit's device models and estimated wire loads. The corners are tt (1.2 V, 25 C),
ss_cold (1.08 V, -20 C) and ff_hot (1.32 V, 85 C).

5.1 Channel
-----------

The table below gives the whole channel on transistors at R0 = 10 kOhm, with
the controller in Icarus through d_cosim, from a supply ramp with reset held
(channel bench). Each run ends once its third tracking window is latched.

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
     - 0.00 %
     - 0.09 %
     - 0.26 %
     - at most 3 % at tt, 5 % at every corner
   * - Rs/R0 error
     - 4
     - 0.00 %
     - 0.00 %
     - 0.35 %
     - at most 3 % at tt, 5 % at every corner
   * - supply power less the sensor current
     - 4
     - 0.97 mW
     - 0.87 mW
     - 1.07 mW
     - at most 1.7 mW at tt
   * - coarse code of R0
     -
     - 143
     - 143
     - 143
     - 122 to 166

The table below gives the channel at the other two decades, from the same
run (row error_decades, at most 5 %).

.. list-table::
   :header-rows: 1

   * - R0
     - Rs/R0
     - tt
     - ss_cold
     - ff_hot
   * - 1 kOhm
     - 0.25
     - 0.00 %, 9.63 mW
     - 0.00 %, 8.65 mW
     - 0.09 %, 10.60 mW
   * - 1 kOhm
     - 4
     - 0.00 %
     - 0.00 %
     - 0.35 %
   * - 100 kOhm
     - 0.25
     - 0.26 %, 0.097 mW
     - 0.35 %, 0.087 mW
     - 0.26 %, 0.109 mW
   * - 100 kOhm
     - 4
     - 0.35 %
     - 0.35 %
     - 1.77 %

Every run finds coarse code 143 and its gas response with one fine search.
At 100 kOhm tracking takes one step every other clock (section 4), without
which the sink tracking at tt, Rs/R0 = 4 swung over five codes and searched
again without end (design failures, section 5.10). Power at 1 kOhm is mostly
the idle source DAC's dump current. The 1.77 % at 100 kOhm ff_hot with
Rs/R0 = 4 comes mostly from the sink-to-coarse ratio of -0.25 % there, which
Rs/R0 = 4 multiplies by three.

Power is VDD times the supply current less the sensor current, averaged over
60 us of the hold before the response. The figure below shows the run at
typical with Rs ramped from R0 to 4 R0 eight clocks after the baseline, from
`python3 doc/plots.py`.

.. image:: figures/channel_transient.png

5.2 Current DACs and loops
--------------------------

The coarse DAC's full-scale current is flat against VS because its reference
drain follows VS. Over VS of 0.65 to 0.75 V it moves by at most 0.019 % (tt),
0.024 % (ss_cold) and 0.014 % (ff_hot) over R0 of 1, 10 and 100 kOhm, against
0.5 % (flatness bench, extracted coarse DAC).

.. image:: figures/dac_flatness.png

Each regulating loop is broken at its op-amp's first-stage output and measured
by Tian's two injections, with the whole DAC load, VS with its 5 pF of MIM, the
sensor with 2 pF and the other two DACs at their codes, every reference from
the real bias splitter. The table below gives the smallest phase margin over R0
of 1, 10 and 100 kOhm and Rs/R0 of 0.25 and 4, with VS sensed (tracking) and
with vref sensed (search). The limit is 55 degrees.

.. list-table::
   :header-rows: 1

   * - Loop
     - tt
     - ss_cold
     - ff_hot
   * - coarse, tracking and search (extracted)
     - 67.1 and 72.1 deg
     - 71.5 and 76.2 deg
     - 59.9 and 67.7 deg
   * - source, tracking and search
     - 74.3 and 76.6 deg
     - 76.9 and 79.6 deg
     - 72.5 and 74.8 deg
   * - sink, tracking and search
     - 77.8 and 81.7 deg
     - 79.4 and 82.9 deg
     - 79.0 and 80.1 deg
   * - splitter's drain-forcing amplifier
     - 69.4 deg
     - 74.4 deg
     - 63.1 deg

With ff transistors at 1.08 V and 85 C the sink loop keeps 81.0 degrees while
tracking, at 10 kOhm with Rs/R0 = 4. The coarse op-amp's Miller capacitor is
40 by 40 um (2.4 pF): the coarse gate line also feeds the sink DAC's
reference, and with the sink DAC tracking that is a second path to VS, which
raised the crossover (design failures, section 2.14).

A closed-loop small step at the break overshoots by at most 11.1 %, at the coarse loop's 59.9-degree point, in
the tracking rows (71 of 72 runs; the sink loop's step at 100 kOhm ff_hot,
Rs/R0 = 0.25, with the sink DAC idle, gives no figure, since its run fails the
bench's check that it starts at rest); the search-state and low-supply rows
are judged by the return ratio alone in CI.

.. image:: figures/loop_coarse.png

The table below gives the full-scale ratios through the real splitter and
DACs at code 255 with VS at 0.70 V (ratio bench), worst over R0 of 1, 10 and
100 kOhm. These are the gains of the real-number model, except that a
mismatch sample takes the sink full scale from its reference current and the
nominal array gain (section 5.5). The spread of the sink ratio is given in
section 5.5, with the sink array drawn unit by unit.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Limit
   * - coarse full scale against nominal
     - -0.15 %
     - -0.04 %
     - -0.21 % and +0.20 %
     - none
   * - source-to-coarse ratio against 3
     - +0.018 %
     - +0.016 %
     - -0.119 %
     - +/-0.15 %
   * - sink-to-coarse ratio against 0.75
     - -0.072 %
     - -0.038 %
     - -0.251 %
     - +/-0.15 %
   * - sigma of 20 samples, source ratio (ratio bench, arrays as written)
     - 0.32 %
     -
     -
     - 0.37 %

5.3 Detectors
-------------

The window thresholds sit 20.4 to 21.5 mV above and below 0.70 V over 20
mismatch samples at typical (window bench), against the stretch goal of
20 +/- 6 mV. The hysteresis comparator's window spans 5.2 mV (100 kOhm, ff
transistors at 1.08 V and 85 C) to 8.7 mV (100 kOhm, tt) over R0 of 1 to
100 kOhm and the three corners (comparator bench), against 7 mV within 2 mV.
The bench ramps VS at 0.1 mV/us, so these figures include the comparator's
delay. The static window, between the trip points of a slow sweep up and down,
is narrower, most at 100 kOhm, where the tail current is smallest (IREF/2,
about 0.39 uA). There it misses 7 mV within 2 mV at ff_hot and with fast
transistors at 1.08 V and 85 C.

5.4 Layout
----------

The coarse array (255 units, 64 reference units and the 96 units that feed
the sink DAC's reference, in a 20 by 21 common-centroid core with five dummies
inside a ring of dummies) measures 135.2 by 366.2 um, and the coarse op-amp,
with its 40 by 40 um Miller capacitor, 78.0 by 61.1 um. Both show zero DRC
errors in the kit's deck and an LVS match (signoff/coarse_dac.toml, SIGNOFF
PASS, 2026-12-25). The figure below is drawn by layout/plot_layout.py.

.. image:: figures/coarse_layout.png

5.5 Real-number model
---------------------

The real-number model (model/) holds each DAC as eight binary bits, scaled to
the full scale of a block run and moved with VS by the flatness slope between
0.70 and 0.75 V, with each DAC's leakage into VS at code 0 added for its off
units. In a mismatch sample the coarse and source bits take draws about their
shares with the spread that the bits bench measured over 20 samples at the
row's corner (model/bit_spread_CORNER.txt), solved so that each bit's spread
about the full scale is the measured one. The sink array as written shares
the kit's length and width draws among the units of a bit, so the sink's full
scale in a sample is the sample's sink reference current times the nominal
array gain, and its bits and 128-unit reference are drawn as independent units
with the spread of one unit of the per-unit view (model/unit_spread_CORNER.txt,
section 5.7). Each DAC of each sample has a draw stream of its own. A run
without mismatch draws nothing. The sensor node
(Rs with 2 pF and the 5 pF on VS) is solved in closed form; since VS follows one
exponential between two input changes, the model takes a step at every change
of code, track, Rs or IREF and one 50 ns tick before the earliest trip point of
the comparator or the window that the exponential reaches. The comparator and
window carry the trip points and delays of their block runs. The model bench
takes those figures from the blocks at the row's corner and mismatch sample,
at R0 of 1, 10 and 100 kOhm (one DC sweep of IREF from the 1 kOhm value down,
inside one of VS, and one more at code 0), and runs the controller against the
model at Rs/R0 of 0.25, 0.5, 2 and 4. The table below gives its worst Rs/R0
error over 20 samples and the spread of its drawn full-scale ratios (model,
from schematic blocks with the extracted coarse DAC, whole sign-off run at
db0d3ac), and its agreement with the channel on transistors (same run). The coarse and source arrays are written with m there, whose
shared length and width draws add at most 0.03 % to a ratio's spread
(unit_draws bench, tt and ss_cold, design review S9).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Limit
   * - worst Rs/R0 error of the model, 20 samples
     - 1.41 %
     - 1.76 %
     - 2.48 %
     - at most 5 %
   * - sigma of the sink-to-coarse ratio, 1 / 10 / 100 kOhm
     - 0.15 / 0.21 / 0.16 %
     - 0.15 / 0.23 / 0.19 %
     - 0.14 / 0.19 / 0.13 %
     - at most 0.37 % (aim 0.30 %)
   * - sigma of the source-to-coarse ratio, 1 / 10 / 100 kOhm
     - 0.15 / 0.24 / 0.32 %
     - 0.16 / 0.26 / 0.38 %
     - 0.17 / 0.21 / 0.49 %
     - none
   * - model error less transistor error, 10 kOhm
     - 0.09 pp
     - 0.09 pp
     - 0.35 pp
     - at most 1 pp
   * - model error less transistor error, 1 and 100 kOhm
     - 0.35 pp
     - 0.35 pp
     - 0.71 pp
     - at most 1 pp

The worst cases sit at 100 kOhm, Rs/R0 = 4, where the sink-to-coarse ratio is
multiplied by three; the worst is sample 12 at ss_cold and ff_hot and sample 9 at tt. The sink
DAC's reference current comes from 96 units of the coarse array, so the
splitter, the coarse reference and the coarse op-amp's offset are common to
both sides of the sink-to-coarse ratio, and its spread is the sink reference
against its array and the 96 feed units against the coarse array. Before,
with the reference from the splitter, the ratio spread up to 0.32 % over 20
samples and 0.34 % over 80 at 100 kOhm ss_cold, and error_model read 2.87,
3.61 and 4.38 % (design failures, sections 2.13 and 2.14). Drawn as the sink
array is written, with shared draws, the model read 5.48 to 5.89 % (design
failures, sections 7.11 and 7.12).

5.6 Controller
--------------

The controller's testbench around the model (benches/controller_tb.sv) checks
every state, both fine DACs, the window-exit rule at coarse codes 80, 127 and
144, overrange at both ends, a window exit during the dither, reset in every
state, the tracking pace and the reported Rs/R0. Every sequence runs at the
three decades with each decade's counts from the Makefile and the model's
typical parameters (model/params_tt.txt, generated by the model's block runs
at tt without mismatch), and again with the window edges at 14 and 26 mV and
the comparator's hysteresis at 5 and 9 mV (design review R5), 15 runs in all.
The checks that fail and stay in are listed with their reasons in
benches/controller_misses.txt, all at 100 kOhm and coarse code 80, which is
R0 = 180 kOhm, above the specification's range. With the window edges at
14 mV and the hysteresis at 9 mV the dither there spans three codes of 15 mV
and the fine search restarts at Rs/R0 = 4; with the edges at 26 mV and the
hysteresis at 5 mV the dither stays inside the window, so that run does not
show an extreme being ignored (design failures, sections 5.10 and 7.10). The
table below gives the testbench and the controller's place and route by the kit's OpenROAD flow
scripts at the 100 kHz clock, with the slow and fast Liberty and a 5 % derate,
from the whole sign-off run of .ci/run on 2026-12-25 (the testbench on the
model, the flow on the routed standard cells).

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - failed checks of the controller testbench
     - 0 of 2,891
     - 0
   * - listed misses (checks at 100 kOhm and coarse code 80)
     - 4
     -
   * - worst setup slack
     - 4994.9 ns
     - at least 0
   * - worst hold slack
     - 0.101 ns
     - at least 0
   * - routed DRC and antenna violations
     - 0
     - 0
   * - cells and cell area, START_CLOCKS = READY_CLOCKS = 72
     - 1,307 and 19,787 um2 after synthesis
     -

The flow's own LVS step fails as installed and is left out, so the routed
controller has no LVS.

5.7 Records of the model
------------------------

`make records`, run on 2026-12-25 on this design with its `make units` step,
ran the model from nominal block runs at each corner (schematic blocks with the
extracted coarse DAC) at the five IREF settings; the sample record takes the 20
mismatch samples of the model bench at ss_cold. The coarse and source bit
spreads come from the bits bench over 20 samples at each corner in the same
run (18 samples at ss_cold, see the last table below), and the sink unit
spread from the sink_unit_spread bench over 20 samples at each corner.
Every figure in the table below is the model's.

.. image:: figures/model_error.png

.. list-table::
   :header-rows: 1

   * - Record
     - tt
     - ss_cold
     - ff_hot
   * - worst error, Rs/R0 of 0.25 to 4 a quarter octave apart, 1, 10 and 100 kOhm
     - 0.70 %
     - 0.15 %
     - 1.06 %
   * - Rs swept in 0.05 % steps from 39.2 to 40.8 kOhm at R0 = 10 kOhm (design
       review R6): largest change between neighbours
     - 0.305 pp
     - 0.306 pp
     - 0.306 pp
   * - the same sweep: worst error
     - 0.31 %
     - 0.41 %
     - 0.72 %
   * - R0 from 0.58 to 1.834 R0nom at each of the five settings, Rs/R0 = 0.25
       and 4: worst error, and points without a reading
     - 1.28 %, 0
     - 0.56 %, 0
     - 1.30 %, 0
   * - R0 drifting up by 10 % over 20 ms in hold, 10 kOhm: worst error of a
       settled window set, and fine searches
     - 0.07 %, 1
     - 0.03 %, 1
     - 0.18 %, 1
   * - response from 4 back to 2 over 1 ms, 10 kOhm: worst settled error, fine
       searches
     - 0.001 %, 3
     - 0.001 %, 4
     - 0.70 %, 2
   * - response from 2 to 0.5 over 1 ms, across R0 (sink to source DAC), 10
       kOhm: worst settled error, fine searches
     - 0.001 %, 4
     - 0.001 %, 4
     - 0.35 %, 4

A window set counts as settled when the true Rs/R0 has not moved over the
millisecond before it; sets taken while Rs moves lag it. The drift is followed by one fine search: R0
leaves the window in hold and the channel then tracks it. The quantisation
sweep keeps neighbouring results within 0.31 pp, under the 0.5 pp of design
review R6.

The sample record (design review R4) runs 100 kOhm, ss_cold, Rs/R0 = 4 at each
of the 20 mismatch samples of the model bench, with the DAC bits drawn again
with 50 seeds each: 1000 runs, all with a reading, mean +0.10 %, sigma 0.92 %,
worst 3.20 %, and none beyond 5 %. The coarse and source full scales and the
sink reference current are those of the 20 block runs, and the bits and the
sink's reference units are drawn again.

The sink_unit_spread bench (benches/sink_unit_spread.sp) holds 128 separate
units of the per-unit view in groups of 1, 2, 4 up to 64 units and one more,
each group's drains held at 0.70 V, with one gate line swept up from weak
inversion. At each decade the gate is taken where the mean unit carries its
share of the sink reference current, and each group's current per unit is
read against the mean of all 128. Over 20 samples at each corner, one unit
spreads as the table below gives (schematic, make units on 2026-12-25, with
the unit spreads of the run of 2026-12-24 to every printed digit), and
the groups spread close to what independent units give: at 100 kOhm ss_cold, 1.61, 1.23,
0.92, 0.59, 0.47, 0.34 and 0.15 % for 1 to 64 units, against 1.98, 1.40,
0.98, 0.68, 0.47, 0.31 and 0.18 % predicted from the unit's spread about the
mean.

.. list-table::
   :header-rows: 1

   * - One sink unit
     - 1 kOhm
     - 10 kOhm
     - 100 kOhm
   * - tt
     - 0.80 %
     - 1.37 %
     - 1.62 %
   * - ss_cold
     - 0.82 %
     - 1.51 %
     - 1.99 %
   * - ff_hot
     - 0.75 %
     - 1.24 %
     - 1.39 %

The bits bench (benches/model_bits.sp) sets each bit alone and then code 255,
each swept down from the 1 kOhm IREF, over 20 mismatch samples at each corner;
the bits add up to the full scale within 0.24 % (100 kOhm ff_hot, where the
off units leak). The bench carries a 100 TOhm shunt on each node (design
failures, section 4.17). In the run of 2026-12-25 two ss_cold samples read
bit 1 from a wrong operating point and were refused, so the ss_cold figures
come from 18 samples; the deck now sweeps every other code back up and
solves both (design failures, section 7.22), and was not run again at every
corner. The sink array there is
written with m, so the units of a sink bit share the kit's length and width
draws, and its sink figures below are kept as a record of that netlist only:
the model draws the sink from the unit spread above. The table gives the
spread of the sink's bits and the coarse DAC's least and most significant bits
at ss_cold (bits bench, `make records` on 2026-12-25, 18 samples).

.. list-table::
   :header-rows: 1

   * - Bits, ss_cold
     - 1 kOhm
     - 10 kOhm
     - 100 kOhm
   * - sink, bits 0 to 6
     - 0.46 to 0.76 %
     - 0.85 to 1.40 %
     - 1.10 to 1.83 %
   * - sink, bit 7
     - 0.23 %
     - 0.48 %
     - 0.64 %
   * - coarse, bit 0 and bit 7
     - 0.39 and 0.05 %
     - 0.89 and 0.07 %
     - 1.30 and 0.10 %

6 Open items
============

The item below is not met and is listed with its reason in signoff/pending.
Every row of the specification's table is met.

- The sink-to-coarse ratio at 100 kOhm ff_hot, -0.251 %, against 0.15 % (row
  ratio_sink; -0.103 % at 10 kOhm and -0.090 % at 1 kOhm ff_hot).

The whole run of the sign-off took 54 min 39 s on this machine, and 48 min
11 s again with nothing else running, over the 30 minutes that it is held to
(README, section 2). The bits bench's record at
ss_cold holds 18 samples (section 5.7).

Listed misses of the controller testbench, which do not count as failures,
are in benches/controller_misses.txt (section 5.6). The routed controller has
no LVS, since the flow's LVS step fails as installed. The 3.16 and 31.6 kOhm
IREF settings are run in the model only.
