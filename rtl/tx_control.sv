// Transmitter control logic

module tx_control (
    input  logic       CLK,
    input  logic       DATA,
    input  logic       EN,
    input  logic       RESET_N,
    input  logic       TRIM_WE,
    input  logic [3:0] TRIM_D,
    output logic       SEND,
    output logic       HOLD,
    output logic [3:0] TRIM,
    output logic       REF_EN
);

    logic active;
    logic release_n;
    logic trim_loaded;

    // Gate the reference and the data path
    assign active = EN & RESET_N;
    assign REF_EN = active;

    // Load the trim code
    always_ff @(posedge TRIM_WE or negedge RESET_N)
        if (!RESET_N) begin
            TRIM        <= 4'b1000;
            trim_loaded <= 1'b0;
        end else begin
            TRIM        <= TRIM_D;
            trim_loaded <= 1'b1;
        end

    // Register the symbol; the driver latches SEND while CLK is low and
    // holds it through the window of the next rising edge
    always_ff @(posedge CLK or negedge active)
        if (!active)
            SEND <= 1'b0;
        else
            SEND <= DATA;

    // Release the store on the first clock edge after enable and trim
    assign release_n = active & trim_loaded;

    always_ff @(posedge CLK or negedge release_n)
        if (!release_n)
            HOLD <= 1'b1;
        else
            HOLD <= 1'b0;

endmodule
