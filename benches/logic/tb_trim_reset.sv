// =============================================================================
// tb_trim_reset.sv                    Trim search outputs known after reset
// =============================================================================
`timescale 1ns / 1ps

module tb_trim_reset;

    localparam int REPORTED      = 10;
    localparam int SEARCH_CLOCKS = 600;

    logic       clk   = 1'bx;
    logic       rst_n = 1'bx;
    logic       start = 1'bx;
    logic       ready = 1'bx;
    logic       cmp   = 1'bx;
    logic [4:0] trim;
    logic       cmp_en, busy, done;

    isagate_trim dut (.*);

    // -------------------------------------------------------------------------
    // Clock and input stimulus
    // -------------------------------------------------------------------------
    typedef enum {CLOCK_UNKNOWN, CLOCK_RUNNING, CLOCK_GLITCHING} clock_mode_t;

    clock_mode_t clock_mode = CLOCK_UNKNOWN;
    bit          wild       = 1'b1;
    bit          known_cmp  = 1'b0;
    int          seed       = 7411;

    always begin
        #500;
        case (clock_mode)
            CLOCK_UNKNOWN: clk = 1'bx;
            CLOCK_RUNNING: clk = (clk === 1'b0) ? 1'b1 : 1'b0;
            default:       clk = (clk === 1'bx) ? 1'b1 : 1'bx;
        endcase
    end

    function automatic logic any_level();
        case ($unsigned($random(seed)) % 3)
            0:       return 1'b0;
            1:       return 1'b1;
            default: return 1'bx;
        endcase
    endfunction

    // Start, ready and cmp change every 100 ns to 0, 1 or X while wild
    always #100 begin
        if (wild) begin
            start = any_level();
            ready = any_level();
            cmp   = any_level();
        end
    end

    // a known but arbitrary comparator while a search runs
    always @(negedge clk) begin
        if (!wild && known_cmp) cmp = $unsigned($random(seed)) % 2;
    end

    // -------------------------------------------------------------------------
    // Output sampling
    // -------------------------------------------------------------------------
    bit    sampling = 1'b0;
    string phase    = "";
    int    unknowns = 0;

    task automatic note(input string name, input string value);
        unknowns++;
        if (unknowns <= REPORTED)
            $display("unknown  %-7s %-5s  at %0t ps  %s", name, value, $time, phase);
    endtask

    always #10 begin
        if (sampling) begin
            if ($isunknown(trim))   note("trim", $sformatf("%b", trim));
            if ($isunknown(cmp_en)) note("cmp_en", $sformatf("%b", cmp_en));
            if ($isunknown(busy))   note("busy", $sformatf("%b", busy));
            if ($isunknown(done))   note("done", $sformatf("%b", done));
        end
    end

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------
    task automatic hold_reset_with_wild_inputs();
        phase = "reset held, inputs and clock unknown";
        #3000  clock_mode = CLOCK_RUNNING;
        phase = "reset held, clock running, inputs toggling";
        #7000  clock_mode = CLOCK_GLITCHING;
        phase = "reset held, clock between 1 and X";
        #2000  clock_mode = CLOCK_RUNNING;
        phase = "reset held, clock running, inputs toggling";
        #1000  wild = 1'b0;
        start = 1'b0;
        ready = 1'bx;
        cmp   = 1'b0;
        phase = "reset held, ready unknown";
        #2200  rst_n = 1'b1;
        phase = "after release, ready unknown";
    endtask

    // The start is held while ready is still unknown, then ready rises.
    task automatic search_to_end(output bit finished);
        int clocks;
        phase = "start held, ready unknown";
        known_cmp = 1'b1;
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        repeat (20) @(negedge clk);
        ready = 1'b1;
        phase = "search after release";
        clocks = 0;
        while (done !== 1'b1 && clocks < SEARCH_CLOCKS) begin
            @(negedge clk);
            clocks++;
        end
        finished = done === 1'b1;
        repeat (10) @(negedge clk);
        known_cmp = 1'b0;
    endtask

    initial begin
        bit mid_search, first_finished, second_finished;

        // power-up with every state unknown
        #5 rst_n = 1'b0;
        #1 sampling = 1'b1;
        hold_reset_with_wild_inputs();
        #5000;
        search_to_end(first_finished);

        // reset in the middle of a search
        phase = "search before second reset";
        known_cmp = 1'b1;
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        repeat (40) @(negedge clk);
        mid_search = busy === 1'b1 && done === 1'b0;

        // Outputs may go unknown here, before reset, so sampling pauses.
        sampling   = 1'b0;
        known_cmp  = 1'b0;
        wild       = 1'b1;
        clock_mode = CLOCK_UNKNOWN;
        #300 rst_n = 1'b0;
        #1   sampling = 1'b1;
        hold_reset_with_wild_inputs();
        #5000;
        search_to_end(second_finished);
        sampling = 1'b0;

        // A sequence that did not run as planned gives no figure.
        if (!mid_search)
            $display("sequence error: second reset not during a search");
        else if (!(first_finished && second_finished))
            $display("sequence error: a search after reset did not finish");
        else
            $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
