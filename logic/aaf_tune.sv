`timescale 1ns / 1ps

module aaf_tune #(
    parameter int COUNTED = 8,
    parameter int SKIPPED = 2,
    parameter int WATCHDOG = 8192
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [13:0] target,
    input  logic        osc,
    output logic        run,
    output logic [5:0]  code,
    output logic        done,
    output logic        fail
);

    localparam int EDGES = SKIPPED + COUNTED;
    localparam int EDGE_WIDTH = $clog2(EDGES);
    localparam int QUIET_WIDTH = $clog2(WATCHDOG);
    localparam logic [5:0] NOMINAL = 6'd32;

    logic [1:0] osc_sync;
    logic osc_last;
    logic start_last;
    logic [5:0] trial;
    logic closing;
    logic [EDGE_WIDTH-1:0] edges;
    logic [13:0] count;
    logic [QUIET_WIDTH-1:0] quiet;
    logic [13:0] below;
    logic [13:0] above;

    // synchronised osc edges
    logic rise, toggle;
    assign rise = osc_sync[1] & ~osc_last;
    assign toggle = osc_sync[1] ^ osc_last;

    // count including this cycle, saturating
    logic [13:0] count_next, result;
    assign count_next = &count ? count : count + 14'd1;
    assign result = count_next;

    // measurement ends on the last counted edge
    logic counting, measured;
    assign counting = edges >= EDGE_WIDTH'(SKIPPED);
    assign measured = rise && edges == EDGE_WIDTH'(EDGES - 1);

    // distance of this count from the target
    logic slow_edge;
    logic [13:0] distance;
    assign slow_edge = result > target;
    assign distance = slow_edge ? result - target : target - result;

    // decision on the bit under trial
    // A kept bit leaves the code on the low-edge side, so its count's distance goes to below;
    // a cleared trial is always the found code plus one, so its distance goes to above.
    logic [5:0] decided;
    logic [13:0] below_next, above_next;
    always_comb begin
        decided = code;
        below_next = below;
        above_next = above;
        if (closing) begin
            below_next = distance;
        end else if (slow_edge) begin
            below_next = distance;
        end else begin
            decided = code & ~trial;
            above_next = distance;
        end
    end

    // nearer of the found code and the next one, a tie to the next
    logic [5:0] nearer;
    assign nearer = (&decided || above_next > below_next) ? decided : decided + 6'd1;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            osc_sync <= 2'b00;
            osc_last <= 1'b0;
            start_last <= 1'b0;
            run <= 1'b0;
            done <= 1'b0;
            fail <= 1'b0;
            code <= NOMINAL;
            trial <= 6'd0;
            closing <= 1'b0;
            edges <= '0;
            count <= 14'd0;
            quiet <= '0;
            below <= 14'd0;
            above <= 14'd0;
        end else begin
            osc_sync <= {osc_sync[0], osc};
            osc_last <= osc_sync[1];
            start_last <= start;

            if (start && !start_last) begin
                // begin at the top bit
                run <= 1'b1;
                done <= 1'b0;
                fail <= 1'b0;
                code <= 6'b100000;
                trial <= 6'b100000;
                closing <= 1'b0;
                edges <= '0;
                count <= 14'd0;
                quiet <= '0;
                below <= 14'd0;
                above <= 14'd0;
            end else if (run) begin
                // watchdog on a quiet osc
                if (toggle) begin
                    quiet <= '0;
                end else begin
                    quiet <= quiet + 1'b1;
                end

                // skip, then count
                if (rise) begin
                    edges <= edges + 1'b1;
                end
                if (counting) begin
                    count <= count_next;
                end

                if (!toggle && quiet == QUIET_WIDTH'(WATCHDOG - 1)) begin
                    run <= 1'b0;
                    done <= 1'b1;
                    fail <= 1'b1;
                    code <= NOMINAL;
                end else if (measured) begin
                    edges <= '0;
                    count <= 14'd0;
                    below <= below_next;
                    above <= above_next;

                    if (!closing && trial != 6'b000001) begin
                        // next bit
                        code <= decided | (trial >> 1);
                        trial <= trial >> 1;
                    end else if (!closing && decided == 6'd0) begin
                        // no bit kept: code 0 still needs its count
                        code <= 6'd0;
                        closing <= 1'b1;
                    end else begin
                        run <= 1'b0;
                        done <= 1'b1;
                        code <= nearer;
                    end
                end
            end
        end
    end

endmodule
