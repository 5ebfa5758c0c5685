`timescale 1ns / 1ps

module aaf_control_tb;

    localparam int COUNTED = 8;
    localparam int SKIPPED = 2;
    localparam int WATCHDOG = 8192;
    localparam int CODES = 64;
    localparam real LIMIT_NS = 2.0e6;
    localparam real TIMEOUT_NS = 4.0e6;

    logic clk = 1'b0;
    logic en = 1'b0;
    logic tune = 1'b1;
    logic start = 1'b0;
    logic [13:0] target = 14'd0;
    logic [5:0] trim_in = 6'd0;
    logic osc = 1'b0;
    logic run, done, fail;
    logic [5:0] trim;

    real half_ns = 62.5;
    real period_ns [0:CODES-1];
    logic stuck = 1'b0;
    int failures = 0;
    int seed = 17;
    logic watching = 1'b0;
    int unknowns = 0;
    int drops = 0;
    real longest_ns = 0.0;
    int longest_code = 0;

    aaf_control #(
        .COUNTED(COUNTED),
        .SKIPPED(SKIPPED),
        .WATCHDOG(WATCHDOG)
    ) dut (
        .clk(clk),
        .en(en),
        .tune(tune),
        .start(start),
        .target(target),
        .trim_in(trim_in),
        .osc(osc),
        .run(run),
        .trim(trim),
        .done(done),
        .fail(fail)
    );

    always #(half_ns) clk = ~clk;

    // behavioural oscillator, its period following trim
    // It starts a random 0 to 5 us after run rises, from a fixed seed, and holds its level
    // while run is low or while stuck is set.
    initial begin
        forever begin
            wait (run && !stuck);
            #($urandom(seed) % 5000);
            while (run && !stuck) begin
                #((unknown(trim) ? 1000.0 : period_ns[trim]) / 2.0);
                if (run && !stuck) osc = ~osc;
            end
        end
    end

    // no unknown output once reset has been applied
    always @(run, trim, done, fail, watching) begin
        if (watching && unknown({run, trim, done, fail})) begin
            if (unknowns == 0) begin
                $display("FAIL unknown output at %0.3f us: run %b trim %b done %b fail %b",
                         $realtime / 1e3, run, trim, done, fail);
            end
            unknowns++;
        end
    end

    // Icarus 13's $isunknown flags some known concatenations, so the bits are reduced instead
    function automatic logic unknown(input logic [8:0] bits);
        return ^bits === 1'bx;
    endfunction

    always @(negedge run) drops++;

    task automatic check(input logic condition, input string message);
        if (!condition) begin
            failures++;
            $display("FAIL %s", message);
        end
    endtask

    task automatic read_periods(input string path);
        int file, code, lines;
        string line;
        real period;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "cannot open %s", path);
        lines = 0;
        while ($fgets(line, file) != 0) begin
            if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
            if ($sscanf(line, "%d %f", code, period) != 2) $fatal(1, "%s: unread line: %s", path, line);
            if (code != lines) $fatal(1, "%s: code %0d where %0d was due", path, code, lines);
            if (!(period > 0.0)) $fatal(1, "%s: code %0d has no positive period", path, code);
            period_ns[code] = period;
            lines++;
        end
        $fclose(file);
        if (lines != CODES) $fatal(1, "%s holds %0d codes, not %0d", path, lines, CODES);
    endtask

    function automatic real ideal_count(input real mhz, input int code);
        return mhz * COUNTED * period_ns[code] / 1000.0;
    endfunction

    function automatic int target_for(input real mhz, input int code);
        return $rtoi(ideal_count(mhz, code) + 0.5);
    endfunction

    task automatic clock_at(input real mhz);
        half_ns = 500.0 / mhz;
        repeat (4) @(posedge clk);
    endtask

    task automatic pulse_start;
        @(negedge clk);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
    endtask

    // one search from start to done; run high and done low until it ends
    task automatic search(input int goal, output int ended, output real took_ns, output logic finished);
        real began;
        int earlier;
        target = goal;
        pulse_start();
        began = $realtime;
        earlier = drops;
        fork
            wait (done);
            #(TIMEOUT_NS);
        join_any
        disable fork;
        took_ns = $realtime - began;

        // code and done change on the same edge: read them after it
        #1;
        finished = done && !fail && !run && drops == earlier + 1;
        ended = trim;
    endtask

    // the code whose target it is, or a neighbour whose ideal count lies within 2 of that target
    task automatic every_code(input real mhz);
        int goal, ended;
        real took_ns;
        logic finished;
        logic accepted;
        clock_at(mhz);
        for (int code = 0; code < CODES; code++) begin
            goal = target_for(mhz, code);
            search(goal, ended, took_ns, finished);
            accepted = ended == code;
            if (code > 0 && ended == code - 1)
                accepted = ideal_count(mhz, code - 1) - goal <= 2.0;
            if (code < CODES - 1 && ended == code + 1)
                accepted = goal - ideal_count(mhz, code + 1) <= 2.0;
            check(finished, $sformatf("code %0d at %0g MHz: no clean finish (done %b fail %b run %b)",
                                      code, mhz, done, fail, run));
            check(accepted, $sformatf("code %0d at %0g MHz, target %0d: ended at %0d", code, mhz, goal, ended));
            check(took_ns <= LIMIT_NS, $sformatf("code %0d at %0g MHz: took %0.1f us", code, mhz, took_ns / 1e3));
            if (mhz == 8.0 && took_ns > longest_ns) begin
                longest_ns = took_ns;
                longest_code = code;
            end
        end
    endtask

    // targets beyond either end of the range
    task automatic range_ends(input real mhz);
        int ended;
        real took_ns;
        logic finished;
        int goals [4];
        int expected [4];
        clock_at(mhz);
        goals = '{0, $rtoi(0.9 * ideal_count(mhz, CODES - 1)), $rtoi(1.1 * ideal_count(mhz, 0)), 16383};
        expected = '{CODES - 1, CODES - 1, 0, 0};
        for (int index = 0; index < 4; index++) begin
            search(goals[index], ended, took_ns, finished);
            check(finished && ended == expected[index] && took_ns <= LIMIT_NS,
                  $sformatf("target %0d at %0g MHz: ended at %0d after %0.1f us, done %b fail %b, not at %0d",
                            goals[index], mhz, ended, took_ns / 1e3, done, fail, expected[index]));
        end
    endtask

    // a quiet osc ends the search with done and fail within the watchdog
    task automatic stuck_osc(input real mhz, input real after_ns);
        real began, limit_ns;
        clock_at(mhz);
        target = target_for(mhz, 40);
        pulse_start();
        #(after_ns);
        stuck = 1'b1;
        began = $realtime;
        limit_ns = (WATCHDOG + 8) * 2.0 * half_ns;
        while (!done && $realtime - began < limit_ns) @(posedge clk);
        check(done && fail && !run && trim == 6'd32,
              $sformatf("osc stuck after %0.0f us at %0g MHz: done %b fail %b run %b trim %0d after %0.1f us",
                        after_ns / 1e3, mhz, done, fail, run, trim, ($realtime - began) / 1e3));
        stuck = 1'b0;
    endtask

    // a start in the middle of a search, and one after done
    task automatic second_start(input real mhz);
        int ended;
        real took_ns;
        logic finished;
        clock_at(mhz);
        target = target_for(mhz, 10);
        pulse_start();
        #(600e3);
        search(target_for(mhz, 50), ended, took_ns, finished);
        check(finished && ended == 50 && took_ns <= LIMIT_NS,
              $sformatf("start during a search at %0g MHz: ended at %0d after %0.1f us", mhz, ended, took_ns / 1e3));
        search(target_for(mhz, 20), ended, took_ns, finished);
        check(finished && ended == 20,
              $sformatf("start after done at %0g MHz: ended at %0d", mhz, ended));
    endtask

    // en or tune low resets at once; the loop starts cleanly afterwards
    task automatic reset_during_search(input real mhz, input string pin);
        int ended;
        real took_ns;
        logic finished;
        clock_at(mhz);
        target = target_for(mhz, 45);
        pulse_start();
        #(300e3);
        if (pin == "en") en = 1'b0; else tune = 1'b0;
        trim_in = 6'd5;
        #1;
        check(!run && !done && !fail && !unknown({run, trim, done, fail}),
              $sformatf("%s low during a search: run %b done %b fail %b", pin, run, done, fail));
        check(trim == (pin == "en" ? 6'd32 : 6'd5),
              $sformatf("%s low during a search: trim %0d", pin, trim));
        repeat (5) @(posedge clk);
        en = 1'b1;
        tune = 1'b1;
        repeat (3) @(posedge clk);
        search(target_for(mhz, 45), ended, took_ns, finished);
        check(finished && ended == 45, $sformatf("search after %s low: ended at %0d", pin, ended));
    endtask

    // trim follows trim_in with tune low, and the loop's code with tune high
    task automatic mode_mux;
        int ended;
        real took_ns;
        logic finished;
        clock_at(50.0);
        tune = 1'b0;
        for (int code = 0; code < CODES; code++) begin
            trim_in = code;
            #1;
            check(trim == code && !run && !done, $sformatf("tune low: trim %0d for trim_in %0d", trim, code));
        end
        tune = 1'b1;
        repeat (3) @(posedge clk);
        search(target_for(50.0, 7), ended, took_ns, finished);
        for (int code = 0; code < CODES; code += 9) begin
            trim_in = code;
            #1;
            check(trim == 6'd7, $sformatf("tune high: trim %0d for trim_in %0d after tuning to 7", trim, code));
        end
    endtask

    initial begin
        string path;
        int ended;
        real took_ns;
        logic finished;
        if (!$value$plusargs("periods=%s", path)) path = "logic/osc_periods.txt";
        read_periods(path);

        // reset: no unknown output, the nominal code
        repeat (4) @(posedge clk);
        watching = 1'b1;
        #1;
        check(!unknown({run, trim, done, fail}) && !run && !done && !fail && trim == 6'd32,
              $sformatf("in reset: run %b trim %b done %b fail %b", run, trim, done, fail));
        en = 1'b1;
        repeat (4) @(posedge clk);
        check(!unknown({run, trim, done, fail}) && !run && !done && !fail && trim == 6'd32,
              $sformatf("after reset: run %b trim %b done %b fail %b", run, trim, done, fail));

        every_code(8.0);
        every_code(50.0);
        range_ends(8.0);
        range_ends(50.0);
        stuck_osc(50.0, 0.0);
        stuck_osc(8.0, 700e3);
        second_start(8.0);
        reset_during_search(8.0, "en");
        reset_during_search(50.0, "tune");
        mode_mux();

        check(unknowns == 0, $sformatf("%0d cycles with an unknown output", unknowns));
        $display("longest tuning at 8 MHz: %0.1f us, at code %0d", longest_ns / 1e3, longest_code);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
