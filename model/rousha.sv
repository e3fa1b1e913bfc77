// ---------------------------------------------------------------
// rousha.sv  real-number model of the sample-and-hold
// ---------------------------------------------------------------
// The parameters come from block simulations of the same corner, read at
// time zero from the file named by +params=FILE. Every voltage below is
// differential unless its name ends in _p or _n.

`timescale 1ps/1fs

module rousha #(
    parameter real STEP = 10.0,               // integration step, ps
    parameter int  TABLE = 160                // largest table length
) (
    input  logic clk,                         // high in hold
    input  real  inp,
    input  real  inn,
    output real  outp,
    output real  outn,
    output logic p1n                          // falls when the next stage keeps its sample
);

    // ---------------------------------------------------------------- parameters
    real vcm;                                 // common-mode reference, V
    real source;                              // driver's source resistance, ohm
    real delay_p2e, delay_p1;                 // from clk rising, ps
    real delay_p1n, delay_p2;                 // from clk falling, ps
    real gain;                                // Cs/Cf with its wiring
    real beta;                                // hold feedback factor
    real tau;                                 // closed-loop time constant, ps
    real slew;                                // differential slew rate, V/ps
    real reset_level;                         // output while sampling, V
    real share;                               // next-stage charge share at hold start
    real noise;                               // full output noise, V rms
    int  seed;

    // S1 into Cs, each side: level, series resistance, plate capacitance
    int  s1_points;
    real s1_level[TABLE], s1_r_p[TABLE], s1_c_p[TABLE], s1_r_n[TABLE], s1_c_n[TABLE];

    // op-amp static transfer: output against its input, offset removed
    int  static_points;
    real static_out[TABLE], static_in[TABLE];

    // kept transfer at DC: the part of the kept value that neither Cs/Cf
    // nor the op-amp's curve gives (S2's charge, the next stage's own
    // charge as p1n opens, offset)
    int  transfer_points;
    real transfer_level[TABLE], transfer_residual[TABLE];

    // memory: the part of the previous kept value that the output still
    // carries as the next stage keeps it (the op-amp's slow settling tail
    // beyond tau), against the output level
    int  memory_points;
    real memory_level[TABLE], memory_part[TABLE];

    // ---------------------------------------------------------------- state
    typedef enum {TRACK, FROZEN, HOLD, RESET} phase_t;
    phase_t phase;
    real    plate_p, plate_n;                 // Cs input plates
    real    sampled;                          // plates at the p2e edge
    real    target;                           // charge-conservation output
    real    settled;                          // with the op-amp's static error
    real    out;                              // op-amp output
    real    kept;                             // next stage's frozen charge, as a voltage
    realtime rise_at, fall_at;

    // ---------------------------------------------------------------- tables
    function automatic real interpolate(input real x, input int count, input real xs[TABLE], input real ys[TABLE]);
        int k;
        if (x <= xs[0]) return ys[0];
        if (x >= xs[count - 1]) return ys[count - 1];
        for (k = 1; k < count - 1 && xs[k] < x; k++) ;
        return ys[k - 1] + (ys[k] - ys[k - 1]) * (x - xs[k - 1]) / (xs[k] - xs[k - 1]);
    endfunction

    task automatic load(input string path);
        int    file, count;
        string key;
        real   value, a, b, c, d, e;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "rousha: cannot open %s", path);
        s1_points = 0;
        static_points = 0;
        transfer_points = 0;
        memory_points = 0;
        while (!$feof(file)) begin
            count = $fscanf(file, "%s", key);
            if (count != 1) break;
            if (key == "s1") begin
                if ($fscanf(file, "%g %g %g %g %g\n", a, b, c, d, e) != 5) $fatal(1, "rousha: short s1 line");
                if (s1_points == TABLE) $fatal(1, "rousha: s1 table longer than %0d", TABLE);
                s1_level[s1_points] = a;
                s1_r_p[s1_points] = b;
                s1_c_p[s1_points] = c;
                s1_r_n[s1_points] = d;
                s1_c_n[s1_points] = e;
                s1_points++;
            end else if (key == "static") begin
                if ($fscanf(file, "%g %g\n", a, b) != 2) $fatal(1, "rousha: short static line");
                if (static_points == TABLE) $fatal(1, "rousha: static table longer than %0d", TABLE);
                static_out[static_points] = a;
                static_in[static_points] = b;
                static_points++;
            end else if (key == "transfer") begin
                if ($fscanf(file, "%g %g\n", a, b) != 2) $fatal(1, "rousha: short transfer line");
                if (transfer_points == TABLE) $fatal(1, "rousha: transfer table longer than %0d", TABLE);
                transfer_level[transfer_points] = a;
                transfer_residual[transfer_points] = b;
                transfer_points++;
            end else if (key == "memory") begin
                if ($fscanf(file, "%g %g\n", a, b) != 2) $fatal(1, "rousha: short memory line");
                if (memory_points == TABLE) $fatal(1, "rousha: memory table longer than %0d", TABLE);
                memory_level[memory_points] = a;
                memory_part[memory_points] = b;
                memory_points++;
            end else begin
                if ($fscanf(file, "%g\n", value) != 1) $fatal(1, "rousha: no value for %s", key);
                case (key)
                    "vcm":          vcm = value;
                    "source_ohm":   source = value;
                    "delay_p2e_ps": delay_p2e = value;
                    "delay_p1_ps":  delay_p1 = value;
                    "delay_p1n_ps": delay_p1n = value;
                    "delay_p2_ps":  delay_p2 = value;
                    "gain":         gain = value;
                    "beta":         beta = value;
                    "tau_ps":       tau = value;
                    "slew_v_per_us": slew = value * 1e-6;
                    "reset_v":      reset_level = value;
                    "share":        share = value;
                    "noise_vrms":   noise = value;
                    "seed":         seed = int'(value);
                    default:        $fatal(1, "rousha: unknown parameter %s", key);
                endcase
            end
        end
        $fclose(file);
        if (s1_points < 2 || static_points < 2 || transfer_points < 2 || memory_points < 2)
            $fatal(1, "rousha: %s lacks a table", path);
    endtask

    // ---------------------------------------------------------------- equations
    // Tracking: each plate follows its input through the source and S1,
    // exact for an input held over one step (RC low-pass).
    function automatic real track(input real plate, input real level, input real r, input real c);
        return level + (plate - level) * $exp(-STEP / ((source + r) * c * 1e12));
    endfunction

    // Static error: the summing-node voltage that holds the output at v,
    // seen through the feedback factor (v = target - vin(v)/beta), solved
    // by fixed-point iteration because vin/beta is about 1e-3 of v.
    function automatic real static_solution(input real goal);
        real v;
        v = goal;
        repeat (8) v = goal - interpolate(v, static_points, static_out, static_in) / beta;
        return v;
    endfunction

    // Settling: first order with the closed-loop time constant, its step
    // limited by the slew rate.
    function automatic real settle(input real v, input real final_value);
        real move, limit;
        move = (final_value - v) * (1.0 - $exp(-STEP / tau));
        limit = slew * STEP;
        if (move > limit) move = limit;
        if (move < -limit) move = -limit;
        return v + move;
    endfunction

    // Noise: one draw a sample, $dist_normal in micro-units of the rms
    function automatic real draw();
        return noise * real'($dist_normal(seed, 0, 1000000)) * 1e-6;
    endfunction

    // ---------------------------------------------------------------- phases
    always @(posedge clk) rise_at = $realtime;
    always @(negedge clk) fall_at = $realtime;

    initial begin
        string path;
        if (!$value$plusargs("params=%s", path)) $fatal(1, "rousha: no +params=FILE");
        load(path);
        phase = RESET;
        plate_p = vcm;
        plate_n = vcm;
        out = reset_level;
        kept = 0.0;
        p1n = 1'b0;
        rise_at = -1.0e9;
        fall_at = -1.0e9;

        forever begin
            #(STEP);
            case (phase)

                // S1 closed, S2 closed: plates track, output at its reset level
                TRACK: begin
                    plate_p = track(plate_p, inp, interpolate(inp, s1_points, s1_level, s1_r_p),
                                    interpolate(inp, s1_points, s1_level, s1_c_p));
                    plate_n = track(plate_n, inn, interpolate(inn, s1_points, s1_level, s1_r_n),
                                    interpolate(inn, s1_points, s1_level, s1_c_n));
                    if (rise_at > fall_at && $realtime >= rise_at + delay_p2e) begin
                        // S2 opens: the charge on the summing nodes is frozen
                        sampled = plate_p - plate_n;
                        target = gain * sampled
                               + interpolate(sampled, transfer_points, transfer_level, transfer_residual) + draw();
                        settled = static_solution(target);
                        phase = FROZEN;
                    end
                end

                // S4, S5 and the next stage's input switch close
                FROZEN: begin
                    if ($realtime >= rise_at + delay_p1) begin
                        out = reset_level + share * (kept - reset_level);
                        plate_p = 0.5 * (plate_p + plate_n);
                        plate_n = plate_p;
                        p1n = 1'b1;
                        phase = HOLD;
                    end
                end

                // the next stage keeps the settled output as p1n opens,
                // with the memory's part of the previous kept value
                HOLD: begin
                    out = settle(out, settled);
                    if (fall_at > rise_at && $realtime >= fall_at + delay_p1n) begin
                        out = out + interpolate(out, memory_points, memory_level, memory_part) * (kept - out);
                        kept = out;
                        p1n = 1'b0;
                        phase = RESET;
                    end
                end

                // S2 closes the op-amp in unity feedback before S1 tracks
                RESET: begin
                    if (fall_at > rise_at && $realtime >= fall_at + delay_p2) begin
                        out = reset_level;
                        phase = TRACK;
                    end
                end

            endcase
            outp = vcm + 0.5 * out;
            outn = vcm - 0.5 * out;
        end
    end

endmodule
