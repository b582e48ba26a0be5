// ----------------------------------------------------------------------------
// lulvox_seq_reset_tb.sv    Reset test: no unknown RUN after reset
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module lulvox_seq_reset_tb;

  // ---------------------------------------------------------------- bench settings
  localparam realtime PERIOD   = 100.0;
  localparam realtime RESET_AT = 230.0;
  localparam realtime SETTLE   = 2.5;      // off the whole-ns grid of the input edges
  localparam int      CLOCKS   = 3000;
  localparam int      SEED     = 20261223;

  // ---------------------------------------------------------------- stimulus and circuit
  // Every input but the clock starts unknown, as at power-up
  logic clk     = 1'b0;
  logic reset_b = 1'bx;
  logic en      = 1'bx;
  logic hold1   = 1'bx;
  logic hold0   = 1'bx;
  wire  run;

  always #(PERIOD / 2) clk = ~clk;

  lulvox_seq dut (
    .CLK     (clk),
    .RESET_B (reset_b),
    .EN      (en),
    .HOLD1   (hold1),
    .HOLD0   (hold0),
    .RUN     (run)
  );

  // ---------------------------------------------------------------- checks
  int  checks   = 0;
  int  failures = 0;
  bit  armed    = 1'b0;

  task automatic check(input bit good, input string what);
    checks++;
    if (!good) begin
      failures++;
      if (failures <= 20)
        $display("FAIL at %0.1f ns: %s (RUN %b EN %b RESET_B %b)", $realtime, what, run, en, reset_b);
    end
  endtask

  // RUN is sampled on a 5 ns grid once reset has been asserted, half a ns
  // away from any input edge
  initial begin
    #(RESET_AT + SETTLE);
    armed = 1'b1;
    forever begin
      check(run === 1'b0 || run === 1'b1, "RUN unknown or floating");
      if (reset_b !== 1'b1 || en !== 1'b1)
        check(run === 1'b0, "RUN high while EN or RESET_B is low");
      #5;
    end
  end

  int rises = 0;

  always @(run) if (armed) check(run === 1'b0 || run === 1'b1, "RUN went unknown");
  always @(posedge run) if (armed) rises++;

  // ---------------------------------------------------------------- sequence
  // Inputs change 20 to 70 ns after a rising edge, clear of the registers'
  // setup and recovery windows, so the kit's timing checks stay quiet.
  int seed = SEED;
  int wait_clocks;

  initial begin
    #(RESET_AT);
    reset_b = 1'b0;
    #(3 * PERIOD);
    en    = 1'b0;
    hold1 = 1'b0;
    hold0 = 1'b0;
    #(2 * PERIOD);
    reset_b = 1'b1;

    for (int step = 0; step < CLOCKS / 10; step++) begin
      wait_clocks = 1 + $unsigned($random(seed)) % 50;
      repeat (wait_clocks) @(posedge clk);
      #(20 + $unsigned($random(seed)) % 50);
      case ($unsigned($random(seed)) % 4)
        0: en      = ~en;
        1: reset_b = ~reset_b;
        2: begin en = 1'b1; reset_b = 1'b1; end
        3: en      = 1'b1;
      endcase
    end

    // The sequence must have reached RUN high too
    check(rises > 0, "RUN never rose");

    $display("SUMMARY bench lulvox_seq_reset_tb checks %0d failures %0d", checks, failures);
    $finish;
  end

endmodule
