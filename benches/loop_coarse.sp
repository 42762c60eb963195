* ------------------------------------------------------------------------------
* loop_coarse.sp  return ratio of the coarse DAC loop
* ------------------------------------------------------------------------------
.include ../spice/dac_source.spice
.include ../spice/dac_sink.spice

.include loop_fixture.inc


* ------------------------------------------------------------------------------
* DACs
* ------------------------------------------------------------------------------
* coarse DAC, opened between the first-stage output and the gate line
xarray vdd 0 loop_gate vr_c vs vr_k cb0 cb0 cb0 cb0 cb1 cb0 cb0 cb1 cbn0 cbn0 cbn0 cbn0 cbn1 cbn0 cbn0 cbn1 coarse_array
xamp   vdd 0 vr_c vs vref trk trkn loop_out loop_gate ibc coarse_opamp

* the other two DACs, closed
xsource vdd 0 vs vr_s vref trk trkn ibs cb0 cb0 cb0 cb0 sb1 cb0 cb0 sb1 cbn0 cbn0 cbn0 cbn0 sbn1 cbn0 cbn0 sbn1 dac_source
xsink vdd 0 vs vr_k vref trk trkn ibk cb0 cb0 cb0 cb0 kb1 cb0 cb0 kb1 cbn0 cbn0 cbn0 cbn0 kbn1 cbn0 cbn0 kbn1 dac_sink

.include loop_probe.inc
.end
