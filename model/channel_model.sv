// ------------------------------------------------------------------------------
// channel_model.sv  real-number model of the analog channel
// ------------------------------------------------------------------------------
`timescale 1ns / 1ps

module channel_model #(
    parameter string PARAMS  = "model_params.txt",
    parameter real   STEP_NS = 50.0
) (
    input  logic [7:0] coarse,
    input  logic [7:0] source,
    input  logic [7:0] sink,
    input  logic       track,
    output logic       cmp,
    output logic       above,
    output logic       below
);

  // sensor and IREF setting, set by the testbench at any time
  real rs_ohm     = 1.0e4;
  real r0_setting = 1.0e4;

  real vref;
  real vs;

  // ----------------------------------------------------------------------------
  // blocks
  // ----------------------------------------------------------------------------
  dac         coarse_dac ();
  dac         source_dac ();
  dac         sink_dac ();
  sensor_node node ();
  comparator  tracker (.out(cmp));
  window      detector (.above(above), .below(below));

  // ----------------------------------------------------------------------------
  // parameter file
  // ----------------------------------------------------------------------------
  string names[$];
  real   values[$];
  bit    loaded = 1'b0;

  function automatic real lookup(input string name);
    foreach (names[index])
      if (names[index] == name) return values[index];
    $fatal(1, "channel_model: %s holds no %s", PARAMS, name);
    return 0.0;
  endfunction

  task automatic read_parameters;
    integer file, count;
    string line, name, rest;
    real value;
    file = $fopen(PARAMS, "r");
    if (file == 0) $fatal(1, "channel_model: parameter file %s not found", PARAMS);
    while (!$feof(file)) begin
      line = "";
      void'($fgets(line, file));
      if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
      // a third item is text left after the number
      count = $sscanf(line, "%s = %f %s", name, value, rest);
      if (count != 2) $fatal(1, "channel_model: garbled line in %s: %s", PARAMS, line);
      names.push_back(name);
      values.push_back(value);
    end
    $fclose(file);
  endtask

  // IREF settings, one for each half-decade of R0
  localparam int SETTINGS = 5;
  bit present [0:SETTINGS-1];

  function automatic string decade_name(input integer decade);
    case (decade)
      0: return "r1k";
      1: return "r3k";
      2: return "r10k";
      3: return "r31k";
      default: return "r100k";
    endcase
  endfunction

  function automatic bit holds(input string name);
    foreach (names[index])
      if (names[index] == name) return 1'b1;
    return 1'b0;
  endfunction

  task automatic configure_dacs(input integer decade);
    string suffix;
    integer b;
    suffix = decade_name(decade);
    coarse_dac.full_scale[decade] = lookup({"coarse_full_", suffix});
    coarse_dac.slope[decade]      = lookup({"coarse_slope_", suffix});
    source_dac.full_scale[decade] = lookup({"source_full_", suffix});
    source_dac.slope[decade]      = lookup({"source_slope_", suffix});
    sink_dac.full_scale[decade]   = lookup({"sink_full_", suffix});
    sink_dac.slope[decade]        = lookup({"sink_slope_", suffix});
    // off-switch leakage, zero where the block runs give none
    coarse_dac.off_current[decade] = optional({"coarse_off_", suffix});
    source_dac.off_current[decade] = optional({"source_off_", suffix});
    sink_dac.off_current[decade]   = optional({"sink_off_", suffix});

    for (b = 0; b < 8; b++) begin
      coarse_dac.bit_sigma[decade][b] = spread($sformatf("coarse_bit%0d_sigma_%s", b, suffix));
      source_dac.bit_sigma[decade][b] = spread($sformatf("source_bit%0d_sigma_%s", b, suffix));
      sink_dac.bit_sigma[decade][b]   = spread($sformatf("sink_bit%0d_sigma_%s", b, suffix));
    end

    // The sink full scale holds no array mismatch where its reference spread
    // is given, so its units are drawn against their own reference.
    sink_dac.per_unit[decade] = holds({"sink_ref_sigma_", suffix});
    if (sink_dac.per_unit[decade]) sink_dac.ref_sigma[decade] = spread({"sink_ref_sigma_", suffix});
  endtask

  function automatic real optional(input string name);
    return holds(name) ? lookup(name) : 0.0;
  endfunction

  function automatic real spread(input string name);
    real value;
    value = lookup(name);
    if (!(value >= 0.0 && value < 0.2)) $fatal(1, "channel_model: %s = %g in %s is no spread", name, value, PARAMS);
    return value;
  endfunction

  // ----------------------------------------------------------------------------
  // random streams
  // ----------------------------------------------------------------------------
  // $dist_normal steps one 32-bit generator, x -> 69069 x + 1, on its seed,
  // so consecutive seeds give nearly the same first draw. Stream k (DAC index
  // + 3 x sample seed) therefore starts STREAM_STEPS states after stream
  // k - 1 on that generator's one cycle. A DAC takes about 120 states for
  // its five settings, so no two streams share a state for sample seeds
  // below 2^32 / (3 x STREAM_STEPS), about 21,800.
  localparam longint STREAM_STEPS = 65537;

  function automatic integer dac_seed(input integer sample, input integer index);
    longint unsigned steps;
    logic [31:0] multiplier, increment, jump_multiplier, jump_increment;
    steps = (longint'(sample) * 3 + index) * STREAM_STEPS;
    multiplier      = 32'd69069;
    increment       = 32'd1;
    jump_multiplier = 32'd1;
    jump_increment  = 32'd0;
    // the generator's map raised to the power steps, by squaring
    while (steps != 0) begin
      if (steps[0]) begin
        jump_multiplier = jump_multiplier * multiplier;
        jump_increment  = jump_increment * multiplier + increment;
      end
      increment  = increment * multiplier + increment;
      multiplier = multiplier * multiplier;
      steps      = steps >> 1;
    end
    return jump_multiplier + jump_increment;
  endfunction

  task automatic configure;
    integer decade, seed;
    string suffix;
    read_parameters();
    vref             = lookup("vref");
    node.vdd         = lookup("vdd");
    node.capacitance = lookup("c_vs");
    seed             = integer'(lookup("seed"));
    coarse_dac.seed  = dac_seed(seed, 0);
    source_dac.seed  = dac_seed(seed, 1);
    sink_dac.seed    = dac_seed(seed, 2);

    for (decade = 0; decade < SETTINGS; decade++) begin
      suffix = decade_name(decade);
      present[decade] = holds({"coarse_full_", suffix});
      if (!present[decade]) continue;
      configure_dacs(decade);
      tracker.trip_up[decade]      = lookup({"cmp_up_", suffix});
      tracker.trip_down[decade]    = lookup({"cmp_down_", suffix});
      tracker.delay_up[decade]     = lookup({"cmp_rise_delay_", suffix});
      tracker.delay_down[decade]   = lookup({"cmp_fall_delay_", suffix});
      detector.above_on[decade]    = lookup({"above_on_", suffix});
      detector.above_off[decade]   = lookup({"above_off_", suffix});
      detector.below_on[decade]    = lookup({"below_on_", suffix});
      detector.below_off[decade]   = lookup({"below_off_", suffix});
      detector.delay_above[decade] = lookup({"above_rise_delay_", suffix});
      detector.delay_below[decade] = lookup({"below_rise_delay_", suffix});
    end
    coarse_dac.build();
    source_dac.build();
    sink_dac.build();

    // drawn full scales, for the ratio figures of a mismatch sample
    for (decade = 0; decade < SETTINGS; decade++)
      if (present[decade])
        $display("model_full %s %.9e %.9e %.9e", decade_name(decade), coarse_dac.at_vref(8'hff, decade),
                 source_dac.at_vref(8'hff, decade), sink_dac.at_vref(8'hff, decade));
  endtask

  // ----------------------------------------------------------------------------
  // time steps
  // ----------------------------------------------------------------------------
  // Each step integrates VS exactly with the codes and Rs of the step before,
  // then takes up the present ones. Code, track, Rs and IREF changes start a
  // step of their own. Between them VS follows one exponential, so the node
  // may be advanced over any interval: the tick of STEP_NS only takes a step
  // once VS may reach a trip point of the comparator or the window, one tick
  // before the earliest crossing that the exponential predicts.
  real last_time = 0.0;
  real net_current = 0.0;
  real net_conductance = 0.0;
  real step_rs = 1.0e4;
  real next_check = 0.0;

  // The setting nearest to r0 on a log scale; its parameters must be there.
  function automatic integer decade_of(input real r0);
    integer decade;
    decade = (r0 < 1778.3) ? 0 : (r0 < 5623.4) ? 1 : (r0 < 17783.0) ? 2 : (r0 < 56234.0) ? 3 : 4;
    if (!present[decade])
      $fatal(1, "channel_model: %s holds no parameters of the %s setting", PARAMS, decade_name(decade));
    return decade;
  endfunction

  // Time in s until VS, now at v and settling to target with time constant
  // tau, reaches trip; a negative value if it never does.
  function automatic real crossing(input real v, input real target, input real tau, input real trip);
    if (target == trip || (v - trip) * (target - trip) > 0.0) return -1.0;
    // VS on the trip point itself, moving off it: a step on the next tick
    if (v == trip) return 0.0;
    return tau * $ln((v - target) / (trip - target));
  endfunction

  // Earliest time, in ns of simulation, at which a step may see a trip.
  function automatic real next_trip(input integer decade);
    real y, target, tau, soonest, t;
    real trips [0:2];
    integer k;
    y = 1.0 / step_rs - net_conductance;
    // a node that does not settle is stepped on every tick
    if (y < 1e-15) return $realtime;
    target = net_current / y;
    tau = node.capacitance / y;
    trips[0] = vref + (tracker.state ? tracker.trip_down[decade] : tracker.trip_up[decade]);
    trips[1] = vref + (detector.above_state ? detector.above_off[decade] : detector.above_on[decade]);
    trips[2] = vref + (detector.below_state ? detector.below_off[decade] : detector.below_on[decade]);
    soonest = 1.0e30;
    for (k = 0; k < 3; k++) begin
      t = crossing(vs, target, tau, trips[k]);
      if (t >= 0.0 && t * 1e9 < soonest) soonest = t * 1e9;
    end
    return $realtime + soonest - STEP_NS;
  endfunction

  task automatic step;
    integer decade;
    real coarse_current, source_current, sink_current;
    if (!loaded) return;
    node.advance(($realtime - last_time) * 1e-9, net_current, net_conductance, step_rs);
    last_time = $realtime;
    vs = node.vs;

    decade = decade_of(r0_setting);
    coarse_current = coarse_dac.at_vref(coarse, decade);
    source_current = source_dac.at_vref(source, decade);
    sink_current   = sink_dac.at_vref(sink, decade);
    net_conductance = coarse_current * coarse_dac.slope[decade]
                    + source_current * source_dac.slope[decade]
                    - sink_current * sink_dac.slope[decade];
    // the linear terms are taken about vref
    net_current = coarse_current + source_current - sink_current - net_conductance * vref;
    step_rs = rs_ohm;

    tracker.sense(vs, vref, decade);
    detector.sense(vs, vref, decade);
    next_check = next_trip(decade);
  endtask

  initial begin
    configure();
    loaded = 1'b1;
    vs = node.vs;
    step();
    forever #(STEP_NS) if ($realtime >= next_check) step();
  end

  // The tracking slope serves with track low too. A search decision is taken
  // about vref, where the slope does not enter.
  always @(coarse or source or sink or track) step();
  always @(rs_ohm or r0_setting) step();

endmodule
