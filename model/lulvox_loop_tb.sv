// ----------------------------------------------------------------------------
// lulvox_loop_tb.sv    Stimulus and bitstream record for the loop model
// ----------------------------------------------------------------------------

`timescale 1ns / 1fs

module lulvox_loop_tb;

    // ------------------------------------------------------------ run settings
    // +clocks=N +record=FILE, and vin = level + amplitude sin(2 pi frequency t + phase)
    integer clocks;
    string  record;
    real    level, amplitude, frequency, phase;

    logic clk = 1'b0;
    logic reset_b = 1'b0;
    real  vin;
    wire  bs;
    real  out_v;
    real  out_at_edge;
    integer handle;

    lulvox_loop dut (.clk(clk), .reset_b(reset_b), .vin(vin), .bs(bs), .out_v(out_v));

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
        handle = $fopen(record, "w");
        if (handle == 0) $fatal(1, "lulvox_loop_tb: cannot write %s", record);
        vin = level;
        #30 reset_b = 1'b1;
        #20 forever begin
            clk = 1'b1;
            #50 clk = 1'b0;
            #50;
        end
    end

    // The source for the coming period is set mid-period, to its value at
    // the next edge. It rests at level until the first of these.
    always @(negedge clk) vin = source($realtime + 50.0);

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
