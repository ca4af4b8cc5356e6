// Reset test of okerep_control: output bits left x or z by reset with the clock held still.

`timescale 1ns / 1ps

module okerep_reset_tb;

  localparam int OUTPUT_BITS = 33;

  // Every input but the clock starts unknown, as at power-up
  logic            clk = 1'b0;
  logic            reset;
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

  function automatic int unknown_bits(input logic [OUTPUT_BITS-1:0] outputs);
    int count = 0;
    for (int position = 0; position < OUTPUT_BITS; position++) if ($isunknown(outputs[position])) count++;
    return count;
  endfunction

  int worst = 0;

  task automatic report(input string when);
    logic [OUTPUT_BITS-1:0] outputs;
    int unknown;
    outputs = {nulling, trim, arm, run, ready};
    unknown = unknown_bits(outputs);
    if (unknown > worst) worst = unknown;
    $display("reset test: %0d of %0d output bits unknown %s (nulling %b, trim %b, arm %b, run %b, ready %b)",
             unknown, OUTPUT_BITS, when, nulling, trim, arm, run, ready);
  endtask

  // The clock is held low and never toggles. Reset rises at 1 ns, because an initializer gives no edge.
  initial begin
    #1 reset = 1'b1;
    #10 report("10 ns into reset");
    #1000 report("1 us into reset");
    $finish_and_return(worst != 0 ? 1 : 0);
  end

endmodule
