* ------------------------------------------------------------------------------
* loop_sink.sp  return ratio of the fine sink DAC loop
* ------------------------------------------------------------------------------
.include ../spice/dac_coarse.spice
.include ../spice/dac_source.spice

.param rnom  = {r0}
.param rs    = {ratio * r0}
.param iu    = {0.7 / (144 * rnom)}
.param iref  = {16 * iu}
.param loop_step = {iref / 2000}
.param loop_delay = {2e-8 * (r0 / 1000)}
.param loop_transient = 0

* The closed-loop step is left off in the DAC decks: its first time step
* stalls (timestep too small within a few picoseconds of the start) at some
* points, and a stalled run loses its margin too. It runs in the textbook case.

* codes: coarse 144, source 144 below the baseline, sink 144 above it
.param source_on = {ratio < 1 ? 1 : 0}
.param sink_on   = {ratio > 1 ? 1 : 0}

* ------------------------------------------------------------------------------
* supply, references and sensor
* ------------------------------------------------------------------------------
vsupply vdd   0 {vdd}
vrefsrc vref  0 0.70

* splitter outputs: bench currents through kit cascode mirrors, with a
* diode on top of the input to set the cascodes, so that each reference
* carries its nominal current through a real output resistance and cannot
* pass a rail
ic_in  vdd c_t {4 * iref}
xc_ct  c_t c_t c_a 0 sg13_lv_nmos w=10u l=1u ng=1 m=64
xc_mi  c_a c_a 0 0 sg13_lv_nmos w=10u l=1u ng=1 m=64
xc_mo  c_m c_a 0 0 sg13_lv_nmos w=10u l=1u ng=1 m=64
xc_co  vr_c c_t c_m 0 sg13_lv_nmos w=10u l=1u ng=1 m=64
is_in  vdd s_t {9 * iref}
xs_ct  s_t s_t s_a 0 sg13_lv_nmos w=10u l=1u ng=1 m=144
xs_mi  s_a s_a 0 0 sg13_lv_nmos w=10u l=1u ng=1 m=144
xs_mo  s_m s_a 0 0 sg13_lv_nmos w=10u l=1u ng=1 m=144
xs_co  vr_s s_t s_m 0 sg13_lv_nmos w=10u l=1u ng=1 m=144
* a plain PMOS mirror: a cascode would not fit above 0.7 V at 1.08 V
ik_in  k_a 0 {3 * iref}
xk_mi  k_a k_a vdd vdd sg13_lv_pmos w=10u l=2u ng=1 m=128
xk_mo  vr_k k_a vdd vdd sg13_lv_pmos w=10u l=2u ng=1 m=128
ic_bias vdd   ibc  {iref}
is_bias vdd   ibs  {iref}
ik_bias vdd   ibk  {iref}

* sensor node: 5 pF of kit MIM, the sensor and its 2 pF
xcvs1   vs 0 cap_cmim w=40.8u l=40.8u
xcvs2   vs 0 cap_cmim w=40.8u l=40.8u
rsensor vs 0 {rs}
csensor vs 0 2p

* With track high, states with VS near 0 V or near VDD also solve the DC
* equations, and the solver lands in them. The inductor holds VS at 0.7 V for
* the operating point only. Its reactance at 1 Hz, where the sweep starts, is
* 600 MOhm, so the return ratio sees the sensor alone.
.param loop_hold_l = 1e8
vvsdc   loop_hold_ref 0 0.70
vvslink vs loop_hold 0

* ------------------------------------------------------------------------------
* digital inputs through kit cells
* ------------------------------------------------------------------------------
vhigh   hi    0 {vdd}
vsrc_on src_e 0 {vdd * source_on}
vsnk_on snk_e 0 {vdd * sink_on}
xtrk    trk   hi    vdd 0 sg13g2_buf_1
xtrkn   trkn  hi    vdd 0 sg13g2_inv_1
xcb_on  cb1   hi    vdd 0 sg13g2_buf_1
xcbn_on cbn1  hi    vdd 0 sg13g2_inv_1
xcb_of  cb0   0     vdd 0 sg13g2_buf_1
xcbn_of cbn0  0     vdd 0 sg13g2_inv_1
xsb_on  sb1   src_e vdd 0 sg13g2_buf_1
xsbn_on sbn1  src_e vdd 0 sg13g2_inv_1
xkb_on  kb1   snk_e vdd 0 sg13g2_buf_1
xkbn_on kbn1  snk_e vdd 0 sg13g2_inv_1

* ------------------------------------------------------------------------------
* DACs
* ------------------------------------------------------------------------------
* sink DAC, opened between the first-stage output and the gate line
xarray vdd 0 loop_gate vr_k vs cb0 cb0 cb0 cb0 kb1 cb0 cb0 kb1 cbn0 cbn0 cbn0 cbn0 kbn1 cbn0 cbn0 kbn1 sink_array
xamp   vdd 0 vr_k vs vref trk trkn loop_out loop_gate ibk sink_opamp

* the other two DACs, closed
xcoarse vdd 0 vs vr_c vref trk trkn ibc cb0 cb0 cb0 cb0 cb1 cb0 cb0 cb1 cbn0 cbn0 cbn0 cbn0 cbn1 cbn0 cbn0 cbn1 dac_coarse
xsource vdd 0 vs vr_s vref trk trkn ibs cb0 cb0 cb0 cb0 sb1 cb0 cb0 sb1 cbn0 cbn0 cbn0 cbn0 sbn1 cbn0 cbn0 sbn1 dac_source

.include loop_probe.inc
.end
