// argpulsetrim behavioural model

`timescale 1ps / 1fs

module argpulsetrim_model #(
    parameter string PARAMS = "build/model/params.txt"
) (
    input  logic       CLK,
    input  logic       SEND,
    input  logic       HOLD,
    input  logic       REF_EN,
    input  logic [3:0] TRIM,
    output real        v_c,
    output real        pulse_energy
);

    localparam int  GRID_MAX = 4096;
    localparam real R_LOAD = 50.0;
    localparam real P_ONE = 0.5;
    localparam real BIN_HZ = 1.0e6;
    localparam real BAND_LOW = 3.1e9;
    localparam real BAND_HIGH = 10.6e9;

    // Parameters of one corner, from the block runs
    real c_s;          // store capacitance seen by I_P (F)
    real t_lost;       // precharge time lost to the steering at each edge (s)
    real t_settle;     // reference settling to 1 % (s)
    real t_guard;      // stopped-clock guard of the driver (s)
    real v_high;       // V_C of the single pulses at 50 Mpps (V)
    real v_mid;        // V_C of the single pulses at 500 Mpps (V)
    real v_low;        // V_C of the single pulses at 1000 Mpps (V)
    real i_p [0:15];   // precharge current for each code (A)
    real f_first, f_step;
    int  points;

    // Spectra on the grid f_first + k f_step (V s):
    // H at v_high, v_mid and v_low for 1 V on the store, and the fixed pulses
    // that the switches add to a one (F1) and to a zero (F0), each the mean of both stores
    real h_high_re [0:GRID_MAX-1], h_high_im [0:GRID_MAX-1];
    real h_mid_re  [0:GRID_MAX-1], h_mid_im  [0:GRID_MAX-1];
    real h_low_re  [0:GRID_MAX-1], h_low_im  [0:GRID_MAX-1];
    real f1_re     [0:GRID_MAX-1], f1_im     [0:GRID_MAX-1];
    real f0_re     [0:GRID_MAX-1], f0_im     [0:GRID_MAX-1];

    // Read the parameter file, skipping comment lines
    initial begin : read_parameters
        int    file, count, index;
        string path, line, key;
        real   values [0:9];

        // Take the file from +model_params= where the bench gives one
        path = PARAMS;
        if ($value$plusargs("model_params=%s", path)) ;
        points = 0;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "argpulsetrim_model: cannot open %s", path);
        while ($fgets(line, file)) begin
            if (line.len() < 2 || line[0] == "#") continue;
            count = $sscanf(line, "%s", key);
            if (key == "c_s") count = $sscanf(line, "%s %g", key, c_s);
            else if (key == "t_lost") count = $sscanf(line, "%s %g", key, t_lost);
            else if (key == "t_settle") count = $sscanf(line, "%s %g", key, t_settle);
            else if (key == "t_guard") count = $sscanf(line, "%s %g", key, t_guard);
            else if (key == "v_high") count = $sscanf(line, "%s %g", key, v_high);
            else if (key == "v_mid") count = $sscanf(line, "%s %g", key, v_mid);
            else if (key == "v_low") count = $sscanf(line, "%s %g", key, v_low);
            else if (key == "i_p") begin
                count = $sscanf(line, "%s %d %g", key, index, values[0]);
                if (count != 3 || index < 0 || index > 15) $fatal(1, "argpulsetrim_model: bad line '%s'", line);
                i_p[index] = values[0];
                count = 2;
            end else if (key == "grid") begin
                count = $sscanf(line, "%s %g %g", key, f_first, f_step);
                if (count != 3) $fatal(1, "argpulsetrim_model: bad line '%s'", line);
                count = 2;
            end else if (key == "g") begin
                count = $sscanf(line, "%s %g %g %g %g %g %g %g %g %g %g", key, values[0], values[1], values[2],
                                values[3], values[4], values[5], values[6], values[7], values[8], values[9]);
                if (count != 11 || points >= GRID_MAX) $fatal(1, "argpulsetrim_model: bad line '%s'", line);
                h_high_re[points] = values[0];
                h_high_im[points] = values[1];
                h_mid_re[points]  = values[2];
                h_mid_im[points]  = values[3];
                h_low_re[points]  = values[4];
                h_low_im[points]  = values[5];
                f1_re[points]     = values[6];
                f1_im[points]     = values[7];
                f0_re[points]     = values[8];
                f0_im[points]     = values[9];
                points++;
                count = 2;
            end else $fatal(1, "argpulsetrim_model: unknown key '%s' in %s", key, path);
            if (count != 2) $fatal(1, "argpulsetrim_model: bad line '%s'", line);
        end
        $fclose(file);
        if (points < 2 || !(c_s > 0.0) || !(v_high > v_mid) || !(v_mid > v_low))
            $fatal(1, "argpulsetrim_model: %s is incomplete", path);
    end

    // Store voltage after a precharge of one symbol
    //   V_C = I_P(code) (T_b - t_lost) / C_S
    function automatic real store_voltage(input real period, input int code);
        return i_p[code] * (period - t_lost) / c_s;
    endfunction

    // One component of a spectrum at f, interpolated on the grid
    //   part 0..9: Re/Im of H_high, H_mid, H_low, F1, F0
    function automatic real grid_value(input int part, input real f);
        real position, weight, below, above;
        int  k;
        position = (f - f_first) / f_step;
        if (position < 0.0 || position > points - 1) return 0.0;
        k = $rtoi(position);
        if (k > points - 2) k = points - 2;
        weight = position - k;
        case (part)
            0: begin below = h_high_re[k]; above = h_high_re[k + 1]; end
            1: begin below = h_high_im[k]; above = h_high_im[k + 1]; end
            2: begin below = h_mid_re[k];  above = h_mid_re[k + 1];  end
            3: begin below = h_mid_im[k];  above = h_mid_im[k + 1];  end
            4: begin below = h_low_re[k];  above = h_low_re[k + 1];  end
            5: begin below = h_low_im[k];  above = h_low_im[k + 1];  end
            6: begin below = f1_re[k];     above = f1_re[k + 1];     end
            7: begin below = f1_im[k];     above = f1_im[k + 1];     end
            8: begin below = f0_re[k];     above = f0_re[k + 1];     end
            default: begin below = f0_im[k]; above = f0_im[k + 1]; end
        endcase
        return below + weight * (above - below);
    endfunction

    // Pulse spectra, part 0..3: Re G1, Im G1, Re G0, Im G0
    //   H(f; V_C) piecewise linear in V_C through H_low at v_low, H_mid at v_mid and H_high at
    //   v_high, held at the end values outside [v_low, v_high]:
    //     H = H_low + (H_mid - H_low) x,   x = (V_C - v_low) / (v_mid - v_low)    for V_C < v_mid
    //     H = H_mid + (H_high - H_mid) x,  x = (V_C - v_mid) / (v_high - v_mid)   otherwise
    //   G1 = V_C H(f; V_C) + F1,  G0 = F0
    function automatic real pulse(input int part, input real f, input real v);
        real x, below, above;
        int  lower, upper;
        if (v < v_mid) begin
            x = (v - v_low) / (v_mid - v_low);
            lower = 4;
            upper = 2;
        end else begin
            x = (v - v_mid) / (v_high - v_mid);
            lower = 2;
            upper = 0;
        end
        if (x < 0.0) x = 0.0;
        if (x > 1.0) x = 1.0;
        case (part)
            0, 1: begin
                below = grid_value(lower + part, f);
                above = grid_value(upper + part, f);
                return v * (below + x * (above - below)) + grid_value(6 + part, f);
            end
            2: return grid_value(8, f);
            default: return grid_value(9, f);
        endcase
    endfunction

    // OOK power in the 1 MHz bin of the line at f = n / T_b (W)
    //   line:       2 |(1-p) G0 + p G1|^2 / (R_L T_b^2)
    //   continuous: 2 p (1-p) |G1 - G0|^2 / (R_L T_b), times the bin
    function automatic real bin_power(input real f, input real period, input real v);
        real mean_re, mean_im, step_re, step_im;
        mean_re = (1.0 - P_ONE) * pulse(2, f, v) + P_ONE * pulse(0, f, v);
        mean_im = (1.0 - P_ONE) * pulse(3, f, v) + P_ONE * pulse(1, f, v);
        step_re = pulse(0, f, v) - pulse(2, f, v);
        step_im = pulse(1, f, v) - pulse(3, f, v);
        return 2.0 * (mean_re * mean_re + mean_im * mean_im) / (R_LOAD * period * period)
             + 2.0 * P_ONE * (1.0 - P_ONE) * (step_re * step_re + step_im * step_im) / (R_LOAD * period) * BIN_HZ;
    endfunction

    // PSD peak in 3.1 to 10.6 GHz (dBm/MHz, 0 dBi) at a PRR and a code
    function automatic real psd_peak_dbm(input real period, input int code);
        real v, best, power;
        int  n;
        v = store_voltage(period, code);
        best = 0.0;
        for (n = $rtoi($ceil((BAND_LOW - BIN_HZ / 2) * period)); n / period <= BAND_HIGH + BIN_HZ / 2; n++) begin
            power = bin_power(n / period, period, v);
            if (power > best) best = power;
        end
        return 10.0 * $log10(best / 1.0e-3);
    endfunction

    // Energy that a one adds over a zero at the antenna (J)
    //   E = (2 / R_L) sum |G1 - G0|^2 df over the grid
    function automatic real energy(input real v);
        real sum, step_re, step_im;
        int  k;
        sum = 0.0;
        for (k = 0; k < points; k++) begin
            step_re = pulse(0, f_first + k * f_step, v) - pulse(2, f_first + k * f_step, v);
            step_im = pulse(1, f_first + k * f_step, v) - pulse(3, f_first + k * f_step, v);
            sum += step_re * step_re + step_im * step_im;
        end
        return 2.0 / R_LOAD * sum * f_step;
    endfunction

    // Clocked port: one pulse energy per symbol
    real i_start, i_target, t_change;
    real charge, t_charged, t_start, last_edge;
    bit  charging;

    function automatic real now();
        return $realtime * 1.0e-12;
    endfunction

    // Reference current, settling as one pole to 1 % in t_settle
    //   I(t) = I_target + (I_start - I_target) exp(-(t - t_change) / tau)
    function automatic real tau();
        return t_settle / $ln(100.0);
    endfunction

    function automatic real charge_between(input real t0, input real t1);
        return i_target * (t1 - t0) + (i_start - i_target) * tau()
             * ($exp(-(t0 - t_change) / tau()) - $exp(-(t1 - t_change) / tau()));
    endfunction

    // Bring the running precharge up to now
    task automatic accumulate();
        real from;
        from = (t_charged > t_start) ? t_charged : t_start;
        if (charging && now() > from) begin
            charge += charge_between(from, now());
            t_charged = now();
        end
    endtask

    initial begin
        i_start = 0.0;
        i_target = 0.0;
        t_change = 0.0;
        charge = 0.0;
        t_charged = 0.0;
        t_start = 0.0;
        last_edge = -1.0;
        charging = 0;
        v_c = 0.0;
        pulse_energy = 0.0;
    end

    // Follow the trim code and the enable
    always @(TRIM or REF_EN) begin
        accumulate();
        i_start = i_target + (i_start - i_target) * $exp(-(now() - t_change) / tau());
        t_change = now();
        i_target = (REF_EN === 1'b1 && !$isunknown(TRIM)) ? i_p[TRIM] : 0.0;
    end

    // HOLD dumps the store and sends I_P away
    always @(HOLD) begin
        accumulate();
        charge = 0.0;
        charging = (HOLD === 1'b0);
        if (charging) begin
            t_start = (last_edge >= 0.0 && last_edge + t_lost > now()) ? last_edge + t_lost : now();
            t_charged = t_start;
        end
    end

    // Fire at each rising edge, and start the other store's precharge
    always @(posedge CLK) begin
        accumulate();
        if (SEND === 1'b1 && HOLD === 1'b0 && charging && last_edge >= 0.0 && now() - last_edge <= t_guard) begin
            v_c = charge / c_s;
            pulse_energy = energy(v_c);
        end else begin
            v_c = 0.0;
            pulse_energy = 0.0;
        end
        last_edge = now();
        charge = 0.0;
        charging = (HOLD === 1'b0);
        t_start = now() + t_lost;
        t_charged = t_start;
    end

endmodule
