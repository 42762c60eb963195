* ------------------------------------------------------------------------------
* sink_array.spice  fine NMOS sink array, three quarters of a coarse unit a step
* ------------------------------------------------------------------------------
.subckt sink_array vdd vss gate vr vs b0 b1 b2 b3 b4 b5 b6 b7 bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7

* A unit is a stack of eight short segments, 60 um2 in all. The short-channel
* threshold lifts the gate line off 0 V at 100 kOhm, and the stack gives the
* output resistance that a single kit NMOS lacks.

* reference, 64 units
xref_00 dref gate ref_1 vss sg13_lv_nmos w=57.6u l=0.13u ng=6 m=64
xref_01 ref_1 gate ref_2 vss sg13_lv_nmos w=57.6u l=0.13u ng=6 m=64
xref_02 ref_2 gate ref_3 vss sg13_lv_nmos w=57.6u l=0.13u ng=6 m=64
xref_03 ref_3 gate ref_4 vss sg13_lv_nmos w=57.6u l=0.13u ng=6 m=64
xref_04 ref_4 gate ref_5 vss sg13_lv_nmos w=57.6u l=0.13u ng=6 m=64
xref_05 ref_5 gate ref_6 vss sg13_lv_nmos w=57.6u l=0.13u ng=6 m=64
xref_06 ref_6 gate ref_7 vss sg13_lv_nmos w=57.6u l=0.13u ng=6 m=64
xref_07 ref_7 gate vss vss sg13_lv_nmos w=57.6u l=0.13u ng=6 m=64
* replica of the unit switch, always on, so VR sees the drop of the units
xrsw  vr   vdd  dref vss sg13_lv_nmos w=1u l=0.5u ng=1 m=64

* bit 0
xu0_00 d0 gate u0_1 vss sg13_lv_nmos w=57.6u l=0.13u ng=6 m=1
xu0_01 u0_1 gate u0_2 vss sg13_lv_nmos w=57.6u l=0.13u ng=6 m=1
xu0_02 u0_2 gate u0_3 vss sg13_lv_nmos w=57.6u l=0.13u ng=6 m=1
xu0_03 u0_3 gate u0_4 vss sg13_lv_nmos w=57.6u l=0.13u ng=6 m=1
xu0_04 u0_4 gate u0_5 vss sg13_lv_nmos w=57.6u l=0.13u ng=6 m=1
xu0_05 u0_5 gate u0_6 vss sg13_lv_nmos w=57.6u l=0.13u ng=6 m=1
xu0_06 u0_6 gate u0_7 vss sg13_lv_nmos w=57.6u l=0.13u ng=6 m=1
xu0_07 u0_7 gate vss vss sg13_lv_nmos w=57.6u l=0.13u ng=6 m=1

* bit 1
xu1_00 d1 gate u1_1 vss sg13_lv_nmos w=57.6u l=0.13u ng=6 m=2
xu1_01 u1_1 gate u1_2 vss sg13_lv_nmos w=57.6u l=0.13u ng=6 m=2
xu1_02 u1_2 gate u1_3 vss sg13_lv_nmos w=57.6u l=0.13u ng=6 m=2
xu1_03 u1_3 gate u1_4 vss sg13_lv_nmos w=57.6u l=0.13u ng=6 m=2
xu1_04 u1_4 gate u1_5 vss sg13_lv_nmos w=57.6u l=0.13u ng=6 m=2
xu1_05 u1_5 gate u1_6 vss sg13_lv_nmos w=57.6u l=0.13u ng=6 m=2
xu1_06 u1_6 gate u1_7 vss sg13_lv_nmos w=57.6u l=0.13u ng=6 m=2
xu1_07 u1_7 gate vss vss sg13_lv_nmos w=57.6u l=0.13u ng=6 m=2

* bit 2
xu2_00 d2 gate u2_1 vss sg13_lv_nmos w=57.6u l=0.13u ng=6 m=4
xu2_01 u2_1 gate u2_2 vss sg13_lv_nmos w=57.6u l=0.13u ng=6 m=4
xu2_02 u2_2 gate u2_3 vss sg13_lv_nmos w=57.6u l=0.13u ng=6 m=4
xu2_03 u2_3 gate u2_4 vss sg13_lv_nmos w=57.6u l=0.13u ng=6 m=4
xu2_04 u2_4 gate u2_5 vss sg13_lv_nmos w=57.6u l=0.13u ng=6 m=4
xu2_05 u2_5 gate u2_6 vss sg13_lv_nmos w=57.6u l=0.13u ng=6 m=4
xu2_06 u2_6 gate u2_7 vss sg13_lv_nmos w=57.6u l=0.13u ng=6 m=4
xu2_07 u2_7 gate vss vss sg13_lv_nmos w=57.6u l=0.13u ng=6 m=4

* bit 3
xu3_00 d3 gate u3_1 vss sg13_lv_nmos w=57.6u l=0.13u ng=6 m=8
xu3_01 u3_1 gate u3_2 vss sg13_lv_nmos w=57.6u l=0.13u ng=6 m=8
xu3_02 u3_2 gate u3_3 vss sg13_lv_nmos w=57.6u l=0.13u ng=6 m=8
xu3_03 u3_3 gate u3_4 vss sg13_lv_nmos w=57.6u l=0.13u ng=6 m=8
xu3_04 u3_4 gate u3_5 vss sg13_lv_nmos w=57.6u l=0.13u ng=6 m=8
xu3_05 u3_5 gate u3_6 vss sg13_lv_nmos w=57.6u l=0.13u ng=6 m=8
xu3_06 u3_6 gate u3_7 vss sg13_lv_nmos w=57.6u l=0.13u ng=6 m=8
xu3_07 u3_7 gate vss vss sg13_lv_nmos w=57.6u l=0.13u ng=6 m=8

* bit 4
xu4_00 d4 gate u4_1 vss sg13_lv_nmos w=57.6u l=0.13u ng=6 m=16
xu4_01 u4_1 gate u4_2 vss sg13_lv_nmos w=57.6u l=0.13u ng=6 m=16
xu4_02 u4_2 gate u4_3 vss sg13_lv_nmos w=57.6u l=0.13u ng=6 m=16
xu4_03 u4_3 gate u4_4 vss sg13_lv_nmos w=57.6u l=0.13u ng=6 m=16
xu4_04 u4_4 gate u4_5 vss sg13_lv_nmos w=57.6u l=0.13u ng=6 m=16
xu4_05 u4_5 gate u4_6 vss sg13_lv_nmos w=57.6u l=0.13u ng=6 m=16
xu4_06 u4_6 gate u4_7 vss sg13_lv_nmos w=57.6u l=0.13u ng=6 m=16
xu4_07 u4_7 gate vss vss sg13_lv_nmos w=57.6u l=0.13u ng=6 m=16

* bit 5
xu5_00 d5 gate u5_1 vss sg13_lv_nmos w=57.6u l=0.13u ng=6 m=32
xu5_01 u5_1 gate u5_2 vss sg13_lv_nmos w=57.6u l=0.13u ng=6 m=32
xu5_02 u5_2 gate u5_3 vss sg13_lv_nmos w=57.6u l=0.13u ng=6 m=32
xu5_03 u5_3 gate u5_4 vss sg13_lv_nmos w=57.6u l=0.13u ng=6 m=32
xu5_04 u5_4 gate u5_5 vss sg13_lv_nmos w=57.6u l=0.13u ng=6 m=32
xu5_05 u5_5 gate u5_6 vss sg13_lv_nmos w=57.6u l=0.13u ng=6 m=32
xu5_06 u5_6 gate u5_7 vss sg13_lv_nmos w=57.6u l=0.13u ng=6 m=32
xu5_07 u5_7 gate vss vss sg13_lv_nmos w=57.6u l=0.13u ng=6 m=32

* bit 6
xu6_00 d6 gate u6_1 vss sg13_lv_nmos w=57.6u l=0.13u ng=6 m=64
xu6_01 u6_1 gate u6_2 vss sg13_lv_nmos w=57.6u l=0.13u ng=6 m=64
xu6_02 u6_2 gate u6_3 vss sg13_lv_nmos w=57.6u l=0.13u ng=6 m=64
xu6_03 u6_3 gate u6_4 vss sg13_lv_nmos w=57.6u l=0.13u ng=6 m=64
xu6_04 u6_4 gate u6_5 vss sg13_lv_nmos w=57.6u l=0.13u ng=6 m=64
xu6_05 u6_5 gate u6_6 vss sg13_lv_nmos w=57.6u l=0.13u ng=6 m=64
xu6_06 u6_6 gate u6_7 vss sg13_lv_nmos w=57.6u l=0.13u ng=6 m=64
xu6_07 u6_7 gate vss vss sg13_lv_nmos w=57.6u l=0.13u ng=6 m=64

* bit 7
xu7_00 d7 gate u7_1 vss sg13_lv_nmos w=57.6u l=0.13u ng=6 m=128
xu7_01 u7_1 gate u7_2 vss sg13_lv_nmos w=57.6u l=0.13u ng=6 m=128
xu7_02 u7_2 gate u7_3 vss sg13_lv_nmos w=57.6u l=0.13u ng=6 m=128
xu7_03 u7_3 gate u7_4 vss sg13_lv_nmos w=57.6u l=0.13u ng=6 m=128
xu7_04 u7_4 gate u7_5 vss sg13_lv_nmos w=57.6u l=0.13u ng=6 m=128
xu7_05 u7_5 gate u7_6 vss sg13_lv_nmos w=57.6u l=0.13u ng=6 m=128
xu7_06 u7_6 gate u7_7 vss sg13_lv_nmos w=57.6u l=0.13u ng=6 m=128
xu7_07 u7_7 gate vss vss sg13_lv_nmos w=57.6u l=0.13u ng=6 m=128

* steering pairs
* 1/0.5 per unit: low threshold, so the switch conducts with its source near 0.7 V at 1.08 V; kept narrow because its drain capacitance on vr feeds the sensor path
xon0  vs   b0   d0  vss sg13_lv_nmos w=1u l=0.5u ng=1 m=1
xoff0 vdd  bn0  d0  vss sg13_lv_nmos w=1u l=0.5u ng=1 m=1
xon1  vs   b1   d1  vss sg13_lv_nmos w=1u l=0.5u ng=1 m=2
xoff1 vdd  bn1  d1  vss sg13_lv_nmos w=1u l=0.5u ng=1 m=2
xon2  vs   b2   d2  vss sg13_lv_nmos w=1u l=0.5u ng=1 m=4
xoff2 vdd  bn2  d2  vss sg13_lv_nmos w=1u l=0.5u ng=1 m=4
xon3  vs   b3   d3  vss sg13_lv_nmos w=1u l=0.5u ng=1 m=8
xoff3 vdd  bn3  d3  vss sg13_lv_nmos w=1u l=0.5u ng=1 m=8
xon4  vs   b4   d4  vss sg13_lv_nmos w=1u l=0.5u ng=1 m=16
xoff4 vdd  bn4  d4  vss sg13_lv_nmos w=1u l=0.5u ng=1 m=16
xon5  vs   b5   d5  vss sg13_lv_nmos w=1u l=0.5u ng=1 m=32
xoff5 vdd  bn5  d5  vss sg13_lv_nmos w=1u l=0.5u ng=1 m=32
xon6  vs   b6   d6  vss sg13_lv_nmos w=1u l=0.5u ng=1 m=64
xoff6 vdd  bn6  d6  vss sg13_lv_nmos w=1u l=0.5u ng=1 m=64
xon7  vs   b7   d7  vss sg13_lv_nmos w=1u l=0.5u ng=1 m=128
xoff7 vdd  bn7  d7  vss sg13_lv_nmos w=1u l=0.5u ng=1 m=128

* wire loads
cgate gate vss 0.5p
cref  dref vss 10f
cd0   d0   vss 5f
cd1   d1   vss 5f
cd2   d2   vss 5f
cd3   d3   vss 5f
cd4   d4   vss 10f
cd5   d5   vss 10f
cd6   d6   vss 10f
cd7   d7   vss 10f

.ends sink_array
