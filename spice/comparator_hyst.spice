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
* NMOS pair, since the inputs sit at 0.65 to 0.75 V. At W/L = 52 the pair
* leaves weak inversion at 1 kOhm, which widens the trip points there and
* offsets the loads' loss of hysteresis at high current.
xn_inp   side_n   vs       tail     vss  sg13_lv_nmos w=10u l=2.5u ng=1 m=13   $ 325 um2: 0.22 mV sigma
xn_inn   side_p   vref     tail     vss  sg13_lv_nmos w=10u l=2.5u ng=1 m=13

* ------------------------------------------------------------------------------
* cross-coupled loads
* ------------------------------------------------------------------------------
* The cross-coupled devices are 40/32 of the diodes. The window shrinks at
* high current, where the off side's cross device drops into triode, and at
* 100 kOhm ff_hot, where the diodes sit at a few tens of mV. Loads of
* W/L = 21 keep it within 5.2 to 8.7 mV over IREF and corners, 1.08 V at
* ff_hot included, with VS ramped at 0.1 mV/us, which adds the comparator's
* delay. The static window is narrower and misses 7 mV within 2 mV at
* 100 kOhm ff_hot.
xp_diop  side_p   side_p   vdd      vdd  sg13_lv_pmos w=1u l=1.5u ng=1 m=32   $ 48 um2: 0.32 mV sigma
xp_dion  side_n   side_n   vdd      vdd  sg13_lv_pmos w=1u l=1.5u ng=1 m=32
xp_crsp  side_p   side_n   vdd      vdd  sg13_lv_pmos w=1u l=1.5u ng=1 m=40
xp_crsn  side_n   side_p   vdd      vdd  sg13_lv_pmos w=1u l=1.5u ng=1 m=40

* ------------------------------------------------------------------------------
* output stage
* ------------------------------------------------------------------------------
xp_outn  mirror   side_p   vdd      vdd  sg13_lv_pmos w=1u l=1.5u ng=1 m=32
xp_outp  swing    side_n   vdd      vdd  sg13_lv_pmos w=1u l=1.5u ng=1 m=32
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
