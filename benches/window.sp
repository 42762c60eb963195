* ------------------------------------------------------------------------------
* window.sp  window detector thresholds from slow ramps
* ------------------------------------------------------------------------------
.param r0 = 10000

* supplies
vsupply  vdd   0  {vdd}
vaux     vdda  0  {vdd}
iref_in  vdda  ibias  {16 * 0.7 / (144 * r0)}

* sensor node: up through vhi, then down through vlo
vramp    src   0     pwl(0 0.700 20u 0.700 220u 0.730 240u 0.730 540u 0.670)
r_vs     src   vs    1k
c_vs     vs    0     2p

* thresholds
vhi_src  vhi_s 0     0.72
r_vhi    vhi_s vhi   1k
c_vhi    vhi   0     2p
vlo_src  vlo_s 0     0.68
r_vlo    vlo_s vlo   1k
c_vlo    vlo   0     2p

xdut vdd 0 vs vhi vlo ibias above below window
xbuf_a above_buf above vdda 0 sg13g2_buf_1
xbuf_b below_buf below vdda 0 sg13g2_buf_1
bhalf half 0 v = v(vdd) / 2

.control

* thresholds from ramps of 0.15 mV/us
tran 20n 540u
meas tran vs_above find v(vs) when v(above)=v(half) rise=1 from=10u
meas tran vs_below find v(vs) when v(below)=v(half) rise=1 from=240u
meas tran idd      avg i(vsupply) from=225u to=235u
let upper  = 1000 * (vs_above - 0.70)
let lower  = 1000 * (0.70 - vs_below)
let idd_ua = -1e6 * idd
echo upper_mv = $&upper
echo lower_mv = $&lower
echo idd_ua = $&idd_ua
.endc
.end
