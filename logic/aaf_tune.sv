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

    logic [1:0] osc_synchroniser;
    logic osc_last;
    logic start_last;
    logic [5:0] trial;
    logic closing;
    logic [EDGE_WIDTH-1:0] edges;
    logic [13:0] count;
    logic [QUIET_WIDTH-1:0] quiet;
    logic [13:0] found_distance;
    logic [13:0] following_distance;

    // synchronised osc edges
    logic rise, toggle;
    assign rise = osc_synchroniser[1] & ~osc_last;
    assign toggle = osc_synchroniser[1] ^ osc_last;

    // count including this cycle, saturating
    logic [13:0] count_next;
    assign count_next = &count ? count : count + 14'd1;

    // measurement ends on the last counted edge
    logic counting, measured;
    assign counting = edges >= EDGE_WIDTH'(SKIPPED);
    assign measured = rise && edges == EDGE_WIDTH'(EDGES - 1);

    // distance of this count from the target
    logic edge_low;
    logic [13:0] distance;
    assign edge_low = count_next > target;
    assign distance = edge_low ? count_next - target : target - count_next;

    // decision on the bit under trial
    // A kept trial is the found code so far; a cleared trial is always the found code plus one.
    logic [5:0] decided;
    logic [13:0] found_distance_decided, following_distance_decided;
    always_comb begin
        decided = code;
        found_distance_decided = found_distance;
        following_distance_decided = following_distance;
        if (closing) begin
            found_distance_decided = distance;
        end else if (edge_low) begin
            found_distance_decided = distance;
        end else begin
            decided = code & ~trial;
            following_distance_decided = distance;
        end
    end

    // nearer of the found code and the next one, a tie to the next
    logic [5:0] nearer;
    assign nearer = (&decided || following_distance_decided > found_distance_decided) ? decided : decided + 6'd1;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            osc_synchroniser <= 2'b00;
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
            found_distance <= 14'd0;
            following_distance <= 14'd0;
        end else begin
            osc_synchroniser <= {osc_synchroniser[0], osc};
            osc_last <= osc_synchroniser[1];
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
                found_distance <= 14'd0;
                following_distance <= 14'd0;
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
                    found_distance <= found_distance_decided;
                    following_distance <= following_distance_decided;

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
