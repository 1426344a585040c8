// Calibration logic for d_cosim

`timescale 1ns / 1ps

module cal_sar_cosim (
  input  logic [2:0]  in,
  output logic [11:0] out
);

  // Order the vectors as the SPICE instance lists its nodes
  cal_sar logic_core (
    .clk    (in[2]),
    .en     (in[1]),
    .cmp    (in[0]),
    .run    (out[11]),
    .rep_on (out[10]),
    .az     (out[9]),
    .intg   (out[8]),
    .strobe (out[7]),
    .done   (out[6]),
    .code   (out[5:0])
  );

endmodule
