// okerep_control with flat vectors for ngspice's d_cosim.

`timescale 1ps / 1ps

// Bit k of each vector is element k of the d_cosim port lists (ascending ranges). The outputs are
// split in two because the Icarus bridge carries at most 32 bits in one port.
module okerep_control_cosim (
    input  logic [0:6]  inputs,
    output logic [0:7]  flags,
    output logic [0:24] trims
);

  logic [4:0]      above;
  logic [4:0][4:0] trim;

  // Inputs: clk reset above0 .. above4
  assign above = {inputs[6], inputs[5], inputs[4], inputs[3], inputs[2]};

  okerep_control control (
      .clk    (inputs[0]),
      .reset  (inputs[1]),
      .above  (above),
      .nulling(flags[0]),
      .trim   (trim),
      .arm    ({flags[5], flags[4], flags[3], flags[2], flags[1]}),
      .run    (flags[6]),
      .ready  (flags[7])
  );

  // Trims: slice 0 to 4, each MSB first
  for (genvar slice = 0; slice < 5; slice++) begin : g_trim
    for (genvar position = 0; position < 5; position++) begin : g_bit
      assign trims[5*slice+position] = trim[slice][4-position];
    end
  end

endmodule
