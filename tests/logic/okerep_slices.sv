// Comparator and loop model of the five Okerep slices, around okerep_control in its testbench.

`timescale 1ns / 1ps

module okerep_slices (
    input  logic            clk,
    input  logic            nulling,
    input  logic [4:0][4:0] trim,
    input  logic [4:0]      arm,
    input  logic            run,
    output logic [4:0]      above
);

  localparam real STEP = 2.8;  // mV
  localparam real PERIOD = 25.0;  // ns
  localparam real VDD = 1800.0;  // mV
  localparam real RESOLVE = 3.0;  // ns

  // Slice order: vrefp_dirty, vrefp_clean, vrefn_dirty, vrefn_clean, vrefcm
  real target[5] = '{1250.0, 1250.0, 550.0, 550.0, 900.0};
  real packet[5] = '{4.4, 0.15, 4.4, 0.15, 0.3};
  real precharge_tau[5] = '{800.0, 800.0, 2000.0, 2000.0, 1250.0};

  // Set by the testbench, in mV
  real offset[5] = '{0.0, 0.0, 0.0, 0.0, 0.0};
  real error[5] = '{0.0, 0.0, 0.0, 0.0, 0.0};

  // Test hooks: invert turns the next decisions, forced replaces them
  logic [4:0] invert = 5'd0;
  logic       forced = 1'b0;
  logic [4:0] forced_above = 5'd0;

  logic [4:0] precharging = 5'd0;

  initial above = 5'd0;

  function automatic real threshold(input logic [4:0] code, input logic in_null);
    return (int'(code) - 16) * STEP - (in_null ? STEP / 2.0 : 0.0);
  endfunction

  // Comparators, latched until the next rising edge
  always @(posedge clk) begin : comparators
    logic [4:0] decision;
    logic [4:0] code;
    real sense;
    for (int slice = 0; slice < 5; slice++) begin
      // Icarus reads $isunknown of a variable-indexed slice of a packed array as 1, so copy it first
      code  = trim[slice];
      sense = nulling ? offset[slice] : error[slice] + offset[slice];
      if ($isunknown(code) || $isunknown(nulling)) decision[slice] = 1'bx;
      else decision[slice] = sense > threshold(code, nulling);
    end
    decision = decision ^ invert;
    if (forced) decision = forced_above;
    above <= #(RESOLVE) decision;

    // Dirty loops move one way only: VREFP dirty sources, VREFN dirty sinks
    if (run === 1'b1) begin
      for (int slice = 0; slice < 5; slice++) begin
        if (decision[slice] === 1'b1 && slice != 0) error[slice] -= packet[slice];
        if (decision[slice] === 1'b0 && slice != 2) error[slice] += packet[slice];
      end
    end

    for (int slice = 0; slice < 5; slice++)
      if (precharging[slice])
        error[slice] += (VDD - target[slice] - error[slice]) * PERIOD / precharge_tau[slice];
  end

  // Precharge latches: arm sets, the slice's own above or null clears
  always @(arm or above or nulling) begin
    for (int slice = 0; slice < 5; slice++) begin
      if (nulling !== 1'b0 || above[slice] === 1'b1) precharging[slice] = 1'b0;
      else if (arm[slice] === 1'b1) precharging[slice] = 1'b1;
    end
  end

endmodule
