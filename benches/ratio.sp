* ------------------------------------------------------------------------------
* ratio.sp  full-scale gains of the three DACs through the splitter
* ------------------------------------------------------------------------------
.include ../spice/dac_coarse.spice
.include ../spice/dac_source.spice
.include ../spice/dac_sink.spice

.param rnom = {r0}
.param iu   = {0.7 / (144 * rnom)}
.param iref = {16 * iu}

* supply, references and bias splitter
vsupply vdd   0 {vdd}
vrefsrc vref  0 0.70
iref_in iref  0 {iref}
xsplit  vdd 0 iref vr_c vr_s vr_k ibc ibs ibk ibw ibm amp_c amp_c bias_splitter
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

* ------------------------------------------------------------------------------
* DACs at full scale
* ------------------------------------------------------------------------------
xcoarse vdd 0 vs_c vr_c vref trk trkn ibc b b b b b b b b bn bn bn bn bn bn bn bn dac_coarse
xsource vdd 0 vs_s vr_s vref trk trkn ibs b b b b b b b b bn bn bn bn bn bn bn bn dac_source
xsink   vdd 0 vs_k vr_k vref trk trkn ibk b b b b b b b b bn bn bn bn bn bn bn bn dac_sink

.control
op
let iu_nom = @iref_in[dc] / 16
let ic     = abs(i(vc_meas))
let is     = abs(i(vs_meas))
let ik     = abs(i(vk_meas))

* gains of the real-number model: coarse against nominal, fine DACs against
* the coarse full scale (nominal ratios 3 and 0.75)
let coarse_gain_err_pct = 100 * (ic / (255 * iu_nom) - 1)
let source_gain_err_pct = 100 * (is / (3 * ic) - 1)
let sink_gain_err_pct   = 100 * (ik / (0.75 * ic) - 1)
print coarse_gain_err_pct
print source_gain_err_pct
print sink_gain_err_pct

* loop states, for reading a failed point
let vr_coarse_mv = 1000 * (v(vr_c) - 0.70)
let vr_source_mv = 1000 * (v(vr_s) - 0.70)
let vr_sink_mv   = 1000 * (v(vr_k) - 0.70)
print vr_coarse_mv
print vr_source_mv
print vr_sink_mv
.endc
.end
