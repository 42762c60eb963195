* ------------------------------------------------------------------------------
* coarse_array.spice  coarse PMOS current-steering array
* ------------------------------------------------------------------------------
.subckt coarse_array vdd vss gate vr vs feed b0 b1 b2 b3 b4 b5 b6 b7 bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7

* reference, 64 units
* 30 um2 a unit for 0.18 % sigma at 100 kOhm; L = 3 um lifts the gate line off VDD at ff_hot
xref  dref gate vdd vdd sg13_lv_pmos w=10u l=3u ng=1 m=64
* replica of the unit switch, always on, so VR sees the drop of the units
xrsw  vr   vss  dref vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=64

* sink reference feed, 96 units, 6 IREF: the sink DAC's reference current
* taken as coarse units off this gate line, so that the sink-to-coarse ratio
* holds no mirror that only one side passes. The splitter, the coarse
* reference and the coarse op-amp's offset are common to both sides; the feed
* against the array is left. The feed's drain is the sink reference drain,
* which the sink op-amp holds at VS, so the feed sits where the units sit,
* within that op-amp's offset: 65.9 mV at 100 kOhm ff_hot, which costs the
* ratio about 0.10 % there through the feed's output resistance (ratio
* bench, and a scratch copy with the feed's drain held at VS).
xfeed dfeed gate vdd  vdd sg13_lv_pmos w=10u l=3u ng=1 m=96
* replica of the unit switch, always on
xfsw  feed  vss  dfeed vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=96

* binary units
xu0   d0   gate vdd vdd sg13_lv_pmos w=10u l=3u ng=1 m=1
xu1   d1   gate vdd vdd sg13_lv_pmos w=10u l=3u ng=1 m=2
xu2   d2   gate vdd vdd sg13_lv_pmos w=10u l=3u ng=1 m=4
xu3   d3   gate vdd vdd sg13_lv_pmos w=10u l=3u ng=1 m=8
xu4   d4   gate vdd vdd sg13_lv_pmos w=10u l=3u ng=1 m=16
xu5   d5   gate vdd vdd sg13_lv_pmos w=10u l=3u ng=1 m=32
xu6   d6   gate vdd vdd sg13_lv_pmos w=10u l=3u ng=1 m=64
xu7   d7   gate vdd vdd sg13_lv_pmos w=10u l=3u ng=1 m=128

* steering pairs
* 2/0.13 per unit: about 15 mV of drop at 4.9 uA, ss_cold
xon0  vs   bn0  d0  vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xoff0 vss  b0  d0  vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xon1  vs   bn1  d1  vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=2
xoff1 vss  b1  d1  vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=2
xon2  vs   bn2  d2  vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=4
xoff2 vss  b2  d2  vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=4
xon3  vs   bn3  d3  vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=8
xoff3 vss  b3  d3  vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=8
xon4  vs   bn4  d4  vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=16
xoff4 vss  b4  d4  vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=16
xon5  vs   bn5  d5  vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=32
xoff5 vss  b5  d5  vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=32
xon6  vs   bn6  d6  vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=64
xoff6 vss  b6  d6  vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=64
xon7  vs   bn7  d7  vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=128
xoff7 vss  b7  d7  vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=128

.ends coarse_array
