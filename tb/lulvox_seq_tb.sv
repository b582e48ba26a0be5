// ----------------------------------------------------------------------------
// lulvox_seq_tb.sv    Self-checking sequencer bench around the loop model
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module lulvox_seq_tb;

  // ---------------------------------------------------------------- bench settings
  localparam realtime PERIOD      = 100.0;   // 10 MHz
  localparam realtime DRIVE_AT    = 20.0;    // inputs change this long after a rising edge
  localparam realtime SETTLE      = 1.0;     // RUN is read this long after an input edge
  localparam int      SYNC_CLOCKS = 2;
  localparam int      LONGEST_DC  = 16;      // clocks one bridge diagonal may stay on

  // ---------------------------------------------------------------- stimulus and circuit
  logic clk     = 1'b0;
  logic reset_b = 1'b0;
  logic en      = 1'b0;
  logic hold1   = 1'b0;
  logic hold0   = 1'b0;
  logic run;
  logic bs;
  real  vin;               // source level, +vin=VOLTS
  real  out_v;

  always #(PERIOD / 2) clk = ~clk;

  lulvox_seq dut (
    .CLK     (clk),
    .RESET_B (reset_b),
    .EN      (en),
    .HOLD1   (hold1),
    .HOLD0   (hold0),
    .RUN     (run)
  );

  // The loop closes around the bridge while the sequencer's RUN is high.
  // The supplies and the ground are ideal.
  real no_ohm = 0.0;
  real load_a;

  lulvox_loop loop (
    .clk        (clk),
    .reset_b    (reset_b),
    .run        (run),
    .vin        (vin),
    .cell_ohm   (no_ohm),
    .filter_s   (no_ohm),
    .ground_ohm (no_ohm),
    .bs         (bs),
    .out_v      (out_v),
    .load_a     (load_a)
  );

  // ---------------------------------------------------------------- reference
  function automatic int hold_clocks(input logic [1:0] code);
    case (code)
      2'b00:   return 32;
      2'b01:   return 8192;
      2'b10:   return 32768;
      default: return 65536;
    endcase
  endfunction

  int checks   = 0;
  int failures = 0;
  int released = 0;      // rising edges since EN and RESET_B were both high
  int same_bit = 0;      // clocks the bridge has kept one diagonal
  int runs     = 0;      // RUN rising edges seen

  task automatic check(input bit good, input string what);
    checks++;
    if (!good) begin
      failures++;
      if (failures <= 20)
        $display("FAIL at %0.1f ns: %s (RUN %b EN %b RESET_B %b HOLD %b%b, %0d clocks released)",
                 $realtime, what, run, en, reset_b, hold1, hold0, released);
    end
  endtask

  // Once due, RUN stays due until a clear, whatever the straps do.
  bit due = 0;

  // ---------------------------------------------------------------- clocked checks
  // Every rising edge: RUN low while cleared, and high from exactly the
  // synchroniser latency plus the hold, never before. A clear between two
  // edges restarts the count.
  always @(posedge clk) begin
    if (en === 1'b1 && reset_b === 1'b1) released++;
    else                                 released = 0;
    #(SETTLE);
    check(!$isunknown(run), "RUN unknown");
    if (released == 0) begin
      due = 0;
      check(run === 1'b0, "RUN high while EN or RESET_B is low");
    end else begin
      due = due || released >= SYNC_CLOCKS + hold_clocks({hold1, hold0});
      check(run === due, due ? "RUN late" : "RUN early");
    end
  end

  // ---------------------------------------------------------------- asynchronous checks
  always @(negedge en or negedge reset_b) begin
    released = 0;
    due      = 0;
    #(SETTLE);
    check(run === 1'b0, "RUN not low at once after EN or RESET_B fell");
  end

  always @(posedge run) runs++;

  // With RUN high the bridge follows the bitstream, and a stuck bitstream
  // would hold one diagonal on and drive DC into the receiver.
  logic bit_before;

  always @(posedge clk) begin
    #(SETTLE);
    if (run === 1'b1) begin
      same_bit = (bs === bit_before) ? same_bit + 1 : 0;
      check(same_bit < LONGEST_DC, "one bridge diagonal on for too many clocks");
    end else begin
      same_bit = 0;
    end
    bit_before = bs;
  end

  // ---------------------------------------------------------------- drive helpers
  task automatic clocks(input int count);
    repeat (count) @(posedge clk);
    #(DRIVE_AT);
  endtask

  task automatic straps(input logic [1:0] code);
    {hold1, hold0} = code;
  endtask

  // Runs from a released start to a few clocks past RUN, then clears
  task automatic full_hold(input logic [1:0] code);
    en = 1'b0;
    clocks(2);
    straps(code);
    clocks(1);
    en = 1'b1;
    clocks(SYNC_CLOCKS + hold_clocks(code) + 8);
    check(run === 1'b1, "no RUN after the full hold");
  endtask

  // ---------------------------------------------------------------- sequences
  int runs_before;

  initial begin
    if (!$value$plusargs("vin=%f", vin)) $fatal(1, "lulvox_seq_tb: no +vin=VOLTS");

    // Power-up, RESET_B released ahead of EN
    straps(2'b00);
    clocks(3);
    reset_b = 1'b1;
    clocks(3);
    en = 1'b1;
    clocks(SYNC_CLOCKS + 32 + 20);

    // EN dropped mid-run and raised again
    en = 1'b0;
    clocks(5);
    en = 1'b1;
    clocks(SYNC_CLOCKS + 32 + 5);

    // RESET_B asserted mid-run with EN high, released ahead of EN
    reset_b = 1'b0;
    clocks(4);
    reset_b = 1'b1;
    clocks(SYNC_CLOCKS + 32 + 5);

    // EN released ahead of RESET_B
    reset_b = 1'b0;
    en = 1'b0;
    clocks(3);
    en = 1'b1;
    clocks(3);
    reset_b = 1'b1;
    clocks(SYNC_CLOCKS + 32 + 5);

    // Both released in the same step, then both asserted in the same step
    reset_b = 1'b0;
    en = 1'b0;
    clocks(3);
    reset_b = 1'b1;
    en = 1'b1;
    clocks(SYNC_CLOCKS + 32 + 5);
    reset_b = 1'b0;
    en = 1'b0;
    clocks(2);

    // RESET_B asserted while EN is low, EN raised during reset
    reset_b = 1'b1;
    clocks(2);
    reset_b = 1'b0;
    clocks(2);
    en = 1'b1;
    clocks(2);
    reset_b = 1'b1;
    clocks(SYNC_CLOCKS + 32 + 5);

    // EN dropped and raised between two clock edges
    en = 1'b0;
    #10;
    en = 1'b1;
    clocks(SYNC_CLOCKS + 32 + 5);

    // EN pulses shorter than the synchroniser latency
    for (int high = 0; high <= SYNC_CLOCKS + 1; high++) begin
      en = 1'b0;
      clocks(2);
      en = 1'b1;
      clocks(high);
      en = 1'b0;
      #10;
      en = 1'b1;
      clocks(SYNC_CLOCKS + 32 + 3);
    end

    // EN dropped for one clock edge inside the synchroniser latency
    en = 1'b0;
    clocks(2);
    en = 1'b1;
    clocks(1);
    en = 1'b0;
    clocks(1);
    en = 1'b1;
    clocks(SYNC_CLOCKS + 32 + 3);

    // EN and RESET_B glitches at every clock of the hold
    for (int at = 0; at <= SYNC_CLOCKS + 32; at++) begin
      en = 1'b0;
      clocks(2);
      en = 1'b1;
      clocks(at);
      if (at % 2) en = 1'b0;
      else        reset_b = 1'b0;
      #10;
      en = 1'b1;
      reset_b = 1'b1;
      clocks(SYNC_CLOCKS + 32 + 2);
    end

    // Every hold setting, long ones too, each in both orders of change
    for (int code = 0; code < 4; code++) full_hold(code[1:0]);
    for (int code = 3; code >= 0; code--) full_hold(code[1:0]);

    // Straps moved while counting and after RUN
    en = 1'b0;
    clocks(2);
    straps(2'b01);
    clocks(1);
    en = 1'b1;
    clocks(1000);
    straps(2'b00);
    clocks(3);
    check(run === 1'b1, "no RUN after the straps shortened the hold");
    straps(2'b11);
    clocks(10);
    check(run === 1'b1, "RUN fell when the straps lengthened the hold");

    // RUN once high stays high while EN and RESET_B stay high
    runs_before = runs;
    clocks(500);
    check(runs == runs_before, "RUN fell and rose again without a clear");

    en = 1'b0;
    clocks(2);
    $display("SUMMARY bench lulvox_seq_tb checks %0d failures %0d", checks, failures);
    $finish;
  end

endmodule
