* ------------------------------------------------------------------------------
* loop_splitter.sp  return ratio of the splitter's drain-forcing amplifier
* ------------------------------------------------------------------------------
.include ../spice/dac_coarse.spice
.include ../spice/dac_source.spice
.include ../spice/dac_sink.spice

.include loop_fixture.inc
.param split_open = 1

* ------------------------------------------------------------------------------
* break between the first-stage output and the second-stage gate
* ------------------------------------------------------------------------------
vsplit_a split_out loop_out 0
vsplit_z split_in  loop_gate 0

* ------------------------------------------------------------------------------
* DACs, closed, at their codes
* ------------------------------------------------------------------------------
xcoarse vdd 0 vs vr_c vref trk trkn ibc vr_k cb0 cb0 cb0 cb0 cb1 cb0 cb0 cb1 cbn0 cbn0 cbn0 cbn0 cbn1 cbn0 cbn0 cbn1 dac_coarse
xsource vdd 0 vs vr_s vref trk trkn ibs cb0 cb0 cb0 cb0 sb1 cb0 cb0 sb1 cbn0 cbn0 cbn0 cbn0 sbn1 cbn0 cbn0 sbn1 dac_source
xsink   vdd 0 vs vr_k vref trk trkn ibk cb0 cb0 cb0 cb0 kb1 cb0 cb0 kb1 cbn0 cbn0 cbn0 cbn0 kbn1 cbn0 cbn0 kbn1 dac_sink

.include loop_probe.inc
.end
