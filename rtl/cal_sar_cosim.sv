// Calibration logic for d_cosim

`timescale 1ns / 1ps

module cal_sar_cosim (
  input  logic [5:0]  in,
  output logic [14:0] out
);

  logic       az;
  logic [5:0] code;

  // Order the vectors as the SPICE instance lists its nodes
  cal_sar logic_core (
    .clk       (in[5]),
    .en        (in[4]),
    .cmp       (in[3]),
    .retune    (in[2:1]),
    .clk_lost  (in[0]),
    .run       (out[14]),
    .rep_on    (out[13]),
    .az        (az),
    .intg      (out[11]),
    .strobe    (out[10]),
    .step_low  (out[9]),
    .step_high (out[8]),
    .hold      (out[7]),
    .done      (out[6]),
    .code      (code)
  );

  // Invert the outputs that reset high
  // d_cosim reads 0 on every output until the logic first runs, so az and code[5] cross
  // inverted and the SPICE view turns them back. The operating point then sees the reset state.
  assign out[12]  = ~az;
  assign out[5]   = ~code[5];
  assign out[4:0] = code[4:0];

endmodule
