`timescale 1ns / 1ps

module throic_seq_reset;
    localparam real PERIOD_NS = 100.0;
    localparam int RESET_PERIODS = 3;
    localparam int RUN_PERIODS = 700;

    logic clock = 1'b0;
    // Icarus gives a reset declared low no falling edge, so it starts high and drops after 5 ns
    logic reset_n = 1'b1;
    logic rst, rstd, clamp, intg, sh, line;
    bit watching = 1'b0;
    int samples = 0;
    int unknown_outputs = 0;

    throic_seq sequencer (
        .clock(clock),
        .reset_n(reset_n),
        .rst(rst),
        .rstd(rstd),
        .clamp(clamp),
        .intg(intg),
        .sh(sh),
        .line(line)
    );

    always #(PERIOD_NS / 2) clock = ~clock;

    function automatic int unknown(input logic [5:0] outputs);
        int count = 0;
        for (int bit_index = 0; bit_index < 6; bit_index++)
            if ($isunknown(outputs[bit_index])) count++;
        return count;
    endfunction

    // each output is sampled 1 ns after every clock edge, either way, from the reset on
    always @(clock) begin
        if (watching) begin
            #1;
            samples++;
            if (unknown({rst, rstd, clamp, intg, sh, line}) > 0) begin
                unknown_outputs += unknown({rst, rstd, clamp, intg, sh, line});
                $display("unknown output at %0.1f ns: rst=%b rstd=%b clamp=%b intg=%b sh=%b line=%b", $realtime,
                         rst, rstd, clamp, intg, sh, line);
            end
        end
    end

    initial begin
        #5 reset_n = 1'b0;
        watching = 1'b1;
        #1 unknown_outputs += unknown({rst, rstd, clamp, intg, sh, line});
        samples++;
        // release between edges, clear of the recovery time
        #(RESET_PERIODS * PERIOD_NS - 36.0) reset_n = 1'b1;
        #(RUN_PERIODS * PERIOD_NS);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("reset test finished: %0d samples of 6 outputs", samples);
        $finish;
    end
endmodule
