* ------------------------------------------------------------------------------
* flatness.sp  full-scale current of each DAC against the sensor voltage
* ------------------------------------------------------------------------------
.include ../spice/dac_coarse.spice
.include ../spice/dac_source.spice
.include ../spice/dac_sink.spice

.param rnom = {r0}
.param iu   = {0.7 / (144 * rnom)}
.param iref = {16 * iu}

* supply and bench references
vsupply vdd   0 {vdd}
vrefsrc vref  0 0.70

* code 255 and track high through kit cells
vhigh   hi    0 {vdd}
xbuf    b     hi vdd 0 sg13g2_buf_1
xinv    bn    hi vdd 0 sg13g2_inv_1
xtrk    trk   hi vdd 0 sg13g2_buf_1
xtrkn   trkn  hi vdd 0 sg13g2_inv_1

* sensor voltage, one forcing source for every DAC
vforce  force 0 0.70
rc_out  force fc 1
vc_meas fc    vs_c 0
rs_out  force fs 1
vs_meas fs    vs_s 0
rk_out  force fk 1
vk_meas fk    vs_k 0

* ------------------------------------------------------------------------------
* DACs at full scale, references from bench currents
* ------------------------------------------------------------------------------
* The sink reference comes through a kit PMOS mirror, so that vr_k cannot
* be driven past VDD while the solver searches.
ik_in   k_a   0    {3 * iref}
xk_mi   k_a   k_a  vdd  vdd sg13_lv_pmos w=10u l=2u ng=1 m=128
xk_mo   vr_k  k_a  vdd  vdd sg13_lv_pmos w=10u l=2u ng=1 m=128

ic_ref  vr_c  0    {4 * iref}
ic_bias vdd   ibc  {iref}
xcoarse vdd 0 vs_c vr_c vref trk trkn ibc b b b b b b b b bn bn bn bn bn bn bn bn dac_coarse

is_ref  vr_s  0    {9 * iref}
is_bias vdd   ibs  {iref}
xsource vdd 0 vs_s vr_s vref trk trkn ibs b b b b b b b b bn bn bn bn bn bn bn bn dac_source

ik_bias vdd   ibk  {iref}
xsink   vdd 0 vs_k vr_k vref trk trkn ibk b b b b b b b b bn bn bn bn bn bn bn bn dac_sink

* ------------------------------------------------------------------------------
* open-loop copies of the op-amps for the linear range of the first stage
* ------------------------------------------------------------------------------
* Inputs sit at 0.7 V and the output is forced. The edges of the range are
* where the output conductance has doubled from its minimum, that is, where
* the stage has lost half of its gain.
vprobe  pout  0 0.6
vpc     pout  po_c 0
vps     pout  po_s 0
vpk     pout  po_k 0
ipc     vdd   pbc  {iref}
ips     vdd   pbs  {iref}
ipk     vdd   pbk  {iref}
xpc     vdd 0 vref vref vref trk trkn po_c po_c pbc coarse_opamp
xps     vdd 0 vref vref vref trk trkn po_s po_s pbs source_opamp
xpk     vdd 0 vref vref vref trk trkn po_k po_k pbk sink_opamp


* ------------------------------------------------------------------------------
* start-up from a supply ramp, codes at zero, then coarse code 144 with track
* low and finally track high, on a sensor of R0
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
riref2   iref2 0 100meg
xsplit2  vdd2 0 iref2 vr2_c vr2_s vr2_k ibc2 ibs2 ibk2 ibw2 ibm2 amp2 amp2 bias_splitter
xbw2     ibw2 ibw2 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=4
xbm2     ibm2 ibm2 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=4

* sensor node
xcvs1   vs2 0 cap_cmim w=40.8u l=40.8u
xcvs2   vs2 0 cap_cmim w=40.8u l=40.8u
rsensor vs2 0 {rnom}
csensor vs2 0 2p

xcoarse2 vdd2 0 vs2 vr2_c vref2 trk2 trkn2 ibc2 lo2 lo2 lo2 lo2 sb2 lo2 lo2 sb2 lon2 lon2 lon2 lon2 sbn2 lon2 lon2 sbn2 dac_coarse
xsource2 vdd2 0 vs2 vr2_s vref2 trk2 trkn2 ibs2 lo2 lo2 lo2 lo2 lo2 lo2 lo2 lo2 lon2 lon2 lon2 lon2 lon2 lon2 lon2 lon2 dac_source
xsink2   vdd2 0 vs2 vr2_k vref2 trk2 trkn2 ibk2 lo2 lo2 lo2 lo2 lo2 lo2 lo2 lo2 lon2 lon2 lon2 lon2 lon2 lon2 lon2 lon2 dac_sink

.control
* ------------------------------------------------------------------------------
* output current against VS
* ------------------------------------------------------------------------------
dc vforce 0.65 0.75 0.005
let ic = abs(i(vc_meas))
let is = abs(i(vs_meas))
let ik = abs(i(vk_meas))
meas dc ic_mid find ic at=0.70
meas dc is_mid find is at=0.70
meas dc ik_mid find ik at=0.70
let fs_shift_pct     = 100 * (vecmax(ic) - vecmin(ic)) / ic_mid
let source_shift_pct = 100 * (vecmax(is) - vecmin(is)) / is_mid
let sink_shift_pct   = 100 * (vecmax(ik) - vecmin(ik)) / ik_mid
print fs_shift_pct
set wr_singlescale
set wr_vecnames
wrdata flatness_dc.txt ic is ik
print source_shift_pct
print sink_shift_pct

let gc_lo = vecmin(v(xcoarse.gate))
let gc_hi = vecmax(v(xcoarse.gate))
let gs_lo = vecmin(v(xsource.gate))
let gs_hi = vecmax(v(xsource.gate))
let gk_lo = vecmin(v(xsink.gate))
let gk_hi = vecmax(v(xsink.gate))
let coarse_gate_v = gc_lo
let source_gate_v = gs_lo
let sink_gate_v   = gk_lo
print coarse_gate_v
print source_gate_v
print sink_gate_v
let vtop = v(vdd)[0]

* ------------------------------------------------------------------------------
* first-stage range and margins
* ------------------------------------------------------------------------------
dc vprobe 0 $&vtop 0.002
let oc = abs(deriv(i(vpc)))
let os = abs(deriv(i(vps)))
let ok = abs(deriv(i(vpk)))
let oc_th = 2 * vecmin(oc)
let os_th = 2 * vecmin(os)
let ok_th = 2 * vecmin(ok)
meas dc c_lo when oc=oc_th fall=1
meas dc c_hi when oc=oc_th rise=last
meas dc s_lo when os=os_th fall=1
meas dc s_hi when os=os_th rise=last
meas dc k_lo when ok=ok_th fall=1
meas dc k_hi when ok=ok_th rise=last
let coarse_margin_v = min(dc1.gc_lo - c_lo, c_hi - dc1.gc_hi)
let source_margin_v = min(dc1.gs_lo - s_lo, s_hi - dc1.gs_hi)
let sink_margin_v   = min(dc1.gk_lo - k_lo, k_hi - dc1.gk_hi)
print coarse_margin_v
print source_margin_v
print sink_margin_v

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
