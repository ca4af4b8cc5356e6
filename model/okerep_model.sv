// Real-number model of the five Okerep slices: reservoirs, packets, precharge, comparators and the
// MDAC load. Each reservoir holds a voltage that precharge moves continuously and that packets and
// the load move in steps, at the times the transistor circuit moves them. Every figure comes from
// the parameter file, which the model bench writes from block runs at its corner.

`timescale 1ps / 1ps

module okerep_model #(
    parameter string PARAMETERS = "okerep_model.params"
) (
    input  logic            clk,
    input  logic            amp,
    input  logic            fine,
    input  logic            sample,
    input  logic            nulling,
    input  logic            run,
    input  logic [4:0][4:0] trim,
    input  logic [4:0]      arm,
    input  real             vin_p,
    input  real             vin_n,
    input  logic signed [1:0] code,
    output logic [4:0]      above,
    output real             vrefp_dirty,
    output real             vrefp_clean,
    output real             vrefn_dirty,
    output real             vrefn_clean,
    output real             vrefcm
);

  // Slice order: vrefp_dirty, vrefp_clean, vrefn_dirty, vrefn_clean, vrefcm
  localparam int SLICES = 5;
  localparam int ZERO_CODE = 16;

  // Parameters
  real vdd, period_ns;
  real target[SLICES];
  real capacitance[SLICES];
  real packet_below[SLICES];
  real packet_above[SLICES];
  real precharge_zero[SLICES];
  real precharge_target[SLICES];
  real decision_ns[SLICES];
  real packet_ns;
  real step[SLICES];
  real noise[SLICES];
  real offset[SLICES];
  real load_capacitance, track_residue;
  real load_dirty_p, load_clean_p, load_dirty_n, load_clean_n, load_dirty_cm, load_clean_cm;
  integer noise_seed;
  logic noise_on;

  // State
  real voltage[SLICES];
  real updated[SLICES];
  logic [SLICES-1:0] precharging;
  real dac_p, dac_n;
  logic plates_used;
  logic [1:0] level_p, level_n;

  localparam logic [1:0] TO_VREFP = 2'd1;
  localparam logic [1:0] TO_VREFN = 2'd2;
  localparam logic [1:0] TO_VREFCM = 2'd3;

  initial begin
    string path;
    if (!$value$plusargs("parameters=%s", path)) path = PARAMETERS;
    load_parameters(path);
    noise_on = 1'b0;
    if ($test$plusargs("noise")) noise_on = 1'b1;
    if (!$value$plusargs("seed=%d", noise_seed)) noise_seed = 1;
    for (int k = 0; k < SLICES; k++) begin
      voltage[k] = 0.0;
      updated[k] = 0.0;
    end
    if ($test$plusargs("at_target"))
      for (int k = 0; k < SLICES; k++) voltage[k] = target[k];
    precharging = '0;
    plates_used = 1'b0;
    above = '0;
    publish();
  end

  function automatic real now_ns();
    return $realtime / 1000.0;
  endfunction

  // Precharge
  // The switch and res_high_po act as a conductance toward an open-circuit level, fitted to the
  // currents at 0 V and at the target: i(V) = g (v_open - V).
  function automatic real conductance(int k);
    return (precharge_zero[k] - precharge_target[k]) / target[k];
  endfunction

  function automatic real open_level(int k);
    return precharge_zero[k] / conductance(k);
  endfunction

  task automatic advance(int k);
    real elapsed, tau;
    elapsed = now_ns() - updated[k];
    if (precharging[k] && elapsed > 0.0) begin
      tau = capacitance[k] / conductance(k);
      voltage[k] = open_level(k) - (open_level(k) - voltage[k]) * $exp(-elapsed / tau);
    end
    updated[k] = now_ns();
  endtask

  // The latch sets on arm and clears on the slice's own above or on null, clear first.
  always @(arm, above, nulling)
    for (int k = 0; k < SLICES; k++) begin
      advance(k);
      if (above[k] || nulling) precharging[k] = 1'b0;
      else if (arm[k]) precharging[k] = 1'b1;
    end

  // Packets
  // A positive block charge is a pump into the reservoir, q = C_P (2 VDD - V), and a negative one
  // a pump out of it, q = -C_M (VDD + V). The effective capacitance is the block charge at the
  // target over that voltage, so the sign for each decision is the block run's.
  function automatic real packet_charge(int k, logic decision, real level);
    real measured;
    measured = decision ? packet_above[k] : packet_below[k];
    if (measured >= 0.0) return measured / (2.0 * vdd - target[k]) * (2.0 * vdd - level);
    return measured / (vdd + target[k]) * (vdd + level);
  endfunction

  task automatic deliver(int k, logic decision);
    advance(k);
    voltage[k] += packet_charge(k, decision, voltage[k]) / capacitance[k];
    publish();
  endtask

  // Comparators
  // Trim code k sets the trip at (k - 16) steps, and null moves the sense input onto the
  // reference and lowers the trip by half a step.
  function automatic real trip(int k);
    real level;
    level = (int'(trim[k]) - ZERO_CODE) * step[k];
    if (nulling) level -= step[k] / 2.0;
    return level;
  endfunction

  function automatic real comparator_noise(int k);
    if (!noise_on) return 0.0;
    return noise[k] * $dist_normal(noise_seed, 0, 1000000) / 1.0e6;
  endfunction

  for (genvar k = 0; k < SLICES; k++) begin : g_comparator
    real difference;
    logic decision, running;

    // The phase generator starts a packet on ready only while clk is still high.
    always @(posedge clk) begin
      advance(k);
      difference = nulling ? 0.0 : voltage[k] - target[k];
      decision = difference + offset[k] + comparator_noise(k) > trip(k);
      running = run;
      #(decision_ns[k] * 1000.0);
      above[k] = decision;
      if (running && decision_ns[k] < period_ns / 2.0) begin
        #(packet_ns * 1000.0);
        deliver(k, decision);
      end
    end
  end

  // MDAC load
  // Each side's bottom plate tracks vin from where the last cycle left it, and keeps a share of
  // the distance (the tracking residue) when amp begins. It then goes to the dirty replica (or
  // VREFcm) in amp and on to the clean replica in fine, sharing charge with the reservoir in
  // series, q = C_L C / (C_L + C) (V - plate), with the block run's switch charge on top.
  function automatic logic [1:0] side_level(logic signed [1:0] sign);
    if (sign > 0) return TO_VREFP;
    if (sign < 0) return TO_VREFN;
    return TO_VREFCM;
  endfunction

  task automatic share(int k, inout real plate, input real extra);
    real series, charge;
    advance(k);
    series = load_capacitance * capacitance[k] / (load_capacitance + capacitance[k]);
    charge = series * (voltage[k] - plate) + extra;
    voltage[k] -= charge / capacitance[k];
    plate = voltage[k];
  endtask

  task automatic connect_dirty(inout real plate, input logic [1:0] level);
    case (level)
      TO_VREFP: share(0, plate, load_dirty_p);
      TO_VREFN: share(2, plate, load_dirty_n);
      default:  share(4, plate, load_dirty_cm);
    endcase
  endtask

  task automatic connect_clean(inout real plate, input logic [1:0] level);
    case (level)
      TO_VREFP: share(1, plate, load_clean_p);
      TO_VREFN: share(3, plate, load_clean_n);
      default:  share(4, plate, load_clean_cm);
    endcase
  endtask

  always @(posedge amp) begin
    level_p = side_level(code);
    level_n = side_level(-code);
    // Track is held on vin until the first cycle with load.
    dac_p = plates_used ? vin_p + track_residue * (dac_p - vin_p) : vin_p;
    dac_n = plates_used ? vin_n + track_residue * (dac_n - vin_n) : vin_n;
    plates_used = 1'b1;
    connect_dirty(dac_p, level_p);
    connect_dirty(dac_n, level_n);
    publish();
  end

  always @(posedge fine) begin
    connect_clean(dac_p, level_p);
    connect_clean(dac_n, level_n);
    publish();
  end

  // Outputs
  always @(posedge sample) begin
    for (int k = 0; k < SLICES; k++) advance(k);
    publish();
  end

  function automatic void publish();
    vrefp_dirty = voltage[0];
    vrefp_clean = voltage[1];
    vrefn_dirty = voltage[2];
    vrefn_clean = voltage[3];
    vrefcm      = voltage[4];
  endfunction

  // Parameter file
  // One "name value" pair a line, # starts a comment. A name that is unknown, repeated or
  // missing, or a value that is not a finite number, stops the run.
  localparam int GLOBALS = 11;
  localparam int PER_SLICE = 10;
  string slice_name[SLICES] = '{"vrefp_dirty", "vrefp_clean", "vrefn_dirty", "vrefn_clean", "vrefcm"};
  string global_name[GLOBALS] = '{"vdd", "period_ns", "packet_ns", "load_ff", "load_dirty_p_fc",
      "load_clean_p_fc", "load_dirty_n_fc", "load_clean_n_fc", "load_dirty_cm_fc", "load_clean_cm_fc",
      "load_track_residue"};
  string slice_prefix[PER_SLICE] = '{"target_v", "reservoir_pf", "packet_below_fc", "packet_above_fc",
      "precharge_zero_ua", "precharge_target_ua", "decision_ns", "step_mv", "noise_uv", "offset_mv"};
  logic [GLOBALS-1:0] global_seen;
  logic [PER_SLICE-1:0] slice_seen[SLICES];

  task automatic set_global(int index, real value);
    case (index)
      0: vdd = value;
      1: period_ns = value;
      2: packet_ns = value;
      3: load_capacitance = value * 1.0e-3;
      4: load_dirty_p = value * 1.0e-3;
      5: load_clean_p = value * 1.0e-3;
      6: load_dirty_n = value * 1.0e-3;
      7: load_clean_n = value * 1.0e-3;
      8: load_dirty_cm = value * 1.0e-3;
      9: load_clean_cm = value * 1.0e-3;
      default: track_residue = value;
    endcase
  endtask

  // pC, pF, mA and ns, so that q / C is in volts and C / g in ns
  task automatic set_slice(int k, int index, real value);
    case (index)
      0: target[k] = value;
      1: capacitance[k] = value;
      2: packet_below[k] = value * 1.0e-3;
      3: packet_above[k] = value * 1.0e-3;
      4: precharge_zero[k] = value * 1.0e-3;
      5: precharge_target[k] = value * 1.0e-3;
      6: decision_ns[k] = value;
      7: step[k] = value * 1.0e-3;
      8: noise[k] = value * 1.0e-6;
      default: offset[k] = value * 1.0e-3;
    endcase
  endtask

  task automatic load_parameters(string path);
    integer file, count, found;
    string line, name, rest;
    real value;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "okerep_model: cannot open the parameter file %s", path);
    global_seen = '0;
    for (int k = 0; k < SLICES; k++) slice_seen[k] = '0;
    while ($fgets(line, file)) begin
      count = $sscanf(line, "%s %g %s", name, value, rest);
      if (count <= 0 || name.substr(0, 0) == "#") continue;
      if (count != 2 || value != value || value - value != 0.0)
        $fatal(1, "okerep_model: %s: cannot read %s", path, line);
      found = 0;
      for (int i = 0; i < GLOBALS; i++)
        if (name == global_name[i]) begin
          if (global_seen[i]) $fatal(1, "okerep_model: %s: %s is given twice", path, name);
          global_seen[i] = 1'b1;
          set_global(i, value);
          found = 1;
        end
      for (int k = 0; k < SLICES; k++)
        for (int i = 0; i < PER_SLICE; i++)
          if (name == {slice_prefix[i], "_", slice_name[k]}) begin
            if (slice_seen[k][i]) $fatal(1, "okerep_model: %s: %s is given twice", path, name);
            slice_seen[k][i] = 1'b1;
            set_slice(k, i, value);
            found = 1;
          end
      if (!found) $fatal(1, "okerep_model: %s: unknown parameter %s", path, name);
    end
    $fclose(file);
    for (int i = 0; i < GLOBALS; i++)
      if (!global_seen[i]) $fatal(1, "okerep_model: %s has no %s", path, global_name[i]);
    for (int k = 0; k < SLICES; k++)
      for (int i = 0; i < PER_SLICE; i++)
        if (!slice_seen[k][i]) $fatal(1, "okerep_model: %s has no %s_%s", path, slice_prefix[i], slice_name[k]);
    for (int k = 0; k < SLICES; k++)
      if (capacitance[k] <= 0.0 || target[k] <= 0.0 || step[k] <= 0.0 || noise[k] < 0.0
          || precharge_zero[k] <= precharge_target[k] || decision_ns[k] <= 0.0)
        $fatal(1, "okerep_model: %s: a figure of %s is out of range", path, slice_name[k]);
    if (vdd <= 0.0 || period_ns <= 0.0 || packet_ns < 0.0 || load_capacitance <= 0.0 || track_residue < -0.1
        || track_residue >= 1.0)
      $fatal(1, "okerep_model: %s: a global figure is out of range", path);
  endtask

endmodule
