// Rutlaf model testbench

`timescale 1ns / 1ps

module rutlaf_model_tb;

  localparam real PI = 3.14159265358979;
  localparam real CLOCK_PERIOD = 1.0 / 32768.0;   // s
  localparam real AMPLITUDE = 10e-3;               // V
  localparam real DC_STEP = 10e-3;                 // V
  localparam int  MEASURED_PERIODS = 2;
  localparam int  BISECTIONS = 16;
  localparam int  WIDENINGS = 12;
  localparam int  MOST_CLOCKS = 200;
  localparam int  CORE_OUTPUTS = 10;
  localparam int  REPLICA = 10;
  localparam real NUDGE = 0.01;                    // K a move of the temperature along a ramp
  localparam real RAMP_LOW = 0.0;                  // C
  localparam real RAMP_HIGH = 70.0;                // C
  localparam real GRID = 0.5;                      // K between samples of a ramp
  localparam int  PAIR_PERIODS = 30;
  localparam int  TAIL_PAIRS = 4;
  localparam int  LEAD_PAIRS = 4;
  localparam int  SEGMENT_PAIRS = 12;
  localparam int  SEGMENT_SAMPLES = 8;
  localparam int  CYCLE_PAIRS = 16;
  // A trial integrates for 8 periods, and its strobe rises half a period after intg falls
  localparam real TRIAL_SPAN = 8.0 * CLOCK_PERIOD;
  localparam real TRIAL_PAUSE = 0.5 * CLOCK_PERIOD;

  // Prototype figures for the first guess of the cutoff: g1, the -3 dB point over the ripple band,
  // and the decay rate of the slowest pole pair over the ripple band's edge
  localparam real G1_PROTOTYPE = 1.1468;
  localparam real CUTOFF_OVER_RIPPLE = 1.1347;
  localparam real SLOWEST_DECAY = 0.1665;
  localparam real SETTLING = 14.0;                 // time constants, e^-14 = 8e-7

  logic       clk = 1'b0;
  logic       en = 1'b0;
  logic       hold = 1'b1;
  logic [5:0] held_code = 6'd32;
  logic [1:0] retune = 2'b00;
  real        temperature = 27.0;
  real        supply = 1.2;
  logic       tick = 1'b0;
  real        step = 1e-6;
  real        vin = 0.6;
  real        vout;
  logic       done;
  logic [5:0] code, code_used;

  real step_limit = 1e-6;   // s
  string mode = "bench";
  int held = 32;

  rutlaf_model model (
    .clk       (clk),
    .en        (en),
    .hold      (hold),
    .held_code (held_code),
    .retune    (retune),
    .temperature (temperature),
    .supply    (supply),
    .tick      (tick),
    .step      (step),
    .vin       (vin),
    .vout      (vout),
    .done      (done),
    .code      (code),
    .code_used (code_used)
  );

  // Advance the core by one step with vin at its new level
  task automatic advance(input real level, input real span);
    vin = level;
    step = span;
    tick = 1'b1;
    #(0.5e9 * span);
    tick = 1'b0;
    #(0.5e9 * span);
  endtask

  // First guess of the cutoff from G of t1 and C1
  function automatic real guess();
    return CUTOFF_OVER_RIPPLE * G1_PROTOTYPE * model.g[0] / (2.0 * PI * model.node_c[1]);
  endfunction

  function automatic real settling_time();
    return SETTLING * CUTOFF_OVER_RIPPLE / (SLOWEST_DECAY * 2.0 * PI * guess());
  endfunction

  // Output level after the core settles with vin held
  task automatic settle(input real level, output real settled);
    int steps;
    steps = $rtoi($ceil(settling_time() / step_limit));
    for (int k = 0; k < steps; k++) advance(level, step_limit);
    settled = vout - model.vcm;
  endtask

  // Gain at DC, from a step that settles each way
  task automatic dc_gain(output real gain);
    real low, high;
    settle(model.vcm, low);
    settle(model.vcm + DC_STEP, high);
    settle(model.vcm, low);
    gain = (high - low) / DC_STEP;
  endtask

  // Gain at one frequency, by a sine that settles and then two whole periods of correlation
  task automatic sine_gain(input real frequency, output real gain);
    int  per_period, settling, total;
    real span, phase, in_phase, quadrature;
    per_period = $rtoi($ceil(1.0 / (frequency * step_limit)));
    span = 1.0 / (frequency * per_period);
    settling = $rtoi($ceil(settling_time() * frequency)) * per_period;
    total = settling + MEASURED_PERIODS * per_period;
    in_phase = 0.0;
    quadrature = 0.0;
    for (int k = 1; k <= total; k++) begin
      phase = 2.0 * PI * (k % per_period) / per_period;
      advance(model.vcm + AMPLITUDE * $sin(phase), span);
      if (k > settling) begin
        in_phase += (vout - model.vcm) * $sin(phase);
        quadrature += (vout - model.vcm) * $cos(phase);
      end
    end
    gain = 2.0 * $sqrt(in_phase * in_phase + quadrature * quadrature) / (MEASURED_PERIODS * per_period * AMPLITUDE);
  endtask

  // -3 dB point against the DC gain, by bisection on a log scale
  task automatic cutoff(output real frequency);
    real reference, target, low, high, middle, gain_low, gain_high, gain;
    dc_gain(reference);
    target = reference * $pow(10.0, -3.0 / 20.0);
    low = guess() / 1.25;
    high = guess() * 1.25;
    sine_gain(low, gain_low);
    for (int k = 0; k < WIDENINGS && gain_low < target; k++) begin
      low = low / 1.25;
      sine_gain(low, gain_low);
    end
    sine_gain(high, gain_high);
    for (int k = 0; k < WIDENINGS && gain_high > target; k++) begin
      high = high * 1.25;
      sine_gain(high, gain_high);
    end
    if (gain_low < target || gain_high > target) $fatal(1, "model: no -3 dB point from %g Hz to %g Hz", low, high);
    for (int k = 0; k < BISECTIONS; k++) begin
      middle = $sqrt(low * high);
      sine_gain(middle, gain);
      if (gain > target) begin
        low = middle;
        gain_low = gain;
      end else begin
        high = middle;
        gain_high = gain;
      end
    end

    // Interpolate the last interval in dB against log frequency
    frequency = low * $pow(high / low, $ln(gain_low / target) / $ln(gain_low / gain_high));
  endtask

  // Run the search from en, as the host does, and hold the code it found
  task automatic calibrate(output int found);
    start_up(found);
    hold = 1'b1;
    held_code = code;
  endtask

  // Run the clock while clock_on is high
  logic clock_on = 1'b1;
  always begin
    wait (clock_on);
    #(0.5e9 * CLOCK_PERIOD);
    if (clock_on) clk = !clk;
  end

  // Run the search and leave the loop in charge of the code
  task automatic start_up(output int found);
    hold = 1'b0;
    en = 1'b0;
    #(20e3);
    en = 1'b1;
    for (int k = 0; k < MOST_CLOCKS && !done; k++) @(posedge clk);
    if (!done) $fatal(1, "model: done did not rise within %0d clock periods", MOST_CLOCKS);
    found = code;
  endtask

  // Print the conductances of the core at one code, for the cutoff
  task automatic print_sample(input string kind, input int at);
    $write("sample %.9e %s %.6f %.6f %0d", $realtime * 1e-9, kind, temperature, supply, at);
    for (int n = 0; n < CORE_OUTPUTS; n++) $write(" %.9e", model.conductance(n, at, temperature, supply));
    for (int n = 0; n < CORE_OUTPUTS; n++) $write(" %.9e", model.output_conductance(n, at, temperature, supply));
    $write("\n");
  endtask

  // Watch every re-tune pair once the search is done
  logic watching = 1'b0;
  int   pairs = 0;
  int   pair_code;
  real  pair_start;

  always @(posedge model.vthr_held) if (watching) begin
    pair_code = code;
    pair_start = $realtime;
    print_sample("start", code);
  end

  always @(negedge model.vthr_held) if (watching) begin
    print_sample("before", pair_code);
    #1;
    pairs++;
    $display("pair %0d %.9e %.9e %0d %0d", pairs, pair_start * 1e-9, $realtime * 1e-9, pair_code, code);
    print_sample("after", code);
  end

  // Move the temperature along a ramp for a time, sampling on the grid
  task automatic ramp_to(input real target, input real rate);
    real from, began, elapsed, span, next;
    from = temperature;
    began = $realtime * 1e-9;
    span = (target > from ? target - from : from - target) / rate;
    next = GRID;
    elapsed = 0.0;
    while (elapsed < span) begin
      #(NUDGE / rate * 1e9);
      elapsed = $realtime * 1e-9 - began;
      if (elapsed > span) elapsed = span;
      temperature = from + (target > from ? rate : -rate) * elapsed;
      if (rate * elapsed >= next - 1e-9) begin
        print_sample("grid", code);
        next += GRID;
      end
    end
    temperature = target;
  endtask

  // Hold the conditions for a time, sampling a few times
  task automatic dwell(input real span, input int samples);
    for (int k = 0; k < samples; k++) begin
      #(span / samples * 1e9);
      print_sample("grid", code);
    end
  endtask

  // Ramp or supply steps after a start-up, with the loop at the given rate
  task automatic walk();
    string scenario;
    real   rate, spacing, level;
    int    setting, interval, found;
    real   levels [0:3];
    levels = '{1.08, 1.2, 1.32, 1.2};
    if (!$value$plusargs("scenario=%s", scenario) || !$value$plusargs("retune=%d", setting)
        || !$value$plusargs("interval=%d", interval))
      $fatal(1, "model: walk needs +scenario, +retune and +interval");
    spacing = (interval + PAIR_PERIODS) * CLOCK_PERIOD;
    temperature = model.condition_temperature[0];
    supply = model.condition_supply[0];
    if (scenario == "ramp") begin
      if (!$value$plusargs("rate=%f", rate) || rate <= 0.0) $fatal(1, "model: a ramp needs +rate");
      temperature = RAMP_LOW;
    end else if (scenario != "supply") begin
      $fatal(1, "model: unknown scenario %s", scenario);
    end
    retune = setting;
    #1;
    start_up(found);
    $display("result calibrated %0d %0d", found, found);
    print_sample("done", code);
    watching = 1'b1;
    if (setting == 0) clock_on = 1'b0;

    if (scenario == "ramp") begin
      ramp_to(RAMP_HIGH, rate);
      print_sample("turn", code);
      ramp_to(RAMP_LOW, rate);
      print_sample("turn", code);
      dwell(TAIL_PAIRS * spacing, TAIL_PAIRS * 4);
    end else begin
      dwell((LEAD_PAIRS + 0.5) * spacing, LEAD_PAIRS);
      foreach (levels[k]) begin
        print_sample("end", code);
        supply = levels[k];
        #1;
        print_sample("step", code);
        dwell(SEGMENT_PAIRS * spacing, SEGMENT_SAMPLES);
      end
      print_sample("end", code);
    end
    watching = 1'b0;
    $display("model: walk %s at retune %0d ended after %0d pairs", scenario, setting, pairs);
  endtask

  // Ci that puts the decision at a share of the way from one code's G to the next
  function automatic real placed_ci(input int at, input real share);
    real low, high;
    if (at < 63) begin
      low = model.replica.balance_ci(model.conductance(REPLICA, at, temperature, supply),
                                     model.output_conductance(REPLICA, at, temperature, supply), TRIAL_SPAN, TRIAL_PAUSE);
      high = model.replica.balance_ci(model.conductance(REPLICA, at + 1, temperature, supply),
                                      model.output_conductance(REPLICA, at + 1, temperature, supply), TRIAL_SPAN, TRIAL_PAUSE);
    end else begin
      high = model.replica.balance_ci(model.conductance(REPLICA, at, temperature, supply),
                                      model.output_conductance(REPLICA, at, temperature, supply), TRIAL_SPAN, TRIAL_PAUSE);
      low = model.replica.balance_ci(model.conductance(REPLICA, at - 1, temperature, supply),
                                     model.output_conductance(REPLICA, at - 1, temperature, supply), TRIAL_SPAN, TRIAL_PAUSE);
      return high * $pow(high / low, share);
    end
    return low * $pow(high / low, share);
  endfunction

  // Every code as the answer, then 16 pairs at the fastest rate
  task automatic cycles();
    real shares [0:6];
    int  found, first, last;
    shares = '{0.02, 0.1, 0.3, 0.5, 0.7, 0.9, 0.98};
    void'($value$plusargs("first=%d", first));
    if (!$value$plusargs("last=%d", last)) last = 63;
    temperature = model.condition_temperature[0];
    supply = model.condition_supply[0];
    void'($value$plusargs("temperature=%f", temperature));
    void'($value$plusargs("supply=%f", supply));
    retune = 2'b01;
    for (int at = first; at <= last; at++) begin
      foreach (shares[k]) begin
        model.replica_ci = placed_ci(at, shares[k]);
        watching = 1'b0;
        start_up(found);
        $write("cycle %0d %.2f %.6e %0d", at, shares[k], model.replica_ci, found);
        for (int n = 0; n < CYCLE_PAIRS; n++) begin
          @(negedge model.vthr_held);
          #1 $write(" %0d", code);
        end
        $write("\n");
      end
    end
  endtask

  // Print every output's G and gout at every code
  task automatic conductances();
    for (int n = 0; n <= REPLICA; n++)
      for (int at = 0; at < 64; at++)
        $display("table %0d %0d %.9e %.9e", n, at, model.conductance(n, at, temperature, supply),
                 model.output_conductance(n, at, temperature, supply));
  endtask

  // Report the cutoff at one code
  task automatic report_cutoff(input int at);
    real frequency;
    held_code = at;
    #1;
    cutoff(frequency);
    $display("result cutoff %0d %.6e", at, frequency);
  endtask

  initial begin
    int found;
    void'($value$plusargs("mode=%s", mode));
    void'($value$plusargs("held_code=%d", held));
    void'($value$plusargs("step_limit=%f", step_limit));
    $display("model: mode %s, step at most %g s", mode, step_limit);
    #1;
    if (!model.loaded) $fatal(1, "model: no parameters were read");
    temperature = model.condition_temperature[0];
    supply = model.condition_supply[0];
    void'($value$plusargs("temperature=%f", temperature));
    void'($value$plusargs("supply=%f", supply));
    #1;

    if (mode == "bench") begin
      held_code = 0;
      #1 $display("result transconductance 0 %.6e", model.g[0]);
      held_code = 63;
      #1 $display("result transconductance 63 %.6e", model.g[0]);
      held_code = 32;
      #1 $display("result transconductance 32 %.6e", model.g[0]);
      report_cutoff(held);
      calibrate(found);
      $display("model: calibration picked code %0d", found);
      report_cutoff(found);
      $display("result calibrated %0d %0d", found, found);
    end else if (mode == "cutoff") begin
      print_sample("held", held);
      report_cutoff(held);
    end else if (mode == "calibrate") begin
      calibrate(found);
      $display("result calibrated %0d %0d", found, found);
    end else if (mode == "walk") begin
      walk();
    end else if (mode == "cycles") begin
      cycles();
    end else if (mode == "conductances") begin
      conductances();
    end else if (mode == "sweep") begin
      for (int at = 0; at < 64; at++) report_cutoff(at);
      calibrate(found);
      $display("model: calibration picked code %0d", found);
      $display("result calibrated %0d %0d", found, found);
    end else begin
      $fatal(1, "model: unknown mode %s", mode);
    end
    $finish;
  end

endmodule
