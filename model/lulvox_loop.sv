// ----------------------------------------------------------------------------
// lulvox_loop.sv    Real-number model of the Lulvox modulator loop
// ----------------------------------------------------------------------------

`timescale 1ns / 1fs

module lulvox_loop (
    input  wire clk,       // 10 MHz sampling clock
    input  wire reset_b,   // flip-flop reset, active low
    input  real vin,       // source voltage, V, ahead of Rs and the coupling capacitor
    input  real supply_high, // core supply over the coming period if Q goes high, V
    input  real supply_low,  // and if Q goes low
    output logic bs,       // bitstream, flip-flop Q
    output real  out_v     // integrator output, V
);

    // ------------------------------------------------------------ interval pieces
    localparam integer SHORT   = 5;
    localparam real    SHORT_S = 3e-9;
    localparam integer LONG    = 4;

    // ------------------------------------------------------------ parameters
    // Read at time 0 from +params=FILE, one "name value" line each, SI units
    real vdd;            // core supply
    real vmid;           // replica input at rest, the bias point of IN
    real r_vmid;         // its resistance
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
    real bias_v;         // balance branch at X, BAL through its resistor and Rx, Thevenin level
    real bias_r;         // and its resistance
    real vth;            // comparator threshold on OUT
    real cmp_trip;       // first-stage output S1 where D flips
    real cmp_gain;       // first-stage gain, S1 against OUT
    real cmp_low;        // S1 rails
    real cmp_high;
    real cmp_tau_s;      // first-stage pole
    real cmp_delay_s;    // S1 crossing to D crossing at the flip-flop
    real noise_v;        // input-referred noise, rms of one sample a clock
    integer seed;        // noise sequence seed

    localparam integer NAMES = 32;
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
            21: name_of = "vth";         22: name_of = "cmp_trip";    23: name_of = "cmp_gain";
            24: name_of = "noise_v";     25: name_of = "seed";        26: name_of = "bias_v";
            27: name_of = "bias_r";      28: name_of = "cmp_low";     29: name_of = "cmp_high";
            30: name_of = "cmp_tau_s";   31: name_of = "cmp_delay_s";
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
            cmp_trip    = given[22];
            cmp_gain    = given[23];
            noise_v     = given[24];
            seed        = $rtoi(given[25]);
            bias_v      = given[26];
            bias_r      = given[27];
            cmp_low     = given[28];
            cmp_high    = given[29];
            cmp_tau_s   = given[30];
            cmp_delay_s = given[31];
            if (rs <= 0 || rb <= 0 || rin <= 0 || rz <= 0 || gm <= 0 || gain <= 0 || c_int <= 0
                || c_x <= 0 || c_out <= 0 || dac_high_r <= 0 || dac_low_r <= 0 || cc < 0 || r_vmid < 0
                || noise_v < 0 || bias_r <= 0)
                $fatal(1, "lulvox_loop: %s: a resistance, capacitance, gm or gain is not positive", file);
            if (cmp_gain <= 0 || cmp_tau_s <= 0 || cmp_high <= cmp_low || cmp_trip <= cmp_low || cmp_trip >= cmp_high)
                $fatal(1, "lulvox_loop: %s: the comparator's first stage is not an inverting stage between its rails", file);
            if (cmp_delay_s <= 0 || dac_rise_s <= 0 || dac_fall_s <= 0
                || dac_rise_s + SHORT * SHORT_S >= period - cmp_delay_s
                || dac_fall_s + SHORT * SHORT_S >= period - cmp_delay_s)
                $fatal(1, "lulvox_loop: %s: the DAC must switch before the comparator is read", file);
        end
    endtask

    // ------------------------------------------------------------ network equations
    // State: coupling capacitor, X, integrating capacitor (ZERO less OUT) and
    // OUT. Inputs: the source voltage and a constant one.
    localparam integer STATES = 4;
    localparam integer SIZE   = 6;
    localparam integer CC = 0, X = 1, CI = 2, OUT = 3, VIN = 4, ONE = 5;

    real node  [0:SIZE-1];
    real probe [0:SIZE-1];
    real slope [0:SIZE-1];

    // Derivatives of the state in probe[] with the DAC at level dac and OUT
    // held at its rail when clamped
    task automatic equations(input integer dac, input integer clamped);
        real g_source, g_bias, g_in, v_in, i_source, i_zero, dac_v, dac_r, i_dac, i_balance, i_amp;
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
            i_balance = (bias_v * probe[ONE] - probe[X]) / bias_r;
            i_amp    = -gm * (probe[X] - vt * probe[ONE]) - gm / gain * (probe[OUT] - vt * probe[ONE]);

            slope[CC]  = cc > 0 ? i_source / cc : 0.0;
            slope[X]   = (g_in * (v_in - probe[X]) + i_dac + i_balance - i_zero) / c_x;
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

    // result = result * power
    task automatic multiply;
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
                result[k] = work[k];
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
                multiply();
            end
        end
    endtask

    // ------------------------------------------------------------ interval solutions
    // Keyed by DAC level, clamp and duration. A clocked run needs ten of
    // them, and a start from reset a few more.
    localparam integer ENTRIES = 64;
    localparam integer BLOCK   = SIZE * SIZE;
    integer cached;
    integer cache_dac [0:ENTRIES-1];
    integer cache_clamped [0:ENTRIES-1];
    real    cache_duration [0:ENTRIES-1];
    real    cache_matrix [0:ENTRIES*BLOCK-1];

    integer dac_level;    // Q as the DAC sees it
    integer clamp;        // 0 linear, -1 OUT at VSS, 1 OUT at VDD
    real    last_time;    // ns, the time of the state in node[]

    task automatic lookup(input integer dac, input integer clamped, input real duration, output integer solution);
        integer entry, k;
        begin
            solution = -1;
            for (entry = 0; entry < cached; entry = entry + 1)
                if (cache_dac[entry] == dac && cache_clamped[entry] == clamped
                    && cache_duration[entry] - duration < 1e-16 && duration - cache_duration[entry] < 1e-16)
                    solution = entry;
            if (solution < 0) begin
                if (cached == ENTRIES) $fatal(1, "lulvox_loop: too many interval durations");
                build_system(dac, clamped);
                exponential(duration);
                solution = cached;
                cache_dac[cached] = dac;
                cache_clamped[cached] = clamped;
                cache_duration[cached] = duration;
                for (k = 0; k < BLOCK; k = k + 1) cache_matrix[cached * BLOCK + k] = result[k];
                cached = cached + 1;
            end
        end
    endtask

    // Every level of the core follows its supply, so the constant input
    // carries the supply of the period against the nominal one.
    real ratio = 1.0;

    // State after one interval of entry, with the source at u
    task automatic apply(input integer entry, input real u);
        integer base;
        real s0, s1, s2, s3;
        begin
            base = entry * BLOCK;
            s0 = node[0]; s1 = node[1]; s2 = node[2]; s3 = node[3];
            node[0] = cache_matrix[base + 0]  * s0 + cache_matrix[base + 1]  * s1 + cache_matrix[base + 2]  * s2
                    + cache_matrix[base + 3]  * s3 + cache_matrix[base + 4]  * u  + cache_matrix[base + 5] * ratio;
            node[1] = cache_matrix[base + 6]  * s0 + cache_matrix[base + 7]  * s1 + cache_matrix[base + 8]  * s2
                    + cache_matrix[base + 9]  * s3 + cache_matrix[base + 10] * u  + cache_matrix[base + 11] * ratio;
            node[2] = cache_matrix[base + 12] * s0 + cache_matrix[base + 13] * s1 + cache_matrix[base + 14] * s2
                    + cache_matrix[base + 15] * s3 + cache_matrix[base + 16] * u  + cache_matrix[base + 17] * ratio;
            node[3] = cache_matrix[base + 18] * s0 + cache_matrix[base + 19] * s1 + cache_matrix[base + 20] * s2
                    + cache_matrix[base + 21] * s3 + cache_matrix[base + 22] * u  + cache_matrix[base + 23] * ratio;
            update_clamp();
        end
    endtask

    // The linear intervals of a clocked period are looked up once, at the
    // first period, in these slots. The stretch up to the comparator's
    // reading is cut into pieces, so that the first stage sees OUT as a
    // chain of straight pieces: SHORT pieces of SHORT_S while X and OUT
    // settle after the DAC edge, then LONG pieces.
    localparam integer SLOT_PRE  = 0;   // edge to DAC edge, at the level before it
    localparam integer SLOT_SHORT = 2;  // a short piece after an edge
    localparam integer SLOT_POST = 4;   // a long piece up to the reading, after a DAC edge
    localparam integer SLOT_FULL = 6;   // a long piece up to the reading, DAC unchanged
    localparam integer SLOT_END  = 8;   // reading to the next edge
    integer slot [0:9];

    task automatic interval(input integer which, input integer dac, input real duration, input real u);
        integer entry;
        real out_before;
        begin
            if (duration > 0) begin
                out_before = node[OUT];
                if (clamp != 0) begin
                    lookup(dac, 1, duration, entry);
                    apply(entry, u);
                end
                else begin
                    if (slot[which + dac] < 0) begin
                        lookup(dac, 0, duration, entry);
                        slot[which + dac] = entry;
                    end
                    apply(slot[which + dac], u);
                end
                first_stage(duration, out_before, node[OUT]);
            end
        end
    endtask

    // ------------------------------------------------------------ comparator first stage
    // S1 follows cmp_trip - cmp_gain (OUT - vth) through one pole and stays
    // between its rails. OUT is taken as straight over each interval, and a
    // rail is left at the instant that the drive turns back.
    real s1;

    task automatic first_stage(input real duration, input real out_start, input real out_end);
        real drive, rate, decay, leave;
        begin
            drive = cmp_trip - cmp_gain * (out_start - vth * ratio);
            rate = -cmp_gain * (out_end - out_start) / duration;
            leave = 0.0;
            if (s1 >= cmp_high && drive >= cmp_high)
                leave = (rate < 0) ? (cmp_high - drive) / rate : duration;
            else if (s1 <= cmp_low && drive <= cmp_low)
                leave = (rate > 0) ? (cmp_low - drive) / rate : duration;
            if (leave < duration) begin
                drive = drive + rate * leave;
                decay = $exp(-(duration - leave) / cmp_tau_s);
                s1 = drive + rate * (duration - leave) - rate * cmp_tau_s
                     + (s1 - drive + rate * cmp_tau_s) * decay;
            end
            if (s1 > cmp_high) s1 = cmp_high;
            if (s1 < cmp_low) s1 = cmp_low;
        end
    endtask

    // OUT stays at a rail while the inverter and C push it further out
    task automatic update_clamp;
        real push;
        begin
            if (node[OUT] < 0.0) node[OUT] = 0.0;
            if (node[OUT] > vdd * ratio) node[OUT] = vdd * ratio;
            push = (node[X] - node[CI] - node[OUT]) / rz - gm * (node[X] - vt * ratio) - gm / gain * (node[OUT] - vt * ratio);
            if (node[OUT] <= 0.0 && push < 0)
                clamp = -1;
            else if (node[OUT] >= vdd * ratio && push > 0)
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
        for (k = 0; k < 10; k = k + 1) slot[k] = -1;
        dac_level = 0;
        bs = 1'b0;
        for (k = 0; k < SIZE; k = k + 1) node[k] = 0.0;
        node[X] = vt;
        node[OUT] = 0.0;
        lookup(0, 1, 1.0, k);
        apply(k, vin);
        if (node[X] < vt) begin
            node[OUT] = vdd;
            apply(k, vin);
        end

        // The coupling capacitor starts where the running loop holds it, with
        // X at the trip point, as a precharge of IN would leave it. Charged
        // by the reset point it would take seconds of record to decay.
        if (cc > 0)
            node[CC] = vin - ((vmid / (rb + r_vmid) + vt / rin) / (1.0 / (rb + r_vmid) + 1.0 / rin));
        update_clamp();
        last_time = $realtime;
        out_v = node[OUT];
        s1 = cmp_trip - cmp_gain * (out_v - vth);
        if (s1 > cmp_high) s1 = cmp_high;
        if (s1 < cmp_low) s1 = cmp_low;
        decision = (s1 > cmp_trip);
    end

    // ------------------------------------------------------------ clocked loop
    // At each rising edge Q takes the comparator's decision, and the DAC
    // follows after its own delay. The flip-flop sees S1 as it was
    // cmp_delay_s before the next edge. The whole period is solved at its
    // first edge, with the source held at the value that the testbench set
    // half a period before.
    real    noise_now;
    integer running = 0;

    always @(posedge clk) begin : clocked
        integer bit_now, entry, piece;
        real edge_ns, u, change, out_before;

        edge_ns = $realtime;
        if (edge_ns - last_time > 1e-6 || last_time - edge_ns > 1e-6) begin
            if (running || last_time > edge_ns)
                $fatal(1, "lulvox_loop: clock edge at %0.3f ns, the model expects a period of %g s", edge_ns, period);
            out_before = node[OUT];
            lookup(dac_level, clamp != 0, (edge_ns - last_time) * 1e-9, entry);
            apply(entry, vin);
            first_stage((edge_ns - last_time) * 1e-9, out_before, node[OUT]);
        end
        running = 1;
        out_v = node[OUT];
        noise_now = noise_v * $dist_normal(seed, 0, 1000000) / 1.0e6;
        u = vin + noise_now;

        bit_now = reset_b ? decision : 0;
        bs = bit_now;
        ratio = (bit_now ? supply_high : supply_low) / vdd;
        if (bit_now != dac_level) begin
            change = bit_now ? dac_fall_s : dac_rise_s;
            interval(SLOT_PRE, dac_level, change, u);
            dac_level = bit_now;
            for (piece = 0; piece < SHORT; piece = piece + 1)
                interval(SLOT_SHORT, dac_level, SHORT_S, u);
            for (piece = 0; piece < LONG; piece = piece + 1)
                interval(SLOT_POST, dac_level, (period - cmp_delay_s - change - SHORT * SHORT_S) / LONG, u);
        end
        else begin
            for (piece = 0; piece < SHORT; piece = piece + 1)
                interval(SLOT_SHORT, dac_level, SHORT_S, u);
            for (piece = 0; piece < LONG; piece = piece + 1)
                interval(SLOT_FULL, dac_level, (period - cmp_delay_s - SHORT * SHORT_S) / LONG, u);
        end

        decision = (s1 > cmp_trip);
        interval(SLOT_END, dac_level, cmp_delay_s, u);
        last_time = edge_ns + period * 1e9;
    end

    // Asynchronous reset of the flip-flop
    always @(negedge reset_b) begin
        bs = 1'b0;
        decision = 0;
    end

endmodule
