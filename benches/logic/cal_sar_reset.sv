// Power-up reset test of cal_sar

`timescale 1ns / 1ps

module cal_sar_reset;

  localparam realtime HALF_PERIOD = 1e9 / 32768.0 / 2.0;
  localparam int OUTPUTS = 15;
  localparam logic [OUTPUTS-1:0] CLEARED = 15'b001000000_100000;

  logic       clk;
  logic       en;
  logic       cmp;
  logic [1:0] retune;
  logic       clk_lost;
  logic       run;
  logic       rep_on;
  logic       az;
  logic       intg;
  logic       strobe;
  logic       step_low;
  logic       step_high;
  logic       hold;
  logic       done;
  logic [5:0] code;

  logic [OUTPUTS-1:0] outputs;
  logic [OUTPUTS-1:0] unknown;
  int                 wrong;
  int                 checks;
  int                 clock_edges;

  cal_sar dut (.*);

  assign outputs = {run, rep_on, az, intg, strobe, step_low, step_high, hold, done, code};

  always @(posedge clk) clock_edges++;

  function automatic string output_name(input int position);
    case (position)
      14:      return "run";
      13:      return "rep_on";
      12:      return "az";
      11:      return "intg";
      10:      return "strobe";
      9:       return "step_low";
      8:       return "step_high";
      7:       return "hold";
      6:       return "done";
      default: return $sformatf("code[%0d]", position);
    endcase
  endfunction

  // Compare every output bit with its cleared level
  task automatic check(input string when);
    checks++;
    for (int position = OUTPUTS - 1; position >= 0; position--) begin
      automatic logic level = outputs[position];
      if ($isunknown(level)) begin
        unknown[position] = 1'b1;
        $display("logic_reset: %s: %s is %b", when, output_name(position), level);
      end else if (level !== CLEARED[position]) begin
        wrong++;
        $display("logic_reset: %s: %s is %b, cleared level %b", when, output_name(position), level, CLEARED[position]);
      end
    end
    $display("logic_reset: %s: outputs %b", when, outputs);
  endtask

  // Stop on a sequence that went wrong with known outputs, and count unknown ones at the next check
  task automatic report_setup(input string what);
    $display("logic_reset: %s, outputs %b", what, outputs);
    if (!$isunknown(outputs))
      $fatal(1, "logic_reset: %s", what);
  endtask

  // Take en low 10 us after the last step and check the outputs 1 ns later
  task automatic drop_en(input string when);
    #(10us);
    en = 1'b0;
    #1;
    check(when);
  endtask

  // Give the logic a number of whole clock periods, high half first
  task automatic clock(input int periods);
    repeat (periods) begin
      #(HALF_PERIOD) clk = 1'b1;
      #(HALF_PERIOD) clk = 1'b0;
    end
  endtask

  initial begin
    unknown = '0;
    wrong = 0;
    checks = 0;
    clock_edges = 0;

    // Leave every input unknown at time zero, as before the supply rises.
    // An input set at time zero would race the flip-flops' first wait: the clear could be
    // missed, or caught only by Icarus's ordering, so nothing changes before the first step.
    #100;
    if (outputs !== 'x) begin
      $display("logic_reset: outputs %b before en is low; the flip-flops must start unknown", outputs);
      $fatal(1, "logic_reset: the power-up state is not unknown, so the clear cannot be judged");
    end

    // Hold the clock low once the supply is up
    clk = 1'b0;
    #100;

    // Drive en low while cmp, retune and clk_lost stay unknown
    en = 1'b0;
    #1;
    check("1 ns after en fell");
    #(1ms);
    check("1 ms after en fell, no clock");

    // Run a search part of the way, stop the clock, and check that en low alone clears it
    cmp = 1'b1;
    retune = 2'b00;
    clk_lost = 1'b0;
    #(1us);
    en = 1'b1;
    clock(30);
    if (run !== 1'b1 || code === 6'b100000)
      report_setup("the search did not start");
    drop_en("1 ns after en fell mid-search, clock stopped");

    // Run a whole search to done, stop the clock, and clear again
    en = 1'b1;
    clock(90);
    if (done !== 1'b1 || code !== 6'b000000)
      report_setup("the search did not end at code 0");
    drop_en("1 ns after en fell after done, clock stopped");
    #(1ms);
    check("1 ms later");

    // Run a search and into a re-tune pair, stop the clock, and clear inside the pair
    retune = 2'b01;
    #(10us);
    en = 1'b1;
    clock(150);
    if (done !== 1'b1 || hold !== 1'b1 || step_low !== 1'b1 || rep_on !== 1'b1)
      report_setup("no re-tune pair 150 periods after en");
    drop_en("1 ns after en fell inside a pair, clock stopped");

    // Enter a pair again, raise clk_lost as the stopped clock does, and clear with the flag set
    #(10us);
    en = 1'b1;
    clock(150);
    if (hold !== 1'b1)
      report_setup("no re-tune pair 150 periods after the second en");
    #(10us);
    clk_lost = 1'b1;
    #1;
    if (hold !== 1'b0 || rep_on !== 1'b0 || az !== 1'b1)
      report_setup("clk_lost did not park the pair");
    drop_en("1 ns after en fell with clk_lost high");
    #(1ms);
    check("1 ms later, clk_lost still high");

    if (clock_edges != 420)
      $fatal(1, "logic_reset: %0d rising clock edges instead of 420", clock_edges);
    if (wrong != 0)
      $fatal(1, "logic_reset: %0d outputs at the wrong level after en fell", wrong);
    $display("logic_reset: %0d checks of %0d outputs", checks, OUTPUTS);
    $display("outputs_checked = %0d", OUTPUTS);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
