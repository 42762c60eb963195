* ------------------------------------------------------------------------------
* sink_array.spice  fine NMOS sink array, three quarters of a coarse unit a step
* ------------------------------------------------------------------------------
.subckt sink_array vdd vss gate vr vs b0 b1 b2 b3 b4 b5 b6 b7 bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7

* A unit is a stack of 40 minimum-length segments, 60 um2 at W/L = 2.2. The
* pocket implant of L = 0.13 um holds the gate line at 0.25 V at 100 kOhm
* ff_hot, where long devices sit near 0.05 V below the op-amp's range, and at
* 0.67 V at 1 kOhm ss_cold. Fingers under 1 um keep the narrow-width lift.
* Longer segments lose the lift (0.17 V at L = 0.25 um, 0.10 V at 0.5 um).
* The stack's Early voltage of 60 to 700 V makes the op-amp offset cheap.
* The kit draws one length and one width error for each instance, which m
* does not divide, so the units of a bit written with m share those draws.
* Benches that draw mismatch on the array use sink_array_units, which
* python3 -m bhanose.units writes from sink_array.spice with one instance
* for each unit.

* ------------------------------------------------------------------------------
* reference, 128 units
* ------------------------------------------------------------------------------
xref_00  dref    gate ref_1   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=128
xref_01  ref_1   gate ref_2   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=128
xref_02  ref_2   gate ref_3   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=128
xref_03  ref_3   gate ref_4   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=128
xref_04  ref_4   gate ref_5   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=128
xref_05  ref_5   gate ref_6   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=128
xref_06  ref_6   gate ref_7   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=128
xref_07  ref_7   gate ref_8   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=128
xref_08  ref_8   gate ref_9   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=128
xref_09  ref_9   gate ref_10  vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=128
xref_10  ref_10  gate ref_11  vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=128
xref_11  ref_11  gate ref_12  vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=128
xref_12  ref_12  gate ref_13  vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=128
xref_13  ref_13  gate ref_14  vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=128
xref_14  ref_14  gate ref_15  vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=128
xref_15  ref_15  gate ref_16  vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=128
xref_16  ref_16  gate ref_17  vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=128
xref_17  ref_17  gate ref_18  vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=128
xref_18  ref_18  gate ref_19  vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=128
xref_19  ref_19  gate ref_20  vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=128
xref_20  ref_20  gate ref_21  vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=128
xref_21  ref_21  gate ref_22  vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=128
xref_22  ref_22  gate ref_23  vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=128
xref_23  ref_23  gate ref_24  vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=128
xref_24  ref_24  gate ref_25  vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=128
xref_25  ref_25  gate ref_26  vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=128
xref_26  ref_26  gate ref_27  vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=128
xref_27  ref_27  gate ref_28  vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=128
xref_28  ref_28  gate ref_29  vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=128
xref_29  ref_29  gate ref_30  vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=128
xref_30  ref_30  gate ref_31  vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=128
xref_31  ref_31  gate ref_32  vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=128
xref_32  ref_32  gate ref_33  vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=128
xref_33  ref_33  gate ref_34  vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=128
xref_34  ref_34  gate ref_35  vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=128
xref_35  ref_35  gate ref_36  vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=128
xref_36  ref_36  gate ref_37  vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=128
xref_37  ref_37  gate ref_38  vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=128
xref_38  ref_38  gate ref_39  vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=128
xref_39  ref_39  gate vss     vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=128
* replica of the unit switch, always on, so VR sees the drop of the units
xrsw     vr      vdd  dref    vss sg13_lv_nmos w=1u l=0.5u ng=1 m=128

* ------------------------------------------------------------------------------
* binary units
* ------------------------------------------------------------------------------
* bit 0
xu0_00   d0      gate u0_1    vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=1
xu0_01   u0_1    gate u0_2    vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=1
xu0_02   u0_2    gate u0_3    vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=1
xu0_03   u0_3    gate u0_4    vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=1
xu0_04   u0_4    gate u0_5    vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=1
xu0_05   u0_5    gate u0_6    vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=1
xu0_06   u0_6    gate u0_7    vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=1
xu0_07   u0_7    gate u0_8    vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=1
xu0_08   u0_8    gate u0_9    vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=1
xu0_09   u0_9    gate u0_10   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=1
xu0_10   u0_10   gate u0_11   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=1
xu0_11   u0_11   gate u0_12   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=1
xu0_12   u0_12   gate u0_13   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=1
xu0_13   u0_13   gate u0_14   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=1
xu0_14   u0_14   gate u0_15   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=1
xu0_15   u0_15   gate u0_16   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=1
xu0_16   u0_16   gate u0_17   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=1
xu0_17   u0_17   gate u0_18   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=1
xu0_18   u0_18   gate u0_19   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=1
xu0_19   u0_19   gate u0_20   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=1
xu0_20   u0_20   gate u0_21   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=1
xu0_21   u0_21   gate u0_22   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=1
xu0_22   u0_22   gate u0_23   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=1
xu0_23   u0_23   gate u0_24   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=1
xu0_24   u0_24   gate u0_25   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=1
xu0_25   u0_25   gate u0_26   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=1
xu0_26   u0_26   gate u0_27   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=1
xu0_27   u0_27   gate u0_28   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=1
xu0_28   u0_28   gate u0_29   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=1
xu0_29   u0_29   gate u0_30   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=1
xu0_30   u0_30   gate u0_31   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=1
xu0_31   u0_31   gate u0_32   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=1
xu0_32   u0_32   gate u0_33   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=1
xu0_33   u0_33   gate u0_34   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=1
xu0_34   u0_34   gate u0_35   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=1
xu0_35   u0_35   gate u0_36   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=1
xu0_36   u0_36   gate u0_37   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=1
xu0_37   u0_37   gate u0_38   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=1
xu0_38   u0_38   gate u0_39   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=1
xu0_39   u0_39   gate vss     vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=1

* bit 1
xu1_00   d1      gate u1_1    vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=2
xu1_01   u1_1    gate u1_2    vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=2
xu1_02   u1_2    gate u1_3    vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=2
xu1_03   u1_3    gate u1_4    vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=2
xu1_04   u1_4    gate u1_5    vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=2
xu1_05   u1_5    gate u1_6    vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=2
xu1_06   u1_6    gate u1_7    vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=2
xu1_07   u1_7    gate u1_8    vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=2
xu1_08   u1_8    gate u1_9    vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=2
xu1_09   u1_9    gate u1_10   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=2
xu1_10   u1_10   gate u1_11   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=2
xu1_11   u1_11   gate u1_12   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=2
xu1_12   u1_12   gate u1_13   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=2
xu1_13   u1_13   gate u1_14   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=2
xu1_14   u1_14   gate u1_15   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=2
xu1_15   u1_15   gate u1_16   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=2
xu1_16   u1_16   gate u1_17   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=2
xu1_17   u1_17   gate u1_18   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=2
xu1_18   u1_18   gate u1_19   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=2
xu1_19   u1_19   gate u1_20   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=2
xu1_20   u1_20   gate u1_21   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=2
xu1_21   u1_21   gate u1_22   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=2
xu1_22   u1_22   gate u1_23   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=2
xu1_23   u1_23   gate u1_24   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=2
xu1_24   u1_24   gate u1_25   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=2
xu1_25   u1_25   gate u1_26   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=2
xu1_26   u1_26   gate u1_27   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=2
xu1_27   u1_27   gate u1_28   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=2
xu1_28   u1_28   gate u1_29   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=2
xu1_29   u1_29   gate u1_30   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=2
xu1_30   u1_30   gate u1_31   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=2
xu1_31   u1_31   gate u1_32   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=2
xu1_32   u1_32   gate u1_33   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=2
xu1_33   u1_33   gate u1_34   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=2
xu1_34   u1_34   gate u1_35   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=2
xu1_35   u1_35   gate u1_36   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=2
xu1_36   u1_36   gate u1_37   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=2
xu1_37   u1_37   gate u1_38   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=2
xu1_38   u1_38   gate u1_39   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=2
xu1_39   u1_39   gate vss     vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=2

* bit 2
xu2_00   d2      gate u2_1    vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=4
xu2_01   u2_1    gate u2_2    vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=4
xu2_02   u2_2    gate u2_3    vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=4
xu2_03   u2_3    gate u2_4    vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=4
xu2_04   u2_4    gate u2_5    vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=4
xu2_05   u2_5    gate u2_6    vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=4
xu2_06   u2_6    gate u2_7    vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=4
xu2_07   u2_7    gate u2_8    vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=4
xu2_08   u2_8    gate u2_9    vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=4
xu2_09   u2_9    gate u2_10   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=4
xu2_10   u2_10   gate u2_11   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=4
xu2_11   u2_11   gate u2_12   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=4
xu2_12   u2_12   gate u2_13   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=4
xu2_13   u2_13   gate u2_14   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=4
xu2_14   u2_14   gate u2_15   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=4
xu2_15   u2_15   gate u2_16   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=4
xu2_16   u2_16   gate u2_17   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=4
xu2_17   u2_17   gate u2_18   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=4
xu2_18   u2_18   gate u2_19   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=4
xu2_19   u2_19   gate u2_20   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=4
xu2_20   u2_20   gate u2_21   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=4
xu2_21   u2_21   gate u2_22   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=4
xu2_22   u2_22   gate u2_23   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=4
xu2_23   u2_23   gate u2_24   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=4
xu2_24   u2_24   gate u2_25   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=4
xu2_25   u2_25   gate u2_26   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=4
xu2_26   u2_26   gate u2_27   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=4
xu2_27   u2_27   gate u2_28   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=4
xu2_28   u2_28   gate u2_29   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=4
xu2_29   u2_29   gate u2_30   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=4
xu2_30   u2_30   gate u2_31   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=4
xu2_31   u2_31   gate u2_32   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=4
xu2_32   u2_32   gate u2_33   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=4
xu2_33   u2_33   gate u2_34   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=4
xu2_34   u2_34   gate u2_35   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=4
xu2_35   u2_35   gate u2_36   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=4
xu2_36   u2_36   gate u2_37   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=4
xu2_37   u2_37   gate u2_38   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=4
xu2_38   u2_38   gate u2_39   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=4
xu2_39   u2_39   gate vss     vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=4

* bit 3
xu3_00   d3      gate u3_1    vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=8
xu3_01   u3_1    gate u3_2    vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=8
xu3_02   u3_2    gate u3_3    vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=8
xu3_03   u3_3    gate u3_4    vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=8
xu3_04   u3_4    gate u3_5    vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=8
xu3_05   u3_5    gate u3_6    vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=8
xu3_06   u3_6    gate u3_7    vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=8
xu3_07   u3_7    gate u3_8    vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=8
xu3_08   u3_8    gate u3_9    vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=8
xu3_09   u3_9    gate u3_10   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=8
xu3_10   u3_10   gate u3_11   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=8
xu3_11   u3_11   gate u3_12   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=8
xu3_12   u3_12   gate u3_13   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=8
xu3_13   u3_13   gate u3_14   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=8
xu3_14   u3_14   gate u3_15   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=8
xu3_15   u3_15   gate u3_16   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=8
xu3_16   u3_16   gate u3_17   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=8
xu3_17   u3_17   gate u3_18   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=8
xu3_18   u3_18   gate u3_19   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=8
xu3_19   u3_19   gate u3_20   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=8
xu3_20   u3_20   gate u3_21   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=8
xu3_21   u3_21   gate u3_22   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=8
xu3_22   u3_22   gate u3_23   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=8
xu3_23   u3_23   gate u3_24   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=8
xu3_24   u3_24   gate u3_25   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=8
xu3_25   u3_25   gate u3_26   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=8
xu3_26   u3_26   gate u3_27   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=8
xu3_27   u3_27   gate u3_28   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=8
xu3_28   u3_28   gate u3_29   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=8
xu3_29   u3_29   gate u3_30   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=8
xu3_30   u3_30   gate u3_31   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=8
xu3_31   u3_31   gate u3_32   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=8
xu3_32   u3_32   gate u3_33   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=8
xu3_33   u3_33   gate u3_34   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=8
xu3_34   u3_34   gate u3_35   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=8
xu3_35   u3_35   gate u3_36   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=8
xu3_36   u3_36   gate u3_37   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=8
xu3_37   u3_37   gate u3_38   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=8
xu3_38   u3_38   gate u3_39   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=8
xu3_39   u3_39   gate vss     vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=8

* bit 4
xu4_00   d4      gate u4_1    vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=16
xu4_01   u4_1    gate u4_2    vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=16
xu4_02   u4_2    gate u4_3    vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=16
xu4_03   u4_3    gate u4_4    vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=16
xu4_04   u4_4    gate u4_5    vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=16
xu4_05   u4_5    gate u4_6    vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=16
xu4_06   u4_6    gate u4_7    vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=16
xu4_07   u4_7    gate u4_8    vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=16
xu4_08   u4_8    gate u4_9    vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=16
xu4_09   u4_9    gate u4_10   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=16
xu4_10   u4_10   gate u4_11   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=16
xu4_11   u4_11   gate u4_12   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=16
xu4_12   u4_12   gate u4_13   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=16
xu4_13   u4_13   gate u4_14   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=16
xu4_14   u4_14   gate u4_15   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=16
xu4_15   u4_15   gate u4_16   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=16
xu4_16   u4_16   gate u4_17   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=16
xu4_17   u4_17   gate u4_18   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=16
xu4_18   u4_18   gate u4_19   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=16
xu4_19   u4_19   gate u4_20   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=16
xu4_20   u4_20   gate u4_21   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=16
xu4_21   u4_21   gate u4_22   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=16
xu4_22   u4_22   gate u4_23   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=16
xu4_23   u4_23   gate u4_24   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=16
xu4_24   u4_24   gate u4_25   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=16
xu4_25   u4_25   gate u4_26   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=16
xu4_26   u4_26   gate u4_27   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=16
xu4_27   u4_27   gate u4_28   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=16
xu4_28   u4_28   gate u4_29   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=16
xu4_29   u4_29   gate u4_30   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=16
xu4_30   u4_30   gate u4_31   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=16
xu4_31   u4_31   gate u4_32   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=16
xu4_32   u4_32   gate u4_33   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=16
xu4_33   u4_33   gate u4_34   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=16
xu4_34   u4_34   gate u4_35   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=16
xu4_35   u4_35   gate u4_36   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=16
xu4_36   u4_36   gate u4_37   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=16
xu4_37   u4_37   gate u4_38   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=16
xu4_38   u4_38   gate u4_39   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=16
xu4_39   u4_39   gate vss     vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=16

* bit 5
xu5_00   d5      gate u5_1    vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=32
xu5_01   u5_1    gate u5_2    vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=32
xu5_02   u5_2    gate u5_3    vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=32
xu5_03   u5_3    gate u5_4    vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=32
xu5_04   u5_4    gate u5_5    vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=32
xu5_05   u5_5    gate u5_6    vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=32
xu5_06   u5_6    gate u5_7    vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=32
xu5_07   u5_7    gate u5_8    vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=32
xu5_08   u5_8    gate u5_9    vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=32
xu5_09   u5_9    gate u5_10   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=32
xu5_10   u5_10   gate u5_11   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=32
xu5_11   u5_11   gate u5_12   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=32
xu5_12   u5_12   gate u5_13   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=32
xu5_13   u5_13   gate u5_14   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=32
xu5_14   u5_14   gate u5_15   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=32
xu5_15   u5_15   gate u5_16   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=32
xu5_16   u5_16   gate u5_17   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=32
xu5_17   u5_17   gate u5_18   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=32
xu5_18   u5_18   gate u5_19   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=32
xu5_19   u5_19   gate u5_20   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=32
xu5_20   u5_20   gate u5_21   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=32
xu5_21   u5_21   gate u5_22   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=32
xu5_22   u5_22   gate u5_23   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=32
xu5_23   u5_23   gate u5_24   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=32
xu5_24   u5_24   gate u5_25   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=32
xu5_25   u5_25   gate u5_26   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=32
xu5_26   u5_26   gate u5_27   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=32
xu5_27   u5_27   gate u5_28   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=32
xu5_28   u5_28   gate u5_29   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=32
xu5_29   u5_29   gate u5_30   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=32
xu5_30   u5_30   gate u5_31   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=32
xu5_31   u5_31   gate u5_32   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=32
xu5_32   u5_32   gate u5_33   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=32
xu5_33   u5_33   gate u5_34   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=32
xu5_34   u5_34   gate u5_35   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=32
xu5_35   u5_35   gate u5_36   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=32
xu5_36   u5_36   gate u5_37   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=32
xu5_37   u5_37   gate u5_38   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=32
xu5_38   u5_38   gate u5_39   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=32
xu5_39   u5_39   gate vss     vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=32

* bit 6
xu6_00   d6      gate u6_1    vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=64
xu6_01   u6_1    gate u6_2    vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=64
xu6_02   u6_2    gate u6_3    vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=64
xu6_03   u6_3    gate u6_4    vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=64
xu6_04   u6_4    gate u6_5    vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=64
xu6_05   u6_5    gate u6_6    vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=64
xu6_06   u6_6    gate u6_7    vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=64
xu6_07   u6_7    gate u6_8    vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=64
xu6_08   u6_8    gate u6_9    vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=64
xu6_09   u6_9    gate u6_10   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=64
xu6_10   u6_10   gate u6_11   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=64
xu6_11   u6_11   gate u6_12   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=64
xu6_12   u6_12   gate u6_13   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=64
xu6_13   u6_13   gate u6_14   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=64
xu6_14   u6_14   gate u6_15   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=64
xu6_15   u6_15   gate u6_16   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=64
xu6_16   u6_16   gate u6_17   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=64
xu6_17   u6_17   gate u6_18   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=64
xu6_18   u6_18   gate u6_19   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=64
xu6_19   u6_19   gate u6_20   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=64
xu6_20   u6_20   gate u6_21   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=64
xu6_21   u6_21   gate u6_22   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=64
xu6_22   u6_22   gate u6_23   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=64
xu6_23   u6_23   gate u6_24   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=64
xu6_24   u6_24   gate u6_25   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=64
xu6_25   u6_25   gate u6_26   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=64
xu6_26   u6_26   gate u6_27   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=64
xu6_27   u6_27   gate u6_28   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=64
xu6_28   u6_28   gate u6_29   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=64
xu6_29   u6_29   gate u6_30   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=64
xu6_30   u6_30   gate u6_31   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=64
xu6_31   u6_31   gate u6_32   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=64
xu6_32   u6_32   gate u6_33   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=64
xu6_33   u6_33   gate u6_34   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=64
xu6_34   u6_34   gate u6_35   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=64
xu6_35   u6_35   gate u6_36   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=64
xu6_36   u6_36   gate u6_37   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=64
xu6_37   u6_37   gate u6_38   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=64
xu6_38   u6_38   gate u6_39   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=64
xu6_39   u6_39   gate vss     vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=64

* bit 7
xu7_00   d7      gate u7_1    vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=128
xu7_01   u7_1    gate u7_2    vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=128
xu7_02   u7_2    gate u7_3    vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=128
xu7_03   u7_3    gate u7_4    vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=128
xu7_04   u7_4    gate u7_5    vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=128
xu7_05   u7_5    gate u7_6    vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=128
xu7_06   u7_6    gate u7_7    vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=128
xu7_07   u7_7    gate u7_8    vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=128
xu7_08   u7_8    gate u7_9    vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=128
xu7_09   u7_9    gate u7_10   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=128
xu7_10   u7_10   gate u7_11   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=128
xu7_11   u7_11   gate u7_12   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=128
xu7_12   u7_12   gate u7_13   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=128
xu7_13   u7_13   gate u7_14   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=128
xu7_14   u7_14   gate u7_15   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=128
xu7_15   u7_15   gate u7_16   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=128
xu7_16   u7_16   gate u7_17   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=128
xu7_17   u7_17   gate u7_18   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=128
xu7_18   u7_18   gate u7_19   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=128
xu7_19   u7_19   gate u7_20   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=128
xu7_20   u7_20   gate u7_21   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=128
xu7_21   u7_21   gate u7_22   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=128
xu7_22   u7_22   gate u7_23   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=128
xu7_23   u7_23   gate u7_24   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=128
xu7_24   u7_24   gate u7_25   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=128
xu7_25   u7_25   gate u7_26   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=128
xu7_26   u7_26   gate u7_27   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=128
xu7_27   u7_27   gate u7_28   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=128
xu7_28   u7_28   gate u7_29   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=128
xu7_29   u7_29   gate u7_30   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=128
xu7_30   u7_30   gate u7_31   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=128
xu7_31   u7_31   gate u7_32   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=128
xu7_32   u7_32   gate u7_33   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=128
xu7_33   u7_33   gate u7_34   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=128
xu7_34   u7_34   gate u7_35   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=128
xu7_35   u7_35   gate u7_36   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=128
xu7_36   u7_36   gate u7_37   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=128
xu7_37   u7_37   gate u7_38   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=128
xu7_38   u7_38   gate u7_39   vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=128
xu7_39   u7_39   gate vss     vss sg13_lv_nmos w=11.52u l=0.13u ng=12 m=128

* ------------------------------------------------------------------------------
* steering pairs
* ------------------------------------------------------------------------------
* 1/0.5 per unit: low threshold, so the switch conducts with its source near
* 0.7 V at 1.08 V; kept narrow because its drain capacitance on vr feeds the
* sensor path
xon0     vs      b0   d0      vss sg13_lv_nmos w=1u l=0.5u ng=1 m=1
xoff0    vdd     bn0  d0      vss sg13_lv_nmos w=1u l=0.5u ng=1 m=1
xon1     vs      b1   d1      vss sg13_lv_nmos w=1u l=0.5u ng=1 m=2
xoff1    vdd     bn1  d1      vss sg13_lv_nmos w=1u l=0.5u ng=1 m=2
xon2     vs      b2   d2      vss sg13_lv_nmos w=1u l=0.5u ng=1 m=4
xoff2    vdd     bn2  d2      vss sg13_lv_nmos w=1u l=0.5u ng=1 m=4
xon3     vs      b3   d3      vss sg13_lv_nmos w=1u l=0.5u ng=1 m=8
xoff3    vdd     bn3  d3      vss sg13_lv_nmos w=1u l=0.5u ng=1 m=8
xon4     vs      b4   d4      vss sg13_lv_nmos w=1u l=0.5u ng=1 m=16
xoff4    vdd     bn4  d4      vss sg13_lv_nmos w=1u l=0.5u ng=1 m=16
xon5     vs      b5   d5      vss sg13_lv_nmos w=1u l=0.5u ng=1 m=32
xoff5    vdd     bn5  d5      vss sg13_lv_nmos w=1u l=0.5u ng=1 m=32
xon6     vs      b6   d6      vss sg13_lv_nmos w=1u l=0.5u ng=1 m=64
xoff6    vdd     bn6  d6      vss sg13_lv_nmos w=1u l=0.5u ng=1 m=64
xon7     vs      b7   d7      vss sg13_lv_nmos w=1u l=0.5u ng=1 m=128
xoff7    vdd     bn7  d7      vss sg13_lv_nmos w=1u l=0.5u ng=1 m=128

* ------------------------------------------------------------------------------
* wire loads
* ------------------------------------------------------------------------------
cgate    gate    vss  0.5p
cref     dref    vss  10f
cd0      d0      vss  5f
cd1      d1      vss  5f
cd2      d2      vss  5f
cd3      d3      vss  5f
cd4      d4      vss  10f
cd5      d5      vss  10f
cd6      d6      vss  10f
cd7      d7      vss  10f

.ends sink_array
