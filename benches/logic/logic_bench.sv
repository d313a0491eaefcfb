`timescale 1ns / 1ps

module logic_bench;

    localparam int BITS = 6;
    localparam int VOTES = 8;
    localparam int COUNTED = BITS * VOTES;
    localparam int SYNC_EDGES = 2;
    localparam int SETTLE_EDGES = 32;
    localparam int TRIAL_EDGES = VOTES + 1;
    localparam int LISTED_EDGES = 128;
    localparam int UNCOUNTED = LISTED_EDGES - COUNTED;
    localparam int DONE_LIMIT = 100;
    localparam int WINDOW = 110;
    localparam int MID_CODE = 32;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       cmp = 1'b0;
    logic [5:0] trim;
    logic       round;
    logic       cal;
    logic       done;

    kaytrim_cal dut (
        .clk(clk),
        .rst_n(rst_n),
        .cmp(cmp),
        .trim(trim),
        .round(round),
        .cal(cal),
        .done(done)
    );

    always #10 clk = ~clk;

    // present case
    int  case_index;
    int  saturation;
    int  reset_edge;
    int  reset_phase_ps;
    int  reset_hold;
    int  model_code;
    real offset_mv;
    real weight_mv [0:BITS-1];
    real round_mv;
    real counted_mv [0:COUNTED-1];
    real uncounted_mv [0:UNCOUNTED-1];
    real noise_mv [1:LISTED_EDGES];

    int failures = 0;
    int mid_resets = 0;
    int saturated = 0;

    task automatic fail(input string reason);
        failures++;
        $display("case %0d: %s", case_index, reason);
    endtask

    // case file
    int    file;
    string path;

    function automatic void garbled(input string what);
        $display("ERROR: case file %s: %s", path, what);
        $fatal(1, "case file unreadable");
    endfunction

    task automatic expect_word(input string word);
        string found;
        if ($fscanf(file, "%s", found) != 1)
            garbled({"ends where '", word, "' was expected"});
        if (found != word)
            garbled({"'", found, "' where '", word, "' was expected"});
    endtask

    function automatic int read_int(input string what);
        int value;
        if ($fscanf(file, "%d", value) != 1)
            garbled({what, " is missing or not an integer"});
        return value;
    endfunction

    function automatic real read_real(input string what);
        real value;
        if ($fscanf(file, "%f", value) != 1)
            garbled({what, " is missing or not a number"});
        return value;
    endfunction

    task automatic read_case(input int index);
        int uncounted;
        int first;
        int position;
        int trial;
        int vote;

        expect_word("case");
        if (read_int("case index") != index)
            garbled($sformatf("case %0d is out of order", index));
        case_index = index;
        expect_word("saturation");
        saturation = read_int("saturation");
        expect_word("reset");
        reset_edge = read_int("reset edge");
        reset_phase_ps = read_int("reset phase");
        reset_hold = read_int("reset hold");
        expect_word("code");
        model_code = read_int("code");
        if (model_code < 0 || model_code > 63 || reset_edge < 0 || reset_hold < 0
                || reset_phase_ps < 0 || reset_phase_ps >= 20000)
            garbled($sformatf("case %0d has a value out of range", index));

        expect_word("die");
        offset_mv = read_real("offset");
        for (int bit_index = 0; bit_index < BITS; bit_index++)
            weight_mv[bit_index] = read_real("weight");
        round_mv = read_real("rounding weight");
        expect_word("counted");
        for (int draw = 0; draw < COUNTED; draw++)
            counted_mv[draw] = read_real("counted draw");
        expect_word("uncounted");
        for (int draw = 0; draw < UNCOUNTED; draw++)
            uncounted_mv[draw] = read_real("uncounted draw");

        // draw of each falling edge after release
        first = SYNC_EDGES + SETTLE_EDGES + 1;
        uncounted = 0;
        for (int edge_index = 1; edge_index <= LISTED_EDGES; edge_index++) begin
            position = edge_index - first;
            trial = position / TRIAL_EDGES;
            vote = position % TRIAL_EDGES - 1;
            if (position >= 0 && trial < BITS && vote >= 0) begin
                noise_mv[edge_index] = counted_mv[trial * VOTES + vote];
            end else begin
                noise_mv[edge_index] = uncounted_mv[uncounted];
                uncounted++;
            end
        end
    endtask

    // comparator stand-in
    // Same order of sums as Comparator.threshold, so that a near tie is decided as the model decides it.
    function automatic real threshold(input logic [5:0] code, input logic rounding);
        real level;
        level = offset_mv;
        for (int bit_index = 0; bit_index < BITS - 1; bit_index++)
            if (code[bit_index])
                level += weight_mv[bit_index];
        if (!code[BITS - 1])
            level -= weight_mv[BITS - 1];
        if (!rounding)
            level += round_mv;
        return level;
    endfunction

    int  edges = 0;
    int  decision_edge;
    real decision_noise;
    bit  unknown_seen;

    always @(negedge clk)
        if (rst_n)
            edges++;

    // the decision taken at a rising edge is sampled at the next falling edge
    always @(posedge clk) begin
        decision_edge = rst_n ? edges + 1 : 1;
        decision_noise = decision_edge <= LISTED_EDGES ? noise_mv[decision_edge] : 0.0;
        // $isunknown of a concatenation reads 1 for known bits in Icarus 13, so the parity is tested
        if (rst_n && (^{trim, round}) === 1'bx)
            unknown_seen = 1'b1;
        cmp <= #1 decision_noise > threshold(trim, round);
    end

    // switch release, done and the gated clock
    int cal_edge;
    int done_edge;
    int gated_edges;
    bit stopped;

    always @(posedge done)
        if (rst_n) begin
            done_edge = edges;
            stopped = 1'b1;
        end

    always @(negedge rst_n)
        stopped = 1'b0;

    always @(negedge cal)
        if (rst_n)
            cal_edge = edges;

    always @(dut.gated_clk)
        if (stopped)
            gated_edges++;

    task automatic check_reset(input string when);
        if (trim !== MID_CODE || round !== 1'b1 || cal !== 1'b1 || done !== 1'b0)
            fail($sformatf("%s: trim %b round %b cal %b done %b, not the reset values",
                           when, trim, round, cal, done));
    endtask

    task automatic release_reset();
        edges = 0;
        cal_edge = -1;
        done_edge = -1;
        gated_edges = 0;
        unknown_seen = 1'b0;
        rst_n = 1'b1;
    endtask

    task automatic run_case();
        // reset between cases
        @(negedge clk);
        #5 rst_n = 1'b0;
        #0.1 check_reset("right after reset");
        repeat (2) @(negedge clk);
        check_reset("in reset");
        #5 release_reset();

        // mid-search reset
        if (reset_edge > 0) begin
            mid_resets++;
            repeat (reset_edge) @(negedge clk);
            #(reset_phase_ps / 1000.0) rst_n = 1'b0;
            #0.1 check_reset($sformatf("right after the reset at edge %0d", reset_edge));
            repeat (reset_hold) @(negedge clk);
            check_reset("in the mid-search reset");
            #5 release_reset();
        end

        repeat (WINDOW) @(negedge clk);
        #5;

        // results
        if (done_edge < 0)
            fail($sformatf("done not risen %0d clock cycles after release", WINDOW));
        else if (done_edge > DONE_LIMIT)
            fail($sformatf("done rose %0d clock cycles after release", done_edge));
        if (trim !== model_code)
            fail($sformatf("code %0d, model %0d", trim, model_code));
        if (round !== 1'b0 || cal !== 1'b0)
            fail($sformatf("round %b cal %b after the search", round, cal));
        if (cal_edge != done_edge)
            fail($sformatf("input switches opened at edge %0d, not with done at edge %0d",
                           cal_edge, done_edge));
        if (gated_edges > 0)
            fail($sformatf("%0d edges of the gated clock after done", gated_edges));
        if (unknown_seen)
            fail("trim or round unknown at a decision");
        if (saturation >= 0) begin
            saturated++;
            if (trim !== saturation || done !== 1'b1)
                fail($sformatf("offset beyond the trim range: code %0d done %b, not saturated at %0d",
                               trim, done, saturation));
        end
    endtask

    initial begin
        int count;
        int counted;
        int uncounted;

        if (!$value$plusargs("cases=%s", path))
            path = "";
        file = $fopen(path, "r");
        if (file == 0) begin
            $display("ERROR: cannot open the case file '%s' (+cases=FILE)", path);
            $fatal(1, "no case file");
        end

        expect_word("kaytrim_logic_cases");
        count = read_int("case count");
        counted = read_int("counted draws");
        uncounted = read_int("uncounted draws");
        if (count < 1 || counted != COUNTED || uncounted != UNCOUNTED)
            garbled($sformatf("header gives %0d cases of %0d and %0d draws", count, counted, uncounted));

        for (int index = 0; index < count; index++) begin
            read_case(index);
            run_case();
        end

        expect_word("end");
        if (read_int("closing count") != count)
            garbled("closing count differs from the header");
        $fclose(file);

        $display("cases: %0d, %0d with a mid-search reset, %0d beyond the trim range", count, mid_resets, saturated);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
