* ------------------------------------------------------------------------------
* coarse_opamp.spice  regulating op-amp of the coarse DAC
* ------------------------------------------------------------------------------
.subckt coarse_opamp vdd vss vr vs vref track track_n out gate ibias

* bias from IREF
xbias ibias ibias vss  vss sg13_lv_nmos w=4u l=1u ng=1 m=8
xtail tail  ibias vss  vss sg13_lv_nmos w=4u l=1u ng=1 m=1
* A weak pull-down on the output, a few percent of the output branch, has the loop
* start with the DAC on when VS sits at 0 V with track high, where the input
* pair has no common mode. It costs 2 to 4 mV of offset.
xpull out   ibias vss  vss sg13_lv_nmos w=0.15u l=10u ng=1 m=1

* input pair, vr non-inverting
* 8/1 in weak inversion at every R0, so the tail keeps 0.25 V at VS = 0.65 V
xinp  dp    vr    tail vss sg13_lv_nmos w=8u l=1u ng=1 m=1
xinn  dn    sense tail vss sg13_lv_nmos w=8u l=1u ng=1 m=1

* diode loads and output mirrors
* Output mirrors at a sixth of the diodes set the first-stage gm, and with it
* the crossover, below the non-dominant pole of the gate line.
* 4/0.5 loads for a low source-gate voltage: the input drains stay 0.2 V
* above the tail at VS = 0.75 V and 1.08 V
xldp  dp    dp    vdd  vdd sg13_lv_pmos w=4u l=0.5u ng=1 m=6
xldn  dn    dn    vdd  vdd sg13_lv_pmos w=4u l=0.5u ng=1 m=6
xup   out   dp    vdd  vdd sg13_lv_pmos w=4u l=0.5u ng=1 m=1
xcross nd   dn    vdd  vdd sg13_lv_pmos w=4u l=0.5u ng=1 m=1
xnd   nd    nd    vss  vss sg13_lv_nmos w=1u l=2u ng=1 m=1
xdown out   nd    vss  vss sg13_lv_nmos w=1u l=2u ng=1 m=1

* sense select, vs while tracking and vref otherwise
xsvn  sense track   vs   vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xsvp  sense track_n vs   vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xsrn  sense track_n vref vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xsrp  sense track   vref vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1

* Miller capacitor
* 40 x 40 um of MIM, about 2.4 pF. The gate line also feeds the sink DAC's
* reference, whose path through the sink loop back to VS raised the
* crossover and took the tracking margin to 52.8 degrees at 10 kOhm ff_hot,
* Rs/R0 = 4, with 25 x 25 um (0.94 pF); at 40 x 40 um the least margin is
* 59.9 degrees, at 1 kOhm ff_hot, Rs/R0 = 4 (loop_coarse bench at the three
* corners on the extracted array and op-amp, 2026-12-25).
xcc   gate  vr    cap_cmim w=40u l=40u

.ends coarse_opamp
