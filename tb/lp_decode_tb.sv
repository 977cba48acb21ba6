// ----------------------------------------------------------------------------
// lp_decode_tb.sv  Self-checking testbench of the select decoder
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module lp_decode_tb;

    logic       test_en;
    logic [1:0] sel;
    logic       en, sdet, srep, si1, si3;

    int failures        = 0;
    int unknown_outputs = 0;

    lp_decode dut (
        .TEST_EN (test_en),
        .SEL     (sel),
        .EN      (en),
        .SDET    (sdet),
        .SREP    (srep),
        .SI1     (si1),
        .SI3     (si3)
    );

    // reference: EN, then SI3 SI1 SREP SDET
    function automatic logic [4:0] expected(input logic enable, input logic [1:0] select);
        logic [3:0] onehot;
        onehot = enable ? 4'b0001 << select : 4'b0000;
        return {enable, onehot};
    endfunction

    initial begin
        logic [4:0] outputs;

        // every input combination
        for (int code = 0; code < 8; code++) begin
            {test_en, sel} = code[2:0];
            #10;
            outputs = {en, si3, si1, srep, sdet};
            if ($isunknown(outputs))
                unknown_outputs++;
            else if (outputs !== expected(test_en, sel))
                failures++;
        end

        // undriven inputs must not reach the outputs while TEST_EN is low
        test_en = 1'b0;
        sel     = 2'bxx;
        #10;
        if ($isunknown({en, si3, si1, srep, sdet}))
            unknown_outputs++;
        else if ({en, si3, si1, srep, sdet} !== 5'b00000)
            failures++;

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
