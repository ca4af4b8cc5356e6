// Offset null and start-up sequencer for the five Okerep loops.
// Reset holds every comparator in null while five successive-approximation searches run side by
// side on the trim codes, one bit per three decisions with a majority vote. Null then falls, one
// decision per slice with the code eight steps lower arms precharge where it reads below, and the
// searched codes are loaded as the loops are released. Ready is reported once every slice has read
// above and every clean slice has also read below after that, and it holds until reset.

`timescale 1ps / 1ps

module okerep_control (
    input  logic            clk,
    input  logic            reset,
    input  logic [4:0]      above,
    output logic            nulling,
    output logic [4:0][4:0] trim,
    output logic [4:0]      arm,
    output logic            run,
    output logic            ready
);

  localparam logic [4:0] ZERO_CODE = 5'd16;
  localparam logic [4:0] ARM_LOWERING = 5'd8;

  // Slice order: vrefp_dirty, vrefp_clean, vrefn_dirty, vrefn_clean, vrefcm
  localparam logic [4:0] CLEAN_SLICES = 5'b11010;

  typedef enum logic [1:0] {
    START,
    SEARCH,
    ARMING,
    RUNNING
  } phase_t;

  phase_t          phase;
  logic [2:0]      bit_index;
  logic [1:0]      vote;
  logic [4:0]      first_vote;
  logic [4:0]      second_vote;
  logic [4:0][4:0] code;
  logic [4:0]      seen_above;
  logic [4:0]      seen_below;

  // Bit decision from three votes
  logic [4:0]      majority;
  logic [4:0]      bit_mask;
  logic [4:0]      trial_mask;
  logic [4:0][4:0] resolved;
  logic [4:0][4:0] lowered;

  assign majority   = (first_vote & second_vote) | (first_vote & above) | (second_vote & above);
  assign bit_mask   = 5'd1 << bit_index;
  assign trial_mask = bit_mask >> 1;

  for (genvar slice = 0; slice < 5; slice++) begin : g_slice
    assign resolved[slice] = (code[slice] & ~bit_mask) | (majority[slice] ? bit_mask : 5'd0) | trial_mask;
    assign lowered[slice]  = (resolved[slice] > ARM_LOWERING) ? resolved[slice] - ARM_LOWERING : 5'd0;
  end

  // Release bookkeeping
  logic [4:0] next_seen_above;
  logic [4:0] next_seen_below;

  // A below only counts once the slice has already read above in an earlier cycle, because a
  // clean reservoir overshoots after precharge and must be back on its target first.
  assign next_seen_above = seen_above | above;
  assign next_seen_below = seen_below | (seen_above & ~above);

  always_ff @(negedge clk or posedge reset) begin
    if (reset) begin
      phase       <= START;
      nulling     <= 1'b1;
      trim        <= {5{ZERO_CODE}};
      code        <= {5{ZERO_CODE}};
      bit_index   <= 3'd4;
      vote        <= 2'd0;
      first_vote  <= 5'd0;
      second_vote <= 5'd0;
      arm         <= 5'd0;
      run         <= 1'b0;
      ready       <= 1'b0;
      seen_above  <= 5'd0;
      seen_below  <= 5'd0;
    end else begin
      case (phase)
        // The decision sampled here may predate reset, so skip it
        START: phase <= SEARCH;

        SEARCH: begin
          case (vote)
            2'd0: begin
              first_vote <= above;
              vote       <= 2'd1;
            end
            2'd1: begin
              second_vote <= above;
              vote        <= 2'd2;
            end
            default: begin
              vote <= 2'd0;
              code <= resolved;
              if (bit_index == 3'd0) begin
                trim    <= lowered;
                nulling <= 1'b0;
                phase   <= ARMING;
              end else begin
                trim      <= resolved;
                bit_index <= bit_index - 3'd1;
              end
            end
          endcase
        end

        // A slice whose arming decision reads above is taken as having crossed already
        ARMING: begin
          arm        <= ~above;
          trim       <= code;
          run        <= 1'b1;
          seen_above <= above;
          phase      <= RUNNING;
        end

        default: begin
          arm        <= 5'd0;
          seen_above <= next_seen_above;
          seen_below <= next_seen_below;
          if (&next_seen_above && &(next_seen_below | ~CLEAN_SLICES)) ready <= 1'b1;
        end
      endcase
    end
  end

endmodule
