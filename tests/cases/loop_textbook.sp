* ------------------------------------------------------------------------------
* loop_textbook.sp  two-stage Miller amplifier in unity feedback
* ------------------------------------------------------------------------------
* Linear macromodel with no kit devices, so plain ngspice runs it.
.param gm1 = 50u
.param r1  = 1meg
.param ca  = 0.1p
.param c1  = 5p
.param cc  = 1p
.param gm2 = 1m
.param r2  = 100k
.param c2  = 1p
.param loop_step  = 1n
.param loop_delay = 20n
.param loop_transient = 1
.param loop_hold_l = 1

* first stage, inverting input tied to the output
gfirst 0 loop_out vo 0 {gm1}
rfirst loop_out 0 {r1}
cfirst loop_out 0 {ca}

* gate side of the break: load, Miller capacitor and second stage
cgate  loop_gate 0  {c1}
cmill  loop_gate vo {cc}
gsec   vo 0 loop_gate 0 {gm2}
rsec   vo 0 {r2}
csec   vo 0 {c2}

* nothing to hold
rhold  loop_hold 0 1meg
vhold  loop_hold_ref 0 0

.include ../../benches/loop_probe.inc
.end
