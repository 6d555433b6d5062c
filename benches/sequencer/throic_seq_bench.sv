`timescale 1ns / 1ps

module throic_seq_bench;
    localparam real PERIOD_NS = 100.0;
    localparam int LINE_COUNTS = 640;
    localparam int WINDOW_COUNTS = 500;
    localparam real WINDOW_S = WINDOW_COUNTS * PERIOD_NS * 1e-9;
    localparam real PI = 3.141592653589793;
    // edges in RTL fall on the clock edge itself; this only absorbs rounding in real time
    localparam real EDGE_TOLERANCE_NS = 0.001;

    // every bench reads the held output 2 us after SH falls
    localparam int READ_COUNT = 20;
    // a line's current and trim code change in its reset phase, after the previous line is read
    localparam int SET_COUNT = 70;
    localparam int CUT_LINE = 4;
    localparam int CUT_COUNT = 300;
    localparam int RESET_PERIODS = 3;
    localparam int LAST_LINE = 6;
    localparam int LAST_COUNT = 600;

    // checks that must have run: lines 1, 2, 3 and 5 are whole, line 4 is cut by the reset
    localparam int WHOLE_LINES = 4;
    localparam int WINDOWS = 4;
    localparam int HELD_OUTPUTS = 4;

    localparam int RST = 0, RSTD = 1, CLAMP = 2, INTG = 3, SH = 4, LINE = 5;
    localparam int PHASES = 6;
    localparam logic [PHASES-1:0] RESET_LEVELS = 6'b110101;

    // the phase table, one edge a row
    localparam int EDGES = 12;
    int edge_phase[EDGES] = '{SH, LINE, INTG, LINE, RST, CLAMP, RSTD, RST, RSTD, CLAMP, INTG, SH};
    logic edge_level[EDGES] = '{1'b0, 1'b1, 1'b0, 1'b0, 1'b1, 1'b1, 1'b0, 1'b0, 1'b1, 1'b0, 1'b1, 1'b1};
    int edge_count[EDGES] = '{0, 0, 1, 1, 2, 3, 12, 135, 138, 140, 141, 590};

    // The column empties Cint while RST and RSTD are both high and takes PRST from CLAMP and not
    // EMPTY. Ten periods empty Cint through RST and EMPTY at ss_cold to well under a millivolt.
    localparam int EMPTY_COUNTS = 10;
    // lines 2, 3, 4 and 6 follow a line of their own, and line 4 reaches count 300 before its cut
    localparam int EMPTIED_LINES = 4;
    string phase_name[PHASES] = '{"RST", "RSTD", "CLAMP", "INTG", "SH", "LINE"};

    // line 0 is the time before the first release
    real line_current_a[LAST_LINE+1] = '{0.0, 8e-9, 0.0, 2e-9, 5e-9, 6.5e-9, 0.0};
    logic [4:0] line_code[LAST_LINE+1] = '{5'd16, 5'd16, 5'd16, 5'd5, 5'd31, 5'd27, 5'd16};

    logic clock = 1'b0;
    // Icarus gives a reset declared low no falling edge, so it starts high and drops after 5 ns
    logic reset_n = 1'b1;
    logic rst, rstd, clamp, intg, sh, line;
    logic [4:0] trim = 5'd16;
    real current_a = 0.0;
    real out_v, aout_v;
    wire [PHASES-1:0] phases = {line, sh, intg, clamp, rstd, rst};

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

    throic_column_model column (
        .rst(rst),
        .rstd(rstd),
        .clamp(clamp),
        .intg(intg),
        .sh(sh),
        .trim(trim),
        .current_a(current_a),
        .out_v(out_v),
        .aout_v(aout_v)
    );

    bit running = 1'b0;
    bit fresh = 1'b0;
    int line_number = 0;
    int count = 0;
    real clock_edge_ns = 0.0;
    real reset_edge_ns = 0.0;
    int seen[EDGES];
    logic [PHASES-1:0] previous = 'x;

    bit window_open = 1'b0;
    real window_start_ns;
    real window_current_a;
    logic [4:0] window_code;
    bit held_pending = 1'b0;
    real held_current_a;
    logic [4:0] held_code;
    bit holding = 1'b0;
    real hold_reference_v;
    int hold_counts = 0;

    int empty_counts = 0;
    int emptied_lines = 0;
    logic prst_before = 1'b1;

    int checks = 0;
    int failures = 0;
    int whole_lines = 0;
    int cuts = 0;
    int whole_after_cut = 0;
    int windows = 0;
    int held_outputs = 0;

    task automatic check(input bit passed, input string message);
        checks++;
        if (!passed) begin
            failures++;
            if (failures <= 40) $display("FAIL at %0.3f ns, line %0d count %0d: %s", $realtime, line_number, count,
                                         message);
        end
    endtask

    // level of a phase after the edges of this count, from the table; a line started from reset
    // begins at the reset levels, any other at the levels that the table leaves at count 639
    function automatic logic expected_level(input int phase, input int at_count, input bit from_reset);
        int latest = -1;
        logic level;
        for (int row = 0; row < EDGES; row++)
            if (edge_phase[row] == phase && edge_count[row] <= at_count && edge_count[row] > latest) begin
                latest = edge_count[row];
                level = edge_level[row];
            end
        if (latest >= 0) return level;
        if (from_reset) return RESET_LEVELS[phase];
        return expected_level(phase, LINE_COUNTS - 1, 1'b0);
    endfunction

    function automatic real capacitance_f(input logic [4:0] code);
        return column.CINT_BASE_F + code[0] * column.CINT_BIT0_F + code[1] * column.CINT_BIT1_F
            + code[2] * column.CINT_BIT2_F + code[3] * column.CINT_BIT3_F + code[4] * column.CINT_BIT4_F;
    endfunction

    // AOUT held after a line, from the model's follower gain and offset, start level and Cint
    function automatic real expected_held_v(input real current, input logic [4:0] code);
        return column.FOLLOWER_OFFSET_V + column.FOLLOWER_GAIN
            * (column.START_V + current * WINDOW_S / capacitance_f(code));
    endfunction

    // The model departs from the ideal ramp by its loop's static and velocity errors, the current
    // that S's movement drives through the output resistance at S, the leakage, the hold step and
    // the droop until the read. The tolerance is twice their sum, read from the instance, and 1 uV
    // for rounding. At this bench's currents one trim step (1 %), a factor of 2 or a swapped sign
    // in the current still fails.
    function automatic real held_tolerance_v(input real current, input logic [4:0] code);
        real cint_f, ramp_v, slope_v_per_s, static_v, velocity_v, s_shift_v, s_current_v, leakage_v, hold_v;
        cint_f = capacitance_f(code);
        ramp_v = current * WINDOW_S / cint_f;
        slope_v_per_s = (current + column.LEAKAGE_A) / cint_f;
        static_v = ramp_v / (column.OPAMP_GAIN * column.FEEDBACK);
        velocity_v = slope_v_per_s / (2.0 * PI * column.FEEDBACK * column.OPAMP_UNITY_HZ);
        s_shift_v = abs(column.S_OFFSET_V) + ramp_v / column.OPAMP_GAIN
            + slope_v_per_s / (2.0 * PI * column.OPAMP_UNITY_HZ);
        s_current_v = s_shift_v / column.ROUT_S_OHM * WINDOW_S / cint_f;
        leakage_v = abs(column.LEAKAGE_A) * WINDOW_S / cint_f;
        hold_v = abs(column.HOLD_STEP_V) + droop_v_per_s() * READ_COUNT * PERIOD_NS * 1e-9;
        return 2.0 * column.FOLLOWER_GAIN * (static_v + velocity_v + s_current_v + leakage_v + hold_v) + 1e-6;
    endfunction

    // the model's droop depends on the held level, which stays below 1 V
    function automatic real droop_v_per_s();
        return abs(column.HOLD_DROOP_V_PER_S) + abs(column.HOLD_DROOP_SLOPE_PER_S) * 1.0;
    endfunction

    // a hold of up to 590 counts may move by the model's droop; twice that, and 1 uV for rounding
    function automatic real still_tolerance_v();
        return 2.0 * column.FOLLOWER_GAIN * droop_v_per_s() * 590 * PERIOD_NS * 1e-9 + 1e-6;
    endfunction

    function automatic real abs(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    always #(PERIOD_NS / 2) clock = ~clock;

    // bench count, from the first clock after a release
    always @(posedge clock) begin
        if (reset_n) begin
            clock_edge_ns = $realtime;
            if (!running) begin
                running = 1'b1;
                fresh = 1'b1;
                line_number++;
                count = 0;
            end else if (count == LINE_COUNTS - 1) begin
                whole_lines++;
                if (cuts > 0) whole_after_cut++;
                fresh = 1'b0;
                line_number++;
                count = 0;
            end else begin
                count++;
            end
        end
    end

    always @(negedge reset_n) begin
        reset_edge_ns = $realtime;
        if (running) cuts++;
        running = 1'b0;
        window_open = 1'b0;
        held_pending = 1'b0;
        holding = 1'b0;
        prst_before = 1'b1;
        foreach (seen[row]) seen[row] = 0;
    end

    // every edge of every phase, against the bench count
    always @(phases) begin
        for (int phase = 0; phase < PHASES; phase++)
            if (phases[phase] !== previous[phase]) phase_edge(phase, phases[phase]);
        previous = phases;
    end

    task automatic phase_edge(input int phase, input logic level);
        int row = -1;
        string edge_text = $sformatf("%s to %b", phase_name[phase], level);
        if ($isunknown(level)) begin
            check(1'b0, {edge_text, ", an unknown level"});
            return;
        end
        if (!reset_n) begin
            check(level === RESET_LEVELS[phase] && abs($realtime - reset_edge_ns) < EDGE_TOLERANCE_NS,
                  {edge_text, " during reset, not its reset level at the reset's edge"});
            return;
        end
        if (!running) begin
            check(1'b0, {edge_text, " after the release, before the first clock"});
            return;
        end
        check(abs($realtime - clock_edge_ns) < EDGE_TOLERANCE_NS, {edge_text, " off the clock edge"});
        for (int candidate = 0; candidate < EDGES; candidate++)
            if (edge_phase[candidate] == phase && edge_level[candidate] === level && edge_count[candidate] == count)
                row = candidate;
        check(row >= 0, {edge_text, " at a count where the table has no such edge"});
        if (row >= 0) seen[row]++;

        if (phase == CLAMP && level == 1'b0) begin
            window_open = 1'b1;
            window_start_ns = $realtime;
            window_current_a = current_a;
            window_code = trim;
        end
        if (phase == SH && level == 1'b0 && window_open) begin
            check(abs($realtime - window_start_ns - WINDOW_COUNTS * PERIOD_NS) < EDGE_TOLERANCE_NS,
                  $sformatf("integration window %0.3f us, not 50.000 us", ($realtime - window_start_ns) / 1000.0));
            windows++;
            window_open = 1'b0;
            held_pending = 1'b1;
            held_current_a = window_current_a;
            held_code = window_code;
        end
    endtask

    // levels and edges of each count, the hold and the held output, 1 ns after the clock
    always @(posedge clock) begin
        #1;
        if (!reset_n) begin
            check(phases === RESET_LEVELS, $sformatf("phases %b in reset, not %b", phases, RESET_LEVELS));
        end else if (running) begin
            count_checks();
            empty_checks();
            hold_checks();
            if (count == SET_COUNT && line_number <= LAST_LINE) begin
                current_a = line_current_a[line_number];
                trim = line_code[line_number];
            end
        end
    end

    task automatic count_checks();
        for (int phase = 0; phase < PHASES; phase++)
            check(phases[phase] === expected_level(phase, count, fresh),
                  $sformatf("%s is %b, the table gives %b", phase_name[phase], phases[phase],
                            expected_level(phase, count, fresh)));
        for (int row = 0; row < EDGES; row++)
            if (edge_count[row] == count) begin
                bit due = expected_level(edge_phase[row], count - 1, fresh) !== edge_level[row];
                check(seen[row] == int'(due), $sformatf("%s to %b seen %0d times, due %0d", phase_name[edge_phase[row]],
                                                         edge_level[row], seen[row], due));
                seen[row] = 0;
            end
    endtask

    // the column's own switches on P, from the phases: EMPTY never with INT or PRST, and a whole
    // line's PRST closes only after EMPTY has been closed for its periods
    task automatic empty_checks();
        logic empty, prst;
        empty = rst & rstd;
        prst = clamp & ~empty;
        check(!(empty && intg), "EMPTY and INT closed together");
        check(!(prst && intg), "PRST and INT closed together");
        if (count == 0) empty_counts = 0;
        if (empty) empty_counts++;
        if (prst && !prst_before) begin
            emptied_lines++;
            check(empty_counts == EMPTY_COUNTS,
                  $sformatf("PRST closed after %0d periods of EMPTY, not %0d", empty_counts, EMPTY_COUNTS));
        end
        prst_before = prst;
    endtask

    task automatic hold_checks();
        if (sh === 1'b0 && !holding) begin
            holding = 1'b1;
            hold_reference_v = aout_v;
        end else if (sh === 1'b0) begin
            hold_counts++;
            check(abs(aout_v - hold_reference_v) <= still_tolerance_v(),
                  $sformatf("held output moved by %0.6f V in the hold", aout_v - hold_reference_v));
        end else begin
            holding = 1'b0;
        end
        if (count == READ_COUNT && held_pending) begin
            real expected_v = expected_held_v(held_current_a, held_code);
            real tolerance_v = held_tolerance_v(held_current_a, held_code);
            held_pending = 1'b0;
            held_outputs++;
            $display("line %0d held %0.6f V, expected %0.6f V within %0.6f V (%0.2f nA, code %0d)", line_number - 1,
                     aout_v, expected_v, tolerance_v, held_current_a * 1e9, held_code);
            check(abs(aout_v - expected_v) <= tolerance_v,
                  $sformatf("held output %0.6f V, expected %0.6f V within %0.6f V", aout_v, expected_v, tolerance_v));
        end
    endtask

    initial begin
        #5 reset_n = 1'b0;
        // release between edges, clear of the recovery time
        #(RESET_PERIODS * PERIOD_NS - 35.0) reset_n = 1'b1;

        wait (line_number == CUT_LINE && count == CUT_COUNT);
        #20 reset_n = 1'b0;
        #(RESET_PERIODS * PERIOD_NS) reset_n = 1'b1;

        wait (line_number == LAST_LINE && count == LAST_COUNT);
        #2;
        check(whole_lines == WHOLE_LINES, $sformatf("%0d whole lines, not %0d", whole_lines, WHOLE_LINES));
        check(cuts == 1 && whole_after_cut == 1, $sformatf("%0d lines cut by a reset and %0d whole after it, not 1 and 1",
                                                         cuts, whole_after_cut));
        check(windows == WINDOWS, $sformatf("%0d integration windows, not %0d", windows, WINDOWS));
        check(held_outputs == HELD_OUTPUTS, $sformatf("%0d held outputs read, not %0d", held_outputs, HELD_OUTPUTS));
        check(hold_counts > 0, "no count of any hold was checked");
        check(emptied_lines == EMPTIED_LINES, $sformatf("%0d lines emptied Cint before PRST, not %0d", emptied_lines,
                                                        EMPTIED_LINES));
        $display("sequencer bench: %0d checks, %0d whole lines, %0d windows, %0d held outputs", checks, whole_lines,
                 windows, held_outputs);
        $display("failures = %0d", failures);
        $display("sequencer bench finished at %0.3f us", $realtime / 1000.0);
        $finish;
    end

    // a bench that never reaches its end prints no summary, which the bench script reports
    initial begin
        #((LAST_LINE + 2) * LINE_COUNTS * PERIOD_NS);
        $display("time limit reached at line %0d count %0d", line_number, count);
        $finish;
    end
endmodule
