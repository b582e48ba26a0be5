// ----------------------------------------------------------------------------
// lulvox_loop_tb.sv    Stimulus and record for the loop model
// ----------------------------------------------------------------------------

`timescale 1ns / 1fs

module lulvox_loop_tb;

    // ------------------------------------------------------------ run settings
    // +clocks=N +record=FILE, and vin = level + amplitude sin(2 pi frequency t + phase).
    // +hold=N raises RUN after N clocks, as the sequencer does at HOLD 00
    // with N = 34, and +hold=0 keeps it low. +cell=OHMS feeds all three
    // supplies from a cell of that resistance, +filter=SECONDS takes VDD
    // through the application filter, and +ground=OHMS is the ground that
    // the macro shares with the source's reference.
    integer clocks, hold;
    string  record;
    real    level, amplitude, frequency, phase, cell_ohm, filter_s, ground_ohm;

    logic clk = 1'b0;
    logic reset_b = 1'b0;
    logic run = 1'b0;
    real  vin;
    wire  bs;
    real  out_v, load_a;
    real  out_at_edge, load_at_edge;
    integer handle;

    lulvox_loop dut (.clk(clk), .reset_b(reset_b), .run(run), .vin(vin), .cell_ohm(cell_ohm),
                     .filter_s(filter_s), .ground_ohm(ground_ohm), .bs(bs), .out_v(out_v), .load_a(load_a));

    function real source(input real time_ns);
        source = level + amplitude * $sin(2.0 * 3.14159265358979323846 * frequency * time_ns * 1e-9 + phase);
    endfunction

    // ------------------------------------------------------------ clock and reset as in the benches
    // First rising edge at 50 ns, reset released at 30 ns
    initial begin
        if (!$value$plusargs("clocks=%d", clocks)) clocks = 289;
        if (!$value$plusargs("hold=%d", hold)) hold = 34;
        if (!$value$plusargs("record=%s", record)) record = "loop.record";
        if (!$value$plusargs("level=%f", level)) level = 0.0;
        if (!$value$plusargs("amplitude=%f", amplitude)) amplitude = 0.0;
        if (!$value$plusargs("frequency=%f", frequency)) frequency = 0.0;
        if (!$value$plusargs("phase=%f", phase)) phase = 0.0;
        if (!$value$plusargs("cell=%f", cell_ohm)) cell_ohm = 0.0;
        if (!$value$plusargs("filter=%f", filter_s)) filter_s = 0.0;
        if (!$value$plusargs("ground=%f", ground_ohm)) ground_ohm = 0.0;
        if (cell_ohm < 0 || filter_s < 0 || ground_ohm < 0 || hold < 0)
            $fatal(1, "lulvox_loop_tb: +cell, +filter, +ground and +hold must not be negative");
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

    // The model holds the source over each period at the value that it reads
    // at the period's first edge, so the value for the middle of the next
    // period is set half a period ahead. It rests at level until then.
    always @(negedge clk) vin = source($realtime + 100.0);

    // ------------------------------------------------------------ record
    // One line a clock: Q after the edge, OUT at the edge and the receiver
    // current over the period that the edge starts. RUN rises 5 ns after
    // edge hold - 1, as the sequencer's buffer would raise it, and the model
    // reads it at edge hold.
    integer count = 0;

    always @(posedge clk) begin
        #0.001 out_at_edge = out_v;
        load_at_edge = load_a;
        if (hold > 0 && count == hold - 1) #5 run = 1'b1;
        else #5;
        #35 $fwrite(handle, "%0d %.7f %.9e\n", bs, out_at_edge, load_at_edge);
        count = count + 1;
        if (count == clocks) begin
            $fclose(handle);
            $finish;
        end
    end

endmodule
