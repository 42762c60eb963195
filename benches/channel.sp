* channel.sp  whole channel from a supply ramp, with its controller
* ------------------------------------------------------------------------------
* channel.sp  whole channel from a supply ramp, with its controller
* ------------------------------------------------------------------------------
* The runner bhanose/channel.py puts the corner header, the cells and the
* levels above them in front of this body, and sets r0 and ratio.

* The result is a code, and the whole channel at reltol = 1e-4 takes five
* times as long as at 1e-3, so this run alone is loosened. The runner puts
* the kit's 1e-4 back at 1 kOhm, where ngspice stopped at 1e-3 with time step
* too small in fine tracking (ss_cold, Rs/R0 = 4, and tt, Rs/R0 = 0.25).
.option reltol=1e-3

.param r0=10000 ratio=4
.param iref={16*0.7/(144*r0)}
.param tramp=10u trst=32u tresp=20u tstop=6000u tprint=200n

* ------------------------------------------------------------------------------
* supply and references
* ------------------------------------------------------------------------------
vsupply vdd_src 0 pwl(0 0 {tramp} {vdd})
rsupply vdd_src vdd 0.5
csupply vdd 0 100n

* reference current, drawn out of the pin, ramped with the supply. The
* source's own 1 GOhm is that of a cascoded reference: 100 MOhm drew 11 nA
* from the pin at 1.12 V, 1.4 % of IREF at 100 kOhm, and 10 GOhm slowed the
* pin's start-up at 100 kOhm ss_cold from 275 to 346 us.
iref iref 0 pwl(0 0 {tramp} {iref})
riref iref 0 1g

* reference voltages: bench buffers behind 1 kOhm, pin and board capacitance
vref_src vref_src 0 pwl(0 0 {tramp} 0.70)
vhi_src vhi_src 0 pwl(0 0 {tramp} 0.72)
vlo_src vlo_src 0 pwl(0 0 {tramp} 0.68)
rref vref_src vref 1k
rhi vhi_src vhi 1k
rlo vlo_src vlo 1k
cref vref 0 10p
chi vhi 0 10p
clo vlo 0 10p

* ------------------------------------------------------------------------------
* sensor: Rs with 2 pF, ramped from R0 to ratio * R0 over tresp
* ------------------------------------------------------------------------------
* The gas arrives eight clocks after the baseline is latched (the gas bit of
* the controller wrapper), so the run never waits out a fixed start-up.
* A kick scales Rs by kick from tkick on, to drive VS out of the window in a
* chosen state (kick = 1 leaves Rs alone).
.param kick=1 tkick=1
vkick kick 0 pwl(0 0 {tkick} 0 {tkick+2u} 1)
brs rs_ohm 0 v={r0} * (1 + ({ratio} - 1) * v(gas)) * (1 + ({kick} - 1) * v(kick))
bsensor vs 0 i=v(vs)/v(rs_ohm)
csensor vs 0 2p

* ------------------------------------------------------------------------------
* channel
* ------------------------------------------------------------------------------
xchannel vdd 0 iref vref vhi vlo vs
+ coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 coarse6 coarse7
+ source0 source1 source2 source3 source4 source5 source6 source7
+ sink0 sink1 sink2 sink3 sink4 sink5 sink6 sink7
+ track cmp above below channel

* ------------------------------------------------------------------------------
* controller in Icarus through d_cosim
* ------------------------------------------------------------------------------
* clock and reset from the bench, behind 1 kOhm
vclk clk_src 0 pulse(0 {vdd} 5u 3n 3n 4.997u 10u)
vrst rst_src 0 pwl(0 0 {trst} 0 {trst+3n} {vdd})
rclk clk_src clk 1k
rrst rst_src rst_n 1k
cclk clk 0 10f
crst rst_n 0 10f

* comparator outputs into the controller's input pins
ccmp cmp 0 5f
cabove above 0 5f
cbelow below 0 5f

* A single threshold keeps an input from ever reading as unknown.
acontrol_in [clk rst_n cmp above below] [clk_d rst_d cmp_d above_d below_d] logic_in
.model logic_in adc_bridge(in_low={vdd/2} in_high={vdd/2})

acontrol [clk_d rst_d cmp_d above_d below_d]
+ [coarse7_d coarse6_d coarse5_d coarse4_d coarse3_d coarse2_d coarse1_d coarse0_d
+  source7_d source6_d source5_d source4_d source3_d source2_d source1_d source0_d
+  sink7_d sink6_d sink5_d sink4_d sink3_d sink2_d sink1_d sink0_d track_d overrange_d
+  done_d gas_d] controller
.model controller d_cosim(simulation="ivlng" sim_args=["controller.vvp"])

acontrol_out [coarse7_d coarse6_d coarse5_d coarse4_d coarse3_d coarse2_d coarse1_d coarse0_d
+  source7_d source6_d source5_d source4_d source3_d source2_d source1_d source0_d
+  sink7_d sink6_d sink5_d sink4_d sink3_d sink2_d sink1_d sink0_d track_d overrange_d]
+ [coarse7_o coarse6_o coarse5_o coarse4_o coarse3_o coarse2_o coarse1_o coarse0_o
+  source7_o source6_o source5_o source4_o source3_o source2_o source1_o source0_o
+  sink7_o sink6_o sink5_o sink4_o sink3_o sink2_o sink1_o sink0_o track_o overrange] logic_out
.model logic_out dac_bridge(out_low=0 out_high={vdd} t_rise=3n t_fall=3n)
coverrange overrange 0 5f

* bench flags: end of the run, and the gas ramp over tresp
abench_out [done_d] [done] logic_out
agas_out [gas_d] [gas] gas_ramp
.model gas_ramp dac_bridge(out_low=0 out_high=1 t_rise={tresp} t_fall={tresp})
rdone done 0 1meg
rgas gas 0 1meg
* controller outputs reach the channel's kit buffers through 200 Ohm
rcoarse0 coarse0_o coarse0 200
rcoarse1 coarse1_o coarse1 200
rcoarse2 coarse2_o coarse2 200
rcoarse3 coarse3_o coarse3 200
rcoarse4 coarse4_o coarse4 200
rcoarse5 coarse5_o coarse5 200
rcoarse6 coarse6_o coarse6 200
rcoarse7 coarse7_o coarse7 200
rsource0 source0_o source0 200
rsource1 source1_o source1 200
rsource2 source2_o source2 200
rsource3 source3_o source3 200
rsource4 source4_o source4 200
rsource5 source5_o source5 200
rsource6 source6_o source6 200
rsource7 source7_o source7 200
rsink0 sink0_o sink0 200
rsink1 sink1_o sink1 200
rsink2 sink2_o sink2 200
rsink3 sink3_o sink3 200
rsink4 sink4_o sink4 200
rsink5 sink5_o sink5 200
rsink6 sink6_o sink6 200
rsink7 sink7_o sink7 200
rtrack track_o track 200

* ------------------------------------------------------------------------------
* run
* ------------------------------------------------------------------------------
.csparam tstop_s={tstop}
.csparam tprint_s={tprint}

.control
* one thread a run: the command bench starts ngspice itself
set num_threads=1
save v(vdd) v(vs) v(rs_ohm) i(vsupply) v(track) v(cmp) v(above) v(below)
save v(coarse0) v(coarse1) v(coarse2) v(coarse3) v(coarse4) v(coarse5) v(coarse6) v(coarse7)
save v(source0) v(source1) v(source2) v(source3) v(source4) v(source5) v(source6) v(source7)
save v(sink0) v(sink1) v(sink2) v(sink3) v(sink4) v(sink5) v(sink6) v(sink7)
save v(done) v(gas) v(xchannel.sense)
save v(xchannel.xcoarse.gate) v(xchannel.xsource.gate) v(xchannel.xsink.gate)

* tstop only bounds a run that never latches its third window. A print step
* of 200 ns, which also caps the time step, gave the same codes and power as
* 20 ns at 3.5 times the speed, since the clock edges are breakpoints anyway.
* The runner sets tprint for each decade: 500 ns at 100 kOhm, where VS
* settles ten times slower, gave the same codes, errors, power and model
* deltas as 200 ns at every corner in 0.9 of the time; at 10 kOhm ss_cold,
* Rs/R0 = 4, it stopped on a time step too small in fine tracking (whole runs
* at 5691b89 and ab99762, schematic blocks with the extracted coarse DAC).
stop when v(done) gt 0.5
tran $&tprint_s $&tstop_s
let sim_end = time[length(time) - 1]
print sim_end

* start-up: the last moment each gate line sits more than 1 mV from its value
* when the coarse DAC first leaves code 0, against that moment. The fine DACs
* must be ready by then too; their gate lines move again later, once track
* and the window come into play, which is no start-up. The value is taken
* 2 us early, since the first code's edge kicks the gate line.
meas tran t_coarse when v(coarse7)=0.5 rise=1
let t_coarse_ref = t_coarse - 2u
meas tran gc_ref find v(xchannel.xcoarse.gate) at=$&t_coarse_ref
meas tran gs_ref find v(xchannel.xsource.gate) at=$&t_coarse_ref
meas tran gk_ref find v(xchannel.xsink.gate) at=$&t_coarse_ref
let late_gc = vecmax((abs(v(xchannel.xcoarse.gate) - gc_ref) gt 1m) * (time lt t_coarse_ref) * time)
let late_gs = vecmax((abs(v(xchannel.xsource.gate) - gs_ref) gt 1m) * (time lt t_coarse_ref) * time)
let late_gk = vecmax((abs(v(xchannel.xsink.gate) - gk_ref) gt 1m) * (time lt t_coarse_ref) * time)
let coarse_start_us = 1e6 * late_gc
let source_start_us = 1e6 * late_gs
let sink_start_us   = 1e6 * late_gk
let coarse_start_margin = t_coarse / late_gc
let late_fine = late_gs + (late_gk - late_gs) * (late_gk gt late_gs)
let fine_start_margin   = t_coarse / late_fine
print coarse_start_us
print source_start_us
print sink_start_us
print coarse_start_margin
print fine_start_margin

* supply and sensor currents over the 60 us of hold before the gas arrives
meas tran t_gas when v(gas)=0.001 rise=1
let thold0 = t_gas - 65u
let thold1 = t_gas - 5u
let sensor_i = v(vs) / v(rs_ohm)
meas tran supply_current avg i(vsupply) from=$&thold0 to=$&thold1
meas tran sensor_current avg sensor_i from=$&thold0 to=$&thold1
meas tran vs_hold avg v(vs) from=$&thold0 to=$&thold1

* codes and VS for the datasheet's transient figure
let half = 0.5 * v(vdd)
let coarse_code = (v(coarse0) gt half) + 2 * (v(coarse1) gt half) + 4 * (v(coarse2) gt half) + 8 * (v(coarse3) gt half) + 16 * (v(coarse4) gt half) + 32 * (v(coarse5) gt half) + 64 * (v(coarse6) gt half) + 128 * (v(coarse7) gt half)
let source_code = (v(source0) gt half) + 2 * (v(source1) gt half) + 4 * (v(source2) gt half) + 8 * (v(source3) gt half) + 16 * (v(source4) gt half) + 32 * (v(source5) gt half) + 64 * (v(source6) gt half) + 128 * (v(source7) gt half)
let sink_code = (v(sink0) gt half) + 2 * (v(sink1) gt half) + 4 * (v(sink2) gt half) + 8 * (v(sink3) gt half) + 16 * (v(sink4) gt half) + 32 * (v(sink5) gt half) + 64 * (v(sink6) gt half) + 128 * (v(sink7) gt half)
set wr_singlescale
set wr_vecnames
wrdata channel_wave.txt v(vs) coarse_code source_code sink_code v(track)
.endc
.end
