// Rutlaf real-number model

`timescale 1ns / 1ps

// Replica integrator, one cell standing for the eight
// The eight cells are identical and their top plates are joined, so one cell's gm, Ci and step
// give the joined ramp. Currents follow i = gm (v(gp) - v(gm) + offset) - gout (ramp - vcm), with the
// step's difference v(gp) - v(gm) = -step_gain vstep during intg and zero otherwise.
// The state is advanced on every input edge and every STEP, each time by the exact solution for
// inputs held since the last advance. Edges are therefore exact, and the ramp as seen from outside
// is at most STEP old, while the OTA idles between intg and the next az.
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
