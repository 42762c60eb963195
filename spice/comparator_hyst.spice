* ------------------------------------------------------------------------------
* comparator_hyst.spice  continuous-time comparator with 7 mV hysteresis
* ------------------------------------------------------------------------------
.subckt comparator_hyst vdd vss vs vref ibias cmp

* ------------------------------------------------------------------------------
* bias
* ------------------------------------------------------------------------------
xn_bias  ibias    ibias    vss      vss  sg13_lv_nmos w=2u l=2u ng=1 m=4     $ receives IREF
xn_tail  tail     ibias    vss      vss  sg13_lv_nmos w=2u l=2u ng=1 m=2     $ IREF/2

* ------------------------------------------------------------------------------
* input pair
* ------------------------------------------------------------------------------
* NMOS pair, since the inputs sit at 0.65 to 0.75 V, wide enough for weak
* inversion at every IREF.
xn_inp   side_n   vs       tail     vss  sg13_lv_nmos w=10u l=1u ng=1 m=32   $ 320 um2: 0.22 mV sigma
xn_inn   side_p   vref     tail     vss  sg13_lv_nmos w=10u l=1u ng=1 m=32

* ------------------------------------------------------------------------------
* cross-coupled loads
* ------------------------------------------------------------------------------
* The cross-coupled devices are 42/32 of the diodes. The window then depends
* on the loads' inversion level: 4 mV at 1 kOhm ss_cold, 7.7 mV at 10 kOhm tt
* and 9.7 mV at 100 kOhm tt. Wider loads flatten this but collapse the window
* at 100 kOhm ff_hot, where the diodes approach triode.
xp_diop  side_p   side_p   vdd      vdd  sg13_lv_pmos w=1u l=1u ng=1 m=32   $ 32 um2: 0.39 mV sigma
xp_dion  side_n   side_n   vdd      vdd  sg13_lv_pmos w=1u l=1u ng=1 m=32
xp_crsp  side_p   side_n   vdd      vdd  sg13_lv_pmos w=1u l=1u ng=1 m=42
xp_crsn  side_n   side_p   vdd      vdd  sg13_lv_pmos w=1u l=1u ng=1 m=42

* ------------------------------------------------------------------------------
* output stage
* ------------------------------------------------------------------------------
xp_outn  mirror   side_p   vdd      vdd  sg13_lv_pmos w=1u l=1u ng=1 m=32
xp_outp  swing    side_n   vdd      vdd  sg13_lv_pmos w=1u l=1u ng=1 m=32
xn_mir   mirror   mirror   vss      vss  sg13_lv_nmos w=2u l=2u ng=1 m=2
xn_swing swing    mirror   vss      vss  sg13_lv_nmos w=2u l=2u ng=1 m=2
xp_inv1  drive    swing    vdd      vdd  sg13_lv_pmos w=0.5u l=0.5u ng=1 m=1  $ long gate limits crossbar current on slow edges
xn_inv1  drive    swing    vss      vss  sg13_lv_nmos w=0.3u l=0.5u ng=1 m=1
xp_inv2  cmp      drive    vdd      vdd  sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
xn_inv2  cmp      drive    vss      vss  sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1

* ------------------------------------------------------------------------------
* wire loads
* ------------------------------------------------------------------------------
c_side_p side_p   vss  2f
c_side_n side_n   vss  2f
c_swing  swing    vss  2f
c_drive  drive    vss  2f
c_cmp    cmp      vss  5f
.ends
