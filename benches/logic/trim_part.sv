// =============================================================================
// trim_part.sv                        One trimmed part for the search benches
// =============================================================================
`timescale 1ns / 1ps

module trim_part #(
    parameter real ERROR        = 0.0,
    parameter bit  DRAW_OFFSET  = 1'b0,
    parameter real OFFSET       = 0.0,
    parameter bit  POWERED      = 1'b1,
    parameter real RAMP_CURRENT = 0.0,
    parameter bit  IGNORE_READY = 1'b0
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    output logic [4:0] trim,
    output logic       cmp_en,
    output logic       busy,
    output logic       done
);

    localparam real VIN_ON = 5.0;
    localparam real VTGT   = 1.2024;

    // A part that is not powered starts with VIN at 0 V and ramps it itself.
    real  vin   = POWERED ? VIN_ON : 0.0;
    real  vref  = 1.2;
    real  vtgt  = VTGT;
    real  iload = 10e-3;
    real  vout, iq;
    logic cmp, ready;

    // Parts without a drawn offset keep the model's own typical value, and
    // parts without a ramp current keep the model's own soft-start.
    if (DRAW_OFFSET && RAMP_CURRENT > 0.0) begin : chip
        isagate_model #(.UNTRIMMED_ERROR(ERROR), .COMPARATOR_OFFSET(OFFSET), .SOFTSTART_CURRENT(RAMP_CURRENT))
            model (.*, .cmp_clk(clk), .cmp_out(cmp));
    end else if (DRAW_OFFSET) begin : chip
        isagate_model #(.UNTRIMMED_ERROR(ERROR), .COMPARATOR_OFFSET(OFFSET))
            model (.*, .cmp_clk(clk), .cmp_out(cmp));
    end else if (RAMP_CURRENT > 0.0) begin : chip
        isagate_model #(.UNTRIMMED_ERROR(ERROR), .SOFTSTART_CURRENT(RAMP_CURRENT))
            model (.*, .cmp_clk(clk), .cmp_out(cmp));
    end else begin : chip
        isagate_model #(.UNTRIMMED_ERROR(ERROR))
            model (.*, .cmp_clk(clk), .cmp_out(cmp));
    end

    // IGNORE_READY gives the search of a control part that does not wait.
    isagate_trim search (
        .clk(clk), .rst_n(rst_n), .start(start), .ready(IGNORE_READY ? 1'b1 : ready), .cmp(cmp),
        .trim(trim), .cmp_en(cmp_en), .busy(busy), .done(done));

    // -------------------------------------------------------------------------
    // Supply
    // -------------------------------------------------------------------------
    task automatic ramp_supply(input real level, input int nanoseconds);
        real from;
        int  steps;
        from  = vin;
        steps = nanoseconds / 100;
        for (int step = 1; step <= steps; step++) begin
            #100 vin = from + (level - from) * step / steps;
        end
    endtask

    // -------------------------------------------------------------------------
    // Comparator use without ready
    // -------------------------------------------------------------------------
    // ready passes two synchronising flops before the search drops cmp_en, so
    // cmp_en may stay high for three clocks after ready falls, and no longer.
    localparam int READY_LATENCY = 3;

    int clocks_unready    = 0;
    bit enabled_unready   = 1'b0;
    always @(posedge clk) begin
        if (cmp_en === 1'b1 && ready !== 1'b1 && !IGNORE_READY) begin
            clocks_unready++;
            if (clocks_unready > READY_LATENCY) enabled_unready = 1'b1;
        end else begin
            clocks_unready = 0;
        end
    end

    // -------------------------------------------------------------------------
    // Expected code
    // -------------------------------------------------------------------------
    function automatic real seen(input int code);
        return chip.model.settled_sense(code) + chip.model.COMPARATOR_OFFSET;
    endfunction

    // The search keeps a trial bit only while the comparator reads the tap as
    // not above VTGT, so on a monotonic ladder it ends on the highest code
    // whose settled tap plus offset is at or below VTGT, or on 0 if none is.
    function automatic int expected_code();
        int code;
        code = 0;
        for (int trial = 0; trial < 32; trial++) begin
            if (seen(trial) <= VTGT) code = trial;
        end
        return code;
    endfunction

    // distance from VTGT of the nearer of the two codes around it
    function automatic real margin();
        int  code;
        real low_side, high_side;
        code = expected_code();
        low_side  = (seen(code) <= VTGT) ? VTGT - seen(code) : seen(code) - VTGT;
        high_side = (code < 31) ? seen(code + 1) - VTGT : low_side;
        return (low_side < high_side) ? low_side : high_side;
    endfunction

    function automatic bit monotonic();
        for (int code = 1; code < 32; code++) begin
            if (seen(code) <= seen(code - 1)) return 1'b0;
        end
        return 1'b1;
    endfunction

    // A part whose output at the reset code stays below the power-good band
    // never raises READY, so its search waits at that code and never enables
    // the comparator. Such a part lies beyond the trim range and is rejected
    // at test by its missing done.
    localparam int RESET_CODE = 16;

    function automatic bit held_off();
        return chip.model.settled_vout_at(RESET_CODE, iload) < chip.model.GOOD_RISE;
    endfunction

    int searches = 0;
    always @(posedge busy) searches++;

    // Check after a search
    task automatic check(input string name, input int starts, output bit pass);
        int expected;
        expected = held_off() ? RESET_CODE : expected_code();
        if (held_off() && !IGNORE_READY)
            pass = done === 1'b0 && cmp_en === 1'b0 && trim === 5'(RESET_CODE)
                   && searches == starts && !enabled_unready;
        else
            pass = monotonic() && done === 1'b1 && busy === 1'b0 && cmp_en === 1'b0
                   && trim === 5'(expected) && searches == starts && !enabled_unready;
        $display("%-4s  %-22s  error %+8.5f  offset %+7.4f mV  margin %7.4f mV  expected %2d  final %2d  done %b  busy %b  cmp_en %b  searches %0d  monotonic %b  enabled unready %b  held %b",
                 pass ? "pass" : "FAIL", name, ERROR, 1e3 * chip.model.COMPARATOR_OFFSET, 1e3 * margin(),
                 expected, trim, done, busy, cmp_en, searches, monotonic(), enabled_unready, held_off());
    endtask

endmodule
