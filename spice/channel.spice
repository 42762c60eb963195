* ------------------------------------------------------------------------------
* channel.spice  readout channel top level
* ------------------------------------------------------------------------------
.subckt channel vdd vss iref vref vhi vlo vs coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 coarse6 coarse7 source0 source1 source2 source3 source4 source5 source6 source7 sink0 sink1 sink2 sink3 sink4 sink5 sink6 sink7
+ track cmp above below

* bias
xbias vdd vss iref vr_coarse vr_source bias_coarse bias_source bias_sink
+ bias_window bias_cmp bias_amp bias_amp bias_splitter

* current DACs
* the coarse DAC feeds the sink DAC's reference
xcoarse vdd vss vs vr_coarse vref sense sense_n bias_coarse vr_sink
+ cb0 cb1 cb2 cb3 cb4 cb5 cb6 cb7 cbn0 cbn1 cbn2 cbn3 cbn4 cbn5 cbn6 cbn7 dac_coarse
xsource vdd vss vs vr_source vref sense sense_n bias_source
+ pb0 pb1 pb2 pb3 pb4 pb5 pb6 pb7 pbn0 pbn1 pbn2 pbn3 pbn4 pbn5 pbn6 pbn7 dac_source
xsink vdd vss vs vr_sink vref sense sense_n bias_sink
+ kb0 kb1 kb2 kb3 kb4 kb5 kb6 kb7 kbn0 kbn1 kbn2 kbn3 kbn4 kbn5 kbn6 kbn7 dac_sink

* sensor node
* two 2.5 pF plates: the sensor-path condition of the loops wants 5 pF on VS
xcvs1 vs vss cap_cmim w=40.8u l=40.8u
xcvs2 vs vss cap_cmim w=40.8u l=40.8u

* detectors
xwindow vdd vss vs vhi vlo bias_window above_int below_int window
xcmp vdd vss vs vref bias_cmp cmp_int comparator_hyst

* code inputs
* true and complement from kit cells, so every switch gate sees a real edge
xbuf_coarse0 cb0 coarse0 vdd vss sg13g2_buf_1
xinv_coarse0 cbn0 coarse0 vdd vss sg13g2_inv_1
xbuf_coarse1 cb1 coarse1 vdd vss sg13g2_buf_1
xinv_coarse1 cbn1 coarse1 vdd vss sg13g2_inv_1
xbuf_coarse2 cb2 coarse2 vdd vss sg13g2_buf_1
xinv_coarse2 cbn2 coarse2 vdd vss sg13g2_inv_1
xbuf_coarse3 cb3 coarse3 vdd vss sg13g2_buf_1
xinv_coarse3 cbn3 coarse3 vdd vss sg13g2_inv_1
xbuf_coarse4 cb4 coarse4 vdd vss sg13g2_buf_1
xinv_coarse4 cbn4 coarse4 vdd vss sg13g2_inv_1
xbuf_coarse5 cb5 coarse5 vdd vss sg13g2_buf_1
xinv_coarse5 cbn5 coarse5 vdd vss sg13g2_inv_1
xbuf_coarse6 cb6 coarse6 vdd vss sg13g2_buf_1
xinv_coarse6 cbn6 coarse6 vdd vss sg13g2_inv_1
xbuf_coarse7 cb7 coarse7 vdd vss sg13g2_buf_1
xinv_coarse7 cbn7 coarse7 vdd vss sg13g2_inv_1

xbuf_source0 pb0 source0 vdd vss sg13g2_buf_1
xinv_source0 pbn0 source0 vdd vss sg13g2_inv_1
xbuf_source1 pb1 source1 vdd vss sg13g2_buf_1
xinv_source1 pbn1 source1 vdd vss sg13g2_inv_1
xbuf_source2 pb2 source2 vdd vss sg13g2_buf_1
xinv_source2 pbn2 source2 vdd vss sg13g2_inv_1
xbuf_source3 pb3 source3 vdd vss sg13g2_buf_1
xinv_source3 pbn3 source3 vdd vss sg13g2_inv_1
xbuf_source4 pb4 source4 vdd vss sg13g2_buf_1
xinv_source4 pbn4 source4 vdd vss sg13g2_inv_1
xbuf_source5 pb5 source5 vdd vss sg13g2_buf_1
xinv_source5 pbn5 source5 vdd vss sg13g2_inv_1
xbuf_source6 pb6 source6 vdd vss sg13g2_buf_1
xinv_source6 pbn6 source6 vdd vss sg13g2_inv_1
xbuf_source7 pb7 source7 vdd vss sg13g2_buf_1
xinv_source7 pbn7 source7 vdd vss sg13g2_inv_1

xbuf_sink0 kb0 sink0 vdd vss sg13g2_buf_1
xinv_sink0 kbn0 sink0 vdd vss sg13g2_inv_1
xbuf_sink1 kb1 sink1 vdd vss sg13g2_buf_1
xinv_sink1 kbn1 sink1 vdd vss sg13g2_inv_1
xbuf_sink2 kb2 sink2 vdd vss sg13g2_buf_1
xinv_sink2 kbn2 sink2 vdd vss sg13g2_inv_1
xbuf_sink3 kb3 sink3 vdd vss sg13g2_buf_1
xinv_sink3 kbn3 sink3 vdd vss sg13g2_inv_1
xbuf_sink4 kb4 sink4 vdd vss sg13g2_buf_1
xinv_sink4 kbn4 sink4 vdd vss sg13g2_inv_1
xbuf_sink5 kb5 sink5 vdd vss sg13g2_buf_1
xinv_sink5 kbn5 sink5 vdd vss sg13g2_inv_1
xbuf_sink6 kb6 sink6 vdd vss sg13g2_buf_1
xinv_sink6 kbn6 sink6 vdd vss sg13g2_inv_1
xbuf_sink7 kb7 sink7 vdd vss sg13g2_buf_1
xinv_sink7 kbn7 sink7 vdd vss sg13g2_inv_1

* sense select
* VS is sensed only with track high and VS inside the window. Outside it the
* sensor path of every DAC loop can win at DC and latch VS near a rail, so the
* window outputs force vref here whatever the controller asks.
* The controller raises track only with VS inside the window and lowers it on
* a window exit. Gating sense with above and below here as well stopped the
* whole-channel transient (time step too small) in sink tracking.
xbuf_track sense track vdd vss sg13g2_buf_1
xinv_track sense_n track vdd vss sg13g2_inv_1

* detector outputs
xbuf_cmp cmp cmp_int vdd vss sg13g2_buf_1
xbuf_above above above_int vdd vss sg13g2_buf_1
xbuf_below below below_int vdd vss sg13g2_buf_1

* wire loads
* estimates until the channel is drawn: VS and the reference lines run across the core
cw_vs vs vss 50f
cw_vr_coarse vr_coarse vss 20f
cw_vr_source vr_source vss 20f
cw_vr_sink vr_sink vss 20f
cw_sense sense vss 10f
cw_sense_n sense_n vss 10f
.ends channel
