* ------------------------------------------------------------------------------
* startup.sp  start-up of the three DAC loops from a supply ramp
* ------------------------------------------------------------------------------
.include ../spice/dac_coarse.spice
.include ../spice/dac_source.spice
.include ../spice/dac_sink.spice

.param rnom = {r0}
.param iu   = {0.7 / (144 * rnom)}
.param iref = {16 * iu}

* ------------------------------------------------------------------------------
* codes at zero from the supply ramp, then coarse code 144 with track low and
* finally track high, on a sensor of R0
* ------------------------------------------------------------------------------
.param t_code  = {20e-6 * rnom / 1000}
.param t_track = {200e-6 * rnom / 1000}
.param t_end   = {260e-6 * rnom / 1000}
vramp   vdd2  0 pwl(0 0 10u {vdd})
vt_end  t_end_n 0 {t_end}
vt_trk  t_trk_n 0 {t_track}
vt_cod  t_cod_n 0 {t_code}
rt_end  t_end_n 0 1meg
rt_trk  t_trk_n 0 1meg
rt_cod  t_cod_n 0 1meg
vcode   code2 0 pwl(0 0 {t_code} 0 {t_code + 5n} {vdd})
vtrack  track2 0 pwl(0 0 {t_track} 0 {t_track + 5n} {vdd})
xsb2    sb2   code2  vdd2 0 sg13g2_buf_1
xsbn2   sbn2  code2  vdd2 0 sg13g2_inv_1
xlow2   lo2   0      vdd2 0 sg13g2_buf_1
xlown2  lon2  0      vdd2 0 sg13g2_inv_1
xtrk2   trk2  track2 vdd2 0 sg13g2_buf_1
xtrkn2  trkn2 track2 vdd2 0 sg13g2_inv_1
vref2   vref2 0 0.70

* references and op-amp biases from the bias splitter, which starts with the
* supply ramp like the rest of the channel
iref2_in iref2 0 pwl(0 0 10u {iref})
riref2   iref2 0 1g
xsplit2  vdd2 0 iref2 vr2_c vr2_s ibc2 ibs2 ibk2 ibw2 ibm2 amp2 amp2 bias_splitter
xbw2     ibw2 ibw2 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=4
xbm2     ibm2 ibm2 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=4

* sensor node
xcvs1   vs2 0 cap_cmim w=40.8u l=40.8u
xcvs2   vs2 0 cap_cmim w=40.8u l=40.8u
rsensor vs2 0 {rnom}
csensor vs2 0 2p

xcoarse2 vdd2 0 vs2 vr2_c vref2 trk2 trkn2 ibc2 vr2_k lo2 lo2 lo2 lo2 sb2 lo2 lo2 sb2 lon2 lon2 lon2 lon2 sbn2 lon2 lon2 sbn2 dac_coarse
xsource2 vdd2 0 vs2 vr2_s vref2 trk2 trkn2 ibs2 lo2 lo2 lo2 lo2 lo2 lo2 lo2 lo2 lon2 lon2 lon2 lon2 lon2 lon2 lon2 lon2 dac_source
xsink2   vdd2 0 vs2 vr2_k vref2 trk2 trkn2 ibk2 lo2 lo2 lo2 lo2 lo2 lo2 lo2 lo2 lon2 lon2 lon2 lon2 lon2 lon2 lon2 lon2 dac_sink

.control
* ------------------------------------------------------------------------------
* start-up
* ------------------------------------------------------------------------------
* Each settling time is the last moment a node sits outside a band around
* its value at the end of the phase, taken from vectors so that a loop which
* never settles reads as the whole phase.
let t_end   = @vt_end[dc]
let t_max   = t_end / 2000
tran $&t_max $&t_end 0 $&t_max
let t_end   = @vt_end[dc]
let t_track = @vt_trk[dc]
let t_code  = @vt_cod[dc]
let low_end = (time gt 0.99 * t_track) * (time lt t_track)
let hi_end  = time gt 0.99 * t_end
let in_low  = (time gt t_code) * (time lt t_track)
let in_hi   = time gt t_track
let vs_low  = vecmax(v(vs2) * low_end)
let vs_hi   = vecmax(v(vs2) * hi_end)
let gc_end  = vecmax(v(xcoarse2.gate) * low_end)
let gs_end  = vecmax(v(xsource2.gate) * low_end)
let gk_end  = vecmax(v(xsink2.gate) * low_end)
let late_vs = vecmax((abs(v(vs2) - vs_low) gt 0.0035) * in_low * time)
let late_tr = vecmax((abs(v(vs2) - vs_hi) gt 0.0035) * in_hi * time)
let late_gc = vecmax((abs(v(xcoarse2.gate) - gc_end) gt 0.005) * (time lt t_track) * time)
let late_gs = vecmax((abs(v(xsource2.gate) - gs_end) gt 0.005) * (time lt t_track) * time)
let late_gk = vecmax((abs(v(xsink2.gate) - gk_end) gt 0.005) * (time lt t_track) * time)
let startup_us        = 1e6 * (late_vs - t_code) * (late_vs gt t_code)
let retrack_us        = 1e6 * (late_tr - t_track) * (late_tr gt t_track)
let coarse_settle_us  = 1e6 * late_gc
let source_settle_us  = 1e6 * late_gs
let sink_settle_us    = 1e6 * late_gk
let startup_vs_v      = vs_low
let tracking_vs_v     = vs_hi
print startup_us
print retrack_us
print coarse_settle_us
print source_settle_us
print sink_settle_us
print startup_vs_v
print tracking_vs_v
.endc
.end
