* ------------------------------------------------------------------------------
* ratio.sp  full-scale gains of the three DACs through the splitter
* ------------------------------------------------------------------------------
.include ../spice/dac_coarse.spice
.include ../spice/dac_source.spice
.include ../spice/dac_sink.spice

* 10 TOhm from every node to ground, under 0.1 pA: one mismatch sample in 60
* at ss_cold found no operating point at 1 kOhm without it.
.option rshunt=1e13

.param rnom = {r0}
.param iu   = {0.7 / (144 * rnom)}
.param iref = {16 * iu}

* supply, references and bias splitter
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

* ------------------------------------------------------------------------------
* DACs at full scale
* ------------------------------------------------------------------------------
xcoarse vdd 0 vs_c vr_c vref trk trkn ibc vr_k b b b b b b b b bn bn bn bn bn bn bn bn dac_coarse
xsource vdd 0 vs_s vr_s vref trk trkn ibs b b b b b b b b bn bn bn bn bn bn bn bn dac_source
xsink   vdd 0 vs_k vr_k vref trk trkn ibk b b b b b b b b bn bn bn bn bn bn bn bn dac_sink

.control
* The point at R0 is reached by a sweep of IREF in eleven steps from just
* above its 1 kOhm value, each point starting from the one before, as in the
* model's DAC deck: a fresh operating point at 100 kOhm ss_cold found no
* solution on two mismatch samples in 20 (gmin and source stepping failed) and
* printed the last iterate. The sweep stops half a step past IREF, so that its
* last point is IREF.
let i_end   = @iref_in[dc]
let i_start = 1.01 * 16 * 0.7 / 144e3
let i_step  = (i_end - i_start) / 11
let i_stop  = i_end + i_step / 2
dc iref_in $&i_start $&i_stop $&i_step
let last   = length(v(vr_c)) - 1
let iu_nom = i_end / 16
let ic     = abs(i(vc_meas)[last])
let is     = abs(i(vs_meas)[last])
let ik     = abs(i(vk_meas)[last])

* gains of the real-number model: coarse against nominal, fine DACs against
* the coarse full scale (nominal ratios 3 and 0.75)
let coarse_gain_err_pct = 100 * (ic / (255 * iu_nom) - 1)
let source_gain_err_pct = 100 * (is / (3 * ic) - 1)
let sink_gain_err_pct   = 100 * (ik / (0.75 * ic) - 1)
* a sweep that stopped short of IREF gives no figure, so the row fails
if last = 11
  print coarse_gain_err_pct
  print source_gain_err_pct
  print sink_gain_err_pct
else
  echo ratio_error: the IREF sweep stopped after $&last of its 11 steps
end

* loop states, for reading a failed point
let vr_coarse_mv = 1000 * (v(vr_c)[last] - 0.70)
let vr_source_mv = 1000 * (v(vr_s)[last] - 0.70)
let vr_sink_mv   = 1000 * (v(vr_k)[last] - 0.70)
print vr_coarse_mv
print vr_source_mv
print vr_sink_mv
.endc
.end
