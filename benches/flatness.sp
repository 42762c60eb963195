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
ic_ref  vr_c  0    {4 * iref}
ic_bias vdd   ibc  {iref}
* the coarse DAC feeds the sink reference, as in the channel
xcoarse vdd 0 vs_c vr_c vref trk trkn ibc vr_k b b b b b b b b bn bn bn bn bn bn bn bn dac_coarse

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

.endc
.end
