* ------------------------------------------------------------------------------
* comparator.sp  hysteresis comparator trip points and delay
* ------------------------------------------------------------------------------

* supplies
vsupply  vdd   0  {vdd}
vaux     vdda  0  {vdd}
iref_in  vdda  ibias  {16 * 0.7 / (144 * r0)}

* sensor node: ramps of 0.1 mV/us, then an overdrive step
vramp    ramp  0     pwl(0 0.690 20u 0.690 220u 0.710 240u 0.710 440u 0.690)
vstep    src   ramp  pulse(0 0.0235 480u 5n 5n 40u 1)
r_vs     src   vs    1k
c_vs     vs    0     1p

* reference
vref_src vref_s 0    0.70
r_vref   vref_s vref 1k
c_vref   vref   0    1p

xdut vdd 0 vs vref ibias cmp comparator_hyst
xbuf cmp_buf cmp vdda 0 sg13g2_buf_1
bhalf half 0 v = v(vdd) / 2

.control

* trip points from the ramps
tran 20n 470u
meas tran vs_up   find v(vs) when v(cmp)=v(half) rise=1 from=10u
meas tran vs_down find v(vs) when v(cmp)=v(half) fall=1 from=230u
meas tran idd     avg i(vsupply) from=450u to=470u
let trip_up   = 1000 * (vs_up - 0.70)
let trip_down = 1000 * (vs_down - 0.70)
let hyst      = trip_up - trip_down
let idd_ua    = -1e6 * idd
echo trip_up_mv = $&trip_up
echo trip_down_mv = $&trip_down
echo hysteresis_mv = $&hyst
echo idd_ua = $&idd_ua

* step to 10 mV past the up trip point
* The second run repeats the ramps, since the step height rests on the trip
* point that the first run measured.
let amp = vs_up - 0.690 + 0.010
alter @vstep[pulse] = [ 0 $&amp 480u 5n 5n 40u 1 ]
let vmid = 0.690 + amp / 2
set vmid = $&vmid
tran 20n 500u
meas tran t_in  when v(vs)=$vmid rise=1 from=479u
meas tran t_out when v(cmp)=v(half) rise=1 from=479u
let delay_ns = 1e9 * (t_out - t_in)
echo delay_ns = $&delay_ns
.endc
.end
