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

  // Run the search from en, as the host does
  task automatic calibrate(output int found);
    hold = 1'b0;
    en = 1'b0;
    #(20e3);
    en = 1'b1;
    for (int k = 0; k < MOST_CLOCKS && !done; k++) @(posedge clk);
    if (!done) $fatal(1, "model: done did not rise within %0d clock periods", MOST_CLOCKS);
    found = code;
    hold = 1'b1;
    held_code = code;
  endtask

  always #(0.5e9 * CLOCK_PERIOD) clk = !clk;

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
      report_cutoff(held);
    end else if (mode == "calibrate") begin
      calibrate(found);
      $display("result calibrated %0d %0d", found, found);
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
