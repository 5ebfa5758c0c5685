`timescale 1ns/1ps

// aaf_control under ngspice's d_cosim: the clock, enable and start are made here, so that no clock
// edge reaches the analog side (design review H1), and every output is one vector
module aaf_control_cosim #(
    parameter real CLOCK_MHZ = 8.0,
    parameter int TARGET = 0,
    parameter real RESET_US = 1.0,
    parameter real START_US = 20.0
) (
    input  logic osc,
    output logic [9:0] outputs
);
    localparam real HALF_PERIOD_NS = 500.0 / CLOCK_MHZ;

    logic clk = 1'b0;
    logic en = 1'b0;
    logic start = 1'b0;
    logic run, done, fail;
    logic [5:0] trim;

    always #(HALF_PERIOD_NS) clk = ~clk;

    // en low resets the logic, start waits for the bias
    initial begin
        if (TARGET <= 0 || TARGET >= 2 ** 14)
            $fatal(1, "target %0d does not fit 14 bits", TARGET);
        $display("clock_mhz = %0.6f", CLOCK_MHZ);
        $display("target = %0d", TARGET);
        #(RESET_US * 1000.0) en = 1'b1;
        #((START_US - RESET_US) * 1000.0) start = 1'b1;
    end

    aaf_control control (
        .clk, .en, .tune(1'b1), .start, .target(14'(TARGET)), .trim_in(6'd0),
        .osc, .run, .trim, .done, .fail
    );

    // most significant bit first, as the deck's bridges list them
    assign outputs = {start, done, fail, run, trim};
endmodule
