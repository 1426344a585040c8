// Rutlaf real-number model

`timescale 1ns / 1ps

// Replica integrator, one cell standing for the eight
// The eight cells are identical and their top plates are joined, so one cell's gm, Ci and step
// give the joined ramp. Currents follow i = gm (v(gp) - v(gm) + offset) - gout (ramp - vcm), with the
// step's difference v(gp) - v(gm) = -step_gain vstep during intg and zero otherwise. A re-tune trial
// scales the step by 1 - d1 while step_low is high and by 1 + d2 while step_high is high.
// The state is advanced on every input edge, each time by the exact solution for inputs held since
// the last advance, so edges are exact. Between intg falling and the next az, while the ramp waits for
// the strobe, it is also advanced every STEP, and the ramp as seen from outside is at most STEP old.
// It is not refreshed during intg, when no strobe reads it, because the steps there would cost most of
// a long re-tune run.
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
  input  real  window = 4.2e-6,    // time for which az falling connects the top plate to vthr, s
  input  logic step_low = 1'b0,    // step scaled to a (1 - d1)
  input  logic step_high = 1'b0,   // step scaled to a (1 + d2)
  input  real  d1 = 0.0075,
  input  real  d2 = 0.0225
);

  logic run = 1'b0;        // the cell's hold latch
  logic window_open = 1'b0;
  logic stepped = 1'b0;    // step capacitors moved
  logic powered = 1'b0;
  real  scale = 1.0;       // share of the nominal step
  real  top = 0.0;
  real  bottom = 0.0;
  real  updated = 0.0;     // s

  assign ramp = top;

  // Top plate after a span with a held current
  function automatic real relaxed(input real level, input real current, input real capacitance,
                                  input real conductance, input real span);
    real settled;
    if (conductance <= 0.0) return level + current * span / capacitance;
    settled = vcm + current / conductance;
    return settled + (level - settled) * $exp(-conductance * span / capacitance);
  endfunction

  // Integrate from the last update with the inputs then held
  task automatic advance();
    real now, span;
    now = $realtime * 1e-9;
    span = now - updated;
    updated = now;
    if (span <= 0.0 || !(run && powered) || az) return;
    top = relaxed(top, gm * ((stepped ? -step_gain * scale * vstep : 0.0) + offset), ci, gout, span);
  endtask

  // Ci at which a trial at the nominal step ends exactly at vthr
  // The top plate starts the trial at 2 vthr, falls for span with the step applied, and then drifts
  // for pause until the strobe. A smaller Ci makes the trial decide high.
  function automatic real balance_ci(input real conductance, input real output_conductance,
                                     input real span, input real pause);
    real low, high, middle, level;
    low = 1e-15;
    high = 1e-9;
    for (int k = 0; k < 100; k++) begin
      middle = $sqrt(low * high);
      level = relaxed(2.0 * vthr, conductance * (-step_gain * vstep + offset), middle, output_conductance, span);
      level = relaxed(level, conductance * offset, middle, output_conductance, pause);
      if (level < vthr) low = middle;
      else high = middle;
    end
    return $sqrt(low * high);
  endfunction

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

  always @(az or intg or rep_on or step_low or step_high) begin
    advance();
    stepped = intg;
    powered = rep_on;
    scale = step_low ? 1.0 - d1 : step_high ? 1.0 + d2 : 1.0;
    switch_plates();
  end

  // Open the window when az falls
  always @(negedge az) begin
    window_open = 1'b1;
    top = vthr;
    #(window * 1e9);
    advance();
    if (!az) top = vthr;
    window_open = 1'b0;
  end

  // Advance on the fixed step while the ramp waits for the strobe
  always begin
    wait (powered && run && !stepped && !az);
    #(STEP * 1e9);
    advance();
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
// G, gout and vos follow temperature and supply where the parameter file gives the OTA and the DAC at
// 0 C and 70 C and at the low and high supply. Each is then a quadratic in temperature through the
// three temperatures times a quadratic in supply through the three supplies, both taken relative to
// the nominal figure. vos adds the two changes instead, since it can cross zero, as does a figure that
// is zero at the nominal condition.
module rutlaf_model (
  input  logic       clk,
  input  logic       en,
  input  logic       hold,         // use held_code in place of the search
  input  logic [5:0] held_code,
  input  logic [1:0] retune,       // 00 off, else the interval between re-tune pairs
  input  real        temperature,  // C
  input  real        supply,       // V
  input  logic       tick,
  input  real        step,         // s
  input  real        vin,          // V
  output real        vout,         // V
  output logic       done,
  output logic [5:0] code,
  output logic [5:0] code_used
);

  localparam int OUTPUTS = 11;   // t1 12 21 23 32 34 43 45 54 t5 rep
  localparam int REPLICA = 10;
  localparam int MOST_POINTS = 32;
  localparam int CONDITIONS = 5;
  localparam int NOMINAL = 0;
  localparam int COLD = 1;
  localparam int HOT = 2;
  localparam int LOW = 3;
  localparam int HIGH = 4;
  localparam int G = 0;
  localparam int GOUT = 1;
  localparam int VOS = 2;

  // Parameters, from the file that the model testbench writes
  real dac_current [0:CONDITIONS-1][0:OUTPUTS-1][0:63];   // A
  real ota_ib [0:CONDITIONS-1][0:MOST_POINTS-1];          // A
  real ota_g [0:CONDITIONS-1][0:MOST_POINTS-1];           // S
  real ota_gout [0:CONDITIONS-1][0:MOST_POINTS-1];        // S
  real ota_vos [0:CONDITIONS-1][0:MOST_POINTS-1];         // V
  int  ota_points [0:CONDITIONS-1];
  real condition_temperature [0:CONDITIONS-1];            // C
  real condition_supply [0:CONDITIONS-1];                 // V
  logic [CONDITIONS-1:0] given_temperature = '0;
  logic [CONDITIONS-1:0] given_supply = '0;
  real node_c [1:5];                      // F
  real vcm = 0.6;
  real buffer_gain = 1.0;
  real buffer_offset = 0.0;
  real replica_ci = 8e-12;
  real replica_step_gain = 0.662;
  real replica_offset = 0.0;
  real replica_window = 4.2e-6;
  real replica_d1 = 0.0075;
  real replica_d2 = 0.0225;
  real comparator_offset = 0.0;
  real vstep = 0.05;
  real vthr = 0.4;

  // G, gout and vos of every output at every code and condition
  real table_g [0:CONDITIONS-1][0:OUTPUTS-1][0:63];
  real table_gout [0:CONDITIONS-1][0:OUTPUTS-1][0:63];
  real table_vos [0:CONDITIONS-1][0:OUTPUTS-1][0:63];
  logic varies_temperature = 1'b0;
  logic varies_supply = 1'b0;

  // Read the parameter file
  string path, name, text;
  int    file, index, count, line, condition;
  real   value;
  logic  loaded = 1'b0;

  // Stay idle without a parameter file, so that a testbench that compiles this file for the replica and
  // comparator alone can leave rutlaf_model as an unused top level. Using it then stops the run.
  always @(posedge tick or posedge en)
    if (!loaded) $fatal(1, "rutlaf_model: used with no parameters; give +model_parameters=FILE");

  initial begin : load
    for (int c = 0; c < CONDITIONS; c++) begin
      ota_points[c] = 0;
      condition_temperature[c] = 27.0;
      condition_supply[c] = 1.2;
    end
    if (!$value$plusargs("model_parameters=%s", path)) disable load;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "rutlaf_model: cannot open %s", path);
    line = 0;
    while ($fgets(text, file)) begin
      line++;
      if (text.len() < 2 || text.substr(0, 0) == "#") continue;
      count = $sscanf(text, "%s %d %f", name, index, value);
      if (count != 3) $fatal(1, "rutlaf_model: %s line %0d is not 'name index value'", path, line);

      // Take the condition from the name's prefix
      condition = NOMINAL;
      if (name.len() > 5 && name.substr(0, 4) == "cold_") begin
        condition = COLD;
        name = name.substr(5, name.len() - 1);
      end else if (name.len() > 4 && name.substr(0, 3) == "hot_") begin
        condition = HOT;
        name = name.substr(4, name.len() - 1);
      end else if (name.len() > 4 && name.substr(0, 3) == "low_") begin
        condition = LOW;
        name = name.substr(4, name.len() - 1);
      end else if (name.len() > 5 && name.substr(0, 4) == "high_") begin
        condition = HIGH;
        name = name.substr(5, name.len() - 1);
      end

      // Icarus cannot take a string in a case statement
      if (name == "ota_ib")                  ota_ib[condition][index] = value;
      else if (name == "ota_g")              ota_g[condition][index] = value;
      else if (name == "ota_gout")           ota_gout[condition][index] = value;
      else if (name == "ota_vos")            ota_vos[condition][index] = value;
      else if (name == "ota_points")         ota_points[condition] = int'(value);
      else if (name == "temperature")        begin condition_temperature[condition] = value; given_temperature[condition] = 1'b1; end
      else if (name == "supply")             begin condition_supply[condition] = value; given_supply[condition] = 1'b1; end
      else if (name == "dac_t1")             dac_current[condition][0][index] = value;
      else if (name == "dac_12")             dac_current[condition][1][index] = value;
      else if (name == "dac_21")             dac_current[condition][2][index] = value;
      else if (name == "dac_23")             dac_current[condition][3][index] = value;
      else if (name == "dac_32")             dac_current[condition][4][index] = value;
      else if (name == "dac_34")             dac_current[condition][5][index] = value;
      else if (name == "dac_43")             dac_current[condition][6][index] = value;
      else if (name == "dac_45")             dac_current[condition][7][index] = value;
      else if (name == "dac_54")             dac_current[condition][8][index] = value;
      else if (name == "dac_t5")             dac_current[condition][9][index] = value;
      else if (name == "dac_rep")            dac_current[condition][10][index] = value;
      else if (condition != NOMINAL)         $fatal(1, "rutlaf_model: %s line %0d gives %s for one condition only", path, line, name);
      else if (name == "node_c")             node_c[index] = value;
      else if (name == "vcm")                vcm = value;
      else if (name == "buffer_gain")        buffer_gain = value;
      else if (name == "buffer_offset")      buffer_offset = value;
      else if (name == "replica_ci")         replica_ci = value;
      else if (name == "replica_step_gain")  replica_step_gain = value;
      else if (name == "replica_offset")     replica_offset = value;
      else if (name == "replica_window")     replica_window = value;
      else if (name == "replica_d1")         replica_d1 = value;
      else if (name == "replica_d2")         replica_d2 = value;
      else if (name == "comparator_offset")  comparator_offset = value;
      else if (name == "vstep")              vstep = value;
      else if (name == "vthr")               vthr = value;
      else $fatal(1, "rutlaf_model: %s line %0d names no parameter: %s", path, line, name);
    end
    $fclose(file);
    check_conditions();
    for (int c = 0; c < CONDITIONS; c++)
      if (ota_points[c] > 0)
        for (int n = 0; n < OUTPUTS; n++)
          for (int at = 0; at < 64; at++)
            ota_at(c, dac_current[c][n][at], table_g[c][n][at], table_gout[c][n][at], table_vos[c][n][at]);
    loaded = 1'b1;
  end

  // Check that the conditions pair up around the nominal one
  task automatic check_conditions();
    if (ota_points[NOMINAL] < 2 || ota_points[NOMINAL] > MOST_POINTS) $fatal(1, "rutlaf_model: %0d OTA points", ota_points[NOMINAL]);
    for (int c = 1; c < CONDITIONS; c++)
      if (ota_points[c] != 0 && (ota_points[c] < 2 || ota_points[c] > MOST_POINTS || !given_temperature[c] || !given_supply[c]))
        $fatal(1, "rutlaf_model: condition %0d has %0d OTA points, or no temperature or supply", c, ota_points[c]);
    if ((ota_points[COLD] > 0) != (ota_points[HOT] > 0) || (ota_points[LOW] > 0) != (ota_points[HIGH] > 0))
      $fatal(1, "rutlaf_model: the conditions come in pairs, cold with hot and low with high");
    varies_temperature = ota_points[COLD] > 0;
    varies_supply = ota_points[LOW] > 0;
    if (varies_temperature && !(condition_temperature[COLD] < condition_temperature[NOMINAL] && condition_temperature[NOMINAL] < condition_temperature[HOT]
                                && condition_supply[COLD] == condition_supply[NOMINAL] && condition_supply[HOT] == condition_supply[NOMINAL]))
      $fatal(1, "rutlaf_model: the cold and hot conditions must lie either side of the nominal temperature at its supply");
    if (varies_supply && !(condition_supply[LOW] < condition_supply[NOMINAL] && condition_supply[NOMINAL] < condition_supply[HIGH]
                           && condition_temperature[LOW] == condition_temperature[NOMINAL] && condition_temperature[HIGH] == condition_temperature[NOMINAL]))
      $fatal(1, "rutlaf_model: the low and high supplies must lie either side of the nominal supply at its temperature");
  endtask

  // OTA figures at a tail current, interpolated along the current
  task automatic ota_at(input int c, input real current, output real g, output real gout, output real vos);
    int  k;
    real share;
    if (current < ota_ib[c][0] || current > ota_ib[c][ota_points[c]-1])
      $fatal(1, "rutlaf_model: tail current %g A lies outside the OTA table of condition %0d", current, c);
    k = 0;
    while (k < ota_points[c] - 2 && current > ota_ib[c][k+1]) k++;
    share = (current - ota_ib[c][k]) / (ota_ib[c][k+1] - ota_ib[c][k]);
    g = ota_g[c][k] + share * (ota_g[c][k+1] - ota_g[c][k]);
    gout = ota_gout[c][k] + share * (ota_gout[c][k+1] - ota_gout[c][k]);
    vos = ota_vos[c][k] + share * (ota_vos[c][k+1] - ota_vos[c][k]);
  endtask

  // Quadratic through three points
  function automatic real lagrange(input real x, input real xa, input real xb, input real xc,
                                   input real ya, input real yb, input real yc);
    return ya * (x - xb) * (x - xc) / ((xa - xb) * (xa - xc))
         + yb * (x - xa) * (x - xc) / ((xb - xa) * (xb - xc))
         + yc * (x - xa) * (x - xb) / ((xc - xa) * (xc - xb));
  endfunction

  function automatic real entry(input int kind, input int c, input int n, input int at);
    if (kind == G) return table_g[c][n][at];
    if (kind == GOUT) return table_gout[c][n][at];
    return table_vos[c][n][at];
  endfunction

  // One figure of output n at a code, temperature and supply
  function automatic real figure_at(input int kind, input int n, input int at, input real t, input real v);
    real centre, by_temperature, by_supply;
    centre = entry(kind, NOMINAL, n, at);
    by_temperature = centre;
    by_supply = centre;
    if (varies_temperature)
      by_temperature = lagrange(t, condition_temperature[COLD], condition_temperature[NOMINAL], condition_temperature[HOT],
                                entry(kind, COLD, n, at), centre, entry(kind, HOT, n, at));
    if (varies_supply)
      by_supply = lagrange(v, condition_supply[LOW], condition_supply[NOMINAL], condition_supply[HIGH],
                           entry(kind, LOW, n, at), centre, entry(kind, HIGH, n, at));
    if (kind == VOS || centre == 0.0) return by_temperature + by_supply - centre;
    return by_temperature * by_supply / centre;
  endfunction

  // Refuse a temperature or supply that the tables do not cover
  task automatic check_range(input real t, input real v);
    if (varies_temperature ? (t < condition_temperature[COLD] - 1e-9 || t > condition_temperature[HOT] + 1e-9)
                           : (t < condition_temperature[NOMINAL] - 1e-9 || t > condition_temperature[NOMINAL] + 1e-9))
      $fatal(1, "rutlaf_model: no tables for %g C", t);
    if (varies_supply ? (v < condition_supply[LOW] - 1e-9 || v > condition_supply[HIGH] + 1e-9)
                      : (v < condition_supply[NOMINAL] - 1e-9 || v > condition_supply[NOMINAL] + 1e-9))
      $fatal(1, "rutlaf_model: no tables for %g V", v);
  endtask

  function automatic real conductance(input int n, input int at, input real t, input real v);
    return figure_at(G, n, at, t, v);
  endfunction

  function automatic real output_conductance(input int n, input int at, input real t, input real v);
    return figure_at(GOUT, n, at, t, v);
  endfunction

  // Calibration loop
  logic run, rep_on, az, intg, strobe, decision, step_low, step_high, vthr_held;
  real  ramp;
  real  g [0:OUTPUTS-1];
  real  gout [0:OUTPUTS-1];
  real  vos [0:OUTPUTS-1];

  // No clock-loss detector in the model, so clk_lost stays low
  cal_sar logic_core (
    .clk       (clk),
    .en        (en),
    .cmp       (decision),
    .retune    (retune),
    .clk_lost  (1'b0),
    .run       (run),
    .rep_on    (rep_on),
    .az        (az),
    .intg      (intg),
    .strobe    (strobe),
    .step_low  (step_low),
    .step_high (step_high),
    .hold      (vthr_held),
    .done      (done),
    .code      (code)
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
    .window    (replica_window),
    .step_low  (step_low),
    .step_high (step_high),
    .d1        (replica_d1),
    .d2        (replica_d2)
  );

  rutlaf_comparator comparator (
    .strobe   (strobe),
    .inp      (vthr),
    .inm      (ramp),
    .offset   (comparator_offset),
    .decision (decision)
  );

  // Set every transconductance from the DAC, the temperature and the supply
  assign code_used = hold ? held_code : code;

  always @(code_used or loaded or temperature or supply) begin
    if (loaded && !$isunknown(code_used)) begin
      check_range(temperature, supply);
      for (int n = 0; n < OUTPUTS; n++) begin
        g[n] = figure_at(G, n, code_used, temperature, supply);
        gout[n] = figure_at(GOUT, n, code_used, temperature, supply);
        vos[n] = figure_at(VOS, n, code_used, temperature, supply);
      end
    end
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
