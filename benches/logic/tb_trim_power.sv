// =============================================================================
// tb_trim_power.sv                    Trim search started on the soft-start ramp
// =============================================================================
`timescale 1ns / 1ps

module tb_trim_power;

    localparam int  SEARCH_CLOCKS     = 900;
    localparam int  SUPPLY_RAMP_NS    = 10000;
    localparam int  START_AFTER_OK_NS = 5000;
    localparam int  BROWN_OUT_AFTER   = 80;
    localparam int  BROWN_OUT_NS      = 20000;
    localparam real BROWN_OUT_LEVEL   = 2.0;

    // The slowest ramp of the plan, 75 nA at 0.71 times, about 120 us to VREF
    // on the model's own capacitance, so that several decisions would fall on it.
    localparam real SLOW_RAMP_CURRENT = 53e-9;

    logic clk   = 1'b0;
    logic rst_n = 1'b0;
    logic start = 1'b0;
    logic brown_start = 1'b0;

    always #500 clk = ~clk;

    // -------------------------------------------------------------------------
    // Parts
    // -------------------------------------------------------------------------
    // The expected code lies below 16, so a search that keeps bit 4 on the
    // ramp ends high.
    logic [4:0] ramp_trim, control_trim, brown_trim;
    logic       ramp_en, ramp_busy, ramp_done;
    logic       control_en, control_busy, control_done;
    logic       brown_en, brown_busy, brown_done;

    trim_part #(.ERROR(0.035), .DRAW_OFFSET(1'b1), .OFFSET(-0.8e-3), .POWERED(1'b0),
                .RAMP_CURRENT(SLOW_RAMP_CURRENT)) ramp (
        .clk(clk), .rst_n(rst_n), .start(start),
        .trim(ramp_trim), .cmp_en(ramp_en), .busy(ramp_busy), .done(ramp_done));

    // the same part with a search tied to ready high
    trim_part #(.ERROR(0.035), .DRAW_OFFSET(1'b1), .OFFSET(-0.8e-3), .POWERED(1'b0),
                .RAMP_CURRENT(SLOW_RAMP_CURRENT), .IGNORE_READY(1'b1)) control (
        .clk(clk), .rst_n(rst_n), .start(start),
        .trim(control_trim), .cmp_en(control_en), .busy(control_busy), .done(control_done));

    trim_part #(.ERROR(-0.02)) brown (
        .clk(clk), .rst_n(rst_n), .start(brown_start),
        .trim(brown_trim), .cmp_en(brown_en), .busy(brown_busy), .done(brown_done));

    int failures = 0;

    task automatic record(input bit pass);
        if (!pass) failures++;
    endtask

    task automatic pulse_start();
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
    endtask

    task automatic pulse_brown_start();
        @(negedge clk) brown_start = 1'b1;
        @(negedge clk) brown_start = 1'b0;
    endtask

    // -------------------------------------------------------------------------
    // Start on the ramp after power-up
    // -------------------------------------------------------------------------
    task automatic start_on_ramp();
        int   clocks;
        bit   pass, on_ramp;
        real  ss_at_start;
        logic ready_at_start;

        fork
            ramp.ramp_supply(5.0, SUPPLY_RAMP_NS);
            control.ramp_supply(5.0, SUPPLY_RAMP_NS);
        join
        wait (ramp.chip.model.ok === 1'b1);
        #(START_AFTER_OK_NS);
        ss_at_start    = ramp.chip.model.ss;
        ready_at_start = ramp.ready;
        on_ramp = ready_at_start === 1'b0 && ss_at_start < ramp.vref;
        pulse_start();

        clocks = 0;
        while ((ramp_done !== 1'b1 || control_done !== 1'b1) && clocks < SEARCH_CLOCKS) begin
            @(negedge clk);
            clocks++;
        end
        repeat (3) @(negedge clk);

        ramp.check("start on the ramp", 1, pass);
        $display("%-4s  %-22s  ss at start %.3f V  ready at start %b",
                 on_ramp ? "pass" : "FAIL", "start before ready", ss_at_start, ready_at_start);
        record(pass);
        record(on_ramp);

        // A search that did not wait must go wrong, or the case proves nothing.
        pass = control_done === 1'b1 && control_trim !== ramp.expected_code();
        $display("%-4s  %-22s  final %2d  against %2d when it waits",
                 pass ? "pass" : "FAIL", "ramp misleads no wait", control_trim, ramp.expected_code());
        record(pass);
    endtask

    // -------------------------------------------------------------------------
    // Brown-out in the middle of a search
    // -------------------------------------------------------------------------
    task automatic brown_out_mid_search();
        int clocks;
        bit pass, mid_search, ready_fell, enable_fell;

        pulse_brown_start();
        repeat (BROWN_OUT_AFTER) @(negedge clk);
        mid_search = brown_busy === 1'b1 && brown_done === 1'b0;
        brown.vin = BROWN_OUT_LEVEL;
        #(BROWN_OUT_NS);
        ready_fell  = brown.ready === 1'b0;
        enable_fell = brown_en === 1'b0 && brown_busy === 1'b1;
        brown.ramp_supply(5.0, SUPPLY_RAMP_NS);

        clocks = 0;
        while (brown_done !== 1'b1 && clocks < SEARCH_CLOCKS) begin
            @(negedge clk);
            clocks++;
        end
        repeat (3) @(negedge clk);

        brown.check("brown-out in search", 1, pass);
        record(pass);
        pass = mid_search && ready_fell && enable_fell;
        $display("%-4s  %-22s  busy before %b  ready fell %b  held busy with cmp_en low %b",
                 pass ? "pass" : "FAIL", "search waits again", mid_search, ready_fell, enable_fell);
        record(pass);
    endtask

    initial begin
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        repeat (3) @(negedge clk);

        fork
            start_on_ramp();
            brown_out_mid_search();
        join

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
