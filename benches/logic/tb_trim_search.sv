// =============================================================================
// tb_trim_search.sv                   Trim search of seeded parts on the model
// =============================================================================
`timescale 1ns / 1ps

module tb_trim_search;

    localparam int unsigned SEED          = 32'd20417;
    localparam int          FIXED_PARTS   = 6;
    localparam int          DRAWN_PARTS   = 16;
    localparam int          PARTS         = FIXED_PARTS + DRAWN_PARTS;

    // The bench runs the parts FIRST_PART up to LAST_PART - 1, so that the
    // parts can be shared out between simulations.
    parameter int FIRST_PART = 0;
    parameter int LAST_PART  = PARTS;
    localparam int SHARD     = LAST_PART - FIRST_PART;
    localparam real         TRIM_RANGE    = 0.06;
    localparam real         OFFSET_RANGE  = 2e-3;
    localparam int          SEARCH_CLOCKS = 600;

    // -------------------------------------------------------------------------
    // Part table
    // -------------------------------------------------------------------------
    // both ends of the trim range, beyond it on either side, nominal
    function automatic real fixed_error(input int index);
        case (index)
            0:       return -TRIM_RANGE;
            1:       return  TRIM_RANGE;
            2:       return -0.08;
            3:       return  0.08;
            4:       return -0.10;
            default: return  0.0;
        endcase
    endfunction

    // Uniform draw in [0, 1) from a fixed-seed LCG, evaluated at elaboration
    function automatic real draw(input int index);
        int unsigned state;
        state = SEED;
        for (int step = 0; step <= index; step++) state = state * 32'd1664525 + 32'd1013904223;
        return real'(state) / 4294967296.0;
    endfunction

    function automatic real part_error(input int part);
        if (part < FIXED_PARTS) return fixed_error(part);
        return TRIM_RANGE * (2.0 * draw(2 * part) - 1.0);
    endfunction

    // every second drawn part also gets a drawn comparator offset
    function automatic bit part_draws_offset(input int part);
        return part >= FIXED_PARTS && part % 2 == 1;
    endfunction

    function automatic real part_offset(input int part);
        return OFFSET_RANGE * (2.0 * draw(2 * part + 1) - 1.0);
    endfunction

    // -------------------------------------------------------------------------
    // Parts, all searched from one start
    // -------------------------------------------------------------------------
    logic clk   = 1'b0;
    logic rst_n = 1'b0;
    logic start = 1'b0;

    always #500 clk = ~clk;

    int               failures = 0;
    int               turn     = -1;
    logic [SHARD-1:0] part_done;

    for (genvar part = FIRST_PART; part < LAST_PART; part++) begin : parts
        logic [4:0] trim;
        logic       cmp_en, busy, done;

        trim_part #(
            .ERROR(part_error(part)),
            .DRAW_OFFSET(part_draws_offset(part)),
            .OFFSET(part_offset(part))
        ) dut (.clk(clk), .rst_n(rst_n), .start(start),
               .trim(trim), .cmp_en(cmp_en), .busy(busy), .done(done));

        assign part_done[part - FIRST_PART] = done;

        // Parts report in turn so the lines come out in order.
        always @(turn) begin
            if (turn == part) begin
                bit pass;
                dut.check($sformatf("part %0d", part), 1, pass);
                if (!pass) failures++;
            end
        end
    end

    initial begin
        int clocks;

        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        repeat (3) @(negedge clk);

        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        clocks = 0;
        while (part_done !== '1 && clocks < SEARCH_CLOCKS) begin
            @(negedge clk);
            clocks++;
        end
        repeat (3) @(negedge clk);

        for (int part = FIRST_PART; part < LAST_PART; part++) begin
            turn = part;
            #1;
        end

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
