// ----------------------------------------------------------------------------
// lulvox_seq.sv    Bridge run sequencer: EN synchroniser and hold, and the
//                  VDD-good detector's decision strobe
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module lulvox_seq (
  input  logic CLK,
  input  logic RESET_B,    // the RESET_B pin with CLKGOOD
  input  logic VDD_GOOD,   // VDDGOOD, which clears the hold but not the strobe
  input  logic EN,
  input  logic HOLD1,
  input  logic HOLD0,
  output logic RUN,
  output logic STROBE      // clock of the VDD-good comparator
);

  // ---------------------------------------------------------------- hold lengths
  // Clocks from the synchronised EN to RUN, chosen on the HOLD straps
  localparam int unsigned HOLD_DC       = 32;     // DC-coupled or precharged input, loop settles from reset
  localparam int unsigned HOLD_160US    = 8192;   // 819 us, five 160 us input time constants (Cc 1.04 nF)
  localparam int unsigned HOLD_650US    = 32768;  // 3.28 ms, five 655 us time constants (Cc 4.2 nF)
  localparam int unsigned HOLD_1300US   = 65536;  // 6.55 ms, five 1.31 ms time constants (Cc 8.5 nF)
  localparam int unsigned COUNT_BITS    = 16;

  // ---------------------------------------------------------------- clear
  // EN, RESET_B or VDD_GOOD low clears the hold's registers at once, so RUN
  // falls without waiting for a clock and a short EN pulse restarts the hold.
  logic clear_b;
  assign clear_b = RESET_B & EN & VDD_GOOD;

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

  // ---------------------------------------------------------------- decision strobe
  // The VDD-good comparator decides on one rising CLK edge in eight, since
  // each decision draws some 180 fC from VDDD. RESET_B alone clears the
  // strobe: the hold's clear stays asserted while VDD_GOOD is low, and a
  // strobe stopped by it would never let VDD_GOOD rise.
  //
  // While RESET_B is low, and on the first rising edge after it rises, the
  // comparator decides on every edge, so VDD_GOOD is decided from the first
  // clock, as the hold expects. Then it decides on every eighth edge. Every term
  // that can end a strobe changes on the falling edge, so STROBE is whole
  // high phases with no glitch: strobe_run and the count are cleared from
  // the first rising edge with RESET_B low, and strobe_ran follows
  // strobe_run on the falling edge.
  localparam int unsigned STROBE_EVERY = 8;
  logic       strobe_run;    // RESET_B seen high on a rising edge
  logic       strobe_ran;    // strobe_run a falling edge later
  logic [2:0] phase;
  logic       strobe_en;

  always_ff @(posedge CLK or negedge RESET_B) begin
    if (!RESET_B) strobe_run <= 1'b0;
    else          strobe_run <= 1'b1;
  end

  always_ff @(negedge CLK) begin
    strobe_ran <= strobe_run;
    if (!strobe_run) begin
      phase     <= '0;
      strobe_en <= 1'b0;
    end else begin
      phase     <= phase + 1'b1;
      strobe_en <= (phase == 3'(STROBE_EVERY - 2));
    end
  end

  assign STROBE = CLK & (strobe_en | ~(strobe_run & strobe_ran));

endmodule
