* ------------------------------------------------------------------------------
* bias_splitter.spice  cascode splitter of the reference current
* ------------------------------------------------------------------------------
.subckt bias_splitter vdd vss iref ref_coarse ref_source bias_coarse
+ bias_source bias_sink bias_window bias_cmp amp_out amp_in

* ------------------------------------------------------------------------------
* PMOS line
* ------------------------------------------------------------------------------
* 31 squares per IREF: 25 nA a square at 100 kOhm, so the gates sit 0.2 V
* below VDD at ff_hot, and 2.5 uA a square at 1 kOhm, where a cascoded
* output still fits above 0.75 V at 1.08 V. 3100 um2 per IREF for 0.1 % sigma.
* The sink DAC's reference current comes from the coarse DAC, not from here.
* The input is cascoded like the outputs, so that every mirror device sees
* the same drain voltage.
xp_in     pin_s    iref     vdd      vdd  sg13_lv_pmos w=10u l=10u ng=1 m=31
xp_feed   feed_s   iref     vdd      vdd  sg13_lv_pmos w=10u l=10u ng=1 m=124  $ 4 IREF
xp_aux    aux      iref     vdd      vdd  sg13_lv_pmos w=10u l=10u ng=1 m=31   $ IREF, uncascoded so that pcas always starts
xp_tail   tail     iref     vdd      vdd  sg13_lv_pmos w=10u l=10u ng=1 m=2    $ IREF/15.5, density of the second stage
xp_amp_2  ncas     iref     vdd      vdd  sg13_lv_pmos w=10u l=10u ng=1 m=31   $ IREF, for a second pole well above the first

* ------------------------------------------------------------------------------
* PMOS cascodes
* ------------------------------------------------------------------------------
* The bias diode runs 17 times denser than the cascodes. L = 1 um at the
* W/L of the 10/2 um cascodes that came before: the gate-edge junction leakage
* of a cascode's drain grows with its width, and at 100 kOhm ff_hot the feed
* cascode, whose drain sits on the NMOS gate line near 70 mV, leaked 0.51 % of
* its current at 10/2 um (splitter bench, operating point at 1.08 V). Its
* leakage enters the NMOS input, which the coarse and source outputs share.
xp_inc    iref     pcas     pin_s    vdd  sg13_lv_pmos w=10u l=1u ng=1 m=25
xp_feedc  feed     pcas     feed_s   vdd  sg13_lv_pmos w=10u l=1u ng=1 m=100
xp_pcas   pcas     pcas     vdd      vdd  sg13_lv_pmos w=15u l=1u ng=2 m=1

* ------------------------------------------------------------------------------
* NMOS line
* ------------------------------------------------------------------------------
* Unit: three 8.4/8.4 devices in series, W/L of a third. Eighteen units
* carry IREF. The units are three devices long rather than two, at the same
* W/L and gate voltage, from when the sink reference came from the PMOS line
* and the input and coarse mirrors set most of the sink-to-coarse spread;
* the input, coarse and source mirrors now set the source-to-coarse spread.
* The input is a wide-swing cascode whose gate sits near 0.65 V at 1 kOhm
* ss_cold and near 0.26 V at 100 kOhm ff_hot, so its drain
* in_s leaves room for the output cascodes at 1 kOhm and lies close to the
* gate line at 100 kOhm. The amplifier below copies in_s onto the output
* mirrors.
xn_in1    in_s     feed     in_1     vss  sg13_lv_nmos w=8.4u l=8.4u ng=1 m=72   $ 4 IREF, 15200 um2; the gate line stays below 0.5 V at 1 kOhm ff_hot, where oxide leakage of a denser line gave 0.7 % of ratio error
xn_in2    in_1     feed     in_2     vss  sg13_lv_nmos w=8.4u l=8.4u ng=1 m=72
xn_in3    in_2     feed     vss      vss  sg13_lv_nmos w=8.4u l=8.4u ng=1 m=72
xn_coar1  coar_s   feed     coar_1   vss  sg13_lv_nmos w=8.4u l=8.4u ng=1 m=72   $ 4 IREF
xn_coar2  coar_1   feed     coar_2   vss  sg13_lv_nmos w=8.4u l=8.4u ng=1 m=72
xn_coar3  coar_2   feed     vss      vss  sg13_lv_nmos w=8.4u l=8.4u ng=1 m=72
xn_src1   src_s    feed     src_1    vss  sg13_lv_nmos w=8.4u l=8.4u ng=1 m=162  $ 9 IREF
xn_src2   src_1    feed     src_2    vss  sg13_lv_nmos w=8.4u l=8.4u ng=1 m=162
xn_src3   src_2    feed     vss      vss  sg13_lv_nmos w=8.4u l=8.4u ng=1 m=162
xn_inc    feed     ncin     in_s     vss  sg13_lv_nmos w=10u l=1u ng=1 m=16   $ wide, for the most drain voltage under the diode
xn_coarc  ref_coarse ncas   coar_s   vss  sg13_lv_nmos w=3u l=0.3u ng=1 m=8    $ short, so ncas clears the second stage's floor at 100 kOhm ff_hot
xn_srcc   ref_source ncas   src_s    vss  sg13_lv_nmos w=3u l=0.3u ng=1 m=18

* ------------------------------------------------------------------------------
* cascode biases
* ------------------------------------------------------------------------------
xn_aux1   aux      aux      aux_1    vss  sg13_lv_nmos w=8.4u l=8.4u ng=1 m=12
xn_aux2   aux_1    aux      vss      vss  sg13_lv_nmos w=8.4u l=8.4u ng=1 m=12
xn_pcas1  pcas     aux      pcas_1   vss  sg13_lv_nmos w=8.4u l=8.4u ng=1 m=12
xn_pcas2  pcas_1   aux      vss      vss  sg13_lv_nmos w=8.4u l=8.4u ng=1 m=12
* Short channel for its high threshold: 0.70 V at 1 kOhm ss_cold and 0.26 V at
* 100 kOhm ff_hot. A gate near VDD at ff_hot drew 4.5 % of the input current
* through the input cascode's oxide.
xp_ncin   ncin     iref     vdd      vdd  sg13_lv_pmos w=10u l=10u ng=1 m=31
xn_ncin   ncin     ncin     vss      vss  sg13_lv_nmos w=2.8u l=0.13u ng=1 m=1

* ------------------------------------------------------------------------------
* drain matching amplifier
* ------------------------------------------------------------------------------
* PMOS pair, since the inputs sit from 0.05 to 0.35 V. The second stage runs
* at the density of the loads, so amp_out equals amp_d at balance and the
* stage adds no systematic offset. The loop is closed outside the cell, from
* amp_out to amp_in, so that a bench can open it.
* The pair is kept at W/L = 2: a wide pair in weak inversion put the unity-gain
* frequency at 0.8 MHz at 1 kOhm, beside the DAC loops, with 34 degrees.
xp_amp_d  amp_d    coar_s   tail     vdd  sg13_lv_pmos w=10u l=10u ng=1 m=2    $ 200 um2: 0.16 mV sigma
xp_amp_o  amp_out  in_s     tail     vdd  sg13_lv_pmos w=10u l=10u ng=1 m=2
xn_amp_d1 amp_d    amp_d    amp_dm   vss  sg13_lv_nmos w=4u l=10u ng=1 m=1    $ W/L 0.13, so amp_d stays off 0 V at ff_hot
xn_amp_d2 amp_dm   amp_d    amp_dn   vss  sg13_lv_nmos w=4u l=10u ng=1 m=1
xn_amp_d3 amp_dn   amp_d    vss      vss  sg13_lv_nmos w=4u l=10u ng=1 m=1
xn_amp_o1 amp_out  amp_d    amp_om   vss  sg13_lv_nmos w=4u l=10u ng=1 m=1
xn_amp_o2 amp_om   amp_d    amp_on   vss  sg13_lv_nmos w=4u l=10u ng=1 m=1
xn_amp_o3 amp_on   amp_d    vss      vss  sg13_lv_nmos w=4u l=10u ng=1 m=1
xn_amp_21 ncas     amp_in   amp_2m   vss  sg13_lv_nmos w=4u l=10u ng=1 m=31
xn_amp_22 amp_2m   amp_in   amp_2n   vss  sg13_lv_nmos w=4u l=10u ng=1 m=31
xn_amp_23 amp_2n   amp_in   vss      vss  sg13_lv_nmos w=4u l=10u ng=1 m=31
xc_amp1   ncas     amp_in   cap_cmim w=57u l=57u                              $ 4.9 pF
xc_amp2   ncas     amp_in   cap_cmim w=57u l=57u                              $ 4.9 pF

* ------------------------------------------------------------------------------
* bias outputs
* ------------------------------------------------------------------------------
xp_bcoar  b_coar      iref  vdd     vdd  sg13_lv_pmos w=10u l=10u ng=1 m=31
xp_bsrc   b_src       iref  vdd     vdd  sg13_lv_pmos w=10u l=10u ng=1 m=31
xp_bsink  b_sink      iref  vdd     vdd  sg13_lv_pmos w=10u l=10u ng=1 m=31
xp_bwin   b_win       iref  vdd     vdd  sg13_lv_pmos w=10u l=10u ng=1 m=31
xp_bcmp   b_cmp       iref  vdd     vdd  sg13_lv_pmos w=10u l=10u ng=1 m=31
xp_bcoarc bias_coarse pcas  b_coar  vdd  sg13_lv_pmos w=10u l=1u ng=1 m=25
xp_bsrcc  bias_source pcas  b_src   vdd  sg13_lv_pmos w=10u l=1u ng=1 m=25
xp_bsinkc bias_sink   pcas  b_sink  vdd  sg13_lv_pmos w=10u l=1u ng=1 m=25
xp_bwinc  bias_window pcas  b_win   vdd  sg13_lv_pmos w=10u l=1u ng=1 m=25
xp_bcmpc  bias_cmp    pcas  b_cmp   vdd  sg13_lv_pmos w=10u l=1u ng=1 m=25

* ------------------------------------------------------------------------------
* wire loads
* ------------------------------------------------------------------------------
c_iref    iref     vss  20f
c_pcas    pcas     vss  10f
c_ncas    ncas     vss  10f
c_feed    feed     vss  20f
c_aux     aux      vss  5f
c_tail    tail     vss  5f
.ends
