* ------------------------------------------------------------------------------
* window.spice  window detector at 0.68 and 0.72 V
* ------------------------------------------------------------------------------
.subckt window vdd vss vs vhi vlo ibias above below

* ------------------------------------------------------------------------------
* bias
* ------------------------------------------------------------------------------
xn_bias     ibias     ibias     vss       vss  sg13_lv_nmos w=2u l=2u ng=1 m=4         $ receives IREF
xn_up_tail  up_tail   ibias     vss       vss  sg13_lv_nmos w=2u l=2u ng=1 m=2         $ IREF/2
xn_lo_tail  lo_tail   ibias     vss       vss  sg13_lv_nmos w=2u l=2u ng=1 m=2         $ IREF/2

* ------------------------------------------------------------------------------
* upper comparator, above = vs over vhi
* ------------------------------------------------------------------------------
* The cross-coupled loads are 3/4 of the diodes, which raises the first stage
* gain without hysteresis, so each threshold is vhi or vlo plus the offset.
xn_up_inp   up_neg    vs        up_tail   vss  sg13_lv_nmos w=10u l=2u ng=1 m=32       $ 640 um2: 0.15 mV sigma
xn_up_inn   up_pos    vhi       up_tail   vss  sg13_lv_nmos w=10u l=2u ng=1 m=32
xp_up_diop  up_pos    up_pos    vdd       vdd  sg13_lv_pmos w=5u l=1u ng=1 m=16        $ 80 um2: 0.25 mV sigma
xp_up_dion  up_neg    up_neg    vdd       vdd  sg13_lv_pmos w=5u l=1u ng=1 m=16
xp_up_crsp  up_pos    up_neg    vdd       vdd  sg13_lv_pmos w=5u l=1u ng=1 m=12
xp_up_crsn  up_neg    up_pos    vdd       vdd  sg13_lv_pmos w=5u l=1u ng=1 m=12
xp_up_outn  up_mir    up_pos    vdd       vdd  sg13_lv_pmos w=5u l=1u ng=1 m=16
xp_up_outp  up_swing  up_neg    vdd       vdd  sg13_lv_pmos w=5u l=1u ng=1 m=16
xn_up_mir   up_mir    up_mir    vss       vss  sg13_lv_nmos w=4u l=4u ng=1 m=2         $ 32 um2, divided by the first stage gain
xn_up_swng  up_swing  up_mir    vss       vss  sg13_lv_nmos w=4u l=4u ng=1 m=2
xp_up_inv1  up_drive  up_swing  vdd       vdd  sg13_lv_pmos w=0.5u l=0.5u ng=1 m=1     $ long gate limits crossbar current on slow edges
xn_up_inv1  up_drive  up_swing  vss       vss  sg13_lv_nmos w=0.3u l=0.5u ng=1 m=1
xp_up_inv2  above     up_drive  vdd       vdd  sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
xn_up_inv2  above     up_drive  vss       vss  sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1

* ------------------------------------------------------------------------------
* lower comparator, below = vs under vlo
* ------------------------------------------------------------------------------
xn_lo_inp   lo_neg    vlo       lo_tail   vss  sg13_lv_nmos w=10u l=2u ng=1 m=32       $ 640 um2: 0.15 mV sigma
xn_lo_inn   lo_pos    vs        lo_tail   vss  sg13_lv_nmos w=10u l=2u ng=1 m=32
xp_lo_diop  lo_pos    lo_pos    vdd       vdd  sg13_lv_pmos w=5u l=1u ng=1 m=16        $ 80 um2: 0.25 mV sigma
xp_lo_dion  lo_neg    lo_neg    vdd       vdd  sg13_lv_pmos w=5u l=1u ng=1 m=16
xp_lo_crsp  lo_pos    lo_neg    vdd       vdd  sg13_lv_pmos w=5u l=1u ng=1 m=12
xp_lo_crsn  lo_neg    lo_pos    vdd       vdd  sg13_lv_pmos w=5u l=1u ng=1 m=12
xp_lo_outn  lo_mir    lo_pos    vdd       vdd  sg13_lv_pmos w=5u l=1u ng=1 m=16
xp_lo_outp  lo_swing  lo_neg    vdd       vdd  sg13_lv_pmos w=5u l=1u ng=1 m=16
xn_lo_mir   lo_mir    lo_mir    vss       vss  sg13_lv_nmos w=4u l=4u ng=1 m=2         $ 32 um2, divided by the first stage gain
xn_lo_swng  lo_swing  lo_mir    vss       vss  sg13_lv_nmos w=4u l=4u ng=1 m=2
xp_lo_inv1  lo_drive  lo_swing  vdd       vdd  sg13_lv_pmos w=0.5u l=0.5u ng=1 m=1     $ long gate limits crossbar current on slow edges
xn_lo_inv1  lo_drive  lo_swing  vss       vss  sg13_lv_nmos w=0.3u l=0.5u ng=1 m=1
xp_lo_inv2  below     lo_drive  vdd       vdd  sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
xn_lo_inv2  below     lo_drive  vss       vss  sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1

* ------------------------------------------------------------------------------
* wire loads
* ------------------------------------------------------------------------------
c_vs        vs       vss  5f
c_up_swing  up_swing vss  2f
c_lo_swing  lo_swing vss  2f
c_above     above    vss  5f
c_below     below    vss  5f
.ends
