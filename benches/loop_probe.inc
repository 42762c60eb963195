* ------------------------------------------------------------------------------
* loop_probe.inc  return ratio by Tian's two injections
* ------------------------------------------------------------------------------
* The including deck names the first-stage output loop_out and the driven
* side of the break loop_gate. It sets loop_transient to 1 for the closed-loop
* step, whose size and start are loop_step and loop_delay. A node that needs
* holding for the operating point connects to loop_hold, with its DC value on
* loop_hold_ref. The hold inductor is loop_hold_l during the frequency sweep and
* drops to 1 kH for the step, since a larger one stalls the first time step.

* ------------------------------------------------------------------------------
* break
* ------------------------------------------------------------------------------
vloop_a loop_out  loop_j 0
vloop_z loop_gate loop_j dc 0 ac 1
iloop_z 0         loop_j dc 0 ac 0 pulse(0 {loop_step} {loop_delay} {loop_delay / 10} {loop_delay / 10} 1 2)
lloop_h loop_hold loop_hold_ref {loop_hold_l}
vloop_f loop_flag 0 {loop_transient}
rloop_f loop_flag 0 1meg

* ------------------------------------------------------------------------------
* measurement
* ------------------------------------------------------------------------------
.control
set loop_ok = 1

* voltage injection, then current injection
ac dec 20 1 1g
alter @vloop_z[acmag] = 0
alter @iloop_z[acmag] = 1
ac dec 20 1 1g

* Middlebrook's combination of the two runs:
* T = (Tv Ti - 1) / (Tv + Ti + 2), Tv = -v(out) / v(gate), Ti = i(out) / i(gate)
let loop_tv = -ac1.v(loop_out) / ac1.v(loop_gate)
let loop_ti = ac2.i(vloop_a) / ac2.i(vloop_z)
let loop_t  = (loop_tv * loop_ti - 1) / (loop_tv + loop_ti + 2)
let loop_db = db(loop_t)
let loop_re_t = real(loop_t)
let loop_im_t = imag(loop_t)

* A loop whose low-frequency return ratio is not positive and real feeds back
* with the wrong sign. No margin is printed for it, so the row fails.
let loop_re = real(loop_t[0])
if loop_re <= 0
  echo loop_error: return ratio has the wrong sign at low frequency
  set loop_ok = 0
end
let dc_gain_db = loop_db[0]
if dc_gain_db <= 0
  echo loop_error: no loop gain at low frequency
  set loop_ok = 0
end

if $loop_ok = 1
  meas ac loop_ugf when loop_db=0 fall=1
  meas ac loop_re_x find loop_re_t at=loop_ugf
  meas ac loop_im_x find loop_im_t at=loop_ugf
  * principal phase at the crossover, so that an unwrapping slip elsewhere in
  * the sweep cannot shift the margin by 360 degrees; a lag past 180 degrees
  * reads as a negative margin
  let loop_phase = ph(loop_re_x + j(loop_im_x)) * 180 / pi
  let pm_deg = 180 + loop_phase
  if pm_deg > 180
    let pm_deg = pm_deg - 360
  end
  let ugf_hz = loop_ugf
  print dc_gain_db
  print pm_deg
  print ugf_hz
  * return ratio for the datasheet's figure
  let loop_phase_deg = ph(loop_t) * 180 / pi
  set wr_singlescale
  set wr_vecnames
  wrdata loop_ac.txt loop_db loop_phase_deg

  let loop_do_tran = @vloop_f[dc]
  if loop_do_tran > 0.5
    * closed-loop step: the current returned by the first stage settles to the
    * injected step with the overshoot of T / (1 + T)
    let loop_tstop = 6 / loop_ugf + 2 * @iloop_z[pulse][2]
    * Time steps of at most a 500th of the run: the coarse loop at 1 kOhm
    * ff_hot, Rs/R0 = 4, overshoots by 16.33 % against 16.31 % with a 1000th,
    * in 0.6 to 0.9 of the time (three loop points of the whole run at 5691b89
    * run alone with ngspice; schematic blocks with the extracted coarse DAC).
    * The print step stays at a 1000th, since the first time step follows it:
    * with both at a 500th the source loop at 1 kOhm ff_hot, Rs/R0 = 0.25,
    * stopped on a time step too small at 77 ps.
    let loop_tmax  = loop_tstop / 500
    let loop_tprint = loop_tstop / 1000
    let loop_amp   = @iloop_z[pulse][1]
    let loop_td    = @iloop_z[pulse][2]
    let loop_edge  = @iloop_z[pulse][3]
    * vectors stay in this plot, so the transients read them as variables
    set loop_tstop = $&loop_tstop
    set loop_tmax  = $&loop_tmax
    set loop_tprint = $&loop_tprint
    set loop_amp   = $&loop_amp
    set loop_td    = $&loop_td
    set loop_edge  = $&loop_edge
    alter @lloop_h[inductance] = 1e3
    * A shunt of 1 TOhm on every node for the transients alone, 1 pA a volt
    * against a DAC unit's 49 nA at 100 kOhm. With the sink
    * reference fed from the coarse DAC, the source loop at 1 kOhm tt,
    * Rs/R0 = 0.25, stopped on a time step too small at 31 ps and the coarse
    * loop at 1 kOhm ss_cold, Rs/R0 = 0.25, at 4.4 us, both at the splitter's
    * coarse mirror drain; halving both time steps moved the stop to other
    * points. With the shunt both run, and their overshoots move by 0.006 and
    * 0.0005 points (run alone with ngspice; schematic blocks with the
    * extracted coarse DAC).
    option rshunt=1e12

    * The same transient without the step comes first, and its current is
    * subtracted, because the operating point of a DAC bench drifts by tens
    * of steps over the run.
    alter @iloop_z[pulse] = [ 0 0 $loop_td $loop_edge $loop_edge 1 2 ]
    tran $loop_tprint $loop_tstop 0 $loop_tmax
    linearize i(vloop_a)
    let loop_rest = i(vloop_a)
    set loop_rest_plot = $curplot
    alter @iloop_z[pulse] = [ 0 $loop_amp $loop_td $loop_edge $loop_edge 1 2 ]
    tran $loop_tprint $loop_tstop 0 $loop_tmax
    linearize i(vloop_a)

    * the first stage already supplies the gate leakage at rest
    let loop_resp  = -(i(vloop_a) - {$loop_rest_plot}.loop_rest) / $loop_amp
    let loop_final = loop_resp[length(loop_resp) - 1]
    let loop_quiet = abs(loop_resp) * (time gt $loop_td / 2) * (time lt $loop_td)
    let loop_after = loop_resp * (time gt $loop_td)
    if vecmax(loop_quiet) < 0.05
      let overshoot_pct = 100 * (vecmax(loop_after) - loop_final) / loop_final
      print overshoot_pct
    else
      echo loop_error: the transient did not start at rest
    end
  end
end
.endc
