// PSD peak of the model over PRR

`timescale 1ps / 1fs

module model_sweep;

    int    code, count, k;
    real   rate, low, high;

    logic       clk = 1'b0;
    logic [3:0] trim = 4'd8;
    real        v_c, pulse_energy;

    argpulsetrim_model model (
        .CLK(clk), .SEND(1'b0), .HOLD(1'b1), .REF_EN(1'b0), .TRIM(trim),
        .v_c(v_c), .pulse_energy(pulse_energy)
    );

    initial begin
        if (!$value$plusargs("code=%d", code)) $fatal(1, "model_sweep: +code= is missing");
        if (!$value$plusargs("count=%d", count)) count = 24;
        #1;

        // Sweep the PRR from 50 Mpps to 1 Gpps on a log scale, and 200 Mpps
        low = 0.0;
        high = -1.0e9;
        for (k = 0; k < count; k++) begin
            rate = 50.0e6 * $pow(20.0, k / (count - 1.0));
            report(rate);
        end
        report(200.0e6);
        $finish;
    end

    task automatic report(input real prr);
        real peak;
        peak = model.psd_peak_dbm(1.0 / prr, code);
        $display("model: prr_mpps %0.3f code %0d v_c_mv %0.4f psd_peak_dbm %0.4f", prr / 1.0e6, code,
                 model.store_voltage(1.0 / prr, code) * 1.0e3, peak);
    endtask

endmodule
