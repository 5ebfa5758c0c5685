`timescale 1ns / 1ps

module aaf_control #(
    parameter int COUNTED = 8,
    parameter int SKIPPED = 2,
    parameter int WATCHDOG = 8192
) (
    input  logic        clk,
    input  logic        en,
    input  logic        tune,
    input  logic        start,
    input  logic [13:0] target,
    input  logic [5:0]  trim_in,
    input  logic        osc,
    output logic        run,
    output logic [5:0]  trim,
    output logic        done,
    output logic        fail
);

    // reset at once, released on the clock
    logic enable;
    logic [1:0] release_synchroniser;
    assign enable = en & tune;

    always_ff @(posedge clk or negedge enable) begin
        if (!enable) begin
            release_synchroniser <= 2'b00;
        end else begin
            release_synchroniser <= {release_synchroniser[0], 1'b1};
        end
    end

    logic [5:0] code;

    aaf_tune #(
        .COUNTED(COUNTED),
        .SKIPPED(SKIPPED),
        .WATCHDOG(WATCHDOG)
    ) loop (
        .clk(clk),
        .rst_n(release_synchroniser[1]),
        .start(start),
        .target(target),
        .osc(osc),
        .run(run),
        .code(code),
        .done(done),
        .fail(fail)
    );

    // the loop's code or the trim pins
    assign trim = tune ? code : trim_in;

endmodule
