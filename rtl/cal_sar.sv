// Cutoff calibration logic

`timescale 1ns / 1ps

module cal_sar #(
  parameter int unsigned STARTUP = 8
) (
  input  logic       clk,
  input  logic       en,
  input  logic       cmp,
  input  logic [1:0] retune,
  input  logic       clk_lost,
  output logic       run,
  output logic       rep_on,
  output logic       az,
  output logic       intg,
  output logic       strobe,
  output logic       step_low,
  output logic       step_high,
  output logic       hold,
  output logic       done,
  output logic [5:0] code
);

  // Steps of one trial, counted on rising edges from the code change
  localparam logic [3:0] INTEGRATE_FIRST = 4'd1;
  localparam logic [3:0] INTEGRATE_LAST  = 4'd8;
  localparam logic [3:0] DECIDE          = 4'd10;

  // Re-tune intervals, less one, in clock periods from the end of the last pair
  localparam logic [15:0] INTERVAL_FAST   = 16'd63;
  localparam logic [15:0] INTERVAL_MEDIUM = 16'd2047;
  localparam logic [15:0] INTERVAL_SLOW   = 16'd32767;

  logic [1:0]  sync;
  logic [1:0]  retune_meta;
  logic [1:0]  retune_sampled;
  logic [1:0]  retune_last;
  logic [1:0]  rate;
  logic        lost;
  logic        park;
  logic        starting;
  logic [3:0]  step;
  logic [2:0]  index;
  logic        pair;
  logic        too_fast;
  logic [15:0] count;
  logic [15:0] interval;
  logic        due;
  logic        sequencing;
  logic        az_trial;
  logic        intg_q;
  logic        strobe_q;
  logic        low_q;
  logic        high_q;
  logic        hold_q;

  // Release en through two flip-flops; en low clears at once
  always_ff @(posedge clk or negedge en) begin
    if (!en) sync <= 2'b00;
    else     sync <= {sync[0], 1'b1};
  end

  // Bring the re-tune rate into the clock domain
  // A host that changes both bits at once can show a mixed value for one edge if they are skewed,
  // which could end a running pair or start an early one, so the rate moves only after two equal samples.
  always_ff @(posedge clk or negedge en) begin
    if (!en) begin
      retune_meta    <= 2'b00;
      retune_sampled <= 2'b00;
      retune_last    <= 2'b00;
      rate           <= 2'b00;
    end else begin
      retune_meta    <= retune;
      retune_sampled <= retune_meta;
      retune_last    <= retune_sampled;
      if (retune_sampled == retune_last) rate <= retune_sampled;
    end
  end

  // Hold the clock-loss flag until a rising edge finds clk_lost low
  // The detector releases clk_lost just after the returning clock's first edge, so the flag is
  // still set at that edge, and the sequencer sees it there or at the next rising edge.
  always_ff @(posedge clk or posedge clk_lost) begin
    if (clk_lost) lost <= 1'b1;
    else          lost <= 1'b0;
  end

  assign run        = sync[1];
  assign sequencing = !done || pair;

  // Power the replica for the search and for each pair, and drop it at once on a lost clock
  assign rep_on = run & sequencing & ~lost;

  // Hold the replica in reset while powered down, between pairs and on a lost clock
  assign az = az_trial | ~sequencing | lost;

  assign intg      = intg_q & ~lost;
  assign strobe    = strobe_q & ~lost;
  assign step_low  = low_q & ~lost;
  assign step_high = high_q & ~lost;
  assign hold      = hold_q & ~lost;

  // Select the interval, and start a pair once it has passed
  always_comb begin
    case (rate)
      2'b01:   interval = INTERVAL_FAST;
      2'b10:   interval = INTERVAL_MEDIUM;
      2'b11:   interval = INTERVAL_SLOW;
      default: interval = 16'hffff;
    endcase
  end

  assign due = done && !pair && rate != 2'b00 && count >= interval;

  // Count periods from the end of the search or of the last pair, saturating
  always_ff @(posedge clk or negedge en) begin
    if (!en)                    count <= 16'd0;
    else if (!done || pair)     count <= 16'd0;
    else if (count != 16'hffff) count <= count + 16'd1;
  end

  // Sequence the start-up search, then the re-tune pairs at the held code
  always_ff @(posedge clk or negedge en) begin
    if (!en) begin
      starting <= 1'b1;
      step     <= 4'd0;
      index    <= 3'd5;
      code     <= 6'b100000;
      done     <= 1'b0;
      intg_q   <= 1'b0;
      pair     <= 1'b0;
      too_fast <= 1'b0;
      low_q    <= 1'b0;
      high_q   <= 1'b0;
      hold_q   <= 1'b0;
    end else if (run && !done) begin
      if (lost) begin
        // Start the search again after a lost clock, so that no stretched window decides a bit
        starting <= 1'b1;
        step     <= 4'd0;
        index    <= 3'd5;
        code     <= 6'b100000;
        intg_q   <= 1'b0;
      end else if (starting) begin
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
          index              <= index - 3'd1;
          code[index - 3'd1] <= 1'b1;
        end
      end else begin
        step   <= step + 4'd1;
        intg_q <= step >= INTEGRATE_FIRST && step <= INTEGRATE_LAST;
      end
    end else if (run && pair) begin
      if (lost || rate == 2'b00) begin
        // Abandon the pair with the code unchanged
        pair   <= 1'b0;
        step   <= 4'd0;
        intg_q <= 1'b0;
        low_q  <= 1'b0;
        high_q <= 1'b0;
        hold_q <= 1'b0;
      end else if (starting) begin
        if (step == 4'(STARTUP - 1)) begin
          starting <= 1'b0;
          step     <= 4'd0;
        end else begin
          step <= step + 4'd1;
        end
      end else if (step == DECIDE) begin
        step <= 4'd0;
        if (index == 3'd1) begin
          // Keep the first verdict and enlarge the step for the second trial
          too_fast <= cmp;
          index    <= 3'd0;
          low_q    <= 1'b0;
          high_q   <= 1'b1;
        end else begin
          // Move the code only when both trials agree
          if (too_fast && cmp && code != 6'd0)         code <= code - 6'd1;
          else if (!too_fast && !cmp && code != 6'd63) code <= code + 6'd1;
          pair   <= 1'b0;
          high_q <= 1'b0;
          hold_q <= 1'b0;
        end
      end else begin
        step   <= step + 4'd1;
        intg_q <= step >= INTEGRATE_FIRST && step <= INTEGRATE_LAST;
      end
    end else if (run && due && !lost) begin
      // Hold vthr, power the replica and shrink its step for the first trial
      pair     <= 1'b1;
      starting <= 1'b1;
      step     <= 4'd0;
      index    <= 3'd1;
      low_q    <= 1'b1;
      hold_q   <= 1'b1;
    end
  end

  // Park az high and strobe low while en is low or the clock is lost
  // A clock that returns with a falling edge would otherwise load az and strobe from the step
  // that was abandoned, and show them for half a period after the rising edge that restarts.
  assign park = !en || lost;

  // Move az and strobe on falling edges, half a period clear of intg
  always_ff @(negedge clk or posedge park) begin
    if (park) begin
      az_trial <= 1'b1;
      strobe_q <= 1'b0;
    end else begin
      az_trial <= !run || !sequencing || starting || step == 4'd0;
      strobe_q <= run && sequencing && !starting && step == DECIDE;
    end
  end

endmodule
