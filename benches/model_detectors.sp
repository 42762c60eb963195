* ------------------------------------------------------------------------------
* model_detectors.sp  comparator and window thresholds for the channel model
* ------------------------------------------------------------------------------
* bhanose/model.py puts the corner header and the cells in front of this body
* and appends the control section.

.param rnom = 10000
.param iref = {16 * 0.7 / (144 * rnom)}

* supplies and bias currents, one IREF each as in the channel
vsupply  vdd   0  {vdd}
vaux     vdda  0  {vdd}
icmp_in  vdda  ibc  {iref}
iwin_in  vdda  ibw  {iref}

* sensor node: swept in DC; bhanose/model.py gives it the transient's steps
* after the DC sweeps, since at a DC point ngspice can take a time function's
* value instead of the swept one
vsense   src   0     dc 0.70
r_vs     src   vs    1k
c_vs     vs    0     1p

* references
vref_src vref  0  0.70
vhi_src  vhi   0  0.72
vlo_src  vlo   0  0.68

xcmp vdd 0 vs vref ibc cmp comparator_hyst
xwin vdd 0 vs vhi vlo ibw above below window
xbuf_c cmp_buf   cmp   vdda 0 sg13g2_buf_1
xbuf_a above_buf above vdda 0 sg13g2_buf_1
xbuf_b below_buf below vdda 0 sg13g2_buf_1
