// ----------------------------------------------------------------------------
// lp_decode_tb.sv  Self-checking testbench of the select decoder
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module lp_decode_tb;

    logic       test_en;
    logic [1:0] sel;
    logic       pd;
    logic       en, sdet, srep, si1, si3, sleep, awake;

    int failures        = 0;
    int unknown_outputs = 0;

    lp_decode dut (
        .TEST_EN (test_en),
        .SEL     (sel),
        .PD      (pd),
        .EN      (en),
        .SDET    (sdet),
        .SREP    (srep),
        .SI1     (si1),
        .SI3     (si3),
        .SLEEP   (sleep),
        .AWAKE   (awake)
    );

    // reference: SLEEP AWAKE, EN, then SI3 SI1 SREP SDET
    function automatic logic [6:0] expected(input logic enable, input logic [1:0] select,
                                            input logic down);
        logic       test_on;
        logic [3:0] onehot;
        test_on = enable & ~down;
        onehot  = test_on ? 4'b0001 << select : 4'b0000;
        return {down, ~down, test_on, onehot};
    endfunction

    wire [6:0] outputs = {sleep, awake, en, si3, si1, srep, sdet};

    // one input state; asleep, EN and every select must be low
    task automatic check(input logic enable, input logic [1:0] select, input logic down);
        {test_en, sel, pd} = {enable, select, down};
        #10;
        if ($isunknown(outputs))
            unknown_outputs++;
        else if (outputs !== expected(enable, select, down))
            failures++;
        else if (down && outputs !== 7'b1000000)
            failures++;
    endtask

    initial begin
        // every input state
        for (int code = 0; code < 16; code++)
            check(code[3], code[2:1], code[0]);

        // Reset: with TEST_EN low, or with PD high, undriven inputs must not
        // reach the outputs.
        for (int down = 0; down < 2; down++) begin
            {test_en, sel, pd} = {1'b0, 2'bxx, down[0]};
            #10;
            if ($isunknown(outputs))
                unknown_outputs++;
            else if (outputs !== {down[0], ~down[0], 5'b00000})
                failures++;
        end
        {test_en, sel, pd} = {1'bx, 2'bxx, 1'b1};
        #10;
        if ($isunknown(outputs))
            unknown_outputs++;
        else if (outputs !== 7'b1000000)
            failures++;

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
