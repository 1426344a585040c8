// Self-checking testbench of cal_sar with the replica model

`timescale 1ns / 1ps

module cal_sar_bench;

  localparam real PERIOD = 1e9 / 32768.0;  // ns
  localparam real GM_CENTRE = 390e-9;      // one cell at code 32, S
  localparam real STEP_GAIN = 0.662;
  localparam real VSTEP = 50e-3;
  localparam real VTHR = 0.4;
  localparam int  CYCLE_LIMIT = 80;
  localparam int  CYCLE_CAP = 120;
  localparam int  OUTPUTS = 12;
  localparam logic [OUTPUTS-1:0] CLEARED = 12'b001000_100000;
  localparam logic [5:0] FINISHED = 6'b101001;  // run, rep_on, az, intg, strobe, done

  // Logic and model
  logic       clk;
  logic       en;
  logic       cmp;
  logic       run;
  logic       rep_on;
  logic       az;
  logic       intg;
  logic       strobe;
  logic       done;
  logic [5:0] code;
  real        gm;
  real        ci;
  real        ramp;
  real        vstep;
  real        vthr;
  real        offset;

  cal_sar dut (.*);

  rutlaf_replica replica (
    .rep_on    (rep_on),
    .az        (az),
    .intg      (intg),
    .gm        (gm),
    .ci        (ci),
    .vstep     (vstep),
    .vthr      (vthr),
    .offset    (offset),
    .ramp      (ramp),
    .step_gain (STEP_GAIN)
  );

  rutlaf_comparator comparator (
    .strobe   (strobe),
    .inp      (vthr),
    .inm      (ramp),
    .offset   (offset),
    .decision (cmp)
  );

  // Scale one cell's gm with the DAC, (35 + code) of 67 units
  always @(code) gm = GM_CENTRE * (35.0 + code) / 67.0;

  // Run the clock while clock_on is high, and hold its level while it is low
  logic clock_on;
  always begin
    wait (clock_on);
    #(PERIOD / 2.0);
    if (clock_on) clk = !clk;
  end

  // Count rising edges from the last en rise, and note where done rises
  int cycles;
  int done_cycle;
  always @(posedge en) begin
    cycles = 0;
    done_cycle = -1;
  end
  always @(posedge clk) if (en === 1'b1) cycles++;
  always @(posedge done) if (done_cycle < 0) done_cycle = cycles;

  // Check every output after each input edge: never unknown, and cleared while en is low
  wire [OUTPUTS-1:0] outputs = {run, rep_on, az, intg, strobe, done, code};
  int unknown_seen;
  int clear_missed;
  always @(clk or en) begin
    #1;
    if ($isunknown(outputs)) unknown_seen++;
    else if (en === 1'b0 && outputs !== CLEARED) clear_missed++;
  end

  // Stop a sequence that hangs, because the replica model's own step never lets time run out
  initial begin
    #(500ms);
    $fatal(1, "logic_bench: the sequence did not end within 500 ms");
  end

  int cases;
  int failures;

  // Place the replica's decision midway between the target code and the next
  task automatic aim(input int target);
    real flip;
    flip = GM_CENTRE * (35.0 + target + 0.5) / 67.0;
    ci = flip * STEP_GAIN * VSTEP * 8.0 * PERIOD * 1e-9 / VTHR;
  endtask

  task automatic begin_case(input int target);
    aim(target);
    unknown_seen = 0;
    clear_missed = 0;
  endtask

  task automatic cycles_of_clock(input int count);
    repeat (count) @(posedge clk);
  endtask

  // Raise en with the clock running, as the host does
  task automatic enable();
    en = 1'b1;
    clock_on = 1'b1;
  endtask

  // Lower en and stop the clock, and wait a few periods
  task automatic disable_and_rest();
    en = 1'b0;
    clock_on = 1'b0;
    #(3.0 * PERIOD);
  endtask

  // Wait for done, then stop the clock as the host does
  task automatic wait_done();
    while (done !== 1'b1 && cycles < CYCLE_CAP) @(posedge clk or posedge done);
    #(PERIOD);
    clock_on = 1'b0;
  endtask

  // Judge the finished search against its target
  task automatic judge(input string name, input int target);
    string faults;
    faults = "";
    if (code !== 6'(target)) faults = {faults, $sformatf(" code %0d", code)};
    if (outputs[11:6] !== FINISHED) faults = {faults, $sformatf(" controls %b once done", outputs[11:6])};
    if (done_cycle < 0) faults = {faults, " no done"};
    else if (done_cycle > CYCLE_LIMIT) faults = {faults, $sformatf(" done after %0d cycles", done_cycle)};
    if (unknown_seen != 0) faults = {faults, $sformatf(" %0d unknown output samples", unknown_seen)};
    if (clear_missed != 0) faults = {faults, $sformatf(" %0d samples not cleared with en low", clear_missed)};
    cases++;
    if (faults == "") begin
      $display("logic_bench: %s: code %0d, done after %0d cycles", name, code, done_cycle);
    end else begin
      failures++;
      $display("logic_bench: %s, target %0d: FAILED:%s", name, target, faults);
    end
  endtask

  initial begin
    cases = 0;
    failures = 0;
    clock_on = 1'b0;
    vstep = VSTEP;
    vthr = VTHR;
    offset = 0.0;
    aim(32);

    // Power up with en low and the clock stopped
    #10;
    clk = 1'b0;
    en = 1'b0;
    #(3.0 * PERIOD);

    // Aim the search at each code in turn
    for (int target = 0; target < 64; target++) begin
      begin_case(target);
      enable();
      wait_done();
      judge($sformatf("code %0d", target), target);
      disable_and_rest();
    end

    // Lower en mid-search with the clock running, and search for another code
    begin_case(10);
    enable();
    cycles_of_clock(40);
    #(PERIOD / 4.0);
    en = 1'b0;
    cycles_of_clock(2);
    aim(53);
    #(PERIOD / 4.0);
    en = 1'b1;
    wait_done();
    judge("en low for two cycles at cycle 40", 53);
    disable_and_rest();

    // Lower en in the last trial with the clock stopped
    begin_case(63);
    enable();
    cycles_of_clock(72);
    clock_on = 1'b0;
    #(PERIOD / 4.0);
    en = 1'b0;
    #(2.0 * PERIOD);
    aim(0);
    enable();
    wait_done();
    judge("en low at cycle 72, clock stopped", 0);
    disable_and_rest();

    // Pulse en low for 15 us inside the MSB trial
    begin_case(45);
    enable();
    cycles_of_clock(14);
    #(0.3 * PERIOD);
    en = 1'b0;
    #(15us);
    en = 1'b1;
    wait_done();
    judge("15 us en pulse at cycle 14.3", 45);
    disable_and_rest();

    // Pulse en low for 100 ns just after a rising edge in the fourth trial
    begin_case(22);
    enable();
    cycles_of_clock(45);
    #(100);
    en = 1'b0;
    #(100);
    en = 1'b1;
    wait_done();
    judge("100 ns en pulse at cycle 45", 22);
    disable_and_rest();

    // Hold the code with the clock stopped after done, then restart
    begin_case(20);
    enable();
    wait_done();
    #(1ms);
    judge("code held 1 ms after done, clock stopped", 20);
    en = 1'b0;
    #(PERIOD);
    begin_case(40);
    enable();
    wait_done();
    judge("restart after a clock stop", 40);
    disable_and_rest();

    // Stop the clock for 1 ms in the start-up wait
    begin_case(33);
    enable();
    cycles_of_clock(5);
    clock_on = 1'b0;
    #(1ms);
    clock_on = 1'b1;
    wait_done();
    judge("clock stopped 1 ms at cycle 5", 33);
    disable_and_rest();

    // Stop the clock for 1 ms between the third integration and its strobe
    begin_case(27);
    enable();
    repeat (3) @(negedge intg);
    clock_on = 1'b0;
    #(1ms);
    clock_on = 1'b1;
    wait_done();
    judge("clock stopped 1 ms before the third strobe", 27);
    disable_and_rest();

    $display("logic_bench: %0d cases, %0d failed", cases, failures);
    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
