// Rutlaf real-number model

`timescale 1ns / 1ps

// Replica integrator, one cell standing for the eight
// The eight cells are identical and their top plates are joined, so one cell's gm, Ci and step
// give the joined ramp. Currents follow i = gm (v(gp) - v(gm) + offset) - gout (ramp - vcm), with the
// step's difference v(gp) - v(gm) = -step_gain vstep during intg and zero otherwise.
// The state is advanced on every input edge and every STEP, each time by the exact solution for
// inputs held since the last advance. Edges are therefore exact, and the ramp as seen from outside
// is at most STEP old, while the OTA idles between intg and the next az.
// A ramp that ends below vthr (gm too large) makes the comparator's decision high, and cal_sar then
// clears the bit under trial.
module rutlaf_replica #(
  parameter real STEP = 50e-9            // s
) (
  input  logic rep_on,   // cells powered
  input  logic az,       // auto-zero and reset, Ci emptied
  input  logic intg,     // integration window
  input  real  gm,       // transconductance of one cell, S
  input  real  ci,       // one cell's integrating capacitance, F
  input  real  vstep,    // reference step, V
  input  real  vthr,     // threshold, V
  input  real  offset,   // input-referred offset left after auto-zero, V
  output real  ramp,     // joined top plates, V
  input  real  step_gain = 0.662,  // a = 2 Cs / (Cs + Ca + Cin)
  input  real  gout = 0.0,         // OTA output conductance, S
  input  real  vcm = 0.6,          // output level of zero current, set by the auto-zero, V
  input  real  window = 4.2e-6     // time for which az falling connects the top plate to vthr, s
);

  logic run = 1'b0;        // the cell's hold latch
  logic window_open = 1'b0;
  logic stepped = 1'b0;    // step capacitors moved
  logic powered = 1'b0;
  real  top = 0.0;
  real  bottom = 0.0;
  real  updated = 0.0;     // s

  assign ramp = top;

  // Integrate from the last update with the inputs then held
  task automatic advance();
    real now, span, current, settled;
    now = $realtime * 1e-9;
    span = now - updated;
    updated = now;
    if (span <= 0.0 || !(run && powered) || az) return;
    current = gm * ((stepped ? -step_gain * vstep : 0.0) + offset);
    if (gout > 0.0) begin
      settled = vcm + current / gout;
      top = settled + (top - settled) * $exp(-gout * span / ci);
    end else begin
      top = top + current * span / ci;
    end
  endtask

  // Apply the switch states after an edge
  // The latch is a pair of NOR gates, so az clears run and wins over intg.
  task automatic switch_plates();
    real level;
    run = !az && (run || intg);
    level = run ? vthr : 0.0;
    if (az) top = 0.0;
    else top = top + level - bottom;
    bottom = level;
    if (window_open && !az) top = vthr;
  endtask

  always @(az or intg or rep_on) begin
    advance();
    stepped = intg;
    powered = rep_on;
    switch_plates();
  end

  // Open the window when az falls
  always @(negedge az) begin
    window_open = 1'b1;
    top = vthr;
    #(window * 1e9);
    advance();
    window_open = 1'b0;
  end

  // Advance on the fixed step
  always begin
    #(STEP * 1e9);
    advance();
    if (window_open && !az) top = vthr;
  end

endmodule

// StrongARM comparator with its output latch
// decision is high when inp - inm exceeds offset at the rising strobe edge, that is when the ramp
// (inm) ended below vthr (inp). High makes cal_sar clear the bit under trial, because the
// transconductance under trial was too large. The output holds between rising edges and is
// unknown until the first one, as the NOR latch is after power-up.
module rutlaf_comparator (
  input  logic strobe,
  input  real  inp,      // first input, as the SPICE instance lists it (vthr)
  input  real  inm,      // second input (ramp)
  input  real  offset,   // input-referred offset, V
  output logic decision  // drives cal_sar's cmp
);

  initial decision = 1'bx;

  always @(posedge strobe) decision <= (inp - inm > offset);

endmodule

// Whole filter: tuning DAC, leapfrog core, output buffer and calibration loop
// Every voltage of the core is taken from vcm. OTA n drives its output node with
//   i(n) = G(n) (v(inp) - v(inm) + vos(n)) - gout(n) v(out)
// where G, gout and vos follow the OTA's tail current, which the DAC sets for the code in use.
// The node equations, with C(k) the whole capacitance of node k:
//   C1 dv1/dt = i(t1) + i(12)    t1: vin, v1 -> v1    12: vcm, v2 -> v1
//   C2 dv2/dt = i(21) + i(23)    21: v1, vcm -> v2    23: vcm, v3 -> v2
//   C3 dv3/dt = i(32) + i(34)    32: v2, vcm -> v3    34: vcm, v4 -> v3
//   C4 dv4/dt = i(43) + i(45)    43: v3, vcm -> v4    45: vcm, v5 -> v4
//   C5 dv5/dt = i(54) + i(t5)    54: v4, vcm -> v5    t5: vcm, v5 -> v5
//   vout = vcm + buffer_gain v5 + buffer_offset
// Each rising tick advances the core by step with fourth-order Runge-Kutta, taking vin as a straight
// line from its value at the last tick. The straight line sets the error. Against the exact prototype
// the cutoff reads 0.006% low at 10 kHz with a 1 us step, and the error falls with the square of the step.
module rutlaf_model (
  input  logic       clk,
  input  logic       en,
  input  logic       hold,       // use held_code in place of the search
  input  logic [5:0] held_code,
  input  logic       tick,
  input  real        step,       // s
  input  real        vin,        // V
  output real        vout,       // V
  output logic       done,
  output logic [5:0] code,
  output logic [5:0] code_used
);

  localparam int OUTPUTS = 11;   // t1 12 21 23 32 34 43 45 54 t5 rep
  localparam int REPLICA = 10;
  localparam int MOST_POINTS = 32;

  // Parameters of the corner, from the file that the model testbench writes
  real dac_current [0:OUTPUTS-1][0:63];   // A
  real ota_ib [0:MOST_POINTS-1];          // A
  real ota_g [0:MOST_POINTS-1];           // S
  real ota_gout [0:MOST_POINTS-1];        // S
  real ota_vos [0:MOST_POINTS-1];         // V
  int  ota_points = 0;
  real node_c [1:5];                      // F
  real vcm = 0.6;
  real buffer_gain = 1.0;
  real buffer_offset = 0.0;
  real replica_ci = 8e-12;
  real replica_step_gain = 0.662;
  real replica_offset = 0.0;
  real replica_window = 4.2e-6;
  real comparator_offset = 0.0;
  real vstep = 0.05;
  real vthr = 0.4;

  // Read the parameter file
  string path, name, text;
  int    file, index, count, line;
  real   value;
  logic  loaded = 1'b0;

  // Stay idle without a parameter file, so that a testbench that compiles this file for the replica and
  // comparator alone can leave rutlaf_model as an unused top level. Using it then stops the run.
  always @(posedge tick or posedge en)
    if (!loaded) $fatal(1, "rutlaf_model: used with no parameters; give +model_parameters=FILE");

  initial begin : load
    if (!$value$plusargs("model_parameters=%s", path)) disable load;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "rutlaf_model: cannot open %s", path);
    line = 0;
    while ($fgets(text, file)) begin
      line++;
      if (text.len() < 2 || text.substr(0, 0) == "#") continue;
      count = $sscanf(text, "%s %d %f", name, index, value);
      if (count != 3) $fatal(1, "rutlaf_model: %s line %0d is not 'name index value'", path, line);
      // Icarus cannot take a string in a case statement
      if (name == "ota_ib")                  ota_ib[index] = value;
      else if (name == "ota_g")              ota_g[index] = value;
      else if (name == "ota_gout")           ota_gout[index] = value;
      else if (name == "ota_vos")            ota_vos[index] = value;
      else if (name == "ota_points")         ota_points = int'(value);
      else if (name == "node_c")             node_c[index] = value;
      else if (name == "vcm")                vcm = value;
      else if (name == "buffer_gain")        buffer_gain = value;
      else if (name == "buffer_offset")      buffer_offset = value;
      else if (name == "replica_ci")         replica_ci = value;
      else if (name == "replica_step_gain")  replica_step_gain = value;
      else if (name == "replica_offset")     replica_offset = value;
      else if (name == "replica_window")     replica_window = value;
      else if (name == "comparator_offset")  comparator_offset = value;
      else if (name == "vstep")              vstep = value;
      else if (name == "vthr")               vthr = value;
      else if (name == "dac_t1")             dac_current[0][index] = value;
      else if (name == "dac_12")             dac_current[1][index] = value;
      else if (name == "dac_21")             dac_current[2][index] = value;
      else if (name == "dac_23")             dac_current[3][index] = value;
      else if (name == "dac_32")             dac_current[4][index] = value;
      else if (name == "dac_34")             dac_current[5][index] = value;
      else if (name == "dac_43")             dac_current[6][index] = value;
      else if (name == "dac_45")             dac_current[7][index] = value;
      else if (name == "dac_54")             dac_current[8][index] = value;
      else if (name == "dac_t5")             dac_current[9][index] = value;
      else if (name == "dac_rep")            dac_current[10][index] = value;
      else $fatal(1, "rutlaf_model: %s line %0d names no parameter: %s", path, line, name);
    end
    $fclose(file);
    if (ota_points < 2 || ota_points > MOST_POINTS) $fatal(1, "rutlaf_model: %0d OTA points", ota_points);
    loaded = 1'b1;
  end

  // OTA figures at a tail current, interpolated along the current
  task automatic ota_at(input real current, output real g, output real gout, output real vos);
    int  k;
    real share;
    if (current < ota_ib[0] || current > ota_ib[ota_points-1])
      $fatal(1, "rutlaf_model: tail current %g A lies outside the OTA table", current);
    k = 0;
    while (k < ota_points - 2 && current > ota_ib[k+1]) k++;
    share = (current - ota_ib[k]) / (ota_ib[k+1] - ota_ib[k]);
    g = ota_g[k] + share * (ota_g[k+1] - ota_g[k]);
    gout = ota_gout[k] + share * (ota_gout[k+1] - ota_gout[k]);
    vos = ota_vos[k] + share * (ota_vos[k+1] - ota_vos[k]);
  endtask

  // Calibration loop
  logic run, rep_on, az, intg, strobe, decision;
  real  ramp;
  real  g [0:OUTPUTS-1];
  real  gout [0:OUTPUTS-1];
  real  vos [0:OUTPUTS-1];

  cal_sar logic_core (
    .clk    (clk),
    .en     (en),
    .cmp    (decision),
    .run    (run),
    .rep_on (rep_on),
    .az     (az),
    .intg   (intg),
    .strobe (strobe),
    .done   (done),
    .code   (code)
  );

  rutlaf_replica replica (
    .rep_on    (rep_on),
    .az        (az),
    .intg      (intg),
    .gm        (g[REPLICA]),
    .ci        (replica_ci),
    .vstep     (vstep),
    .vthr      (vthr),
    .offset    (replica_offset),
    .ramp      (ramp),
    .step_gain (replica_step_gain),
    .gout      (gout[REPLICA]),
    .vcm       (vcm),
    .window    (replica_window)
  );

  rutlaf_comparator comparator (
    .strobe   (strobe),
    .inp      (vthr),
    .inm      (ramp),
    .offset   (comparator_offset),
    .decision (decision)
  );

  // Set every transconductance from the DAC
  assign code_used = hold ? held_code : code;

  always @(code_used or loaded) begin
    if (loaded && !$isunknown(code_used))
      for (int n = 0; n < OUTPUTS; n++) ota_at(dac_current[n][code_used], g[n], gout[n], vos[n]);
  end

  // Leapfrog core
  real v1 = 0.0, v2 = 0.0, v3 = 0.0, v4 = 0.0, v5 = 0.0;
  real vin_last = 0.0;

  task automatic slopes(input real x1, x2, x3, x4, x5, u, output real d1, d2, d3, d4, d5);
    d1 = (g[0] * (u - x1 + vos[0]) - gout[0] * x1 + g[1] * (-x2 + vos[1]) - gout[1] * x1) / node_c[1];
    d2 = (g[2] * (x1 + vos[2]) - gout[2] * x2 + g[3] * (-x3 + vos[3]) - gout[3] * x2) / node_c[2];
    d3 = (g[4] * (x2 + vos[4]) - gout[4] * x3 + g[5] * (-x4 + vos[5]) - gout[5] * x3) / node_c[3];
    d4 = (g[6] * (x3 + vos[6]) - gout[6] * x4 + g[7] * (-x5 + vos[7]) - gout[7] * x4) / node_c[4];
    d5 = (g[8] * (x4 + vos[8]) - gout[8] * x5 + g[9] * (-x5 + vos[9]) - gout[9] * x5) / node_c[5];
  endtask

  always @(posedge tick) begin
    real u0, u1, um, h;
    real a1, a2, a3, a4, a5, b1, b2, b3, b4, b5, c1, c2, c3, c4, c5, e1, e2, e3, e4, e5;
    h = step;
    u0 = vin_last - vcm;
    u1 = vin - vcm;
    um = 0.5 * (u0 + u1);
    vin_last = vin;

    slopes(v1, v2, v3, v4, v5, u0, a1, a2, a3, a4, a5);
    slopes(v1 + 0.5*h*a1, v2 + 0.5*h*a2, v3 + 0.5*h*a3, v4 + 0.5*h*a4, v5 + 0.5*h*a5, um, b1, b2, b3, b4, b5);
    slopes(v1 + 0.5*h*b1, v2 + 0.5*h*b2, v3 + 0.5*h*b3, v4 + 0.5*h*b4, v5 + 0.5*h*b5, um, c1, c2, c3, c4, c5);
    slopes(v1 + h*c1, v2 + h*c2, v3 + h*c3, v4 + h*c4, v5 + h*c5, u1, e1, e2, e3, e4, e5);

    v1 = v1 + h / 6.0 * (a1 + 2.0*b1 + 2.0*c1 + e1);
    v2 = v2 + h / 6.0 * (a2 + 2.0*b2 + 2.0*c2 + e2);
    v3 = v3 + h / 6.0 * (a3 + 2.0*b3 + 2.0*c3 + e3);
    v4 = v4 + h / 6.0 * (a4 + 2.0*b4 + 2.0*c4 + e4);
    v5 = v5 + h / 6.0 * (a5 + 2.0*b5 + 2.0*c5 + e5);
    vout = vcm + buffer_gain * v5 + buffer_offset;
  end

endmodule
