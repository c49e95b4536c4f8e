// =============================================================================
// tb_trim_codes.sv                   Trim search against a settling output
// =============================================================================
`timescale 1ns / 1ps

module tb_trim_codes;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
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

    task automatic search(input int ideal);
        // threshold halfway between the ideal code and the next one up
        threshold = 1.0 + 0.004 * (real'(ideal) - 16.0) + 0.002;
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        wait (done);
        @(negedge clk);
        if (trim !== 5'(ideal)) begin
            $display("miss ideal = %0d final = %0d", ideal, trim);
            failures++;
        end else begin
            $display("pass ideal = %0d final = %0d", ideal, trim);
        end
    endtask

    initial begin
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        repeat (40) @(negedge clk);

        foreach (ideal_codes[index]) search(ideal_codes[index]);

        // restart from the top code without a reset
        search(31);
        search(5);

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
