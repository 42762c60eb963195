* ------------------------------------------------------------------------------
* sink_opamp.spice  regulating op-amp of the fine sink DAC
* ------------------------------------------------------------------------------
.subckt sink_opamp vdd vss vr vs vref track track_n out gate ibias

* bias from IREF
xbias  ibias ibias vss  vss sg13_lv_nmos w=4u   l=1u   ng=1 m=8
xtail  tail  ibias vss  vss sg13_lv_nmos w=4u   l=1u   ng=1 m=1

* input pair, vr non-inverting
* 8/1 in weak inversion at every R0, so the tail keeps 0.25 V at VS = 0.65 V
xinp   dp    vr    tail vss sg13_lv_nmos w=8u   l=1u   ng=1 m=1
xinn   dn    sense tail vss sg13_lv_nmos w=8u   l=1u   ng=1 m=1

* diode loads and output mirrors
* Output mirrors at a sixteenth. At 100 kOhm ff_hot the gate line draws about
* 7 nA of oxide leakage at full scale, and a smaller output current left vr
* 0.34 V high there.
* 4/0.5 loads for a low source-gate voltage: the input drains stay 0.2 V
* above the tail at VS = 0.75 V and 1.08 V
xldp   dp    dp    vdd  vdd sg13_lv_pmos w=4u   l=0.5u ng=1 m=16
xldn   dn    dn    vdd  vdd sg13_lv_pmos w=4u   l=0.5u ng=1 m=16
xup    out   dp    vdd  vdd sg13_lv_pmos w=4u   l=0.5u ng=1 m=1
xcross nd    dn    vdd  vdd sg13_lv_pmos w=4u   l=0.5u ng=1 m=1

* pull-down mirror
* 0.5/10, since a long NMOS passes about 5 nA a square at Vgs = 0 at ff_hot
* and a wider device takes the current that the gate line leakage needs. The
* weak pull-down of the other op-amps is left out for the same reason.
xnd    nd    nd    vss  vss sg13_lv_nmos w=0.5u l=10u  ng=1 m=1
xdown  out   nd    vss  vss sg13_lv_nmos w=0.5u l=10u  ng=1 m=1

* sense select, vs while tracking and vref otherwise
xsvn   sense track   vs   vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xsvp   sense track_n vs   vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xsrn   sense track_n vref vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xsrp   sense track   vref vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1

* Miller capacitor
* 39 x 39 um of MIM, about 2.2 pF, raised with the output current to hold the
* crossover; 1.9 pF left 54 degrees at 1 kOhm, Rs/R0 = 4, with ff transistors
* at 1.08 V and 85 C. Together with vr's own load it must stay well under
* 3 pF, because the reference path has to outrun the sensor path through VS
* at Rs/R0 = 4.
xcc    gate  vr    cap_cmim w=39u l=39u

* wire loads
ctail  tail  vss 3f
cdp    dp    vss 3f
cdn    dn    vss 3f
cnd    nd    vss 3f
csense sense vss 3f
cout   out   vss 3f

.ends sink_opamp
