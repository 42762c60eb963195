================================
bhanose design failures
================================

Each design failure met while building the channel is kept here with its cause
and its fix.

1 Controller
============

1.1 Endless fine search at full scale
-------------------------------------

With the source DAC at code 255 and VS still below the window, the two-sample
exit rule started a new fine search every 24 clocks, and each search pulled the
code from 255 back to 128. The exit rule now only raises overrange when the fine
code is at full scale and must rise, and a release at code 0 takes priority over
the exit rule.

1.2 Records hidden behind simulator progress
--------------------------------------------

ngspice prints its transient progress on standard output without a newline, so a
controller record could follow that text on the same line and be missed. The
reduction now finds a record anywhere in a line and reads it to the end of the
line. A recorded log in the tests covers this.

2 Bias splitter
===============

2.1 Output mirrors near triode at 100 kOhm, ff_hot
--------------------------------------------------

The lv NMOS threshold is so low at ff_hot that the input diode sits at 40 to
60 mV, near triode. A replica-diode cascode bias left the output mirrors 10 to
20 mV off the diode's drain voltage, which gave 25 % of coarse error at 100 kOhm
ff_hot and 0.4 to 1 % at typical. An amplifier now forces the coarse mirror's
drain to the diode's drain.

2.2 Weak drain-forcing amplifier
--------------------------------

A single five-transistor stage could not swing over the cascode gate range and
had 3 to 5 mV of systematic offset (0.1 to 0.4 % of ratio error). It is now two
stages, the second at the load's current density, with denser output cascodes
so that the gate line stays off the floor.

2.3 Amplifier offset from short loads
-------------------------------------

Loads of L = 0.3 um gave about 5 mV of offset sigma, so the sink-to-coarse ratio
had 0.69 % sigma at 100 kOhm. The loads are now stacked devices of 260 um2, which
brought it to 0.21 %.

2.4 Bias outputs through a helper line
--------------------------------------

Bias outputs taken from an NMOS helper line suffered drain-induced barrier
lowering between its diode and its copies, +17 to +125 % of error from 10 to
100 kOhm. They now come straight off the PMOS input line, cascoded.

2.5 Leakage of a wide cascode
-----------------------------

A 9440 um PMOS cascode feeding the NMOS diode, with its drain at 40 mV, leaked
about 2 % of the diode current at 100 kOhm ff_hot through gate-induced drain
leakage. The cascodes are now four times denser, with a bias diode 20 rather
than 30 times denser, and the error is -0.25 %.

2.6 Drain-forcing amplifier oscillating in the channel
-----------------------------------------------------

In the whole channel VS rang by 90 mV peak to peak at 1.2 MHz through the
coarse search and the dither, the controller searched again without end, and
the run took over an hour. The splitter's drain-forcing amplifier oscillated by
itself (its cascode gate line swung by 0.23 V with the coarse output held at
0.70 V), and the coarse DAC loop followed it. Its tail current was cut from
IREF/2 to IREF/16 and its Miller capacitor raised from 2.4 to 9.8 pF, which
leaves its unity-gain frequency far below the DAC loops. The splitter alone and
with the coarse DAC then settles at 1 and 10 kOhm at typical. Its stability is
not shown by a loop bench yet.

2.7 Mirrors near triode at 100 kOhm, ff_hot
-------------------------------------------

With NMOS mirrors of W/L = 64 and a PMOS line of W/L = 780 for each IREF, the
splitter gave coarse +38.8 %, source +38.8 % and sink +7.7 % at 100 kOhm ff_hot,
so the sink-to-coarse ratio was off by -22.4 % (splitter bench). The PMOS line
is now 31 squares of 10/10 um for each IREF, and the NMOS mirrors are stacks
of two 8.4/8.4 um devices, W/L of a half a unit. The input is a wide-swing
cascode whose gate comes from a short-channel diode, because a long-channel
bias put that gate near VDD at ff_hot, where its oxide drew 4.5 % of the input
current. A denser NMOS line (W/L of 10.7) drew enough gate current at 1 kOhm
ff_hot to give +0.70 % of ratio error, so the line was kept at W/L of 24.

2.8 Drain-forcing amplifier beside the DAC loops
------------------------------------------------

A second stage at IREF/31 ran the amplifier into a relaxation oscillation at
start-up (coar_s between 7 and 370 mV) and took the coarse loop to -2.6 degrees
at 1 kOhm ff_hot. With the second stage at IREF and a wide input pair in weak
inversion, the amplifier crossed over at 0.8 MHz at 1 kOhm, beside the coarse
loop, with 34 degrees (loop_splitter bench, the loop opened at the new ports
amp_out and amp_in), and the coarse loop fell to 53.2 degrees at 1 kOhm tt.
Nine variants were run on the splitter and loop benches at every corner and
decade (schematic):

- Tail at IREF/62: stable, but the amplifier could not hold the drains at
  1 kOhm ff_hot (coarse +7 to +10 %).
- Tail at IREF/31 with the second stage at IREF/4: 31 to 38 degrees at
  1 kOhm.
- Input pair of W/L = 2 at IREF/15.5: 59.7 degrees at worst, sink-to-coarse
  -0.40 % at 1 kOhm ff_hot and -0.51 % at 100 kOhm ff_hot.
- Shorter second-stage devices, which cut their gate leakage: -0.04 % at
  1 kOhm ff_hot but -0.97 to -1.24 % at 100 kOhm ff_hot.
- Tail at IREF/7.75: +1.6 % at 1 kOhm ff_hot, because the loads then run at
  another density than the second stage.

The kept design has the W/L = 2 input pair, a wider input cascode, short
output cascodes (so ncas clears the second stage's floor at 100 kOhm ff_hot)
and the long second stage. It gives 60.8 degrees at worst and a sink-to-coarse
error within 0.05 % except at ff_hot, where it is -0.15 % (1 kOhm) and -0.37 %
(100 kOhm). At 100 kOhm ff_hot the mirror's drain sits at 68 mV, two thermal
voltages, so each mV of amplifier offset moves the ratio by about 0.4 %. This
stays open on the ratio_sink row.

2.9 Mirror drains lifted off the gate line
------------------------------------------

The splitter's NMOS mirror drains were lifted from 68 mV to 0.25 V (eight
thermal voltages) at 100 kOhm ff_hot, so that the drain-forcing amplifier's
offset would move the sink-to-coarse ratio a fifteenth as much. The
operating point then showed that the drains were not the cause: input and
coarse drains sat 9 uV apart in the kept design, and its -0.366 % comes from
the PMOS cascodes' drain leakage at 85 C. The feed cascode, 2000 um wide with
its drain at 69 mV, leaks 21 nA (+0.65 % of its current) through its drain
junction and gate, the sink cascode at 0.70 V leaks +0.29 %, and the
difference is the error. Six variants were run on the splitter, ratio, loop
and start-up benches (schematic, extracted coarse DAC):

- Input cascode's gate on its own drain, W/L = 3000: the drain stays at 66 mV,
  because every node of a diode-connected stack lies below its gate line.
- Amplifier driving the gate line, sensing the input drain against the coarse
  drain: drains at 0.22 to 0.29 V and 74 to 84 degrees, but -0.36 to -0.42 %
  at 100 kOhm ff_hot, and -0.67 % at 1 kOhm ff_hot, where 0.3 uA of gate-line
  oxide leakage put 8.5 mV across the amplifier.
- Narrower or shorter PMOS cascodes: -0.14 to -0.22 % at 100 kOhm ff_hot,
  but -0.10 to -0.21 % at 1 kOhm ss_cold, where the sink cascode neared
  triode at 1.08 V.
- The feed drain held at the coarse output through followers: no splitter
  error, but the ratio bench at ss_cold solved into a dead state with the
  coarse reference drain at 0 V.
- Amplifier pair of W/L = 8: 22 to 41 degrees at 1 kOhm.
- The feed drain held at the larger of the coarse and sink outputs, matched
  10/1 um cascodes on all three drains: ratio_sink -0.200 % at 100 kOhm ff_hot
  (from -0.604 %), splitter within 0.013 %, but no operating point at four
  loop_splitter points with Rs/R0 = 0.25, where the sink reference is
  diode-connected, and the coarse loop at 47 degrees, since its reference
  drain then feeds the splitter's amplifier.

The design is kept as it was, and ratio_sink stays open. A clean way on is a
0.70 V reference for the amplifier that no DAC drives, a new splitter pin. The
sink DAC's own part at 100 kOhm ff_hot is -0.113 %: the op-amp sits 53 mV
off VS under its gate-line leakage (-0.071 % through the stacks' Early
voltage of about 75 V), and the unit switches' gate tunnelling takes
-0.102 %, which the replica switch gives back in part (+0.060 %). The coarse
DAC's own part is +0.096 %.

2.10 Sink reference spread against its array
--------------------------------------------

The sink-to-coarse ratio spread 0.431 % at 100 kOhm ss_cold over 20 samples
(model bench, sink drawn unit by unit), against 0.37 %. Of this, the sink
reference of 64 units against its array gave about 0.28 %, since one unit
spreads 1.99 % there. The reference now has 128 units, and the splitter's sink
output carries 6 IREF (PMOS mirror of 186 squares, cascode of 300 devices), so
that the unit current density and the gate line stay where they were. The
replica switch was doubled with the reference. Left at 64 devices, it put the
sink-to-coarse ratio at 100 kOhm ff_hot at -0.667 % (ratio bench).

The spread of the sink-to-coarse ratio over 20 samples is given below (model
bench, schematic).

.. list-table::
   :header-rows: 1

   * - Corner
     - 1 kOhm
     - 10 kOhm
     - 100 kOhm
   * - tt
     - 0.151 %
     - 0.265 %
     - 0.328 %
   * - ss_cold
     - 0.156 %
     - 0.290 %
     - 0.386 %
   * - ff_hot
     - 0.145 %
     - 0.236 %
     - 0.336 %

The row ratio_sink_mismatch_100k still fails at ss_cold. The splitter's own share there is
0.240 % over 100 samples of the splitter bench, and 0.217 % of it comes from
the NMOS input and coarse mirrors alone (PMOS mirrors 0.096 %, drain-forcing
amplifier 0.020 %, each found with the mismatch of the other devices turned
off). The splitter's nominal ratios are unchanged. Three figures moved:

- The sink-to-coarse ratio at 100 kOhm ff_hot went from -0.604 to -0.634 %
  (ratio bench). The 64 added units add gate leakage to the sink gate line,
  and VR of the sink DAC sits 65.7 mV above VS instead of 53.5 mV.
- The sink loop has more phase margin (74.0 deg at worst at tt, 71.2 deg at
  ss_cold), but at ff_hot two of the 18 loop_sink runs give no value. At
  1 kOhm, Rs/R0 = 4 the transient stops with a time step too small at the
  splitter's coarse drain, and at 100 kOhm, Rs/R0 = 0.25, 1.08 V the second
  operating point is not found. Both solve on the 64-unit reference.
- Power at 10 kOhm tt rose from 0.94 to 0.968 mW (channel bench).

2.11 Splitter mirrors against the sink-to-coarse spread
-------------------------------------------------------

With the 128-unit sink reference of section 2.10 the sink-to-coarse ratio
still spread 0.386 % at 100 kOhm ss_cold, and 0.217 % of the splitter's share
came from the NMOS input and coarse mirrors. Their units are now three
8.4/8.4 um devices in series instead of two, 72 in parallel instead of 48:
the same W/L and gate voltage on 2.25 times the area. Over the model bench's
20 samples (`signoff sim` of the model bench at each corner, schematic blocks
with the extracted coarse DAC) the ratio then spread 0.191 / 0.278 / 0.273 %
at 1 / 10 / 100 kOhm (tt), 0.199 / 0.309 / 0.319 % (ss_cold) and
0.186 / 0.246 / 0.272 % (ff_hot), so every ratio_sink_mismatch row was met.
Two figures failed with it:

- error_model read 5.148 % at ff_hot (sample 12, Rs/R0 = 4 at 100 kOhm, where
  the drawn sink ratio was -1.454 %). The added instances give every sample
  other draws, and sample 12 drew the splitter and coarse DAC 0.52 % below
  the corner's mean, on top of the systematic -0.58 % of the sink ratio at
  100 kOhm ff_hot (ratio bench). Section 2.12 took the systematic part down;
  error_model now reads 2.87 % (tt), 3.61 % (ss_cold) and 4.38 % (ff_hot),
  sample 12 at each.
- The NMOS gate line carries 2.25 times the gate area, and at 100 kOhm the
  coarse gate line now starts in 348 us at ss_cold and at the ss_fast_rc
  crossing (startup bench), against 273 us. Twice that exceeded the start
  count of 56 clocks of 10 us, so the start and ready counts at 100 kOhm are
  now 72.

The aim of 0.30 % at every corner (architecture, section 6.3) is still missed
at ss_cold, at 10 and 100 kOhm.

2.12 Gate-edge leakage of the PMOS cascodes
-------------------------------------------

The operating point of the splitter bench at 100 kOhm ff_hot and 1.08 V
showed where the -0.27 % of the splitter's sink-to-coarse ratio comes from.
The feed cascode, 10/2 um with m = 200 and its drain on the NMOS gate line near
70 mV, passed 15.8 nA more at its drain than its channel carried (+0.51 %):
11.9 nA of drain junction current, nearly all at the gate edge, and 3.9 nA
from gate to drain. The sink cascode, m = 300 with its drain at 0.70 V, passed
+0.17 %. Both currents grow with the device width. Three variants were run on
the splitter bench at every corner and decade:

- Both cascodes folded into two fingers (ng = 2): the drain area fell by
  half, the ratio did not move, since the leakage sits at the gate edge,
  whose length folding keeps.
- The feed cascode alone twice or three times denser (m = 100 or 70): the
  coarse ratio fell by 1.8 to 7.7 %, since the feed mirror's drain, held by
  the cascode's gate-source voltage, then left saturation at 100 kOhm.
- Every PMOS cascode and the bias diode at L = 1 um and the W/L that they had
  at 2 um, so half the width: kept.

With the shorter cascodes the sink-to-coarse ratio (ratio bench) reads
-0.091 to -0.114 % at tt, -0.086 to -0.131 % at ss_cold and -0.100 to -0.381 %
at ff_hot (from -0.58 % at 100 kOhm; -0.169 % at 1 kOhm). The row ratio_sink
stays open at ff_hot. The phase margins moved by at most 4 degrees: the
coarse loop has 63.9, 66.6 and 58.4 degrees at worst (tt, ss_cold, ff_hot, from
65.3, 68.7 and 62.4), the splitter's amplifier 68.9, 74.3 and 58.6 degrees
(loop benches, `signoff sim` on 2026-12-24). The coarse loop's loss has not
been traced to a device.

2.13 Sink-to-coarse spread at 100 kOhm ss_cold
----------------------------------------------

The sink-to-coarse sigma misses the 0.30 % aim at ss_cold: 0.31 % at 10 kOhm
and 0.32 % at 100 kOhm (model bench, 20 samples). After the sink reference of
128 units (section 2.10) and the splitter's larger NMOS mirrors (section
2.11), a third step was weighed on the model before it was drawn: the sink
reference at 256 units, which halves its spread against the array. The model
bench at ss_cold with the sink reference's drawn spread divided by the root of
256 instead of 128, the rest of the deck as it stands, gave 0.185, 0.280 and
0.313 % at 1, 10 and 100 kOhm (signoff sim, a scratch copy; not committed).
So the step would meet the aim at 10 kOhm and not at 100 kOhm: over the
rows' 20 samples at 100 kOhm, the part that ngspice simulates with mismatch
(the splitter's outputs and the extracted coarse DAC against its reference)
is 0.293 % on its own. The 256-unit sink reference was not built.

A fourth step looked at the coarse DAC. Its extracted array has its parallel
units merged with m, which share the kit's length and width draws, so its
part could have been overstated.

- Unmerged view. The model bench at ss_cold with the extracted array as Magic
  writes it, one kit device a unit (signoff sim with
  -D array_netlist=build/extracted/coarse_array.spice, 20 samples), gave
  0.157, 0.332 and 0.378 % at 1, 10 and 100 kOhm, against 0.199, 0.308 and
  0.318 % merged: no better at 10 and 100 kOhm, within what 20 samples
  resolve (about a sixth of the figure).
- Parts. A scratch copy of the model bench's DAC deck with a meter on the
  coarse reference, run with ngspice over 80 fixed seeds at ss_cold, with the
  kit's mismatch switched off group by group (mm_ok=0; not committed), split
  the part that ngspice simulates; the model adds the sink DAC's draws.
  Switching groups off changes which draws the rest take, so the rows are
  separate sets of 80 samples, each good to about 8 % of its figure.

  =============================================  =======  =======  ========
  sigma over 80 seeds at ss_cold                 1 kOhm   10 kOhm  100 kOhm
  =============================================  =======  =======  ========
  sink reference over coarse, merged array       0.128 %  0.199 %  0.284 %
  the same, unmerged array                       0.093 %  0.173 %  0.261 %
  splitter alone                                 0.081 %  0.131 %  0.199 %
  coarse gain, merged array                      0.096 %  0.147 %  0.197 %
  coarse gain, unmerged array                    0.061 %  0.128 %  0.186 %
  coarse units alone, unmerged array             0.067 %  0.153 %  0.224 %
  =============================================  =======  =======  ========

  Merging adds 0.035, 0.019 and 0.011 % to the coarse gain's sigma. At
  100 kOhm the splitter's NMOS mirrors give 0.162 %, its PMOS line 0.094 %
  and its drain amplifier 0.011 %, and one 10/3 um coarse unit spreads about
  1.5 %. With the sink reference against its array, 0.22 % (one unit 1.99 %
  over 128 and 255 units), the parts add to about 0.36 % at 100 kOhm
  ss_cold. The model bench over 80 samples reads 0.161, 0.257 and 0.343 %
  there (section 7.20), so the rows' 20 samples lie below the expected
  figure at 100 kOhm and above it at 10 kOhm.
- Coarse units of more area, on the schematic (loop_coarse bench at ff_hot,
  signoff sim --schematic, scratch copies; pm_coarse is 61.9 degrees at its
  worst point, 1 kOhm, Rs/R0 = 4, with the 10/3 um units):

  - 15/4.5 um, 2.25 times the area at the same W/L: 45.8 degrees. With the
    Miller capacitor at 2.1, 3.0 and 3.75 pF instead of 0.94 pF: 46.5, 48.2
    and 49.9 degrees. With the op-amp's output mirrors at 1/8 (2.1 pF), 1/12
    and 1/4 (0.94 pF): 47.5, 43.5 and 51.5 degrees. With an ideal 20, 60 or
    150 kOhm resistor in series with the capacitor: 46.6, 48.3 and
    51.5 degrees, and 54.6 degrees with 60 kOhm and mirrors of 1/4, where the
    run at 1 kOhm, Rs/R0 = 0.25 stopped on a time step too small and gave no
    margin.
  - 10/6.75 um, 2.25 times by length: 37.8 degrees.
  - By width at L = 3 um: 15/3 um (1.5 times) 56.7, 17.5/3 um (1.75 times)
    54.8 and 20/3 um (twice) 53.1 degrees; 12.25/3.675 um (1.5 times at the
    same W/L) 53.9 degrees.
  - The 20/3 um units slow the coarse gate line's start-up at ss_cold from
    57 to 90 us at 10 kOhm and from 276 to 480 us at 100 kOhm (startup bench,
    schematic), past half of the start counts of 12 and 72 clocks.

  The tracking loop's margin falls with the reference's gate capacitance,
  most with its length, so without a new compensation of the coarse op-amp
  the array can grow by width alone, to about 1.5 times its area. That
  takes the coarse part from about 0.20 to 0.16 %, and with the 256-unit
  sink reference the sum stays near 0.31 % at 100 kOhm. The layout of
  15/4.5 um units passed DRC and LVS in a scratch copy (array 150 by
  431 um).

None of the four steps was kept. The aim at 100 kOhm ss_cold needs each of
the three parts, the splitter, the coarse reference against its array and
the sink reference against its array, about halved in variance, with the
coarse op-amp compensated again for the larger gate line. Section 2.14
takes the splitter's and the coarse side's parts out of the ratio instead.

2.14 Sink reference fed from the coarse DAC
-------------------------------------------

The sink DAC's reference current came from the splitter's PMOS line, a path
that only the sink side of the sink-to-coarse ratio passed: its PMOS mirror
and cascode, and against them the NMOS input and coarse mirrors on the coarse
side, were the splitter's 0.20 % of the ratio's spread at 100 kOhm ss_cold
(section 2.13), and its cascode's gate-edge leakage part of the -0.381 % at
100 kOhm ff_hot (section 2.12). The reference current now comes from 96
units of the coarse array (10/3 um, 6 IREF) on the coarse gate line, each with
an always-on replica switch, whose drain is the sink reference drain that the
sink op-amp holds at VS. The splitter, the coarse reference and the coarse
op-amp's offset are then common to both sides of the ratio, and the splitter's
sink output (186 PMOS squares and 150 cascodes) is gone. The array's core is
now 20 by 21 sites (255 units, 64 reference units, 96 feed units, five
dummies) inside the dummy ring, 135.2 by 366.2 um (from 119.2 by 330.6 um),
with zero DRC errors and an LVS match (signoff/coarse_dac.toml, SIGNOFF PASS).

Three figures failed with it:

- The coarse tracking loop lost margin: 52.8 degrees at 10 kOhm ff_hot,
  Rs/R0 = 4 (from 62.3) and 60.9 at 100 kOhm ff_hot, Rs/R0 = 4 (from 72.4),
  against 55 (loop_coarse bench at the three corners, schematic blocks with
  the extracted coarse DAC). The gate line now also moves the sink DAC's
  reference, and with the sink DAC tracking that is a second path to VS. A
  scratch deck that passed the feed's DC to the sink reference through 1 MH
  and sent its AC to ground through 1 F (ngspice on the loop bench's deck of
  10 kOhm ff_hot, Rs/R0 = 4, extracted coarse DAC) read 58.1 degrees with the crossover
  at 237 kHz, against 278 kHz with the path: 5.3 degrees came from the sink
  path and the rest from the 96 units' gate capacitance. A 100 kOhm resistor between the
  gate line and the feed's gates gave 58.8 degrees, but the feed's gate
  current at 1 kOhm ff_hot, 8.5 nA, dropped 0.85 mV on it, about 0.6 % of the
  feed current, so it was not kept. The coarse op-amp's Miller capacitor went
  from 25 by 25 um (0.94 pF) to 40 by 40 um (2.4 pF), which took that
  crossover to 174 kHz: the least margin is now 59.9 degrees tracking and
  67.7 degrees searching, both at 1 kOhm ff_hot, Rs/R0 = 4 (loop benches at
  the three corners). The
  op-amp now measures 78.0 by 61.1 um.
- The closed-loop step of two loop runs stopped on a time step too small at
  the splitter's coarse mirror drain (the source loop at 1 kOhm tt,
  Rs/R0 = 0.25, at 31 ps; the coarse loop at 1 kOhm ss_cold, Rs/R0 = 0.25, at
  4.4 us). Halving both time-step limits moved the stop to three other
  points. The transients now run with a 1 TOhm shunt on every node, which
  moves the two overshoots by 0.006 and 0.0005 points, and all 144 loop runs
  at the three corners give their margins; of the 72 closed-loop steps only
  the known sink step at 100 kOhm ff_hot, Rs/R0 = 0.25 gives none
  (section 4.17). The shunt costs one run outside CI: the sink loop at
  100 kOhm, Rs/R0 = 0.25, at the ff_hot_low_vdd crossing, whose step had
  failed the check that it starts at rest, now finds no operating point for
  its transient (time step too small) and counts as failed, though it prints
  its margin of 84.2 degrees (make crossings).
- The 96 units slow the coarse gate line, and the sink gate line now follows
  it: the slowest start-up at 10 kOhm is 65.5 us (ss_fast_rc crossing), so
  the start and ready counts at 10 kOhm are now 14 clocks (from 12). At
  1 kOhm the slowest is 22.5 us and at 100 kOhm 320 us, within 8 and 72
  clocks (startup bench at the three corners and the four crossings,
  schematic blocks with the extracted coarse DAC).

One model-bench run outside CI failed. Over 80 samples at ss_cold, with the
feed drawn and the splitter's sink output still in place, sample 44 found no
first operating point of the DAC deck (gmin and source stepping failed) and
read a sink full scale of -11 nA at 1 kOhm, which the model refuses. The
rows' 20 samples solve; the 80-sample run was not repeated on the final
design, and the deck's start was not mended.

The whole run at db0d3ac (schematic blocks with the extracted coarse DAC)
reads the sink-to-coarse ratio at -0.072, -0.038 and -0.251 % at worst at tt,
ss_cold and ff_hot (ratio bench; -0.090 and -0.103 % at 1 and 10 kOhm
ff_hot), from -0.114, -0.131 and -0.381 %, so ratio_sink stays open at
100 kOhm ff_hot. There VR of the sink DAC sits 65.9 mV above VS, and in a
scratch deck that held the feed's drain at VS through an ideal copy the ratio
read -0.158 %: about 0.10 % is the feed units' drain under the sink op-amp's
offset. The sigma of the sink-to-coarse ratio over the model bench's 20
samples is 0.15 / 0.21 / 0.16 % (tt), 0.15 / 0.23 / 0.19 % (ss_cold) and
0.14 / 0.19 / 0.13 % (ff_hot) at 1 / 10 / 100 kOhm, from up to 0.32 %, so the
0.30 % aim of the stretch rows is met at every corner, and error_model reads
1.41, 1.76 and 2.48 % (from 2.87, 3.61 and 4.38 %). ratio_source reads
-0.119 % at worst (100 kOhm ff_hot), where the coarse gain is +0.204 %, and
the source-to-coarse sigma at 100 kOhm on the model bench is
0.32, 0.38 and 0.49 % (tt, ss_cold, ff_hot), which no row bounds. The feed's
96 units are one instance with m = 96 in the schematic and one merged device
in the extracted array, so they share the kit's length and width draws; for
the 10/3 um coarse unit the unit_draws bench put such shared draws at 0.03 %
at most of a ratio's spread (design review S9), and the feed was not drawn
unit by unit.

3 Hysteresis comparator
=======================

3.1 Hysteresis of wide weak-inversion loads
-------------------------------------------

With wide loads in weak inversion the hysteresis came out far below the simple
estimate (0.4 mV for a 10/9 ratio), rose strongly as IREF fell, and collapsed to
0.8 mV at 100 kOhm ff_hot, where the diodes neared triode. The loads are now
denser (1 um by 1 um) with a 42/32 ratio set by simulation. The hysteresis still
spans 4.0 to 9.7 mV across IREF and corners.

3.2 Hysteresis spread over IREF and corners
-------------------------------------------

With loads of W/L = 32, a 42/32 cross ratio and an input pair of W/L = 320,
the window spanned 4.0 mV (1 kOhm ss_cold) to 9.7 mV (100 kOhm tt) against
7 mV within 2 mV. At high current the off side's cross device drops into
triode, which lowers the effective cross ratio, and at 100 kOhm ff_hot the
diodes sit at a few tens of mV, which lowers it again. Nine variants were run
at every corner and decade (comparator bench, `signoff sim`, schematic):

- Loads of 4/4 um: 4.9 to 14.6 mV, and up to 10.5 us of delay at 100 kOhm.
- Loads of W/L = 64: 4.3 to 10.5 mV, with the collapse at 100 kOhm ff_hot.
- Input pair of W/L = 33: 6.8 to 15.4 mV. A pair that leaves weak inversion
  at high current widens the window there, which offsets the loads' loss.
- Input pair of W/L = 52, loads of W/L = 24.6, cross ratio 40/32: 5.7 to
  8.6 mV at the three corners, but 4.8 mV at 100 kOhm with ff transistors,
  85 C and 1.08 V (the crossings configuration).

The comparator now has an input pair of W/L = 52, loads of W/L = 21 and a
40/32 cross ratio, which gives 5.2 to 8.7 mV over the three corners, the four
crossings and R0 of 1, 10 and 100 kOhm. The rows hysteresis and
hysteresis_ff_low_vdd keep it.

4 Current DACs and regulating loops
===================================

4.1 Dead operating points with track high
-----------------------------------------

With track high and ideal reference currents, the loop benches solved to a dead
state (VS near 0 V with vr driven to -4.4 V) or to VS near VDD. The references
came from kit-transistor mirrors that cannot pass a rail (the loop benches now
use the bias splitter itself), VS is held at 0.70 V for
the operating point only by a 1e8 H inductor, and each op-amp output has a weak
pull-down that turns the DAC on when VS starts at 0 V (the sink op-amp has
none since the change of section 4.13).

4.2 Cascode stand-in in triode
------------------------------

The first cascode stand-in for the splitter left its input cascode in triode,
which made the coarse reference 23 % high (VS at 0.86 V). A diode on top of the
input branch now sets the cascodes.

4.3 PMOS cascode above 0.7 V at 1.08 V
--------------------------------------

A cascoded PMOS stand-in for the sink reference does not fit above 0.7 V at
1.08 V, and the sink reference was 27 % low at ss_cold. The bench now uses a
plain PMOS mirror with L = 2 um.

4.4 Sink loop margin from replica-switch capacitance
----------------------------------------------------

The sink loop had 36 degrees at 100 kOhm and Rs/R0 = 4 at typical. The 4/0.5
replica switch put about 1.3 pF on vr, which strengthened the sensor path. The
switches are now 1/0.5 and the output mirror ratio is 1/16, which gives 68.5
degrees.

4.5 Longer sink stacks
----------------------

Longer stacks of sink unit segments raise the gate line but lose margin through
their junction-capacitance ladder (16 segments gave 42.7 against 54.1 degrees at
the same point). Eight segments are kept, which leaves the sink loop without
gain at 100 kOhm ff_hot (section 5 of the datasheet lists it as open).

4.6 Coarse margin at 1 kOhm, ff_hot
-----------------------------------

Once the references were nominal, the coarse loop fell to 56 degrees at 1 kOhm
ff_hot. The output mirror ratio of the coarse op-amp is now 1/6.

4.7 Phase unwrapping slip
-------------------------

Continuous phase unwrapping slipped by a turn and gave -293.6 degrees at one
point. The margin is now taken from the principal phase at the crossover.

4.8 Closed-loop step stalls in the DAC benches
----------------------------------------------

The closed-loop small-step transient stalled at its first time step (timestep
too small) at some points of the DAC loop benches. With the probe of section
4.12 it runs at every point.

4.9 Systematic op-amp offset
----------------------------

The first stage has 16 mV of systematic offset at 10 kOhm typical, from the kit
NMOS's Early voltage of 1 to 2 V and the short PMOS mirrors, and about 51 mV at
100 kOhm ff_hot, where gate-line leakage is a large share of the first-stage
output current. It is estimated as a 0.08 to 0.18 % gain error. This stays open.

4.10 Loop benches without the real splitter
-------------------------------------------

The loop benches fed each reference from a bench stand-in (a plain PMOS mirror
for the sink), which hid both the splitter's oscillation of section 2.6 and its
effect on the loops. The three loop benches now share one fixture with the real
bias splitter fed by the bench reference current. Against the splitter's
cascoded sink output the sink loop falls to 54.6 degrees at 10 kOhm, ss_cold,
Rs/R0 = 4, below the 55-degree limit. Output mirrors of a twenty-fourth instead
of a sixteenth in the sink op-amp gave 63.9 degrees there, but slowed its gate
line so much that the channel's sink search at ss_cold ended at code 255, so
that change was taken back. This stays open.

4.11 VS high at ff_hot in the start-up check
--------------------------------------------

In the flatness bench's start-up transient at ff_hot, with coarse code 144 and
track low, VS settled at 0.759 V at 10 kOhm and 1.25 V at 100 kOhm, which points
to several uA of extra current into VS or a coarse gate line pulled down. The
cause is not found yet. The whole channel at 10 kOhm ff_hot still lands within
2.5 %, and 100 kOhm ff_hot has not been run in the channel.

4.12 Closed-loop step swamped by drift
--------------------------------------

With the new splitter the closed-loop step of the loop benches read -698 %
of overshoot. The bench's operating point drifted by tens of injected steps
over the run. The probe now runs the same transient without the step first
and subtracts it, which gives 0.7 to 1.1 % of overshoot at 71 to 73 degrees
and 13.7 % at 54.6 degrees, as a two-pole loop should. The step now runs in
every loop bench.

4.13 Sink gate line below the op-amp's range
--------------------------------------------

Sink units of eight 57.6/0.13 um segments (W/L near 55) left the sink gate line
at 0.071 V at 100 kOhm ff_hot, below the first stage's range, so that loop had
no gain there. Stacks of long devices cannot help: a diode of W/L = 1 sits at
0.047 V at 36 nA and ff_hot, and only 0.13 um segments keep the pocket
implant's higher threshold (0.28 V at 36.5 nA ff_hot, 0.74 V at 3.65 uA
ss_cold, at W/L = 1). A unit is now 40 segments of 11.52/0.13 um (W/L = 2.2,
60 um2), which puts the gate line at 0.249 V at 100 kOhm ff_hot with 0.104 V
of margin. The first try with the old op-amp lost 6 nA of its 15 nA output in
the 1/2 um pull-down near zero gate voltage and 5.5 nA in the weak pull-down,
and the stacks draw 1.3 to 7 nA of gate current. The pull-down mirror is now
0.5/10 um, the weak pull-down is removed and the Miller capacitor is 1.9 pF.
Output mirrors of 1/32, 1/12 and 1/8 gave 59.3, 51.0 and 44 degrees at worst.
The sink loop then had 59.0 to 78.4 degrees at all 36 points (loop_sink bench,
schematic), and 62.1 degrees or more once the Miller capacitor became 2.2 pF
(section 4.16).

4.14 Sink mismatch from the length draw
---------------------------------------

The kit draws one length error for each instance, which m does not divide, so
with 0.13 um segments it sets the spread of the sink DAC. The sink-to-coarse
ratio has 0.685 % sigma over 20 samples at 100 kOhm tt (ratio bench), against
2.14 % with the old units and 0.37 % in the budget. The schematic shares one
draw among all units of a bit, so the figure is pessimistic against a drawn
array, but it stays open.

4.15 Sink start-up at 100 kOhm
------------------------------

The sink op-amp's output current (IREF/256, 3 nA at 100 kOhm) slews about
150 pF of gate line, so the sink gate line settles in 6.0 ms at 100 kOhm
ss_cold and 3.7 ms at tt (startup bench). The controller waits a ready count
for each R0 decade before its first fine search, which makes a 100 kOhm
channel run 13 ms long and about 18 minutes of CPU.

At code 0 no sink unit reaches VS, so the sink reference is now
diode-connected there by a transmission gate from vr to the gate line, driven
by the NOR of the eight code bits from kit cells (dac_sink). The splitter's
sink reference current, 2.3 uA at 100 kOhm, then charges the gate line, and
the op-amp takes over at the first code. The sink gate line settles in 87 us
at 100 kOhm ss_cold, 72 us at tt and 55 us at ff_hot (startup bench,
schematic), so the coarse gate line is the slowest at every decade and the
ready counts equal the start counts. A 100 kOhm channel run now lasts 1.5 to
1.8 ms.

4.16 Sink loop at the fast, hot, low-supply crossing
----------------------------------------------------

At the crossing of ff transistors at 1.08 V and 85 C the sink loop kept
54.4 degrees at 1 kOhm with Rs/R0 = 4, while tracking (crossings runs of the
loop_sink bench, schematic). The lower supply leaves the first stage's loads
with less headroom and moves its second pole in. The Miller capacitor went
from 36 by 36 to 39 by 39 um, 1.9 to 2.2 pF, which gives 57.8 degrees there
and 62.1 degrees or more at the three corners; the case is kept as the row
pm_sink_ff_low_vdd.

4.17 Operating points not found after the splitter change
---------------------------------------------------------

With the splitter of sections 2.11 and 2.12, ngspice found no operating point
(gmin and source stepping failed) at three places: the sink and source loop
benches at 100 kOhm ff_hot with Rs/R0 = 0.25, and two of 20 mismatch samples
of the ratio bench at 100 kOhm ss_cold, which then printed the last iterate
(-100 % of coarse current). The sink loop bench at 1 kOhm ff_hot, Rs/R0 = 4
also stopped its step transient on a time step too small at vr_c. The bits
bench had lost one ss_cold sample in this way before, and lost two now.

A shunt from every node to ground, far below the smallest current (the
op-amps' 3 nA at 100 kOhm), mends some cases, but which value solves which
point is not predictable: at 10 TOhm the loop benches lost the sink loop at
100 kOhm ss_cold, Rs/R0 = 0.25, vref sensed, in the whole run (that run hung
for 22 minutes in the transient operating point), at 100 TOhm they lost four
other points, and the bits bench read one tt sample's sink bit at twice its
share at 10 TOhm. Feeding the splitter through a kit NMOS mirror solved every
loop point but moved IREF by +5 % at 1 kOhm ss_cold and +64 % at 100 kOhm
ff_hot, so it was not kept. The loop benches now carry 10 TOhm and a starting
guess for the splitter's diode node, 0.35 V below VDD, which the solver drops
once it has a solution; that solves all eight points that had failed. The
bits bench carries 100 TOhm and then gives all 20 samples at every corner.
The ratio bench carries 10 TOhm and reaches its point by a sweep of IREF from
the 1 kOhm value down, as the model's DAC deck does, then solves all 60
samples at ss_cold, and a sweep that stops short of IREF gives no figure. The
nominal figures moved by under 0.001 %. A point that finds no operating point
gives no value in the loop benches; in the bits bench it can still give a
wrong one.

The whole run at commit 5691b89 then found no operating point for the coarse
loop bench at 100 kOhm ff_hot, Rs/R0 = 0.25, vref sensed, a point that had
solved before: each value of shunt and guess had moved the failure to another
point. A reference source with a real output stage (kit NMOS mirror) solved
every point but moved IREF by up to 64 %.

Cause: the ideal current source on the splitter's diode node. While the
cascodes are off in an early iterate, nothing carries IREF, and the solver
drives the node far below ground, where the PMOS line's junctions and the
cascode biases take over. Fix: the loop benches' reference current now has a
compliance, as a real reference's output device has, IREF times
(1 + tanh((V - 0.1 V) / 25 mV)) / 2. At the diode node, 0.44 V at 1 kOhm
ss_cold and higher elsewhere (operating points of the splitter loop bench),
it gives IREF to within 1e-9; below ground it gives nothing. With it, and
with neither shunt nor starting guess, all 132 loop points of the whole run at
5691b89 (the four loop benches, every corner, decade, ratio and sense state;
schematic blocks with the extracted coarse DAC) found their operating points when run again with ngspice, and every phase
margin came out within 0.04 degree of that run's where both had one. The
tracking rows' closed-loop step gave overshoots within 0.5 point of it, and
at one point no figure: at 100 kOhm ff_hot, Rs/R0 = 0.25 (sink DAC idle), the
transient without the step and the one with it found their operating points
by different methods (gmin stepping and the transient operating point), and
the two differed before the step by five steps, so the bench's own check that
the run starts at rest printed loop_error. No row reads the overshoot; the
phase margin of that point stands. A step four times as large missed the same
check there, so the step was kept.

4.18 Per-unit view's bench at ss_cold
-------------------------------------

The sink_views bench took 15 to 18 minutes at ss_cold and 10 at tt, the last
runs of the whole sign-off run, since its first operating point, with the gate
line at 0.15 V, failed gmin and source stepping and went to the transient
operating point, and 141 points followed. The sweep now starts at 0.75 V,
where the 0.13 um segments sit in their linear region and dynamic gmin stepping
solves the first point, and falls in 20 mV steps to 0.21 V: 3 minutes at
ss_cold on a loaded machine (the deck of the whole run at 5691b89, run again
with ngspice; schematic), and 98 to 166 s a corner in the whole run at
559955b. The two views are compared at the same gate
voltage, so the grid only moves where each decade's point is read (the
100 kOhm gate at ss_cold read 0.4727 V against 0.4734 V); the views still
agree to 0 %.

5 Channel bench
===============

5.1 Run time at reltol = 1e-4
-----------------------------

At the kit's reltol of 1e-4 the whole channel took five times as long as at
1e-3 over its first 100 us, and a whole run exceeded the bench's hour. The
channel deck alone now runs at reltol = 1e-3, since its result is a code; the
block benches keep 1e-4. Together with the splitter fix of section 2.6 a channel
run now takes 6 to 8 minutes.

5.2 Flatness sweeps that did not converge
-----------------------------------------

Once the start-up part of the flatness bench used the real splitter, its DC
sweeps failed to converge at ss_cold, 10 and 100 kOhm, since the whole deck is
solved at every sweep point. The start-up part is now the startup bench of its
own, and the flatness sweeps take 13 s.

5.3 Lock-up with VS outside the window
--------------------------------------

At 100 kOhm tt the coarse search ran before the gate lines had settled and
ended with VS near 1.1 V, and with VS sensed the sensor path held it there
while the dither walked the code down, so no baseline was latched. The sense
select is now forced to vref in the channel (kit nor3 of track_n, above and
below) while VS lies outside the window, the controller raises track only
after a check at the final code finds VS inside the window, and a window exit
during the dither restarts the coarse search. The search waits a start count
after reset, and no fine search starts before a ready count, both set for
each R0 decade as twice the slowest start-up of the startup bench.

5.4 Time step too small in sink tracking
----------------------------------------

With the sense select gated by the window outputs, the channel runs at 1 and
100 kOhm tt with Rs/R0 = 4 stopped with "timestep too small" right after the
sink search (845 us and 12.4 ms). The same run at 1 kOhm stopped the same way
with the old sink units and with a 20 ns step cap, and finished at
reltol = 1e-4 in 7 minutes against 2.8 minutes without the gate. The gate was
taken out and the controller alone keeps VS sensed inside the window (open
list, sense_gating). In the whole run the 1 kOhm ss_cold run with Rs/R0 = 4
still stops with "timestep too small" at 676 us, and the three 100 kOhm runs
with Rs/R0 = 4 latch no window set: the sink search ends at code 255 at
ss_cold and the tracking restarts at tt and ff_hot. The 100 kOhm runs were
mended by the fix of section 5.7. At 1 kOhm the stop moved with the design: it
came back at tt with Rs/R0 = 0.25, at 986 us in source tracking, after the
changes of sections 4.15 and 5.7. The runner now puts the kit's
reltol = 1e-4 back for the 1 kOhm decade, where a run takes about 4 minutes,
and keeps 1e-3 at 10 and 100 kOhm.

5.5 Start-up reference kicked by the first code
-----------------------------------------------

The start-up figures of the channel bench first took each gate line's value at
the moment its DAC left code 0, whose switching edge kicks the gate line, and
read a start-up margin near 1. The value is now taken 2 us before the first
code.

5.6 Track one clock late at a release
-------------------------------------

The controller's event testbench found track rising one clock after a fine
DAC was released back to hold, since track now rises only on a sample inside
the window. The testbench allows for that clock.

5.7 Track high in hold with VS outside the window
-------------------------------------------------

The three 100 kOhm runs with Rs/R0 = 4 of section 5.4 had one cause. In the
hold state the controller kept track high whenever a baseline was latched, so
after the gas step, while it waited out the ready count of 1210 clocks, the
three op-amps sensed VS at 1.078 V, 2 mV under the rail, for 11 ms (100 kOhm
ss_cold, a copy of the run with the gate lines written out). Out of its range
the sink op-amp pulled its gate line from 0.19 to 0.17 V, against 0.474 V in
regulation, and the source gate line fell from 0.714 to 0.48 V. The first sink
search then found almost no sink current and ended at code 255. Track now
follows the window samples in hold and in tracking, also at a fine full
scale, so VS is sensed only while the last sample found it inside the
window; the controller's event testbench checks track low in hold with VS
above the window. With this and the sink precharge of section 4.15, the three
runs give 0.35 % (ss_cold), 0.71 % (tt) and 3.28 % (ff_hot), each with one
fine search.

5.8 Power read with the sink gate line unsettled
------------------------------------------------

The power row reads the supply over 60 us of hold before the gas step. With
the sink gate line still settling there (section 4.15), the sink units, which
dump their current to VDD at code 0, drew less than in use, and the row read
0.83 mW at 10 kOhm tt. With the gate line settled it reads 0.94 mW, against
1.7 mW.

5.9 Bench resistor on the reference pin
---------------------------------------

At 100 kOhm ff_hot the start-up bench settled VS at 0.713 V with coarse code
144, against 0.699 to 0.706 V elsewhere, the channel's search ended at code
141 against 143, and the model missed the channel's error by 1.50 pp. Every
current into VS was metered at that point. The coarse array gave 1.8 % more
than its nominal share, and 1.44 % of it came from the bench: a 100 MOhm
resistor from the reference pin (1.12 V) to ground drew 11 nA beside the
778 nA of IREF. The channel and start-up benches now give the reference
source 1 GOhm, as a cascoded current source has (1.1 nA at ff_hot); 10 GOhm
slowed the coarse gate line's start-up at 100 kOhm ss_cold from 275 to 346 us,
past half the start count. What is left is the coarse
DAC's own full scale at ff_hot (+0.39 %, which the model carries) and 7.8 nA
of junction leakage from the source DAC's on-side switches into VS at 85 C,
which the model now takes from its block runs at code 0.

5.10 Endless sink search at 100 kOhm, tt, with the specified IREF
----------------------------------------------------------------

Once the benches' reference source became 1 GOhm (section 5.9), IREF at
100 kOhm tt fell by the 1.2 % that the 100 MOhm resistor had added, and the
channel at Rs/R0 = 4 latched no window set in 6 ms (whole sign-off run). Its
search ended at sink code 143 with VS at 0.6965 V, but with track high VS
settled slowly after each sink step, so the comparator acted on unsettled
samples and the dither swung over codes 141 to 145, VS from 0.667 to
0.726 V. Two samples outside the window started the fine search again, over
and over. The same run with the old resistor latched its windows, so the
margin that hid this was the bench's error. The run's bound at 100 kOhm was
cut from 6 to 3.5 ms, twice the longest complete run, since a run that
searches without end takes about 5 CPU minutes a millisecond.

The waveform of that run showed the cause. At Rs = 400 kOhm the node alone
settles with 2.8 us, and with track high each op-amp moves its reference
drain after VS on a few nA, so VS was still 20 mV short of its new value 10 us
after a sink step. The comparator answers in 1.7 us at 100 kOhm tt. The
sample half a clock after a step therefore still saw the code before it, and
one step a clock overshot by two codes each way. The 100 kOhm controller
image now steps every other clock, settles for four steps after entering
tracking or moving the window, and takes a window exit only after three
samples on one side, one more than a dither extreme lasts. The 1 and 10 kOhm
images are unchanged. The 100 kOhm, Rs/R0 = 4 runs then latched their
windows with one fine search at every corner, with errors of 0.70, 0.35 and
2.13 % and model deltas of 0.00, 0.00 and 0.37 pp at tt, ss_cold and ff_hot,
in 1.71 to 1.79 ms (`signoff sim` of the channel bench at each corner,
schematic blocks with the extracted coarse DAC). The controller testbench
around the model then met every check with 4 listed misses, against 20.

6 Coarse DAC layout
===================

6.1 DRC and LVS faults while drawing
------------------------------------

The drawing script met these faults, each mended in the script and kept out by
a check of its own where one could be written:

- A switch row wider than the bit buses left a chain of bit-5 switch fingers
  with floating gates (LVS). The rows were rebalanced, and the script checks
  that no row is wider than the array.
- The array's n-well sat 0.60 um from the first switch row's well against
  0.62 um (NW.b), and the op-amp's n-well tie ran past its well (NW.d, NW.e).
- Tie contacts and vias off the 5 nm grid, tie vias on the same bus as strip
  vias (V1.a, V1.b), bus extensions drawn to the wrong edge (V2.c1 and LVS
  opens), and Metal3 columns that stopped above the switch rows (M3.c1).
- Nets with two buses and no column (b7 and bn7 each split in two). The
  script checks that every multi-bus net is joined.
- No substrate tie, which left 140 fF to a floating node; a p-tie to vss now
  runs along the bottom.
- The first common-centroid order clustered units in side-by-side pairs; a
  greedy spacing placement replaced it.

6.2 Extracted array three times slower
--------------------------------------

The extracted array holds 974 kit devices (400 units with the dummy ring and
574 switch fingers), and a whole-channel run on it took 24 to 25 minutes
against 6 to 8 on the schematic. layout/merge_parallel.py now merges devices
of equal size on the same four nets into m= instances, with every capacitor of
Magic's netlist kept (27 devices), and both configurations simulate that
netlist. Its flatness figures equal the unmerged netlist's.


7 Real-number model, controller testbench and flow
==================================================

7.1 Model block runs too slow
-----------------------------

The model bench first took each DAC's current at 45 codes as separate
operating points, and every one needed gmin stepping on this netlist: 93 s of
CPU for the DAC deck alone. A sweep over 11 codes took 81 s. The bench now
takes the full scales only, in one two-point DC sweep of VS for each decade
(about 7 s), and a whole bench run took 38 to 43 s of CPU against an aim of
20 s; with one ngspice thread (section 7.8), the IREF sweep (section 7.6) and
the model's own steps (section 7.4) it takes about 21 s.

7.2 Comparator trip points from DC sweeps
-----------------------------------------

Trip points taken from DC sweeps put the up-trip at 0.686 V on some runs (100
kOhm nominal, two mismatch samples, and a 10 kOhm channel run). The model
bench now ramps VS at 0.25 mV/us and corrects each trip by the ramp rate times
the comparator's step delay. A 20 ns step took about 30 s, while 100 ns gives
the same trip points within 0.01 mV in 10 s.

7.3 String case in Icarus
-------------------------

A case statement on a string in the model's DAC set-up made Icarus print an
operand width mismatch and left the source and sink full scales at zero, so
every fine search ran to code 255. The set-up now uses plain assignments.
Likewise, inside is a keyword of SystemVerilog and cannot name a variable, and
Icarus cannot hand a module's string parameter to a child's, so the controller
testbench takes the parameter file as a macro.

7.4 Model step too slow
-----------------------

Summing 255 unit currents for every DAC at every 50 ns step cost 7.5 s of CPU
for each simulated ms. The model then kept each bit's sum and added bits at a
code change, 0.6 s a case, but the controller testbench still took about 5
minutes, so its full set of sequences ran at 10 kOhm only. Between two changes
of code, track or Rs, VS follows one exponential, so the model now takes a step
only one tick before the earliest trip point that the exponential reaches, and
at every input change. The 12 cases of the model bench at tt, sample 1, gave
the same records as before, line for line, at 0.04 to 0.08 s a case against
0.55 to 1.55 s, and the controller testbench runs every sequence at the three
decades and four window and hysteresis variants in 10 s.

7.5 Model at 100 kOhm ff_hot
----------------------------

At 100 kOhm ff_hot the model searches to coarse code 143 where the transistors
find 141, and its error at Rs/R0 = 4 differs from the channel's 3.28 % by
1.50 pp (model_delta_pp of that channel run in the whole sign-off run). The
model uses the tracking state's flatness slope also in the search, and has no
current of the DACs at code 0. This lies outside the agreement row, which is
at 10 kOhm (0.35 pp at worst), and is not mended.

7.6 Model's DAC operating point at ss_cold
------------------------------------------

At ss_cold mismatch sample 10 the model bench's DAC deck read the coarse full
scale at 100 kOhm as -0.24 nA, so that sample gave no value. Its log shows
that the fresh operating point at the 100 kOhm IREF failed dynamic and true
gmin stepping and source stepping, and the sweep went on from a wrong
solution. The deck now sweeps IREF from the 1 kOhm value down in steps of 0.09
of it, inside a sweep of VS, so that each point starts from the one before:
6.2 s of CPU against 9 s, and the sample reads 12.455 uA, as its 0.75 V point
did before. Every ss_cold sample now gives a value.

7.7 Flow timing script
----------------------

The timing script first stopped with ORD-0013, since the kit's RC settings ran
before any Liberty was read, and the corner form of worst_slack does not exist
in this OpenROAD. The script reads the Liberty first and asks
sta::worst_slack for each corner. The flow bench also first left make and its
tools running after a time-out; the flow now runs in its own process group,
which is stopped as a whole.

7.8 One ngspice thread in the command benches
---------------------------------------------

The channel and model benches start ngspice themselves, and their decks did
not set num_threads, so each run used about 1.7 cores (12.2 s of CPU in 7.0 s
of wall time on the DAC deck) while CI counts one core a run. Both decks now
set num_threads=1 in their control section.

7.9 Lowest R0 of each band
--------------------------

The band record first swept R0 over 0.57 to 1.8 R0nom, the band edges that the
datasheet gave. At 0.57 R0nom the baseline lands on coarse code 252 or 253,
and the model reads no set of windows at Rs/R0 = 4 at every setting (the sink
DAC and the window's coarse offsets of C + 1 and C + 2 run out of range), and
none at Rs/R0 = 0.25 either at the 3.16, 31.6 and 100 kOhm settings (tt,
nominal block runs). At 0.575 R0nom the 31.6 and 100 kOhm settings still miss
Rs/R0 = 4, and from 0.58 R0nom every setting reads both (the same with the
model of section 7.12). The bands now run
from 0.58 to 1.834 R0nom, a factor of 10 ** 0.5, so that they still abut; the
band record at the three corners reads every point but the 100 kOhm setting's
top edge of 183 kOhm at Rs/R0 = 4, above the specification's range. The
margin at the low edge is thin (0.005 R0nom at the nominal model) and was not
run with mismatch.

7.10 Controller testbench at 100 kOhm
-------------------------------------

Once the whole testbench ran at 100 kOhm, five checks failed there. Coarse
code 80 at the 100 kOhm setting is R0 = 180 kOhm; at Rs/R0 = 4, VS settles in
5.1 us against the 10 us clock and the fine search restarts on every try (runs
of model/channel_tb.sv at that setting latch their windows up to 140 kOhm and
restart without end at 160 and 180 kOhm). The one-clock spike of 20 % at Rs =
200 kOhm is two samples there: VS comes back inside the 21.3 mV edge 2.66 us
after Rs returns, and the window's 0.99 us delay holds above past the sample 3
us after the return, so the controller searches again as its rule says. Both
stay in as listed misses of the testbench (benches/controller_misses.txt),
with the same five checks in each window and hysteresis variant. The first is
above the specification's R0; the second is the rule working on a stimulus
that is not one sample long at 100 kOhm.

7.11 Model error at Rs/R0 = 4
-----------------------------

The model's worst Rs/R0 error over 20 mismatch samples missed 5 % at ss_cold
(5.09 %) and ff_hot (5.11 %), both at 100 kOhm, Rs/R0 = 4, sample 5. The first
try drew the units with an assumed gm/I; the second swept the DAC operating
point from the 1 kOhm IREF down (section 7.6), so that every sample counts.
With the unit draws set to zero, so that every bit followed the sample's own
full scale, the ff_hot worst stayed 5.11 %: that miss is the sample's
sink-to-coarse full-scale ratio, 0.738 at 100 kOhm ff_hot (-1.6 %), three times
over at Rs/R0 = 4, the figure of the rows ratio_sink and ratio_sink_mismatch,
both open. The third form draws each bit with the spread that the block runs
show (section 7.12), and reads worse, as the transistors do: see the datasheet,
section 5.5. The model cannot mend what the sink DAC's blocks give.

7.12 Bits that share one draw
-----------------------------

The model first drew each of a DAC's 255 units on its own, with the kit's
threshold coefficient and an assumed gm/I for each decade. The bits bench,
which sets each bit alone over 20 mismatch samples at each corner, shows the
sink's bits spreading by 0.4 to 1.4 % whatever their size (bit 7 at 100 kOhm
ss_cold: 0.63 % against the 0.09 % that independent units of 1.41 % give),
since the kit draws one length error for each 0.13 um segment instance, which
every unit of the bit shares (section 4.14). The model now draws each bit with
its measured spread about its share of the full scale, from
model/bit_spread_CORNER.txt, and a run without mismatch draws nothing: the
first form drew its units even in the nominal runs, whose transistors have no
mismatch. The 200-sample ratio run at 100 kOhm ss_cold (make ratio-samples)
gives the sink-to-coarse ratio 1.24 % sigma and the source-to-coarse ratio
0.38 %.

7.13 CI over 30 minutes
-----------------------

A whole .ci/run took 32 min 7 s (221 CPU-minutes) once the model, controller
and flow benches ran in it. The run folders' times showed why: signoff starts
the runs in the order of the rows, 8 at a time, and the twelve decade runs of
the channel (rows error_decades and baseline_code, 5 to 6 minutes each) came
last, at 19.4 minutes, in two waves. The two rows now come first among the
project's rows. The loop benches spent about 80 % of their time in the two
transients of the closed-loop step, 2000 time steps each; with 1000 the coarse
loop at 1 kOhm ff_hot, Rs/R0 = 4 overshoots by 13.308 % against 13.313 %, in
0.56 of the time. The next whole runs took 23 min 30 s and 24 min 45 s (176
and 185 CPU-minutes).

7.14 Records that lost their last window set
--------------------------------------------

The drift record at ss_cold stopped with 43 truth lines against 44 window sets:
a run that ends at a fixed time after gas ended on a falling edge, where the
cosim wrapper had printed the last window but the testbench had not yet
printed its truth. The run now ends on the next rising edge and prints the
time of gas itself, from which the records take their times.

7.15 Sample record that hid its failure
---------------------------------------

The first sample record named its model images by a relative path and ran them
from another folder, so every run failed and the mean divided by zero; the make
target piped the step through tee, whose exit status hid it. The images are
now named by absolute paths, the record fails when fewer than two runs give a
result, and the make target has no pipe. The curve record likewise first held
Rs/R0 = 1, where VS stays in the window and no window set comes; it is now
left out, as the channel then holds.

7.16 Bits bench at one ss_cold sample
-------------------------------------

At ss_cold sample 13 the bits bench read a sink bit at 1 kOhm as -2.6 nA after
dynamic gmin, true gmin and source stepping failed at one code, so that sample
gives no value and the ss_cold bit spreads stand on 19 samples. It is not
mended.

7.17 Listed misses that moved with the model
--------------------------------------------

Once the model drew no mismatch in its nominal runs (section 7.12), six of the
controller testbench's listed misses at 100 kOhm passed and one check failed
that had passed, since the 100 kOhm cases sit near their limits (R0 = 180
kOhm, a spike of two samples). The list now names each run and check that
fails, with its reason, and the new failure was traced to a step inside the
settle clocks after a window's coarse-offset change (section 7.10 and
benches/controller_misses.txt).

7.18 Model bits wider than measured, and shared draw streams
------------------------------------------------------------

The model drew each bit with its measured spread and then scaled the bits to
the sample's full scale, although the spreads had been measured about that
full scale, so its small bits came out about a sixth wider than measured. The
spreads that it draws are now solved so that each bit's spread about the full
scale equals the measured one. The coarse, source and sink DACs were seeded
with seed, seed + 1 and seed + 2, so that one sample's sink draws repeated the
coarse draws of the sample after it, and neighbouring seeds gave nearly the
same first draw of Icarus's generator. Each DAC of each sample now starts
65537 states further along the generator's one cycle (tests/test_model_draws.py).

7.19 CI over 30 minutes again
-----------------------------

The whole runs at commits 1b5a769 and 5691b89 took 35 min 48 s and 43 min
42 s. The run folders of the second give 243 CPU-minutes to the channel
specification check, 8 runs at a time and packed closely: the channel 115,
the sink_views bench 31 (section 4.18), the model 25, the four loop benches
53, and the rest 19. A list schedule of those runs in their order and with
their times gives 41.0 minutes, as the run took; with the sink_views bench at
3 minutes a run it gives 27.8 minutes, which with the 2.7 minutes outside the
specification check was still over 30. Two more cuts were taken: the closed-
loop step of the loop benches at time steps of at most a 500th of the run
(section 7.13 took it from 2000 to 1000), and the channel run's print step,
which caps its time step, at 500 ns instead of 200 ns. The whole run at
commit ab99762 took 28 min 4 s and failed on both: with the print step of the
closed-loop step at a 500th too, the first time step doubled and the source
loop at 1 kOhm ff_hot, Rs/R0 = 0.25 stopped on a time step too small at 77 ps,
and at 500 ns the channel at 10 kOhm ss_cold, Rs/R0 = 4 stopped on a time step
too small in fine tracking at 778 us. The loop step's print step is back at a
1000th, its time-step cap stays at a 500th, and all 72 tracking-state loop
points of that run then gave their step (71 with an overshoot; the sink loop
at 100 kOhm ff_hot, Rs/R0 = 0.25, fails its start at rest as in section
4.17). The channel's print step is now set for each decade: 200 ns at 1 and
10 kOhm, and 500 ns at 100 kOhm, where all six runs of that whole run gave
the codes, errors, power and model deltas of the run at 5691b89, in 0.9 of
the time, and where 500 ns only cut the time much. The whole run at commit
a36c99b then passed in 28 min 54 s, with 208 CPU-minutes in the channel's
specification check (channel 113, model 26, loop benches 41, sink_views 7).

7.20 Model bench beyond its 20 samples
--------------------------------------

The model bench over 80 samples at each corner (signoff sim of the model
bench with --samples 80, schematic blocks with the extracted coarse DAC) lost
one sample at each corner, none of them among the rows' 20, each to a wrong
operating point in its block decks:

- ss_cold sample 65. The DAC deck swept IREF inside VS, so its first point at
  VS = 0.75 V started from the last 100 kOhm point, a step of IREF a hundred
  times over. Gmin and source stepping failed there, and the point landed at
  a coarse full scale of 0.34 mA against 1.24 mA at 0.70 V and a sink current
  of -9 nA. The sink slope came out at -20 per volt, the model's VS ran to the
  supply in the sink search at 1 kOhm, Rs/R0 = 4, and the sample gave no
  window set. VS is now the inner sweep, so that each point starts from a
  neighbour, and a full scale at 0.75 V that is not positive fails the run.
- ff_hot sample 34 and tt sample 58. The detector deck's sensor source
  carried the transient's steps as a time function during the window's DC
  sweeps, and at one point of a sweep ngspice took that function's last
  value, 0.6685 V, instead of the swept one (the logs show gmin and source
  stepping in those sweeps). A trip interpolated towards that point came out
  4 to 27 mV off. At ff_hot sample 34 the upper trip read -4.0 mV going up
  against +23.3 mV going down, so at 100 kOhm the dither left the window at
  once and the coarse search restarted without end; at tt sample 58 the lower
  trip read -17.6 mV going down against -21.9 mV going up, so at 100 kOhm,
  Rs/R0 = 4 the tracking left the third window and the fine search restarted
  without end. ss_cold samples 50 and 75 read their lower trip at -17.3 mV in
  the same way and gave figures. The source is now DC only while the sweeps
  run and takes its steps for the transient afterwards, in a deck of its own
  for each IREF setting; the decks of the two failing samples then read
  +23.3 and -21.9 mV both ways, with the same comparator figures.

With both mends (tests/test_model_decks.py) every one of the 240 samples
gives a value, and every other sample's figures are unchanged (at most
0.0008 pp after the first mend, none after the second). Over 80 samples
error_model reads 2.87, 3.61 and 4.40 % at tt, ss_cold and ff_hot (20
samples: 2.87, 3.61 and 4.38 %), and the sink-to-coarse sigma 0.156, 0.233
and 0.292 % at tt, 0.161, 0.257 and 0.343 % at ss_cold and 0.157, 0.212 and
0.320 % at ff_hot, at 1, 10 and 100 kOhm.

7.21 Loop figure from two runs
------------------------------

doc/plots.py stopped on the datasheet's loop figure: it asked signoff for
loop_coarse at 10 kOhm, Rs/R0 = 4, track high, and the rows pm_coarse and
pm_coarse_search, whose run points differ in loop_transient, each ran that
point into a folder of its own, so two return-ratio files were found. The
script now asks for loop_transient = 0 as well, so both rows run one point;
the figure is the return ratio alone.

7.22 Bits bench from a wrong operating point
--------------------------------------------

With the sink reference fed from the coarse DAC (section 2.14), two of the
bits bench's 20 samples at ss_cold (samples 1 and 16) read the coarse bit 1
at a tenth of its share and the sink's at -0.1 nA, and the record refused
them, so model/bit_spread_ss_cold.txt was written from 18 samples. Each code's
sweep started at the 1 kOhm IREF from the 100 kOhm point of the sweep before,
a hundredfold step: gmin and source stepping failed, and ngspice's transient
fallback settled on a wrong state. The same code alone solved from a fresh
start. The deck now sweeps every other code back up from the 100 kOhm IREF,
so that each sweep starts from the last point of the one before with one code
changed; samples 1 and 2 at ss_cold then read every bit near its share
(signoff sim of the bits bench, 2 samples). The bit-spread files were not
made again, so the ss_cold file still holds 18 samples.

7.23 CI over 30 minutes, a third time
-------------------------------------

The whole run took 54 min 39 s at db0d3ac, with other simulations sharing
the cores for about 16 of its minutes, and 48 min 11 s at 375cfab with
nothing else running, against 12 min 23 s at 9258cc3. Its channel runs took
9 to 14 minutes each against 4 to 7 minutes of CPU before. The channel run at
tt, 10 kOhm, Rs/R0 = 4 of the design at b77cf2f and of this one, started side
by side, took 10 min 2 s and 10 min 4 s, so the time came from the machine,
whose speed has changed between restarts before (section 7.19 and the
README). Nothing was changed for it; the bar of 30 minutes is not shown on
this machine today.

8 Per-unit view of the sink array
=================================

8.1 Per-unit operating point too slow
-------------------------------------

The ratio bench with the per-unit view of the sink array (319 units of 40
segments, 12,760 kit instances) took 4 min 40 s for one operating point at
ss_cold, against 5 s as written: 29 s of netlist expansion, about 1000
iterations of gmin stepping at 65 ms each, and 136 s of matrix reordering.
KLU took 4630 iterations and landed on a wrong point. Nodesets from the
m form's solution cut the iterations to four, but ngspice's nodeset handling
took 98 s in the matrix load for 12,554 nodes, and nodesets on the shared
nodes alone did not converge. Twenty samples at three corners and three
decades would have taken about 12 CPU-hours. The per-unit view is therefore
simulated where it matters, with the gate line swept up from weak inversion
so that each point starts from the one before: the sink_views bench compares
the two views without mismatch (2 minutes a corner), and the
sink_unit_spread bench measures one unit's spread over 128 separate units
(25 s a sample). The model draws the sink's bits and reference from that
spread.

8.2 Views bench that measured nothing
-------------------------------------

The first sink_views runs read every current with the wrong sign, so that no
measure found the decade's reference current, and its measures ran in a loop,
where a failed measure keeps the value of the pass before. The currents now
take the meters' own sign and every decade has measures of its own names.

8.3 Unit-draw bench at typical
------------------------------

The unit_draws bench, which compares devices written with m against the same
devices as separate instances, hung in ngspice's transient operating point at
tt samples 6, 12, 13 and 16 and failed at 14; rshunt = 1e12 cleared one case
by hand. Its tt figures stand on 12 samples and its ss_cold figures on 20. It
runs outside CI and is not mended.
