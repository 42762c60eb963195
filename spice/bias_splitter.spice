* ------------------------------------------------------------------------------
* bias_splitter.spice  cascode splitter of the reference current
* ------------------------------------------------------------------------------
.subckt bias_splitter vdd vss iref ref_coarse ref_source ref_sink bias_coarse
+ bias_source bias_sink bias_window bias_cmp

* ------------------------------------------------------------------------------
* PMOS line
* ------------------------------------------------------------------------------
* One unit (w=10u l=2u m=156) carries IREF at 0.1 uA per square at 1 kOhm,
* weak inversion, so the ref_sink stack fits in 0.33 V at 1.08 V. Matched
* branches are separate instances of the unit because each instance draws its
* own length error, which m does not average.
xp_in     iref     iref     vdd      vdd  sg13_lv_pmos w=10u l=2u ng=1 m=156
xp_feed1  feed_s   iref     vdd      vdd  sg13_lv_pmos w=10u l=2u ng=1 m=156  $ 4 IREF, each unit 39 uV and 0.1 % length sigma
xp_feed2  feed_s   iref     vdd      vdd  sg13_lv_pmos w=10u l=2u ng=1 m=156
xp_feed3  feed_s   iref     vdd      vdd  sg13_lv_pmos w=10u l=2u ng=1 m=156
xp_feed4  feed_s   iref     vdd      vdd  sg13_lv_pmos w=10u l=2u ng=1 m=156
xp_sink1  sink_s   iref     vdd      vdd  sg13_lv_pmos w=10u l=2u ng=1 m=156  $ 3 IREF
xp_sink2  sink_s   iref     vdd      vdd  sg13_lv_pmos w=10u l=2u ng=1 m=156
xp_sink3  sink_s   iref     vdd      vdd  sg13_lv_pmos w=10u l=2u ng=1 m=156
xp_aux    aux      iref     vdd      vdd  sg13_lv_pmos w=10u l=2u ng=1 m=156  $ IREF
xp_tail   tail     iref     vdd      vdd  sg13_lv_pmos w=10u l=2u ng=1 m=10   $ IREF/16, low gm for a slow loop
xp_amp_2  ncas     iref     vdd      vdd  sg13_lv_pmos w=10u l=2u ng=1 m=156  $ IREF

* ------------------------------------------------------------------------------
* PMOS cascodes
* ------------------------------------------------------------------------------
* The bias diode runs 20 times denser than the cascodes, which leaves about
* 0.1 V across the mirror at 100 kOhm and 0.17 V at 1 kOhm ss_cold.
xp_feedc  feed     pcas     feed_s   vdd  sg13_lv_pmos w=10u l=1u ng=1 m=236  $ 0.13 uA per square at 1 kOhm
xp_sinkc  ref_sink pcas     sink_s   vdd  sg13_lv_pmos w=10u l=1u ng=1 m=177
xp_pcas   pcas     pcas     vdd      vdd  sg13_lv_pmos w=10u l=1u ng=1 m=3    $ 2.6 uA per square at 1 kOhm
xn_pcas   pcas     aux      vss      vss  sg13_lv_nmos w=3u l=1u ng=1 m=1
xn_aux    aux      aux      vss      vss  sg13_lv_nmos w=3u l=1u ng=1 m=1    $ dense enough to stay out of triode at 100 kOhm

* ------------------------------------------------------------------------------
* NMOS line
* ------------------------------------------------------------------------------
* At 100 kOhm ff_hot the line sits near 40 mV and the diode runs close to
* triode, where a few mV of drain mismatch shift the ratio by percent. The
* amplifier below therefore drives the cascode gates until the coarse mirror's
* drain equals the diode's, and the source mirror follows through cascodes of
* the same density.
xn_in     feed     feed     vss      vss  sg13_lv_nmos w=10u l=10u ng=1 m=64  $ 4 IREF, 6400 um2: 49 uV sigma
xn_coar   coar_s   feed     vss      vss  sg13_lv_nmos w=10u l=10u ng=1 m=64
xn_src1   src_s    feed     vss      vss  sg13_lv_nmos w=10u l=10u ng=1 m=72  $ 9 IREF in two instances
xn_src2   src_s    feed     vss      vss  sg13_lv_nmos w=10u l=10u ng=1 m=72
xn_coarc  ref_coarse ncas   coar_s   vss  sg13_lv_nmos w=10u l=1u ng=1 m=4    $ dense, so ncas stays above the amplifier floor
xn_srcc   ref_source ncas   src_s    vss  sg13_lv_nmos w=10u l=1u ng=1 m=9

* ------------------------------------------------------------------------------
* drain matching amplifier
* ------------------------------------------------------------------------------
* Two stages, so that ncas reaches from 0.1 V (100 kOhm ff_hot) to 0.9 V
* (1 kOhm ss_cold). The second stage runs at the load's density, which
* cancels the systematic offset. The inputs sit from 40 mV to 0.45 V, hence
* the PMOS pair.
xp_amp_d  amp_d    coar_s   tail     vdd  sg13_lv_pmos w=10u l=4u ng=1 m=40   $ 1600 um2: 55 uV sigma
xp_amp_o  amp_o    feed     tail     vdd  sg13_lv_pmos w=10u l=4u ng=1 m=40
xn_amp_d1 amp_d    amp_d    amp_dm   vss  sg13_lv_nmos w=13u l=10u ng=1 m=1   $ stack of 260 um2: 0.24 mV sigma
xn_amp_d2 amp_dm   amp_d    vss      vss  sg13_lv_nmos w=13u l=10u ng=1 m=1
xn_amp_o1 amp_o    amp_d    amp_om   vss  sg13_lv_nmos w=13u l=10u ng=1 m=1
xn_amp_o2 amp_om   amp_d    vss      vss  sg13_lv_nmos w=13u l=10u ng=1 m=1
xn_amp_21 ncas     amp_o    amp_2m   vss  sg13_lv_nmos w=13u l=10u ng=1 m=4   $ IREF at the load density
xn_amp_22 amp_2m   amp_o    vss      vss  sg13_lv_nmos w=13u l=10u ng=1 m=4
* The amplifier only sets a DC level. Its unity-gain frequency is kept far
* below the DAC loops, which oscillated at 1.2 MHz against a faster one.
xc_amp1   ncas     amp_o    cap_cmim w=57u l=57u                              $ 4.9 pF
xc_amp2   ncas     amp_o    cap_cmim w=57u l=57u                              $ 4.9 pF

* ------------------------------------------------------------------------------
* bias outputs
* ------------------------------------------------------------------------------
xp_bcoar  b_coar      iref  vdd     vdd  sg13_lv_pmos w=10u l=2u ng=1 m=156
xp_bsrc   b_src       iref  vdd     vdd  sg13_lv_pmos w=10u l=2u ng=1 m=156
xp_bsink  b_sink      iref  vdd     vdd  sg13_lv_pmos w=10u l=2u ng=1 m=156
xp_bwin   b_win       iref  vdd     vdd  sg13_lv_pmos w=10u l=2u ng=1 m=156
xp_bcmp   b_cmp       iref  vdd     vdd  sg13_lv_pmos w=10u l=2u ng=1 m=156
xp_bcoarc bias_coarse pcas  b_coar  vdd  sg13_lv_pmos w=10u l=1u ng=1 m=59
xp_bsrcc  bias_source pcas  b_src   vdd  sg13_lv_pmos w=10u l=1u ng=1 m=59
xp_bsinkc bias_sink   pcas  b_sink  vdd  sg13_lv_pmos w=10u l=1u ng=1 m=59
xp_bwinc  bias_window pcas  b_win   vdd  sg13_lv_pmos w=10u l=1u ng=1 m=59
xp_bcmpc  bias_cmp    pcas  b_cmp   vdd  sg13_lv_pmos w=10u l=1u ng=1 m=59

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
