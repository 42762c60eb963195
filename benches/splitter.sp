* ------------------------------------------------------------------------------
* splitter.sp  bias splitter ratios and output resistance
* ------------------------------------------------------------------------------

* supply and reference current
vsupply  vdd   0  {vdd}
iref_in  iref  0  {16 * 0.7 / (144 * r0)}

xsplit vdd 0 iref ref_coarse ref_source bias_coarse bias_source
+ bias_sink bias_window bias_cmp amp amp bias_splitter

* reference outputs at the sensor voltage
vhold    hold  0           dc 0.70 ac 1
r_coarse hold  m_coarse    10
r_source hold  m_source    10
v_coarse m_coarse ref_coarse 0
v_source m_source ref_source 0

* bias outputs at a diode voltage
vdiode   diode 0           0.40
v_bcoar  bias_coarse diode 0
v_bsrc   bias_source diode 0
v_bsink  bias_sink   diode 0
v_bwin   bias_window diode 0
v_bcmp   bias_cmp    diode 0

.control

* ratios over 0.65, 0.70 and 0.75 V
dc vhold 0.65 0.75 0.05
let iu        = @iref_in[dc]
let ic        = i(v_coarse)
let is        = i(v_source)
let ratio_sc  = (is / ic) / 2.25
let err_c     = 100 * (ic[1] / (4 * iu) - 1)
let err_s     = 100 * (is[1] / (9 * iu) - 1)
let err_sc    = 100 * (ratio_sc[1] - 1)
let shift_c   = 100 * (ic[2] - ic[0]) / ic[1]
let shift_s   = 100 * (is[2] - is[0]) / is[1]
let shift_sc  = 100 * (ratio_sc[2] - ratio_sc[0]) / ratio_sc[1]
echo coarse_ratio_err_pct = $&err_c
echo source_ratio_err_pct = $&err_s
echo source_to_coarse_err_pct = $&err_sc
echo coarse_shift_pct = $&shift_c
echo source_shift_pct = $&shift_s
echo source_to_coarse_shift_pct = $&shift_sc

* bias outputs and supply current at 0.70 V
let err_bc    = 100 * (i(v_bcoar)[1] / iu - 1)
let err_bs    = 100 * (i(v_bsrc)[1] / iu - 1)
let err_bk    = 100 * (i(v_bsink)[1] / iu - 1)
let err_bw    = 100 * (i(v_bwin)[1] / iu - 1)
let err_bh    = 100 * (i(v_bcmp)[1] / iu - 1)
let idd       = -1e6 * i(vsupply)[1]
let delivered = 1e6 * (iu + i(v_bcoar)[1] + i(v_bsrc)[1] + i(v_bsink)[1] + i(v_bwin)[1] + i(v_bcmp)[1])
let own_idd   = idd - delivered
echo bias_coarse_err_pct = $&err_bc
echo bias_source_err_pct = $&err_bs
echo bias_sink_err_pct = $&err_bk
echo bias_window_err_pct = $&err_bw
echo bias_cmp_err_pct = $&err_bh
echo idd_ua = $&idd
echo own_idd_ua = $&own_idd

* output resistance at 0.70 V
ac lin 1 1 1
let rout_c    = 1e-6 / abs(i(v_coarse))
let rout_s    = 1e-6 / abs(i(v_source))
let early_c   = 1e6 * rout_c * dc1.ic[1]
let early_s   = 1e6 * rout_s * dc1.is[1]
echo coarse_rout_mohm = $&rout_c
echo source_rout_mohm = $&rout_s
echo coarse_early_v = $&early_c
echo source_early_v = $&early_s
.endc
.end
