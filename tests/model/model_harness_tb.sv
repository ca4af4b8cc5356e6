// Drives okerep_model alone with fixed controls, for the known-answer tests in tests/test_model.py.

`timescale 1ps / 1ps

module model_harness_tb;

  logic              clk = 1'b0;
  logic              amp = 1'b0;
  logic              fine = 1'b0;
  logic              sample = 1'b0;
  logic              nulling = 1'b0;
  logic              run = 1'b0;
  logic [4:0][4:0]   trim = {5{5'd16}};
  logic [4:0]        arm = 5'd0;
  real               vin_p = 0.9;
  real               vin_n = 0.9;
  logic signed [1:0] code = 2'sd0;
  logic [4:0]        above;
  real               vrefp_dirty, vrefp_clean, vrefn_dirty, vrefn_clean, vrefcm;

  okerep_model model (.*);

  initial begin
    integer cycles, load, code_value;
    real period, difference;
    if (!$value$plusargs("cycles=%d", cycles)) cycles = 1;
    if (!$value$plusargs("load=%d", load)) load = 0;
    if (!$value$plusargs("vd=%g", difference)) difference = 0.0;
    if (!$value$plusargs("code=%d", code_value)) code_value = 0;
    if ($test$plusargs("run")) run = 1'b1;
    #0.5;
    period = model.period_ns * 1000.0;
    for (int cycle = 0; cycle < cycles; cycle++) begin
      vin_p = 0.9 + difference / 2.0;
      vin_n = 0.9 - difference / 2.0;
      code = code_value;
      if ($test$plusargs("alternate") && cycle % 2) begin
        vin_p = 0.9 - difference / 2.0;
        vin_n = 0.9 + difference / 2.0;
        code = -code_value;
      end
      clk = 1'b1;
      #(0.5 * period) clk = 1'b0;
      if (load) begin
        #(0.004 * period) amp = 1'b1;
        #(0.192 * period) amp = 1'b0;
        #(0.008 * period) fine = 1'b1;
        #(0.292 * period);
      end else #(0.496 * period);
      sample = 1'b1;
      #1 sample = 1'b0;
      fine = 1'b0;
      #(0.004 * period - 1);
      $display("cycle %0d %.9f %.9f %.9f %.9f %.9f %b", cycle, vrefp_dirty, vrefp_clean, vrefn_dirty, vrefn_clean,
               vrefcm, above);
    end
    $finish;
  end

endmodule
