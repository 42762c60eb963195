* ------------------------------------------------------------------------------
* loop_source.sp  return ratio of the fine source DAC loop
* ------------------------------------------------------------------------------
.include ../spice/dac_coarse.spice
.include ../spice/dac_sink.spice

.include loop_fixture.inc


* ------------------------------------------------------------------------------
* DACs
* ------------------------------------------------------------------------------
* source DAC, opened between the first-stage output and the gate line
xarray vdd 0 loop_gate vr_s vs cb0 cb0 cb0 cb0 sb1 cb0 cb0 sb1 cbn0 cbn0 cbn0 cbn0 sbn1 cbn0 cbn0 sbn1 source_array
xamp   vdd 0 vr_s vs vref trk trkn loop_out loop_gate ibs source_opamp

* the other two DACs, closed
xcoarse vdd 0 vs vr_c vref trk trkn ibc vr_k cb0 cb0 cb0 cb0 cb1 cb0 cb0 cb1 cbn0 cbn0 cbn0 cbn0 cbn1 cbn0 cbn0 cbn1 dac_coarse
xsink vdd 0 vs vr_k vref trk trkn ibk cb0 cb0 cb0 cb0 kb1 cb0 cb0 kb1 cbn0 cbn0 cbn0 cbn0 kbn1 cbn0 cbn0 kbn1 dac_sink

.include loop_probe.inc
.end
