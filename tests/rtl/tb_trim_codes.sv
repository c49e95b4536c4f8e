// =============================================================================
// tb_trim_codes.sv                   Trim search against a settling output
// =============================================================================
`timescale 1ns / 1ps

module tb_trim_codes;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic       ready = 1'b1;
    logic       cmp;
    logic [4:0] trim;
    logic       cmp_en, busy, done;

    isagate_trim dut (.*);

    always #500 clk = ~clk;

    // Output model: each code step moves VOUT by 0.4%, and the output follows
    // the code with a time constant of eight clocks, so a search that samples
    // too early sees a stale output.
    real vout = 1.0;
    real threshold = 1.0;
    always @(posedge clk) begin
        vout <= vout + ((1.0 + 0.004 * (real'(trim) - 16.0)) - vout) / 8.0;
    end
    assign cmp = vout > threshold;

    int failures = 0;
    int ideal_codes[5] = '{0, 12, 16, 20, 31};

    // threshold halfway between the ideal code and the next one up
    task automatic aim(input int ideal);
        threshold = 1.0 + 0.004 * (real'(ideal) - 16.0) + 0.002;
    endtask

    task automatic pulse_start();
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
    endtask

    task automatic judge(input int ideal, input bit sequence_ok);
        if (trim !== 5'(ideal) || !sequence_ok) begin
            $display("miss ideal = %0d final = %0d", ideal, trim);
            failures++;
        end else begin
            $display("pass ideal = %0d final = %0d", ideal, trim);
        end
    endtask

    task automatic search(input int ideal);
        aim(ideal);
        pulse_start();
        wait (done);
        @(negedge clk);
        judge(ideal, 1'b1);
    endtask

    // A start while ready is low waits with the code and comparator untouched.
    task automatic search_held(input int ideal);
        logic [4:0] code_before;
        bit         held;
        aim(ideal);
        ready = 1'b0;
        code_before = trim;
        pulse_start();
        held = 1'b1;
        repeat (60) begin
            @(negedge clk);
            held &= busy === 1'b1 && cmp_en === 1'b0 && trim === code_before && done === 1'b0;
        end
        ready = 1'b1;
        wait (done);
        @(negedge clk);
        judge(ideal, held);
    endtask

    // ready falls in the middle of a search, which then begins again
    task automatic search_brown_out(input int ideal);
        bit restarted;
        aim(ideal);
        pulse_start();
        repeat (80) @(negedge clk);
        ready = 1'b0;
        repeat (20) @(negedge clk);
        restarted = busy === 1'b1 && cmp_en === 1'b0 && done === 1'b0;
        ready = 1'b1;
        wait (done);
        @(negedge clk);
        judge(ideal, restarted);
    endtask

    initial begin
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        repeat (40) @(negedge clk);

        foreach (ideal_codes[index]) search(ideal_codes[index]);

        // restart from the top code without a reset
        search(31);
        search(5);

        search_held(20);
        search_brown_out(9);

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
