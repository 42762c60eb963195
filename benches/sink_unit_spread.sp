* ------------------------------------------------------------------------------
* sink_unit_spread.sp  spread of sink units and groups of units
* ------------------------------------------------------------------------------

* supply and bench levels
vsupply vdd   0 {vdd}
vgate   gate  0 0.15
vforce  force 0 0.70

* 128 units of the per-unit view in eight groups of 1, 2, 4 ... 64 and 1
* units, each group's drains forced at 0.70 V through its own meter
vgroup0 force drain0 0
xunit000 drain0 gate 0 sink_unit
vgroup1 force drain1 0
xunit001 drain1 gate 0 sink_unit
xunit002 drain1 gate 0 sink_unit
vgroup2 force drain2 0
xunit003 drain2 gate 0 sink_unit
xunit004 drain2 gate 0 sink_unit
xunit005 drain2 gate 0 sink_unit
xunit006 drain2 gate 0 sink_unit
vgroup3 force drain3 0
xunit007 drain3 gate 0 sink_unit
xunit008 drain3 gate 0 sink_unit
xunit009 drain3 gate 0 sink_unit
xunit010 drain3 gate 0 sink_unit
xunit011 drain3 gate 0 sink_unit
xunit012 drain3 gate 0 sink_unit
xunit013 drain3 gate 0 sink_unit
xunit014 drain3 gate 0 sink_unit
vgroup4 force drain4 0
xunit015 drain4 gate 0 sink_unit
xunit016 drain4 gate 0 sink_unit
xunit017 drain4 gate 0 sink_unit
xunit018 drain4 gate 0 sink_unit
xunit019 drain4 gate 0 sink_unit
xunit020 drain4 gate 0 sink_unit
xunit021 drain4 gate 0 sink_unit
xunit022 drain4 gate 0 sink_unit
xunit023 drain4 gate 0 sink_unit
xunit024 drain4 gate 0 sink_unit
xunit025 drain4 gate 0 sink_unit
xunit026 drain4 gate 0 sink_unit
xunit027 drain4 gate 0 sink_unit
xunit028 drain4 gate 0 sink_unit
xunit029 drain4 gate 0 sink_unit
xunit030 drain4 gate 0 sink_unit
vgroup5 force drain5 0
xunit031 drain5 gate 0 sink_unit
xunit032 drain5 gate 0 sink_unit
xunit033 drain5 gate 0 sink_unit
xunit034 drain5 gate 0 sink_unit
xunit035 drain5 gate 0 sink_unit
xunit036 drain5 gate 0 sink_unit
xunit037 drain5 gate 0 sink_unit
xunit038 drain5 gate 0 sink_unit
xunit039 drain5 gate 0 sink_unit
xunit040 drain5 gate 0 sink_unit
xunit041 drain5 gate 0 sink_unit
xunit042 drain5 gate 0 sink_unit
xunit043 drain5 gate 0 sink_unit
xunit044 drain5 gate 0 sink_unit
xunit045 drain5 gate 0 sink_unit
xunit046 drain5 gate 0 sink_unit
xunit047 drain5 gate 0 sink_unit
xunit048 drain5 gate 0 sink_unit
xunit049 drain5 gate 0 sink_unit
xunit050 drain5 gate 0 sink_unit
xunit051 drain5 gate 0 sink_unit
xunit052 drain5 gate 0 sink_unit
xunit053 drain5 gate 0 sink_unit
xunit054 drain5 gate 0 sink_unit
xunit055 drain5 gate 0 sink_unit
xunit056 drain5 gate 0 sink_unit
xunit057 drain5 gate 0 sink_unit
xunit058 drain5 gate 0 sink_unit
xunit059 drain5 gate 0 sink_unit
xunit060 drain5 gate 0 sink_unit
xunit061 drain5 gate 0 sink_unit
xunit062 drain5 gate 0 sink_unit
vgroup6 force drain6 0
xunit063 drain6 gate 0 sink_unit
xunit064 drain6 gate 0 sink_unit
xunit065 drain6 gate 0 sink_unit
xunit066 drain6 gate 0 sink_unit
xunit067 drain6 gate 0 sink_unit
xunit068 drain6 gate 0 sink_unit
xunit069 drain6 gate 0 sink_unit
xunit070 drain6 gate 0 sink_unit
xunit071 drain6 gate 0 sink_unit
xunit072 drain6 gate 0 sink_unit
xunit073 drain6 gate 0 sink_unit
xunit074 drain6 gate 0 sink_unit
xunit075 drain6 gate 0 sink_unit
xunit076 drain6 gate 0 sink_unit
xunit077 drain6 gate 0 sink_unit
xunit078 drain6 gate 0 sink_unit
xunit079 drain6 gate 0 sink_unit
xunit080 drain6 gate 0 sink_unit
xunit081 drain6 gate 0 sink_unit
xunit082 drain6 gate 0 sink_unit
xunit083 drain6 gate 0 sink_unit
xunit084 drain6 gate 0 sink_unit
xunit085 drain6 gate 0 sink_unit
xunit086 drain6 gate 0 sink_unit
xunit087 drain6 gate 0 sink_unit
xunit088 drain6 gate 0 sink_unit
xunit089 drain6 gate 0 sink_unit
xunit090 drain6 gate 0 sink_unit
xunit091 drain6 gate 0 sink_unit
xunit092 drain6 gate 0 sink_unit
xunit093 drain6 gate 0 sink_unit
xunit094 drain6 gate 0 sink_unit
xunit095 drain6 gate 0 sink_unit
xunit096 drain6 gate 0 sink_unit
xunit097 drain6 gate 0 sink_unit
xunit098 drain6 gate 0 sink_unit
xunit099 drain6 gate 0 sink_unit
xunit100 drain6 gate 0 sink_unit
xunit101 drain6 gate 0 sink_unit
xunit102 drain6 gate 0 sink_unit
xunit103 drain6 gate 0 sink_unit
xunit104 drain6 gate 0 sink_unit
xunit105 drain6 gate 0 sink_unit
xunit106 drain6 gate 0 sink_unit
xunit107 drain6 gate 0 sink_unit
xunit108 drain6 gate 0 sink_unit
xunit109 drain6 gate 0 sink_unit
xunit110 drain6 gate 0 sink_unit
xunit111 drain6 gate 0 sink_unit
xunit112 drain6 gate 0 sink_unit
xunit113 drain6 gate 0 sink_unit
xunit114 drain6 gate 0 sink_unit
xunit115 drain6 gate 0 sink_unit
xunit116 drain6 gate 0 sink_unit
xunit117 drain6 gate 0 sink_unit
xunit118 drain6 gate 0 sink_unit
xunit119 drain6 gate 0 sink_unit
xunit120 drain6 gate 0 sink_unit
xunit121 drain6 gate 0 sink_unit
xunit122 drain6 gate 0 sink_unit
xunit123 drain6 gate 0 sink_unit
xunit124 drain6 gate 0 sink_unit
xunit125 drain6 gate 0 sink_unit
xunit126 drain6 gate 0 sink_unit
vgroup7 force drain7 0
xunit127 drain7 gate 0 sink_unit

.control
set num_threads=1

* gate from weak inversion up, each point starting from the one before
dc vgate 0.15 0.85 0.005
let total = i(vgroup0) + i(vgroup1) + i(vgroup2) + i(vgroup3) + i(vgroup4) + i(vgroup5) + i(vgroup6) + i(vgroup7)
let mean = total / 128

* r1k: a unit at 0.75 Iu, a 128th of the sink reference current
let target_r1k = 6 * 16 * 0.7 / (144 * 1000) / 128
meas dc gate_r1k when mean=$&target_r1k
let share0 = i(vgroup0) / (1 * mean)
meas dc s0_r1k find share0 at=$&gate_r1k
let group0_dev_pct_r1k = 100 * (s0_r1k - 1)
let share1 = i(vgroup1) / (2 * mean)
meas dc s1_r1k find share1 at=$&gate_r1k
let group1_dev_pct_r1k = 100 * (s1_r1k - 1)
let share2 = i(vgroup2) / (4 * mean)
meas dc s2_r1k find share2 at=$&gate_r1k
let group2_dev_pct_r1k = 100 * (s2_r1k - 1)
let share3 = i(vgroup3) / (8 * mean)
meas dc s3_r1k find share3 at=$&gate_r1k
let group3_dev_pct_r1k = 100 * (s3_r1k - 1)
let share4 = i(vgroup4) / (16 * mean)
meas dc s4_r1k find share4 at=$&gate_r1k
let group4_dev_pct_r1k = 100 * (s4_r1k - 1)
let share5 = i(vgroup5) / (32 * mean)
meas dc s5_r1k find share5 at=$&gate_r1k
let group5_dev_pct_r1k = 100 * (s5_r1k - 1)
let share6 = i(vgroup6) / (64 * mean)
meas dc s6_r1k find share6 at=$&gate_r1k
let group6_dev_pct_r1k = 100 * (s6_r1k - 1)
let share7 = i(vgroup7) / (1 * mean)
meas dc s7_r1k find share7 at=$&gate_r1k
let group7_dev_pct_r1k = 100 * (s7_r1k - 1)
print group0_dev_pct_r1k group1_dev_pct_r1k group2_dev_pct_r1k group3_dev_pct_r1k group4_dev_pct_r1k group5_dev_pct_r1k group6_dev_pct_r1k group7_dev_pct_r1k

* r10k: a unit at 0.75 Iu, a 128th of the sink reference current
let target_r10k = 6 * 16 * 0.7 / (144 * 10000) / 128
meas dc gate_r10k when mean=$&target_r10k
let share0 = i(vgroup0) / (1 * mean)
meas dc s0_r10k find share0 at=$&gate_r10k
let group0_dev_pct_r10k = 100 * (s0_r10k - 1)
let share1 = i(vgroup1) / (2 * mean)
meas dc s1_r10k find share1 at=$&gate_r10k
let group1_dev_pct_r10k = 100 * (s1_r10k - 1)
let share2 = i(vgroup2) / (4 * mean)
meas dc s2_r10k find share2 at=$&gate_r10k
let group2_dev_pct_r10k = 100 * (s2_r10k - 1)
let share3 = i(vgroup3) / (8 * mean)
meas dc s3_r10k find share3 at=$&gate_r10k
let group3_dev_pct_r10k = 100 * (s3_r10k - 1)
let share4 = i(vgroup4) / (16 * mean)
meas dc s4_r10k find share4 at=$&gate_r10k
let group4_dev_pct_r10k = 100 * (s4_r10k - 1)
let share5 = i(vgroup5) / (32 * mean)
meas dc s5_r10k find share5 at=$&gate_r10k
let group5_dev_pct_r10k = 100 * (s5_r10k - 1)
let share6 = i(vgroup6) / (64 * mean)
meas dc s6_r10k find share6 at=$&gate_r10k
let group6_dev_pct_r10k = 100 * (s6_r10k - 1)
let share7 = i(vgroup7) / (1 * mean)
meas dc s7_r10k find share7 at=$&gate_r10k
let group7_dev_pct_r10k = 100 * (s7_r10k - 1)
print group0_dev_pct_r10k group1_dev_pct_r10k group2_dev_pct_r10k group3_dev_pct_r10k group4_dev_pct_r10k group5_dev_pct_r10k group6_dev_pct_r10k group7_dev_pct_r10k

* r100k: a unit at 0.75 Iu, a 128th of the sink reference current
let target_r100k = 6 * 16 * 0.7 / (144 * 100000) / 128
meas dc gate_r100k when mean=$&target_r100k
let share0 = i(vgroup0) / (1 * mean)
meas dc s0_r100k find share0 at=$&gate_r100k
let group0_dev_pct_r100k = 100 * (s0_r100k - 1)
let share1 = i(vgroup1) / (2 * mean)
meas dc s1_r100k find share1 at=$&gate_r100k
let group1_dev_pct_r100k = 100 * (s1_r100k - 1)
let share2 = i(vgroup2) / (4 * mean)
meas dc s2_r100k find share2 at=$&gate_r100k
let group2_dev_pct_r100k = 100 * (s2_r100k - 1)
let share3 = i(vgroup3) / (8 * mean)
meas dc s3_r100k find share3 at=$&gate_r100k
let group3_dev_pct_r100k = 100 * (s3_r100k - 1)
let share4 = i(vgroup4) / (16 * mean)
meas dc s4_r100k find share4 at=$&gate_r100k
let group4_dev_pct_r100k = 100 * (s4_r100k - 1)
let share5 = i(vgroup5) / (32 * mean)
meas dc s5_r100k find share5 at=$&gate_r100k
let group5_dev_pct_r100k = 100 * (s5_r100k - 1)
let share6 = i(vgroup6) / (64 * mean)
meas dc s6_r100k find share6 at=$&gate_r100k
let group6_dev_pct_r100k = 100 * (s6_r100k - 1)
let share7 = i(vgroup7) / (1 * mean)
meas dc s7_r100k find share7 at=$&gate_r100k
let group7_dev_pct_r100k = 100 * (s7_r100k - 1)
print group0_dev_pct_r100k group1_dev_pct_r100k group2_dev_pct_r100k group3_dev_pct_r100k group4_dev_pct_r100k group5_dev_pct_r100k group6_dev_pct_r100k group7_dev_pct_r100k

.endc
.end
