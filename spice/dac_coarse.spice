* ------------------------------------------------------------------------------
* dac_coarse.spice  coarse DAC, array and regulating op-amp
* ------------------------------------------------------------------------------
.subckt dac_coarse vdd vss vs vr vref track track_n ibias feed b0 b1 b2 b3 b4 b5 b6 b7 bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7

xarray vdd vss gate vr vs feed b0 b1 b2 b3 b4 b5 b6 b7 bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 coarse_array
xamp   vdd vss vr vs vref track track_n gate gate ibias coarse_opamp

.ends dac_coarse
