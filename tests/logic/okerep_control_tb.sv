// Self-checking testbench of okerep_control against a behavioural comparator and loop model.

`timescale 1ns / 1ps

module okerep_control_tb;

  localparam real STEP = 2.8;  // mV
  localparam real HALF_PERIOD = 12.5;  // ns
  localparam real VDD = 1800.0;  // mV

  // Slice model: target, packet and precharge time constant in mV and ns
  real target[5] = '{1250.0, 1250.0, 550.0, 550.0, 900.0};
  real packet[5] = '{4.4, 0.15, 4.4, 0.15, 0.3};
  real precharge_tau[5] = '{800.0, 800.0, 2000.0, 2000.0, 1250.0};
  real offset[5];
  real level[5];

  logic            clk = 1'b0;
  logic            clock_on = 1'b0;
  logic            reset = 1'b0;
  logic [4:0]      above = 5'd0;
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

  always #(HALF_PERIOD) if (clock_on) clk = ~clk;

  // Comparator controls
  logic       forced = 1'b0;
  logic [4:0] forced_above = 5'd0;
  int         flip_vote = -1;
  logic [4:0] precharging = 5'd0;
  int         search_decisions = 0;
  logic       counting = 1'b0;

  always @(posedge reset) begin
    counting = 1'b0;
    search_decisions = 0;
  end

  always @(negedge clk) if (!reset) counting = 1'b1;

  function automatic real threshold(int code, logic in_null);
    return (code - 16) * STEP - (in_null ? STEP / 2.0 : 0.0);
  endfunction

  // Comparators and loops, one decision per rising edge
  always @(posedge clk) begin : comparators
    logic [4:0] decision;
    real sense;
    for (int slice = 0; slice < 5; slice++) begin
      sense = nulling ? offset[slice] : level[slice] - target[slice] + offset[slice];
      decision[slice] = sense > threshold(trim[slice], nulling);
    end
    if (nulling && counting) begin
      if (search_decisions % 3 == flip_vote) decision = ~decision;
      search_decisions++;
    end
    if (forced) decision = forced_above;
    above <= #3 decision;

    if (run) begin
      for (int slice = 0; slice < 5; slice++) begin
        if (decision[slice] && slice != 0) level[slice] -= packet[slice];
        if (!decision[slice] && slice != 2) level[slice] += packet[slice];
      end
    end
    for (int slice = 0; slice < 5; slice++) begin
      if (precharging[slice])
        level[slice] += (VDD - level[slice]) * 2.0 * HALF_PERIOD / precharge_tau[slice];
    end
  end

  // Precharge latches: arm sets, the slice's own above or null clears
  always @(arm or above or nulling) begin
    for (int slice = 0; slice < 5; slice++) begin
      if (nulling || above[slice]) precharging[slice] = 1'b0;
      else if (arm[slice]) precharging[slice] = 1'b1;
    end
  end

  // Arm pulses and their widths in falling edges
  int arm_width[5];
  int arm_pulses[5];
  int arm_long_pulses[5];

  always @(negedge clk) begin
    for (int slice = 0; slice < 5; slice++) begin
      if (arm[slice]) arm_width[slice]++;
      else if (arm_width[slice] > 0) begin
        arm_pulses[slice]++;
        if (arm_width[slice] != 1) arm_long_pulses[slice]++;
        arm_width[slice] = 0;
      end
    end
  end

  // Bookkeeping
  int    passed = 0;
  int    failed = 0;
  int    errors;
  string selected;

  task automatic check(input bit condition, input string message);
    if (!condition) begin
      errors++;
      $display("  %s", message);
    end
  endtask

  task automatic finish_test(input string name);
    if (errors == 0) begin
      passed++;
      $display("PASS %s", name);
    end else begin
      failed++;
      $display("FAIL %s (%0d errors)", name, errors);
    end
  endtask

  function automatic bit wanted(input string name);
    return selected == "" || selected == name;
  endfunction

  task automatic clear_counters();
    for (int slice = 0; slice < 5; slice++) begin
      arm_width[slice]       = 0;
      arm_pulses[slice]      = 0;
      arm_long_pulses[slice] = 0;
    end
  endtask

  // Outputs settle 1 ns after a falling edge
  task automatic next_fall();
    @(negedge clk);
    #1;
  endtask

  // Reset with the clock running, released just after a rising edge
  task automatic restart();
    clock_on = 1'b1;
    @(posedge clk);
    #2 reset = 1'b1;
    repeat (2) @(posedge clk);
    clear_counters();
    #2 reset = 1'b0;
  endtask

  task automatic wait_release(output int cycles);
    cycles = 0;
    while (!run && cycles < 40) begin
      next_fall();
      cycles++;
    end
  endtask

  // Offsets and the searched codes
  task automatic set_offsets(input real first, second, third, fourth, fifth);
    offset[0] = first;
    offset[1] = second;
    offset[2] = third;
    offset[3] = fourth;
    offset[4] = fifth;
  endtask

  task automatic search_case(input real first, second, third, fourth, fifth, input int flip);
    int cycles;
    real residual;
    flip_vote = flip;
    set_offsets(first, second, third, fourth, fifth);
    for (int slice = 0; slice < 5; slice++) level[slice] = target[slice];
    restart();
    wait_release(cycles);
    check(cycles == 17, $sformatf("release after %0d falling edges, expected 17", cycles));
    for (int slice = 0; slice < 5; slice++) begin
      residual = offset[slice] - (int'(trim[slice]) - 16) * STEP;
      if (offset[slice] > 15.5 * STEP + 1e-6)
        check(trim[slice] == 5'd31, $sformatf(
              "offset %0.1f mV: code %0d, expected 31", offset[slice], trim[slice]));
      else if (offset[slice] < -16.5 * STEP - 1e-6)
        check(trim[slice] == 5'd0, $sformatf(
              "offset %0.1f mV: code %0d, expected 0", offset[slice], trim[slice]));
      else
        check(residual <= STEP / 2.0 + 1e-6 && residual >= -STEP / 2.0 - 1e-6, $sformatf(
              "offset %0.1f mV: code %0d leaves %0.2f mV", offset[slice], trim[slice], residual));
    end
    flip_vote = -1;
  endtask

  // Null stays high for the whole search
  int null_low_during_search;

  always @(negedge nulling) if (!run && !reset && search_decisions < 15) null_low_during_search++;

  // Tests

  task automatic test_search();
    errors = 0;
    null_low_during_search = 0;
    search_case(39.0, -39.0, 40.0, -40.0, 45.0, -1);
    search_case(-45.0, 43.0, -46.0, 0.0, 1.5, -1);
    search_case(-47.0, 50.0, -1.5, 1.3, -1.3, -1);
    search_case(2.8, -2.8, 20.3, -20.3, 7.7, -1);
    search_case(-50.0, 1.45, -1.35, 33.0, -33.0, -1);
    check(null_low_during_search == 0, "null fell before the search ended");
    finish_test("search");
  endtask

  task automatic test_majority(input int flip);
    errors = 0;
    search_case(39.0, -39.0, 40.0, -40.0, 45.0, flip);
    search_case(-45.0, 1.3, -1.3, 20.3, -7.7, flip);
    finish_test($sformatf("majority_vote%0d_wrong", flip + 1));
  endtask

  task automatic check_reset_state(input string when);
    check(nulling === 1'b1, {"null not high ", when});
    check(trim === {5{5'd16}}, {"trims not 16 ", when});
    check(arm === 5'd0, {"arm not low ", when});
    check(run === 1'b0, {"run not low ", when});
    check(ready === 1'b0, {"ready not low ", when});
  endtask

  // Must run first, before any clock edge
  task automatic test_reset_without_clock();
    int cycles;
    errors = 0;
    #1 reset = 1'b1;
    #5 check_reset_state("in reset before any clock edge");

    for (int slice = 0; slice < 5; slice++) begin
      offset[slice] = 0.0;
      level[slice]  = target[slice];
    end
    restart();
    wait_release(cycles);
    repeat (20) next_fall();
    check(ready === 1'b1, "no ready before the reset under test");

    // Stop the clock high, then reset
    @(posedge clk);
    #1 clock_on = 1'b0;
    #30 reset = 1'b1;
    #1 check_reset_state("1 ns after reset with the clock stopped");
    #50 check_reset_state("in reset with the clock stopped");
    clk = 1'b0;
    finish_test("reset_without_clock");
  endtask

  task automatic test_warm_restart();
    int cycles;
    errors = 0;

    // Reservoirs at target, VREFN dirty a few mV low where it cannot move back up
    set_offsets(0.7, -1.1, 1.2, -0.4, 0.9);
    restart();
    for (int slice = 0; slice < 5; slice++) level[slice] = target[slice];
    level[2] = target[2] - 3.0;
    wait_release(cycles);
    cycles = 0;
    while (!ready && cycles < 200) begin
      next_fall();
      cycles++;
    end
    $display("  warm restart: ready %0d cycles after release", cycles);
    check(ready, "no ready 200 cycles after release");
    check(cycles <= 30, $sformatf("ready %0d cycles after release, expected 30 at most", cycles));
    for (int slice = 0; slice < 5; slice++)
      check(arm_pulses[slice] == 0 && arm_width[slice] == 0, $sformatf("slice %0d armed at target", slice));
    finish_test("warm_restart");
  endtask

  task automatic test_cold_start();
    int  cycles;
    real overshoot;
    real error;
    errors = 0;
    set_offsets(-1.7, 2.3, 0.6, -2.9, 1.1);
    for (int slice = 0; slice < 5; slice++) level[slice] = 0.0;
    restart();
    wait_release(cycles);

    overshoot = 0.0;
    cycles = 0;
    while (!ready && cycles < 1000) begin
      next_fall();
      cycles++;
      foreach (level[slice]) if (level[slice] - target[slice] > overshoot) overshoot = level[slice] - target[slice];
    end
    check(ready, "no ready 1000 cycles after release");
    check(overshoot > 10.0, $sformatf("overshoot %0.1f mV is too small to test the hold-back", overshoot));
    foreach (level[slice]) begin
      error = level[slice] - target[slice];
      if (slice == 1 || slice == 3 || slice == 4)
        check(error < 1.0 && error > -3.0, $sformatf("slice %0d %0.2f mV off its target at ready", slice, error));
    end
    for (int slice = 0; slice < 5; slice++)
      check(arm_pulses[slice] == 1 && arm_long_pulses[slice] == 0, $sformatf(
            "slice %0d: %0d arm pulses from 0 V, %0d longer than a cycle", slice, arm_pulses[slice],
            arm_long_pulses[slice]));
    $display("  cold start: ready %0d cycles after release, overshoot %0.1f mV", cycles, overshoot);
    finish_test("cold_start");
  endtask

  task automatic expect_ready(input logic value, input int cycles, input string message);
    repeat (cycles) begin
      next_fall();
      check(ready === value, message);
    end
  endtask

  task automatic test_ready_holdback();
    int cycles;
    errors = 0;
    forced = 1'b1;
    forced_above = 5'b11111;
    restart();
    while (nulling) next_fall();
    forced_above = 5'b00000;
    wait_release(cycles);
    check(arm === 5'b11111, "a slice that read below at arming was not armed");

    // Every slice above, clean ones not yet back below
    forced_above = 5'b11111;
    expect_ready(1'b0, 40, "ready while no clean slice has read below");
    forced_above = 5'b01101;
    expect_ready(1'b0, 1, "ready while VREFN clean has not read below");
    forced_above = 5'b11111;
    expect_ready(1'b0, 20, "ready while VREFN clean has not read below");
    forced_above = 5'b10111;
    repeat (2) @(posedge clk);
    #5 check(ready === 1'b1, "no ready one decision after the last clean slice read below");
    forced_above = 5'b00000;
    expect_ready(1'b1, 10, "ready did not hold");

    // A below before the first above does not count
    forced_above = 5'b11111;
    restart();
    while (nulling) next_fall();
    forced_above = 5'b00000;
    wait_release(cycles);
    forced_above = 5'b00101;
    expect_ready(1'b0, 10, "ready while no clean slice has read above");
    forced_above = 5'b11111;
    expect_ready(1'b0, 10, "ready from a below that came before the first above");
    forced_above = 5'b00101;
    repeat (2) @(posedge clk);
    #5 check(ready === 1'b1, "no ready once every clean slice read below after above");
    forced = 1'b0;
    finish_test("ready_holdback");
  endtask

  initial begin
    if (!$value$plusargs("test=%s", selected)) selected = "";
    if (wanted("reset_without_clock")) test_reset_without_clock();
    if (wanted("search")) test_search();
    if (wanted("majority")) begin
      test_majority(0);
      test_majority(1);
      test_majority(2);
    end
    if (wanted("warm_restart")) test_warm_restart();
    if (wanted("ready_holdback")) test_ready_holdback();
    if (wanted("cold_start")) test_cold_start();
    $display("%0d passed, %0d failed", passed, failed);

    // Icarus extension, so that make sees a failure
    $finish_and_return((failed != 0 || passed == 0) ? 1 : 0);
  end

endmodule
