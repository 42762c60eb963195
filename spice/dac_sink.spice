* ------------------------------------------------------------------------------
* dac_sink.spice  fine sink DAC, array and regulating op-amp
* ------------------------------------------------------------------------------
.subckt dac_sink vdd vss vs vr vref track track_n ibias b0 b1 b2 b3 b4 b5 b6 b7 bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7

xarray vdd vss gate vr vs b0 b1 b2 b3 b4 b5 b6 b7 bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 sink_array
xamp   vdd vss vr vs vref track track_n gate gate ibias sink_opamp

* ------------------------------------------------------------------------------
* idle precharge
* ------------------------------------------------------------------------------
* At code 0 no unit reaches VS, so the reference is diode-connected there:
* the reference current, fed by the coarse DAC (4.7 uA at 100 kOhm), charges
* the gate line, where the op-amp's output (IREF/256, 3 nA) took 6.0 ms at
* 100 kOhm ss_cold. The gate line then sits at the reference's gate voltage
* at VDS = VGS, within the Early effect of a 40-segment stack of its value at
* VDS = VS, and the op-amp takes over at the first code.
xidle_lo idle_lo bn0 bn1 bn2 bn3 vdd vss sg13g2_nand4_1
xidle_hi idle_hi bn4 bn5 bn6 bn7 vdd vss sg13g2_nand4_1
xidle    idle    idle_lo idle_hi vdd vss sg13g2_nor2_1
xidle_n  idle_n  idle vdd vss sg13g2_inv_1

* Transmission gate: the PMOS passes the last 0.2 V at 1 kOhm ss_cold, where
* the gate line sits at 0.67 V. It carries no DC current, so long devices
* serve. L = 0.5 um for low off leakage at ff_hot, with 0.45 V between vr and
* the gate line: the sink-to-coarse ratio at code 255, 100 kOhm ff_hot, moved
* from -0.6044 to -0.6041 % with the gate added (ratio bench).
xpren    vr      idle   gate  vss sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1
xprep    vr      idle_n gate  vdd sg13_lv_pmos w=1u   l=0.5u ng=1 m=1

.ends dac_sink
