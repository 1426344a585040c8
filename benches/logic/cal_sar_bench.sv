// Self-checking testbench of cal_sar with the replica model

`timescale 1ns / 1ps

module cal_sar_bench;

  localparam real PERIOD = 1e9 / 32768.0;  // ns
  localparam real GM_CENTRE = 390e-9;      // one cell at code 32, S
  localparam real STEP_GAIN = 0.662;
  localparam real STEP_LOW = 1.0 - 0.0075;
  localparam real STEP_HIGH = 1.0 + 0.0225;
  localparam real VSTEP = 50e-3;
  localparam real VTHR = 0.4;
  localparam real RELEASE = 20.0;          // ns from a clock edge to clk_lost falling
  localparam int  CYCLE_LIMIT = 80;
  localparam int  CYCLE_CAP = 120;
  localparam int  PAIR_PERIODS = 30;
  localparam int  FIRST_TRIAL_PERIODS = 19;
  localparam int  PAIR_INTEGRATION = 16;   // rising edges with intg high in one pair
  localparam int  PAIR_RECORDS = 8;
  localparam int  OUTPUTS = 15;
  localparam logic [OUTPUTS-1:0] CLEARED = 15'b001000000_100000;
  localparam logic [8:0] FINISHED = 9'b101000001;  // run, rep_on, az, intg, strobe, step_low, step_high, hold, done

  // Logic and model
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
  real        gm;
  real        ci;
  real        ramp;
  real        vstep;
  real        vthr;
  real        offset;
  real        step_gain;

  cal_sar dut (.*);

  // Advance the replica every microsecond
  // Its offset and output conductance are zero, so the ramp moves only while intg is high, and the
  // model takes every edge of intg exactly. A finer step only slows the long re-tune intervals.
  rutlaf_replica #(.STEP(1e-6)) replica (
    .rep_on    (rep_on),
    .az        (az),
    .intg      (intg),
    .gm        (gm),
    .ci        (ci),
    .vstep     (vstep),
    .vthr      (vthr),
    .offset    (offset),
    .ramp      (ramp),
    .step_gain (step_gain)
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

  // Scale the replica's step for the re-tune trials
  always @(step_low or step_high) begin
    if (step_low === 1'b1)       step_gain = STEP_GAIN * STEP_LOW;
    else if (step_high === 1'b1) step_gain = STEP_GAIN * STEP_HIGH;
    else                         step_gain = STEP_GAIN;
  end

  // Run the clock while clock_on is high, and hold its level while it is low
  logic clock_on;
  always begin
    wait (clock_on);
    #(PERIOD / 2.0);
    if (clock_on) clk = !clk;
  end

  // Detect a lost clock as the detector will, while detector_on is high
  // clk_lost rises trip_periods after the last edge of either polarity, and falls RELEASE after the next.
  logic detector_on;
  real  trip_periods = 4.0;
  always begin
    fork
      begin
        #(trip_periods * PERIOD);
        if (detector_on === 1'b1) clk_lost = 1'b1;
        @(clk);
      end
      @(clk);
    join_any
    disable fork;
    if (clk_lost === 1'b1) clk_lost <= #(RELEASE) 1'b0;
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
  wire [OUTPUTS-1:0] outputs = {run, rep_on, az, intg, strobe, step_low, step_high, hold, done, code};
  int unknown_seen;
  int clear_missed;
  always @(clk or en) begin
    #1;
    if ($isunknown(outputs)) unknown_seen++;
    else if (en === 1'b0 && outputs !== CLEARED) clear_missed++;
  end

  // Count broken rules, and keep the first
  int    rule_faults;
  string rule_first;

  function automatic void rule(input bit broken, input string what);
    if (broken) begin
      if (rule_faults == 0) rule_first = $sformatf("%s at cycle %0d", what, cycles);
      rule_faults++;
    end
  endfunction

  function automatic bit parked();
    return rep_on === 1'b0 && az === 1'b1 && intg === 1'b0 && strobe === 1'b0
      && step_low === 1'b0 && step_high === 1'b0 && hold === 1'b0;
  endfunction

  // Park the replica at once when clk_lost rises
  always @(posedge clk_lost) begin
    #1;
    rule(!parked(), "outputs not parked 1 ns after clk_lost rose");
  end

  // Check the levels between and inside pairs at every clock edge once done is high
  always @(clk) begin
    #1;
    if (en === 1'b1 && clk_lost === 1'b1) rule(!parked(), "outputs not parked with clk_lost high");
    if (en === 1'b1 && done_cycle >= 0 && cycles > done_cycle) begin
      rule(done !== 1'b1, "done fell");
      rule(rep_on !== hold, "rep_on apart from hold");
      rule(step_low === 1'b1 && step_high === 1'b1, "both step scales");
      rule((step_low | step_high) !== hold, "hold without a step scale");
      if (hold !== 1'b1) begin
        rule(az !== 1'b1, "az low between pairs");
        rule(intg !== 1'b0, "intg high between pairs");
        rule(clk === 1'b0 && strobe !== 1'b0, "strobe high between pairs");
      end
    end
  end

  // Let the code move only by one step, at the edge that ends a pair
  logic [5:0] code_before;
  logic       hold_before;
  always @(posedge clk) begin
    code_before = code;
    hold_before = hold;
    #1;
    if (en === 1'b1 && done_cycle >= 0 && cycles > done_cycle && code !== code_before) begin
      rule(!(hold_before === 1'b1 && hold === 1'b0), "code moved outside a pair's end");
      rule(int'(code) - int'(code_before) > 1 || int'(code_before) - int'(code) > 1, "code moved by more than one");
    end
  end

  // Let az fall and strobe rise after done only inside a pair
  always @(posedge strobe) if (en === 1'b1 && done === 1'b1 && hold !== 1'b1) rule(1'b1, "strobe rose outside a pair");
  always @(negedge az) if (en === 1'b1 && done === 1'b1 && hold !== 1'b1) rule(1'b1, "az fell outside a pair");

  // Count what a restarted search does, in rising edges from the clock's return
  bit watching;
  int az_fell;
  int windows;
  int strobes;
  always @(negedge az) if (watching && az === 1'b0 && az_fell < 0) az_fell = cycles;
  always @(posedge intg) if (watching && done !== 1'b1) windows++;
  always @(posedge strobe) if (watching && done !== 1'b1) strobes++;

  // Record each pair: its edges counted from the last en rise, its code and its trials
  int pairs;
  bit in_pair;
  int pair_start [PAIR_RECORDS];
  int pair_switch [PAIR_RECORDS];
  int pair_end [PAIR_RECORDS];
  int pair_code [PAIR_RECORDS];
  int pair_integration [PAIR_RECORDS];
  int pair_strobes [PAIR_RECORDS];

  always @(posedge hold) begin
    if (hold === 1'b1 && pairs < PAIR_RECORDS) begin
      in_pair = 1'b1;
      pair_start[pairs] = cycles;
      pair_switch[pairs] = -1;
      pair_end[pairs] = -1;
      pair_code[pairs] = -1;
      pair_integration[pairs] = 0;
      pair_strobes[pairs] = 0;
    end
  end
  always @(negedge step_low) if (in_pair && clk_lost !== 1'b1) pair_switch[pairs] = cycles;
  always @(posedge strobe) if (in_pair) pair_strobes[pairs]++;
  always @(posedge clk) begin
    #1;
    if (in_pair && intg === 1'b1) pair_integration[pairs]++;
  end
  always @(negedge hold) begin
    if (in_pair) begin
      pair_end[pairs] = cycles;
      #1;
      pair_code[pairs] = code;
      in_pair = 1'b0;
      pairs++;
    end
  end

  // Stop a case that hangs, because the replica model's own step never lets time run out
  realtime deadline = 100ms;
  always begin
    #(1ms);
    if ($realtime > deadline) $fatal(1, "logic_bench: a case did not end by %0t", deadline);
  end

  int    cases;
  int    failures;
  string case_faults;

  // Place the replica's decision midway between the target code and the next
  // A target outside 0 to 63 stands for a drift that the re-tune must follow to the end of the range.
  task automatic aim(input int target);
    real flip;
    flip = GM_CENTRE * (35.0 + target + 0.5) / 67.0;
    ci = flip * STEP_GAIN * VSTEP * 8.0 * PERIOD * 1e-9 / VTHR;
  endtask

  task automatic begin_case(input int target);
    aim(target);
    unknown_seen = 0;
    clear_missed = 0;
    rule_faults = 0;
    rule_first = "";
    case_faults = "";
    pairs = 0;
    deadline = $realtime + 100ms;
  endtask

  // Give a long case time for its intervals
  task automatic allow(input int periods);
    deadline = $realtime + periods * PERIOD + 100ms;
  endtask

  function automatic void fault(input bit broken, input string what);
    if (broken) case_faults = {case_faults, " ", what};
  endfunction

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
    detector_on = 1'b0;
    clk_lost = 1'b0;
    retune = 2'b00;
    #(3.0 * PERIOD);
  endtask

  // Wait for done, then stop the clock as the host does
  // The first nanosecond lets the count restart on an en rise in the same time step.
  task automatic wait_done();
    #1;
    while (done !== 1'b1 && cycles < CYCLE_CAP) @(posedge clk or posedge done);
    #(PERIOD);
    clock_on = 1'b0;
  endtask

  // Wait for done with the clock left running
  task automatic wait_search();
    #1;
    while (done !== 1'b1 && cycles < CYCLE_CAP) @(posedge clk or posedge done);
  endtask

  // Wait until a number of pairs have ended, or a number of periods have passed
  task automatic wait_pairs(input int count, input int periods);
    int limit;
    limit = cycles + periods;
    while (pairs < count && cycles < limit) @(posedge clk);
    fault(pairs < count, $sformatf("%0d of %0d pairs in %0d periods", pairs, count, periods));
  endtask

  // Wait until a pair begins, or a number of periods have passed
  task automatic wait_pair_start(input int periods);
    int limit;
    limit = cycles + periods;
    while (!in_pair && cycles < limit) @(posedge clk);
    fault(!in_pair, $sformatf("no pair began in %0d periods", periods));
  endtask

  // Turn the re-tune off between pairs, then stop the clock as the host may
  task automatic end_retune();
    retune = 2'b00;
    cycles_of_clock(4);
    #(PERIOD / 4.0);
    clock_on = 1'b0;
  endtask

  // Stop the clock after the next edge of the given level, and hold it there
  task automatic stop_clock(input logic level);
    if (level) @(posedge clk);
    else       @(negedge clk);
    #(PERIOD / 8.0);
    clock_on = 1'b0;
  endtask

  // Wait for the detector with the clock stopped, and restart the clock after a number of periods
  task automatic lose_clock(input real trip, input real periods);
    realtime stopped;
    stopped = $realtime;
    trip_periods = trip;
    detector_on = 1'b1;
    fork
      wait (clk_lost === 1'b1);
      #(periods * PERIOD);
    join_any
    disable fork;
    fault(clk_lost !== 1'b1, $sformatf("no clk_lost within %0.1f periods", periods));
    #(periods * PERIOD - ($realtime - stopped));
    fault(!parked(), "outputs not parked before the clock returned");
    clock_on = 1'b1;
  endtask

  // Count edges afresh from the clock's return
  task automatic watch();
    cycles = 0;
    done_cycle = -1;
    az_fell = -1;
    windows = 0;
    strobes = 0;
    watching = 1'b1;
  endtask

  // Check a whole pair's sequence, and the periods from a reference edge to its start
  function automatic void check_pair(input int number, input int reference, input int interval);
    string name;
    name = $sformatf("pair %0d", number + 1);
    if (number >= pairs) begin
      fault(1'b1, $sformatf("%s missing", name));
      return;
    end
    fault(pair_start[number] - reference != interval,
          $sformatf("%s began %0d periods after cycle %0d", name, pair_start[number] - reference, reference));
    fault(pair_end[number] - pair_start[number] != PAIR_PERIODS,
          $sformatf("%s lasted %0d periods", name, pair_end[number] - pair_start[number]));
    fault(pair_switch[number] - pair_start[number] != FIRST_TRIAL_PERIODS,
          $sformatf("%s switched its step after %0d periods", name, pair_switch[number] - pair_start[number]));
    fault(pair_integration[number] != PAIR_INTEGRATION,
          $sformatf("%s integrated over %0d edges", name, pair_integration[number]));
    fault(pair_strobes[number] != 2, $sformatf("%s strobed %0d times", name, pair_strobes[number]));
  endfunction

  // Check the codes that the first pairs left
  // Icarus takes no array as an argument, so the codes come one by one, unused ones as -1.
  function automatic void check_codes(input int first, input int second, input int third = -1, input int fourth = -1);
    int expected [4];
    expected = '{first, second, third, fourth};
    for (int n = 0; n < 4; n++)
      if (expected[n] >= 0)
        fault(n >= pairs || pair_code[n] != expected[n],
              $sformatf("code %0d after pair %0d, not %0d", pair_code[n], n + 1, expected[n]));
  endfunction

  // Judge the finished case against its target
  task automatic judge(input string name, input int target);
    string faults;
    faults = case_faults;
    if (code !== 6'(target)) faults = {faults, $sformatf(" code %0d", code)};
    if (outputs[14:6] !== FINISHED) faults = {faults, $sformatf(" controls %b once done", outputs[14:6])};
    if (done_cycle < 0) faults = {faults, " no done"};
    else if (done_cycle > CYCLE_LIMIT) faults = {faults, $sformatf(" done after %0d cycles", done_cycle)};
    if (unknown_seen != 0) faults = {faults, $sformatf(" %0d unknown output samples", unknown_seen)};
    if (clear_missed != 0) faults = {faults, $sformatf(" %0d samples not cleared with en low", clear_missed)};
    if (rule_faults != 0) faults = {faults, $sformatf(" %0d broken rules, first %s", rule_faults, rule_first)};
    cases++;
    if (faults == "") begin
      $display("logic_bench: %s: code %0d, done after %0d cycles, %0d pairs", name, code, done_cycle, pairs);
    end else begin
      failures++;
      $display("logic_bench: %s, target %0d: FAILED:%s", name, target, faults);
    end
  endtask

  // Run a search at one rate and two pairs at a code that the pairs keep
  task automatic rate_case(input logic [1:0] rate, input int interval, input int target);
    begin_case(target);
    allow(2 * (interval + PAIR_PERIODS) + CYCLE_CAP);
    retune = rate;
    enable();
    wait_search();
    wait_pairs(2, 2 * (interval + PAIR_PERIODS) + 10);
    check_pair(0, done_cycle, interval);
    check_pair(1, pair_end[0], interval);
    check_codes(target, target);
    end_retune();
    judge($sformatf("retune %b, two pairs %0d periods apart", rate, interval), target);
    disable_and_rest();
  endtask

  // Drift the replica after the search, and let four pairs follow it to the end of the range
  task automatic saturation_case(input int target, input int drifted, input int first, input int second,
                                 input int third, input int fourth);
    begin_case(target);
    allow(4 * 94 + CYCLE_CAP);
    retune = 2'b01;
    enable();
    wait_search();
    aim(drifted);
    wait_pairs(4, 4 * 94 + 10);
    check_pair(0, done_cycle, 64);
    for (int n = 1; n < 4; n++) check_pair(n, pair_end[n - 1], 64);
    check_codes(first, second, third, fourth);
    end_retune();
    judge($sformatf("retune 01 from code %0d with the decision drifted to %0d", target, drifted), fourth);
    disable_and_rest();
  endtask

  initial begin
    int restart;

    cases = 0;
    failures = 0;
    clock_on = 1'b0;
    detector_on = 1'b0;
    vstep = VSTEP;
    vthr = VTHR;
    offset = 0.0;
    aim(32);

    // Power up with en low and the clock stopped
    #10;
    clk = 1'b0;
    en = 1'b0;
    retune = 2'b00;
    clk_lost = 1'b0;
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

    // Run two pairs at each rate
    rate_case(2'b01, 64, 37);
    rate_case(2'b10, 2048, 12);
    rate_case(2'b11, 32768, 50);

    // Follow a drift down to code 0 and up to code 63
    saturation_case(2, -3, 1, 0, 0, 0);
    saturation_case(61, 66, 62, 63, 63, 63);

    // Lower en inside the first trial of a pair, then search for another code
    begin_case(25);
    retune = 2'b01;
    enable();
    wait_search();
    wait_pair_start(70);
    cycles_of_clock(12);
    #(PERIOD / 4.0);
    en = 1'b0;
    #1;
    fault(outputs !== CLEARED, $sformatf("outputs %b 1 ns after en fell", outputs));
    cycles_of_clock(2);
    retune = 2'b00;
    aim(44);
    #(PERIOD / 4.0);
    en = 1'b1;
    wait_done();
    judge("en low inside a pair, then a new search", 44);
    disable_and_rest();

    // Change the rate inside an interval, first to a shorter one that has passed, then to a longer one
    begin_case(40);
    allow(CYCLE_CAP + 100 + 94 + 2048 + PAIR_PERIODS);
    retune = 2'b11;
    enable();
    wait_search();
    cycles_of_clock(100);
    #(PERIOD / 4.0);
    restart = cycles;
    retune = 2'b01;
    wait_pairs(1, 70);
    fault(pair_start[0] - restart != 5, $sformatf("pair 1 began %0d edges after retune 01", pair_start[0] - restart));
    cycles_of_clock(20);
    #(PERIOD / 4.0);
    retune = 2'b10;
    wait_pairs(2, 2048 + PAIR_PERIODS + 10);
    check_pair(1, pair_end[0], 2048);
    check_codes(40, 40);
    end_retune();
    judge("retune 11 to 01 after 100 periods, then 01 to 10 after 20", 40);
    disable_and_rest();

    // Change the rate inside a pair, first to a longer one and then to 00, with the replica drifted
    begin_case(30);
    allow(CYCLE_CAP + 94 + 2048 + 300);
    retune = 2'b01;
    enable();
    wait_search();
    aim(27);
    wait_pair_start(70);
    cycles_of_clock(5);
    #(PERIOD / 4.0);
    retune = 2'b10;
    wait_pairs(1, 40);
    check_pair(0, done_cycle, 64);
    wait_pair_start(2048 + 10);
    fault(pair_start[1] - pair_end[0] != 2048, $sformatf("pair 2 began %0d periods after pair 1", pair_start[1] - pair_end[0]));
    cycles_of_clock(12);
    #(PERIOD / 4.0);
    restart = cycles;
    retune = 2'b00;
    wait_pairs(2, 20);
    fault(pair_end[1] - restart != 5, $sformatf("pair 2 ended %0d edges after retune 00", pair_end[1] - restart));
    check_codes(29, 29);
    cycles_of_clock(200);
    fault(pairs != 2 || in_pair, "a pair after retune 00");
    end_retune();
    judge("retune 01 to 10 inside pair 1 and 10 to 00 inside pair 2, drifted to 27", 29);
    disable_and_rest();

    // Lose the clock inside two pairs, with the replica drifted: held low in the second integration for a
    // 4-period trip, and held high before the first strobe for a 1.5-period trip
    begin_case(20);
    allow(CYCLE_CAP + 4 * 94 + 100);
    retune = 2'b01;
    enable();
    wait_search();
    aim(17);
    wait_pair_start(70);
    cycles_of_clock(22);
    stop_clock(1'b0);
    lose_clock(4.0, 10.0);
    restart = cycles + 1;
    wait_pair_start(80);
    fault(pair_start[1] - restart != 64, $sformatf("pair 2 began %0d periods after the abandoning edge", pair_start[1] - restart));
    cycles_of_clock(16);
    stop_clock(1'b1);
    lose_clock(1.5, 10.0);
    restart = cycles + 1;
    wait_pairs(3, 100);
    check_pair(2, restart, 64);
    check_codes(20, 20, 19);

    // Stop the clock after the re-tune, and keep the code while clk_lost is high
    end_retune();
    trip_periods = 4.0;
    #(1ms);
    fault(clk_lost !== 1'b1, "no clk_lost after 1 ms without a clock");
    judge("clk_lost inside two pairs, then a stop after retune 00", 19);
    disable_and_rest();

    // Stop the clock in the third integration of a search, held high for a 4-period trip, then in the
    // first integration of the new search, held low for a 1.5-period trip
    begin_case(48);
    enable();
    repeat (3) @(posedge intg);
    cycles_of_clock(3);
    stop_clock(1'b1);
    lose_clock(4.0, 10.0);
    watch();
    @(posedge clk);
    #1;
    fault(code !== 6'b100000, $sformatf("code %b after the first edge back", code));
    @(posedge intg);
    watching = 1'b0;
    fault(cycles != 11 || az_fell != 10 || strobes != 0,
          $sformatf("az fell at edge %0d, %0d strobes, intg rose at edge %0d after the clock returned high",
                    az_fell, strobes, cycles));
    cycles_of_clock(2);
    stop_clock(1'b0);
    lose_clock(1.5, 10.0);
    watch();
    wait_search();
    watching = 1'b0;
    fault(done_cycle != 76 || az_fell != 11 || windows != 6 || strobes != 6,
          $sformatf("done at edge %0d, az fell at edge %0d, %0d integrations and %0d strobes after the clock returned low",
                    done_cycle, az_fell, windows, strobes));

    // Stop the clock after done, and keep the code while clk_lost is high
    #(PERIOD);
    clock_on = 1'b0;
    #(1ms);
    fault(clk_lost !== 1'b1, "no clk_lost after 1 ms without a clock");
    judge("clk_lost in the third integration and again in the first of the new search", 48);
    disable_and_rest();

    $display("logic_bench: %0d cases, %0d failed", cases, failures);
    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
