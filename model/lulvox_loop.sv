// ----------------------------------------------------------------------------
// lulvox_loop.sv    Real-number model of the Lulvox modulator loop
// ----------------------------------------------------------------------------

`timescale 1ns / 1fs

module lulvox_loop (
    input  wire clk,       // 10 MHz sampling clock
    input  wire reset_b,   // flip-flop reset, active low
    input  real vin,       // source voltage, V, ahead of Rs and the coupling capacitor
    output logic bs,       // bitstream, flip-flop Q
    output real  out_v     // integrator output, V
);

    // ------------------------------------------------------------ parameters
    // Read at time 0 from +params=FILE, one "name value" line each, SI units
    real vdd;            // core supply
    real vmid;           // replica output at rest
    real r_vmid;         // replica output resistance
    real period;         // clock period
    real rs;             // source resistance
    real cc;             // coupling capacitor, 0 for a DC-coupled input
    real rb;             // input bias resistor to VMID
    real rin;            // input resistor to X
    real vt;             // integrator trip point, where OUT equals X
    real gm;             // integrator transconductance
    real gain;           // integrator DC gain, gm over output conductance
    real rz;             // zero-nulling resistor
    real c_int;          // integrating capacitor
    real c_x;            // capacitance of X to AC ground
    real c_out;          // capacitance of OUT to AC ground
    real dac_high_v;     // DAC Thevenin level with Q low
    real dac_high_r;     // DAC Thevenin resistance with Q low, Rdac included
    real dac_low_v;      // DAC Thevenin level with Q high
    real dac_low_r;      // DAC Thevenin resistance with Q high, Rdac included
    real dac_rise_s;     // clock edge to the DAC rising (Q falling)
    real dac_fall_s;     // clock edge to the DAC falling (Q rising)
    real vth;            // comparator threshold on OUT
    real cmp_delay_s;    // OUT crossing to D crossing
    real noise_v;        // input-referred noise, rms of one sample a clock
    integer seed;        // noise sequence seed

    localparam integer NAMES = 25;
    integer found [0:NAMES-1];
    real    given [0:NAMES-1];

    function automatic string name_of(input integer index);
        case (index)
            0:  name_of = "vdd";         1:  name_of = "vmid";        2:  name_of = "r_vmid";
            3:  name_of = "period";      4:  name_of = "rs";          5:  name_of = "cc";
            6:  name_of = "rb";          7:  name_of = "rin";         8:  name_of = "vt";
            9:  name_of = "gm";          10: name_of = "gain";        11: name_of = "rz";
            12: name_of = "c_int";       13: name_of = "c_x";         14: name_of = "c_out";
            15: name_of = "dac_high_v";  16: name_of = "dac_high_r";  17: name_of = "dac_low_v";
            18: name_of = "dac_low_r";   19: name_of = "dac_rise_s";  20: name_of = "dac_fall_s";
            21: name_of = "vth";         22: name_of = "cmp_delay_s"; 23: name_of = "noise_v";
            24: name_of = "seed";
            default: name_of = "";
        endcase
    endfunction

    function automatic integer index_of(input string name);
        integer index;
        index_of = -1;
        for (index = 0; index < NAMES; index = index + 1)
            if (name == name_of(index)) index_of = index;
    endfunction

    task automatic read_parameters;
        string file, line, name, extra;
        integer handle, count, number, index;
        real value;
        begin
            if (!$value$plusargs("params=%s", file))
                $fatal(1, "lulvox_loop: no +params=FILE");
            handle = $fopen(file, "r");
            if (handle == 0)
                $fatal(1, "lulvox_loop: cannot open %s", file);
            for (index = 0; index < NAMES; index = index + 1)
                found[index] = 0;
            number = 0;
            while ($fgets(line, handle)) begin
                number = number + 1;
                count = $sscanf(line, "%s %f %s", name, value, extra);
                if (count <= 0 || name.substr(0, 0) == "#")
                    continue;
                if (count != 2)
                    $fatal(1, "lulvox_loop: %s:%0d: expected a name and a number", file, number);
                if (value != value || value > 1e30 || value < -1e30)
                    $fatal(1, "lulvox_loop: %s:%0d: %s is not finite", file, number, name);
                index = index_of(name);
                if (index < 0)
                    $fatal(1, "lulvox_loop: %s:%0d: unknown parameter %s", file, number, name);
                given[index] = value;
                found[index] = found[index] + 1;
            end
            $fclose(handle);
            for (index = 0; index < NAMES; index = index + 1)
                if (found[index] != 1)
                    $fatal(1, "lulvox_loop: %s: %s given %0d times, once needed", file, name_of(index), found[index]);

            vdd         = given[0];
            vmid        = given[1];
            r_vmid      = given[2];
            period      = given[3];
            rs          = given[4];
            cc          = given[5];
            rb          = given[6];
            rin         = given[7];
            vt          = given[8];
            gm          = given[9];
            gain        = given[10];
            rz          = given[11];
            c_int       = given[12];
            c_x         = given[13];
            c_out       = given[14];
            dac_high_v  = given[15];
            dac_high_r  = given[16];
            dac_low_v   = given[17];
            dac_low_r   = given[18];
            dac_rise_s  = given[19];
            dac_fall_s  = given[20];
            vth         = given[21];
            cmp_delay_s = given[22];
            noise_v     = given[23];
            seed        = $rtoi(given[24]);
            if (rs <= 0 || rb <= 0 || rin <= 0 || rz <= 0 || gm <= 0 || gain <= 0 || c_int <= 0
                || c_x <= 0 || c_out <= 0 || dac_high_r <= 0 || dac_low_r <= 0 || cc < 0 || r_vmid < 0
                || noise_v < 0)
                $fatal(1, "lulvox_loop: %s: a resistance, capacitance, gm or gain is not positive", file);
            if (cmp_delay_s <= 0 || dac_rise_s <= 0 || dac_fall_s <= 0
                || dac_rise_s >= period - cmp_delay_s || dac_fall_s >= period - cmp_delay_s)
                $fatal(1, "lulvox_loop: %s: the DAC must switch before the comparator is read", file);
        end
    endtask

    // ------------------------------------------------------------ network equations
    // State: coupling capacitor, X, integrating capacitor (ZERO less OUT), OUT.
    // Inputs: the source voltage and a constant one.
    localparam integer STATES = 4;
    localparam integer SIZE   = 6;
    localparam integer CC = 0, X = 1, CI = 2, OUT = 3, VIN = 4, ONE = 5;

    real node  [0:SIZE-1];
    real probe [0:SIZE-1];
    real slope [0:SIZE-1];

    // Derivatives of the state in probe[] with the DAC at level dac and OUT
    // held at its rail when clamped
    task automatic equations(input integer dac, input integer clamped);
        real g_source, g_bias, g_in, v_in, i_source, i_zero, dac_v, dac_r, i_dac, i_amp;
        begin
            g_source = 1.0 / rs;
            g_bias   = 1.0 / (rb + r_vmid);
            g_in     = 1.0 / rin;
            dac_v    = dac ? dac_low_v : dac_high_v;
            dac_r    = dac ? dac_low_r : dac_high_r;

            v_in     = (g_source * (probe[VIN] - probe[CC]) + g_bias * vmid * probe[ONE] + g_in * probe[X])
                       / (g_source + g_bias + g_in);
            i_source = g_source * (probe[VIN] - probe[CC] - v_in);
            i_zero   = (probe[X] - probe[CI] - probe[OUT]) / rz;
            i_dac    = (dac_v * probe[ONE] - probe[X]) / dac_r;
            i_amp    = -gm * (probe[X] - vt * probe[ONE]) - gm / gain * (probe[OUT] - vt * probe[ONE]);

            slope[CC]  = cc > 0 ? i_source / cc : 0.0;
            slope[X]   = (g_in * (v_in - probe[X]) + i_dac - i_zero) / c_x;
            slope[CI]  = i_zero / c_int;
            slope[OUT] = clamped ? 0.0 : (i_zero + i_amp) / c_out;
            slope[VIN] = 0.0;
            slope[ONE] = 0.0;
        end
    endtask

    // ------------------------------------------------------------ matrix exponential
    // The network is linear between DAC edges, so each interval is solved
    // exactly by exp(M t) of the system augmented with its inputs.
    real system [0:SIZE*SIZE-1];
    real power  [0:SIZE*SIZE-1];
    real result [0:SIZE*SIZE-1];
    real work   [0:SIZE*SIZE-1];

    task automatic build_system(input integer dac, input integer clamped);
        integer row, col;
        real offset [0:SIZE-1];
        begin
            for (row = 0; row < SIZE; row = row + 1) probe[row] = 0.0;
            equations(dac, clamped);
            for (row = 0; row < SIZE; row = row + 1) offset[row] = slope[row];
            for (col = 0; col < SIZE; col = col + 1) begin
                for (row = 0; row < SIZE; row = row + 1) probe[row] = (row == col) ? 1.0 : 0.0;
                equations(dac, clamped);
                for (row = 0; row < SIZE; row = row + 1)
                    system[row * SIZE + col] = slope[row] - offset[row];
            end
        end
    endtask

    task automatic multiply(input integer into_result);
        integer row, col, k;
        real sum;
        begin
            for (row = 0; row < SIZE; row = row + 1)
                for (col = 0; col < SIZE; col = col + 1) begin
                    sum = 0.0;
                    for (k = 0; k < SIZE; k = k + 1)
                        sum = sum + result[row * SIZE + k] * power[k * SIZE + col];
                    work[row * SIZE + col] = sum;
                end
            for (k = 0; k < SIZE * SIZE; k = k + 1)
                if (into_result) result[k] = work[k]; else power[k] = work[k];
        end
    endtask

    // exp(system * duration) into result, by scaling and squaring a Taylor series
    task automatic exponential(input real duration);
        integer k, term, squarings, row, col, m;
        real norm, row_sum, scale, sum;
        real base [0:SIZE*SIZE-1];
        begin
            norm = 0.0;
            for (k = 0; k < SIZE; k = k + 1) begin
                row_sum = 0.0;
                for (term = 0; term < SIZE; term = term + 1)
                    row_sum = row_sum + ((system[k * SIZE + term] < 0) ? -system[k * SIZE + term] : system[k * SIZE + term]);
                if (row_sum > norm) norm = row_sum;
            end
            norm = norm * duration;
            squarings = 0;
            scale = duration;
            while (norm > 0.25) begin
                norm = norm / 2.0;
                scale = scale / 2.0;
                squarings = squarings + 1;
            end

            for (k = 0; k < SIZE * SIZE; k = k + 1) begin
                base[k]   = system[k] * scale;
                result[k] = (k % (SIZE + 1) == 0) ? 1.0 : 0.0;
                power[k]  = result[k];
            end
            for (term = 1; term <= 14; term = term + 1) begin
                // power = power * base / term
                for (k = 0; k < SIZE * SIZE; k = k + 1) work[k] = power[k];
                for (row = 0; row < SIZE; row = row + 1)
                    for (col = 0; col < SIZE; col = col + 1) begin
                        sum = 0.0;
                        for (m = 0; m < SIZE; m = m + 1)
                            sum = sum + work[row * SIZE + m] * base[m * SIZE + col];
                        power[row * SIZE + col] = sum / term;
                    end
                for (k = 0; k < SIZE * SIZE; k = k + 1) result[k] = result[k] + power[k];
            end

            for (term = 0; term < squarings; term = term + 1) begin
                for (k = 0; k < SIZE * SIZE; k = k + 1) power[k] = result[k];
                multiply(1);
            end
        end
    endtask

    // ------------------------------------------------------------ cache of interval solutions
    // Keyed by DAC level, clamp and duration; a clocked run needs about ten
    localparam integer ENTRIES = 64;
    integer cached;
    integer cache_dac [0:ENTRIES-1];
    integer cache_clamped [0:ENTRIES-1];
    real    cache_duration [0:ENTRIES-1];
    real    cache_matrix [0:ENTRIES*SIZE*SIZE-1];

    integer dac_level;    // Q as the DAC sees it
    real    last_time;    // ns
    real    last_vin;
    real    noise_now;
    integer clamp;        // 0 linear, -1 OUT at VSS, 1 OUT at VDD

    task automatic advance_to(input real now_ns);
        integer entry, k, row;
        real duration, sum;
        real state [0:SIZE-1];
        begin
            duration = (now_ns - last_time) * 1e-9;
            if (duration > 0) begin
                entry = -1;
                for (k = 0; k < cached; k = k + 1)
                    if (cache_dac[k] == dac_level && cache_clamped[k] == (clamp != 0)
                        && (cache_duration[k] - duration < 1e-16) && (duration - cache_duration[k] < 1e-16))
                        entry = k;
                if (entry < 0) begin
                    if (cached == ENTRIES) $fatal(1, "lulvox_loop: interval cache full");
                    build_system(dac_level, clamp != 0);
                    exponential(duration);
                    entry = cached;
                    cache_dac[entry] = dac_level;
                    cache_clamped[entry] = (clamp != 0);
                    cache_duration[entry] = duration;
                    for (k = 0; k < SIZE * SIZE; k = k + 1) cache_matrix[entry * SIZE * SIZE + k] = result[k];
                    cached = cached + 1;
                end

                // Trapezoidal input over the interval
                node[VIN] = 0.5 * (last_vin + vin) + noise_now;
                node[ONE] = 1.0;
                for (row = 0; row < SIZE; row = row + 1) state[row] = node[row];
                for (row = 0; row < STATES; row = row + 1) begin
                    sum = 0.0;
                    for (k = 0; k < SIZE; k = k + 1)
                        sum = sum + cache_matrix[entry * SIZE * SIZE + row * SIZE + k] * state[k];
                    node[row] = sum;
                end
            end
            last_time = now_ns;
            last_vin = vin;
            update_clamp();
            out_v = node[OUT];
        end
    endtask

    // OUT stays at a rail while the inverter and C push it further out
    task automatic update_clamp;
        real push;
        begin
            if (node[OUT] < 0.0) node[OUT] = 0.0;
            if (node[OUT] > vdd) node[OUT] = vdd;
            push = (node[X] - node[CI] - node[OUT]) / rz - gm * (node[X] - vt) - gm / gain * (node[OUT] - vt);
            if (node[OUT] <= 0.0 && push < 0)
                clamp = -1;
            else if (node[OUT] >= vdd && push > 0)
                clamp = 1;
            else
                clamp = 0;
        end
    endtask

    // ------------------------------------------------------------ start from the reset operating point
    // The benches start from a DC point with Q held low, where OUT sits at a
    // rail. A long clamped interval settles every capacitor to that point.
    integer decision;

    initial begin : start
        integer k;
        // Wait one femtosecond, so the testbench has set vin before the
        // operating point is taken
        #0.000001;
        read_parameters();
        cached = 0;
        dac_level = 0;
        bs = 1'b0;
        noise_now = 0.0;
        last_time = $realtime;
        last_vin = vin;
        for (k = 0; k < SIZE; k = k + 1) node[k] = 0.0;
        node[X] = vt;
        node[OUT] = 0.0;
        clamp = -1;
        settle();
        if (node[X] < vt) begin
            node[OUT] = vdd;
            clamp = 1;
            settle();
        end
        // The coupling capacitor starts where the running loop holds it, with
        // X at the trip point, as a precharge of IN would leave it. Charged
        // by the reset point it would take seconds of record to decay.
        if (cc > 0)
            node[CC] = vin - ((vmid / (rb + r_vmid) + vt / rin) / (1.0 / (rb + r_vmid) + 1.0 / rin));
        update_clamp();
        out_v = node[OUT];
        decision = (out_v < vth);
    end

    task automatic settle;
        integer row, k;
        real sum;
        real state [0:SIZE-1];
        begin
            build_system(0, 1);
            exponential(1.0);
            node[VIN] = vin;
            node[ONE] = 1.0;
            for (row = 0; row < SIZE; row = row + 1) state[row] = node[row];
            for (row = 0; row < STATES; row = row + 1) begin
                sum = 0.0;
                for (k = 0; k < SIZE; k = k + 1) sum = sum + result[row * SIZE + k] * state[k];
                node[row] = sum;
            end
        end
    endtask

    // ------------------------------------------------------------ clocked loop
    // At each rising edge Q takes the comparator's decision, the DAC follows
    // after its own delay, and the comparator reads OUT cmp_delay_s before
    // the next edge.
    always @(posedge clk) begin : clocked
        integer bit_now;
        real edge_ns, dac_ns, sample_ns;
        edge_ns = $realtime;
        advance_to(edge_ns);
        noise_now = noise_v * $dist_normal(seed, 0, 1000000) / 1.0e6;

        bit_now = reset_b ? decision : 0;
        bs = bit_now;
        if (bit_now != dac_level) begin
            dac_ns = edge_ns + 1e9 * (bit_now ? dac_fall_s : dac_rise_s);
            #(dac_ns - edge_ns);
            advance_to(dac_ns);
            dac_level = bit_now;
        end

        sample_ns = edge_ns + 1e9 * (period - cmp_delay_s);
        #(sample_ns - $realtime);
        advance_to(sample_ns);
        decision = (out_v < vth);
    end

    // Asynchronous reset of the flip-flop
    always @(negedge reset_b) begin
        bs = 1'b0;
        decision = 0;
    end

endmodule
