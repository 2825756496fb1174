// ============================================================================
// herpipe_correct.sv  -  raw bit capture, alignment and correction
// ============================================================================

`timescale 1ns / 1ps

module herpipe_correct (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       b1hi, b1lo,
    input  logic       b2hi, b2lo,
    input  logic       b3hi, b3lo,
    input  logic       b4hi, b4lo,
    input  logic       fhi, fmid, flo,
    output logic [5:0] code,
    output logic       valid
);

    // A comparator holds its decision only while its latch clock is high.
    // Stages 1 and 3 and the flash decide while clk is low and are captured
    // on clk rising; stages 2 and 4 decide while clk is high and are
    // captured on clk falling. Stage 1 takes each sample as clk falls, and a
    // code leaves three rising edges after its sample's first capture.

    // stages 2 and 4, clk falling
    logic [1:0] stage2_fall, stage4_fall;

    always_ff @(negedge clk) begin
        if (!rst_n) begin
            stage2_fall <= '0;
            stage4_fall <= '0;
        end else begin
            stage2_fall <= {b2hi, b2lo};
            stage4_fall <= {b4hi, b4lo};
        end
    end

    // stages 1 and 3 and the flash, clk rising, aligned to the flash
    logic [1:0] stage1_first, stage1_second, stage1;
    logic [1:0] stage2_first, stage2;
    logic [1:0] stage3_first, stage3;
    logic [1:0] stage4;
    logic [2:0] flash;
    logic [2:0] filled;

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            stage1_first  <= '0;
            stage1_second <= '0;
            stage1        <= '0;
            stage2_first  <= '0;
            stage2        <= '0;
            stage3_first  <= '0;
            stage3        <= '0;
            stage4        <= '0;
            flash         <= '0;
            filled        <= '0;
        end else begin
            stage1_first  <= {b1hi, b1lo};
            stage1_second <= stage1_first;
            stage1        <= stage1_second;
            stage2_first  <= stage2_fall;
            stage2        <= stage2_first;
            stage3_first  <= {b3hi, b3lo};
            stage3        <= stage3_first;
            stage4        <= stage4_fall;
            flash         <= {fhi, fmid, flo};
            filled        <= {filled[1:0], 1'b1};
        end
    end

    // code = 30 + 16 D1 + 8 D2 + 4 D3 + 2 D4 + F, with D = hi + lo - 1
    // which with s = hi + lo is 16 s1 + 8 s2 + 4 s3 + 2 s4 + F, 0 to 63
    logic [5:0] sum;

    assign sum = ({4'd0, stage1[1]} + {4'd0, stage1[0]}) * 6'd16
               + ({4'd0, stage2[1]} + {4'd0, stage2[0]}) * 6'd8
               + ({4'd0, stage3[1]} + {4'd0, stage3[0]}) * 6'd4
               + ({4'd0, stage4[1]} + {4'd0, stage4[0]}) * 6'd2
               + {5'd0, flash[2]} + {5'd0, flash[1]} + {5'd0, flash[0]};

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            code  <= '0;
            valid <= 1'b0;
        end else begin
            code  <= sum;
            valid <= filled[2];
        end
    end

endmodule
