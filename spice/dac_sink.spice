* ------------------------------------------------------------------------------
* dac_sink.spice  fine sink DAC, array and regulating op-amp
* ------------------------------------------------------------------------------
.subckt dac_sink vdd vss vs vr vref track track_n ibias b0 b1 b2 b3 b4 b5 b6 b7 bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7

xarray vdd vss gate vr vs b0 b1 b2 b3 b4 b5 b6 b7 bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 sink_array
xamp   vdd vss vr vs vref track track_n gate gate ibias sink_opamp

.ends dac_sink
