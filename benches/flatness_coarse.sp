* ------------------------------------------------------------------------------
* flatness_coarse.sp  coarse DAC full-scale current against the sensor voltage
* ------------------------------------------------------------------------------
.include ../spice/dac_coarse.spice

.param rnom = {r0}
.param iu   = {0.7 / (144 * rnom)}
.param iref = {16 * iu}

* supply and bench reference
vsupply vdd   0 {vdd}
vrefsrc vref  0 0.70

* code 255 and track high through kit cells
vhigh   hi    0 {vdd}
xbuf    b     hi vdd 0 sg13g2_buf_1
xinv    bn    hi vdd 0 sg13g2_inv_1
xtrk    trk   hi vdd 0 sg13g2_buf_1
xtrkn   trkn  hi vdd 0 sg13g2_inv_1

* sensor voltage
vforce  force 0 0.70
rc_out  force fc 1
vc_meas fc    vs_c 0

* ------------------------------------------------------------------------------
* coarse DAC at full scale, reference and bias from bench currents
* ------------------------------------------------------------------------------
ic_ref  vr_c  0    {4 * iref}
ic_bias vdd   ibc  {iref}
* The sink reference feed ends on a copy of VS, where the sink DAC's op-amp
* holds it in the channel.
efeed   feed_c 0 vs_c 0 1
xcoarse vdd 0 vs_c vr_c vref trk trkn ibc feed_c b b b b b b b b bn bn bn bn bn bn bn bn dac_coarse

.control
dc vforce 0.65 0.75 0.005
let ic = abs(i(vc_meas))
meas dc ic_mid find ic at=0.70
let fs_shift_pct = 100 * (vecmax(ic) - vecmin(ic)) / ic_mid
let fs_ua        = 1e6 * ic_mid
let coarse_gate_v = vecmin(v(xcoarse.gate))
print fs_shift_pct
print fs_ua
print coarse_gate_v
.endc
.end
