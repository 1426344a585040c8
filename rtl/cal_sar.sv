// Cutoff calibration logic

`timescale 1ns / 1ps

module cal_sar #(
  parameter int unsigned STARTUP = 8
) (
  input  logic       clk,
  input  logic       en,
  input  logic       cmp,
  output logic       run,
  output logic       rep_on,
  output logic       az,
  output logic       intg,
  output logic       strobe,
  output logic       done,
  output logic [5:0] code
);

  // Steps of one trial, counted on rising edges from the code change
  localparam logic [3:0] INTEGRATE_FIRST = 4'd1;
  localparam logic [3:0] INTEGRATE_LAST  = 4'd8;
  localparam logic [3:0] DECIDE          = 4'd10;

  logic [1:0] sync;
  logic       starting;
  logic [3:0] step;
  logic [2:0] index;
  logic       az_trial;

  // Release en through two flip-flops; en low clears at once
  always_ff @(posedge clk or negedge en) begin
    if (!en) sync <= 2'b00;
    else     sync <= {sync[0], 1'b1};
  end

  assign run    = sync[1];
  assign rep_on = run & ~done;

  // Hold the replica in reset while powered down and once done, so that none of its nodes floats
  assign az = az_trial | done;

  // Sequence the start-up wait and the six trials
  always_ff @(posedge clk or negedge en) begin
    if (!en) begin
      starting <= 1'b1;
      step     <= 4'd0;
      index    <= 3'd5;
      code     <= 6'b100000;
      done     <= 1'b0;
      intg     <= 1'b0;
    end else if (run && !done) begin
      if (starting) begin
        if (step == 4'(STARTUP - 1)) begin
          starting <= 1'b0;
          step     <= 4'd0;
        end else begin
          step <= step + 4'd1;
        end
      end else if (step == DECIDE) begin
        step <= 4'd0;
        if (cmp) code[index] <= 1'b0;
        if (index == 3'd0) begin
          done <= 1'b1;
        end else begin
          index             <= index - 3'd1;
          code[index - 3'd1] <= 1'b1;
        end
      end else begin
        step <= step + 4'd1;
        intg <= step >= INTEGRATE_FIRST && step <= INTEGRATE_LAST;
      end
    end
  end

  // Move az and strobe on falling edges, half a period clear of intg
  always_ff @(negedge clk or negedge en) begin
    if (!en) begin
      az_trial <= 1'b1;
      strobe   <= 1'b0;
    end else begin
      az_trial <= !run || (!done && (starting || step == 4'd0));
      strobe   <= run && !done && !starting && step == DECIDE;
    end
  end

endmodule
