* ------------------------------------------------------------------------------
* loop_sink.sp  return ratio of the fine sink DAC loop
* ------------------------------------------------------------------------------
.include ../spice/dac_coarse.spice
.include ../spice/dac_source.spice

.include loop_fixture.inc


* ------------------------------------------------------------------------------
* DACs
* ------------------------------------------------------------------------------
* sink DAC, opened between the first-stage output and the gate line
xarray vdd 0 loop_gate vr_k vs cb0 cb0 cb0 cb0 kb1 cb0 cb0 kb1 cbn0 cbn0 cbn0 cbn0 kbn1 cbn0 cbn0 kbn1 sink_array
xamp   vdd 0 vr_k vs vref trk trkn loop_out loop_gate ibk sink_opamp

* the other two DACs, closed
xcoarse vdd 0 vs vr_c vref trk trkn ibc vr_k cb0 cb0 cb0 cb0 cb1 cb0 cb0 cb1 cbn0 cbn0 cbn0 cbn0 cbn1 cbn0 cbn0 cbn1 dac_coarse
xsource vdd 0 vs vr_s vref trk trkn ibs cb0 cb0 cb0 cb0 sb1 cb0 cb0 sb1 cbn0 cbn0 cbn0 cbn0 sbn1 cbn0 cbn0 sbn1 dac_source

.include loop_probe.inc
.end
