controller smoke test: d_cosim controller against an ideal plant
* ------------------------------------------------------------------------------
* controller_smoke.cir  controller in d_cosim against an ideal plant
* ------------------------------------------------------------------------------
* The plant turns the codes into VS = 0.7 V * ratio * (C + 3 P - 0.75 N) / x0,
* so a ratio of 1 lands the coarse search near x0. Run it from a folder that
* holds controller_cosim.vvp.

.param vdd   = 1.2
.param x0    = 143.4
.param tstep = 1400u
.param tback = 4400u

* ------------------------------------------------------------------------------
* clock, reset and references
* ------------------------------------------------------------------------------
vclk   clk_a 0 pulse(0 {vdd} 5u 3n 3n 4.997u 10u)
vreset rst_a 0 pwl(0 0 22u 0 22.003u {vdd})
vref   vref  0 0.70
vhi    vhi   0 0.72
vlo    vlo   0 0.68

* ------------------------------------------------------------------------------
* plant: Rs/R0 steps from 1 to 4, then to 0.25
* ------------------------------------------------------------------------------
vratio ratio 0 pwl(0 1 {tstep} 1 {tstep+1u} 4 {tback} 4 {tback+1u} 0.25)

bcoarse coarse_code 0 v = (1*v(coarse0) + 2*v(coarse1) + 4*v(coarse2) + 8*v(coarse3) + 16*v(coarse4) + 32*v(coarse5) + 64*v(coarse6) + 128*v(coarse7)) / {vdd}
bsource source_code 0 v = (1*v(source0) + 2*v(source1) + 4*v(source2) + 8*v(source3) + 16*v(source4) + 32*v(source5) + 64*v(source6) + 128*v(source7)) / {vdd}
bsink   sink_code   0 v = (1*v(sink0) + 2*v(sink1) + 4*v(sink2) + 8*v(sink3) + 16*v(sink4) + 32*v(sink5) + 64*v(sink6) + 128*v(sink7)) / {vdd}

bvs vs_ideal 0 v = max(0, min({vdd}, 0.7 * v(ratio) * (v(coarse_code) + 3 * v(source_code) - 0.75 * v(sink_code)) / {x0}))
rvs vs_ideal vs 10k
cvs vs 0 2p

* ------------------------------------------------------------------------------
* comparators: 7 mV hysteresis on cmp, plain window edges
* ------------------------------------------------------------------------------
ahyst %vd(vs vref) cmp_a schmitt
.model schmitt hyst(in_low=-0.1m in_high=0.1m hyst=3.5m out_lower_limit=0 out_upper_limit=1 input_domain=0.01 fraction=true)

aclock  [clk_a rst_a]                 [clk_d rst_d]     logic_in
acmp    [cmp_a]                       [cmp_d]           hyst_out
awindow [%vd(vs vhi) %vd(vlo vs)]     [above_d below_d] window_edge
.model logic_in    adc_bridge(in_low=0.6 in_high=0.6)
.model hyst_out    adc_bridge(in_low=0.5 in_high=0.5)
.model window_edge adc_bridge(in_low=0 in_high=0)

* ------------------------------------------------------------------------------
* controller
* ------------------------------------------------------------------------------
acontrol [clk_d rst_d cmp_d above_d below_d]
+ [coarse7_d coarse6_d coarse5_d coarse4_d coarse3_d coarse2_d coarse1_d coarse0_d source7_d source6_d source5_d source4_d source3_d source2_d source1_d source0_d sink7_d sink6_d sink5_d sink4_d sink3_d sink2_d sink1_d sink0_d track_d overrange_d done_d gas_d] controller
.model controller d_cosim(simulation="ivlng" sim_args=["controller_cosim.vvp"])

abridge [coarse7_d coarse6_d coarse5_d coarse4_d coarse3_d coarse2_d coarse1_d coarse0_d source7_d source6_d source5_d source4_d source3_d source2_d source1_d source0_d sink7_d sink6_d sink5_d sink4_d sink3_d sink2_d sink1_d sink0_d track_d overrange_d done_d gas_d]
+ [coarse7 coarse6 coarse5 coarse4 coarse3 coarse2 coarse1 coarse0 source7 source6 source5 source4 source3 source2 source1 source0 sink7 sink6 sink5 sink4 sink3 sink2 sink1 sink0 track overrange done gas] logic_out
.model logic_out dac_bridge(out_low=0 out_high=1.2 t_rise=3n t_fall=3n)

* ------------------------------------------------------------------------------
* run
* ------------------------------------------------------------------------------
.control
save v(vs) v(track) v(overrange) v(coarse_code) v(done) v(gas)
tran 100n 5800u
meas tran track_search  find v(track)       at=250u
meas tran track_hold    find v(track)       at=1395u
meas tran coarse_hold   find v(coarse_code) at=1395u
meas tran overrange_end find v(overrange)   at=5790u
meas tran gas_rise      when v(gas)=0.6  rise=1
meas tran done_rise     when v(done)=0.6 rise=1
quit
.endc

.end
