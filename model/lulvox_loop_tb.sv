// ----------------------------------------------------------------------------
// lulvox_loop_tb.sv    Stimulus and bitstream record for the loop model
// ----------------------------------------------------------------------------

`timescale 1ns / 1fs

module lulvox_loop_tb;

    // ------------------------------------------------------------ run settings
    // +clocks=N +record=FILE, and vin = level + amplitude sin(2 pi frequency t + phase).
    // +cell=OHMS puts the supplies on a cell of that resistance, which the
    // bridge loads with the receiver's current, and +filter=SECONDS filters
    // the core's supply from it.
    integer clocks;
    string  record;
    real    level, amplitude, frequency, phase, cell_ohm, filter_s;

    logic clk = 1'b0;
    logic reset_b = 1'b0;
    real  vin;
    real  supply_high, supply_low;
    real  load_a = 0.0;
    real  filtered_v;
    wire  bs;
    real  out_v;
    real  out_at_edge;
    integer handle;

    lulvox_loop dut (.clk(clk), .reset_b(reset_b), .vin(vin), .supply_high(supply_high), .supply_low(supply_low), .bs(bs), .out_v(out_v));

    function real source(input real time_ns);
        source = level + amplitude * $sin(2.0 * 3.14159265358979323846 * frequency * time_ns * 1e-9 + phase);
    endfunction

    // ------------------------------------------------------------ clock and reset as in the benches
    // First rising edge at 50 ns, reset released at 30 ns
    initial begin
        if (!$value$plusargs("clocks=%d", clocks)) clocks = 289;
        if (!$value$plusargs("record=%s", record)) record = "loop.record";
        if (!$value$plusargs("level=%f", level)) level = 0.0;
        if (!$value$plusargs("amplitude=%f", amplitude)) amplitude = 0.0;
        if (!$value$plusargs("frequency=%f", frequency)) frequency = 0.0;
        if (!$value$plusargs("phase=%f", phase)) phase = 0.0;
        if (!$value$plusargs("cell=%f", cell_ohm)) cell_ohm = 0.0;
        if (!$value$plusargs("filter=%f", filter_s)) filter_s = 0.0;
        handle = $fopen(record, "w");
        if (handle == 0) $fatal(1, "lulvox_loop_tb: cannot write %s", record);
        vin = level;
        #30 reset_b = 1'b1;
        supply_high = dut.vdd;
        supply_low  = dut.vdd;
        filtered_v  = dut.vdd;
        #20 forever begin
            clk = 1'b1;
            #50 clk = 1'b0;
            #50;
        end
    end

    // The model holds the source over each period at the value that it reads
    // at the period's first edge, so the value for the middle of the next
    // period is set half a period ahead. It rests at level until then.
    always @(negedge clk) vin = source($realtime + 100.0);

    // ------------------------------------------------------------ supply cell
    // The bridge connects the receiver (470 ohm, 1 mH) across the cell with
    // the polarity of Q, so the cell carries the receiver current, reversed
    // while Q is low, taken at the start of each period. The core takes the
    // cell's voltage directly or, with +filter=SECONDS, through a first-order
    // RC filter of that time constant.
    localparam real LOAD_OHM = 470.0;
    localparam real LOAD_H   = 1e-3;
    localparam real PERIOD_S = 100e-9;
    always @(posedge clk) begin : receiver
        real polarity, cell_v, decay;
        #0.002 polarity = bs ? 1.0 : -1.0;
        cell_v = dut.vdd - cell_ohm * load_a * polarity;
        decay = $exp(-PERIOD_S * LOAD_OHM / LOAD_H);
        load_a = load_a * decay + (1.0 - decay) * polarity * cell_v / LOAD_OHM;
        if (filter_s > 0) begin
            filtered_v = filtered_v + (cell_v - filtered_v) * (1.0 - $exp(-PERIOD_S / filter_s));
            supply_high = filtered_v;
            supply_low  = filtered_v;
        end
        else begin
            supply_high = dut.vdd - cell_ohm * load_a;
            supply_low  = dut.vdd + cell_ohm * load_a;
        end
    end

    // ------------------------------------------------------------ record
    // One line a clock: Q after the edge, OUT at the edge
    integer count = 0;

    always @(posedge clk) begin
        #0.001 out_at_edge = out_v;
        #40 $fwrite(handle, "%0d %.7f\n", bs, out_at_edge);
        count = count + 1;
        if (count == clocks) begin
            $fclose(handle);
            $finish;
        end
    end

endmodule
