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
pull-down that turns the DAC on when VS starts at 0 V.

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

The closed-loop small-step transient stalls at its first time step (timestep
too small) at some points of the DAC loop benches, and a stalled run loses its
margin too. The step is left off in those benches and runs only in the textbook
case. This stays open.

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

5 Channel bench
===============

5.1 Run time at reltol = 1e-4
-----------------------------

At the kit's reltol of 1e-4 the whole channel took five times as long as at
1e-3 over its first 100 us, and a whole run exceeded the bench's hour. The
channel deck alone now runs at reltol = 1e-3, since its result is a code; the
block benches keep 1e-4. Together with the splitter fix of section 2.6 a channel
run now takes 6 to 8 minutes.
