* ------------------------------------------------------------------------------
* sink_views.sp  sink array as written against its per-unit view
* ------------------------------------------------------------------------------

* supply, code 255
vsupply vdd   0 {vdd}
vhigh   b     0 {vdd}
vlow    bn    0 0

* One gate line for both views, swept; reference drains and outputs forced
* at 0.70 V, as the regulating op-amp holds them
vgate   gate  0 0.15
vforce  force 0 0.70
vm_ref  force vr_m  0
vm_out  force vs_m  0
vu_ref  force vr_u  0
vu_out  force vs_u  0

xmform vdd 0 gate vr_m vs_m b b b b b b b b bn bn bn bn bn bn bn bn sink_array
xunits vdd 0 gate vr_u vs_u b b b b b b b b bn bn bn bn bn bn bn bn sink_array_units

.control
set num_threads=1

* the views must agree to 0.01 %, well inside the default tolerance
option reltol=1e-6

* The gate line falls from strong inversion, where the 0.13 um segments of a
* unit sit in their linear region and the per-unit view's first operating
* point solves by dynamic gmin stepping alone, in 20 mV steps, each starting
* from the one before. Rising from 0.15 V in 5 mV steps, the first point at
* ss_cold went through gmin and source stepping to the transient operating
* point, and the run took 15 to 18 minutes against 3 minutes now (design
* failures, section 4.18). The views are compared at the same gate voltage,
* so the coarser grid moves only where each decade's point is read.
dc vgate 0.75 0.21 -0.02
let ref_m  = i(vm_ref)
let full_m = i(vm_out)
let ref_u  = i(vu_ref)
let full_u = i(vu_out)

* gain of each view against its reference, and the views against each other,
* where the reference carries the sink reference current (6 IREF) of a decade
let gain_m = full_m / ref_m * 128 / 255
let gain_u = full_u / ref_u * 128 / 255
let ref_delta  = ref_u / ref_m
let gain_delta = gain_u / gain_m
let target_r1k = 6 * 16 * 0.7 / (144 * 1000)
meas dc gate_r1k when ref_m=$&target_r1k
meas dc gm_r1k find gain_m at=$&gate_r1k
meas dc gu_r1k find gain_u at=$&gate_r1k
meas dc rd_r1k find ref_delta at=$&gate_r1k
meas dc gd_r1k find gain_delta at=$&gate_r1k
let array_gain_err_pct_r1k = 100 * (gu_r1k - 1)
let mform_gain_err_pct_r1k = 100 * (gm_r1k - 1)
let ref_delta_pct_r1k      = 100 * (rd_r1k - 1)
let gain_delta_pct_r1k     = 100 * (gd_r1k - 1)
print gate_r1k array_gain_err_pct_r1k mform_gain_err_pct_r1k ref_delta_pct_r1k gain_delta_pct_r1k

let target_r10k = 6 * 16 * 0.7 / (144 * 10000)
meas dc gate_r10k when ref_m=$&target_r10k
meas dc gm_r10k find gain_m at=$&gate_r10k
meas dc gu_r10k find gain_u at=$&gate_r10k
meas dc rd_r10k find ref_delta at=$&gate_r10k
meas dc gd_r10k find gain_delta at=$&gate_r10k
let array_gain_err_pct_r10k = 100 * (gu_r10k - 1)
let mform_gain_err_pct_r10k = 100 * (gm_r10k - 1)
let ref_delta_pct_r10k      = 100 * (rd_r10k - 1)
let gain_delta_pct_r10k     = 100 * (gd_r10k - 1)
print gate_r10k array_gain_err_pct_r10k mform_gain_err_pct_r10k ref_delta_pct_r10k gain_delta_pct_r10k

let target_r100k = 6 * 16 * 0.7 / (144 * 100000)
meas dc gate_r100k when ref_m=$&target_r100k
meas dc gm_r100k find gain_m at=$&gate_r100k
meas dc gu_r100k find gain_u at=$&gate_r100k
meas dc rd_r100k find ref_delta at=$&gate_r100k
meas dc gd_r100k find gain_delta at=$&gate_r100k
let array_gain_err_pct_r100k = 100 * (gu_r100k - 1)
let mform_gain_err_pct_r100k = 100 * (gm_r100k - 1)
let ref_delta_pct_r100k      = 100 * (rd_r100k - 1)
let gain_delta_pct_r100k     = 100 * (gd_r100k - 1)
print gate_r100k array_gain_err_pct_r100k mform_gain_err_pct_r100k ref_delta_pct_r100k gain_delta_pct_r100k
* worst difference of the views, the figure of the row
let views_delta_pct = abs(ref_delta_pct_r1k)
let views_delta_pct = views_delta_pct + (abs(gain_delta_pct_r1k) - views_delta_pct) * (abs(gain_delta_pct_r1k) gt views_delta_pct)
let views_delta_pct = views_delta_pct + (abs(ref_delta_pct_r10k) - views_delta_pct) * (abs(ref_delta_pct_r10k) gt views_delta_pct)
let views_delta_pct = views_delta_pct + (abs(gain_delta_pct_r10k) - views_delta_pct) * (abs(gain_delta_pct_r10k) gt views_delta_pct)
let views_delta_pct = views_delta_pct + (abs(ref_delta_pct_r100k) - views_delta_pct) * (abs(ref_delta_pct_r100k) gt views_delta_pct)
let views_delta_pct = views_delta_pct + (abs(gain_delta_pct_r100k) - views_delta_pct) * (abs(gain_delta_pct_r100k) gt views_delta_pct)
print views_delta_pct
.endc
.end
