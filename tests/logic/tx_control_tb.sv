// Transmitter control testbench
`timescale 1ns / 1ps

module tx_control_tb;

    localparam real PERIOD = 1.0;
    localparam real QUARTER = PERIOD / 4.0;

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

    int passed = 0;
    int failed = 0;
    bit watching = 0;
    logic sampled;

    tx_control dut (
        .CLK(CLK), .DATA(DATA), .EN(EN), .RESET_N(RESET_N),
        .TRIM_WE(TRIM_WE), .TRIM_D(TRIM_D),
        .SEND(SEND), .HOLD(HOLD), .TRIM(TRIM), .REF_EN(REF_EN)
    );

    task automatic check(input bit condition, input string message);
        if (condition) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL at %0t ps: %s (SEND=%b HOLD=%b TRIM=%b REF_EN=%b)",
                     $time, message, SEND, HOLD, TRIM, REF_EN);
        end
    endtask

    // Flag SEND edges outside the high clock phase, since the driver's
    // latch is transparent while CLK is low
    always @(SEND)
        if (watching && EN === 1'b1 && RESET_N === 1'b1)
            check(CLK === 1'b1, "SEND changed while CLK was low");

    // Run one clock period and check SEND in both phases
    task automatic cycle(input logic next_data);
        logic previous;
        previous = SEND;
        sampled = DATA;
        CLK = 1'b1;
        #(QUARTER);
        if (EN === 1'b1 && RESET_N === 1'b1)
            check(SEND === sampled, "SEND takes DATA at the rising edge");
        #(QUARTER);
        CLK = 1'b0;
        #(QUARTER);
        if (EN === 1'b1 && RESET_N === 1'b1)
            check(SEND === sampled, "SEND holds DATA of the last rising edge through the low phase");
        else
            check(SEND === 1'b0, "SEND cleared while disabled");
        DATA = next_data;
        #(QUARTER);
    endtask

    task automatic write_trim(input logic [3:0] code);
        TRIM_D = code;
        #(QUARTER);
        TRIM_WE = 1'b1;
        #(QUARTER);
        TRIM_WE = 1'b0;
        #(QUARTER);
    endtask

    task automatic reset_pulse();
        RESET_N = 1'b0;
        #(PERIOD);
        RESET_N = 1'b1;
        #(QUARTER);
    endtask

    int unknowns;
    logic [6:0] outputs;
    logic [15:0] pattern;
    integer seed = 11;

    initial begin
        // Assert reset with every other input unknown
        $display("tx_control_tb: reset with unknown inputs");
        {CLK, DATA, EN, TRIM_WE, TRIM_D, RESET_N} = 'x;
        #(PERIOD);
        RESET_N = 1'b0;
        #(PERIOD);
        outputs = {SEND, HOLD, TRIM, REF_EN};
        unknowns = 0;
        foreach (outputs[i])
            if ($isunknown(outputs[i]))
                unknowns++;
        $display("reset_unknowns = %0d", unknowns);
        check(unknowns == 0, "every output known under reset");
        check(TRIM === 4'b1000, "TRIM resets to 8");
        check(HOLD === 1'b1 && SEND === 1'b0 && REF_EN === 1'b0, "reset values of HOLD, SEND, REF_EN");

        // Check REF_EN with the clock stopped
        $display("tx_control_tb: reference enable");
        {CLK, DATA, TRIM_WE, TRIM_D} = '0;
        for (int code = 0; code < 4; code++) begin
            {EN, RESET_N} = code[1:0];
            #(QUARTER);
            check(REF_EN === (EN & RESET_N), $sformatf("REF_EN for EN=%b RESET_N=%b", EN, RESET_N));
            check(HOLD === 1'b1, "HOLD high before the first trim write");
        end

        // Keep HOLD high until a trim write arrives
        $display("tx_control_tb: hold release");
        EN = 1'b1;
        reset_pulse();
        watching = 1;
        for (int count = 0; count < 4; count++) begin
            cycle(1'b0);
            check(HOLD === 1'b1, "HOLD high while no trim is written");
        end
        write_trim(4'b0101);
        check(TRIM === 4'b0101, "TRIM loads on TRIM_WE");
        check(HOLD === 1'b1, "HOLD waits for a rising CLK edge after the trim write");
        CLK = 1'b1;
        #(QUARTER);
        check(HOLD === 1'b0, "HOLD released by the first rising CLK edge");
        #(QUARTER);
        CLK = 1'b0;
        #(PERIOD / 2.0);

        // Check the trim register
        $display("tx_control_tb: trim register");
        TRIM_D = 4'b0011;
        #(QUARTER);
        check(TRIM === 4'b0101, "TRIM ignores TRIM_D without a write");
        write_trim(4'b1110);
        check(TRIM === 4'b1110, "TRIM takes a second write");
        check(HOLD === 1'b0, "HOLD stays low on a further write");

        // Send a symbol pattern
        $display("tx_control_tb: symbol pattern");
        pattern = 16'b1011_0011_1000_1101;
        DATA = pattern[15];
        for (int bit_index = 14; bit_index >= -1; bit_index--)
            cycle(bit_index >= 0 ? pattern[bit_index] : 1'b0);
        for (int count = 0; count < 32; count++)
            cycle(1'($random(seed)));

        // Clear a one with EN falling in the high phase
        $display("tx_control_tb: enable drop with the clock high");
        DATA = 1'b1;
        cycle(1'b1);
        check(SEND === 1'b1, "SEND high before the enable drop");
        CLK = 1'b1;
        #(QUARTER);
        EN = 1'b0;
        #(QUARTER / 2.0);
        check(SEND === 1'b0, "SEND cleared at once by EN low");
        check(HOLD === 1'b1, "HOLD set at once by EN low");
        check(REF_EN === 1'b0, "REF_EN low with EN low");
        #(QUARTER / 2.0);
        CLK = 1'b0;
        #(PERIOD / 2.0);
        for (int count = 0; count < 3; count++)
            cycle(1'b1);

        // Restart with the clock stopped and check no stale one appears
        $display("tx_control_tb: restart after a pause");
        #(3 * PERIOD);
        DATA = 1'b0;
        EN = 1'b1;
        #(QUARTER);
        check(SEND === 1'b0, "no retained one after EN rises");
        check(HOLD === 1'b1, "HOLD high until the first CLK edge after EN");
        check(REF_EN === 1'b1, "REF_EN high before clocking starts");
        cycle(1'b1);
        check(HOLD === 1'b0, "HOLD released after restart");
        check(SEND === 1'b0, "first symbol after restart is the new DATA");
        cycle(1'b0);
        check(SEND === 1'b1, "SEND follows DATA after restart");

        // Clear a one with EN falling in the low phase
        $display("tx_control_tb: enable drop with the clock low");
        cycle(1'b1);
        cycle(1'b1);
        check(SEND === 1'b1, "SEND high before the enable drop");
        EN = 1'b0;
        #(QUARTER / 2.0);
        check(SEND === 1'b0, "SEND cleared by EN low in the low phase");
        EN = 1'b1;
        #(QUARTER / 2.0);
        check(SEND === 1'b0, "SEND stays low when EN returns in the low phase");
        cycle(1'b0);
        check(SEND === 1'b1, "next symbol is sent after the pause");

        // Reset drops the trim code and blocks transmission again
        $display("tx_control_tb: reset after operation");
        reset_pulse();
        check(TRIM === 4'b1000, "TRIM back to 8 after reset");
        check(SEND === 1'b0, "SEND cleared by reset");
        for (int count = 0; count < 3; count++) begin
            cycle(1'b1);
            check(HOLD === 1'b1, "HOLD high after reset until a trim write");
        end
        write_trim(4'b0111);
        cycle(1'b0);
        check(HOLD === 1'b0 && TRIM === 4'b0111, "HOLD released and TRIM loaded after reset");

        watching = 0;
        // Leave the verdict to run_tb.sh, which adds up every testbench
        $display("tx_control: %0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
