// ----------------------------------------------------------------------------
// lulvox_loop.sv    Real-number model of the Lulvox modulator loop
// ----------------------------------------------------------------------------

`timescale 1ns / 1fs

module lulvox_loop (
    input  wire clk,         // 10 MHz sampling clock
    input  wire reset_b,     // flip-flop reset, active low
    input  wire run,         // bridge enabled, feedback from OUTN, read at each rising edge
    input  real vin,         // source voltage, V, against the source's reference
    input  real cell_ohm,    // resistance of the cell that feeds all three supplies
    input  real filter_s,    // time constant of the VDD filter, 0 for VDD on the cell
    input  real ground_ohm,  // shared ground from the joined VSS and PGND to the source's reference
    output logic bs,         // bitstream, flip-flop Q
    output real  out_v,      // integrator output, V
    output real  load_a      // receiver current, A, mean over the period from the last edge
);

    // ------------------------------------------------------------ interval pieces
    localparam integer SHORT   = 5;
    localparam real    SHORT_S = 3e-9;
    localparam integer LONG    = 4;

    // ------------------------------------------------------------ application circuit
    localparam real RECEIVER_OHM = 470.0;
    localparam real RECEIVER_H   = 1e-3;
    localparam real LOSS_OHM     = 1.26e6;  // the coil's loss, Q of 20 at 10 MHz
    localparam real FILTER_OHM   = 47.0;    // VDD filter resistor, its capacitor from filter_s
    // VDDD carries the clock-loss detector (0.88 uA at tt) and the sequencer,
    // whose clocked current was not simulated, so 1 uA stands for both.
    localparam real LOGIC_A      = 1e-6;

    // ------------------------------------------------------------ parameters
    // Read at time 0 from +params=FILE, one "name value" line each, SI units
    real vdd;            // core supply, and the cell's open-circuit voltage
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
    real fb_high_r;      // OUTN high into X, the gate and Rdac
    real fb_low_r;       // OUTN low into X
    real bias_vddo;      // balance level per volt of VDDO, through the replica's copy
    real q_rise_s;       // clock edge to Q rising
    real q_fall_s;       // clock edge to Q falling
    real core_a;         // core supply current
    real ron_p;          // bridge P switch
    real ron_n;          // bridge N switch
    real edge_charge;    // VDDO charge of the latch and drivers at each edge
    real bias_bridge;    // balance level per volt of OUTP + OUTN while the bridge runs

    // Edge table: the charge-equivalent delay of OUTN after the Q edge at
    // each coil current, current counted from OUTP to OUTN
    localparam integer POINTS = 11;
    real stage_amps  [0:POINTS-1];
    real outn_rise_s [0:POINTS-1];   // Q falling
    real outn_fall_s [0:POINTS-1];   // Q rising
    real nominal_rise;               // clock edge to the OUTN step of the cached intervals
    real nominal_fall;

    localparam integer SCALARS = 42;
    localparam integer NAMES   = SCALARS + 3 * POINTS;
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
            30: name_of = "cmp_tau_s";   31: name_of = "cmp_delay_s"; 32: name_of = "fb_high_r";
            33: name_of = "fb_low_r";    34: name_of = "bias_vddo";   35: name_of = "q_rise_s";
            36: name_of = "q_fall_s";    37: name_of = "core_a";      38: name_of = "ron_p";
            39: name_of = "ron_n";       40: name_of = "edge_charge"; 41: name_of = "bias_bridge";
            default:
                if (index < SCALARS + POINTS)
                    name_of = $sformatf("stage_amps_%0d", index - SCALARS);
                else if (index < SCALARS + 2 * POINTS)
                    name_of = $sformatf("outn_rise_s_%0d", index - SCALARS - POINTS);
                else if (index < NAMES)
                    name_of = $sformatf("outn_fall_s_%0d", index - SCALARS - 2 * POINTS);
                else
                    name_of = "";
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
            fb_high_r   = given[32];
            fb_low_r    = given[33];
            bias_vddo   = given[34];
            q_rise_s    = given[35];
            q_fall_s    = given[36];
            core_a      = given[37];
            ron_p       = given[38];
            ron_n       = given[39];
            edge_charge = given[40];
            bias_bridge = given[41];
            for (index = 0; index < POINTS; index = index + 1) begin
                stage_amps[index]  = given[SCALARS + index];
                outn_rise_s[index] = given[SCALARS + POINTS + index];
                outn_fall_s[index] = given[SCALARS + 2 * POINTS + index];
            end

            if (rs <= 0 || rb <= 0 || rin <= 0 || rz <= 0 || gm <= 0 || gain <= 0 || c_int <= 0
                || c_x <= 0 || c_out <= 0 || dac_high_r <= 0 || dac_low_r <= 0 || cc < 0 || r_vmid < 0
                || noise_v < 0 || bias_r <= 0 || fb_high_r <= 0 || fb_low_r <= 0)
                $fatal(1, "lulvox_loop: %s: a resistance, capacitance, gm or gain is not positive", file);
            if (ron_p < 0 || ron_n < 0 || core_a < 0 || edge_charge < 0)
                $fatal(1, "lulvox_loop: %s: a switch resistance, supply current or edge charge is negative", file);
            if (cmp_gain <= 0 || cmp_tau_s <= 0 || cmp_high <= cmp_low || cmp_trip <= cmp_low || cmp_trip >= cmp_high)
                $fatal(1, "lulvox_loop: %s: the comparator's first stage is not an inverting stage between its rails", file);
            for (index = 0; index < POINTS; index = index + 1) begin
                if (index > 0 && stage_amps[index] <= stage_amps[index - 1])
                    $fatal(1, "lulvox_loop: %s: the edge table's currents do not rise", file);
                if (q_rise_s + outn_fall_s[index] <= 0 || q_fall_s + outn_rise_s[index] <= 0)
                    $fatal(1, "lulvox_loop: %s: an OUTN edge comes before its clock edge", file);
            end
            nominal_fall = q_rise_s + table_mean(0);
            nominal_rise = q_fall_s + table_mean(1);
            if (cmp_delay_s <= 0 || dac_rise_s <= 0 || dac_fall_s <= 0
                || largest(dac_rise_s, dac_fall_s) + SHORT * SHORT_S >= period - cmp_delay_s
                || largest(nominal_rise, nominal_fall) + SHORT * SHORT_S >= period - cmp_delay_s)
                $fatal(1, "lulvox_loop: %s: the feedback must switch before the comparator is read", file);
        end
    endtask

    function automatic real largest(input real a, input real b);
        largest = a > b ? a : b;
    endfunction

    // ------------------------------------------------------------ OUTN edge against the coil current
    // Linear in the table, held at its ends beyond it
    function automatic real table_mean(input integer rising);
        integer k;
        table_mean = 0.0;
        for (k = 0; k < POINTS; k = k + 1)
            table_mean = table_mean + (rising ? outn_rise_s[k] : outn_fall_s[k]) / POINTS;
    endfunction

    function automatic real outn_delay(input integer rising, input real amps);
        integer k;
        real share;
        if (amps <= stage_amps[0])
            outn_delay = rising ? outn_rise_s[0] : outn_fall_s[0];
        else if (amps >= stage_amps[POINTS - 1])
            outn_delay = rising ? outn_rise_s[POINTS - 1] : outn_fall_s[POINTS - 1];
        else begin
            k = 0;
            while (amps > stage_amps[k + 1]) k = k + 1;
            share = (amps - stage_amps[k]) / (stage_amps[k + 1] - stage_amps[k]);
            outn_delay = rising ? outn_rise_s[k] + share * (outn_rise_s[k + 1] - outn_rise_s[k])
                                : outn_fall_s[k] + share * (outn_fall_s[k + 1] - outn_fall_s[k]);
        end
    endfunction

    // ------------------------------------------------------------ network equations
    // State: coupling capacitor, X, integrating capacitor (ZERO less OUT) and
    // OUT. Inputs: the source voltage, a constant one that carries the core's
    // supply, and a current into X. That current carries the OUTN level
    // through its resistance and the balance branch's shift with the ends of
    // the replica's copy, so that the intervals need one input column for both.
    localparam integer STATES = 4;
    localparam integer SIZE   = 7;
    localparam integer CC = 0, X = 1, CI = 2, OUT = 3, VIN = 4, ONE = 5, INJECT = 6;

    // Feedback into Rdac: the DAC inverter while RUN is low, OUTN while it
    // is high, each with Q low and high
    localparam integer DAC_HIGH = 0, DAC_LOW = 1, OUTN_HIGH = 2, OUTN_LOW = 3;

    real node  [0:SIZE-1];
    real probe [0:SIZE-1];
    real slope [0:SIZE-1];

    // Derivatives of the state in probe[] with feedback source feedback and
    // OUT held at its rail when clamped
    task automatic equations(input integer feedback, input integer clamped);
        real g_source, g_bias, g_in, v_in, i_source, i_zero, i_feedback, i_balance, i_amp;
        begin
            g_source = 1.0 / rs;
            g_bias   = 1.0 / (rb + r_vmid);
            g_in     = 1.0 / rin;

            case (feedback)
                DAC_HIGH:  i_feedback = (dac_high_v * probe[ONE] - probe[X]) / dac_high_r;
                DAC_LOW:   i_feedback = (dac_low_v * probe[ONE] - probe[X]) / dac_low_r;
                OUTN_HIGH: i_feedback = -probe[X] / fb_high_r;
                default:   i_feedback = -probe[X] / fb_low_r;
            endcase

            v_in      = (g_source * (probe[VIN] - probe[CC]) + g_bias * vmid * probe[ONE] + g_in * probe[X])
                        / (g_source + g_bias + g_in);
            i_source  = g_source * (probe[VIN] - probe[CC] - v_in);
            i_zero    = (probe[X] - probe[CI] - probe[OUT]) / rz;
            i_balance = (bias_v * probe[ONE] - probe[X]) / bias_r;
            i_amp     = -gm * (probe[X] - vt * probe[ONE]) - gm / gain * (probe[OUT] - vt * probe[ONE]);

            slope[CC]    = cc > 0 ? i_source / cc : 0.0;
            slope[X]     = (g_in * (v_in - probe[X]) + i_feedback + i_balance + probe[INJECT] - i_zero) / c_x;
            slope[CI]    = i_zero / c_int;
            slope[OUT]   = clamped ? 0.0 : (i_zero + i_amp) / c_out;
            slope[VIN]    = 0.0;
            slope[ONE]    = 0.0;
            slope[INJECT] = 0.0;
        end
    endtask

    // ------------------------------------------------------------ matrix exponential
    // The network is linear between feedback edges, so each interval is
    // solved exactly by exp(M t) of the system augmented with its inputs.
    real system [0:SIZE*SIZE-1];
    real power  [0:SIZE*SIZE-1];
    real result [0:SIZE*SIZE-1];
    real work   [0:SIZE*SIZE-1];

    task automatic build_system(input integer feedback, input integer clamped);
        integer row, col;
        real offset [0:SIZE-1];
        begin
            for (row = 0; row < SIZE; row = row + 1) probe[row] = 0.0;
            equations(feedback, clamped);
            for (row = 0; row < SIZE; row = row + 1) offset[row] = slope[row];
            for (col = 0; col < SIZE; col = col + 1) begin
                for (row = 0; row < SIZE; row = row + 1) probe[row] = (row == col) ? 1.0 : 0.0;
                equations(feedback, clamped);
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
    // Keyed by feedback source, clamp and duration. A clocked run needs a
    // score of them, and a start from reset and the change to RUN a few more.
    localparam integer ENTRIES = 64;
    localparam integer BLOCK   = SIZE * SIZE;
    integer cached;
    integer cache_feedback [0:ENTRIES-1];
    integer cache_clamped [0:ENTRIES-1];
    real    cache_duration [0:ENTRIES-1];
    real    cache_matrix [0:ENTRIES*BLOCK-1];

    integer feedback_now; // the feedback source of the present interval
    integer clamp;        // 0 linear, -1 OUT at VSS, 1 OUT at VDD
    real    last_time;    // ns, the time of the state in node[]

    task automatic lookup(input integer feedback, input integer clamped, input real duration, output integer solution);
        integer entry, k;
        begin
            solution = -1;
            for (entry = 0; entry < cached; entry = entry + 1)
                if (cache_feedback[entry] == feedback && cache_clamped[entry] == clamped
                    && cache_duration[entry] - duration < 1e-16 && duration - cache_duration[entry] < 1e-16)
                    solution = entry;
            if (solution < 0) begin
                if (cached == ENTRIES) $fatal(1, "lulvox_loop: too many interval durations");
                build_system(feedback, clamped);
                exponential(duration);
                solution = cached;
                cache_feedback[cached] = feedback;
                cache_clamped[cached] = clamped;
                cache_duration[cached] = duration;
                for (k = 0; k < BLOCK; k = k + 1) cache_matrix[cached * BLOCK + k] = result[k];
                cached = cached + 1;
            end
        end
    endtask

    // Inputs over the present interval. Every level of the core follows its
    // supply, so the constant input carries the core's supply against the
    // nominal one.
    real ratio = 1.0;
    real fb_level = 0.0;
    real shift = 0.0;
    real inject = 0.0;

    // State after one interval of entry, with the source at u. The inputs'
    // part (drive) is formed once for a run of equal pieces.
    real drive [0:STATES-1];

    task automatic inputs_of(input integer entry, input real u);
        integer base;
        begin
            base = entry * BLOCK;
            drive[0] = cache_matrix[base + 4]  * u + cache_matrix[base + 5]  * ratio + cache_matrix[base + 6]  * inject;
            drive[1] = cache_matrix[base + 11] * u + cache_matrix[base + 12] * ratio + cache_matrix[base + 13] * inject;
            drive[2] = cache_matrix[base + 18] * u + cache_matrix[base + 19] * ratio + cache_matrix[base + 20] * inject;
            drive[3] = cache_matrix[base + 25] * u + cache_matrix[base + 26] * ratio + cache_matrix[base + 27] * inject;
        end
    endtask

    task automatic step(input integer entry);
        integer base;
        real s0, s1, s2, s3;
        begin
            base = entry * BLOCK;
            s0 = node[0]; s1 = node[1]; s2 = node[2]; s3 = node[3];
            node[0] = cache_matrix[base + 0]  * s0 + cache_matrix[base + 1]  * s1 + cache_matrix[base + 2]  * s2
                    + cache_matrix[base + 3]  * s3 + drive[0];
            node[1] = cache_matrix[base + 7]  * s0 + cache_matrix[base + 8]  * s1 + cache_matrix[base + 9]  * s2
                    + cache_matrix[base + 10] * s3 + drive[1];
            node[2] = cache_matrix[base + 14] * s0 + cache_matrix[base + 15] * s1 + cache_matrix[base + 16] * s2
                    + cache_matrix[base + 17] * s3 + drive[2];
            node[3] = cache_matrix[base + 21] * s0 + cache_matrix[base + 22] * s1 + cache_matrix[base + 23] * s2
                    + cache_matrix[base + 24] * s3 + drive[3];
            update_clamp();
        end
    endtask

    task automatic apply(input integer entry, input real u);
        begin
            inputs_of(entry, u);
            step(entry);
        end
    endtask

    // The linear intervals of a clocked period are looked up once, at the
    // first period of each kind, in these slots, one for each feedback
    // source. The stretch up to the comparator's reading is cut into pieces,
    // so that the first stage sees OUT as a chain of straight pieces: SHORT
    // pieces of SHORT_S while X and OUT settle after the feedback edge, then
    // LONG pieces.
    localparam integer SLOT_PRE   = 0;   // edge to feedback edge, at the source before it
    localparam integer SLOT_SHORT = 4;   // a short piece after an edge
    localparam integer SLOT_POST  = 8;   // a long piece up to the reading, after a feedback edge
    localparam integer SLOT_FULL  = 12;  // a long piece up to the reading, feedback unchanged
    localparam integer SLOT_END   = 16;  // reading to the next edge
    integer slot [0:19];

    // Pieces of equal duration in a row. A slot whose duration differs (the
    // period at which RUN changes) is looked up afresh and not kept.
    task automatic interval(input integer which, input integer feedback, input real duration, input real u,
                            input integer pieces);
        integer entry, piece, clamped;
        real out_before;
        begin
            piece = 0;
            while (duration > 0 && piece < pieces) begin
                clamped = clamp != 0;
                if (clamped)
                    lookup(feedback, 1, duration, entry);
                else begin
                    entry = slot[which + feedback];
                    if (entry < 0 || cache_duration[entry] != duration) begin
                        lookup(feedback, 0, duration, entry);
                        if (slot[which + feedback] < 0) slot[which + feedback] = entry;
                    end
                end
                inputs_of(entry, u);
                do begin
                    out_before = node[OUT];
                    step(entry);
                    first_stage(duration, out_before, node[OUT]);
                    piece = piece + 1;
                end while (piece < pieces && (clamp != 0) == clamped);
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

    // ------------------------------------------------------------ output stage, receiver and supplies
    // Every voltage is taken against the joined VSS and PGND. The cell's
    // negative terminal and the source's reference meet ground_ohm below it.
    //
    //   I_cell = s i + I_edge + LOGIC_A + I_vdd         the cell's current, s = +1 while Q is high
    //   VDDO   = vdd - (cell_ohm + ground_ohm) I_cell   VDDO and VDDD on the cell
    //   I_vdd  = (VDDO - VDD) / FILTER_OHM              or core_a with VDD on the cell
    //   C_f dVDD/dt = I_vdd - core_a                    C_f = filter_s / FILTER_OHM
    //   OUTN   = VDDO + ron_p i   (Q low)               ron_n i   (Q high)
    //   OUTP + OUTN = VDDO - s (ron_p - ron_n) i        where the replica's copy ends while the bridge runs
    //   s VDDO - (ron_p + ron_n) i = RECEIVER_OHM i + v_coil
    //   i = i_coil + v_coil / LOSS_OHM                  RECEIVER_H di_coil/dt = v_coil
    //   V_ground = ground_ohm I_cell                    the source is seen at vin - V_ground
    //
    // The cell's terms are linear in i, so each part of the period, before
    // and after the OUTN edge, is solved exactly for the coil, and the core
    // takes the part's means.
    real coil_a = 0.0;        // coil current
    real vdd_v;               // VDD at the core
    real part_amps;           // mean receiver current over the part
    real part_vddo;           // and the means that the core sees
    real part_ground;

    task automatic supplies(input integer feedback, input real duration, input real edge_amps);
        integer bridge, high;
        real series, open, drain, sign, coil_ohm, settled, tau, decay, coil_mean, filter_amps;
        begin
            bridge = feedback == OUTN_HIGH || feedback == OUTN_LOW;
            high = feedback == OUTN_LOW || feedback == DAC_LOW;
            sign = high ? 1.0 : -1.0;
            series = cell_ohm + ground_ohm;
            if (filter_s > 0) begin
                open  = (vdd - series * LOGIC_A + series * vdd_v / FILTER_OHM) / (1.0 + series / FILTER_OHM);
                drain = series / (1.0 + series / FILTER_OHM);
            end
            else begin
                open  = vdd - series * (LOGIC_A + core_a);
                drain = series;
            end
            open = open - drain * edge_amps;

            if (bridge) begin
                coil_ohm  = RECEIVER_OHM + ron_p + ron_n + drain;
                settled   = sign * open / coil_ohm;
                tau       = RECEIVER_H * (coil_ohm + LOSS_OHM) / (coil_ohm * LOSS_OHM);
                decay     = $exp(-duration / tau);
                coil_mean = settled + (coil_a - settled) * tau * (1.0 - decay) / duration;
                coil_a    = settled + (coil_a - settled) * decay;
                part_amps = coil_mean + (sign * open - coil_ohm * coil_mean) / (coil_ohm + LOSS_OHM);
            end
            else begin
                // The tristated bridge returns the coil's energy to VDDO
                // through the body diodes within about a microsecond.
                coil_a = 0.0;
                part_amps = 0.0;
            end

            part_vddo = open - drain * (bridge ? sign * part_amps : 0.0);
            if (filter_s > 0) begin
                filter_amps = (part_vddo - vdd_v) / FILTER_OHM;
                part_ground = ground_ohm * ((bridge ? sign * part_amps : 0.0) + edge_amps + LOGIC_A + filter_amps);
                vdd_v = vdd_v + (filter_amps * FILTER_OHM - core_a * FILTER_OHM) * duration / filter_s;
                ratio = vdd_v / vdd;
            end
            else begin
                part_ground = ground_ohm * ((bridge ? sign * part_amps : 0.0) + edge_amps + LOGIC_A + core_a);
                vdd_v = part_vddo;
                ratio = vdd_v / vdd;
            end

            fb_level = high ? ron_n * part_amps : part_vddo + ron_p * part_amps;
            if (bridge)
                shift = bias_bridge * (part_vddo - sign * (ron_p - ron_n) * part_amps - vdd * ratio);
            else
                shift = bias_vddo * (part_vddo - vdd * ratio);
            inject = shift / bias_r + (bridge ? fb_level / (high ? fb_low_r : fb_high_r) : 0.0);
        end
    endtask

    // Feedback current into X at the present inputs
    function automatic real feedback_current(input integer feedback);
        case (feedback)
            DAC_HIGH:  feedback_current = (dac_high_v * ratio - node[X]) / dac_high_r;
            DAC_LOW:   feedback_current = (dac_low_v * ratio - node[X]) / dac_low_r;
            OUTN_HIGH: feedback_current = (fb_level - node[X]) / fb_high_r;
            default:   feedback_current = (fb_level - node[X]) / fb_low_r;
        endcase
    endfunction

    // ------------------------------------------------------------ start from the reset operating point
    // The benches start from a DC point with Q held low, where OUT sits at a
    // rail. A long clamped interval settles every capacitor to that point.
    integer decision;

    initial begin : start
        integer k;
        // Wait one femtosecond, so the testbench has set its inputs before
        // the operating point is taken
        #0.000001;
        read_parameters();
        cached = 0;
        for (k = 0; k < 20; k = k + 1) slot[k] = -1;
        feedback_now = DAC_HIGH;
        bs = 1'b0;
        load_a = 0.0;
        vdd_v = vdd - (filter_s > 0 ? FILTER_OHM * core_a : 0.0);
        supplies(DAC_HIGH, period, 0.0);
        if (filter_s > 0) vdd_v = part_vddo - FILTER_OHM * core_a;
        supplies(DAC_HIGH, period, 0.0);
        for (k = 0; k < SIZE; k = k + 1) node[k] = 0.0;
        node[X] = vt;
        node[OUT] = 0.0;
        lookup(DAC_HIGH, 1, 1.0, k);
        apply(k, vin - part_ground);
        if (node[X] < vt) begin
            node[OUT] = vdd;
            apply(k, vin - part_ground);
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
    // At each rising edge Q takes the comparator's decision, and the feedback
    // follows after its own delay: the DAC inverter's while RUN is low, the
    // flip-flop's and the bridge's while it is high. The flip-flop sees S1 as
    // it was cmp_delay_s before the next edge. The whole period is solved at
    // its first edge, with the source held at the value that the testbench
    // set half a period before.
    //
    // The OUTN edge follows the coil current, so its delay differs from the
    // nominal one of the cached intervals. The difference moves the charge
    // (delay - nominal) (I_before - I_after) into X at the nominal edge, a
    // few ns against the network's time constants of some 30 ns and more.
    integer running = 0;
    integer bit_before = 0;

    always @(posedge clk) begin : clocked
        integer bit_now, bridge, feedback_next, piece;
        real edge_ns, noise, nominal, delay, u, current_before, out_before, charge, edge_amps;

        edge_ns = $realtime;
        if (edge_ns - last_time > 1e-6 || last_time - edge_ns > 1e-6) begin
            if (running || last_time > edge_ns)
                $fatal(1, "lulvox_loop: clock edge at %0.3f ns, the model expects a period of %g s", edge_ns, period);
            out_before = node[OUT];
            lookup(feedback_now, clamp != 0, (edge_ns - last_time) * 1e-9, piece);
            apply(piece, vin - part_ground);
            first_stage((edge_ns - last_time) * 1e-9, out_before, node[OUT]);
        end
        running = 1;
        out_v = node[OUT];
        noise = noise_v * $dist_normal(seed, 0, 1000000) / 1.0e6;

        bit_now = reset_b ? decision : 0;
        bs = bit_now;
        bridge = run && reset_b;
        feedback_next = (bridge ? OUTN_HIGH : DAC_HIGH) + bit_now;
        charge = 0.0;

        if (bit_now != bit_before) begin
            if (bridge) begin
                nominal = bit_now ? nominal_fall : nominal_rise;
                delay = bit_now ? q_rise_s + outn_delay(0, coil_a) : q_fall_s + outn_delay(1, coil_a);
            end
            else begin
                nominal = bit_now ? dac_fall_s : dac_rise_s;
                delay = nominal;
            end
            edge_amps = bridge ? edge_charge / (period - delay) : 0.0;

            // Before the edge, at the old level
            supplies(feedback_now, delay, 0.0);
            charge = charge + part_amps * delay;
            u = vin + noise - part_ground;
            interval(SLOT_PRE, feedback_now, nominal, u, 1);
            current_before = feedback_current(feedback_now);

            // After it
            supplies(feedback_next, period - delay, edge_amps);
            charge = charge + part_amps * (period - delay);
            u = vin + noise - part_ground;
            node[X] = node[X] + (delay - nominal) * (current_before - feedback_current(feedback_next)) / c_x;
            feedback_now = feedback_next;
            interval(SLOT_SHORT, feedback_now, SHORT_S, u, SHORT);
            interval(SLOT_POST, feedback_now, (period - cmp_delay_s - nominal - SHORT * SHORT_S) / LONG, u, LONG);
        end
        else begin
            supplies(feedback_next, period, 0.0);
            charge = part_amps * period;
            u = vin + noise - part_ground;
            feedback_now = feedback_next;
            interval(SLOT_SHORT, feedback_now, SHORT_S, u, SHORT);
            interval(SLOT_FULL, feedback_now, (period - cmp_delay_s - SHORT * SHORT_S) / LONG, u, LONG);
        end

        decision = (s1 > cmp_trip);
        interval(SLOT_END, feedback_now, cmp_delay_s, u, 1);
        bit_before = bit_now;
        load_a = charge / period;
        last_time = edge_ns + period * 1e9;
    end

    // Asynchronous reset of the flip-flop
    always @(negedge reset_b) begin
        bs = 1'b0;
        decision = 0;
    end

endmodule
