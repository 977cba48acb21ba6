// ----------------------------------------------------------------------------
// lp_decode.sv  Test-mode select and power-down decoder
// ----------------------------------------------------------------------------

module lp_decode (
    input  logic       TEST_EN,
    input  logic [1:0] SEL,
    input  logic       PD,
    output logic       EN,
    output logic       SDET,
    output logic       SREP,
    output logic       SI1,
    output logic       SI3,
    output logic       SLEEP,
    output logic       AWAKE
);

    logic test_on;

    // power-down switch drives
    assign SLEEP = PD;
    assign AWAKE = ~PD;

    // Asleep, the detector follows a drain at VDD, so no select may reach
    // ATEST while PD is high.
    assign test_on = TEST_EN & ~PD;
    assign EN      = test_on;

    // one-hot ATEST select
    always_comb begin
        {SI3, SI1, SREP, SDET} = 4'b0000;
        if (test_on) begin
            case (SEL)
                2'b00: SDET = 1'b1;
                2'b01: SREP = 1'b1;
                2'b10: SI1  = 1'b1;
                2'b11: SI3  = 1'b1;
            endcase
        end
    end

endmodule
