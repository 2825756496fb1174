// ============================================================================
// herpipe_correct_reset_tb.sv  -  unknown outputs after reset
// ============================================================================

`timescale 1ns / 1ps

module herpipe_correct_reset_tb;

    localparam real    PERIOD       = 1000.0 / 15.0;
    localparam real    DECIDE       = 1.5;
    localparam real    HOLD         = 3.0;
    localparam integer RESET_CYCLES = 4;
    localparam integer CHECK_CYCLES = 40;

    logic        clk = 1'b1;
    logic        rst_n = 1'bx;
    logic        released = 1'b0;
    logic [10:0] bits = '0;

    always #(PERIOD / 2) clk = ~clk;

    initial begin
        #(PERIOD / 4) rst_n = 1'b0;
        repeat (RESET_CYCLES) @(posedge clk);
        rst_n <= 1'b1;
        released <= 1'b1;
    end

    // ------------------------------------------------------------------------
    // comparators, random decisions
    // ------------------------------------------------------------------------

    initial begin : latch1_group
        integer seed, word;

        seed = 3;
        forever begin
            @(negedge clk);
            #(DECIDE);
            word = $random(seed);
            {bits[10:9], bits[6:5], bits[2:0]} = word[6:0];
            @(posedge clk);
            #(HOLD);
            {bits[10:9], bits[6:5], bits[2:0]} = '0;
        end
    end

    initial begin : latch2_group
        integer seed, word;

        seed = 4;
        forever begin
            @(posedge clk);
            #(DECIDE);
            word = $random(seed);
            {bits[8:7], bits[4:3]} = word[3:0];
            @(negedge clk);
            #(HOLD);
            {bits[8:7], bits[4:3]} = '0;
        end
    end

    // ------------------------------------------------------------------------
    // two copies: inputs driven from power-up, and inputs unknown until the
    // edge that releases reset
    // ------------------------------------------------------------------------

    logic [10:0] unknown_bits;
    logic [5:0]  driven_code, unknown_code;
    logic        driven_valid, unknown_valid;

    assign unknown_bits = released ? bits : 'x;

    herpipe_correct driven (
        .clk, .rst_n,
        .b1hi(bits[10]), .b1lo(bits[9]), .b2hi(bits[8]), .b2lo(bits[7]),
        .b3hi(bits[6]), .b3lo(bits[5]), .b4hi(bits[4]), .b4lo(bits[3]),
        .fhi(bits[2]), .fmid(bits[1]), .flo(bits[0]),
        .code(driven_code), .valid(driven_valid)
    );

    herpipe_correct unknown (
        .clk, .rst_n,
        .b1hi(unknown_bits[10]), .b1lo(unknown_bits[9]),
        .b2hi(unknown_bits[8]), .b2lo(unknown_bits[7]),
        .b3hi(unknown_bits[6]), .b3lo(unknown_bits[5]),
        .b4hi(unknown_bits[4]), .b4lo(unknown_bits[3]),
        .fhi(unknown_bits[2]), .fmid(unknown_bits[1]), .flo(unknown_bits[0]),
        .code(unknown_code), .valid(unknown_valid)
    );

    // ------------------------------------------------------------------------
    // checks at every edge after the release
    // ------------------------------------------------------------------------

    integer edges = 0;
    integer unknown_outputs = 0;

    always @(clk) begin : check
        logic [13:0] outputs;

        if (rst_n === 1'b1) begin
            #1;
            outputs = {driven_code, driven_valid, unknown_code, unknown_valid};
            for (int index = 0; index < $bits(outputs); index++)
                if ($isunknown(outputs[index]))
                    unknown_outputs++;
            edges++;
            if (edges == 2 * CHECK_CYCLES) begin
                $display("checked %0d clock edges after reset", edges);
                $display("unknown_outputs = %0d", unknown_outputs);
                $finish;
            end
        end
    end

endmodule
