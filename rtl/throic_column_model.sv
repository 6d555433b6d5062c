`timescale 1ns / 1ps

module throic_column_model #(
    parameter real CINT_BASE_F = 1.0945e-12,
    parameter real CINT_BIT0_F = 13.37e-15,
    parameter real CINT_BIT1_F = 26.73e-15,
    parameter real CINT_BIT2_F = 53.69e-15,
    parameter real CINT_BIT3_F = 107.23e-15,
    parameter real CINT_BIT4_F = 214.41e-15,
    parameter real OPAMP_GAIN = 35314.0,
    parameter real OPAMP_UNITY_HZ = 1.1972e6,
    parameter real FEEDBACK = 0.8279,
    parameter real ROUT_S_OHM = 1.269e10,
    parameter real S_OFFSET_V = 0.25e-3,
    parameter real RESET_V = 0.3999,
    parameter real START_V = 0.18077,
    parameter real LEAKAGE_A = 0.77e-12,
    parameter real HOLD_STEP_V = -16.6e-6,
    parameter real HOLD_DROOP_V_PER_S = 75.2,
    parameter real HOLD_DROOP_SLOPE_PER_S = -150.8,
    parameter real FOLLOWER_GAIN = 0.9988,
    parameter real FOLLOWER_OFFSET_V = 0.28309,
    parameter real STEP_NS = 100.0
) (
    input logic rst,
    input logic rstd,
    input logic clamp,
    input logic intg,
    input logic sh,
    input logic [4:0] trim,
    input real current_a,
    output real out_v,
    output real aout_v
);
    localparam real PI = 3.141592653589793;

    // closed-loop figures of the integrating state
    localparam real LOOP_GAIN = OPAMP_GAIN * FEEDBACK;
    localparam real SETTLED_GAIN = 1.0 / (1.0 + 1.0 / LOOP_GAIN);
    localparam real LOOP_TAU_S = 1.0 / (2.0 * PI * FEEDBACK * OPAMP_UNITY_HZ);

    real cint_f;
    real charge_c;
    real ramp_v;
    real flowing_a;
    real s_shift_v;
    real hold_v;
    real held_v;
    real last_ns;
    real loop_start_ns;
    real hold_start_ns;
    logic integrating;
    logic looped;
    logic holding;

    function automatic real capacitance(input logic [4:0] code);
        return CINT_BASE_F + code[0] * CINT_BIT0_F + code[1] * CINT_BIT1_F + code[2] * CINT_BIT2_F
            + code[3] * CINT_BIT3_F + code[4] * CINT_BIT4_F;
    endfunction

    // S moves with X, by the loop's static error and its velocity error, and the output conductance at S
    // turns that movement into a current
    function automatic real s_shift(input real ramp, input real slope, input real lag);
        return S_OFFSET_V - ramp / OPAMP_GAIN - lag * slope / (2.0 * PI * OPAMP_UNITY_HZ);
    endfunction

    task automatic advance();
        real now_ns;
        real slope;
        real lag;
        now_ns = $realtime;
        cint_f = capacitance(trim);

        // charge since the last event at the current that flowed
        if (integrating && !rst)
            charge_c = charge_c + flowing_a * (now_ns - last_ns) * 1e-9;
        last_ns = now_ns;
        ramp_v = charge_c / cint_f;

        slope = (current_a + LEAKAGE_A) / cint_f;
        lag = looped ? 1.0 - $exp(-(now_ns - loop_start_ns) * 1e-9 / LOOP_TAU_S) : 0.0;
        s_shift_v = s_shift(ramp_v, slope, lag);
        flowing_a = current_a + LEAKAGE_A + s_shift_v / ROUT_S_OHM;

        // OUT
        if (!integrating)
            out_v = RESET_V;
        else if (looped)
            out_v = START_V + ramp_v * SETTLED_GAIN - slope * LOOP_TAU_S * lag;
        else
            out_v = START_V;

        // hold and follower
        if (sh)
            hold_v = out_v;
        else if (holding)
            hold_v = held_v + (HOLD_DROOP_V_PER_S + HOLD_DROOP_SLOPE_PER_S * held_v) * (now_ns - hold_start_ns) * 1e-9;
        aout_v = FOLLOWER_OFFSET_V + FOLLOWER_GAIN * hold_v;
    endtask

    initial begin
        integrating = 1'b0;
        looped = 1'b0;
        holding = 1'b0;
        charge_c = 0.0;
        flowing_a = 0.0;
        last_ns = 0.0;
        loop_start_ns = 0.0;
        hold_start_ns = 0.0;
        out_v = RESET_V;
        hold_v = RESET_V;
        held_v = RESET_V;
        aout_v = FOLLOWER_OFFSET_V + FOLLOWER_GAIN * RESET_V;
    end

    // reset, abandoning any line in progress
    always @(posedge clamp) begin
        advance();
        integrating = 1'b0;
        looped = 1'b0;
        charge_c = 0.0;
        advance();
    end

    // integration starts when X is released
    always @(negedge clamp) begin
        advance();
        integrating = 1'b1;
        charge_c = 0.0;
        advance();
    end

    // P joins OUT and closes the integrating loop
    always @(posedge intg) begin
        advance();
        if (integrating) begin
            looped = 1'b1;
            loop_start_ns = $realtime;
        end
        advance();
    end

    always @(negedge intg) begin
        advance();
        looped = 1'b0;
        integrating = 1'b0;
        charge_c = 0.0;
        advance();
    end

    always @(posedge sh) begin
        advance();
        holding = 1'b0;
        advance();
    end

    always @(negedge sh) begin
        advance();
        held_v = out_v + HOLD_STEP_V;
        hold_start_ns = $realtime;
        holding = 1'b1;
        advance();
    end

    always @(current_a or trim or rst or rstd) advance();

    always #(STEP_NS) advance();
endmodule
