// ----------------------------------------------------------------------------
// lp_decode.sv  Example decoder for the datasheet tests
// ----------------------------------------------------------------------------

module lp_decode (
    input  logic       TEST_EN,
    input  logic [1:0] SEL,
    input  logic       PD,
    output logic       SDET,
    output logic       SREP,
    output logic       SI1,
    output logic       SI3
);

    logic test_on;
    assign test_on = TEST_EN & ~PD;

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
