* ------------------------------------------------------------------------------
* model_bits.sp  current of each DAC bit alone, for the model's unit spread
* ------------------------------------------------------------------------------
* bhanose/records.py puts the corner header, the cells and the DAC levels in
* front of this body and appends the control section, which steps sel.

* 100 TOhm from every node to ground, under 0.01 pA: without it the operating
* point at 1 kOhm failed for one code on samples 4 and 15 at ss_cold (gmin and
* source stepping failed), and the transient operating point that followed
* put the sink's bit 2 at -0.2 nA. At 10 TOhm those solved, but tt sample 10
* read a sink bit at twice its share; at 100 TOhm all three read as their
* neighbours do.
.option rshunt=1e14

.param rnom = 10000
.param iref = {16 * 0.7 / (144 * rnom)}

* supply, reference and bias splitter
vsupply vdd   0 {vdd}
vrefsrc vref  0 0.70
iref_in iref  0 {iref}
xsplit  vdd 0 iref vr_c vr_s ibc ibs ibk ibw ibm amp_c amp_c bias_splitter
xbw     ibw ibw 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=4
xbm     ibm ibm 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=4

* track high through kit cells
vhigh   hi    0 {vdd}
xtrk    trk   hi vdd 0 sg13g2_buf_1
xtrkn   trkn  hi vdd 0 sg13g2_inv_1

* code bits from the selector: bit k alone at sel = k, code 255 at sel = 8.
* Ideal drivers at the supply stand in for the kit cells of the channel.
vsel    sel   0 0
bb0 b0 0 v = {vdd} * ((abs(v(sel) - 0) < 0.5) + (v(sel) > 7.5))
bb1 b1 0 v = {vdd} * ((abs(v(sel) - 1) < 0.5) + (v(sel) > 7.5))
bb2 b2 0 v = {vdd} * ((abs(v(sel) - 2) < 0.5) + (v(sel) > 7.5))
bb3 b3 0 v = {vdd} * ((abs(v(sel) - 3) < 0.5) + (v(sel) > 7.5))
bb4 b4 0 v = {vdd} * ((abs(v(sel) - 4) < 0.5) + (v(sel) > 7.5))
bb5 b5 0 v = {vdd} * ((abs(v(sel) - 5) < 0.5) + (v(sel) > 7.5))
bb6 b6 0 v = {vdd} * ((abs(v(sel) - 6) < 0.5) + (v(sel) > 7.5))
bb7 b7 0 v = {vdd} * ((abs(v(sel) - 7) < 0.5) + (v(sel) > 7.5))
bn0 n0 0 v = {vdd} - v(b0)
bn1 n1 0 v = {vdd} - v(b1)
bn2 n2 0 v = {vdd} - v(b2)
bn3 n3 0 v = {vdd} - v(b3)
bn4 n4 0 v = {vdd} - v(b4)
bn5 n5 0 v = {vdd} - v(b5)
bn6 n6 0 v = {vdd} - v(b6)
bn7 n7 0 v = {vdd} - v(b7)

* sensor voltage, one forcing source for every DAC
vforce  force 0 0.70
vc_meas force vs_c 0
vs_meas force vs_s 0
vk_meas force vs_k 0

* sink reference current from the coarse DAC's feed, for the sink full scale
* of a mismatch sample
vk_ref  ref_k vr_k 0

* ------------------------------------------------------------------------------
* DACs
* ------------------------------------------------------------------------------
xcoarse vdd 0 vs_c vr_c vref trk trkn ibc ref_k b0 b1 b2 b3 b4 b5 b6 b7 n0 n1 n2 n3 n4 n5 n6 n7 dac_coarse
xsource vdd 0 vs_s vr_s vref trk trkn ibs b0 b1 b2 b3 b4 b5 b6 b7 n0 n1 n2 n3 n4 n5 n6 n7 dac_source
xsink   vdd 0 vs_k vr_k vref trk trkn ibk b0 b1 b2 b3 b4 b5 b6 b7 n0 n1 n2 n3 n4 n5 n6 n7 dac_sink
