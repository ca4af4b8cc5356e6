// Self-checking testbench of okerep_control around the slice model (tests/logic/okerep_slices.sv).

`timescale 1ns / 1ps

module okerep_control_tb;

  localparam real STEP = 2.8;  // mV
  localparam real HALF_PERIOD = 12.5;  // ns
  localparam logic [4:0] CLEAN_SLICES = 5'b11010;
  localparam int SHOWN_PER_TEST = 20;

  string slice_name[5] = '{"vrefp_dirty", "vrefp_clean", "vrefn_dirty", "vrefn_clean", "vrefcm"};

  logic            clk = 1'b0;
  logic            clock_on = 1'b0;
  logic            reset = 1'b0;
  logic [4:0]      above;
  logic            nulling;
  logic [4:0][4:0] trim;
  logic [4:0]      arm;
  logic            run;
  logic            ready;

  okerep_control dut (
      .clk    (clk),
      .reset  (reset),
      .above  (above),
      .nulling(nulling),
      .trim   (trim),
      .arm    (arm),
      .run    (run),
      .ready  (ready)
  );

  okerep_slices slices (
      .clk    (clk),
      .nulling(nulling),
      .trim   (trim),
      .arm    (arm),
      .run    (run),
      .above  (above)
  );

  always #(HALF_PERIOD) if (clock_on) clk = ~clk;

  // Bookkeeping
  int    checks = 0;
  int    failures = 0;
  int    test_checks;
  int    test_failures;
  string selected;

  task automatic check(input bit condition, input string message);
    checks++;
    test_checks++;
    if (!condition) begin
      failures++;
      test_failures++;
      if (test_failures <= SHOWN_PER_TEST) $display("  %s", message);
    end
  endtask

  task automatic start_test();
    test_checks   = 0;
    test_failures = 0;
  endtask

  task automatic finish_test(input string name);
    if (test_failures == 0) $display("PASS %s (%0d checks)", name, test_checks);
    else $display("FAIL %s (%0d of %0d checks)", name, test_failures, test_checks);
  endtask

  function automatic bit wanted(input string name);
    return selected == "" || selected == name;
  endfunction

  // Expected code from the offset: largest code whose threshold, half a step low, is under it
  function automatic logic [4:0] null_code(input real offset);
    int code;
    code = int'($ceil(offset / STEP + 16.5)) - 1;
    if (code < 0) code = 0;
    if (code > 31) code = 31;
    return code[4:0];
  endfunction

  function automatic string show_codes(input logic [4:0][4:0] codes);
    return $sformatf("%0d %0d %0d %0d %0d", codes[0], codes[1], codes[2], codes[3], codes[4]);
  endfunction

  // Scoreboard, after every falling edge since reset fell
  logic            scoring = 1'b0;
  int              edges = 0;
  logic [4:0]      sampled;
  logic [4:0]      flips[15];
  logic [4:0]      trial[5][4];
  logic [4:0][4:0] expected_code;
  logic [4:0][4:0] expected_lowered;
  logic [4:0]      expected_arm;
  logic [4:0]      seen_above;
  logic [4:0]      seen_below;
  logic            expected_ready;

  // Fill the expectations from the model's offsets and errors before reset falls
  task automatic expect_search();
    logic [4:0] code;
    logic [4:0] candidate;
    real        threshold;
    for (int slice = 0; slice < 5; slice++) begin
      code = 5'd0;
      for (int position = 4; position >= 0; position--) begin
        candidate = code | (5'd1 << position);
        if (slices.offset[slice] > (int'(candidate) - 16) * STEP - STEP / 2.0) code = candidate;
        if (position > 0) trial[slice][4-position] = code | (5'd1 << (position - 1));
      end
      check(code == null_code(slices.offset[slice]), $sformatf(
            "testbench: search of %0.2f mV gives %0d, the closed form %0d", slices.offset[slice], code,
            null_code(slices.offset[slice])));
      expected_code[slice] = code;
      expected_lowered[slice] = code > 5'd8 ? code - 5'd8 : 5'd0;
      threshold = (int'(expected_lowered[slice]) - 16) * STEP;
      expected_arm[slice] = !(slices.error[slice] + slices.offset[slice] > threshold);
    end
  endtask

  always @(posedge reset) edges = 0;

  always @(negedge clk) begin
    if (scoring && reset === 1'b0) begin
      sampled = above;
      edges++;
      slices.invert = (edges <= 15) ? flips[edges-1] : 5'd0;
      #1 score_edge();
    end
  end

  task automatic check_trims(input logic [4:0][4:0] expected, input string what);
    for (int slice = 0; slice < 5; slice++)
      check(trim[slice] === expected[slice], $sformatf(
            "edge %0d: %s trim %0d, expected %0d (%s)", edges, slice_name[slice], trim[slice],
            expected[slice], what));
  endtask

  task automatic check_controls(input logic null_value, input logic run_value, input logic [4:0] arm_value,
                                input logic ready_value);
    check(nulling === null_value, $sformatf("edge %0d: nulling %b, expected %b", edges, nulling, null_value));
    check(run === run_value, $sformatf("edge %0d: run %b, expected %b", edges, run, run_value));
    check(arm === arm_value, $sformatf("edge %0d: arm %b, expected %b", edges, arm, arm_value));
    check(ready === ready_value, $sformatf("edge %0d: ready %b, expected %b", edges, ready, ready_value));
  endtask

  task automatic score_edge();
    logic [4:0][4:0] searching;
    if (edges <= 15) begin
      for (int slice = 0; slice < 5; slice++) searching[slice] = edges < 4 ? 5'd16 : trial[slice][(edges-4)/3];
      check_trims(searching, "search");
      check_controls(1'b1, 1'b0, 5'd0, 1'b0);
    end else if (edges == 16) begin
      check_trims(expected_lowered, "arming, eight steps lower");
      check_controls(1'b0, 1'b0, 5'd0, 1'b0);
    end else if (edges == 17) begin
      check_trims(expected_code, "searched");
      check_controls(1'b0, 1'b1, expected_arm, 1'b0);
      check(arm === ~sampled, $sformatf("edge 17: arm %b from the arming decisions %b", arm, sampled));
      seen_above     = sampled;
      seen_below     = 5'd0;
      expected_ready = 1'b0;
    end else begin
      seen_below = seen_below | (seen_above & ~sampled);
      seen_above = seen_above | sampled;
      if (&seen_above && &(seen_below | ~CLEAN_SLICES)) expected_ready = 1'b1;
      check_trims(expected_code, "searched");
      check_controls(1'b0, 1'b1, 5'd0, expected_ready);
    end
  endtask

  // Stimulus, loaded into the model while reset is high, because the loops move until then
  real next_offset[5];
  real next_error[5];

  task automatic set_slices(input real offset0, offset1, offset2, offset3, offset4, input real error0, error1,
                            error2, error3, error4);
    next_offset[0] = offset0;
    next_offset[1] = offset1;
    next_offset[2] = offset2;
    next_offset[3] = offset3;
    next_offset[4] = offset4;
    next_error[0]  = error0;
    next_error[1]  = error1;
    next_error[2]  = error2;
    next_error[3]  = error3;
    next_error[4]  = error4;
  endtask

  task automatic no_flips();
    foreach (flips[decision]) flips[decision] = 5'd0;
  endtask

  // One wrong vote of each bit on every slice, the same vote throughout
  task automatic flip_vote(input int vote);
    foreach (flips[decision]) flips[decision] = (decision % 3 == vote) ? 5'b11111 : 5'd0;
  endtask

  // At most one wrong vote of each bit on each slice, drawn from a fixed seed
  int noise_seed = 7;

  task automatic flip_at_random();
    int vote;
    no_flips();
    for (int position = 0; position < 5; position++) begin
      for (int slice = 0; slice < 5; slice++) begin
        vote = {$random(noise_seed)} % 4;
        if (vote < 3) flips[3*position+vote][slice] = 1'b1;
      end
    end
  endtask

  // Reset with the clock running, released 2 ns after a rising edge
  task automatic restart();
    clock_on = 1'b1;
    @(posedge clk);
    #2 reset = 1'b1;
    repeat (2) @(posedge clk);
    for (int slice = 0; slice < 5; slice++) begin
      slices.offset[slice] = next_offset[slice];
      slices.error[slice]  = next_error[slice];
    end
    expect_search();
    edges   = 0;
    scoring = 1'b1;
    #2 reset = 1'b0;
  endtask

  task automatic next_fall();
    @(negedge clk);
    #1;
  endtask

  task automatic wait_edges(input int count);
    while (edges < count) @(negedge clk);
    #2;
  endtask

  task automatic wait_ready(input int limit, output int cycles);
    wait_edges(17);
    cycles = 0;
    while (ready !== 1'b1 && cycles < limit) begin
      @(negedge clk);
      #2 cycles++;
    end
  endtask

  task automatic search_case(input real offset0, offset1, offset2, offset3, offset4, input real error0, error1,
                             error2, error3, error4, input logic [4:0][4:0] codes, input logic [4:0] arms);
    set_slices(offset0, offset1, offset2, offset3, offset4, error0, error1, error2, error3, error4);
    restart();
    check(expected_code === codes && expected_arm === arms, $sformatf(
          "testbench: expected codes %s and arm %b, the table says %s and %b", show_codes(expected_code),
          expected_arm, show_codes(codes), arms));
    wait_edges(30);
  endtask

  // Tests

  task automatic check_reset_state(input string when);
    check(nulling === 1'b1, {"nulling not high ", when});
    check(trim === {5{5'd16}}, {"trims not 16 ", when});
    check(arm === 5'd0, {"arm not low ", when});
    check(run === 1'b0, {"run not low ", when});
    check(ready === 1'b0, {"ready not low ", when});
  endtask

  // Must run first, before any clock edge
  task automatic test_reset_before_clock();
    start_test();
    #1 reset = 1'b1;
    #5 check_reset_state("in reset before any clock edge");
    reset = 1'b0;
    #5 check_reset_state("after reset with no clock edge");
    finish_test("reset_before_clock");
  endtask

  // Offsets across and just past +/-40 mV, each on a different slice in turn
  task automatic test_search_codes();
    start_test();
    no_flips();
    search_case(39.0, -40.0, 45.0, -45.0, -12.0, -30.0, 0.0, -10.0, 5.0, -25.0,
                {5'd12, 5'd0, 5'd31, 5'd2, 5'd30}, 5'b10001);
    search_case(3.0, -12.0, 39.0, -40.0, 45.0, -35.0, 6.0, -30.0, 0.0, -8.0,
                {5'd31, 5'd2, 5'd30, 5'd12, 5'd17}, 5'b00101);
    search_case(1.5, -1.3, 1.3, -1.5, 0.0, 0.0, -40.0, 2.0, -21.0, -24.0,
                {5'd16, 5'd15, 5'd16, 5'd16, 5'd17}, 5'b10010);
    search_case(-47.0, 44.0, 42.5, -44.0, 20.3, -2.0, -20.0, -30.0, -3.0, 0.0,
                {5'd23, 5'd0, 5'd31, 5'd31, 5'd0}, 5'b01101);
    search_case(40.0, -39.0, -45.0, 3.0, -12.0, 0.0, 0.0, 2.0, 0.0, 0.0,
                {5'd12, 5'd17, 5'd0, 5'd2, 5'd30}, 5'b00000);
    finish_test("search_codes");
  endtask

  task automatic test_majority(input int vote);
    start_test();
    flip_vote(vote);
    search_case(39.0, -40.0, 45.0, -45.0, -12.0, -30.0, 0.0, -10.0, 5.0, -25.0,
                {5'd12, 5'd0, 5'd31, 5'd2, 5'd30}, 5'b10001);
    search_case(1.5, -1.3, 1.3, -1.5, 0.0, 0.0, -40.0, 2.0, -21.0, -24.0,
                {5'd16, 5'd15, 5'd16, 5'd16, 5'd17}, 5'b10010);
    no_flips();
    finish_test($sformatf("majority_vote%0d_wrong", vote + 1));
  endtask

  // Offsets 0.05 mV off the 0.1 mV grid never sit on a code boundary
  function automatic real random_offset();
    return ({$random(noise_seed)} % 941 - 470) * 0.1 + 0.05;
  endfunction

  function automatic real random_error();
    return ({$random(noise_seed)} % 61 - 50) * 1.0 + 0.5;
  endfunction

  task automatic test_vote_noise();
    start_test();
    for (int trial_case = 0; trial_case < 8; trial_case++) begin
      set_slices(random_offset(), random_offset(), random_offset(), random_offset(), random_offset(),
                 random_error(), random_error(), random_error(), random_error(), random_error());
      flip_at_random();
      restart();
      wait_edges(30);
    end
    no_flips();
    finish_test("vote_noise");
  endtask

  // Arm pulses, counted in falling edges
  int arm_width[5];
  int arm_pulses[5];
  int arm_long_pulses[5];

  always @(negedge clk) begin
    for (int slice = 0; slice < 5; slice++) begin
      if (arm[slice] === 1'b1) arm_width[slice]++;
      else if (arm_width[slice] > 0) begin
        arm_pulses[slice]++;
        if (arm_width[slice] != 1) arm_long_pulses[slice]++;
        arm_width[slice] = 0;
      end
    end
  end

  task automatic clear_arm_counts();
    for (int slice = 0; slice < 5; slice++) begin
      arm_width[slice]       = 0;
      arm_pulses[slice]      = 0;
      arm_long_pulses[slice] = 0;
    end
  endtask

  task automatic test_cold_start();
    int  cycles;
    real overshoot;
    start_test();
    no_flips();
    clear_arm_counts();
    set_slices(-1.7, 2.3, 0.6, -2.9, 1.1, -1250.0, -1250.0, -550.0, -550.0, -900.0);
    restart();
    wait_edges(17);
    overshoot = 0.0;
    cycles = 0;
    while (ready !== 1'b1 && cycles < 1000) begin
      @(negedge clk);
      #2 cycles++;
      for (int slice = 0; slice < 5; slice++)
        if (slices.error[slice] > overshoot) overshoot = slices.error[slice];
    end
    check(ready === 1'b1, "no ready 1000 cycles after release");
    check(overshoot > 10.0, $sformatf("overshoot %0.1f mV is too small to test the hold-back", overshoot));
    for (int slice = 0; slice < 5; slice++)
      if (CLEAN_SLICES[slice])
        check(slices.error[slice] < 1.0 && slices.error[slice] > -3.0, $sformatf(
              "%s %0.2f mV off its target at ready", slice_name[slice], slices.error[slice]));
    wait_edges(edges + 2);
    for (int slice = 0; slice < 5; slice++)
      check(arm_pulses[slice] == 1 && arm_long_pulses[slice] == 0, $sformatf(
            "%s: %0d arm pulses from 0 V, %0d longer than a cycle", slice_name[slice], arm_pulses[slice],
            arm_long_pulses[slice]));
    $display("  cold start: ready %0d cycles after release, overshoot %0.1f mV", cycles, overshoot);
    finish_test("cold_start");
  endtask

  // Reservoirs at target, VREFN dirty a few mV low where it cannot move back up
  task automatic test_warm_restart();
    int cycles;
    start_test();
    no_flips();
    clear_arm_counts();
    set_slices(0.7, -1.1, 1.2, -0.4, 0.9, 0.0, 0.0, -3.0, 0.0, 0.0);
    restart();
    wait_ready(200, cycles);
    $display("  warm restart: ready %0d cycles after release", cycles);
    check(ready === 1'b1, "no ready 200 cycles after release");
    check(cycles <= 30, $sformatf("ready %0d cycles after release, expected 30 at most", cycles));
    for (int slice = 0; slice < 5; slice++)
      check(arm_pulses[slice] == 0 && arm_width[slice] == 0, $sformatf("%s armed at target", slice_name[slice]));
    finish_test("warm_restart");
  endtask

  // Reset raised part-way through a cycle, with the clock running, while the loops regulate
  task automatic reset_mid_cycle(input real delay, input string when);
    @(posedge clk);
    #(delay) reset = 1'b1;
    scoring = 1'b0;
    #1 check_reset_state(when);
    repeat (3) begin
      @(negedge clk);
      #1 check_reset_state({when, ", clock running"});
    end
  endtask

  task automatic test_reset_while_regulating();
    int cycles;
    start_test();
    no_flips();
    set_slices(3.0, -12.0, 39.0, -40.0, 45.0, 0.0, 0.0, 0.0, 0.0, 0.0);
    restart();
    wait_ready(200, cycles);
    check(ready === 1'b1, "no ready before the first reset");
    wait_edges(edges + 40);

    // 7 ns after a rising edge, then a new search on other offsets and errors
    reset_mid_cycle(7.0, "7 ns after a rising edge");
    set_slices(-47.0, 44.0, 42.5, -44.0, 20.3, -2.0, -20.0, -30.0, -3.0, 0.0);
    restart();
    wait_ready(600, cycles);
    check(ready === 1'b1, "no ready after the reset 7 ns after a rising edge");
    wait_edges(edges + 20);

    // 1.5 ns after a falling edge, clear of the scoreboard's check
    reset_mid_cycle(HALF_PERIOD + 1.5, "1.5 ns after a falling edge");
    // VREFN clean at code 0 arms at target, because its lowered code saturates, and walks back from
    // about 30 mV over some 200 cycles
    set_slices(39.0, -40.0, 45.0, -45.0, -12.0, 0.0, 0.0, 0.0, 0.0, 0.0);
    restart();
    wait_ready(600, cycles);
    check(ready === 1'b1, "no ready after the reset 1.5 ns after a falling edge");
    wait_edges(edges + 5);

    // Clock stopped high
    @(posedge clk);
    #1 clock_on = 1'b0;
    scoring = 1'b0;
    #30 reset = 1'b1;
    #1 check_reset_state("1 ns after reset with the clock stopped");
    #50 check_reset_state("in reset with the clock stopped");
    clk = 1'b0;
    reset = 1'b0;
    finish_test("reset_while_regulating");
  endtask

  task automatic expect_ready(input logic value, input int cycles, input string message);
    repeat (cycles) begin
      @(negedge clk);
      #1 check(ready === value, message);
    end
  endtask

  // Decisions forced, to hold ready back until every clean slice has read below after above
  task automatic test_ready_holdback();
    start_test();
    no_flips();
    scoring = 1'b0;
    slices.forced = 1'b1;
    slices.forced_above = 5'b11111;
    clock_on = 1'b1;
    @(posedge clk);
    #2 reset = 1'b1;
    repeat (2) @(posedge clk);
    #2 reset = 1'b0;
    while (nulling !== 1'b0) next_fall();
    slices.forced_above = 5'b00000;
    while (run !== 1'b1) next_fall();
    check(arm === 5'b11111, "a slice that read below at arming was not armed");

    // Every slice above, clean ones not yet back below
    slices.forced_above = 5'b11111;
    expect_ready(1'b0, 40, "ready while no clean slice has read below");
    slices.forced_above = 5'b01101;
    expect_ready(1'b0, 1, "ready while VREFN clean has not read below");
    slices.forced_above = 5'b11111;
    expect_ready(1'b0, 20, "ready while VREFN clean has not read below");
    slices.forced_above = 5'b10111;
    repeat (2) @(posedge clk);
    #5 check(ready === 1'b1, "no ready one decision after the last clean slice read below");
    slices.forced_above = 5'b00000;
    expect_ready(1'b1, 10, "ready did not hold");

    // A below before the first above does not count
    slices.forced_above = 5'b11111;
    @(posedge clk);
    #2 reset = 1'b1;
    repeat (2) @(posedge clk);
    #2 reset = 1'b0;
    while (nulling !== 1'b0) next_fall();
    slices.forced_above = 5'b00000;
    while (run !== 1'b1) next_fall();
    slices.forced_above = 5'b00101;
    expect_ready(1'b0, 10, "ready while no clean slice has read above");
    slices.forced_above = 5'b11111;
    expect_ready(1'b0, 10, "ready from a below that came before the first above");
    slices.forced_above = 5'b00101;
    repeat (2) @(posedge clk);
    #5 check(ready === 1'b1, "no ready once every clean slice read below after above");
    slices.forced = 1'b0;
    finish_test("ready_holdback");
  endtask

  // A bench that hangs must not pass
  initial begin
    #1_000_000;
    $display("okerep_control_tb: stopped at 1 ms of simulated time");
    $fatal(1);
  end

  initial begin
    if (!$value$plusargs("test=%s", selected)) selected = "";
    no_flips();
    if (wanted("reset_before_clock")) test_reset_before_clock();
    if (wanted("search_codes")) test_search_codes();
    if (wanted("majority")) begin
      test_majority(0);
      test_majority(1);
      test_majority(2);
    end
    if (wanted("vote_noise")) test_vote_noise();
    if (wanted("cold_start")) test_cold_start();
    if (wanted("warm_restart")) test_warm_restart();
    if (wanted("reset_while_regulating")) test_reset_while_regulating();
    if (wanted("ready_holdback")) test_ready_holdback();
    $display("okerep_control_tb: %0d checks, %0d failed", checks, failures);

    // Icarus extension, so that make sees a failure
    $finish_and_return((failures != 0 || checks == 0) ? 1 : 0);
  end

endmodule
