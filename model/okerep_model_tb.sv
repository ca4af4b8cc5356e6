// Okerep model around the offset-null controller, driven by the MDAC stimulus of the transistor benches.

`timescale 1ps / 1ps

module okerep_model_tb;

  // Bench timing as in tests/cases/make_stimulus.py, fractions of the period
  localparam real START_NS = 5.0;
  localparam real RELEASE_NS = 12.0;
  localparam real INPUT_COMMON = 0.9;
  localparam real AMP_RISE = 0.504;
  localparam real AMP_FALL = 0.696;
  localparam real FINE_RISE = 0.704;
  localparam real FINE_FALL = 0.9968;
  localparam real SAMPLE = 0.996;
  localparam int MAX_CODES = 65536;

  logic                   clk = 1'b0;
  logic                   reset = 1'b0;
  logic                   amp = 1'b0;
  logic                   fine = 1'b0;
  logic                   sample = 1'b0;
  real                    vin_p = INPUT_COMMON;
  real                    vin_n = INPUT_COMMON;
  logic signed [1:0]      code = 2'sd0;
  logic                   nulling;
  logic [4:0][4:0]        trim;
  logic [4:0]             arm;
  logic                   run;
  logic                   ready;
  logic [4:0]             above;
  real                    vrefp_dirty, vrefp_clean, vrefn_dirty, vrefn_clean, vrefcm;

  okerep_control control (
      .clk    (clk),
      .reset  (reset),
      .above  (above),
      .nulling(nulling),
      .trim   (trim),
      .arm    (arm),
      .run    (run),
      .ready  (ready)
  );

  okerep_model model (
      .clk        (clk),
      .amp        (amp),
      .fine       (fine),
      .sample     (sample),
      .nulling    (nulling),
      .run        (run),
      .trim       (trim),
      .arm        (arm),
      .vin_p      (vin_p),
      .vin_n      (vin_n),
      .code       (code),
      .above      (above),
      .vrefp_dirty(vrefp_dirty),
      .vrefp_clean(vrefp_clean),
      .vrefn_dirty(vrefn_dirty),
      .vrefn_clean(vrefn_clean),
      .vrefcm     (vrefcm)
  );

  // MDAC stimulus
  real    input_difference[MAX_CODES];
  integer input_code[MAX_CODES];
  integer codes;

  task automatic read_stimulus(string path);
    integer file, count, index, sign;
    string line;
    real difference;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "okerep_model_tb: cannot open the stimulus %s", path);
    codes = 0;
    while ($fgets(line, file)) begin
      if (line.substr(0, 0) == "#") continue;
      count = $sscanf(line, "%d %g %d", index, difference, sign);
      if (count <= 0) continue;
      if (count != 3 || index != codes || sign < -1 || sign > 1 || codes >= MAX_CODES)
        $fatal(1, "okerep_model_tb: %s: expected 'cycle vd code' for cycle %0d", path, codes);
      input_difference[codes] = difference;
      input_code[codes] = sign;
      codes++;
    end
    $fclose(file);
    if (codes == 0) $fatal(1, "okerep_model_tb: %s holds no cycle", path);
  endtask

  task automatic wait_until(real time_ns);
    if (time_ns * 1000.0 > $realtime) #(time_ns * 1000.0 - $realtime);
  endtask

  // Start-up events
  real null_end_ns = -1.0;
  real ready_ns = -1.0;
  always @(negedge nulling) if (!reset && null_end_ns < 0.0) null_end_ns = $realtime / 1000.0;
  always @(posedge ready) if (ready_ns < 0.0) ready_ns = $realtime / 1000.0;

  initial begin
    string stimulus, samples;
    integer cycles, first_load, output_file, entry;
    real period, begin_ns;

    if (!$value$plusargs("stimulus=%s", stimulus)) stimulus = "tests/cases/mdac_stimulus.txt";
    if (!$value$plusargs("samples=%s", samples)) samples = "okerep_model.samples";
    if (!$value$plusargs("cycles=%d", cycles)) cycles = 130;
    if (!$value$plusargs("first_load=%d", first_load)) first_load = 18;
    read_stimulus(stimulus);
    output_file = $fopen(samples, "w");
    if (output_file == 0) $fatal(1, "okerep_model_tb: cannot write %s", samples);
    $fdisplay(output_file, "# cycle vrefp_dirty vrefp_clean vrefn_dirty vrefn_clean vrefcm nulling ready");

    // The model reads its parameters at time 0.
    #0.5;
    period = model.period_ns;

    // A reset set by an initializer gives the controller no edge.
    fork
      begin
        wait_until(1.0);
        reset = 1'b1;
        wait_until(RELEASE_NS);
        reset = 1'b0;
      end
    join_none

    for (int cycle = 0; cycle < cycles; cycle++) begin
      begin_ns = START_NS + cycle * period;
      entry = cycle % codes;
      wait_until(begin_ns);
      vin_p = INPUT_COMMON + input_difference[entry] / 2.0;
      vin_n = INPUT_COMMON - input_difference[entry] / 2.0;
      code = input_code[entry];
      clk = 1'b1;

      wait_until(begin_ns + 0.5 * period);
      clk = 1'b0;

      if (cycle >= first_load) begin
        wait_until(begin_ns + AMP_RISE * period);
        amp = 1'b1;
        wait_until(begin_ns + AMP_FALL * period);
        amp = 1'b0;
        wait_until(begin_ns + FINE_RISE * period);
        fine = 1'b1;
      end

      wait_until(begin_ns + SAMPLE * period);
      sample = 1'b1;
      #1;
      sample = 1'b0;
      $fdisplay(output_file, "%0d %.9f %.9f %.9f %.9f %.9f %0d %0d", cycle, vrefp_dirty, vrefp_clean, vrefn_dirty,
                vrefn_clean, vrefcm, nulling, ready);

      wait_until(begin_ns + FINE_FALL * period);
      fine = 1'b0;
    end

    $fclose(output_file);
    $display("null_end_ns = %.3f", null_end_ns);
    $display("ready_ns = %.3f", ready_ns);
    $finish;
  end

endmodule
