* ------------------------------------------------------------------------------
* model_dacs.sp  DAC full scales and slopes for the channel model
* ------------------------------------------------------------------------------
* bhanose/model.py puts the corner header, the cells and the DAC levels in
* front of this body and appends the control section.

.param rnom = 10000
.param iref = {16 * 0.7 / (144 * rnom)}

* supply, reference and bias splitter
vsupply vdd   0 {vdd}
vrefsrc vref  0 0.70
iref_in iref  0 {iref}
xsplit  vdd 0 iref vr_c vr_s ibc ibs ibk ibw ibm amp_c amp_c bias_splitter
xbw     ibw ibw 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=4
xbm     ibm ibm 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=4

* code 255 and track high through kit cells
vhigh   hi    0 {vdd}
xbuf    b     hi vdd 0 sg13g2_buf_1
xinv    bn    hi vdd 0 sg13g2_inv_1
xtrk    trk   hi vdd 0 sg13g2_buf_1
xtrkn   trkn  hi vdd 0 sg13g2_inv_1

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
xcoarse vdd 0 vs_c vr_c vref trk trkn ibc ref_k b b b b b b b b bn bn bn bn bn bn bn bn dac_coarse
xsource vdd 0 vs_s vr_s vref trk trkn ibs b b b b b b b b bn bn bn bn bn bn bn bn dac_source
xsink   vdd 0 vs_k vr_k vref trk trkn ibk b b b b b b b b bn bn bn bn bn bn bn bn dac_sink
