// Transmitter control with the macro model
`timescale 1ns / 1ps

module tx_control_model_tb;

    localparam real FAST = 1.0;
    localparam real SLOW = 5.0;
    localparam real LAUNCH = 0.1;
    localparam real STOP = 100.0;
    localparam real VOLTAGE_TOLERANCE = 0.01;
    // Energy goes about as V_C squared, so 1 % on V_C allows 2 % here
    localparam real ENERGY_TOLERANCE = 0.02;
    localparam real OVERSHOOT = 0.01;

    logic       CLK;
    logic       DATA;
    logic       EN;
    logic       RESET_N;
    logic       TRIM_WE;
    logic [3:0] TRIM_D;
    wire        SEND;
    wire        HOLD;
    wire  [3:0] TRIM;
    wire        REF_EN;
    real        v_c;
    real        pulse_energy;

    int  passed = 0;
    int  failed = 0;
    int  edge_count = 0;
    real fired_voltage;
    real fired_energy;
    real cached_voltage = -1.0;
    real cached_energy;

    tx_control dut (
        .CLK(CLK), .DATA(DATA), .EN(EN), .RESET_N(RESET_N),
        .TRIM_WE(TRIM_WE), .TRIM_D(TRIM_D),
        .SEND(SEND), .HOLD(HOLD), .TRIM(TRIM), .REF_EN(REF_EN)
    );

    argpulsetrim_model model (
        .CLK(CLK), .SEND(SEND), .HOLD(HOLD), .REF_EN(REF_EN), .TRIM(TRIM),
        .v_c(v_c), .pulse_energy(pulse_energy)
    );

    task automatic check(input bit condition, input string message);
        if (condition) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL at %.3f ns, edge %0d: %s", $realtime, edge_count, message);
        end
    endtask

    // The driver's latch is transparent while CLK is low and holds SEND from
    // the rising edge, so SEND must not move in the low phase
    always @(SEND)
        if (EN === 1'b1 && RESET_N === 1'b1 && CLK === 1'b0)
            check(1'b0, $sformatf("SEND moved to %b in the low phase, where the driver's latch is open", SEND));

    // Run one symbol from the middle of a low phase to the middle of the next.
    // The model reports the pulse of the rising edge, which carries the symbol
    // launched two edges before.
    task automatic symbol(input real period, input logic next_bit);
        #(period / 4.0);
        CLK = 1'b1;
        edge_count++;
        #(LAUNCH);
        DATA = next_bit;
        fired_voltage = v_c;
        fired_energy = pulse_energy;
        #(period / 2.0 - LAUNCH);
        CLK = 1'b0;
        #(period / 4.0);
    endtask

    task automatic write_trim(input logic [3:0] code);
        TRIM_D = code;
        TRIM_WE = 1'b1;
        #(LAUNCH);
        TRIM_WE = 1'b0;
    endtask

    function automatic real relative_error(input real value, input real target);
        return (value - target) / target;
    endfunction

    function automatic real expected_energy(input real voltage);
        if (voltage != cached_voltage) begin
            cached_voltage = voltage;
            cached_energy = model.energy(voltage);
        end
        return cached_energy;
    endfunction

    // Compare the pulse of the last edge with a steady one at the present code
    task automatic expect_pulse(input real period, input string label);
        real voltage, energy;
        voltage = model.store_voltage(period * 1.0e-9, TRIM);
        energy = expected_energy(voltage);
        check($abs(relative_error(fired_voltage, voltage)) <= VOLTAGE_TOLERANCE,
              $sformatf("%s: V_C %.4f mV, expected %.4f mV at code %0d", label, fired_voltage * 1.0e3,
                        voltage * 1.0e3, TRIM));
        check($abs(relative_error(fired_energy, energy)) <= ENERGY_TOLERANCE,
              $sformatf("%s: energy %.4g J, expected %.4g J", label, fired_energy, energy));
    endtask

    task automatic expect_none(input string label);
        check(fired_energy == 0.0 && fired_voltage == 0.0,
              $sformatf("%s: pulse with V_C %.4f mV and %.4g J where none is due", label, fired_voltage * 1.0e3,
                        fired_energy));
    endtask

    // Send zeros until the reference has settled well past 1 %
    task automatic settle(input real period);
        int count;
        count = $rtoi($ceil(2.0 * model.t_settle * 1.0e9 / period));
        for (int index = 0; index < count; index++)
            symbol(period, 1'b0);
    endtask

    // Send one, then two zeros, and keep the pulse of the one
    task automatic measure(input real period, output real voltage, output real energy);
        symbol(period, 1'b1);
        symbol(period, 1'b0);
        symbol(period, 1'b0);
        voltage = fired_voltage;
        energy = fired_energy;
    endtask

    // Send 127 bits of PRBS7 and judge each edge against the bit two launches back
    task automatic send_prbs(input real period);
        logic [6:0] state = 7'h7f;
        logic [126:0] bits;
        for (int index = 0; index < 127; index++) begin
            bits[index] = state[6] ^ state[5];
            state = {state[5:0], bits[index]};
        end
        symbol(period, 1'b0);
        symbol(period, 1'b0);
        for (int index = 0; index < 129; index++) begin
            symbol(period, index < 127 ? bits[index] : 1'b0);
            if (index >= 2) begin
                if (bits[index - 2])
                    expect_pulse(period, $sformatf("PRBS bit %0d", index - 2));
                else
                    expect_none($sformatf("PRBS bit %0d", index - 2));
            end
        end
    endtask

    task automatic trim_step(input logic [3:0] code, inout real voltage, inout real energy);
        real ratio, new_voltage, new_energy, target;
        int  old_code;
        old_code = TRIM;
        write_trim(code);
        check(TRIM === code, $sformatf("TRIM loads code %0d", code));
        settle(FAST);
        measure(FAST, new_voltage, new_energy);
        ratio = model.i_p[code] / model.i_p[old_code];
        check($abs(relative_error(new_voltage / voltage, ratio)) <= VOLTAGE_TOLERANCE,
              $sformatf("V_C ratio %.4f from code %0d to %0d, expected I_P ratio %.4f", new_voltage / voltage,
                        old_code, code, ratio));
        check((new_energy > energy) == (ratio > 1.0),
              $sformatf("energy moves with V_C from code %0d to %0d (%.4g J to %.4g J)", old_code, code, energy,
                        new_energy));
        target = model.energy(voltage * ratio);
        check($abs(relative_error(new_energy, target)) <= ENERGY_TOLERANCE,
              $sformatf("energy %.4g J at code %0d, expected %.4g J", new_energy, code, target));
        voltage = new_voltage;
        energy = new_energy;
    endtask

    real voltage, energy, steady, largest;
    int  hold_edges;

    initial begin
        {CLK, DATA, TRIM_WE, TRIM_D} = '0;
        EN = 1'b1;
        RESET_N = 1'b0;

        // Keep the store on hold after reset until a trim write
        $display("tx_control_model_tb: hold until a trim write");
        for (int index = 0; index < 4; index++)
            symbol(FAST, 1'b1);
        RESET_N = 1'b1;
        hold_edges = $rtoi($ceil(2.0 * model.t_settle * 1.0e9 / FAST));
        for (int index = 0; index < hold_edges; index++) begin
            symbol(FAST, 1'b1);
            expect_none("DATA high without a trim write");
        end

        // Release on the first edge after the write, and send from the next one
        $display("tx_control_model_tb: release by a trim write");
        write_trim(4'd8);
        symbol(FAST, 1'b1);
        expect_none("edge that releases HOLD");
        for (int index = 0; index < 8; index++) begin
            symbol(FAST, index < 6 ? 1'b1 : 1'b0);
            expect_pulse(FAST, "one after the trim write");
        end

        $display("tx_control_model_tb: PRBS at 1000 Mpps");
        send_prbs(FAST);

        $display("tx_control_model_tb: PRBS at 200 Mpps");
        send_prbs(SLOW);

        // Step the trim code and follow V_C and the energy
        $display("tx_control_model_tb: trim steps");
        settle(FAST);
        measure(FAST, voltage, energy);
        expect_pulse(FAST, "one at code 8");
        trim_step(4'd12, voltage, energy);
        trim_step(4'd3, voltage, energy);

        // Stop the clock in the low phase with a one latched
        $display("tx_control_model_tb: clock stop with a one latched");
        steady = expected_energy(model.store_voltage(FAST * 1.0e-9, TRIM));
        largest = 0.0;
        for (int index = 0; index < 4; index++)
            symbol(FAST, 1'b1);
        check(SEND === 1'b1, "one latched on SEND before the stop");
        #(STOP);
        for (int index = 0; index < 6; index++) begin
            symbol(FAST, index < 4 ? 1'b1 : 1'b0);
            if (fired_energy > largest)
                largest = fired_energy;
            check(fired_energy <= (1.0 + OVERSHOOT) * steady,
                  $sformatf("pulse of %.4g J after the stop, steady %.4g J", fired_energy, steady));
        end
        $display("tx_control_model_tb: largest pulse after the stop %.4f of the steady one", largest / steady);
        expect_pulse(FAST, "one after the stop");

        // Drop EN with ones on DATA, then raise it again
        $display("tx_control_model_tb: enable drop and return");
        for (int index = 0; index < 2; index++)
            symbol(FAST, 1'b1);
        EN = 1'b0;
        for (int index = 0; index < 8; index++) begin
            symbol(FAST, 1'b1);
            expect_none("DATA high with EN low");
        end
        EN = 1'b1;
        symbol(FAST, 1'b1);
        expect_none("first symbol after EN rises");
        for (int index = 0; index < 3; index++) begin
            symbol(FAST, 1'b1);
            check(fired_voltage > 0.0 && fired_energy > 0.0, "pulse for a one after EN returns");
        end

        $display("tx_control_model_tb: %0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
