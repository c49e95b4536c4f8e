// =============================================================================
// tb_trim_sequence.sv                 Start and reset sequences of the search
// =============================================================================
`timescale 1ns / 1ps

module tb_trim_sequence;

    localparam int SEARCH_CLOCKS = 600;
    localparam int HELD_CLOCKS   = 100;
    localparam int SECOND_START  = 100;

    logic       clk   = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic [4:0] trim;
    logic       cmp_en, busy, done;

    always #500 clk = ~clk;

    // expected code 7, so a restart walks away from it first
    trim_part #(.ERROR(0.035), .DRAW_OFFSET(1'b1), .OFFSET(-0.8e-3)) dut (
        .clk(clk), .rst_n(rst_n), .start(start),
        .trim(trim), .cmp_en(cmp_en), .busy(busy), .done(done));

    int failures = 0;

    // -------------------------------------------------------------------------
    // Helpers
    // -------------------------------------------------------------------------
    task automatic record(input string name, input int starts);
        bit pass;
        dut.check(name, starts, pass);
        if (!pass) failures++;
    endtask

    task automatic pulse_start();
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
    endtask

    // clocks until done, or SEARCH_CLOCKS when it never comes
    task automatic wait_done(output int clocks);
        clocks = 0;
        while (done !== 1'b1 && clocks < SEARCH_CLOCKS) begin
            @(negedge clk);
            clocks++;
        end
    endtask

    function automatic bit at_reset_values();
        return trim === 5'd16 && cmp_en === 1'b0 && busy === 1'b0 && done === 1'b0;
    endfunction

    // -------------------------------------------------------------------------
    // Cases
    // -------------------------------------------------------------------------
    initial begin
        int clocks, restart_clocks, starts;
        bit mid_search, reset_held_ok, idle_ok;

        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        repeat (3) @(negedge clk);

        // first search, then a restart from the finished code
        starts = 1;
        pulse_start();
        wait_done(clocks);
        repeat (3) @(negedge clk);
        record("first search", starts);

        starts++;
        pulse_start();
        wait_done(restart_clocks);
        repeat (3) @(negedge clk);
        record("restart after done", starts);

        // start held high gives one search only
        starts++;
        @(negedge clk) start = 1'b1;
        @(negedge clk);
        wait_done(clocks);
        repeat (HELD_CLOCKS) @(negedge clk);
        record("start held high", starts);
        start = 1'b0;
        repeat (3) @(negedge clk);

        // A second start edge during the search must change nothing, so the
        // search takes exactly as long as the restart from the same code.
        starts++;
        pulse_start();
        repeat (SECOND_START) @(negedge clk);
        pulse_start();
        wait_done(clocks);
        clocks += SECOND_START + 2;
        if (clocks != restart_clocks) begin
            $display("FAIL  start during search    search took %0d clocks, %0d without the second start",
                     clocks, restart_clocks);
            failures++;
        end
        repeat (3) @(negedge clk);
        record("start during search", starts);

        // reset in the middle of a search
        starts++;
        pulse_start();
        repeat (SECOND_START) @(negedge clk);
        mid_search = busy === 1'b1;
        #200 rst_n = 1'b0;
        #1   reset_held_ok = at_reset_values();
        repeat (5) begin
            @(negedge clk);
            reset_held_ok &= at_reset_values();
        end
        rst_n = 1'b1;
        idle_ok = 1'b1;
        repeat (10) begin
            @(negedge clk);
            idle_ok &= at_reset_values();
        end
        $display("%-4s  %-22s  trim %0d  cmp_en %b  busy %b  done %b  busy before %b  held %b  idle after %b",
                 (mid_search && reset_held_ok && idle_ok) ? "pass" : "FAIL", "reset during search",
                 trim, cmp_en, busy, done, mid_search, reset_held_ok, idle_ok);
        if (!(mid_search && reset_held_ok && idle_ok)) failures++;

        // and a full search after it
        starts++;
        pulse_start();
        wait_done(clocks);
        repeat (3) @(negedge clk);
        record("search after reset", starts);

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
