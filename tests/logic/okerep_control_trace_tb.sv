// okerep_control against fixed-offset comparators, printing its outputs once a cycle for
// tests/test_control_gates.py, which runs the gate netlist on the same stimulus in ngspice
// (tests/cases/control_gates.sp) and compares the two traces.

`timescale 1ns / 1ps

module okerep_control_trace_tb;

  localparam real STEP = 2.8;  // mV
  localparam int SAMPLES = 56;

  real offset[5] = '{39.0, -40.0, 45.0, -12.0, 3.0};

  logic            clk = 1'b0;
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

  // Clock from 50 ns. Reset rises at 1 ns, because an initializer gives no edge, and falls 2 ns
  // after a rising edge; a second reset comes mid-run.
  initial begin
    #50;
    forever begin
      clk = 1'b1;
      #12.5 clk = 1'b0;
      #12.5;
    end
  end

  initial begin
    #1 reset = 1'b1;
    #76 reset = 1'b0;
    #775 reset = 1'b1;
    #50 reset = 1'b0;
  end

  // Error after the null in mV, stepped between clock edges
  function automatic real error(int slice, real now);
    case (slice)
      0: return now < 490.0 ? -30.0 : 10.0;
      1: return (now < 590.0 || now >= 690.0) ? 10.0 : -10.0;
      2: return now < 490.0 ? -30.0 : (now < 565.0 ? -10.0 : 10.0);
      3: return (now < 540.0 || now >= 640.0) ? -10.0 : 10.0;
      default: return now < 715.0 ? 10.0 : -10.0;
    endcase
  endfunction

  // Single wrong votes, one window of 10 ns around a rising edge each
  function automatic logic flipped(int slice, real now);
    real centre[5][2] = '{'{100.0, 1000.0}, '{150.0, 950.0}, '{200.0, 1025.0}, '{275.0, 350.0},
                          '{375.0, 400.0}};
    return (now > centre[slice][0] - 5.0 && now < centre[slice][0] + 5.0)
        || (now > centre[slice][1] - 5.0 && now < centre[slice][1] + 5.0);
  endfunction

  // Comparators, one decision per rising edge, 3 ns late
  always @(posedge clk) begin : comparators
    logic [4:0] decision;
    real margin;
    for (int slice = 0; slice < 5; slice++) begin
      margin = offset[slice] - (int'(trim[slice]) - 16) * STEP
             + (nulling ? STEP / 2.0 : error(slice, $realtime));
      decision[slice] = (margin > 0.0) ^ flipped(slice, $realtime);
    end
    above <= #3 decision;
  end

  // Trace, 10 ns after each falling edge
  int    trace;
  string path;

  initial begin
    if (!$value$plusargs("trace=%s", path)) path = "rtl_trace.txt";
    trace = $fopen(path, "w");
    if (trace == 0) $fatal(1, "cannot open %s", path);
    #22.5;
    for (int sample = 0; sample < SAMPLES; sample++) begin
      $fdisplay(trace, "%0d %b %b %b %b %b %b %b %b %b", sample, nulling, trim[0], trim[1], trim[2],
                trim[3], trim[4], arm, run, ready);
      #25;
    end
    $fclose(trace);
    $finish;
  end

endmodule
