`timescale 1ns / 1ps

module kaytrim_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    output logic [5:0] trim,
    output logic       round,
    output logic       cal,
    output logic       done
);

    logic       gated_clk;
    logic [1:0] sync;
    logic       settled;
    logic [4:0] count;
    logic [2:0] votes;
    logic [5:0] probe;
    logic       keep;

    kaytrim_clock_gate clock_gate (
        .clk       (clk),
        .stop      (done),
        .gated_clk (gated_clk)
    );

    // five or more of eight decisions high, the eighth being cmp itself
    assign keep = ({1'b0, votes} + {3'b000, cmp}) >= 4'd5;

    always_ff @(negedge gated_clk or negedge rst_n) begin
        if (!rst_n) begin
            sync    <= 2'b00;
            settled <= 1'b0;
            count   <= 5'd0;
            votes   <= 3'd0;
            probe   <= 6'b100000;
            trim    <= 6'b100000;
            done    <= 1'b0;
        end else begin
            sync <= {sync[0], 1'b1};

            if (sync[1]) begin
                if (!settled) begin
                    count <= count + 5'd1;
                    if (&count)
                        settled <= 1'b1;
                end else if (probe != 6'd0) begin
                    if (count == 5'd8) begin
                        trim  <= (keep ? trim : trim & ~probe) | (probe >> 1);
                        probe <= probe >> 1;
                        count <= 5'd0;
                        votes <= 3'd0;
                    end else begin
                        count <= count + 5'd1;
                        if (count != 5'd0)
                            votes <= votes + {2'b00, cmp};
                    end
                end else begin
                    done <= 1'b1;
                end
            end
        end
    end

    // The input switches hold both inputs on vcm through the whole search, so that the search trims
    // the comparator's own threshold. They open with done, and the charge that they leave on the
    // floating inputs is cleared by the column dac's next sampling.
    assign round = ~done;
    assign cal   = ~done;

endmodule
