// ----------------------------------------------------------------------------
// lulvox_seq.sv    Bridge run sequencer: EN synchroniser and hold
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module lulvox_seq (
  input  logic CLK,
  input  logic RESET_B,
  input  logic EN,
  input  logic HOLD1,
  input  logic HOLD0,
  output logic RUN
);

  // ---------------------------------------------------------------- hold lengths
  // Clocks from the synchronised EN to RUN, chosen on the HOLD straps
  localparam int unsigned HOLD_DC       = 32;     // DC-coupled or precharged input, loop settles from reset
  localparam int unsigned HOLD_160US    = 8192;   // 819 us, five 160 us input time constants (Cc 1.04 nF)
  localparam int unsigned HOLD_650US    = 32768;  // 3.28 ms, five 655 us time constants (Cc 4.2 nF)
  localparam int unsigned HOLD_1300US   = 65536;  // 6.55 ms, five 1.31 ms time constants (Cc 8.5 nF)
  localparam int unsigned COUNT_BITS    = 16;

  // ---------------------------------------------------------------- clear
  // EN low or RESET_B low clears every register at once, so RUN falls
  // without waiting for a clock and a short EN pulse restarts the hold.
  logic clear_b;
  assign clear_b = RESET_B & EN;

  // ---------------------------------------------------------------- EN synchroniser
  // Released by clear_b, its first stage can go metastable, and only the
  // second stage is used.
  logic [1:0] sync;

  always_ff @(posedge CLK or negedge clear_b) begin
    if (!clear_b) sync <= 2'b00;
    else          sync <= {sync[0], 1'b1};
  end

  // ---------------------------------------------------------------- hold select
  logic [COUNT_BITS-1:0] last;

  always_comb begin
    case ({HOLD1, HOLD0})
      2'b00:   last = COUNT_BITS'(HOLD_DC - 1);
      2'b01:   last = COUNT_BITS'(HOLD_160US - 1);
      2'b10:   last = COUNT_BITS'(HOLD_650US - 1);
      default: last = COUNT_BITS'(HOLD_1300US - 1);
    endcase
  end

  // ---------------------------------------------------------------- hold counter and RUN
  // The compare is at-or-past rather than equal, so straps moved to a
  // shorter hold while counting end it at once, not after the counter wraps.
  logic [COUNT_BITS-1:0] count;

  always_ff @(posedge CLK or negedge clear_b) begin
    if (!clear_b) begin
      count <= '0;
      RUN   <= 1'b0;
    end else if (sync[1] && !RUN) begin
      count <= count + 1'b1;
      if (count >= last) RUN <= 1'b1;
    end
  end

endmodule
