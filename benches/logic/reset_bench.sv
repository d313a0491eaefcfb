`timescale 1ns / 1ps

// one instance of the logic with its own clock, reset and comparator stand-in
module reset_lane #(
    parameter int  LANE = 0,
    parameter bit  CLK_START = 1'b0,
    parameter real ASSERT_NS = 0.0,
    parameter int  MID_RESETS = 8,
    parameter int  SEED = 1
) (
    output int unknown,
    output int samples,
    output int searches,
    output bit finished
);

    localparam real HALF_PERIOD_NS = 10.0;
    localparam real SEARCH_NS = 89 * 2 * HALF_PERIOD_NS;

    logic       clk = CLK_START;
    logic       rst_n;
    logic       cmp = 1'b0;
    logic [5:0] trim;
    logic       round;
    logic       cal;
    logic       done;
    bit         armed = 1'b0;
    int         seed = SEED;
    int         reported = 0;

    kaytrim_cal dut (
        .clk(clk),
        .rst_n(rst_n),
        .cmp(cmp),
        .trim(trim),
        .round(round),
        .cal(cal),
        .done(done)
    );

    initial begin
        unknown = 0;
        samples = 0;
        searches = 0;
        finished = 1'b0;
    end

    always #(HALF_PERIOD_NS) clk = ~clk;

    always @(posedge done)
        if (rst_n)
            searches++;

    always @(posedge clk)
        cmp <= #1 $random(seed) & 1;

    // samples
    // Trim is taken as a whole, like each one-bit output, so one sample adds at most four.
    task automatic sample(input string when);
        int count;
        samples++;
        count = ((^trim) === 1'bx) + ((^round) === 1'bx) + ((^cal) === 1'bx) + ((^done) === 1'bx);
        if (count > 0) begin
            unknown += count;
            if (reported < 10)
                $display("lane %0d at %.3f ns, %s: trim %b round %b cal %b done %b",
                         LANE, $realtime, when, trim, round, cal, done);
            reported++;
        end
    endtask

    always @(clk)
        if (armed)
            #0.001 sample(clk ? "after a rising clock edge" : "after a falling clock edge");

    task automatic assert_reset();
        rst_n = 1'b0;
        armed = 1'b1;
        #0.001 sample("after reset assertion");
    endtask

    task automatic release_reset();
        rst_n = 1'b1;
        #0.001 sample("after reset release");
    endtask

    // uniform delay in ns with 1 ps steps
    function automatic real draw_ns(input real low, input real high);
        int steps;
        steps = $rtoi((high - low) * 1000.0);
        return low + ($unsigned($random(seed)) % (steps + 1)) / 1000.0;
    endfunction

    initial begin
        // power-up
        if (ASSERT_NS == 0.0) begin
            assert_reset();
        end else begin
            rst_n = 1'b1;
            #(ASSERT_NS) assert_reset();
        end
        #(draw_ns(25.0, 65.0)) release_reset();

        // resets in the middle of a search
        for (int index = 0; index < MID_RESETS; index++) begin
            #(draw_ns(1.0, SEARCH_NS - 40.0)) assert_reset();
            #(draw_ns(0.3, 60.0)) release_reset();
        end

        // whole search, then a reset with the clock stopped
        #(SEARCH_NS + 200.0);
        #(draw_ns(1.0, 20.0)) assert_reset();
        #(draw_ns(0.3, 60.0)) release_reset();
        #(SEARCH_NS + 200.0);
        finished = 1'b1;
    end

endmodule

module reset_bench;

    localparam int LANES = 4;

    int unknown [0:LANES-1];
    int samples [0:LANES-1];
    int searches [0:LANES-1];
    bit [LANES-1:0] finished;

    // reset at time zero with the clock low and high, and before the first edge of each
    reset_lane #(.LANE(0), .CLK_START(1'b0), .ASSERT_NS(0.0), .SEED(3011))
        lane0 (.unknown(unknown[0]), .samples(samples[0]), .searches(searches[0]), .finished(finished[0]));
    reset_lane #(.LANE(1), .CLK_START(1'b1), .ASSERT_NS(0.0), .SEED(3012))
        lane1 (.unknown(unknown[1]), .samples(samples[1]), .searches(searches[1]), .finished(finished[1]));
    reset_lane #(.LANE(2), .CLK_START(1'b0), .ASSERT_NS(3.7), .SEED(3013))
        lane2 (.unknown(unknown[2]), .samples(samples[2]), .searches(searches[2]), .finished(finished[2]));
    reset_lane #(.LANE(3), .CLK_START(1'b1), .ASSERT_NS(6.1), .SEED(3014))
        lane3 (.unknown(unknown[3]), .samples(samples[3]), .searches(searches[3]), .finished(finished[3]));

    initial begin
        int total;
        wait (&finished);
        total = 0;
        for (int lane = 0; lane < LANES; lane++) begin
            $display("lane %0d: %0d unknown outputs in %0d samples, %0d searches completed",
                     lane, unknown[lane], samples[lane], searches[lane]);
            total += unknown[lane];
        end
        $display("unknown_outputs = %0d", total);
        $finish;
    end

endmodule
