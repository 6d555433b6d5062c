`timescale 1ns / 1ps

// d_cosim maps node lists onto these vectors most significant bit first, so the
// subcircuit lists [reset_n clock] and [rst_n rstd clamp_n intg sh_n line_n].
// Its outputs read 0 until Verilog time first advances, which is after the
// operating point, so the phases that reset high leave here inverted and the
// subcircuit restores them in kit inverters. The operating point then shows
// the reset state.
module throic_seq_cosim (
    input  logic [1:0] controls,
    output logic [5:0] phases
);
    logic rst, rstd, clamp, intg, sh, line;

    throic_seq sequencer (
        .clock(controls[0]),
        .reset_n(controls[1]),
        .rst(rst),
        .rstd(rstd),
        .clamp(clamp),
        .intg(intg),
        .sh(sh),
        .line(line)
    );

    assign phases = {~rst, rstd, ~clamp, intg, ~sh, ~line};
endmodule
