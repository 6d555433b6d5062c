`timescale 1ns / 1ps

module throic_seq (
    input  logic clock,
    input  logic reset_n,
    output logic rst,
    output logic rstd,
    output logic clamp,
    output logic intg,
    output logic sh,
    output logic line
);
    localparam logic [9:0] LAST_COUNT = 10'd639;

    localparam logic [9:0] SH_FALL = 10'd0;
    localparam logic [9:0] INTG_FALL = 10'd1;
    localparam logic [9:0] RESET_START = 10'd2;
    localparam logic [9:0] CLAMP_RISE = 10'd3;
    localparam logic [9:0] RSTD_FALL = 10'd12;
    localparam logic [9:0] RST_FALL = 10'd135;
    localparam logic [9:0] RSTD_RISE = 10'd138;
    localparam logic [9:0] CLAMP_FALL = 10'd140;
    localparam logic [9:0] INTG_RISE = 10'd141;
    localparam logic [9:0] SH_RISE = 10'd590;

    logic [9:0] count;
    logic [9:0] next;

    assign next = (count == LAST_COUNT) ? 10'd0 : count + 10'd1;

    // reset parks the column in its reset phase with the sample-and-hold tracking,
    // and the first clock after release starts line 1 at count 0
    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            count <= LAST_COUNT;
            rst <= 1'b1;
            rstd <= 1'b0;
            clamp <= 1'b1;
            intg <= 1'b0;
            sh <= 1'b1;
            line <= 1'b1;
        end else begin
            count <= next;
            line <= next == SH_FALL;
            case (next)
                SH_FALL: sh <= 1'b0;
                INTG_FALL: intg <= 1'b0;
                RESET_START: rst <= 1'b1;
                CLAMP_RISE: clamp <= 1'b1;
                RSTD_FALL: rstd <= 1'b0;
                RST_FALL: rst <= 1'b0;
                RSTD_RISE: rstd <= 1'b1;
                CLAMP_FALL: clamp <= 1'b0;
                INTG_RISE: intg <= 1'b1;
                SH_RISE: sh <= 1'b1;
                default: ;
            endcase
        end
    end
endmodule
